# Dayring LO input stage layout: coupling cmim, feedback rppd and gated inverter, from the kit's generators
# Run from the project root: magic -dnull -noconsole -rcfile <kit magicrc> layout/dayring_lobias.tcl

set output build/layout/dayring_lobias_magic.gds

# helpers, all coordinates in um
source layout/procs.tcl

cellname create dayring_lobias
load dayring_lobias
box values 0 0 0 0

# Device cells
# Generator widths are per finger. The header's 27/7 um finger rounds to 3.86 um (27.02 um in all).
set mos {l 0.13 guard 0 topc 1 botc 1 conn_gates 1 viagate 0 viasrc +30 viadrn -30 doports 0}
set head_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos {*}$mos w 3.86 nf 7]
set p_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos {*}$mos w 2.25 nf 4]
set n_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$mos w 2 nf 2]
set enp_cell [magic::gencell_makecell sg13g2::sg13_lv_pmos {*}$mos w 1 nf 1]
set small_n_cell [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$mos w 0.5 nf 1]
set res_cell [magic::gencell_makecell sg13g2::rppd w 0.5 l 36 guard 0 bar 0 doports 0]
set cap_cell [magic::gencell_makecell sg13g2::cap_cmim w 12 l 12 doports 0]

load dayring_lobias
box values 0 0 0 0

# Cell outline and rails
set width 40.0
set height 18.0
rect m1 0 0 $width 1.2
tie psd psc 0.3 0.3 [expr {$width - 0.3}] 0.9
rect m1 0 [expr {$height - 1.2}] $width $height

# Feedback resistor along the bottom, gate end (west) under the cmim, FB end at the east edge
set res_x 20.8
set res_y 2.2
set res_head 18.24
place $res_cell $res_x $res_y 90
set gate_head [expr {$res_x - $res_head}]
set fb_head [expr {$res_x + $res_head}]

# Coupling cmim, bottom plate (Metal5) on G, top plate (TopMetal1) on LO
set cap_x 9.0
set cap_y 9.8
place $cap_cell $cap_x $cap_y
set plate_east [expr {$cap_x + 6.6}]
set plate_south [expr {$cap_y - 6.6}]

# Gate node: the plate reaches down to the resistor's head and east to the inverter's gates
stack $gate_head $res_y 2 5
rect m5 [expr {$gate_head - 0.2}] [expr {$res_y - 0.2}] [expr {$gate_head + 0.2}] [expr {$plate_south + 0.1}]
set gate_x 16.3
set gate_y 6.09
stack $gate_x $gate_y 1 5
rect m5 [expr {$plate_east - 0.1}] [expr {$gate_y - 0.2}] [expr {$gate_x + 0.2}] [expr {$gate_y + 0.2}]

# LO input: Metal3 from the west edge, stacked up to TopMetal1 beside the plate
set lo_x 1.0
set lo_y 14.78
stack $lo_x $lo_y 3 5
rect m5 [expr {$lo_x - 0.45}] [expr {$lo_y - 0.45}] [expr {$lo_x + 0.45}] [expr {$lo_y + 0.45}]
rect via5 [expr {$lo_x - 0.36}] [expr {$lo_y - 0.36}] [expr {$lo_x + 0.36}] [expr {$lo_y + 0.36}]
rect m6 0.18 [expr {$cap_y + 5.8 - 1.64}] [expr {$cap_x - 5.0}] [expr {$cap_y + 5.8}]
pin LO m3 0 [expr {$lo_y - 0.2}] [expr {$lo_x + 0.2}] [expr {$lo_y + 0.2}]

# Shield: a VSS strap on Metal3 and Metal4 under the LO stack and down the plate's west side.
# The LO route stays above it at the west edge, and the gate node's wiring outside the cmim
# (the resistor's head stack and the inverter's gate strap) lies below it or east of the plate.
set shield_top 13.2
rect m3 0.3 0.4 0.7 $shield_top
rect m4 0.3 0.4 0.7 $shield_top
rect m3 0.3 [expr {$shield_top - 0.4}] 1.9 $shield_top
rect m4 0.3 [expr {$shield_top - 0.4}] 1.9 $shield_top
stack 0.5 0.6 1 4

# Inverter: nMOS flipped so that its drain faces the pMOS, header above the pMOS
set inv_x 19.0
set n_y 4.6
set p_y 7.7
set head_y 11.8
place $n_cell $inv_x $n_y v
place $p_cell $inv_x $p_y
place $head_cell $inv_x $head_y

# G between the gate straps, out to the plate's stack
rect m1 [expr {$gate_x - 0.3}] [expr {$n_y + 1.14}] [expr {$inv_x + 0.51}] [expr {$p_y - 1.265}]

# OUT between the drains, then east on Metal3 to the edge
set out_y 6.6
rect m2 [expr {$inv_x - 0.61}] [expr {$n_y + 0.225}] [expr {$inv_x + 0.61}] [expr {$p_y - 0.275}]
via via2 m2 m3 $inv_x $out_y
rect m3 [expr {$inv_x - 0.2}] [expr {$out_y - 0.25}] $width [expr {$out_y + 0.25}]
pin OUT m3 [expr {$width - 1.0}] [expr {$out_y - 0.25}] $width [expr {$out_y + 0.25}]

# VH between the pMOS sources and the header drains
rect m2 [expr {$inv_x - 1.885}] [expr {$p_y + 0.275}] [expr {$inv_x + 1.885}] [expr {$head_y - 0.6}]

# nMOS sources down to VSS, header sources up to VDD
rect m2 [expr {$inv_x - 0.61}] 0 [expr {$inv_x + 0.61}] [expr {$n_y - 0.225}]
rect via1 [expr {$inv_x - 0.45}] 0.3 [expr {$inv_x + 0.45}] 0.9
rect m2 [expr {$inv_x - 1.885}] [expr {$head_y + 0.6}] [expr {$inv_x + 1.885}] $height
rect via1 [expr {$inv_x - 1.6}] [expr {$height - 0.9}] [expr {$inv_x + 1.6}] [expr {$height - 0.3}]

# Enable inverter and the off switch
set off_x 21.2
set en_x 23.0
set en_n_y 4.6
set en_p_y 7.5
enable_switches $small_n_cell $enp_cell $off_x $en_x $en_n_y $en_p_y 22.0 $out_y $height

# ENB: west drains of the enable pair, up to the header's gate strap
set enb_x [expr {$en_x - 0.255}]
set enb_y [expr {$head_y - 2.15}]
rect m2 [expr {$enb_x - 0.12}] [expr {$en_n_y - 0.17}] [expr {$enb_x + 0.12}] [expr {$enb_y + 0.15}]
via via1 m1 m2 $enb_x $enb_y 0.1
rect m1 [expr {$inv_x + 1.7}] [expr {$enb_y - 0.08}] $enb_x [expr {$enb_y + 0.08}]

# N-well over the pMOS, tied along the VDD rail
rect nwell 16.7 [expr {$p_y - 1.435}] 24.0 $height
tie nsd nsc 17.1 [expr {$height - 0.85}] 23.6 [expr {$height - 0.35}]

# FB at the east edge
pin FB m2 [expr {$fb_head - 0.18}] [expr {$res_y - 0.18}] $width [expr {$res_y + 0.18}]

# Rails as ports
pin VSS m1 0 0 $width 1.2
pin VDD m1 0 [expr {$height - 1.2}] $width $height

select top cell
puts "dayring_lobias bounding box: [box values]"
file mkdir [file dirname $output]
gds write $output
quit -noprompt
