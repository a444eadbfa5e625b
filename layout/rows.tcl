# Procedures shared by the small one-row blocks (injection switch, level
# shifter): single-finger kit transistors placed by the edge of their
# diffusion, with the gate, drain and rail connections on metal1 and via1.

proc nfet {name x base w l} {
    set dev [device $name sg13_hv_nmos $x [expr {$base + $w / 2.0 + 0.095}] \
        [list guard 0 topc 1 botc 0 doports 0 viasrc 0 viadrn 0 viagate 0 w $w l $l nf 1]]
    return [dict merge $dev [dict create low $base high [expr {$base + $w}] edge [expr {$base + $w}] dir 1]]
}

proc pfet {name x base w l} {
    set dev [device $name sg13_hv_pmos $x [expr {$base + $w / 2.0 - 0.095}] \
        [list guard 0 topc 0 botc 1 doports 0 viasrc 0 viadrn 0 viagate 0 w $w l $l nf 1]]
    return [dict merge $dev [dict create low $base high [expr {$base + $w}] edge $base dir -1]]
}

# gate contact widened over the source strip, via1 on it; returns the via height
proc gatevia {dev k} {
    dict with dev {
        set sx [strip $dev $k]
        set half [expr {max(0.21, $l / 2.0 - 0.02)}]
        set y1 [expr {$edge + $dir * 0.115}]
        set y2 [expr {$edge + $dir * 0.595}]
        rect m1 [expr {min($sx - 0.2, $x - $half)}] [expr {min($y1, $y2)}] \
            [expr {max($sx + 0.2, $x + $half)}] [expr {max($y1, $y2)}]
        set vy [expr {$edge + $dir * 0.355}]
    }
    rect via1 [expr {$sx - 0.1}] [expr {$vy - 0.1}] [expr {$sx + 0.1}] [expr {$vy + 0.1}]
    return $vy
}

# drain strip padded away from the gate contact, via1 on it; returns the via height
proc drainvia {dev k} {
    dict with dev {
        set sx [strip $dev $k]
        set inner [expr {$dir > 0 ? $high - 0.07 : $low + 0.07}]
        set outer [expr {$inner - $dir * 0.5}]
        set vy [expr {$inner - $dir * 0.25}]
    }
    rect m1 [expr {$sx - 0.13}] [expr {min($inner, $outer)}] [expr {$sx + 0.13}] [expr {max($inner, $outer)}]
    rect via1 [expr {$sx - 0.1}] [expr {$vy - 0.1}] [expr {$sx + 0.1}] [expr {$vy + 0.1}]
    return $vy
}

proc supply {dev k rail} {
    set sx [strip $dev $k]
    set mid [expr {([dict get $dev low] + [dict get $dev high]) / 2.0}]
    rect m1 [expr {$sx - 0.13}] [expr {min($mid, $rail)}] [expr {$sx + 0.13}] [expr {max($mid, $rail)}]
}

proc column {x y1 y2} {
    rect m2 [expr {$x - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {$x + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# metal1 between neighbouring strips of a series pair
proc bridge {left kl right kr} {
    set y1 [expr {[dict get $left low] + 0.07}]
    set y2 [expr {[dict get $left high] - 0.07}]
    rect m1 [expr {[strip $left $kl] - 0.13}] $y1 [expr {[strip $right $kr] + 0.13}] $y2
}
