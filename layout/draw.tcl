# procedures shared by the block scripts; each script sets top before it places a device

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out

proc grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# one cut with landing pads, from metal $bottom up to metal $top
proc stack {x y bottom top} {
    set cuts {via1 via2 via3 via4}
    for {set level $bottom} {$level < $top} {incr level} {
        set pad [expr {$level == 1 ? 0.15 : 0.2}]
        rect m$level [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        rect m[expr {$level + 1}] [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# an instance of a drawn cell with its lower left corner at x y, named for LVS
proc place {cell name x y} {
    global top
    load $top
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
    identify $name
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# kit device centred on x y, with what the wiring needs to know of it
proc device {name type x y params} {
    global top
    set cell [magic::gencell_makecell sg13g2::$type {*}$params]
    load $top
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
    identify $name
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [expr {[dict exists $params nf] ? [dict get $params nf] : 1}]
    return [dict create x $x y $y w $w l $l nf $nf pitch [expr {$l + 0.38}]]
}

proc strip {dev k} {
    dict with dev {return [expr {$x + ($k - $nf / 2.0) * $pitch}]}
}

proc gate {dev k} {
    dict with dev {return [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]}
}

proc every {first last} {
    set found {}
    for {set k $first} {$k <= $last} {incr k 2} {lappend found $k}
    return $found
}

# horizontal metal2 strap at height y, with a via on each listed strip
proc strap {dev strips y {left ""} {right ""}} {
    set nf [dict get $dev nf]
    if {$left eq ""} {set left [expr {[strip $dev 0] - 0.2}]}
    if {$right eq ""} {set right [expr {[strip $dev $nf] + 0.2}]}
    rect m2 $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    foreach k $strips {
        set sx [strip $dev $k]
        rect via1 [expr {$sx - 0.1}] [expr {$y - 0.2}] [expr {$sx + 0.1}] [expr {$y + 0.2}]
    }
}

# metal1 comb under the device that joins the listed strips
proc comb {dev strips} {
    dict with dev {
        set bottom [expr {$y - $w / 2.0 - 0.75}]
        rect m1 [expr {[strip $dev 0] - 0.15}] $bottom [expr {[strip $dev $nf] + 0.15}] [expr {$bottom + 0.3}]
        foreach k $strips {
            set sx [strip $dev $k]
            rect m1 [expr {$sx - 0.13}] $bottom [expr {$sx + 0.13}] [expr {$y - $w / 2.0}]
        }
    }
    return $bottom
}

# metal1 strap over the gate contacts at the top, returns its centre height
proc gates {dev} {
    dict with dev {
        set bottom [expr {$y + $w / 2.0 + 0.02}]
        rect m1 [expr {[gate $dev 0] - 0.2}] $bottom [expr {[gate $dev [expr {$nf - 1}]] + 0.2}] [expr {$bottom + 0.48}]
    }
    return [expr {$bottom + 0.24}]
}

# topvia from a metal5 pad to topmetal1, which the caller draws at least 1.64 um wide
proc topvia {x y} {
    rect m5 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
