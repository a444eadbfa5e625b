# nmos row over the vssa rail, pmos row above it in two wells (vdda on the left, y on the right), the
# divider's six rppd bars on top; the gates of each net meet on metal4 tracks between the rows
# the cell sits under three metal3 columns of the channel, so metal3 is only used clear of
# x 5.27 to 5.67, 10.61 to 11.01 and 12.19 to 12.59

source [file join [file dirname [info script]] draw.tcl]

set top ruftia_clamp
cellname create $top
load $top
snap internal

set width 14.6
set height 64.5

source [file join [file dirname [info script]] rows.tcl]

proc nfets {name x base w l nf} {
    set dev [device $name sg13_hv_nmos $x [expr {$base + $w / 2.0 + 0.095}] \
        [list guard 0 topc 1 botc 0 doports 0 viasrc 0 viadrn 0 viagate 0 w $w l $l nf $nf]]
    return [dict merge $dev [dict create low $base high [expr {$base + $w}] edge [expr {$base + $w}] dir 1]]
}

proc pfets {name x base w l nf} {
    set dev [device $name sg13_hv_pmos $x [expr {$base + $w / 2.0 - 0.095}] \
        [list guard 0 topc 0 botc 1 doports 0 viasrc 0 viadrn 0 viagate 0 w $w l $l nf $nf]]
    return [dict merge $dev [dict create low $base high [expr {$base + $w}] edge $base dir -1]]
}

# metal1 bar over every gate contact of a device, at the height of gatevia
proc gatebar {dev {left ""} {right ""}} {
    dict with dev {
        set half [expr {max(0.21, $l / 2.0 - 0.02)}]
        if {$left eq ""} {set left [expr {[gate $dev 0] - $half}]}
        if {$right eq ""} {set right [expr {[gate $dev [expr {$nf - 1}]] + $half}]}
        set y1 [expr {$edge + $dir * 0.115}]
        set y2 [expr {$edge + $dir * 0.595}]
        rect m1 $left [expr {min($y1, $y2)}] $right [expr {max($y1, $y2)}]
        return [expr {$edge + $dir * 0.355}]
    }
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# diode connection: the drain strip up to its own gate contact
proc diode {dev k} {
    dict with dev {
        set sx [strip $dev $k]
        set y1 [expr {$dir > 0 ? $high - 0.1 : $low - 0.45}]
        set y2 [expr {$dir > 0 ? $high + 0.45 : $low + 0.1}]
        set inner [expr {$sx < $x ? $sx - 0.13 : $x}]
        set outer [expr {$sx < $x ? $x : $sx + 0.13}]
        rect m1 $inner $y1 $outer $y2
    }
}

# m1 between two strips over the height both devices share
proc link {left kl right kr} {
    set y1 [expr {max([dict get $left low], [dict get $right low]) + 0.07}]
    set y2 [expr {min([dict get $left high], [dict get $right high]) - 0.07}]
    rect m1 [expr {[strip $left $kl] - 0.13}] $y1 [expr {[strip $right $kr] + 0.13}] $y2
}

# rails, substrate ties under vssa
pin vssa m1 0 0 $width 1.0
box values 0.6um 0.45um [expr {$width - 0.6}]um 0.75um
sg13g2::subconn_draw

# nmos row
set nbase 1.6
set min [nfet MIN 1.165 $nbase 0.5 0.45] ;# inverter for pd_b
set mrc [nfet MRC 2.595 $nbase 4 0.45] ;# holds the drain of m1r near m1's own
set m1r [nfet M1R 4.025 $nbase 4 0.45] ;# m1 at its own current density
set msw [nfets MSW 5.87 $nbase 3 0.45 2] ;# opens the reference in power-down
set mhs [nfet MHS 7.99 $nbase 0.5 1] ;# a copy of m1's density on r for mhr
set mld [nfet MLD 9.695 $nbase 0.5 0.45] ;# holds gl low in power-down
set mlr [nfet MLR 11.125 $nbase 2 0.45] ;# ml at a third of its width
set ml [nfets ML 12.97 $nbase 2 0.45 2] ;# in on the shared middle strip
link $mrc 1 $m1r 0
link $m1r 1 $msw 0
link $msw 2 $mhs 0
link $mld 1 $mlr 0
foreach {dev k} [list $min 0 $msw 1 $mld 0] {
    supply $dev $k 0.6
}

# pmos row, gates below
set pbase 11.2
set mip [pfet MIP 1.265 $pbase 1 0.45] ;# inverter for pd_b
set mp [pfets MP 3.26 $pbase 6 0.6 2] ;# 1/50 of m4 on the shared vb_p
set mpl [pfet MPL 5.43 $pbase 0.5 0.8] ;# about 0.75 ua into mlr
set mhr [pfet MHR 11.125 $pbase 4 0.45] ;# mh's replica in the well on y
set mh [pfets MH 12.97 $pbase 4 0.45 2] ;# in on the shared middle strip, its well on y
foreach {dev k} [list $mip 0 $mp 0 $mp 2 $mpl 0] {
    supply $dev $k 18.05
}
supply $mhr 1 17.6

# vdda well with its rail and ties, the y well beside it
rect nwell 0.08 10.58 6.79 18.75
box values 0.5um 17.9um 6.3um 18.2um
paint nsc
box grow c 0.07um
paint nsd
rect m1 0.1 17.65 6.7 18.45
rect nwell 9.94 10.58 14.57 18.3
box values 10.3um 17.45um 14.2um 17.75um
paint nsc
box grow c 0.07um
paint nsd
rect m1 9.94 17.2 14.4 18.0

# vdda: ml's outer strips joined under it, metal4 to the left edge and up to the well's rail
foreach k {0 2} {
    set sx [strip $ml $k]
    rect m1 [expr {$sx - 0.13}] 1.22 [expr {$sx + 0.13}] 1.7
}
rect m1 [expr {[strip $ml 0] - 0.13}] 1.22 [expr {[strip $ml 2] + 0.13}] 1.48
stack 13.75 1.35 1 4
rect m4 0 1.13 14.0 1.53
rect m4 0.1 1.13 0.5 18.05
stack 0.3 18.05 1 4
pin vdda m4 0 1.13 0.4 1.53

# vssa: mh's outer strips joined above it, metal5 down the left edge to the rail
foreach k {0 2} {
    set sx [strip $mh $k]
    rect m1 [expr {$sx - 0.13}] 15.0 [expr {$sx + 0.13}] 16.65
}
rect m1 [expr {[strip $mh 0] - 0.13}] 16.35 [expr {[strip $mh 2] + 0.13}] 16.65
stack 13.8 16.5 1 5
stack 0.25 0.5 1 5
rect m5 0.05 0.3 0.45 16.7
rect m5 0.05 16.3 14.0 16.7

# in: both middle strips on one metal2 column, out at the right edge
via1 12.97 2.3
via1 12.97 11.6
column 12.97 2.3 11.6
rect m2 12.82 2.15 $width 2.45
pin in m2 [expr {$width - 0.4}] 2.15 $width 2.45

# pd: the inverter's gates on one metal1 line, the pin column and mld's gate over metal4
rect m1 1.1 2.2 1.33 11.0
rect m1 0.8 7.35 1.33 7.65
via1 0.95 7.5
rect m2 0.8 7.35 1.1 $height
pin pd m2 0.8 [expr {$height - 0.4}] 1.1 $height
stack 0.95 8.0 2 4
set y [gatevia $mld 0]
column [strip $mld 0] $y 8.0
stack [strip $mld 0] 8.0 2 4
rect m4 0.75 7.8 9.48 8.2

# pd_b: inverter drains on one column, to the gates of msw over metal4
via1 1.58 1.85
via1 1.68 11.7
rect m2 1.48 1.7 1.78 11.85
stack 1.63 6.7 2 4
set y [gatebar $msw "" 6.6]
via1 6.4 $y
column 6.4 $y 6.7
stack 6.4 6.7 2 4
rect m4 1.43 6.5 6.6 6.9

# y: mrc as a diode, mp's drain and mhr's source over metal4, up to the divider on metal3
diode $mrc 0
set y [gatebar $mrc 2.05]
via1 2.45 $y
column 2.45 $y 9.3
stack 2.45 9.3 2 4
via1 3.26 11.6
column 3.26 9.3 11.6
stack 3.26 9.3 2 4
via1 11.54 11.6
column 11.54 9.3 11.6
stack 11.6 9.3 2 4
rect m4 2.25 9.1 11.8 9.5
rect m3 2.3 9.3 2.6 20.5
rect m3 2.0 20.1 2.6 20.5

# r: the gates of m1r and mhs over metal4, up to the divider on metal3
set y [gatevia $m1r 0]
column [strip $m1r 0] $y 7.35
stack [strip $m1r 0] 7.35 2 4
set y [gatebar $mhs 7.75 8.23]
via1 7.99 $y
column 7.99 $y 7.35
stack 7.99 7.35 2 4
rect m4 3.41 7.15 8.19 7.55
rect m3 3.75 7.35 4.05 20.45
rect m3 3.4 20.1 4.05 20.5

# bot: the sources of m1r and mhs with msw's drains, up to the divider on metal2
foreach x {5.04 6.70} {
    via1 $x 3.0
}
rect m2 4.94 2.85 6.8 3.15
via1 7.30 1.85
column 7.30 1.85 19.4

# gl: mlr as a diode and ml's gates on metal1, mpl's drain over metal4
diode $mlr 0
rect m1 9.9 3.8 12.4 4.2
gatebar $ml
via1 10.05 4.0
column 10.05 4.0 8.65
stack 10.05 8.65 2 4
via1 6.02 11.45
column 6.02 8.65 11.45
rect m2 5.87 8.5 6.45 8.8
stack 6.25 8.65 2 4
rect m4 6.05 8.45 10.25 8.85

# x: mlr's source over metal4, up to the divider on metal3
via1 11.54 2.4
column 11.54 2.4 6.7
stack 11.6 6.7 2 4
rect m4 8.4 6.5 11.8 6.9
stack 8.6 6.7 3 4
rect m3 8.45 6.7 8.75 20.3

# gh: mhs's drain to the gates of mhr and mh, mhr as a diode
via1 8.68 1.85
set y [gatebar $mh 8.5]
column 8.68 1.85 $y
via1 8.68 $y
diode $mhr 0

# vb_p: the gates of mp and mpl, to the pin at the top
set y [gatebar $mp [expr {[gate $mp 0] - 0.2}] [expr {[gate $mpl 0] + 0.2}]]
via1 4.44 $y
rect m2 4.29 [expr {$y - 0.15}] 4.59 $height
pin vb_p m2 4.29 [expr {$height - 0.4}] 4.59 $height

# divider: rh, rl and rb each in two bars, every tap at the bottom ends
set heads 20.3
foreach {name x length} {RH1 1.0 27.5 RH2 3.0 27.5 RL1 5.0 31.5 RL2 7.0 31.5 RB1 9.0 43 RB2 11.0 43} {
    device $name rppd $x [expr {$heads + $length / 2.0 + 0.28}] [list w 0.5 l $length guard 0 bar 0 vias 0 doports 0]
}
foreach {left right length} {1.0 3.0 27.5 5.0 7.0 31.5 9.0 11.0 43} {
    set y [expr {$heads + $length + 0.56}]
    rect m1 [expr {$left - 0.23}] [expr {$y - 0.15}] [expr {$right + 0.23}] [expr {$y + 0.15}]
}
rect m1 0.77 [expr {$heads - 0.15}] 2.33 [expr {$heads + 0.15}]
stack 2.2 $heads 1 3
rect m1 2.77 [expr {$heads - 0.15}] 5.23 [expr {$heads + 0.15}]
stack 3.6 $heads 1 3
rect m1 6.77 [expr {$heads - 0.15}] 9.23 [expr {$heads + 0.15}]
stack 8.6 $heads 1 3
rect m2 7.15 19.25 11.15 19.55
column 11.0 19.4 $heads
via1 11.0 $heads
rect m1 10.77 [expr {$heads - 0.15}] 11.23 [expr {$heads + 0.15}]

gds write $out/ruftia_clamp.gds
quit -noprompt
