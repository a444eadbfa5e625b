# wiring budget against the 5 deg of phase margin that the schematic leaves at ss_hot,
# from the loop bench with each budget added on one net at a time
#   v2: up to 100 fF, 0.7 deg, since a lower crossover keeps less of the lead from rf and cf
#   v1: up to 40 fF, 0.1 deg, so m2 sits beside m1 on one short strap
#   in: up to 50 fF, under 0.1 deg and 2 % of ctot for the noise
#   fo: up to 60 fF, 0.3 deg, on top of the isolated well's own junction
#   in to fb outside cf: up to 3 fF, since it adds to cf and lowers the bandwidth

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

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# kit device centred on x y, with what the wiring needs to know of it
proc device {name type x y params} {
    set cell [magic::gencell_makecell sg13g2::$type {*}$params]
    load ruftia_core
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

cellname create ruftia_core
load ruftia_core
snap internal

set nmos {guard 0 topc 1 botc 0 doports 0 viasrc 0 viadrn 0 viagate 0}
set pmos {guard 0 topc 1 botc 0 doports 0 viasrc 0 viadrn 0 viagate 0}

# input device beside the in pin: 16 fingers and a dummy finger at each end
set m1 [device M1 sg13_hv_nmos 14.5 12 [dict merge $nmos {w 15 l 0.45 nf 18}]] ;# 240u in 16 fingers, noise minimum of the width sweep
set m1bottom [comb $m1 [list 0 {*}[every 1 17] 18]]
strap $m1 [every 2 16] 16
rect m1 [expr {[gate $m1 1] - 0.1}] 19.52 [expr {[gate $m1 16] + 0.1}] 20.6
set ingate 20.3

# dummy gates to their outer strips, over metal2 since the in strap sits between
foreach finger {0 17} outer {0 18} {
    set gx [gate $m1 $finger]
    set sx [strip $m1 $outer]
    rect m1 [expr {$gx - 0.2}] 19.52 [expr {$gx + 0.2}] 19.8
    rect via1 [expr {$gx - 0.1}] 19.55 [expr {$gx + 0.1}] 19.75
    rect m2 [expr {min($gx, $sx) - 0.15}] 19.5 [expr {max($gx, $sx) + 0.15}] 19.8
    rect m2 [expr {$sx - 0.15}] 18.5 [expr {$sx + 0.15}] 19.8
    rect via1 [expr {$sx - 0.1}] 18.6 [expr {$sx + 0.1}] 18.8
}

# m1 guard ring, tied to vssa
box values 5.0um 2.9um 24.0um 21.2um
sg13g2::subconn_guard_draw
rect m1 14.35 0.3 14.65 [expr {$m1bottom + 0.3}]

# cascode, v1 strap shared with m1
set m2 [device M2 sg13_hv_nmos 30 12 [dict merge $nmos {w 20 l 0.45 nf 10}]] ;# 200u, stays saturated with v2 at its lowest at ff_hot
strap $m1 {} 16 [expr {[strip $m1 0] - 0.2}] [expr {[strip $m2 10] + 0.2}]
strap $m2 [every 1 9] 16
strap $m2 [every 0 10] 9.5 "" 36.6
set vbnc [gates $m2]

# power-down clamp on v2
set mcl [device MCL sg13_hv_nmos 36 9.5 [dict merge $nmos {w 1 l 0.45 nf 1}]] ;# 1u, only holds v2 low
rect via1 [expr {[strip $mcl 1] - 0.1}] 9.3 [expr {[strip $mcl 1] + 0.1}] 9.7
rect m1 [expr {[strip $mcl 0] - 0.13}] 0.3 [expr {[strip $mcl 0] + 0.13}] 9.0
set pdgate [gates $mcl]

# follower sink and its power-down switch
set ms [device MS sg13_hv_nmos 41 12 [dict merge $nmos {w 20 l 1 nf 4}]] ;# 80u at l 1u, stiff 0.5 ma sink saturated at the bottom of fo
set msw [device MSW sg13_hv_nmos 47 12 [dict merge $nmos {w 10 l 0.45 nf 4}]] ;# 40u, drop under 20 mv
strap $ms [every 0 4] 14.5 "" [expr {[strip $msw 3] + 0.2}]
strap $msw {1 3} 14.5
set vbn [gates $ms]
set pdb [gates $msw]
comb $msw [every 0 4]
rect m1 [expr {[strip $msw 2] - 0.13}] 0.3 [expr {[strip $msw 2] + 0.13}] 6.4

# follower in its isolated p-well, the deep n-well tied to vdda
box values 53um 2um 83um 22um
sg13g2::deep_nwell_draw
# widen the generator's ring, since the deck asks for 0.62 um of n-well over nBuLay around an isolated p-well
rect nwell 53 2 53.8 22
rect nwell 82.2 2 83 22
rect nwell 53 2 83 2.8
rect nwell 53 21.2 83 22
set mf [device MF sg13_hv_nmos 68 12 [dict merge $nmos {w 10 l 0.45 nf 20}]] ;# 200u, pole above 1 ghz into the out gate
box values 56um 4.3um 80um 19.7um
sg13g2::subconn_guard_draw
set mfbottom [comb $mf [every 0 20]]
rect m1 [expr {[strip $mf 10] - 0.13}] 4.2 [expr {[strip $mf 10] + 0.13}] $mfbottom
strap $mf [every 0 20] 9.5 [expr {[strip $ms 1] - 0.2}] 88
strap $ms {1 3} 9.5
strap $mf [every 1 19] 14.5 "" 87.3
rect m1 82.8 14.2 83.3 14.8
stack 83.05 14.5 1 2
set v2gate [gates $mf]

# substrate ties, bottom rail and the strip between the nmos and pmos groups
rect m1 0 0.3 88 0.9
box values 0.6um 0.45um 50.5um 0.75um
sg13g2::subconn_draw
box values 13um 24.35um 87.5um 24.65um
sg13g2::subconn_draw
rect m1 4.9 0.3 5.1 2.9

# pmos group in one n-well with its ring on vdda, and a tie row under m4
box values 24um 27um 69um 80um
sg13g2::nwell_draw
box values 24.5um 41.35um 68.5um 41.65um
paint nsc
box grow c 0.07um
paint nsd
rect m1 24 41.3 69 41.7
set m3 [device M3 sg13_hv_pmos 46 34 [dict merge $pmos {w 10 l 0.4 nf 40}]] ;# 400u, vsd near 0.25 v at ss_cold
set m4 [device M4 sg13_hv_pmos 46 51 [dict merge $pmos {w 15 l 0.6 nf 40}]] ;# 600u at l 0.6u, 1.2 ma with vdsat 0.2 v
set mpd [device MPD sg13_hv_pmos 46 69.5 [dict merge $pmos {w 15 l 0.4 nf 20}]] ;# 300u, 15 ohm on
strap $m3 [every 1 39] 31.5
strap $m3 [every 0 40] 36.5
strap $m4 [every 0 40] 47.25
strap $m4 [every 1 39] 54.75
strap $mpd [every 0 20] 65.75
strap $mpd [every 1 19] 73.25
set vbpc [gates $m3]
set vbp [gates $m4]
set pdtop [gates $mpd]
foreach x {32 40 48 56} {
    stack $x 36.5 2 3
    stack $x 47.25 2 3
    rect m3 [expr {$x - 0.2}] 36.5 [expr {$x + 0.2}] 47.25
}
foreach x {40 46 52} {
    stack $x 54.75 2 3
    stack $x 65.75 2 3
    rect m3 [expr {$x - 0.2}] 54.75 [expr {$x + 0.2}] 65.75
}

# vdda rail along the top
foreach x {42 50} {
    stack $x 73.25 2 3
    rect m3 [expr {$x - 0.2}] 73.25 [expr {$x + 0.2}] 81
    stack $x 81 3 4
    rect m1 [expr {$x - 0.25}] 79.7 [expr {$x + 0.25}] 80.3
    stack $x 80 1 3
}
stack 87.0 14.5 2 3
rect m3 86.8 14.5 87.2 81
stack 87.0 81 3 4
pin vdda m4 24 80.5 88 81.6

# v2 trunk between the groups, to m3, the follower gate and cc
rect m4 33 22.7 79 23.5
stack 50 31.5 2 3
rect m3 49.8 23.1 50.2 31.5
stack 50 23.1 3 4
stack 34 9.5 2 3
stack 34 31.5 2 3
rect m3 33.8 9.5 34.2 31.5
stack 34 23.1 3 4
stack 68 $v2gate 1 3
rect m3 67.8 $v2gate 68.2 23.1
stack 68 23.1 3 4
stack 78.5 23.1 4 5
rect m5 78.0 22.6 79.0 23.6
rect via5 78.19 22.79 78.81 23.41
rect m6 77.68 22.28 79.32 30

# compensation cap on v2 over the free corner
device CC cap_cmim 78.5 36 {w 15 l 15 doports 0} ;# 340 ff, crossover near 90 mhz
stack 85.5 28.5 3 5
rect m3 85.3 24.5 85.7 28.5
stack 85.5 24.5 1 3

# bias and control pins
foreach {name dev finger y} [list vb_nc $m2 0 $vbnc vb_n $ms 1 $vbn pd_b $msw 2 $pdb] {
    set gx [gate $dev $finger]
    stack $gx $y 1 3
    rect m3 [expr {$gx - 0.2}] 0 [expr {$gx + 0.2}] $y
    pin $name m3 [expr {$gx - 0.2}] 0 [expr {$gx + 0.2}] 0.4
}
stack 36 $pdgate 1 2
rect m2 23 [expr {$pdgate - 0.2}] 36.2 [expr {$pdgate + 0.2}]
stack 23.2 $pdgate 2 3
rect m3 23.0 $pdgate 23.4 81.6
stack 23.2 79.0 3 4
rect m4 23.0 78.7 [gate $mpd 10] 79.3
stack [gate $mpd 10] 79.0 3 4
rect m3 [expr {[gate $mpd 10] - 0.2}] $pdtop [expr {[gate $mpd 10] + 0.2}] 79.0
stack [gate $mpd 10] $pdtop 1 3
pin pd m3 23.0 81.2 23.4 81.6
foreach {name y} [list vb_pc $vbpc vb_p $vbp] dev [list $m3 $m4] {
    set gx [gate $dev 39]
    stack $gx $y 1 2
    rect m2 [expr {$gx - 0.2}] [expr {$y - 0.2}] 88 [expr {$y + 0.2}]
    pin $name m2 87.6 [expr {$y - 0.2}] 88 [expr {$y + 0.2}]
}
pin fo m2 87.6 9.2 88 9.8
pin vssa m1 0 0.3 0.4 0.9

# feedback network: rf serpentine of four rppd bars and cf beside it
foreach x {8 6 4 2} index {1 2 3 4} {
    device RF$index rppd $x 52 {w 0.5 l 48.5 guard 0 bar 0 vias 0 doports 0} ;# 25 kohm, 0.5u wide
}
set low [expr {52 - 24.49}]
set high [expr {52 + 24.49}]
rect m1 5.77 [expr {$high - 0.145}] 8.23 [expr {$high + 0.145}]
rect m1 3.77 [expr {$low - 0.145}] 6.23 [expr {$low + 0.145}]
rect m1 1.77 [expr {$high - 0.145}] 4.23 [expr {$high + 0.145}]
device CF cap_cmim 17.5 31 {w 6.85 l 6.85 doports 0} ;# 72 ff, rf cf corner at 22 mhz

# in: pin, m1 gate strap, rf1 and the cf top plate
pin in m2 0 [expr {$ingate - 0.25}] 0.4 [expr {$ingate + 0.25}]
rect m2 0 [expr {$ingate - 0.25}] 18 [expr {$ingate + 0.25}]
foreach x {9 11 13 15 17} {
    rect via1 [expr {$x - 0.1}] [expr {$ingate - 0.1}] [expr {$x + 0.1}] [expr {$ingate + 0.1}]
}
stack 8 $low 1 2
rect m2 7.8 $ingate 8.2 $low
rect m6 16.68 23.0 18.32 28.5
rect via5 17.19 23.69 17.81 24.31
rect m5 17.0 23.5 18.0 24.5
stack 17.5 24.0 2 5
rect m2 17.3 $ingate 17.7 24.0

# fb: pin, rf4 and the cf bottom plate
stack 2 $low 1 3
rect m3 0 [expr {$low - 0.2}] 14.6 [expr {$low + 0.2}]
stack 14.4 $low 3 5
pin fb m3 0 [expr {$low - 0.2}] 0.4 [expr {$low + 0.2}]

gds write $out/ruftia_core.gds
quit -noprompt
