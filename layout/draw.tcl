# drawing helpers shared by the layout scripts, all in um; each script defines its own rect

proc on_grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# stacked vias from metal lo to metal hi, with a landing pad on every level
array set via_size {1 0.5 2 0.5 3 0.5 4 0.5 5 1.6 6 2.4}
proc stack {x y lo hi} {
    global via_size
    for {set level $lo} {$level <= $hi} {incr level} {
        set pad 0.8
        if {$level > $lo} { set pad [expr {max($pad, $via_size([expr {$level - 1}]) + 0.3)}] }
        if {$level < $hi} { set pad [expr {max($pad, $via_size($level) + 0.3)}] }
        if {$level >= 6} { set pad [expr {max($pad, $via_size(5) + 1.0)}] }
        square metal$level $x $y $pad
    }
    for {set level $lo} {$level < $hi} {incr level} {
        square via$level $x $y $via_size($level)
    }
}

# one Via1 cut on a source or drain strip, whose own Metal1 is its enclosure
proc contact {x y} { square via1 $x $y 0.2 }
