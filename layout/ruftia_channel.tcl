# one receive channel, 150 um wide so that channels abut at the element pitch: the core with the
# injector on its input at the bottom, the local bias filters above it, the output switch and the
# shifters at the top; bias lines, vddd and the supply straps cross from side to side

source [file join [file dirname [info script]] draw.tcl]

set width 150
set height 223

# the blocks as drawn and signed off on their own, kept verbatim
gds readonly true
foreach block {ruftia_core ruftia_inject ruftia_clamp ruftia_outsw ruftia_level} {
    gds read $out/$block.gds
}
gds read $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
gds readonly false

set top ruftia_channel
cellname create $top
load $top
snap internal

# metal1 to topmetal2 at a supply rail, under a strap that the caller draws
proc supply {x y {bottom 1}} {
    stack $x $y $bottom 5
    topvia $x $y
    rect m6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    # magic cuts one 0.9 um topvia2 from an area of 1.9 um and more
    rect via6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
}

# a net label that is no port, for the benches' probes, on a piece of topmetal1 over the block's own
proc mark {name x y} {
    rect m6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c m6
}

place ruftia_core xcore 22 0
place ruftia_inject xinject 5.8 18.52
place ruftia_clamp xclamp 7.3 26.4
place ruftia_outsw xoutsw 112 186
set row 207
foreach name {xlsstep xlsinj xlspd xlsoe xlste} x {10 27 44 61 78} {
    place ruftia_level $name $x $row
}
place sg13g2_inv_1 xpdinv 2.0 215.5

# in: injector and core joined at the input, down to the bottom edge
rect m2 21.0 20.05 22.4 20.55
rect m2 21.5 0 21.9 20.55
pin in m2 21.5 0 21.9 0.4
rect m1 21.4 18.7 27.08 19.3

# the input clamp above the injector, on the same column; vdda from the riser on its left, vssa from
# the left edge, pd on metal3 over the vb_p band from its shifter's column and vb_p from the trunk
rect m2 21.5 20.55 21.9 28.85
rect m4 6.3 27.53 7.7 27.93
rect m1 1.2 26.5 7.5 27.3
stack 1.5 26.9 1 5
topvia 1.5 26.9
rect m2 8.1 90.9 8.4 91.5
stack 8.25 91.3 2 3
rect m3 8.1 91.3 8.4 194.2
stack 8.25 194 2 3
rect m2 8.1 193.8 45.4 194.2
stack 45.2 194 2 3
rect m2 11.59 90.9 11.89 126.8
stack 11.74 126.8 2 4

# bias lines across the channel
set lines {vb_p 126.8 vb_pc 127.8 vb_n 128.8}
foreach {name y} $lines {
    pin $name m4 0 [expr {$y - 0.2}] $width [expr {$y + 0.2}]
}

# local filters: each resistor under its plate, the trunk end down to its line and the local end to the core
proc filter {name first bars length cap cx plate} {
    set cy 159
    set half [expr {$length / 2.0 + 0.24}]
    set low [expr {$cy - $half}]
    set high [expr {$cy + $half}]
    set index 1
    foreach k [lrange {0 1 2 3 4 5 6 7} 0 [expr {$bars - 1}]] {
        device $name$index rppd [expr {$first + 2 * $k}] $cy [list w 0.5 l $length guard 0 bar 0 vias 0 doports 0]
        incr index
    }
    for {set k 0} {$k < $bars - 1} {incr k} {
        set x [expr {$first + 2 * $k}]
        set y [expr {$k % 2 == 0 ? $high : $low}]
        rect m1 [expr {$x - 0.23}] [expr {$y - 0.145}] [expr {$x + 2.23}] [expr {$y + 0.145}]
    }
    device $cap cap_cmim $cx $cy [list w $plate l $plate doports 0]
    return [list $low [expr {$first + 2 * ($bars - 1)}]]
}

# vb_p: 16 kohm over an n-well on vdda and 2.5 pf to vdda beside the core's vb_p pin, above the
# vssa strap, since every fF to vssa on the filtered side moves the gate of m4 against vdda; the
# rest of the line's capacitance is in the band above the core
set cy 44.5
box values 128.5um [expr {$cy - 18}]um 137.5um [expr {$cy + 18}]um
sg13g2::nwell_draw
set ry 50
foreach k {0 1 2 3} {
    device RP[expr {$k + 1}] rppd [expr {130 + 2 * $k}] $ry {w 0.5 l 7.7 guard 0 bar 0 vias 0 doports 0}
}
set low [expr {$ry - 4.09}]
set high [expr {$ry + 4.09}]
foreach x {130 134} {
    rect m1 [expr {$x - 0.23}] [expr {$low - 0.145}] [expr {$x + 2.23}] [expr {$low + 0.145}]
}
rect m1 131.77 [expr {$high - 0.145}] 134.23 [expr {$high + 0.145}]
device CP1 cap_cmim 130.5 $cy {w 34 l 49 doports 0}
stack 133 [expr {$cy - 18}] 1 5
stack 124 40 3 5
stack 130 $high 1 3
rect m3 129.8 $high 130.2 126.8
stack 130 126.8 3 4
stack 136 $high 1 3
rect m3 135.8 $high 136.2 58.76
stack 136 58.76 2 3
rect m2 126.8 58.56 140.7 58.96
topvia 111.5 58.76
stack 111.5 58.76 2 5
rect m6 110.68 57.94 114.2 59.58

# vb_pc: 50 kohm, 3 pf to vdda
lassign [filter RPC 66 4 24 CPC 72 44.7] low last
stack 66 $low 1 3
rect m3 65.8 127.8 66.2 $low
stack 66 127.8 3 4
stack $last $low 1 3
rect m3 [expr {$last - 0.2}] 134.0 [expr {$last + 0.2}] $low
stack $last 134.0 2 3
rect m2 [expr {$last - 0.2}] 133.8 114.5 134.2
rect m6 75.18 134.5 76.82 137.5
topvia 76 135.3
stack 76 135.3 2 5
rect m2 75.8 134.0 76.2 135.3

# vb_n: 40 kohm, 0.5 pf to vssa
lassign [filter RN 100 4 19.25 CN 106 18.3] low last
stack 100 $low 1 3
rect m3 99.8 128.8 100.2 $low
stack 100 128.8 3 4
stack $last $low 1 3
rect m3 [expr {$last - 0.2}] 135.0 [expr {$last + 0.2}] $low
stack $last 135.0 2 3
rect m2 103.8 134.8 118.2 135.2
rect m6 103.18 145.5 104.82 150.5
topvia 104 146.2
stack 104 146.2 2 5
rect m2 103.8 135.0 104.2 146.2

# local lines into the core's pins
foreach {x y} {114.3 134.0 118.0 135.0} {
    stack $x $y 2 3
    rect m3 [expr {$x - 0.2}] 126 [expr {$x + 0.2}] $y
}

# fb and fo to the top edge, fo also into the output switch
# fb rises on the free left side and crosses above the filters, clear of fo, the bias lines and the
# filtered lines, since a fF to a node that follows the amplifier's output carries its swing into the
# held fb of the loop and model benches, which break the loop at these two pins
rect m3 22.1 126 22.5 190.2
stack 22.3 190 2 3
rect m2 22.1 189.8 98.2 190.2
stack 98 190 2 3
rect m3 97.8 190 98.2 $height
pin fb m3 97.8 [expr {$height - 0.4}] 98.2 $height
rect m3 110.1 126 110.5 180
stack 110.3 180 2 3
rect m2 110.1 179.8 145.7 180.2
stack 124.6 180 2 3
rect m3 124.4 180 124.8 186.4
stack 145.5 180 2 3
rect m3 145.3 180 145.7 $height
pin fo m3 145.3 [expr {$height - 0.4}] 145.7 $height

# out and tbus
rect m3 124.4 205 124.8 $height
pin out m3 124.4 [expr {$height - 0.4}] 124.8 $height
rect m2 143 199.1 147.2 199.7
stack 147.0 199.4 2 3
rect m3 146.8 199.4 147.2 $height
pin tbus m3 146.8 [expr {$height - 0.4}] 147.2 $height

# control inputs at the top edge into the shifters
foreach name {step inj oe te} x {11.585 28.585 62.585 79.585} {
    rect m3 [expr {$x - 0.2}] [expr {$row + 12.0}] [expr {$x + 0.2}] $height
    pin $name m3 [expr {$x - 0.2}] [expr {$height - 0.4}] [expr {$x + 0.2}] $height
}

# pd through the kit inverter at vddd into its shifter
stack 2.48 217.18 1 3
rect m3 2.28 217.18 2.68 $height
pin pd m3 2.28 [expr {$height - 0.4}] 2.68 $height
stack 2.97 216.35 1 2
rect m2 2.77 216.15 4.7 216.55
rect m2 4.3 216.15 4.7 221.8
rect m2 4.3 221.4 45.785 221.8
stack 45.585 221.6 2 3
rect m3 45.385 [expr {$row + 12.0}] 45.785 221.6

# shifter outputs down to their blocks; each jog on its own metal2 level
proc drop {from y to} {
    global row
    rect m2 [expr {$from - 0.15}] $y [expr {$from + 0.15}] [expr {$row + 0.4}]
    rect m2 [expr {min($from, $to) - 0.2}] [expr {$y - 0.2}] [expr {max($from, $to) + 0.2}] [expr {$y + 0.2}]
}
drop 20.09 205 12.77
drop 37.09 204 19.69
drop 38.67 203 18.11
foreach x {12.77 19.69 18.11} y {205 204 203} {
    stack $x $y 2 3
    rect m3 [expr {$x - 0.2}] 25.72 [expr {$x + 0.2}] $y
    stack $x 25.72 2 3
}
drop 55.67 202 45.2
stack 45.2 202 2 3
rect m3 45.0 126 45.4 202
stack 54.09 [expr {$row + 0.2}] 2 3
rect m3 53.89 196 54.29 [expr {$row + 0.2}]
stack 54.09 196 2 3
rect m2 53.89 195.8 107.7 196.2
stack 107.5 196 2 3
rect m3 107.3 131.0 107.7 196
stack 107.5 131.0 2 3
rect m2 107.3 130.8 120.2 131.2
stack 120.0 131.0 2 3
rect m3 119.8 126 120.2 131.0
drop 71.09 198.36 112.2
drop 72.67 199.5 112.2
drop 88.09 201.6 112.2
drop 89.67 202.6 112.2

# probes of the benches on the injector plates
mark xinject.top [expr {5.8 + 13.29}] [expr {18.52 + 2.5}]
mark xinject.bot [expr {5.8 + 5.0}] [expr {18.52 + 4.5}]

# supply rails of the shifter row and the inverter
rect m1 2.0 207.2 10.5 208.0
rect m1 2.0 207.2 2.4 215.72
rect m1 3.44 218.2 10.5 219.5
rect m1 94.5 216.75 97.0 217.55
rect m1 94.5 218.2 97.0 219.0
stack 6.0 218.6 1 4
rect m4 5.8 218.6 6.2 220.6
stack 96.5 218.6 1 4
rect m4 96.3 218.6 96.7 220.6
pin vddd m4 0 220.2 $width 221.0

# straps: vssa and vdda pairs in topmetal2, 5 um apart where they are wide
pin vssa m7 0 0 $width 18
pin vdda m7 0 112 $width 131
rect m7 0 181 $width 189
rect m7 0 194 $width 206

# the upper straps joined to the lower ones on topmetal1 risers
proc riser {x y1 y2} {
    rect m6 [expr {$x - 1.0}] $y1 [expr {$x + 1.0}] $y2
    foreach y [list [expr {$y1 + 1.0}] [expr {$y2 - 1.0}]] {
        rect via6 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    }
}
riser 1.5 0.2 189
riser 138 120 206

# vssa: core rail, the guard ring that also takes the injector, cn, output switch and shifter row
foreach x {24 52 82} {
    rect m5 [expr {$x - 0.2}] 0.6 [expr {$x + 0.2}] 1.2
    stack $x 0.6 1 5
    supply $x 1.2 5
}
supply 126 1.2 4
rect m4 125.8 0.6 126.2 1.2
rect m5 99.8 168.0 100.2 184.5
supply 100 184.5 5
rect m1 108.5 186.0 112.3 186.6
supply 110.0 186.3
stack 6.0 207.6 1 4
rect m4 5.8 184 6.2 207.6
supply 6.0 184 4

# vdda: core rail, injector rail, the plates of cp and cpc, output switch and shifter row
foreach x {27 72 82} {
    supply $x 125.45 4
}
stack 6.5 25.22 1 4
rect m4 6.3 25.22 6.7 120
supply 6.5 120 4
rect m5 51.8 129.9 52.2 137
supply 52 129.9 5
rect m1 108.5 204.4 112.3 205.0
supply 110.0 204.7
stack 96.5 217.15 1 4
rect m4 96.3 200 96.7 217.15
supply 96.5 200 4

# the band above the core for the rest of the vb_p filter: everything above it moves up by 20 um,
# and the wires that cross it stretch
box values 0um 132um ${width}um ${height}um
select area
stretch n 20um
select clear
set height [expr {$height + 20}]

# mc: a pmos capacitor in an n-well on vdda, its gates on the filtered line, under the two plates
box values 3.5um 132.2um 136.0um 149.0um
paint nwell
box values 5.0um 133.0um 134.5um 133.3um
paint nsc
box grow c 0.07um
paint nsd
rect m1 4.5 132.95 141.1 133.35
set mc [device MC sg13_hv_pmos 69.7 141.2 {w 12 l 2 nf 54 guard 0 topc 1 botc 0 doports 0 viasrc 0 viadrn 0 viagate 0}]
for {set k 0} {$k <= 54} {incr k} {
    set sx [strip $mc $k]
    rect m1 [expr {$sx - 0.13}] 133.0 [expr {$sx + 0.13}] 135.4
}
set mcgate [gates $mc]
rect m1 [expr {[gate $mc 53] + 0.2}] [expr {$mcgate - 0.24}] 140.7 [expr {$mcgate + 0.24}]

# vdda shield over the gates and their strap, on the capacitor's own strips, since the control and
# signal columns that cross the band coupled up to 0.6 fF each into the filtered line
foreach {left right} {5.0 52.8 54.0 140.0} {
    rect m2 $left 134.9 $right [expr {$mcgate + 0.8}]
}
for {set k 0} {$k <= 54} {incr k 4} {
    set sx [strip $mc $k]
    if {$sx > 52.6 && $sx < 54.2} continue
    rect via1 [expr {$sx - 0.1}] [expr {$mcgate - 0.76}] [expr {$sx + 0.1}] [expr {$mcgate - 0.56}]
}

# the two plates, beside the supply column on metal5, bottom plates to vdda and one topmetal1
# sheet for both top plates
device CP2 cap_cmim 27.0 141.5 {w 44 l 17 doports 0}
device CP3 cap_cmim 94.75 141.5 {w 78.5 l 17 doports 0}
stack 30 133.15 1 5
stack 85 133.15 1 5
rect m6 5.0 133.8 134.0 149.2
topvia 53.4 $mcgate
stack 53.4 $mcgate 1 5

# vdda for the band from the strap below
rect m1 89.85 130.05 90.15 133.3
supply 90 130.2

# the filtered line down the right side to the core's pin, over metal1 on vdda
stack 140.5 $mcgate 1 3
rect m3 140.3 58.76 140.7 $mcgate
stack 140.5 58.76 2 3
rect m1 139.9 59.6 141.1 133.35

gds write $out/ruftia_channel.gds
quit -noprompt
