# wiring budget against the 5 deg of phase margin that the schematic leaves at ss_hot,
# from the loop bench with each budget added on one net at a time
#   v2: up to 100 fF, 0.7 deg, since a lower crossover keeps less of the lead from rf and cf
#   v1: up to 40 fF, 0.1 deg, so m2 sits beside m1 on one short strap
#   in: up to 50 fF, under 0.1 deg and 2 % of ctot for the noise
#   fo: up to 60 fF, 0.3 deg, on top of the isolated well's own junction
#   in to fb outside cf: up to 3 fF, since it adds to cf and lowers the bandwidth

source [file join [file dirname [info script]] draw.tcl]

set top ruftia_core
set width 105
set height 126
set barline 124.14
cellname create $top
load $top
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

# follower in its isolated p-well, the deep n-well tied to its drain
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
strap $mf [every 0 20] 9.5 [expr {[strip $ms 1] - 0.2}] 88.5
strap $ms {1 3} 9.5
strap $mf [every 1 19] 14.5 "" 87.3
rect m1 82.8 14.2 83.3 14.8
stack 83.05 14.5 1 2
set v2gate [gates $mf]

# substrate ties, bottom rail and the strip between the nmos and pmos groups
rect m1 0 0.3 104.4 0.9
box values 0.6um 0.45um 50.5um 0.75um
sg13g2::subconn_draw
box values 13um 24.35um 87.5um 24.65um
sg13g2::subconn_draw
rect m1 4.9 0.3 5.1 2.9

# pmos group in one n-well with its ring on vdda, and a tie row under m4
box values 24um 27um 73um 80um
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
rect m4 24 80.5 88 81.6

# vdda sheet between the pmos group and cnl's bottom plate on vssa, since every fF from the gates
# of m4 and m3 to vssa moves them against vdda; two halves for the slit rule, 0.6 um apart since
# both are wider than 10 um (M4.f), open at mpb's stack
rect m4 26 38 45.7 67.7
rect m4 26 69.3 45.7 80.6
rect m4 26 67.7 32.2 69.3
rect m4 33.8 67.7 45.7 69.3
rect m4 46.3 38 66 80.6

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

# pd to the clamp and the top edge; mpd's gate goes to the filtered pd_gate above
stack 36 $pdgate 1 2
rect m2 23 [expr {$pdgate - 0.2}] 36.2 [expr {$pdgate + 0.2}]
stack 23.2 $pdgate 2 3
rect m3 23.0 $pdgate 23.4 $height
pin pd m3 23.0 [expr {$height - 0.4}] 23.4 $height

# pull-down of mpd's gate left of mpd: sources to the gate, drains up to cnl's plate on vssa, gate on the pd column
set mpb [device MPB sg13_hv_pmos 33 70 [dict merge $pmos {w 5 l 0.4 nf 4}]] ;# 20u, discharges cpd within ns of a wake
set mpbgate [gates $mpb]
strap $mpb {1 3} 68.5
stack 33.0 68.5 2 5
strap $mpb {0 2 4} 70 "" 37.7
stack 37.5 70 2 3
rect m3 37.3 70 37.7 [expr {$pdtop + 0.2}]
stack 37.5 $pdtop 1 3
rect m1 37.2 [expr {$pdtop - 0.24}] 38.6 [expr {$pdtop + 0.24}]
rect m1 30.8 [expr {$mpbgate - 0.24}] 31.7 [expr {$mpbgate + 0.24}]
stack 31.0 $mpbgate 1 3
rect m3 23.0 [expr {$mpbgate - 0.2}] 31.2 [expr {$mpbgate + 0.2}]
set pdx [gate $mpd 10]
stack $pdx $pdtop 1 3
rect m3 [expr {$pdx - 0.2}] $pdtop [expr {$pdx + 0.2}] $barline

# vb_n and pd_b leave the nmos row on metal2 under the pmos well, then rise on the right
set gx [gate $ms 1]
stack $gx $vbn 1 2
rect m2 [expr {$gx - 0.2}] $vbn [expr {$gx + 0.2}] 25.9
rect m2 [expr {$gx - 0.2}] 25.7 96.2 26.1
set gx [gate $msw 2]
stack $gx $pdb 1 3
rect m3 [expr {$gx - 0.2}] $pdb [expr {$gx + 0.2}] 26.9
stack $gx 26.9 2 3
rect m2 [expr {$gx - 0.2}] 26.7 98.2 27.1

# vb_p leaves on the right edge, short, since its line is filtered beside the core and every fF to
# vssa on the filtered side moves the gate of m4 against vdda, so metal1 under it and metal2 beside
# it on vdda keep its fringe off the substrate; vb_pc, fo, vb_n and pd_b rise to the top
set gx [gate $m4 39]
stack $gx $vbp 1 2
rect m2 [expr {$gx - 0.2}] [expr {$vbp - 0.2}] $width [expr {$vbp + 0.2}]
pin vb_p m2 [expr {$width - 0.4}] [expr {$vbp - 0.2}] $width [expr {$vbp + 0.2}]
rect m1 72.9 [expr {$vbp - 1.0}] 104.4 [expr {$vbp + 1.0}]
foreach side {-1 1} {
    set near [expr {$vbp + $side * 0.45}]
    set far [expr {$vbp + $side * 0.85}]
    rect m2 73.5 [expr {min($near, $far)}] 104.4 [expr {max($near, $far)}]
    for {set x 74} {$x < 104} {incr x 5} {
        rect via1 [expr {$x - 0.1}] [expr {($near + $far) / 2 - 0.1}] [expr {$x + 0.1}] [expr {($near + $far) / 2 + 0.1}]
    }
}
set gx [gate $m3 39]
stack $gx $vbpc 1 2
rect m2 [expr {$gx - 0.2}] [expr {$vbpc - 0.2}] 92.5 [expr {$vbpc + 0.2}]
foreach {name x y} {fo 88.3 9.5 vb_pc 92.3 39.26 vb_n 96.0 25.9 pd_b 98.0 26.9} {
    stack $x $y 2 3
    rect m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] $height
    pin $name m3 [expr {$x - 0.2}] [expr {$height - 0.4}] [expr {$x + 0.2}] $height
}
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

# fb: rf4, the cf bottom plate and a column up the left edge
stack 2 $low 1 3
rect m3 0.1 [expr {$low - 0.2}] 14.6 [expr {$low + 0.2}]
stack 14.4 $low 3 5
rect m3 0.1 $low 0.5 $height
pin fb m3 0.1 [expr {$height - 0.4}] 0.5 $height

# local cascode bias: m4l beside m4 in the widened well, m2l and rnl on the right, cnl over the pmos group
set m4l [device M4L sg13_hv_pmos 69.5 56 [dict merge $pmos {w 5 l 0.6 nf 1}]] ;# m4 at 1/120 ahead of mpd
strap $m4l {0} 54.75 "" 73.2
rect via1 72.9 54.65 73.1 54.85
rect m1 72.8 54.45 73.2 55.05
strap $m4l {1} 53.8 [expr {[strip $m4l 0] - 0.2}] 74.7
gates $m4l
rect m1 65.2 58.52 69.4 59.0
set m2l [device M2L sg13_hv_nmos 85.5 49 [dict merge $nmos {w 2 l 0.45 nf 1}]] ;# m2 at 1/100
strap $m2l {1} 49.3 85.3 86.2
gates $m2l
rect via1 85.4 50.16 85.6 50.36
rect m2 74.3 49.0 86.2 50.46
rect m1 [expr {[strip $m2l 0] - 0.13}] 46.04 [expr {[strip $m2l 0] + 0.13}] 48.4
rect m1 81.77 46.04 [expr {[strip $m2l 0] + 0.13}] 46.33
box values 86.8um 47.9um 87.1um 50.1um
sg13g2::subconn_draw
rect m1 86.8 44.8 87.1 48.0
foreach x {80 82} index {1 2} {
    device RNL$index rppd $x 62.5 {w 0.5 l 32.15 guard 0 bar 0 vias 0 doports 0} ;# 33 kohm in two bars
}
rect m1 79.77 [expr {78.815 - 0.145}] 82.23 [expr {78.815 + 0.145}]
rect m1 79.87 24.5 80.13 46.3
rect m1 79.87 44.8 87.1 45.1
device CNL cap_cmim 46 58 {w 36.5 l 36.5 doports 0} ;# 2 pf
rect m5 28.8 24.3 29.2 39.5
stack 29 24.5 1 5
rect m6 60 57.48 75.3 59.12
topvia 74.5 58.3
stack 74.5 58.3 3 5
rect m3 74.3 25.5 74.7 58.3
stack 74.5 53.8 2 3
stack 74.5 50.26 2 3
stack 74.5 25.5 3 4
rect m4 26.07 25.3 74.7 25.7
rect m4 26.07 22.1 26.47 25.7
stack [gate $m2 0] $vbnc 1 4

# follower drain cascode right of the isolated well
set mfc [device MFC sg13_hv_nmos 94 12 [dict merge $nmos {w 10 l 0.45 nf 10}]] ;# 100u, keeps vdda ripple off the follower
strap $mfc [every 1 9] 14.5 87.0
strap $mfc [every 0 10] 9.5 "" 102.2
set casgate [gates $mfc]
box values 88.6um 5.6um 99.4um 18.6um
sg13g2::subconn_guard_draw
rect m1 93.9 0.6 94.1 5.7
stack 102 9.5 2 3
rect m3 101.8 9.5 102.2 $height
stack [gate $mfc 9] $casgate 1 3
rect m3 [gate $mfc 9] [expr {$casgate - 0.2}] 100.2 [expr {$casgate + 0.2}]
rect m3 99.8 [expr {$casgate - 0.2}] 100.2 $barline

# the filters on the mpd gate and the cascode gate, bars under their plates
foreach x {2 4 6 8 10 12 14 16} index {1 2 3 4 5 6 7 8} {
    device RPD$index rppd $x 98 {w 0.5 l 24 guard 0 bar 0 vias 0 doports 0} ;# 100 kohm in eight bars
}
foreach x {60 62 64 66 68 70 72 74} index {1 2 3 4 5 6 7 8} {
    device RC$index rppd $x 98 {w 0.5 l 24 guard 0 bar 0 vias 0 doports 0} ;# 100 kohm in eight bars
}
set low [expr {98 - 12.24}]
set high [expr {98 + 12.24}]
foreach first {2 60} {
    foreach step {0 4 8 12} {
        set x [expr {$first + $step}]
        rect m1 [expr {$x - 0.23}] [expr {$low - 0.145}] [expr {$x + 2.23}] [expr {$low + 0.145}]
    }
    foreach step {2 6 10} {
        set x [expr {$first + $step}]
        rect m1 [expr {$x - 0.23}] [expr {$high - 0.145}] [expr {$x + 2.23}] [expr {$high + 0.145}]
    }
}
device CPD cap_cmim 19 103.5 {w 36.5 l 36.5 doports 0} ;# 2 pf to vdda
device CCF cap_cmim 75 103.5 {w 36.5 l 36.5 doports 0} ;# 2 pf to vssa

# mos capacitor on vb_nc under ccf
# ccf's bottom plate is on vssa, so nothing on vdda lies over these gates
set mcnl [device MCNL sg13_hv_nmos 89 103 [dict merge $nmos {w 36 l 4 nf 6 topc 0 botc 1}]] ;# 3.8 pf
set feed [expr {103 - 18 - 0.26}]
rect m1 [expr {[gate $mcnl 0] - 0.2}] [expr {$feed - 0.24}] [expr {[gate $mcnl 5] + 0.2}] [expr {$feed + 0.24}]
rect m2 74.3 [expr {$feed - 0.2}] [expr {[gate $mcnl 0] + 0.2}] [expr {$feed + 0.2}]
set gx [gate $mcnl 0]
rect via1 [expr {$gx - 0.1}] [expr {$feed - 0.1}] [expr {$gx + 0.1}] [expr {$feed + 0.1}]
rect m3 74.3 58.3 74.7 $feed
stack 74.5 $feed 2 3

# its drains and sources to a tap row and the vssa column at the edge, and a second tap row
# under its gate feed, since every part of its 36 um active lies within 20 um of a tie (LU.b)
box values 76um 122.3um 102.6um 122.6um
sg13g2::subconn_draw
rect m1 75.6 122.25 104.2 122.65
box values 76um 83.5um 102.6um 83.8um
sg13g2::subconn_draw
rect m1 75.6 83.45 104.2 83.85
stack 104 83.65 1 4
foreach k {0 1 2 3 4 5 6} {
    set sx [strip $mcnl $k]
    rect m1 [expr {$sx - 0.13}] 120.9 [expr {$sx + 0.13}] 122.4
}
rect m4 103.8 85.4 104.2 122.45
stack 104 122.45 1 4

# pd into the first rpd bar, pd_gate from the last one to cpd and the mpd gate
rect m3 1.8 125.1 23.4 125.5
rect m3 1.8 $high 2.2 125.5
stack 2 $high 1 3
stack 16 $high 1 2
rect m2 15.8 $high 16.2 $barline
stack 16 $barline 2 5
topvia 16 $barline
stack $pdx $barline 3 5
topvia $pdx $barline
rect m6 15.2 [expr {$barline - 0.82}] [expr {$pdx + 0.82}] [expr {$barline + 0.82}]
rect m6 29.18 120.5 30.82 $barline

# vdda into the first rc bar, vcasc from the last one to ccf and the cascode gate
stack 60 $high 1 2
rect m2 59.8 $high 60.2 125.45
stack 60 125.45 2 4
stack 74 $high 1 2
rect m2 73.8 $high 74.2 $barline
stack 74 $barline 2 5
topvia 74 $barline
stack 100 $barline 3 5
topvia 100 $barline
rect m6 73.18 [expr {$barline - 0.82}] 100.82 [expr {$barline + 0.82}]
rect m6 79.18 120.5 80.82 $barline

# plates: cpd to vdda, ccf to vssa through a column at the right edge
rect m5 19.8 122.0 20.2 125.65
stack 20 125.45 4 5
stack 104 0.6 1 4
rect m4 103.8 0.6 104.2 85.4
stack 104 85.4 4 5
rect m5 93.5 85.0 104.2 85.8

# vdda along the top edge, joined to the rail over the pmos group
foreach x {41 52} {
    stack $x 81.05 3 4
    rect m3 [expr {$x - 0.2}] 81.05 [expr {$x + 0.2}] 125.45
    stack $x 125.45 3 4
}
stack 102 125.45 3 4
pin vdda m4 0 124.9 $width $height

gds write $out/ruftia_core.gds
quit -noprompt
