# Dayring macro layout: the drawn leaves as instances, top-level routes, rails, decap and pins
# Run from the project root after the leaves: magic -dnull -noconsole -rcfile <kit magicrc> layout/dayring.tcl

set output build/layout/dayring_magic.gds
set lef build/layout/dayring.lef

# helpers, all coordinates in um
source layout/procs.tcl

# Mirror about the macro's axis, x = 0
proc mirror {side x} {
    return [expr {$side * $x}]
}

# Leaves, each drawn once by its own script
gds readonly true
gds rescale false
foreach leaf {dayring_core dayring_lobias dayring_lochain dayring_ifnet} {
    gds read build/layout/$leaf.gds
}

set decap_cell [magic::gencell_makecell sg13g2::cap_cmim w 30 l 26 nx 1 ny 2 doports 0]

cellname create dayring
load dayring
box values 0 0 0 0

# Floor plan
# The quad's axis of the core is the macro's axis. The two LO buffers are mirror images about
# it, chains next to the core with their outputs at the axis and bias stages above them, so both
# gate routes have the same length and shape. The IF network sits under the core.
set quad_x 29.6
set core_y 70.0
set ifnet_y 28.0
set chain_gap 2.0
set chain_width 68.14
set chain_height 19.7
set chain_top [expr {81.3 + $chain_height}]
set bias_width 40.0
set bias_height 18.0
set bias_top [expr {$chain_top + $bias_height}]
set chain_outer [expr {$chain_gap + $chain_width}]
set edge_x [expr {$chain_outer + 8.64}]
set north_edge [expr {$bias_top + 3.0}]

place dayring_core [expr {-$quad_x}] $core_y
place dayring_ifnet 0 $ifnet_y

# Buffer of the P phase west of the axis, of the N phase east of it. The chains are flipped so
# that both rows share the VSS rail between them.
place dayring_lochain [expr {-$chain_outer}] $chain_top v
place dayring_lochain $chain_outer $chain_top 180
place dayring_lobias [expr {-$chain_outer + $bias_width}] $chain_top h
place dayring_lobias [expr {$chain_outer - $bias_width}] $chain_top

# Ring gates: from each chain's OUT at the axis straight down to the core's gate pin
set gate_top [expr {$chain_top - 10.4}]
set core_top [expr {$core_y + 8.25}]
foreach side {-1 1} net {LOP_G LON_G} {
    rect m3 [mirror $side [expr {$chain_gap + 0.5}]] $gate_top [mirror $side 0.3] [expr {$gate_top + 1.0}]
    rect m3 [mirror $side 1.3] [expr {$core_top - 0.3}] [mirror $side 0.3] [expr {$gate_top + 1.0}]
    rect m3 [mirror $side 0.7] [expr {$core_top - 1.0}] [mirror $side 0.3] $core_top
}

# Gate net names one above the other, so that both stay readable in a picture
name LOP_G m3 -1.3 [expr {$gate_top - 2.0}] -0.3 [expr {$gate_top - 1.0}]
name LON_G m3 0.3 [expr {$core_top + 1.0}] 1.3 [expr {$core_top + 2.0}]

# Bias stage to chain: OUT and FB joined outside the bias cell, then down to the chain's IN
set mid_x [expr {$chain_outer + 1.2}]
set bias_out_y [expr {$chain_top + 6.6}]
set bias_fb_y [expr {$chain_top + 2.2}]
set chain_in_y [expr {$chain_top - 9.4}]
foreach side {-1 1} net {MIDP MIDN} {
    rect m3 [mirror $side [expr {$mid_x - 0.25}]] $chain_in_y [mirror $side [expr {$mid_x + 0.25}]] [expr {$bias_out_y + 0.25}]
    set inside [expr {$chain_outer - 0.3}]
    rect m3 [mirror $side [expr {$mid_x + 0.25}]] [expr {$bias_out_y - 0.25}] [mirror $side $inside] [expr {$bias_out_y + 0.25}]
    rect m3 [mirror $side [expr {$mid_x + 0.25}]] [expr {$chain_in_y - 0.5}] [mirror $side $inside] [expr {$chain_in_y + 0.5}]
    rect m2 [mirror $side [expr {$mid_x + 0.25}]] [expr {$bias_fb_y - 0.18}] [mirror $side $inside] [expr {$bias_fb_y + 0.18}]
    via via2 m2 m3 [mirror $side $mid_x] $bias_fb_y
    name $net m3 [mirror $side [expr {$mid_x - 0.25}]] [expr {$chain_in_y + 1.0}] [mirror $side [expr {$mid_x + 0.25}]] [expr {$bias_fb_y - 1.0}]
}

# EN: a bus above the bias stages, down to their pins and along the outer sides to the chains
set en_y [expr {$bias_top + 1.2}]
set en_x [expr {$chain_outer + 2.1}]
set chain_en_y [expr {$chain_top - 0.25}]
rect m2 [expr {-$en_x - 0.2}] [expr {$en_y - 0.2}] [expr {$en_x + 0.2}] [expr {$en_y + 0.2}]
pin EN m2 -0.2 [expr {$en_y - 0.2}] 0.2 $north_edge
foreach side {-1 1} {
    set bias_en [mirror $side [expr {$chain_outer - $bias_width + 22.0}]]
    rect m2 [expr {$bias_en - 0.12}] [expr {$bias_top - 0.5}] [expr {$bias_en + 0.12}] $en_y
    rect m2 [mirror $side [expr {$en_x - 0.2}]] $chain_en_y [mirror $side [expr {$en_x + 0.2}]] $en_y
    rect m2 [mirror $side [expr {$en_x + 0.2}]] [expr {$chain_en_y - 0.25}] [mirror $side [expr {$chain_outer - 0.8}]] [expr {$chain_en_y + 0.25}]
}

# LO inputs from the north edge to the bias stages' LO pins at the inner ends
set lo_y [expr {$chain_top + 14.78}]
set lo_x [expr {$chain_outer - $bias_width - 0.75}]
foreach side {-1 1} port {LOP LON} {
    rect m3 [mirror $side [expr {$lo_x + 0.95}]] [expr {$lo_y - 0.2}] [mirror $side [expr {$lo_x - 0.25}]] [expr {$lo_y + 0.2}]
    rect m3 [mirror $side [expr {$lo_x - 0.25}]] [expr {$lo_y - 0.2}] [mirror $side [expr {$lo_x + 0.25}]] $north_edge
    pin $port m3 [mirror $side [expr {$lo_x - 0.25}]] [expr {$north_edge - 1.0}] [mirror $side [expr {$lo_x + 0.25}]] $north_edge
}

# Ring outputs straight down to the IF network
set ifnet_top [expr {$ifnet_y + 30.6}]
foreach side {-1 1} net {RINGP RINGN} {
    rect m4 [mirror $side 9.4] [expr {$ifnet_top - 0.5}] [mirror $side 9.0] [expr {$core_y - 8.0}]
    name $net m4 [mirror $side 9.4] $ifnet_top [mirror $side 9.0] [expr {$core_y - 8.25}]
}

# IF pins on the south edge
foreach side {-1 1} port {IFP IFN} {
    rect m4 [mirror $side 28.7] 0 [mirror $side 25.7] [expr {$ifnet_y - 25.0}]
    pin $port m4 [mirror $side 28.7] 0 [mirror $side 25.7] 1.0
}

# RF and trim pins on the west edge. RFP leaves the core north, RFN south, through the channels
# above and below it. The trim lines fan out so that their pins are 3 um or more apart.
set rf_x [expr {19.2 - $quad_x}]
foreach sign {1 -1} port {RFP RFN} {
    set y [expr {$core_y + $sign * 9.8}]
    rect m3 [expr {$rf_x - 0.25}] [expr {min($y, $core_y + $sign * 7.5) - 0.25}] \
        [expr {$rf_x + 0.25}] [expr {max($y, $core_y + $sign * 7.5) + 0.25}]
    rect m3 [expr {-$edge_x}] [expr {$y - 0.25}] [expr {$rf_x + 0.25}] [expr {$y + 0.25}]
    pin $port m3 [expr {-$edge_x}] [expr {$y - 0.25}] [expr {-$edge_x + 1.0}] [expr {$y + 0.25}]
}
set trim_core_x [expr {-$quad_x - 1.4}]
foreach bit {2 1 0} core_offset {2.12 1.6 -1.6} jog_x {-40.0 -42.0 -40.0} pin_offset {6.0 3.0 -4.0} {
    set from_y [expr {$core_y + $core_offset}]
    set to_y [expr {$core_y + $pin_offset}]
    rect m2 $jog_x [expr {$from_y - 0.15}] $trim_core_x [expr {$from_y + 0.15}]
    rect m2 [expr {$jog_x - 0.15}] [expr {min($from_y, $to_y) - 0.15}] [expr {$jog_x + 0.15}] [expr {max($from_y, $to_y) + 0.15}]
    rect m2 [expr {-$edge_x}] [expr {$to_y - 0.15}] $jog_x [expr {$to_y + 0.15}]
    pin TRIM$bit m2 [expr {-$edge_x}] [expr {$to_y - 0.15}] [expr {-$edge_x + 1.0}] [expr {$to_y + 0.15}]
}

# Supply
# VDD runs down both sides in TopMetal1 and VSS in Metal4, each fed from the leaves' Metal1 rails
# by via stacks just inside the strap. The bias and chain rows' rails are joined across the axis.
set vdd_inner [expr {$chain_outer + 5.64}]
set vss_inner [expr {$chain_outer + 3.14}]
set vss_outer [expr {$chain_outer + 5.14}]
set vdd_x [expr {($vdd_inner + $edge_x) / 2.0}]
set vss_x [expr {($vss_inner + $vss_outer) / 2.0}]
set bottom 0.5
foreach side {-1 1} {
    rect m6 [mirror $side $vdd_inner] $bottom [mirror $side $edge_x] $bias_top
    rect m4 [mirror $side $vss_inner] $bottom [mirror $side $vss_outer] [expr {$chain_top + 1.2}]

    # VDD: the bias stage's rail at the top, the chain's rail next to the core
    foreach y [list [expr {$bias_top - 0.6}] [expr {$chain_top - $chain_height + 2.75}]] height {0.6 2.75} {
        rect m1 [mirror $side $chain_outer] [expr {$y - $height}] [mirror $side [expr {$edge_x - 0.5}]] [expr {$y + $height}]
        stack [mirror $side $vdd_x] $y 1 6
    }

    # VSS: the shared rail of both rows, the core's substrate ring and the IF network's rail
    set shared_y [expr {$chain_top - 1.0}]
    rect m1 [mirror $side $chain_outer] [expr {$shared_y - 1.5}] [mirror $side $vss_outer] [expr {$shared_y + 1.5}]
    stack [mirror $side $vss_x] $shared_y 1 4
    rect m1 [mirror $side [expr {$side > 0 ? 10.0 : 31.4}]] [expr {$core_y - 0.5}] [mirror $side $vss_outer] [expr {$core_y + 0.5}]
    stack [mirror $side $vss_x] $core_y 1 4
    rect m1 [mirror $side 30.8] [expr {$ifnet_y - 27.0}] [mirror $side $vss_outer] [expr {$ifnet_y - 26.0}]
    stack [mirror $side $vss_x] [expr {$ifnet_y - 26.5}] 1 4
}
rect m1 [expr {-$chain_outer + $bias_width}] [expr {$bias_top - 1.2}] [expr {$chain_outer - $bias_width}] $bias_top
rect m1 [expr {-$chain_gap}] [expr {$chain_top - $chain_height}] $chain_gap [expr {$chain_top - $chain_height + 5.5}]
rect m1 [expr {-$chain_gap}] [expr {$chain_top - 4.5}] $chain_gap [expr {$chain_top}]
pin VDD m6 [expr {-$edge_x}] [expr {$bias_top - 4.0}] [expr {-$vdd_inner}] $bias_top
pin VSS m4 [expr {-$edge_x}] [expr {$core_y - 0.5}] [expr {-$vss_outer}] [expr {$core_y + 0.5}]

# Decoupling cmim beside the IF network, top plates on VDD, bottom plates on VSS
set decap_x 50.0
set decap_y [expr {$ifnet_y + 1.8}]
foreach side {-1 1} {
    place $decap_cell [mirror $side $decap_x] $decap_y
    rect m6 [mirror $side $vdd_inner] [expr {$decap_y + 12.0}] [mirror $side [expr {$decap_x - 10.0}]] [expr {$decap_y + 26.0}]
    rect m5 [mirror $side $vss_outer] [expr {$decap_y - 26.0}] [mirror $side [expr {$decap_x - 11.0}]] [expr {$decap_y - 12.0}]
    rect via4 [mirror $side [expr {$vss_inner + 0.3}]] [expr {$decap_y - 25.5}] [mirror $side [expr {$vss_outer - 0.3}]] [expr {$decap_y - 12.5}]
}

select top cell
puts "dayring bounding box: [box values]"
file mkdir [file dirname $output]
gds write $output
lef write $lef -hide
quit -noprompt
