source [file join [file dirname [info script]] draw.tcl]

set top ruftia_bias
cellname create $top
load $top
snap internal

# total width, length and fingers of each transistor, as in the schematic; everything below follows them
set size {
    MR   {w 15 l 1 nf 3}
    MNS  {w 5 l 1 nf 1}
    MNP  {w 180 l 1 nf 36}
    MSTK {w 5 l 1 nf 1}
    MPS  {w 3 l 2 nf 1}
    MPK  {w 23.2 l 2 nf 8}
    MSR  {w 4 l 1 nf 1}
    MSWR {w 2 l 0.45 nf 1}
    MSP  {w 30 l 0.4 nf 2}
    M4P  {w 60 l 0.6 nf 4}
    M3P  {w 40 l 0.4 nf 4}
    MSTS {w 1.45 l 0.6 nf 1}
    MSTP {w 10 l 1 nf 1}
}

set width 372
set plates 62.5
set pitch 74.2

set base {guard 0 doports 0 viasrc 0 viadrn 0 viagate 0}

proc count {name} {
    global size
    return [dict get $size $name nf]
}

proc finger {name} {
    global size
    return [expr {double([dict get $size $name w]) / [dict get $size $name nf]}]
}

# active half width of a whole device
proc half {name} {
    global size
    dict with size $name {}
    return [expr {$nf * ($l + 0.38) / 2.0 + 0.15}]
}

# one finger with its active top edge at top; a dummy has its gate contact below
proc unit {name type x top w l {contact top}} {
    global base
    if {$contact eq "top"} {
        set y [expr {$top - $w / 2.0 + 0.095}]
        set flags {topc 1 botc 0}
    } else {
        set y [expr {$top - $w / 2.0 - 0.095}]
        set flags {topc 0 botc 1}
    }
    set dev [device $name $type $x $y [dict merge $base $flags [dict create w $w l $l nf 1]]]
    return [dict merge $dev [dict create top $top bottom [expr {$top - $w}]]]
}

# a whole device centred on x y, gate contacts on top
proc fet {name type x y} {
    global base size
    dict with size $name {}
    return [device $name $type $x $y [dict merge $base [dict create topc 1 botc 0 w [expr {double($w) / $nf}] l $l nf $nf]]]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc column {layer x y1 y2 {half 0.15}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc track {layer y x1 x2 {half 0.2}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

# metal2 from a strip to a metal3 track
proc drop {x from y} {
    via1 $x $from
    column m2 $x $from $y
    stack $x $y 2 3
}

# units spread evenly along a row, so that every device has its centroid in the middle;
# on a tie the device listed first goes first
proc spread {counts} {
    set keyed {}
    foreach {name count} $counts {
        for {set k 0} {$k < $count} {incr k} {
            lappend keyed [list [expr {($k + 0.5) / $count}] $name]
        }
    }
    return [lmap item [lsort -real -index 0 $keyed] {lindex $item 1}]
}

# a row of one-finger units and a dummy at each end, returned as name and device pairs;
# every unit has an active area of its own, since the devices have their own sources,
# and 0.3 um between active areas lets the thick oxide merge (TGO.e)
proc row {type left top order dummy} {
    global size
    set first [lindex $order 0]
    set l [dict get $size $first l]
    set step [expr {$l + 0.98}]
    set placed {}
    set index 0
    foreach name [list DUMMY {*}$order DUMMY] {
        set x [expr {$left + ($index + 0.5) * $step}]
        if {$name eq "DUMMY"} {
            set w [expr {double([dict get $size $first w]) / [count $first]}]
            set dev [unit $dummy[expr {$index ? 2 : 1}] $type $x $top $w $l bottom]
        } else {
            dict with size $name {}
            set dev [unit $name$index $type $x $top [expr {double($w) / $nf}] $l]
        }
        lappend placed $name $dev
        incr index
    }
    return [list $placed [expr {$left + $index * $step}]]
}

# both strips of a dummy and its gate contact on one metal1 plate, down or up to a rail
proc tieoff {dev rail} {
    set left [expr {[strip $dev 0] - 0.13}]
    set right [expr {[strip $dev 1] + 0.13}]
    set low [dict get $dev bottom]
    rect m1 $left [expr {$low - 0.595}] $right [expr {$low + 0.4}]
    rect m1 $left [expr {min($low, $rail)}] [expr {$left + 0.26}] [expr {max($low, $rail)}]
    rect m1 [expr {$right - 0.26}] [expr {min($low, $rail)}] $right [expr {max($low, $rail)}]
    # a plate less than 0.22 um above the 0.6 um vdda rail of the p-MOS row runs into it (M1.e)
    if {$low > $rail && $low - 0.595 - ($rail + 0.3) < 0.22} {
        rect m1 $left $rail $right $low
    }
}

# rppd bar centred on x y, with the heights of its contacts
proc bar {name x y w l} {
    device $name rppd $x $y [dict create w $w l $l guard 0 bar 0 vias 0 doports 0]
    set end [expr {$l / 2.0 + 0.28}]
    return [dict create x $x w $w top [expr {$y + $end}] bottom [expr {$y - $end}]]
}

# bars in series, joined alternately at the top and the bottom; returns the first and the last
proc serpentine {name x y w l count step} {
    set bars {}
    for {set k 0} {$k < $count} {incr k} {
        lappend bars [bar $name[expr {$k + 1}] [expr {$x + $k * $step}] $y $w [expr {double($l) / $count}]]
    }
    set half [expr {$w / 2.0 - 0.02}]
    for {set k 1} {$k < $count} {incr k} {
        set a [lindex $bars [expr {$k - 1}]]
        set yc [dict get $a [expr {$k % 2 ? "top" : "bottom"}]]
        rect m1 [expr {[dict get $a x] - $half}] [expr {$yc - 0.15}] [expr {[dict get [lindex $bars $k] x] + $half}] [expr {$yc + 0.15}]
    }
    return [list [lindex $bars 0] [lindex $bars end]]
}

# metal2 from a resistor contact to a metal3 track
proc tap {x y track} {
    stack $x $y 1 2
    column m2 $x $y $track 0.2
    stack $x $track 2 3
}

# vssa rail with substrate ties
rect m1 0 0 $width 1.2
rect m2 0 0 $width 1.2
box values 0.6um 0.45um [expr {$width - 0.6}]um 0.75um
sg13g2::subconn_draw
pin vssa m2 [expr {$width - 0.4}] 0 $width 1.2


# nmos mirror row: sources down to tracks for their own degeneration, drains up
set ntop 12.0
set tracks {sr 2.0 sns 3.0 snp 4.0 sstk 5.0 ready 13.5 vbpc0 14.5 vbs0 15.5}
set nets {MR {iref sr} MNS {vbs0 sns} MNP {vbpc0 snp} MSTK {ready sstk}}
set order [spread [list MNS [count MNS] MR [count MR] MSTK [count MSTK] MNP [count MNP]]]
lassign [row sg13_hv_nmos 0.9 $ntop $order DN] nrow nright
set reach [dict create]
foreach {name dev} $nrow {
    set source [strip $dev 0]
    set drain [strip $dev 1]
    if {$name eq "DUMMY"} {
        tieoff $dev 1.0
        continue
    }
    lassign [dict get $nets $name] dnet snet
    drop $source [expr {[dict get $dev bottom] + 0.3}] [dict get $tracks $snet]
    dict lappend reach $snet $source
    if {$dnet eq "iref"} {
        rect m1 [expr {$drain - 0.13}] [expr {$ntop - 0.5}] [expr {$drain + 0.13}] [expr {$ntop + 0.3}]
    } else {
        drop $drain [expr {$ntop - 0.3}] [dict get $tracks $dnet]
        dict lappend reach $dnet $drain
    }
}

# iref: the gate strap passes over both dummies, from the left edge to the cn tab
set irefy [expr {$ntop + 0.355}]
set irefend [expr {$nright + 0.66}]
rect m1 0 [expr {$ntop + 0.115}] $irefend [expr {$ntop + 0.595}]
rect m2 0 [expr {$irefy - 0.3}] 1.2 [expr {$irefy + 0.3}]
via1 0.8 $irefy
pin iref m2 0 [expr {$irefy - 0.3}] 0.4 [expr {$irefy + 0.3}]


# pmos mirror row, sources down to the vdda rail, drains up to the vbn0 track
set ptop 22.0
set prail 18.0
set vbn0 25.5
set porder [spread [list MPS [count MPS] MPK [count MPK]]]
lassign [row sg13_hv_pmos 26.0 $ptop $porder DP] prow pend
foreach {name dev} $prow {
    set source [strip $dev 0]
    set drain [strip $dev 1]
    if {$name eq "DUMMY"} {
        tieoff $dev $prail
        continue
    }
    rect m1 [expr {$source - 0.13}] $prail [expr {$source + 0.13}] [expr {[dict get $dev bottom] + 0.5}]
    if {$name eq "MPS"} {
        rect m1 [expr {$drain - 0.13}] [expr {$ptop - 0.5}] [expr {$drain + 0.13}] [expr {$ptop + 0.3}]
    } else {
        via1 $drain [expr {$ptop - 0.3}]
        column m2 $drain [expr {$ptop - 0.3}] $vbn0
        stack $drain $vbn0 2 3
        dict lappend reach vbn0 $drain
    }
}
set pleft [dict get [lindex $prow 1] x]
set pright [dict get [lindex $prow end] x]
set plast [lindex $prow end-2]
rect m1 [expr {$pleft - 0.3}] [expr {$ptop + 0.115}] [expr {[dict get $plast x] + [dict get $plast l] / 2.0}] [expr {$ptop + 0.595}]

# vbs0 is the top drain track, so the strap reaches it on metal3 without a crossing
set pstrapy [expr {$ptop + 0.355}]
stack $pleft $pstrapy 1 3
column m3 $pleft [dict get $tracks vbs0] $pstrapy 0.2
dict lappend reach vbs0 $pleft

# n-well tie under the rail, the rail on to the cluster's ring
set link [expr {$pend + 4.2}]
rect nwell [expr {$pleft - 1.5}] 17.3 [expr {$pright + 1.5}] [expr {$ptop + 0.8}]
box values [expr {$pleft - 0.8}]um 17.85um [expr {$pright + 0.8}]um 18.15um
paint nsc
box grow c 0.07um
paint nsd
rect m1 [expr {$pleft - 1.5}] [expr {$prail - 0.3}] [expr {$link + 0.3}] [expr {$prail + 0.3}]


# rx beyond the nmos row, vbp0 on top
set rxx [expr {$nright + 3.36}]
set rx [bar RX $rxx 31.6 4 56.9] ;# 3.7 kohm
tap $rxx [dict get $rx bottom] [dict get $tracks vbpc0]
dict lappend reach vbpc0 $rxx

# cn beyond rx, its top plate tabbed back to the end of the iref strap
set cnx [expr {$rxx + 32.5}]
device CN cap_cmim $cnx 31.0 {w 57.7 l 57.7 doports 0} ;# 5 pf
stack $irefend $irefy 1 5
topvia $irefend $irefy
rect m6 [expr {$irefend - 1.0}] [expr {$irefy - 0.85}] [expr {$cnx - 28.0}] [expr {$irefy + 0.85}]
rect m5 [expr {$cnx - 27.5}] 0.6 [expr {$cnx + 27.5}] 1.6
foreach dx {-26.5 0 26.5} {
    stack [expr {$cnx + $dx}] 1.0 1 5
}

# degeneration bars of the mirror, all 57.7 um long, their far ends on a vssa strap
set field [expr {$cnx + 32.5}]
set fieldy 31.6
lassign [serpentine RNS $field $fieldy 1 173.1 3 2.0] rns rnslast
set rr [bar RR [expr {$field + 6}] $fieldy 1 57.7]
lassign [serpentine RSTK [expr {$field + 8}] $fieldy 1 173.1 3 2.0] rstk rstklast
set rnp [bar RNP [expr {$field + 19.14}] $fieldy 11.28 57.7]
foreach {res net} [list $rns sns $rr sr $rstk sstk $rnp snp] {
    tap [dict get $res x] [dict get $res bottom] [dict get $tracks $net]
    dict lappend reach $net [dict get $res x]
}
foreach res [list $rnslast $rr $rstklast $rnp] {
    set half [expr {[dict get $res w] / 2.0 - 0.02}]
    rect m1 [expr {[dict get $res x] - $half}] [expr {[dict get $res top] - 0.15}] [expr {[dict get $res x] + $half}] 61.9
}
set fieldend [expr {$field + 26.5}]
rect m1 [expr {$field - 1.5}] 61.3 [expr {$fieldend + 0.5}] 61.9
via1 $fieldend 61.6
via1 $fieldend 0.6
column m2 $fieldend 0.6 61.6 0.3

# follower sink replica: the diode msr on the power-down switch mswr
set swx [expr {$field + 31.5}]
set msrx [expr {$swx + [half MSWR] + 0.3 + [half MSR]}]
set mswr [fet MSWR sg13_hv_nmos $swx [expr {$ntop - [finger MSWR] / 2.0 + 0.095}]] ;# ms switch at 1/20
set msr [fet MSR sg13_hv_nmos $msrx [expr {$ntop - [finger MSR] / 2.0 + 0.095}]] ;# ms at 1/20
foreach k [every 0 [count MSWR]] {
    rect m1 [expr {[strip $mswr $k] - 0.13}] 1.0 [expr {[strip $mswr $k] + 0.13}] [expr {$ntop - [finger MSWR] + 0.5}]
}
set vskr [expr {$ntop - 1.0}]
strap $mswr [every 1 [count MSWR]] $vskr [expr {[strip $mswr 1] - 0.2}] [expr {[strip $msr 0] + 0.2}]
strap $msr [every 0 [count MSR]] $vskr [expr {[strip $msr 0] - 0.2}]
foreach k [every 1 [count MSR]] {
    rect m1 [expr {[strip $msr $k] - 0.13}] [expr {$ntop - 0.5}] [expr {[strip $msr $k] + 0.13}] [expr {$ntop + 0.3}]
}
set gy [expr {$ntop + 0.355}]
set contact [expr {[dict get $size MSR l] / 2.0 - 0.02}]
set right [expr {[gate $msr [expr {[count MSR] - 1}]] + $contact}]
if {[count MSR] % 2} {
    set right [expr {[strip $msr [count MSR]] + 0.13}]
}
rect m1 [expr {[gate $msr 0] - $contact}] [expr {$ntop + 0.115}] $right [expr {$ntop + 0.595}]
stack $msrx $gy 1 2
column m2 $msrx $gy $vbn0
stack $msrx $vbn0 2 3
dict lappend reach vbn0 $msrx
gates $mswr
stack $swx $gy 1 2
column m2 $swx $gy 60.0
stack $swx 60.0 2 5
rect m5 [expr {$swx - 0.6}] 59.6 [expr {$swx + 0.6}] [expr {$plates + 0.2}]

# vb_n resistor, vbn0 into its first bar
set rnkx [expr {$field + 38}]
lassign [serpentine RNK $rnkx 30 1 153.81 3 2.0] rnk rnklast ;# 40 kohm
tap $rnkx [dict get $rnk bottom] $vbn0
dict lappend reach vbn0 $rnkx

# line filters at the right edge, top plates tabbed up to pads on the metal4 lines
set cpcx 301.95
set cnkx 348.55
set linen 50.5
set linepc 53.5
set linep 57.5
device CPC cap_cmim $cpcx 24.45 {w 44.7 l 44.7 doports 0} ;# 3 pf to vdda
device CNK cap_cmim $cnkx 24.45 {w 44.7 l 44.7 doports 0} ;# 3 pf to vssa
rect m5 [expr {$cpcx - 21}] 47.0 [expr {$cpcx - 12}] [expr {$plates + 0.2}]
rect m5 [expr {$cnkx - 18.5}] 0.6 [expr {$cnkx + 21.5}] 2.0
foreach dx {-16.5 0 17.5} {
    stack [expr {$cnkx + $dx}] 1.0 1 5
}
foreach {x y} [list [expr {$cpcx + 16}] $linepc [expr {$cnkx + 15.5}] $linen] {
    rect m6 [expr {$x - 1.0}] 45.0 [expr {$x + 1.0}] [expr {$y + 0.8}]
    topvia $x $y
    stack $x $y 4 5
}

# vb_pc resistor beside cpc, vbpc0 from below
set rpcx [expr {$cpcx - 25.95}]
if {$rnkx + 8 > $rpcx} {
    error "the devices of the lower band run into the line filters"
}
set rpc [bar RPC $rpcx 40 1 7.7] ;# 2 kohm
tap $rpcx [dict get $rpc bottom] [dict get $tracks vbpc0]
dict lappend reach vbpc0 $rpcx

# vb_n and vb_pc lines to the right edge
stack [expr {$rnkx + 4}] [dict get $rnklast top] 1 4
column m4 [expr {$rnkx + 4}] [dict get $rnklast top] $linen 0.3
track m4 $linen [expr {$rnkx + 4}] [expr {$width - 0.3}] 0.3
stack $rpcx [dict get $rpc top] 1 3
column m3 $rpcx [dict get $rpc top] $linepc 0.2
stack $rpcx $linepc 3 4
track m4 $linepc $rpcx [expr {$width - 0.3}] 0.3
pin vb_n m4 [expr {$width - 0.4}] [expr {$linen - 0.3}] $width [expr {$linen + 0.3}]
pin vb_pc m4 [expr {$width - 0.4}] [expr {$linepc - 0.3}] $width [expr {$linepc + 0.3}]


# low-voltage cascode replica and start-up path in one n-well, right-aligned to rp
set yc 43.5
foreach {name least} {MSP 9 M4P 9 M3P 7 MSTP 5} {
    if {[finger $name] < $least || [finger $name] > 16} {
        error "$name: [finger $name] um fingers miss the straps of the cluster"
    }
}
set rpx [expr {$rxx - 5}]
set ringright [expr {$rpx - 3.6}]
set stsx [expr {$ringright - 5.4}]
set stpx [expr {$stsx - [half MSTS] - 3.52 - [half MSTP]}]
set m3x [expr {$stpx - [half MSTP] - 5.45 - [half M3P]}]
set m4x [expr {$m3x - [half M3P] - 2.68 - [half M4P]}]
set spx [expr {$m4x - [half M4P] - 3.46 - [half MSP]}]
set ringleft [expr {$spx - 4}]
if {$link < $ringleft + 0.5 || $link > $ringright - 0.5} {
    error "the pmos rail misses the cluster's ring"
}
box values ${ringleft}um 30um ${ringright}um 58um
sg13g2::nwell_draw
set msp [fet MSP sg13_hv_pmos $spx $yc] ;# m4 switch at 1/10
set m4p [fet M4P sg13_hv_pmos $m4x $yc] ;# m4 at 1/10
set m3p [fet M3P sg13_hv_pmos $m3x $yc] ;# m3 at 1/10
set mstp [fet MSTP sg13_hv_pmos $stpx $yc]
set msts [fet MSTS sg13_hv_pmos $stsx $yc]

# vdda, swp, v3p and vbp0 straps along the stack
strap $msp [every 0 [count MSP]] [expr {$yc + 4}] [expr {$ringleft - 0.1}]
via1 [expr {$ringleft + 0.2}] [expr {$yc + 4}]
rect m1 [expr {$ringleft - 0.1}] [expr {$yc + 3.7}] [expr {$ringleft + 0.5}] [expr {$yc + 4.3}]
strap $msp [every 1 [count MSP]] [expr {$yc - 4}] "" [expr {[strip $m4p [count M4P]] + 0.2}]
strap $m4p [every 0 [count M4P]] [expr {$yc - 4}]
strap $m4p [every 1 [count M4P]] [expr {$yc + 2}] "" [expr {[strip $m3p [count M3P]] + 0.2}]
strap $m3p [every 0 [count M3P]] [expr {$yc + 2}]
set vbp0x [expr {$m3x + [half M3P] + 1.79}]
strap $m3p [every 1 [count M3P]] [expr {$yc - 3}] "" [expr {$vbp0x + 0.2}]

# vbp0: m3p drains, m4p gate, rp and rx on one metal2 line under the stack
set vbp0 33.0
track m2 $vbp0 $m4x $rxx 0.3
column m2 $vbp0x $vbp0 [expr {$yc - 3}] 0.2
stack $vbp0x [expr {$yc - 3}] 1 2
set m4gate [gates $m4p]
stack $m4x $m4gate 1 3
column m3 $m4x $vbp0 $m4gate 0.2
stack $m4x $vbp0 2 3
set rp [bar RP $rpx 47.5 4 2.0] ;# 130 ohm link
stack $rpx [dict get $rp bottom] 1 2
column m2 $rpx $vbp0 [dict get $rp bottom]
stack $rxx [dict get $rx top] 1 2
column m2 $rxx $vbp0 [dict get $rx top]

# vssa to the msp gate and the mstp drain, on metal4 from the rail
set vssax [expr {$ringleft - 1}]
set vssaline 53.5
set stpdrain [strip $mstp 0]
stack $vssax 0.6 2 4
column m4 $vssax 0.6 $vssaline 0.3
track m4 $vssaline $vssax $stpdrain 0.3
set spgate [gates $msp]
stack $spx $spgate 1 4
column m4 $spx $spgate $vssaline 0.2
rect m2 [expr {$stpdrain - 0.2}] [expr {$yc - 2.3}] [expr {$stpdrain + 0.2}] [expr {$yc - 1.7}]
via1 $stpdrain [expr {$yc - 2}]
stack $stpdrain [expr {$yc - 2}] 2 4
column m4 $stpdrain [expr {$yc - 2}] $vssaline 0.2

# vbpc0 up to the m3p gate on metal4
set m3gate [gates $m3p]
set vbpc0x [expr {$m3x - [half M3P] - 1.09}]
stack $m3x $m3gate 1 4
stack $vbpc0x [dict get $tracks vbpc0] 3 4
column m4 $vbpc0x [dict get $tracks vbpc0] $m3gate 0.2
track m4 $m3gate $vbpc0x $m3x
dict lappend reach vbpc0 $vbpc0x

# ready: msts drain and mstp gate, on metal4 from its track
set readyx [expr {$stpx + [half MSTP] + 1.66}]
set stpgate [gates $mstp]
stack $stpx $stpgate 1 4
track m4 $stpgate $stpx $readyx
stack $readyx [dict get $tracks ready] 3 4
column m4 $readyx [dict get $tracks ready] $stpgate 0.2
via1 [strip $msts 0] $yc
track m2 $yc $readyx [strip $msts 0] 0.15
stack $readyx $yc 2 4
dict lappend reach ready $readyx

# vb_p: mstp source, msts gate and the top of rp, which rises straight into the plates
set vbpx [expr {$stsx + [half MSTS] + 2.36}]
set stsgate [gates $msts]
strap $mstp [every 1 [count MSTP]] [expr {$yc + 2}] "" [expr {$vbpx + 0.15}]
via1 $stsx $stsgate
rect m2 [expr {$stsx - 0.15}] [expr {$stsgate - 0.15}] [expr {$vbpx + 0.15}] [expr {$yc + 2.3}]
column m2 $vbpx [expr {$yc + 2}] [dict get $rp top]
track m2 [dict get $rp top] $vbpx $rpx
stack $rpx [dict get $rp top] 1 5
topvia $rpx [dict get $rp top]
rect m6 [expr {$rpx - 1.0}] [expr {[dict get $rp top] - 0.8}] [expr {$rpx + 1.5}] [expr {$plates + 1.5}]

# msts source to the ring, the ring to the plates and to the pmos rail
rect m1 [expr {[strip $msts 1] - 0.13}] [expr {$yc - 0.3}] [expr {$ringright + 0.08}] [expr {$yc + 0.3}]
foreach x [list [expr {$spx + 2}] [expr {$m3x + 3}]] {
    stack $x 58 1 5
    rect m5 [expr {$x - 0.5}] 57.8 [expr {$x + 0.5}] [expr {$plates + 0.2}]
}
via1 $link $prail
via1 $link 30
rect m1 [expr {$link - 0.3}] 29.7 [expr {$link + 0.3}] 30.3
column m2 $link $prail 30


# vb_p filter: fifteen plates over the block, all on one topmetal1 sheet
set index 1
for {set rowindex 0} {$rowindex < 3} {incr rowindex} {
    for {set col 0} {$col < 5} {incr col} {
        set x [expr {0.5 + $pitch / 2.0 + $col * $pitch}]
        set y [expr {$plates + $pitch / 2.0 + $rowindex * $pitch}]
        device CP$index cap_cmim $x $y {w 73 l 73 doports 0} ;# 8 pf
        incr index
    }
}
# the plates' own topmetal1 leaves 1.6 um gaps, under the 1.64 um space, so the sheet fills them
rect m6 1.3 [expr {$plates + 0.8}] [expr {$width - 1.3}] [expr {$plates + 3 * $pitch - 0.8}]
pin vdda m5 [expr {$width - 0.5}] [expr {$plates + 1}] $width [expr {$plates + 3 * $pitch - 1}]

# vb_p down from the sheet to its line at the right edge
set padx [expr {$cnkx + 15.5}]
rect m6 [expr {$padx - 1.0}] [expr {$linep - 0.8}] [expr {$padx + 1.0}] [expr {$plates + 1.5}]
topvia $padx $linep
stack $padx $linep 4 5
track m4 $linep $padx [expr {$width - 0.3}] 0.3
pin vb_p m4 [expr {$width - 0.4}] [expr {$linep - 0.3}] $width [expr {$linep + 0.3}]


# metal3 tracks over every drop that reaches them
dict for {net xs} $reach {
    set y [expr {$net eq "vbn0" ? $vbn0 : [dict get $tracks $net]}]
    track m3 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

gds write $out/ruftia_bias.gds
quit -noprompt
