# Dayring LO polyphase filter layout: three RC stages in four identical columns, dummies and walls
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/dayring_ppf.tcl

set output build/layout/dayring_ppf_magic.gds

# helpers, all coordinates in um
source layout/procs.tcl

cellname create dayring_ppf
load dayring_ppf
box values 0 0 0 0

# Device cells
# One resistor size for all stages, so the poles are set by the plates alone
set res_cell [magic::gencell_makecell sg13g2::rppd w 4 l 2.8 guard 0 bar 0 doports 0]
set cap_cells [list \
    [magic::gencell_makecell sg13g2::cap_cmim w 14 l 14 doports 0] \
    [magic::gencell_makecell sg13g2::cap_cmim w 11.6 l 11.6 doports 0] \
    [magic::gencell_makecell sg13g2::cap_cmim w 9.8 l 9.8 doports 0]]

load dayring_ppf
box values 0 0 0 0

# Geometry of the generated cells (um, from the cell centre)
# Bottom plate (Metal5) half sides, top plate (TopMetal1) half sides
set plate_half {7.6 6.4 5.5}
set top_half {6.8 5.6 4.7}
set res_head 1.64

# Columns: dummy, A, B, C, D, dummy, with a wall between every two
set pitch 32.0
set column_x {}
for {set index 0} {$index < 6} {incr index} {
    lappend column_x [expr {($index - 2.5) * $pitch}]
}
set west [expr {-3 * $pitch}]
set east [expr {3 * $pitch}]

# In every column the resistor's tap runs at -8 um and the plate's tap at +8 um, so the two taps of
# one net on a track are two pitches less 2.6 um apart for A to D, and two pitches plus 2.6 um for D back to A.
set tap_offset 8.0
set res_offset -6.3
set tap_half 0.5

# Track areas: a VSS shield under, between and over the tracks, Metal3
# The first shield is wider, so that the tie rail under it stays as far from track 0 as the
# other shields' edges are from their tracks.
set shield_first 1.3
set shield 0.5
set track 1.0
set track_gap 1.0
set track_pitch [expr {$shield + 2 * $track_gap + $track}]

proc area_height {count} {
    global shield_first track_pitch
    return [expr {$shield_first + $count * $track_pitch}]
}

proc track_y {base index} {
    global shield_first track_pitch track track_gap
    set low [expr {$base + $shield_first + $track_gap + $index * $track_pitch}]
    return [list $low [expr {$low + $track}]]
}

# Shields and the substrate tie under the first one
proc shields {base count} {
    global shield_first shield track_pitch west east
    stack_area [expr {$west + 0.3}] [expr {$base + 0.3}] [expr {$east - 0.3}] [expr {$base + 0.5}] 1 3
    rect psd [expr {$west + 0.23}] [expr {$base + 0.25}] [expr {$east - 0.23}] [expr {$base + 0.55}]
    rect psc [expr {$west + 0.3}] [expr {$base + 0.32}] [expr {$east - 0.3}] [expr {$base + 0.48}]
    rect m3 $west $base $east [expr {$base + $shield_first}]
    for {set index 1} {$index <= $count} {incr index} {
        set top [expr {$base + $shield_first + $index * $track_pitch}]
        rect m3 $west [expr {$top - $shield}] $east $top
    }
}

# Vertical tap on Metal4 with a via to one track
proc tap {x y1 y2 base index} {
    global tap_half
    rect m4 [expr {$x - $tap_half}] $y1 [expr {$x + $tap_half}] $y2
    lassign [track_y $base $index] low high
    set middle [expr {($low + $high) / 2}]
    cuts 3 [expr {$x - 0.3}] [expr {$middle - 0.3}] [expr {$x + 0.3}] [expr {$middle + 0.3}]
}

# One stage in one column: resistor below the plate, the plate's own tap pad beside the resistor.
# Returns the resistor's centre height.
proc stage_column {stage x res_y} {
    global res_cell cap_cells plate_half top_half res_offset res_head tap_offset
    set cap_cell [lindex $cap_cells $stage]
    set half [lindex $plate_half $stage]
    set top [lindex $top_half $stage]
    set res_x [expr {$x + $res_offset}]
    set cap_y [expr {$res_y + 2.5 + $half}]

    place $res_cell $res_x $res_y
    place $cap_cell $x $cap_y

    # Input head: Metal2 extended down, stacked to the Metal4 tap
    set head [expr {$res_y - $res_head}]
    rect m2 [expr {$res_x - 1.93}] [expr {$head - 1.1}] [expr {$res_x + 1.93}] [expr {$head + 0.185}]
    stack_area [expr {$res_x - 1.6}] [expr {$head - 1.0}] [expr {$res_x + 1.6}] [expr {$head - 0.36}] 2 4

    # Output head: Metal2 extended up, stacked into the bottom plate
    set head [expr {$res_y + $res_head}]
    rect m2 [expr {$res_x - 1.93}] [expr {$head - 0.185}] [expr {$res_x + 1.93}] [expr {$head + 1.1}]
    stack_area [expr {$res_x - 1.6}] [expr {$head + 0.36}] [expr {$res_x + 1.6}] [expr {$head + 1.0}] 2 5
    rect m5 [expr {$res_x - 1.65}] [expr {$head + 0.31}] [expr {$res_x + 1.65}] [expr {$cap_y - $half + 1.0}]
    rect m5 [expr {$res_x - 1.65}] [expr {$cap_y - $half}] [expr {$x - $half + 1.0}] [expr {$cap_y - $half + 1.0}]

    # Top plate: pad at the resistor's height, TopMetal1 straight up into the plate
    set pad_x [expr {$x + $top - 0.9}]
    set tap_x [expr {$x + $tap_offset}]
    via via4 m4 m5 $tap_x $res_y
    rect m5 [expr {$pad_x - 0.46}] [expr {$res_y - 0.46}] [expr {$tap_x + 0.5}] [expr {$res_y + 0.46}]
    stack $pad_x $res_y 5 6
    rect m6 [expr {$pad_x - 0.9}] [expr {$res_y - 0.9}] [expr {$pad_x + 0.9}] [expr {$cap_y - $top + 1.0}]

    # Output tab on the plate's upper west corner, with a via down to Metal4 above the plate
    set plate_top [expr {$cap_y + $half}]
    set out_x [expr {$x - $tap_offset}]
    rect m5 [expr {$out_x - 0.5}] [expr {$plate_top - 1.0}] [expr {$x - $half + 1.5}] [expr {$plate_top + 1.2}]
    via via4 m4 m5 $out_x [expr {$plate_top + 0.7}]
    return $cap_y
}

# Dummy column: resistor shorted by a Metal2 strap, plates tied to the walls beside it
proc dummy_column {stage x res_y} {
    global tap_offset tap_half pitch plate_half res_offset
    set cap_y [stage_column $stage $x $res_y]
    set wall_west [expr {$x - $pitch / 2}]
    set wall_east [expr {$x + $pitch / 2}]
    set res_tap [expr {$x - $tap_offset}]
    set cap_tap [expr {$x + $tap_offset}]
    set res_x [expr {$x + $res_offset}]
    rect m2 [expr {$res_x - 1.93}] [expr {$res_y - 2.7}] [expr {$res_x - 1.53}] [expr {$res_y + 2.7}]
    rect m4 [expr {$cap_tap - $tap_half}] [expr {$res_y - 0.5}] $wall_east [expr {$res_y + 0.2}]
    set plate_top [expr {$cap_y + [lindex $plate_half $stage]}]
    rect m4 $wall_west [expr {$plate_top + 0.4}] [expr {$res_tap + $tap_half}] [expr {$plate_top + 1.0}]
}

# Floor plan, south to north
# Area 1 carries LOP and LON, areas 2 and 3 the four outputs of the stage below (A to D).
# The resistor rows stand 3.1 um above their area, which keeps the input head's Metal3 clear of
# the top shield.
set base1 0.0
set res1 [expr {$base1 + [area_height 2] + 3.1}]
set cap1 [expr {$res1 + 2.5 + 7.6}]
set base2 [expr {$cap1 + 7.6 + 1.8}]
set res2 [expr {$base2 + [area_height 4] + 3.1}]
set cap2 [expr {$res2 + 2.5 + 6.4}]
set base3 [expr {$cap2 + 6.4 + 1.8}]
set res3 [expr {$base3 + [area_height 4] + 3.1}]
set cap3 [expr {$res3 + 2.5 + 5.5}]
set north [expr {$cap3 + 5.5 + 2.0}]
set bases [list $base1 $base2 $base3]
set res_rows [list $res1 $res2 $res3]

shields $base1 2
shields $base2 4
shields $base3 4

# Stages
# Track index of each tap. Area 1 holds LOP (0) and LON (1). In areas 2 and 3 track X carries
# output X of the stage below; the resistor takes its own column's, the plate the column before.
set res_track {{0 0 1 1} {0 1 2 3} {0 1 2 3}}
set cap_track {{1 0 0 1} {3 0 1 2} {3 0 1 2}}
for {set stage 0} {$stage < 3} {incr stage} {
    set base [lindex $bases $stage]
    set res_y [lindex $res_rows $stage]
    for {set index 0} {$index < 6} {incr index} {
        set x [lindex $column_x $index]
        if {$index == 0 || $index == 5} {
            dummy_column $stage $x $res_y
            continue
        }
        stage_column $stage $x $res_y
        set branch [expr {$index - 1}]
        set head [expr {$res_y - $res_head}]

        # Resistor tap: from the output tab of the stage below (or the area's foot) to the head
        if {$stage == 0} {
            set foot [expr {$base + 0.3}]
        } else {
            set foot [expr {$base - 1.0}]
        }
        tap [expr {$x - $tap_offset}] $foot [expr {$head - 0.31}] $base [lindex $res_track $stage $branch]

        # Plate tap: from the area's foot to the pad
        tap [expr {$x + $tap_offset}] [expr {$base + 0.3}] [expr {$res_y + 0.2}] $base [lindex $cap_track $stage $branch]
    }
}

# Tracks: every track of an area spans the same length
foreach base $bases count {2 4 4} {
    if {$count == 2} {
        set x1 [expr {[lindex $column_x 0] + $tap_offset - $tap_half}]
        set x2 [expr {[lindex $column_x 5] - $tap_offset + $tap_half}]
    } else {
        set x1 [expr {[lindex $column_x 1] - $tap_offset - $tap_half}]
        set x2 [expr {[lindex $column_x 4] + $tap_offset + $tap_half}]
    }
    for {set index 0} {$index < $count} {incr index} {
        lassign [track_y $base $index] low high
        rect m3 $x1 $low $x2 $high
    }
}

# LO inputs: stubs from the south edge in the dummy columns, mirrored about the axis
set area_top [expr {$base1 + [area_height 2]}]
set lop_x [expr {[lindex $column_x 0] + $tap_offset}]
set lon_x [expr {[lindex $column_x 5] - $tap_offset}]
tap $lop_x 0 $area_top $base1 0
tap $lon_x 0 $area_top $base1 1
pin LOP m4 [expr {$lop_x - $tap_half}] 0 [expr {$lop_x + $tap_half}] 1.0
pin LON m4 [expr {$lon_x - $tap_half}] 0 [expr {$lon_x + $tap_half}] 1.0

# Outputs: from the last stage's tabs to the north edge
set plate_top [expr {$cap3 + 5.5}]
foreach index {1 2 3 4} name {LOIP LOQP LOIN LOQN} {
    set x [expr {[lindex $column_x $index] - $tap_offset}]
    rect m4 [expr {$x - $tap_half}] [expr {$plate_top + 0.4}] [expr {$x + $tap_half}] $north
    pin $name m4 [expr {$x - $tap_half}] [expr {$north - 1.0}] [expr {$x + $tap_half}] $north
}

# Walls between the columns and at both ends: Metal4, Metal5 and TopMetal1 on VSS, joined to
# every shield. They keep each branch's plates and taps from coupling to the next branch, which
# would couple A to B, B to C and C to D but never D to A.
for {set wall 0} {$wall <= 6} {incr wall} {
    set x [expr {$west + $wall * $pitch}]
    rect m4 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] $north
    rect m5 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] $north
    rect m6 [expr {$x - 0.82}] 0 [expr {$x + 0.82}] $north
    foreach base $bases count {2 4 4} {
        for {set index 0} {$index <= $count} {incr index} {
            if {$index == 0} {
                set low [expr {$base + 0.2}]
            } else {
                set low [expr {$base + $shield_first + $index * $track_pitch - $shield + 0.1}]
            }
            rect via3 [expr {$x - 0.15}] $low [expr {$x + 0.15}] [expr {$low + 0.3}]
        }
    }
    foreach y [list $cap1 $cap2 $cap3] {
        via via4 m4 m5 $x $y 0.1
        rect via5 [expr {$x - 0.36}] [expr {$y + 1.0}] [expr {$x + 0.36}] [expr {$y + 1.72}]
    }
}

# VSS: the first shield along the south edge, with its substrate tie
pin VSS m3 $west $base1 $east [expr {$base1 + $shield_first}]

select top cell
puts "dayring_ppf bounding box: [box values]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
