source [file join [file dirname [info script]] draw.tcl]

set top ruftia_outsw
cellname create $top
load $top
snap internal

set width 31
set height 19

set nmos {guard 0 topc 1 botc 0 doports 0 viasrc 0 viadrn 0 viagate 0}
set pmos {guard 0 topc 1 botc 0 doports 0 viasrc 0 viadrn 0 viagate 0}

# supply rails
rect m1 0 0 $width 0.6
box values 0.6um 0.22um [expr {$width - 0.6}]um 0.38um
sg13g2::subconn_draw
pin vssa m1 0 0 0.4 0.6
rect m1 0 18.4 $width 19
pin vdda m1 0 18.4 0.4 19

# out gate nmos in its isolated p-well
# the box is the schematic's isolbox, 10 um along x and 16 um along y, since the kit deck compares its area and perimeter
box values 1.5um 1.6um 11.5um 17.6um
sg13g2::deep_nwell_draw
# widen the generator's ring, since the deck asks for 0.62 um of n-well over nBuLay around an isolated p-well
rect nwell 1.5 1.6 2.3 17.6
rect nwell 10.7 1.6 11.5 17.6
rect nwell 1.5 1.6 11.5 2.4
rect nwell 1.5 16.8 11.5 17.6
foreach x {3 10} {
    rect m1 $x 17.6 [expr {$x + 0.6}] 18.4
}
set mn1 [device MN1 sg13_hv_nmos 6.5 9.6 [dict merge $nmos {w 5 l 0.45 nf 8}]] ;# 40u, minimum l for its on-resistance

# p+ tap below the device on out, since the well is only 10 um wide and the deck keeps
# iso-pwell active 1.24 um inside nBuLay, which leaves no room for a tap beside the fingers
box values 3.2um 5.92um 9.8um 6.08um
sg13g2::subconn_draw
rect m1 3.05 5.85 9.95 6.15
foreach k [every 0 8] {
    set sx [strip $mn1 $k]
    rect m1 [expr {$sx - 0.13}] 6.0 [expr {$sx + 0.13}] 7.1
}

# out gate pmos, n-well on fo with its tie below
set mp1 [device MP1 sg13_hv_pmos 16.5 9.6 [dict merge $pmos {w 5 l 0.6 nf 4}]] ;# 20u at l 0.6u
rect nwell 13.77 5.0 19.23 6.4
box values 14.6um 5.72um 18.4um 5.88um
paint nsc
box grow c 0.07um
paint nsd
rect m1 14.45 5.65 18.55 5.95
foreach k {1 3} {
    set sx [strip $mp1 $k]
    rect m1 [expr {$sx - 0.13}] 5.8 [expr {$sx + 0.13}] 7.1
}

# fo and out as wide metal2 and metal3 bands across both devices, odd strips on fo and even on out;
# Magic's extraction rules give each via1 or via2 cut 9 ohm, so each strip gets four via1 cuts and the bands a via2 array
proc band {bottom top devices} {
    rect m2 2.9 $bottom 18.7 $top
    rect m3 2.9 $bottom 18.7 $top
    foreach {dev strips} $devices {
        foreach k $strips {
            set sx [strip $dev $k]
            for {set y [expr {$bottom + 0.3}]} {$y < $top - 0.25} {set y [expr {$y + 0.5}]} {
                rect via1 [expr {$sx - 0.1}] [expr {$y - 0.1}] [expr {$sx + 0.1}] [expr {$y + 0.1}]
            }
        }
    }
    foreach y [list [expr {$bottom + 0.6}] [expr {$top - 0.6}]] {
        for {set x 3.2} {$x < 18.5} {set x [expr {$x + 0.5}]} {
            rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
    }
}
band 7.1 9.3 [list $mn1 [every 1 7] $mp1 {1 3}]
band 9.6 11.8 [list $mn1 [every 0 8] $mp1 [every 0 4]]

# fo down to the bottom edge and out up to the top edge, one metal3 column between the wells
rect m3 11.7 0 13.5 9.3
rect m3 11.7 9.6 13.5 $height
pin fo m3 11.7 0 13.5 0.4
pin out m3 11.7 18.6 13.5 $height

# bus path: r1 from fo to mid, then the bus gate to tbus
set r1 [device R1 rppd 21 8.385 {w 1 l 7.47 guard 0 bar 0 vias 0 doports 0}] ;# 2.0 kohm with its end resistance
stack 21 4.37 1 2
rect m2 18.7 7.9 21.2 8.5
rect m2 20.8 4.37 21.2 8.5
stack 21 12.4 1 2
# labelled for the bench, which reads the bus gate's drop at mid
box values 21.4um 12.3um 21.6um 12.5um
label mid c m2

set mn2 [device MN2 sg13_hv_nmos 24.5 13 [dict merge $nmos {w 3 l 0.45 nf 2}]] ;# 6u
set mp2 [device MP2 sg13_hv_pmos 28.5 13 [dict merge $pmos {w 2 l 0.6 nf 1}]] ;# 2u
strap $mn2 {1} 12.4 20.8 [expr {[strip $mp2 0] + 0.2}]
strap $mp2 {0} 12.4
strap $mn2 {0 2} 13.4 "" $width
strap $mp2 {1} 13.4
pin tbus m2 [expr {$width - 0.4}] 13.1 $width 13.7

# n-well of mp2 on vdda, its tie under the rail
rect nwell 27.24 9.785 29.76 18.1
box values 27.7um 17.52um 29.3um 17.68um
paint nsc
box grow c 0.07um
paint nsd
rect m1 27.7 17.45 29.3 18.4

# gate lines from the left edge
set oegate [gates $mn1]
set oebgate [gates $mp1]
set tegate [gates $mn2]
set tebgate [gates $mp2]
foreach {name y gx gy} [list oe $oegate 3.8 $oegate oe_b 13.5 16.5 $oebgate te 15.6 24.5 $tegate te_b 16.6 28.5 $tebgate] {
    rect m2 0 [expr {$y - 0.3}] [expr {$gx + 0.2}] [expr {$y + 0.3}]
    rect m1 [expr {$gx - 0.15}] [expr {min($y, $gy) - 0.15}] [expr {$gx + 0.15}] [expr {max($y, $gy) + 0.15}]
    rect via1 [expr {$gx - 0.1}] [expr {$y - 0.1}] [expr {$gx + 0.1}] [expr {$y + 0.1}]
    pin $name m2 0 [expr {$y - 0.3}] 0.4 [expr {$y + 0.3}]
}

gds write $out/ruftia_outsw.gds
quit -noprompt
