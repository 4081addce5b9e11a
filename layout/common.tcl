proc um {value} {return "[format %.3f $value]um"}

# cursor box in um, corners in any order, on the 5 nm grid
proc set_box {x1 y1 x2 y2} {
    box {*}[lmap v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {format %.3fum [expr {round($v * 200.0) / 200.0}]}]
}

proc paint_rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# straight wire, its ends stopping at the via landing
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    set e 0.13
    if {$y1 == $y2} {
        paint_rect $layer [expr {min($x1, $x2) - $e}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $e}] [expr {$y1 + $h}]
    } else {
        paint_rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $e}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $e}]
    }
}

# smallest via of level 1 (m1-m2), 2 (m2-m3) or 3 (m3-m4); 12 and 23 stack two
proc via {level x y} {
    foreach step [split $level ""] {
        switch $step {
            1 {
                paint_rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
                paint_rect metal2 [expr {$x - 0.13}] [expr {$y - 0.185}] [expr {$x + 0.13}] [expr {$y + 0.185}]
                paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
            }
            2 {
                paint_rect metal2 [expr {$x - 0.23}] [expr {$y - 0.185}] [expr {$x + 0.23}] [expr {$y + 0.185}]
                paint_rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
                paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            }
            3 {
                paint_rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
                paint_rect metal4 [expr {$x - 0.21}] [expr {$y - 0.21}] [expr {$x + 0.21}] [expr {$y + 0.21}]
                paint_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
            }
        }
    }
}

# contacts w by h centred on x y, stacked from metal level "from" up to "to"
proc via_stack {x y from to {w 0.5} {h 0.5}} {
    set cut {1 m2contact 2 m3contact 3 via3}
    set least {1 0.32 2 0.36 3 0.38}
    set metal {1 metal1 2 metal2 3 metal3 4 metal4}
    for {set level $from} {$level < $to} {incr level} {
        set size [dict get $least $level]
        set cw [expr {max($w - 0.14, $size) / 2.0}]
        set ch [expr {max($h - 0.14, $size) / 2.0}]
        foreach layer [list [dict get $metal $level] [dict get $metal [expr {$level + 1}]]] {
            paint_rect $layer [expr {$x - $cw - 0.07}] [expr {$y - $ch - 0.07}] \
                [expr {$x + $cw + 0.07}] [expr {$y + $ch + 0.07}]
        }
        paint_rect [dict get $cut $level] [expr {$x - $cw}] [expr {$y - $ch}] \
            [expr {$x + $cw}] [expr {$y + $ch}]
    }
}

# gencell with its origin at x y (or its lower edge on y), optionally flipped left to right
proc place_cell {name device params x y {anchor origin} {flip 0}} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    set bbox [lmap v [cellname property [instance list celldef $name] FIXED_BBOX] {expr {$v * 0.005}}]
    select cell $name
    if {$flip} {sideways}
    set dx [expr {round(($x + [lindex $bbox 0]) * 200.0)}]
    set dy [expr {round(($anchor eq "bottom" ? $y : $y + [lindex $bbox 1]) * 200.0)}]
    if {$dx != 0} {move [expr {$dx < 0 ? "w" : "e"}] [expr {abs($dx)}]i}
    if {$dy != 0} {move [expr {$dy < 0 ? "s" : "n"}] [expr {abs($dy)}]i}
    select clear
    return $bbox
}
