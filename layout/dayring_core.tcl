# Dayring core layout: switch quad and trimmed rppd array, from the kit's generators
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/dayring_core.tcl

set output build/layout/dayring_core_magic.gds

# helpers, all coordinates in um
source layout/procs.tcl

cellname create dayring_core
load dayring_core
box values 0 0 0 0

# Device cells
# Generator widths are per finger, so 2 um fingers give the schematic's w/ng for every switch
set mos {w 2 l 0.13 guard 0 topc 1 botc 1 conn_gates 1 viagate 0 viasrc +30 viadrn -30 doports 0}
set quad_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$mos nf 14]
set trim_cell(0) [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$mos nf 2]
set trim_cell(1) [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$mos nf 4]
set trim_cell(2) [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$mos nf 8]
set unit_cell [magic::gencell_makecell sg13g2::rppd w 1 l 4 guard 0 bar 0 doports 0]

load dayring_core
box values 0 0 0 0

# Geometry of the generated cells (um, from the cell centre)
set finger 0.51
set bar_y 1.22
set head_y 2.24
set head_m1 0.145
set head_m2 [list 2.055 2.425]

# Match array
# Two rows of 13 units on a 1.48 um pitch, P half above, N half below, switches in the channel.
# Columns: dummy, segment 0, segment 1 (2), segment 2 (4), fixed part (4), dummy.
set pitch 1.48
set row_y 4.85
for {set column 0} {$column <= 12} {incr column} {
    set x($column) [expr {$column * $pitch}]
    place $unit_cell $x($column) $row_y
    place $unit_cell $x($column) [expr {-$row_y}]
}

set p_top [expr {$row_y + $head_y}]
set p_bottom [expr {$row_y - $head_y}]
set n_top [expr {-$row_y + $head_y}]
set n_bottom [expr {-$row_y - $head_y}]
set pad_low [expr {$row_y - [lindex $head_m2 1]}]
set pad_high [expr {$row_y - [lindex $head_m2 0]}]

# RF straps over the outer heads, with room for the exit via
rect m2 [expr {$x(1) - 0.43}] [expr {$row_y + 2.055}] [expr {$x(11) + 0.43}] [expr {$row_y + 2.585}]
rect m2 [expr {$x(1) - 0.43}] [expr {-$row_y - 2.585}] [expr {$x(11) + 0.43}] [expr {-$row_y - 2.055}]

# Segment switches, centred under their units
set centre(0) $x(1)
set centre(1) [expr {($x(2) + $x(3)) / 2.0}]
set centre(2) [expr {($x(4) + $x(7)) / 2.0}]
set reach(0) 0.61
set reach(1) 1.17
set reach(2) 2.65
for {set bit 0} {$bit < 3} {incr bit} {
    place $trim_cell($bit) $centre($bit) 0
    # Upper strips and the P heads form SkP, lower strips and the N heads SkN
    rect m2 [expr {$centre($bit) - $reach($bit)}] 0.225 [expr {$centre($bit) + $reach($bit)}] $pad_high
    rect m2 [expr {$centre($bit) - $reach($bit)}] [expr {-$pad_high}] [expr {$centre($bit) + $reach($bit)}] -0.225
}

# TRIM tracks in Metal1 beside the switches, out to the west edge. TRIM0 runs below the
# switches and TRIM1 and TRIM2 above them, where the switch further from the edge takes the
# higher track, so no stub crosses a track.
set track_y(0) -1.6
set track_y(1) 1.6
set track_y(2) 2.12
set west_via -1.0
for {set bit 0} {$bit < 3} {incr bit} {
    set y $track_y($bit)
    set side [expr {$y > 0 ? 1 : -1}]
    rect m1 [expr {$centre($bit) - 0.1}] [expr {$side * 1.14}] [expr {$centre($bit) + 0.1}] [expr {$y + $side * 0.1}]
    rect m1 [expr {$west_via - 0.15}] [expr {$y - 0.1}] [expr {$centre($bit) + 0.1}] [expr {$y + 0.1}]
    via via1 m1 m2 $west_via $y 0.1
    lappend trim_rows $bit $y
}

# Fixed part: inner heads of both halves and the east dummy on one VSS plate,
# tied to the substrate in the channel, so the centre tap goes straight to VSS
rect m2 [expr {$x(8) - 0.43}] [expr {-$pad_high}] [expr {$x(12) + 0.43}] $pad_high
tie psd psc [expr {$x(8) - 0.3}] 0.29 [expr {$x(12) + 0.3}] 0.45
tie psd psc [expr {$x(8) - 0.3}] -0.45 [expr {$x(12) + 0.3}] -0.29
rect via1 [expr {$x(8) - 0.2}] -0.13 [expr {$x(12) + 0.2}] 0.13
# and joined to the ring by a Metal1 bar east of the array
set bar_x 18.65
rect m1 [expr {$x(8) - 0.35}] -0.5 [expr {$bar_x + 0.15}] 0.5

# Substrate ring around the whole core, Metal1 on VSS
set ring_west -1.8
set ring_east 39.6
set ring_north [expr {$row_y + 3.25}]
set north_edge [expr {$ring_north + 0.15}]
set west_edge [expr {$ring_west - 0.15}]
tie psd psc [expr {$ring_west - 0.08}] [expr {-$ring_north - 0.08}] [expr {$ring_west + 0.08}] [expr {$ring_north + 0.08}]
tie psd psc [expr {$ring_east - 0.08}] [expr {-$ring_north - 0.08}] [expr {$ring_east + 0.08}] [expr {$ring_north + 0.08}]
tie psd psc [expr {$ring_west - 0.08}] [expr {$ring_north - 0.08}] [expr {$ring_east + 0.08}] [expr {$ring_north + 0.08}]
tie psd psc [expr {$ring_west - 0.08}] [expr {-$ring_north - 0.08}] [expr {$ring_east + 0.08}] [expr {-$ring_north + 0.08}]
rect m1 [expr {$bar_x - 0.15}] [expr {-$ring_north}] [expr {$bar_x + 0.15}] $ring_north
foreach {bit y} $trim_rows {
    pin TRIM$bit m2 $west_edge [expr {$y - 0.15}] [expr {$west_via + 0.15}] [expr {$y + 0.15}]
}
pin VSS m1 [expr {$ring_west - 0.13}] -0.5 [expr {$ring_west + 0.13}] 0.5

# Dummies: every head on VSS, so LVS drops them
foreach y [list $p_top $p_bottom $n_top $n_bottom] {
    rect m1 [expr {$ring_west}] [expr {$y - $head_m1}] [expr {$x(0) + 0.1}] [expr {$y + $head_m1}]
}
rect m1 [expr {$x(12) - 0.15}] [expr {$p_top - $head_m1}] [expr {$x(12) + 0.15}] $ring_north
rect m1 [expr {$x(12) - 0.15}] [expr {-$ring_north}] [expr {$x(12) + 0.15}] [expr {$n_bottom + $head_m1}]

# Switch quad
# M1 (LOP_G) top left, M4 (LON_G) top right, M2 (LON_G) bottom left, M3 (LOP_G) bottom right.
# The top row is flipped so that in both rows the RF strips meet their strap on the outer side
# and the ring strips on the inner side. Every shape below is mirror-symmetric about x = quad_x
# and y = 0 with LOP_G and LON_G exchanged, except the Metal4 jog where LON_G crosses LOP_G.
set quad_x 29.6
set column_x 4.6
set row_q 2.4
place $quad_cell [expr {$quad_x - $column_x}] $row_q v
place $quad_cell [expr {$quad_x + $column_x}] $row_q v
place $quad_cell [expr {$quad_x - $column_x}] [expr {-$row_q}]
place $quad_cell [expr {$quad_x + $column_x}] [expr {-$row_q}]

# RF straps across each row
set strap_end 8.27
rect m2 [expr {$quad_x - $strap_end}] [expr {$row_q + 0.225}] [expr {$quad_x + $strap_end}] [expr {$row_q + 0.87}]
rect m2 [expr {$quad_x - $strap_end}] [expr {-$row_q - 0.87}] [expr {$quad_x + $strap_end}] [expr {-$row_q - 0.225}]

# Ring plates, one per column, over the inner strips of both rows
rect m2 [expr {$quad_x - $strap_end}] [expr {-$row_q + 0.225}] [expr {$quad_x - 0.93}] [expr {$row_q - 0.225}]
rect m2 [expr {$quad_x + 0.93}] [expr {-$row_q + 0.225}] [expr {$quad_x + $strap_end}] [expr {$row_q - 0.225}]

# Inner gate straps carried into the centre gap, then up to Metal3 (column side, row: M1 M4 M2 M3)
set gate_x 0.5
set inner_bar [expr {$row_q - $bar_y}]
set bar_end [expr {$column_x - 7 * $finger}]
foreach {side row} {-1 1  1 1  -1 -1  1 -1} {
    set y [expr {$row * $inner_bar}]
    rect m1 [expr {$quad_x + $side * $bar_end}] [expr {$y - 0.08}] [expr {$quad_x + $side * ($gate_x - 0.15)}] [expr {$y + 0.08}]
    stack [expr {$quad_x + $side * $gate_x}] $y 1 3
}

# LO gate nets. Above the centre LOP_G runs on the left and LON_G on the right, below they swap.
set jog 0.65
set lop [expr {$quad_x - $gate_x}]
set lon [expr {$quad_x + $gate_x}]
pin LOP_G m3 [expr {$lop - 0.2}] -0.2 [expr {$lop + 0.2}] $north_edge
rect m3 [expr {$lop - 0.2}] -0.2 [expr {$lon + 0.2}] 0.2
rect m3 [expr {$lon - 0.2}] [expr {-$inner_bar - 0.2}] [expr {$lon + 0.2}] 0.2
pin LON_G m3 [expr {$lon - 0.2}] [expr {$jog - 0.2}] [expr {$lon + 0.2}] $north_edge
via via3 m3 m4 $lon $jog
rect m4 [expr {$lop - 0.2}] [expr {$jog - 0.2}] [expr {$lon + 0.2}] [expr {$jog + 0.2}]
rect m4 [expr {$lop - 0.2}] [expr {-$jog - 0.2}] [expr {$lop + 0.2}] [expr {$jog + 0.2}]
via via3 m3 m4 $lop [expr {-$jog}]
rect m3 [expr {$lop - 0.2}] [expr {-$inner_bar - 0.2}] [expr {$lop + 0.2}] [expr {-$jog + 0.2}]

# RF routes from the array straps to the quad straps in Metal3, ports at the north and south edges
set rf_x 19.2
set rf_strap_y [expr {$row_y + 2.32}]
set quad_strap_y [expr {$row_q + 0.5475}]
foreach sign {1 -1} name {RFP RFN} {
    set y_array [expr {$sign * $rf_strap_y}]
    set y_quad [expr {$sign * $quad_strap_y}]
    stack [expr {$x(11)}] $y_array 2 3
    rect m3 [expr {$x(11) - 0.2}] [expr {$y_array - 0.25}] [expr {$rf_x + 0.25}] [expr {$y_array + 0.25}]
    rect m3 [expr {$rf_x - 0.25}] [expr {min($y_array, $y_quad) - 0.25}] [expr {$rf_x + 0.25}] [expr {max($y_array, $y_quad) + 0.25}]
    rect m3 [expr {$rf_x - 0.25}] [expr {$y_quad - 0.25}] [expr {$quad_x - $strap_end + 0.3}] [expr {$y_quad + 0.25}]
    stack [expr {$quad_x - $strap_end + 0.15}] $y_quad 2 3
    pin $name m3 [expr {$rf_x - 0.25}] [expr {min($sign * $north_edge, $y_array)}] \
        [expr {$rf_x + 0.25}] [expr {max($sign * $north_edge, $y_array)}]
}

# Ring outputs leave from the outer ends of the plates in Metal4, ports at the south edge
set ring_x 9.2
foreach side {-1 1} name {RINGP RINGN} {
    set x_out [expr {$quad_x + $side * $ring_x}]
    set x_plate [expr {$quad_x + $side * ($strap_end - 0.1)}]
    rect m2 [expr {min($x_out, $x_plate) - 0.2}] -0.3 [expr {max($x_out, $x_plate) + 0.2}] 0.3
    stack $x_out 0 2 4
    pin $name m4 [expr {$x_out - 0.2}] [expr {-$north_edge}] [expr {$x_out + 0.2}] 0.2
}

select top cell
puts "dayring_core bounding box: [box values]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
