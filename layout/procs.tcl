# Drawing helpers shared by the layout scripts, all coordinates in um

proc snap {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    paint $layer
}

proc place {cell x y {orient 0}} {
    box values [snap $x]um [snap $y]um [snap $x]um [snap $y]um
    getcell $cell $orient child 0 0
}

# Sticky labels, because Magic cuts a plain label's rectangle short at the first contact in a rail
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c -$layer
    select area label
    port make
}

# A net name on a route, no port
proc name {net layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]]um [snap [expr {min($y1, $y2)}]]um \
        [snap [expr {max($x1, $x2)}]]um [snap [expr {max($y1, $y2)}]]um
    label $net c -$layer
}

# One cut area with its two metals around it, so every via keeps its enclosure
proc via {cut lower upper x y {half 0.15}} {
    rect $lower [expr {$x - $half - 0.05}] [expr {$y - $half - 0.05}] \
        [expr {$x + $half + 0.05}] [expr {$y + $half + 0.05}]
    rect $upper [expr {$x - $half - 0.05}] [expr {$y - $half - 0.05}] \
        [expr {$x + $half + 0.05}] [expr {$y + $half + 0.05}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Via stack from metal `from` to metal `to`, Metal1 (1) to TopMetal1 (6)
proc stack {x y from to} {
    set metals {m1 m2 m3 m4 m5 m6}
    for {set level $from} {$level < $to} {incr level} {
        set lower [lindex $metals [expr {$level - 1}]]
        set upper [lindex $metals $level]
        if {$level == 5} {
            # Magic writes TopVia1 only for a via5 area of 0.72 um or more
            rect m5 [expr {$x - 0.46}] [expr {$y - 0.46}] [expr {$x + 0.46}] [expr {$y + 0.46}]
            rect m6 [expr {$x - 0.9}] [expr {$y - 0.9}] [expr {$x + 0.9}] [expr {$y + 0.9}]
            rect via5 [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
        } else {
            via via$level $lower $upper $x $y
        }
    }
}

# Tie strip: contact row in tap diffusion under Metal1
proc tie {diffusion contact x1 y1 x2 y2} {
    rect $diffusion [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    rect m1 [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    rect $contact $x1 $y1 $x2 $y2
}

# Via array over an area, with both metals 0.05 um around it
proc cuts {level x1 y1 x2 y2} {
    set metals {m1 m2 m3 m4 m5}
    foreach layer [lrange $metals [expr {$level - 1}] $level] {
        rect $layer [expr {min($x1, $x2) - 0.05}] [expr {min($y1, $y2) - 0.05}] \
            [expr {max($x1, $x2) + 0.05}] [expr {max($y1, $y2) + 0.05}]
    }
    rect via$level $x1 $y1 $x2 $y2
}

proc stack_area {x1 y1 x2 y2 from to} {
    for {set level $from} {$level < $to} {incr level} {
        cuts $level $x1 $y1 $x2 $y2
    }
}

# Enable inverter and off switch of an LO stage: the off switch at off_x and the enable pair at
# en_x, EN from the top edge to both gates, ENB from the pair's drains to the off switch's gate,
# the off switch's drain up to OUT at out_y and the sources to both rails. Each cell routes ENB on
# from the pair's west drains itself.
proc enable_switches {small_n_cell enp_cell off_x en_x en_n_y en_p_y en_pin_x out_y height} {
    set off_y [expr {$en_n_y - 0.47}]
    place $small_n_cell $off_x $off_y
    place $small_n_cell $en_x $en_n_y
    place $enp_cell $en_x $en_p_y
    # the single-finger gate straps alone are under Metal1's minimum area
    rect m1 [expr {$off_x - 0.255}] [expr {$off_y - 0.6}] [expr {$off_x + 0.255}] [expr {$off_y - 0.39}]
    rect m1 [expr {$en_x - 0.255}] [expr {$en_n_y - 0.6}] [expr {$en_x + 0.255}] [expr {$en_n_y - 0.39}]

    # EN from the top edge down to the pMOS gate strap, then down to the nMOS gate strap
    set en_strap_y [expr {$en_p_y + 0.72}]
    rect m2 [expr {$en_pin_x - 0.12}] $en_strap_y [expr {$en_pin_x + 0.12}] $height
    via via1 m1 m2 $en_pin_x $en_strap_y 0.1
    rect m1 $en_pin_x [expr {$en_strap_y - 0.08}] $en_x [expr {$en_strap_y + 0.08}]
    rect m1 [expr {$en_x - 0.1}] [expr {$en_n_y + 0.5}] [expr {$en_x + 0.1}] [expr {$en_p_y - 0.7}]
    pin EN m2 [expr {$en_pin_x - 0.12}] [expr {$height - 1.0}] [expr {$en_pin_x + 0.12}] $height

    # ENB across to the off switch's gate
    set enb_x [expr {$en_x - 0.255}]
    rect m1 [expr {$off_x + 0.2}] [expr {$en_n_y - 0.08}] [expr {$enb_x - 0.1}] [expr {$en_n_y + 0.08}]

    # Off switch: drain (west) up to OUT, source (east) down to VSS
    set off_drain [expr {$off_x - 0.255}]
    set off_source [expr {$off_x + 0.255}]
    rect m2 [expr {$off_drain - 0.12}] [expr {$off_y - 0.17}] [expr {$off_drain + 0.12}] [expr {$out_y + 0.2}]
    via via2 m2 m3 $off_drain $out_y 0.1
    rect m2 [expr {$off_source - 0.12}] 0 [expr {$off_source + 0.12}] [expr {$off_y + 0.17}]
    rect via1 [expr {$off_source - 0.1}] 0.3 [expr {$off_source + 0.1}] 0.9

    # Enable pair sources to the rails (east side)
    set en_source [expr {$en_x + 0.255}]
    rect m2 [expr {$en_source - 0.12}] 0 [expr {$en_source + 0.12}] [expr {$en_n_y + 0.17}]
    rect via1 [expr {$en_source - 0.1}] 0.3 [expr {$en_source + 0.1}] 0.9
    rect m2 [expr {$en_source - 0.12}] [expr {$en_p_y - 0.37}] [expr {$en_source + 0.12}] $height
    rect via1 [expr {$en_source - 0.1}] [expr {$height - 0.9}] [expr {$en_source + 0.1}] [expr {$height - 0.3}]
}
