# the eight-channel array with its routed controller above the bias generator; the 40 control lines
# run as straight metal4 tracks along the array's top edge, one track a line, with metal3 risers

source [file join [file dirname [info script]] draw.tcl]

set flow [expr {[info exists env(FLOW_RESULTS)] ? $env(FLOW_RESULTS) : "build/flow/orfs/results/ihp-sg13g2/ruftia_ctrl/base"}]

# the array and the routed controller, kept verbatim
gds readonly true
gds read $out/ruftia_array.gds
gds read $flow/6_final.gds
gds readonly false

# a label's box in a block, in um
units microns
proc where {cell name} {
    load $cell
    box values 0 0 0 0
    findlabel $name
    return [box values]
}

foreach name {in0 in1 in2 in3 in4 in5 in6 in7 out0 out1 out2 out3 out4 out5 out6 out7 tbus iref vddd vdda vssa} {
    set array_pin($name) [where ruftia_array $name]
}
set controls {}
for {set k 0} {$k < 8} {incr k} {
    foreach line {pd oe te inj step} {
        lappend controls $line $k
        set array_pin($line$k) [where ruftia_array $line$k]
        set ctrl_pin($line$k) [where ruftia_ctrl "$line\[$k\]"]
    }
}
foreach name {clk rst_n sdi sen sdo} {
    set ctrl_pin($name) [where ruftia_ctrl $name]
}
load ruftia_ctrl
select top cell
lassign [box values] - - ctrl_width ctrl_height

set top ruftia8
cellname create $top
load $top
snap internal

# the array's top edge, the tracks above it, and the controller above the tracks and above the
# array's vdda strap, left of the first channel and of the vddd riser
set edge [lindex $array_pin(pd0) 3]
set first_track [expr {$edge + 2.0}]
set pitch 1.0
set last_track [expr {$first_track + 39 * $pitch}]
lassign $array_pin(vddd) vddd_x1 - vddd_x2 -
set vddd_x [expr {($vddd_x1 + $vddd_x2) / 2.0}]
set cx [grid [expr {$vddd_x - 10.0 - $ctrl_width}]]
set cy [grid [expr {$last_track + 10.0}]]

place ruftia_array xarray 0 0
place ruftia_ctrl xctrl $cx $cy

# control lines: metal3 up from the array, metal3 down from the controller through a metal2 stub
# below its edge, and a metal4 track between them
set track $first_track
foreach {line k} $controls {
    lassign $array_pin($line$k) x1 - x2 -
    set xa [expr {($x1 + $x2) / 2.0}]
    lassign $ctrl_pin($line$k) x1 - x2 -
    set xc [expr {$cx + ($x1 + $x2) / 2.0}]

    rect m3 [expr {$xa - 0.2}] $edge [expr {$xa + 0.2}] $track
    stack $xa $track 3 4

    rect m2 [expr {$xc - 0.1}] [expr {$cy - 1.4}] [expr {$xc + 0.1}] [expr {$cy + 0.72}]
    stack $xc [expr {$cy - 1.4}] 2 3
    rect m3 [expr {$xc - 0.2}] $track [expr {$xc + 0.2}] [expr {$cy - 1.4}]
    stack $xc $track 3 4

    rect m4 [expr {min($xa, $xc) - 0.2}] [expr {$track - 0.2}] [expr {max($xa, $xc) + 0.2}] [expr {$track + 0.2}]
    set track [expr {$track + $pitch}]
}

# vddd from the array's riser up past the tracks and into the controller's outer ring (vdd) at its
# lower right corner, on metal5 and one topvia
set ring_x [expr {$cx + $ctrl_width - 3.67}]
set ring_y [expr {$cy + 4.9}]
set turn [expr {$cy - 5.0}]
stack $vddd_x [expr {$edge - 0.2}] 4 5
rect m5 [expr {$vddd_x - 0.5}] [expr {$edge - 0.4}] [expr {$vddd_x + 0.5}] [expr {$turn + 0.5}]
rect m5 [expr {$ring_x - 0.5}] [expr {$turn - 0.5}] [expr {$vddd_x + 0.5}] [expr {$turn + 0.5}]
rect m5 [expr {$ring_x - 0.5}] [expr {$turn - 0.5}] [expr {$ring_x + 0.5}] $ring_y
topvia $ring_x $ring_y
pin vddd m5 [expr {$vddd_x - 0.5}] [expr {$turn - 0.5}] [expr {$vddd_x + 0.5}] [expr {$turn + 0.5}]

# vssd on the controller's inner ring (vss), in topmetal2 over its lower side
pin vssd m7 [expr {$cx + $ctrl_width / 2.0 - 2.0}] [expr {$cy + 9.4}] [expr {$cx + $ctrl_width / 2.0 + 2.0}] [expr {$cy + 14.4}]

# the tester's ports on the controller's own pins
foreach name {clk rst_n sdi sen sdo} {
    lassign $ctrl_pin($name) x1 y1 x2 y2
    pin $name m2 [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]
}

# out and tbus up through the tracks to the tile's top edge
set ports_y [expr {$last_track + 3.0}]
foreach name {out0 out1 out2 out3 out4 out5 out6 out7 tbus} {
    lassign $array_pin($name) x1 - x2 -
    rect m3 $x1 $edge $x2 $ports_y
    pin $name m3 $x1 [expr {$ports_y - 0.4}] $x2 $ports_y
}

# the array's other ports where the array has them
foreach {name layer} {in0 m2 in1 m2 in2 m2 in3 m2 in4 m2 in5 m2 in6 m2 in7 m2 iref m2 vdda m7 vssa m7} {
    pin $name $layer {*}$array_pin($name)
}

gds write $out/ruftia8.gds
quit -noprompt
