# Dayring I/Q pair: two drawn macros as instances, the IF routes, supply joins and pins
# Run from the project root after the macro: magic -dnull -noconsole -rcfile <kit magicrc> layout/dayring_iq.tcl

set output build/layout/dayring_iq_magic.gds
set lef build/layout/dayring_iq.lef

# helpers, all coordinates in um
source layout/procs.tcl

# Mirror about the pair's axis, y = 0
proc mirror {side y} {
    return [expr {$side * $y}]
}

# Macro, drawn once by layout/dayring.tcl
gds readonly true
gds rescale false
gds read build/layout/dayring.gds

cellname create dayring_iq
load dayring_iq
box values 0 0 0 0

# Floor plan
# The I macro sits above the axis as drawn, the Q macro below it flipped upside down, so both
# macros' IF pins face each other across the gap and their LO pins lie on the outer edges.
# Both keep the macro's axis at x = 0, so the RF, trim and supply pins stay on the west edge.
set gap_half 8.5
set macro_height 122.0
set edge_x 78.78
place dayring 0 $gap_half
place dayring 0 [expr {-$gap_half}] v

# Pin places of the macro (layout/dayring.tcl), in the macro's own coordinates
set lo_x 29.39
set if_x 27.2
set if_half 1.5
set rf_y {P 79.8 N 60.2}
set trim_y {2 76.0 1 73.0 0 66.0}
set vdd_inner 75.78
set vss_inner 73.28
set vss_outer 75.28

# IF routes
# Each IF pin drops in Metal4 onto its own Metal3 track in the gap, P next to the axis and N next
# to the macro, so no route crosses another. The Q routes are the mirror images of the I routes.
set track_width 3.0
set track_space 1.0
set n_top [expr {$gap_half - 0.5}]
set n_bottom [expr {$n_top - $track_width}]
set p_top [expr {$n_bottom - $track_space}]
set p_bottom [expr {$p_top - $track_width}]
foreach side {1 -1} path {I Q} {
    foreach phase {P N} x [list [expr {-$if_x}] $if_x] top [list $p_top $n_top] bottom [list $p_bottom $n_bottom] {
        rect m4 [expr {$x - $if_half}] [mirror $side $bottom] [expr {$x + $if_half}] [mirror $side [expr {$gap_half + 1.0}]]
        rect m3 [expr {$x - $if_half}] [mirror $side $bottom] $edge_x [mirror $side $top]
        via via3 m3 m4 $x [mirror $side [expr {($top + $bottom) / 2.0}]] [expr {$if_half - 0.1}]
        pin IF$path$phase m3 [expr {$edge_x - 24.0}] [mirror $side $bottom] $edge_x [mirror $side $top]
    }
}

# Supply joins across the gap, VDD in TopMetal1 and VSS in Metal4, on both sides
set join_end [expr {$gap_half + 2.0}]
foreach side {-1 1} {
    rect m6 [expr {$side * $vdd_inner}] [expr {-$join_end}] [expr {$side * $edge_x}] $join_end
    rect m4 [expr {$side * $vss_inner}] [expr {-$join_end}] [expr {$side * $vss_outer}] $join_end
}

# Supply pins on the west edge, apart so that both names stay readable
rect m4 [expr {-$edge_x}] -7.0 [expr {-$vss_inner}] -5.0
pin VDD m6 [expr {-$edge_x}] 4.0 [expr {-$vdd_inner}] 8.0
pin VSS m4 [expr {-$edge_x}] -7.0 [expr {-$edge_x + 1.0}] -5.0

# Edge pins over the macros' own, LO and EN on the outer edges, RF and trim on the west edge
set outer [expr {$gap_half + $macro_height}]
foreach side {1 -1} path {I Q} {
    pin LO${path}P m3 [expr {-$lo_x - 0.25}] [mirror $side [expr {$outer - 1.0}]] [expr {-$lo_x + 0.25}] [mirror $side $outer]
    pin LO${path}N m3 [expr {$lo_x - 0.25}] [mirror $side [expr {$outer - 1.0}]] [expr {$lo_x + 0.25}] [mirror $side $outer]
    pin EN$path m2 -0.2 [mirror $side [expr {$outer - 2.0}]] 0.2 [mirror $side $outer]
    foreach {phase y} $rf_y {
        set y [mirror $side [expr {$gap_half + $y}]]
        pin RF$path$phase m3 [expr {-$edge_x}] [expr {$y - 0.25}] [expr {-$edge_x + 1.0}] [expr {$y + 0.25}]
    }
    foreach {bit y} $trim_y {
        set y [mirror $side [expr {$gap_half + $y}]]
        pin TRIM$path$bit m2 [expr {-$edge_x}] [expr {$y - 0.15}] [expr {-$edge_x + 1.0}] [expr {$y + 0.15}]
    }
}

select top cell
puts "dayring_iq bounding box: [box values]"
file mkdir [file dirname $output]
gds write $output
lef write $lef -hide
quit -noprompt
