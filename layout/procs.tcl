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
