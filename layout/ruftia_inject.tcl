# gates and drains of both rows rise on metal2 columns to metal3 tracks between the rows

source [file join [file dirname [info script]] draw.tcl]

set top ruftia_inject
cellname create $top
load $top
snap internal

set width 15.6
set height 7.4

source [file join [file dirname [info script]] rows.tcl]

# rails, with the substrate ties under vssa
pin vssa m1 0 0 $width 1.0
box values 0.6um 0.45um [expr {$width - 0.6}]um 0.75um
sg13g2::subconn_draw
pin vdda m1 0 6.3 $width 7.1

# nmos row, the step driver at the far end from ms
# active areas 0.3 um apart share one thick-oxide region, since a narrower slot breaks TGO.e
set base 1.6
set mnd [nfet MND 3.2 $base 0.3 4] ;# weak, 6 to 12 ns return edge on bot
set mna1 [nfet MNA1 6.48 $base 0.5 0.6]
set mna2 [nfet MNA2 8.06 $base 0.5 0.6]
set mnc [nfet MNC 9.64 $base 1 0.6] ;# skewed inverter for connect_n
set mt2 [nfet MT2 11.22 $base 0.5 0.6] ;# tie closes once connect_n is high, after ms has opened
set mt1 [nfet MT1 12.8 $base 0.5 0.6]
set ms [nfet MS 14.305 $base 0.5 0.45] ;# small for little capacitance and leakage on in
bridge $mna1 1 $mna2 0
bridge $mt2 1 $mt1 0
bridge $mt1 1 $ms 0
foreach {dev k} [list $mnd 0 $mna2 1 $mnc 1 $mt2 0] {
    supply $dev $k 0.6
}

# pmos row in one well on vdda
set base 5.4
set mpd [pfet MPD 4.9 $base 0.5 0.6] ;# 1.6 to 3.3 ns rising edge on bot over the corners
set mpa1 [pfet MPA1 6.48 $base 0.5 0.6]
set mpa2 [pfet MPA2 8.06 $base 0.5 0.6]
set mpc [pfet MPC 10.34 $base 0.3 2] ;# weak pull-up, switching point near 0.85 v
foreach {dev k} [list $mpd 0 $mpa1 1 $mpa2 1 $mpc 1] {
    supply $dev $k 6.7
}
rect nwell 3.64 4.78 12.3 7.2
box values 4.0um 6.55um 11.9um 6.85um
paint nsc
box grow c 0.07um
paint nsd

# metal3 tracks: step_n and connect share the lower one, end to end
set low 3.7
set high 4.4

# step: both nand gates on one column, up to the top edge
column [strip $mna1 1] [gatevia $mna1 1] [expr {$height - 0.15}]
gatevia $mpa1 1
pin step m2 [expr {[strip $mna1 1] - 0.15}] [expr {$height - 0.4}] [expr {[strip $mna1 1] + 0.15}] $height

# step_n
column [strip $mnd 0] [gatevia $mnd 0] $low
column [strip $mpd 0] [gatevia $mpd 0] $low
column [strip $mna1 0] [drainvia $mna1 0] [drainvia $mpa1 0]
column [strip $mpa2 0] [drainvia $mpa2 0] $low
foreach dev [list $mnd $mpd $mna1 $mpa2] {
    stack [strip $dev 0] $low 2 3
}
rect m3 [expr {[strip $mnd 0] - 0.2}] [expr {$low - 0.2}] [expr {[strip $mpa2 0] + 0.2}] [expr {$low + 0.2}]

# connect, out through the top edge above ms
column [strip $mna2 1] [gatevia $mna2 1] [gatevia $mpa2 1]
column [strip $mnc 1] [gatevia $mnc 1] $low
column [strip $mpc 1] [gatevia $mpc 1] $low
column [strip $ms 0] [gatevia $ms 0] [expr {$height - 0.15}]
foreach x [list [strip $mna2 1] [strip $mnc 1] [strip $mpc 1] [strip $ms 0]] {
    stack $x $low 2 3
}
rect m3 [expr {[strip $mna2 1] - 0.2}] [expr {$low - 0.2}] [expr {[strip $ms 0] + 0.2}] [expr {$low + 0.2}]
pin connect m2 [expr {[strip $ms 0] - 0.15}] [expr {$height - 0.4}] [expr {[strip $ms 0] + 0.15}] $height

# connect_n
column [strip $mnc 0] [drainvia $mnc 0] [drainvia $mpc 0]
column [strip $mt2 0] [gatevia $mt2 0] $high
foreach x [list [strip $mnc 0] [strip $mt2 0]] {
    stack $x $high 2 3
}
rect m3 [expr {[strip $mnc 0] - 0.2}] [expr {$high - 0.2}] [expr {[strip $mt2 0] + 0.2}] [expr {$high + 0.2}]

# connect_b straight up from the tie switch
column [strip $mt1 0] [gatevia $mt1 0] [expr {$height - 0.15}]
pin connect_b m2 [expr {[strip $mt1 0] - 0.15}] [expr {$height - 0.4}] [expr {[strip $mt1 0] + 0.15}] $height

# in: ms drain to the right edge on 0.9 um of metal2
set y [drainvia $ms 1]
rect m2 [expr {[strip $ms 1] - 0.15}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]
pin in m2 [expr {$width - 0.4}] [expr {$y - 0.15}] $width [expr {$y + 0.15}]

# cb over the step driver, its plate on vssa
device CB cap_cmim 3.775 3.775 {w 5.75 l 5.75 doports 0} ;# 50 ff keeps bot stiff while top floats
stack 3 0.6 1 5

# bot: cb top plate to an island, metal5 on to the cinj plate, metal4 down to the driver drains
set bot [drainvia $mnd 1]
column [strip $mnd 1] $bot [drainvia $mpd 1]
rect m6 3.775 3.68 8.87 5.32
rect m5 7.55 4.0 8.55 5.0
rect via5 7.74 4.19 8.36 4.81
rect m5 8.55 4.0 12 5.0
stack 8.05 4.5 4 5
rect m4 7.85 4.5 8.25 5.3
rect m4 [strip $mnd 1] 4.9 8.25 5.3
stack [strip $mnd 1] 5.1 2 4

# cinj above the switch, its top plate down to the ms source on a stack
# the island stays 1.5 um clear of the plate, since every fF between top and bot adds to the injected charge
device CINJ cap_cmim 13.29 5.4 {w 1.77 l 1.78 doports 0} ;# the generator rounds 1.775 to 1.78; 1.77 x 1.78 keeps the area and perimeter
stack [strip $mt1 1] 1.85 1 5
rect m5 12.79 1.35 13.79 2.35
rect via5 12.98 1.54 13.6 2.16
rect m6 12.47 1.03 14.11 5.4

gds write $out/ruftia_inject.gds
quit -noprompt
