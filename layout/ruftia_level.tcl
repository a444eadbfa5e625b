# gates and drains of both rows rise on metal2 columns to metal3 tracks between the rows

source [file join [file dirname [info script]] draw.tcl]

set top ruftia_level
cellname create $top
load $top
snap internal

set width 17.0
set height 12.4

source [file join [file dirname [info script]] rows.tcl]

# rails, with the substrate ties under vssa
pin vssa m1 0 0.2 $width 1.0
box values 0.6um 0.45um [expr {$width - 0.6}]um 0.75um
sg13g2::subconn_draw
pin vdda m1 0 9.75 $width 10.55
pin vddd m1 0 11.2 $width 12.0

# metal3 tracks between the rows
set tn2 4.7
set tn1 5.4
set tab 6.1
set ta 6.8

# nmos row
# active areas 0.3 um apart share one thick-oxide region; a gap between 0.54 and 1.4 um would leave
# a thick-oxide slot narrower than TGO.e allows
set base 1.6
set mni [nfet MNI 1.975 $base 0.5 0.45] ;# a few ff on a
set mn1 [nfet MN1 3.405 $base 2 0.45] ;# beats mp1 at ss, 0 c, vddd 1.08 v, vdda 3.6 v
set mh [nfet MH 4.91 $base 0.3 0.6] ;# decides the latch while vddd is absent
set mno1 [nfet MNO1 9.6 $base 0.7 0.6]
set mno2 [nfet MNO2 11.18 $base 0.7 0.6]
set mn2 [nfet MN2 12.685 $base 2 0.45]
foreach {dev k} [list $mni 0 $mn1 0 $mh 0 $mno1 0 $mno2 0 $mn2 1] {
    supply $dev $k 0.6
}

# pmos row, mpi in a well of its own on vddd
set base 7.8
set mpi [pfet MPI 2.0 $base 1 0.4] ;# twice the width of mni
set mp1 [pfet MP1 7.32 $base 0.3 2] ;# long and weak, a third of mn1's current at that crossing
set mpo1 [pfet MPO1 9.6 $base 1.5 0.6] ;# about 1 ns edges into 50 ff at tt
set mpo2 [pfet MPO2 11.18 $base 1.5 0.6]
set mp2 [pfet MP2 13.46 $base 0.3 2]
foreach dev [list $mp1 $mpo1 $mpo2] {
    supply $dev 0 10.15
}
supply $mp2 1 10.15

# wells 2.2 um apart, and 2.42 um from the next copy's vddd well
# the kit's deck joins source and drain through every channel, so it takes both wells for one net
# and never checks this spacing (NW.b1)
rect nwell 5.36 7.18 15.42 10.8
rect nwell 0.84 7.18 3.16 12.2
box values 5.8um 10.0um 15.0um 10.3um
paint nsc
box grow c 0.07um
paint nsd
box values 1.2um 11.45um 2.8um 11.75um
paint nsc
box grow c 0.07um
paint nsd

# mpi source over the vdda rail on metal2
set sx [strip $mpi 0]
supply $mpi 0 9.5
rect m1 [expr {$sx - 0.13}] 9.15 [expr {$sx + 0.13}] 9.55
rect via1 [expr {$sx - 0.1}] 9.25 [expr {$sx + 0.1}] 9.45
column $sx 9.35 11.6
rect via1 [expr {$sx - 0.1}] 11.5 [expr {$sx + 0.1}] 11.7

# a: both inverter gates on one column, mn1 gate, and metal3 up to the top edge
set ax [expr {([strip $mni 0] + [strip $mpi 0]) / 2.0}]
column $ax [gatevia $mni 0] [gatevia $mpi 0]
column [strip $mn1 0] [gatevia $mn1 0] $ta
foreach x [list $ax [strip $mn1 0]] {
    stack $x $ta 2 3
}
rect m3 [expr {$ax - 0.2}] [expr {$ta - 0.2}] [expr {[strip $mn1 0] + 0.2}] [expr {$ta + 0.2}]
rect m3 [expr {$ax - 0.2}] $ta [expr {$ax + 0.2}] $height
pin a m3 [expr {$ax - 0.2}] [expr {$height - 0.4}] [expr {$ax + 0.2}] $height

# a_b: inverter drains on one column, mn2 gate
column [strip $mni 1] [drainvia $mni 1] [drainvia $mpi 1]
column [strip $mn2 1] [gatevia $mn2 1] $tab
foreach x [list [strip $mni 1] [strip $mn2 1]] {
    stack $x $tab 2 3
}
rect m3 [expr {[strip $mni 1] - 0.2}] [expr {$tab - 0.2}] [expr {[strip $mn2 1] + 0.2}] [expr {$tab + 0.2}]

# n1
column [strip $mn1 1] [drainvia $mn1 1] $tn1
column [strip $mh 0] [gatevia $mh 0] $tn1
column [strip $mno1 0] [gatevia $mno1 0] [gatevia $mpo1 0]
column [strip $mp1 1] [drainvia $mp1 1] $tn1
column [strip $mp2 1] [gatevia $mp2 1] $tn1
foreach x [list [strip $mn1 1] [strip $mh 0] [strip $mno1 0] [strip $mp1 1] [strip $mp2 1]] {
    stack $x $tn1 2 3
}
rect m3 [expr {[strip $mn1 1] - 0.2}] [expr {$tn1 - 0.2}] [expr {[strip $mp2 1] + 0.2}] [expr {$tn1 + 0.2}]
foreach {left right} [list [strip $mn1 1] [strip $mh 0] [strip $mp1 1] [strip $mno1 0]] {
    rect m2 [expr {$left - 0.2}] [expr {$tn1 - 0.2}] [expr {$right + 0.2}] [expr {$tn1 + 0.2}]
}

# n2
column [strip $mh 1] [drainvia $mh 1] $tn2
column [strip $mp1 0] [gatevia $mp1 0] $tn2
column [strip $mno2 0] [gatevia $mno2 0] [gatevia $mpo2 0]
column [strip $mn2 0] [drainvia $mn2 0] [drainvia $mp2 0]
foreach x [list [strip $mh 1] [strip $mp1 0] [strip $mno2 0] [strip $mn2 0]] {
    stack $x $tn2 2 3
}
rect m3 [expr {[strip $mh 1] - 0.2}] [expr {$tn2 - 0.2}] [expr {[strip $mn2 0] + 0.2}] [expr {$tn2 + 0.2}]

# outputs straight down to the bottom edge
foreach name {y y_b} n [list $mno1 $mno2] p [list $mpo1 $mpo2] {
    set x [strip $n 1]
    drainvia $n 1
    column $x 0.15 [drainvia $p 1]
    pin $name m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.4
}

# c2 over the vssa rail, n2 on its top plate
device C2 cap_cmim 6 1.6 {w 1.8 l 1.8 doports 0} ;# 5.2 ff, n2 stays low on a fast vdda ramp
stack 6 0.6 1 5
rect m6 6 0.78 9.12 2.42
rect m5 7.8 1.1 8.8 2.1
rect via5 7.99 1.29 8.61 1.91
stack 8.3 1.6 4 5
rect m4 8.1 1.6 8.5 $tn2
stack 8.3 $tn2 3 4

# c1 over the vdda rail, n1 on its top plate
device C1 cap_cmim 12 10 {w 1.8 l 1.8 doports 0} ;# 5.2 ff, n1 follows a fast vdda ramp
stack 12 10.15 1 5
rect m6 8.88 9.18 12 10.82
rect m5 9.2 9.5 10.2 10.5
rect via5 9.39 9.69 10.01 10.31
stack 9.7 10 4 5
rect m4 9.5 $tn1 9.9 10
stack 9.7 $tn1 3 4

gds write $out/ruftia_level.gds
quit -noprompt
