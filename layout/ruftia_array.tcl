# eight drawn channels abutted at the element pitch, the bias generator at the left end of the row
# with a gap for the trunk, and the array's own wiring above the top edge

source [file join [file dirname [info script]] draw.tcl]

set pitch 150
set first 384
set edge 243
set height 249

gds readonly true
foreach block {ruftia_channel ruftia_bias} {
    gds read $out/$block.gds
}
gds readonly false

set top ruftia_array
cellname create $top
load $top
snap internal

place ruftia_bias xbias 0 0
for {set k 0} {$k < 8} {incr k} {
    place ruftia_channel xchannel$k [expr {$first + $k * $pitch}] 0
}
set right [expr {$first + 8 * $pitch}]

# bias trunk: metal4 out of the generator, metal3 up the gap, metal4 into the first channel
foreach {name from to x} {vb_p 57.5 126.8 375 vb_pc 53.5 127.8 377 vb_n 50.5 128.8 379} {
    rect m4 371.5 [expr {$from - 0.3}] [expr {$x + 0.2}] [expr {$from + 0.3}]
    stack $x $from 3 4
    rect m3 [expr {$x - 0.2}] $from [expr {$x + 0.2}] $to
    stack $x $to 3 4
    rect m4 [expr {$x - 0.2}] [expr {$to - 0.2}] [expr {$first + 0.5}] [expr {$to + 0.2}]
    box values [grid $x]um [grid 100]um [grid $x]um [grid 100]um
    label $name c m3
}

# generator rails into the straps through topvia arrays, vssa from the bottom plate of cnk and
# vdda from those of cp
rect m5 371.0 2.0 377.5 20.0
rect m6 372.5 2.0 377.5 20.0
rect via5 373.0 2.5 377.0 19.5
rect via6 373.0 2.5 377.0 19.5
rect m5 371.0 150.0 377.5 190.0
rect m6 372.5 150.0 377.5 190.0
rect via5 373.0 150.5 377.0 189.5
rect via6 373.0 150.5 377.0 189.5

# straps over the generator, drawn as teeth of at most 28 um joined by a spine at each end, since
# topmetal2 wider than 30 um needs slits. vssa stays below the generator's vb_p plates, which are
# filtered to vdda and lie under vdda only. The gap carries vdda to both of the channels' vdda
# straps and leaves their upper vssa strap open there.
foreach {low high} {0 26 31 54} {
    rect m7 0 $low 378 $high
}
rect m7 378 0 $first 26
foreach {low high} {60 87 92 119 124 151 156 183 188 215 220 247 252 280} {
    rect m7 0 $low 378 $high
}
foreach x {0 372} {
    rect m7 $x 0 [expr {$x + 6}] 54
    rect m7 $x 60 [expr {$x + 6}] 280
}
rect m7 378 112 $first 131.2
rect m7 378 214 $first 226

# rails fed at both ends of the row
pin vssa m7 0 0 2 54
pin vdda m7 0 60 2 280
pin vssa m7 [expr {$right - 2}] 0 $right 18
pin vdda m7 [expr {$right - 2}] 112 $right 131.2

# vddd from the first channel's line up the gap to the top
rect m4 378 240.2 $first 241.0
rect m4 378 240.2 379 $height
pin vddd m4 378 [expr {$height - 0.4}] 379 $height

pin iref m2 0 12.055 0.4 12.655

# per channel: in at the bottom, fb joined to fo, tbus down to its line, the rest up to the top
for {set k 0} {$k < 8} {incr k} {
    set x0 [expr {$first + $k * $pitch}]
    pin in$k m2 [expr {$x0 + 21.5}] 0 [expr {$x0 + 21.9}] 0.4

    foreach x {98.0 145.5} {
        rect m3 [expr {$x0 + $x - 0.2}] $edge [expr {$x0 + $x + 0.2}] 244.4
        stack [expr {$x0 + $x}] 244.2 2 3
    }
    rect m2 [expr {$x0 + 97.8}] 244.0 [expr {$x0 + 145.7}] 244.4
    box values [grid [expr {$x0 + 120}]]um 244.2um [grid [expr {$x0 + 120}]]um 244.2um
    label fo$k c m2

    set tbus [expr {$x0 + 147.0}]
    rect m3 [expr {$tbus - 0.2}] $edge [expr {$tbus + 0.2}] 246.5
    stack $tbus 246.5 3 4

    foreach name {out step inj oe te pd} x {124.6 11.585 28.585 62.585 79.585 2.48} {
        set x [expr {$x0 + $x}]
        rect m3 [expr {$x - 0.2}] $edge [expr {$x + 0.2}] $height
        pin $name$k m3 [expr {$x - 0.2}] [expr {$height - 0.4}] [expr {$x + 0.2}] $height
    }
}

# tbus along the row, 2 um wide to keep its resistance well under the bus gate's 2 kohm
set tbus0 [expr {$first + 147.0}]
set tbus7 [expr {$right - 3.0}]
rect m4 [expr {$tbus0 - 0.2}] 245.5 [expr {$tbus7 + 0.2}] 247.5
rect m3 [expr {$tbus7 - 0.2}] 246.5 [expr {$tbus7 + 0.2}] $height
pin tbus m3 [expr {$tbus7 - 0.2}] [expr {$height - 0.4}] [expr {$tbus7 + 0.2}] $height

gds write $out/ruftia_array.gds
quit -noprompt
