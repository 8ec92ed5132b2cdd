# Dayring LO amplifier layout: two gain stages, three cmim and three rppd, from the kit's generators
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/dayring_loamp.tcl

set output build/layout/dayring_loamp_magic.gds

# helpers, all coordinates in um
source layout/procs.tcl

cellname create dayring_loamp
load dayring_loamp
box values 0 0 0 0

# Device cells, widths per finger
set mos {l 0.13 guard 0 topc 1 botc 1 conn_gates 1 viagate 0 viasrc +30 viadrn -30 doports 0}
set n_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$mos w 2 nf 12]
set p_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos {*}$mos w 2.5 nf 3]
set enp_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos {*}$mos w 1 nf 1]
set small_n_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$mos w 0.5 nf 1]
set rf_cell [magic::gencell_makecell sg13g2::rppd w 0.5 l 24 guard 0 bar 0 doports 0]
set rp_cell [magic::gencell_makecell sg13g2::rppd w 0.5 l 12 guard 0 bar 0 doports 0]
set c1_cell [magic::gencell_makecell sg13g2::cap_cmim w 12 l 12 doports 0]
set c1p_cell [magic::gencell_makecell sg13g2::cap_cmim w 8 l 8 doports 0]
set c2p_cell [magic::gencell_makecell sg13g2::cap_cmim w 7 l 7 doports 0]

load dayring_loamp
box values 0 0 0 0

# Cell outline and rails
set width 46.0
set height 30.0
rect m1 0 0 $width 1.2
tie psd psc 0.3 0.3 [expr {$width - 0.3}] 0.9
rect m1 0 [expr {$height - 1.2}] $width $height

# Rows
set n_y 6.0
set p_y 19.0
set s1_x 19.2
set s2_x 34.0

# Input cmims at the west end, bottom plates (Metal5) on G1 and GP1, top plates (TopMetal1) on IN
set c1_x 7.8
set c1_y 9.6
set c1p_x 5.8
set c1p_y 22.8
place $c1_cell $c1_x $c1_y
place $c1p_cell $c1p_x $c1p_y
rect m6 2.5 15.0 5.5 19.4
pin IN m6 0 8.6 2.5 10.6

# Feedback resistor RF1 along the bottom, G1 end (west) below C1, N1 end (east) between the stages
set rf_y 2.8
set rf_x 15.24
set rf_head 12.24
place $rf_cell $rf_x $rf_y 90
set g1_head [expr {$rf_x - $rf_head}]
set n1_head [expr {$rf_x + $rf_head}]
stack $g1_head $rf_y 2 5
rect m5 [expr {$g1_head - 0.4}] [expr {$rf_y - 0.4}] [expr {$g1_head + 0.4}] [expr {$c1_y - 4.6}]

# Stage 1 nMOS, flipped so that its drains face up
place $n_cell $s1_x $n_y v
# G1: plate tab east to a stack, then Metal1 to the bottom gate strap
set g1_x 15.0
set g1_y [expr {$n_y - 1.22}]
rect m5 [expr {$c1_x + 6.5}] [expr {$g1_y - 0.5}] [expr {$g1_x + 0.5}] [expr {$g1_y + 0.5}]
stack $g1_x $g1_y 1 5
rect m1 [expr {$g1_x - 0.3}] [expr {$n_y - 1.38}] [expr {$s1_x - 2.9}] [expr {$n_y - 1.14}]
# sources down to VSS, drains on N1
rect m2 [expr {$s1_x - 3.16}] [expr {$n_y - 0.87}] [expr {$s1_x + 3.16}] [expr {$n_y - 0.5}]
rect m2 [expr {$s1_x - 0.6}] 0 [expr {$s1_x + 0.6}] [expr {$n_y - 0.5}]
rect via1 [expr {$s1_x - 0.45}] 0.3 [expr {$s1_x + 0.45}] 0.9
rect m2 [expr {$s1_x - 2.65}] [expr {$n_y + 0.3}] [expr {$s1_x + 2.65}] [expr {$n_y + 0.87}]

# Stage 1 pMOS: drain on N1, sources up to VDD
# N1 rises west of the drain bars' centre, clear of RP2's ENB end
place $p_cell $s1_x $p_y
set n1_x [expr {$s1_x - 0.3}]
rect m2 [expr {$s1_x - 0.355}] [expr {$p_y - 1.12}] [expr {$s1_x + 0.865}] [expr {$p_y - 0.7}]
rect m2 [expr {$n1_x - 0.2}] [expr {$n_y + 0.3}] [expr {$n1_x + 0.2}] [expr {$p_y - 0.7}]
rect m2 [expr {$s1_x - 0.865}] [expr {$p_y + 0.6}] [expr {$s1_x + 0.355}] $height
rect via1 [expr {$s1_x - 0.7}] [expr {$height - 0.9}] [expr {$s1_x + 0.2}] [expr {$height - 0.3}]

# GP1: plate tab east to a stack, then Metal1 to the pMOS's top gate strap
set gp1_x 13.6
rect m5 [expr {$c1p_x + 4.5}] [expr {$c1p_y - 0.5}] [expr {$gp1_x + 0.5}] [expr {$c1p_y + 0.5}]
stack $gp1_x $c1p_y 1 5
rect m1 [expr {$gp1_x - 0.3}] [expr {$p_y + 1.39}] [expr {$s1_x - 0.6}] [expr {$p_y + 1.6}]
rect m1 [expr {$gp1_x - 0.3}] [expr {$p_y + 1.39}] [expr {$gp1_x + 0.3}] [expr {$c1p_y + 0.2}]

# RP1 between C1 and C1P, GP1 end (west) up into the plate, ENB end (east) on the ENB track
set rp1_y 17.0
set rp1_x 8.24
set rp_head 6.24
place $rp_cell $rp1_x $rp1_y 90
set gp1_head [expr {$rp1_x - $rp_head}]
set enb1_head [expr {$rp1_x + $rp_head}]
stack $gp1_head $rp1_y 2 5
rect m5 [expr {$gp1_head - 0.4}] [expr {$rp1_y - 0.4}] [expr {$gp1_head + 0.4}] [expr {$c1p_y - 4.2}]

# ENB track on Metal3 from RP1 to the enable inverter
# A via pad alone on a resistor head is under Metal2's minimum area
set enb_track 15.8
via via2 m2 m3 $enb1_head $rp1_y 0.1
rect m3 [expr {$enb1_head - 0.2}] $enb_track [expr {$enb1_head + 0.2}] [expr {$rp1_y + 0.2}]
rect m2 [expr {$enb1_head - 0.3}] [expr {$rp1_y - 0.25}] [expr {$enb1_head + 0.3}] [expr {$rp1_y + 0.25}]

# N1: Metal2 track from stage 1 to stage 2, joined by RF1's east end and stacked up to C2P's top plate
set n1_track 11.0
rect m2 [expr {$n1_x - 0.2}] [expr {$n1_track - 0.2}] [expr {$s2_x - 3.4}] [expr {$n1_track + 0.2}]
rect m2 [expr {$n1_head - 0.2}] [expr {$rf_y - 0.18}] [expr {$n1_head + 0.2}] 17.6
stack $n1_head 17.6 2 6

# Stage 2 coupling cmim, top plate on N1, bottom plate on GP2
set c2p_x 27.5
set c2p_y 24.0
place $c2p_cell $c2p_x $c2p_y
rect m6 [expr {$n1_head - 0.9}] 17.6 [expr {$n1_head + 0.9}] [expr {$c2p_y - 2.8}]

# RP2 under the stage-2 pMOS row, GP2 end (east) stacked up to the plate's tab, ENB end (west) up to the track
set rp2_y 14.0
set gp2_x 32.2
set rp2_x [expr {$gp2_x - $rp_head}]
set enb2_head [expr {$rp2_x - $rp_head}]
place $rp_cell $rp2_x $rp2_y 90
stack $gp2_x $rp2_y 2 5
rect m5 [expr {$c2p_x + 4.0}] [expr {$c2p_y - 4.1}] [expr {$gp2_x + 0.4}] [expr {$p_y + 2.3}]
rect m5 [expr {$gp2_x - 0.4}] [expr {$rp2_y - 0.4}] [expr {$gp2_x + 0.4}] [expr {$p_y + 2.3}]
stack $gp2_x [expr {$p_y + 1.8}] 1 5
rect m1 [expr {$gp2_x - 0.3}] [expr {$p_y + 1.39}] [expr {$s2_x - 0.6}] [expr {$p_y + 1.6}]
via via2 m2 m3 $enb2_head $rp2_y 0.1
rect m2 [expr {$enb2_head - 0.3}] [expr {$rp2_y - 0.25}] [expr {$enb2_head + 0.3}] [expr {$rp2_y + 0.25}]
rect m3 [expr {$enb2_head - 0.2}] [expr {$rp2_y - 0.2}] [expr {$enb2_head + 0.2}] [expr {$enb_track + 0.2}]

# Stage 2 nMOS: gate on N1 through a Metal1 column west of it, sources to VSS, drains on OUT
place $n_cell $s2_x $n_y v
set n2_gate_x [expr {$s2_x - 3.7}]
rect m1 [expr {$n2_gate_x - 0.2}] [expr {$n_y + 1.14}] [expr {$s2_x - 2.9}] [expr {$n_y + 1.30}]
rect m1 [expr {$n2_gate_x - 0.2}] [expr {$n_y + 1.14}] [expr {$n2_gate_x + 0.2}] [expr {$n1_track + 0.2}]
via via1 m1 m2 $n2_gate_x $n1_track 0.1
rect m2 [expr {$s2_x - 3.16}] [expr {$n_y - 0.87}] [expr {$s2_x + 3.16}] [expr {$n_y - 0.5}]
rect m2 [expr {$s2_x - 0.6}] 0 [expr {$s2_x + 0.6}] [expr {$n_y - 0.5}]
rect via1 [expr {$s2_x - 0.45}] 0.3 [expr {$s2_x + 0.45}] 0.9
rect m2 [expr {$s2_x - 2.65}] [expr {$n_y + 0.3}] [expr {$s2_x + 2.65}] [expr {$n_y + 0.87}]

# Stage 2 pMOS: drains on OUT, sources up to VDD
place $p_cell $s2_x $p_y
rect m2 [expr {$s2_x - 0.355}] [expr {$p_y - 1.12}] [expr {$s2_x + 0.865}] [expr {$p_y - 0.7}]
rect m2 [expr {$s2_x - 0.865}] [expr {$p_y + 0.6}] [expr {$s2_x + 0.355}] $height
rect via1 [expr {$s2_x - 0.7}] [expr {$height - 0.9}] [expr {$s2_x + 0.2}] [expr {$height - 0.3}]

# OUT between the drains, then east on Metal3 to the edge
set out_x [expr {$s2_x + 0.8}]
set out_y 9.0
rect m2 [expr {$out_x - 0.2}] [expr {$n_y + 0.3}] [expr {$out_x + 0.2}] [expr {$p_y - 0.7}]
via via2 m2 m3 $out_x $out_y
rect m3 [expr {$out_x - 0.2}] [expr {$out_y - 0.25}] $width [expr {$out_y + 0.25}]
pin OUT m3 [expr {$width - 1.0}] [expr {$out_y - 0.25}] $width [expr {$out_y + 0.25}]

# Enable inverter and the off switch
set off_x 41.2
set en_x 43.0
set en_n_y 4.6
set en_p_y $p_y
enable_switches $small_n_cell $enp_cell $off_x $en_x $en_n_y $en_p_y 42.0 $out_y $height

# ENB: west drains of the enable pair, joined to the ENB track
set enb_x [expr {$en_x - 0.255}]
rect m2 [expr {$enb_x - 0.12}] [expr {$en_n_y - 0.17}] [expr {$enb_x + 0.12}] [expr {$en_p_y + 0.17}]
via via2 m2 m3 $enb_x $enb_track 0.1
rect m3 [expr {$enb1_head - 0.2}] [expr {$enb_track - 0.2}] [expr {$enb_x + 0.2}] [expr {$enb_track + 0.2}]

# N-well over the pMOS row, tied along the VDD rail
rect nwell 16.0 16.6 [expr {$width - 0.4}] $height
tie nsd nsc 16.4 [expr {$height - 0.85}] [expr {$width - 0.8}] [expr {$height - 0.35}]

# Rails as ports
pin VSS m1 0 0 $width 1.2
pin VDD m1 0 [expr {$height - 1.2}] $width $height

select top cell
puts "dayring_loamp bounding box: [box values]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
