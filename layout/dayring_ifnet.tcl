# Dayring IF network layout: series rppd at the ring side, split cmim across the IF lines
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/dayring_ifnet.tcl

set output build/layout/dayring_ifnet_magic.gds

# helpers, all coordinates in um
source layout/procs.tcl

cellname create dayring_ifnet
load dayring_ifnet
box values 0 0 0 0

# Device cells
# The kit's generator bounds a cmim at 30 um a side, so the 3 pF is four 22.5 um units,
# two a column. An rppd must be at least 0.5 um long, so each 30 ohm arm is 6.42 um wide.
set series_cell [magic::gencell_makecell sg13g2::rppd w 6.42 l 0.5 guard 0 bar 0 doports 0]
set pulldown_cell [magic::gencell_makecell sg13g2::rppd w 0.5 l 19 guard 0 bar 0 doports 0]
set column_cell [magic::gencell_makecell sg13g2::cap_cmim w 22.5 l 22.5 nx 1 ny 2 doports 0]

load dayring_ifnet
box values 0 0 0 0

# Geometry of the generated cells (um, from the cell centre)
set plate 11.85
set row 12.15
set series_half 3.19
set pulldown_head 9.74

# Floor plan, mirrored about x = 0: IFP and RINGP on the west (side -1), IFN and RINGN on the east
set column_x 12.85
set bus_inner 25.7
set bus_outer 28.7
set ring_x 9.2
set series_y 28.0
set pulldown_x 30.2
set pulldown_y -15.26
set south_edge -27.0
set north_edge [expr {$series_y + 2.6}]
set rail_end 30.8

# Capacitor columns
# The west column has IFP on its top plate and the east column IFN, so each line carries
# two top plates and two bottom plates and sees the same plate capacitance to the substrate.
foreach side {-1 1} {
    set x [expr {$side * $column_x}]
    place $column_cell $x 0
    rect m5 [expr {$x - $plate}] -0.3 [expr {$x + $plate}] 0.3
}

foreach side {-1 1} line {P N} {
    set inner [expr {$side * $bus_inner}]
    set outer [expr {$side * $bus_outer}]

    # IF bus, Metal4 from the series arm to the port with Metal5 beside the columns
    rect m4 $inner $south_edge $outer [expr {$series_y - 0.8}]
    rect m5 $inner [expr {-2 * $row}] $outer [expr {2 * $row}]
    rect via4 [expr {$side * ($bus_inner + 0.25)}] [expr {-2 * $row + 0.5}] \
        [expr {$side * ($bus_outer - 0.25)}] [expr {2 * $row - 0.5}]

    # Own column: top plate tabs in TopMetal1 over the bus
    foreach y [list $row [expr {-$row}]] {
        rect m6 [expr {$side * ($column_x + 10.5)}] [expr {$y - 5}] [expr {$side * ($bus_outer + 0.05)}] [expr {$y + 5}]
        rect via5 [expr {$side * ($bus_inner + 0.4)}] [expr {$y - 4.5}] [expr {$side * ($bus_outer - 0.4)}] [expr {$y + 4.5}]
    }

    # Far column: bottom plate reached by a Metal4 strap under one row, the upper row for IFP
    # and the lower for IFN. The straps are point-symmetric where the rest is mirrored, because
    # two mirrored straps would cross on the axis.
    set y [expr {-$side * $row}]
    set far_edge [expr {-$side * ($column_x - $plate)}]
    rect m4 [expr {$far_edge - $side * 2.55}] [expr {$y - 4.25}] $inner [expr {$y + 4.25}]
    rect via4 [expr {$far_edge - $side * 0.3}] [expr {$y - 4}] [expr {$far_edge - $side * 2.3}] [expr {$y + 4}]

    # Series arm: ring head up to the north edge, IF head down to the bus
    set x [expr {$side * $ring_x}]
    place $series_cell $x $series_y
    foreach layer {m1 m2} {
        rect $layer [expr {$x - $series_half}] [expr {$series_y - 3.0}] [expr {$x + $series_half}] [expr {$series_y - 0.305}]
        rect $layer [expr {$x - $series_half}] [expr {$series_y + 0.305}] [expr {$x + $series_half}] [expr {$series_y + 2.2}]
    }
    stack_area [expr {$x - 2.9}] [expr {$series_y - 2.7}] [expr {$x + 2.9}] [expr {$series_y - 1.1}] 1 4
    rect m4 [expr {$x - $side * $series_half}] [expr {$series_y - 3.0}] $inner [expr {$series_y - 0.8}]
    stack_area [expr {$x - 2.9}] [expr {$series_y + 0.9}] [expr {$x + 2.9}] [expr {$series_y + 2.1}] 1 4
    pin RING$line m4 [expr {$x - $series_half}] [expr {$series_y + 0.85}] [expr {$x + $series_half}] $north_edge

    # Pull-down beside the bus, its lower head on the VSS rail
    set x [expr {$side * $pulldown_x}]
    place $pulldown_cell $x $pulldown_y
    set top [expr {$pulldown_y + $pulldown_head}]
    set bottom [expr {$pulldown_y - $pulldown_head}]
    foreach layer {m1 m2} {
        rect $layer [expr {$side * ($bus_outer - 0.7)}] [expr {$top - 0.2}] [expr {$x + $side * 0.23}] [expr {$top + 0.2}]
    }
    rect m2 [expr {$x - 0.18}] [expr {$bottom - 0.5}] [expr {$x + 0.18}] [expr {$bottom + 0.185}]
    stack_area [expr {$side * ($bus_outer - 0.65)}] [expr {$top - 0.15}] [expr {$side * ($bus_outer - 0.35)}] [expr {$top + 0.15}] 1 4
    rect m1 [expr {$x - 0.23}] [expr {$south_edge + 0.5}] [expr {$x + 0.23}] [expr {$bottom + 0.2}]

    pin IF$line m4 $inner $south_edge $outer [expr {$south_edge + 2}]
}

# VSS rail on the south edge with the substrate tie under it
tie psd psc [expr {-$rail_end + 0.2}] [expr {$south_edge + 0.42}] [expr {$rail_end - 0.2}] [expr {$south_edge + 0.58}]
pin VSS m1 [expr {-$rail_end}] $south_edge $rail_end [expr {$south_edge + 1}]

select top cell
puts "dayring_ifnet bounding box: [box values]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
