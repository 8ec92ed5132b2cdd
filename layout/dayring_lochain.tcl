# Dayring LO driver chain layout: enable inverter, gated NOR and four inverters, west to east
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/dayring_lochain.tcl

set output build/layout/dayring_lochain_magic.gds

# helpers, all coordinates in um
source layout/procs.tcl

# Via arrays from Metal1 through Metal2 to Metal3 over an area
proc stitch {x1 y1 x2 y2} {
    rect m2 $x1 $y1 $x2 $y2
    rect via1 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
}

proc mos {type w nf {l 0.13} {top 30} {bottom 30}} {
    if {$top == 0} {
        set vias {viasrc 0 viadrn 0}
    } else {
        set vias [list viasrc +$bottom viadrn -$top]
    }
    return [magic::gencell_makecell sg13g2::$type w $w nf $nf l $l guard 0 topc 1 botc 1 \
        conn_gates 1 viagate 0 {*}$vias doports 0]
}

# Half width of the diffusion, and of the gate bar, of nf fingers at l = 0.13
proc half {nf} {
    return [expr {0.255 * $nf + 0.15}]
}

proc bar {nf} {
    return [expr {0.255 * $nf}]
}

# Inner edge of the generator's pads, from the finger centre, for a finger w wide whose pads
# cover the given percentage of it
proc inner {w coverage} {
    return [expr {$w / 2.0 - 0.22 - ($w - 0.15) * $coverage / 100.0}]
}

cellname create dayring_lochain
load dayring_lochain
box values 0 0 0 0

# Device cells
# Fingers are w/ng of the schematic. Every finger has its gate contacted at both ends, and
# the generator's vias put the pads of the even strips on top and of the odd strips below.
# The 0.3 um enable nMOS gets no vias, because the generator's pads on so narrow a device
# come within 0.06 um of its gate contacts (M1.b).
set cell(enp) [mos sg13_lv_pmos 2 1]
set cell(enn) [mos sg13_lv_nmos 0.3 1 1 0]
set cell(h1) [mos sg13_lv_pmos 4 13 0.13 25 45]
set cell(p1) [mos sg13_lv_pmos 2 4]
set cell(n1) [mos sg13_lv_nmos 2 2]
set cell(o1) [mos sg13_lv_nmos 0.5 1]
set cell(o5) [mos sg13_lv_nmos 1 1]

# Stages 2 to 5: pMOS fingers of 2 um, nMOS fingers and their width. Their pads cover 20 %
# of the finger, which keeps the output straps 0.8 um from the rail sheets.
set sizes {2 {7 4 2} 3 {17 10 2} 4 {27 13 2} 5 {36 17 2}}
foreach {stage size} $sizes {
    lassign $size fingers_p fingers_n width_n
    set cell(p$stage) [mos sg13_lv_pmos 2 $fingers_p 0.13 20 20]
    set cell(n$stage) [mos sg13_lv_nmos $width_n $fingers_n 0.13 20 20]
}

load dayring_lochain
box values 0 0 0 0

# Rows, bottom to top
# VSS rail, ENB track, nMOS row, gate channel, pMOS row, VDD rail. The peak supply current
# is 16.3 mA at fast_cold (tb/lochain.sp), nearly all of it in the last stage. At the kit's
# JMAXM1 of 1 mA/um and JMAXM3 of 2 mA/um that needs 5.4 um of Metal1 and Metal3 together,
# so each rail is 5.5 um of both, stitched through Metal2 everywhere except where EN
# crosses VSS.
set rail 5.5
set track_low [expr {$rail + 0.3}]
set track_high [expr {$rail + 0.6}]
set y_n [expr {$rail + 2.2}]
set y_p [expr {$y_n + 3.4}]
set channel_low [expr {$y_n + 1.14}]
set channel_high [expr {$y_p - 1.14}]
set out_high [expr {$y_p - 0.225}]
set mid [expr {($channel_low + $channel_high) / 2.0}]
set well_low [expr {$y_n + 1.5}]
set vdd_low [expr {$y_p + 3.1}]
set height [expr {$vdd_low + $rail}]

# Gate plate of a column: Metal1 joining the pMOS and nMOS gate bars, carried west to the
# via that brings in the previous stage
proc plate {west east {top {}}} {
    global channel_low channel_high
    if {$top eq ""} {set top $channel_high}
    rect m1 $west $channel_low $east $top
}

# Enable inverter
set x_en 0.6
set x_e 2.0
place $cell(enp) $x_e $y_p
set y_enn [expr {$channel_low - 0.29}]
place $cell(enn) $x_e $y_enn
plate [expr {$x_en - 0.25}] [expr {$x_e + 0.69}]
via via1 m1 m2 $x_en [expr {$mid - 0.1}] 0.1
pin EN m2 [expr {$x_en - 0.2}] 0 [expr {$x_en + 0.2}] 0.5
rect m2 [expr {$x_en - 0.2}] 0 [expr {$x_en + 0.2}] $mid
rect m2 [expr {$x_e - 0.355}] [expr {$y_p + 0.225}] [expr {$x_e - 0.155}] [expr {$height - 0.3}]
rect m1 [expr {$x_e - 1.3}] [expr {$y_enn - 0.08}] [expr {$x_e - 0.56}] [expr {$y_enn + 0.08}]
rect m1 [expr {$x_e - 1.3}] $rail [expr {$x_e - 1.0}] [expr {$y_enn + 0.08}]
rect m1 [expr {$x_e + 0.56}] [expr {$y_enn - 0.08}] [expr {$x_e + 1.15}] [expr {$y_enn + 0.08}]
via via1 m1 m2 [expr {$x_e + 1.0}] $y_enn 0.1

# Single gate contacts, widened to the Metal1 area rule
rect m1 [expr {$x_e - 0.32}] [expr {$y_p + 1.14}] [expr {$x_e + 0.32}] [expr {$y_p + 1.3}]

# ENB: drain sheet, then east to the stage 1 plate and down to the track
set x_drop 3.6
rect m2 [expr {$x_e + 0.155}] [expr {$y_enn - 0.15}] [expr {$x_drop + 0.2}] $out_high
rect m2 [expr {$x_drop - 0.2}] [expr {$track_low - 0.05}] [expr {$x_drop + 0.2}] [expr {$mid + 0.5}]
via via1 m1 m2 $x_drop [expr {($track_low + $track_high) / 2.0}] 0.1
via via1 m1 m2 $x_drop [expr {$channel_low + 0.3}] 0.1

# Stage 1, NOR of IN and ENB
# The header sits west of the IN pMOS, with its drain strips drawn long so that one strap
# (VH1) reaches them and the sources of the IN pMOS. The ENB pull-down sits under the header.
set west_h1 4.3
set x_h1 [expr {$west_h1 + [half 13]}]
set y_h1 [expr {$y_p + 0.5}]
place $cell(h1) $x_h1 $y_h1
set x_o1 [expr {$x_h1 + 1.2}]
set y_o1 [expr {$channel_low - 0.49}]
place $cell(o1) $x_o1 $y_o1
rect m1 [expr {$x_o1 - 0.32}] [expr {$y_o1 - 0.55}] [expr {$x_o1 + 0.32}] [expr {$y_o1 - 0.39}]
plate [expr {$x_drop - 0.2}] [expr {$x_h1 + [bar 13]}] [expr {$y_h1 - 2.14}]
rect m2 $west_h1 [expr {$y_h1 + 0.815}] [expr {$west_h1 + 2 * [half 13]}] [expr {$height - 0.3}]

set west_p1 [expr {$west_h1 + 2 * [half 13] + 1.6}]
set x_p1 [expr {$west_p1 + [half 4]}]
place $cell(p1) $x_p1 $y_p
set y_n1 $y_n
place $cell(n1) $x_p1 $y_n1
rect m2 $west_h1 [expr {$y_p + 0.225}] [expr {$x_p1 + [half 4]}] [expr {$y_p + 0.87}]

# IN arrives on Metal3 from the west edge
set x_in [expr {$west_p1 - 0.8}]
plate [expr {$x_in - 0.2}] [expr {$x_p1 + [bar 4]}]
pin IN m3 0 [expr {$mid - 0.5}] 0.5 [expr {$mid + 0.5}]
rect m3 0 [expr {$mid - 0.5}] [expr {$x_in + 0.2}] [expr {$mid + 0.5}]
via via1 m1 m2 $x_in $mid 0.15
via via2 m2 m3 $x_in $mid 0.15

# N1: pull-down drain, then the sheet over both drains
rect m2 [expr {$x_o1 - 0.355}] 0.3 [expr {$x_o1 - 0.155}] [expr {$y_o1 + 0.12}]
rect m2 [expr {$x_o1 + 0.155}] [expr {$y_o1 - 0.12}] $west_p1 [expr {$y_o1 + 0.17}]
rect m2 [expr {$x_p1 - [half 2]}] 0.3 [expr {$x_p1 + [half 2]}] [expr {$y_n1 - [inner 2 30]}]
set sheet_low [expr {$y_n1 + [inner 2 30] + 0.025}]

# Stages 2 to 5, each a pMOS over an nMOS on one gate plate. Each row's drains have a strap
# over their pads, and the two straps are joined only at the east end, where the output runs
# over the gap to the next plate, so the output's Metal2 stays off the gate plate.
set west [expr {$west_p1 + 2 * [half 4]}]
set previous [list $west_p1 $sheet_low $out_high]
foreach {stage size} $sizes {
    lassign $size fingers_p fingers_n width_n
    set west_stage [expr {$west + 1.6}]
    set east_stage [expr {$west_stage + 2 * [half $fingers_p]}]
    set x [expr {$west_stage + [half $fingers_p]}]
    set x_n [expr {$stage == 5 ? $west_stage + [half $fingers_n] + 0.3 : $x}]
    place $cell(p$stage) $x $y_p
    place $cell(n$stage) $x_n $y_n
    plate [expr {$west_stage - 1.2}] [expr {max($x + [bar $fingers_p], $x_n + [bar $fingers_n])}]

    # previous output, east to this plate
    lassign $previous start low high
    rect m2 $start $low [expr {$west_stage - 0.6}] $high
    rect via1 [expr {$west_stage - 1.1}] [expr {$mid - 0.35}] [expr {$west_stage - 0.7}] [expr {$mid + 0.35}]

    # sources to the rails
    set p_pad [inner 2 20]
    set n_pad [inner $width_n 20]
    rect m2 $west_stage [expr {$y_p + $p_pad}] $east_stage [expr {$height - 0.3}]
    rect m2 [expr {$x_n - [half $fingers_n]}] 0.3 [expr {$x_n + [half $fingers_n]}] [expr {$y_n - $n_pad}]

    # drain straps
    rect m2 $west_stage [expr {$y_p - 0.87}] $east_stage [expr {$y_p - $p_pad}]
    rect m2 [expr {$x_n - [half $fingers_n]}] [expr {$y_n + $n_pad}] $east_stage [expr {$y_n + $width_n / 2.0 - 0.13}]

    set west $east_stage
    set previous [list [expr {$east_stage - 0.4}] [expr {$y_n + $n_pad}] [expr {$y_p - $p_pad}]]
}

# Stage 5 output and the ENB pull-down on OUT
# OUT rises to Metal3 over both straps and leaves at the east edge, 4 um wide for the
# 7.9 mA peak gate current (fast_cold, tb/lochain.sp) at JMAXM3 of 2 mA/um.
set x_o5 [expr {$x_n + [half $fingers_n] + 1.0}]
place $cell(o5) $x_o5 $y_n
rect m1 [expr {$x_o5 - 0.32}] [expr {$y_n + 0.64}] [expr {$x_o5 + 0.32}] [expr {$y_n + 0.8}]
rect m2 [expr {$x_o5 - 0.355}] [expr {$y_n + 0.025}] [expr {$x_o5 - 0.155}] [expr {$y_n + $n_pad + 0.1}]
rect m2 [expr {$x_o5 + 0.155}] 0.3 [expr {$x_o5 + 0.355}] [expr {$y_n - 0.025}]
rect m1 [expr {$x_o5 - 0.1}] [expr {$track_low}] [expr {$x_o5 + 0.1}] [expr {$y_n - 0.7}]
rect m1 [expr {$x_drop - 0.15}] $track_low [expr {$x_o5 + 0.1}] $track_high
set width [expr {$west + 1.0}]
lassign $previous start low high
rect m2 $start $low [expr {$width - 0.3}] $high
rect via2 [expr {$west_stage + 0.1}] [expr {$y_p - 0.77}] [expr {$west - 0.1}] [expr {$y_p - $p_pad - 0.1}]
rect via2 [expr {$x_n - [half $fingers_n] + 0.1}] [expr {$y_n + $n_pad + 0.1}] [expr {$west - 0.1}] [expr {$y_n + $width_n / 2.0 - 0.23}]
rect via2 [expr {$start + 0.1}] [expr {$low + 0.1}] [expr {$width - 0.4}] [expr {$high - 0.1}]
rect m3 $west_stage [expr {$mid - 2.0}] $width [expr {$mid + 2.0}]
pin OUT m3 [expr {$width - 0.5}] [expr {$mid - 2.0}] $width [expr {$mid + 2.0}]

# Wells, ties and rails
rect nwell 0.3 $well_low [expr {$width - 0.3}] [expr {$vdd_low + 1.1}]
tie nsd nsc 0.7 [expr {$vdd_low + 0.4}] [expr {$width - 0.7}] [expr {$vdd_low + 0.56}]
tie psd psc 0.5 [expr {$rail - 0.5}] [expr {$width - 0.5}] [expr {$rail - 0.34}]
pin VDD m1 0 $vdd_low $width $height
pin VSS m1 0 0 $width $rail
rect m3 0 $vdd_low $width $height
rect m3 0 0 $width $rail
stitch 0.3 [expr {$vdd_low + 0.9}] [expr {$width - 0.3}] [expr {$height - 0.3}]
stitch [expr {$x_en + 0.5}] 0.3 [expr {$width - 0.3}] [expr {$rail - 0.7}]

select top cell
puts "dayring_lochain bounding box: [box values]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
