# Dayring I/Q down-converter: the drawn pair, the polyphase filter and four LO amplifiers as
# instances, the four LO routes, the supply and enable, and the pins
# Run from the project root after the pair: magic -dnull -noconsole -rcfile <kit magicrc> layout/dayring_iqrx.tcl

set output build/layout/dayring_iqrx_magic.gds
set lef build/layout/dayring_iqrx.lef

# helpers, all coordinates in um
source layout/procs.tcl

# Leaves and the pair, each drawn once by its own script
gds readonly true
gds rescale false
gds read build/layout/dayring_iq.gds
gds read build/layout/dayring_ppf.gds
gds read build/layout/dayring_loamp.gds

cellname create dayring_iqrx
load dayring_iqrx
box values 0 0 0 0

# Floor plan
# The pair keeps its own origin. The filter and the amplifiers sit east of it, outputs facing
# west, and the LO routes run north to the I macro's LO pins and south to the Q macro's along a
# channel between the pair and the amplifiers.
place dayring_iq 0 0
set pair_east 78.78
set pair_edge 130.5
set lo_pin_x 29.39

# Amplifiers, mirrored so that IN faces the filter (east) and OUT the channel (west). Their
# outputs stand 32 um apart, the filter's column pitch, in the filter's order IP, QP, IN, QN from
# north to south, shifted south so that the longest of the four routes is as short as it can be.
set amp_x 149.5
set out_y {IP 18.61 QP -13.39 IN -45.39 QN -77.39}
set out_x [expr {$amp_x - 45.5}]
foreach {phase y} $out_y {
    place dayring_loamp $amp_x [expr {$y - 9.0}] h
}

# Filter, turned so that its outputs face west, each in line with its amplifier's IN
set ppf_x 251.8
set ppf_y -36.79
place dayring_ppf $ppf_x $ppf_y 90h
set ppf_west [expr {$ppf_x - 100.3}]

# Filter outputs to the amplifiers: Metal4 west from each output, a stack up to TopMetal1 in the
# gap, and TopMetal1 into the amplifier's IN. All four are the same shape.
foreach {phase y} $out_y {
    set in_y [expr {$y + 0.6}]
    rect m4 [expr {$amp_x + 0.8}] [expr {$in_y - 0.5}] [expr {$ppf_west + 1.0}] [expr {$in_y + 0.5}]
    stack [expr {$amp_x + 1.0}] $in_y 4 6
    rect m6 [expr {$amp_x - 0.5}] [expr {$in_y - 0.9}] [expr {$amp_x + 1.9}] [expr {$in_y + 0.9}]
}

# LO routes
# Each route leaves its amplifier west on Metal3, turns on its own Metal5 track in the channel,
# runs along the pair's edge on Metal3 and drops on Metal5 onto its pin, so every vertical is
# Metal5 and every horizontal Metal3 and a crossing never joins two routes. The run's height sets
# each route's length, and all four are drawn to one length. In this order of the tracks the two
# that run side by side longest (IN and IP) have another track between them.
set track_x {IN 82.0 QP 86.0 IP 90.0 QN 94.0}
set pin_x [list IP [expr {-$lo_pin_x}] QP [expr {-$lo_pin_x}] IN $lo_pin_x QN $lo_pin_x]
set side {IP 1 IN 1 QP -1 QN -1}
set land 131.0
set run_low 133.0
set line 0.25

proc route_length {phase run} {
    global out_x out_y pin_x side land
    set y [expr {[dict get $side $phase] * [dict get $out_y $phase]}]
    return [expr {$out_x - [dict get $pin_x $phase] + 2 * $run - $y - $land}]
}

# The common length is the longest of the shortest, the run of each route then follows from it
set length 0.0
foreach phase {IP QP IN QN} {
    set length [expr {max($length, [route_length $phase $run_low])}]
}
set runs {}
foreach phase {IP QP IN QN} {
    set y [expr {[dict get $side $phase] * [dict get $out_y $phase]}]
    dict set runs $phase [expr {($length - $out_x + [dict get $pin_x $phase] + $y + $land) / 2.0}]
}

foreach phase {IP QP IN QN} {
    set s [dict get $side $phase]
    set y [dict get $out_y $phase]
    set x [dict get $track_x $phase]
    set px [dict get $pin_x $phase]
    set run [expr {$s * [dict get $runs $phase]}]
    set low [expr {$s * $land}]
    rect m3 $x [expr {$y - $line}] [expr {$out_x + 0.5}] [expr {$y + $line}]
    stack $x $y 3 5
    rect m5 [expr {$x - $line}] $y [expr {$x + $line}] $run
    stack $x $run 3 5
    rect m3 $px [expr {$run - $line}] $x [expr {$run + $line}]
    stack $px $run 3 5
    rect m5 [expr {$px - $line}] $run [expr {$px + $line}] $low
    stack $px $low 3 5
    rect m3 [expr {$px - $line}] $low [expr {$px + $line}] [expr {$s * ($pair_edge - 0.1)}]
    name AMP_$phase m3 [expr {$out_x - 1.0}] [expr {$y - $line}] [expr {$out_x - 0.5}] [expr {$y + $line}]
    puts "route $phase: [format %.2f $length] um, run at [format %.2f $run] um"
}

# Shields
# The two north runs lie only 2.6 um apart, so a VSS line on Metal3 runs between them. Each south
# run gets one VSS line beside it as well, so that all four routes see the same neighbours.
set run_shield [expr {([dict get $runs IP] + [dict get $runs IN]) / 2.0}]
set shields [list $run_shield [expr {-$run_shield}] [expr {-[dict get $runs QN] - 1.3}]]

# Supply
# VDD on TopMetal1 and VSS on Metal4 down the amplifiers' west ends, fed from the amplifiers'
# Metal1 rails and joined to the pair's straps north and south of the amplifiers, where each
# join crosses two of the tracks. The filter's walls join VSS at both of its ends.
set vdd_x 97.0
set vss_x 99.5
set amp_west [expr {$amp_x - 46.0}]
set join_north 59.21
set join_south -90.0
set wall_south -132.79
rect m6 [expr {$vdd_x - 0.9}] $join_south [expr {$vdd_x + 0.9}] [expr {$join_north + 0.5}]
rect m4 [expr {$vss_x - 0.5}] [expr {[lindex $shields 2] - 0.5}] [expr {$vss_x + 0.5}] [expr {$run_shield + 0.5}]
foreach y $shields {
    rect m3 [expr {$lo_pin_x - 1.0}] [expr {$y - $line}] $vss_x [expr {$y + $line}]
    via via3 m3 m4 $vss_x $y
}
foreach {phase y} $out_y {
    set rail [expr {$y - 9.0}]
    rect m1 [expr {$vss_x - 0.3}] $rail $amp_west [expr {$rail + 1.2}]
    stack $vss_x [expr {$rail + 0.6}] 1 4
    rect m1 [expr {$vdd_x - 0.3}] [expr {$rail + 28.8}] $amp_west [expr {$rail + 30.0}]
    stack $vdd_x [expr {$rail + 29.4}] 1 6
}
foreach y [list $join_north $join_south] {
    rect m4 73.5 [expr {$y - 0.5}] [expr {$vss_x + 0.5}] [expr {$y + 0.5}]
    rect m6 76.0 [expr {$y - 0.9}] [expr {$vdd_x + 0.9}] [expr {$y + 0.9}]
}
foreach y [list $join_north $wall_south] {
    rect m4 $vss_x [expr {$y - 0.25}] [expr {$ppf_west + 1.0}] [expr {$y + 0.25}]
}

# Enable: a Metal2 spine beside the amplifiers, one stub to each amplifier's EN through the gap
# above it, and a line along each edge to the EN pin of its macro
set en_x 101.5
set en_north 137.5
set en_south -197.5
rect m2 [expr {$en_x - 0.2}] [expr {$en_south - 0.2}] [expr {$en_x + 0.2}] [expr {$en_north + 0.2}]
foreach {phase y} $out_y {
    set top [expr {$y - 9.0 + 30.0}]
    set pin [expr {$amp_x - 42.0}]
    rect m2 [expr {$pin - 0.12}] [expr {$top - 0.5}] [expr {$pin + 0.12}] [expr {$top + 1.0}]
    rect m2 $en_x [expr {$top + 0.6}] [expr {$pin + 0.12}] [expr {$top + 1.0}]
}
foreach y [list $en_north $en_south] s {1 -1} {
    rect m2 -0.2 [expr {$y - 0.2}] $en_x [expr {$y + 0.2}]
    rect m2 -0.2 [expr {$s * ($pair_edge - 0.5)}] 0.2 $y
}
set north_edge [expr {$en_north + 1.5}]
rect m2 -0.2 $en_north 0.2 $north_edge
pin EN m2 -0.2 [expr {$north_edge - 1.0}] 0.2 $north_edge

# IF pins on the west edge: each IF line of the pair goes on west along its own track
set west -78.78
foreach net {IFIP IFIN IFQP IFQN} low {1.0 5.0 -4.0 -8.0} reach {-27.2 27.2 -27.2 27.2} {
    rect m3 $west $low $reach [expr {$low + 3.0}]
    pin $net m3 $west $low [expr {$west + 1.0}] [expr {$low + 3.0}]
}

# The pair's own west-edge pins, named again in the top cell
foreach {net low high} {RFIP 88.05 88.55 RFIN 68.45 68.95 RFQP -88.55 -88.05 RFQN -68.95 -68.45} {
    pin $net m3 $west $low [expr {$west + 1.0}] $high
}
foreach {net low high} {TRIMI2 84.35 84.65 TRIMI1 81.35 81.65 TRIMI0 74.35 74.65 \
                        TRIMQ2 -84.65 -84.35 TRIMQ1 -81.65 -81.35 TRIMQ0 -74.65 -74.35} {
    pin $net m2 $west $low [expr {$west + 1.0}] $high
}
pin VDD m6 $west 4.0 [expr {$west + 3.0}] 8.0
pin VSS m4 $west -7.0 [expr {$west + 1.0}] -5.0

# LO pins over the filter's inputs on the east edge
set lop_y [expr {$ppf_y + 72.0}]
set lon_y [expr {$ppf_y - 72.0}]
pin LOP m4 [expr {$ppf_x - 1.0}] [expr {$lop_y - 0.5}] $ppf_x [expr {$lop_y + 0.5}]
pin LON m4 [expr {$ppf_x - 1.0}] [expr {$lon_y - 0.5}] $ppf_x [expr {$lon_y + 0.5}]

select top cell
puts "dayring_iqrx bounding box: [box values]"
file mkdir [file dirname $output]
gds write $output
lef write $lef -hide
quit -noprompt
