# Magic's IHP extraction has no isolbox, so each isolated p-well is added to the netlist here,
# with its terminals taken at the points that finish_gds.py wrote and its size from the deep n-well.

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
set cell $env(CELL)

drc off
gds read $out/$cell.gds
load $cell
select top cell
flatten ${cell}_flat
load ${cell}_flat
select top cell
extract do local
extract path $out
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
# ext2spice does not follow the extract path, so it is given the folder of the .ext files
file delete -force $out/${cell}_magic.spice
ext2spice -p $out -o $out/${cell}_magic.spice
if {![file exists $out/${cell}_magic.spice]} {
    puts stderr "ext2spice wrote no netlist"
    exit 1
}

# node of the layer drawn at x y, in um
proc node {layer x y} {
    box values ${x}um ${y}um [expr {$x + 0.02}]um [expr {$y + 0.02}]um
    select clear
    select area $layer
    set found [getnode]
    if {$found eq ""} {error "no $layer at $x $y"}
    return $found
}

units microns
select top cell
set wells {}
set file [open $out/$cell.wells]
foreach line [split [read $file] "\n"] {
    switch [lindex $line 0] {
        well {
            lassign $line - tapx tapy left bottom length width
            lappend wells [list [node psd,psc $tapx $tapy] [node dnwell [expr {$left + 0.1}] [expr {$bottom + 0.1}]] $length $width]
        }
        substrate {
            set substrate [node [lindex $line 1] [lindex $line 2] [lindex $line 3]]
        }
    }
}
close $file

set file [open $out/${cell}_magic.spice]
set lines [split [read $file] "\n"]
close $file

# nets that a device or a port reaches
set reached {}
foreach line $lines {
    if {[regexp {^\.subckt \S+ (.*)$} $line -> ports]} {lappend reached {*}$ports}
    if {[string index $line 0] eq "X"} {
        foreach word [lrange $line 1 end-1] {
            if {[string first = $word] < 0} {lappend reached $word}
        }
    }
}

# Magic puts each rppd body on a net of its own that only capacitors reach. The kit's rppd model
# already holds the body capacitance, so those capacitors are dropped, which also keeps ngspice's
# operating point from a floating node.
# Magic gives the topmetal1 square over each cap_cmim a fringe of 65.859 aF/um onto the metal5 margin
# of its own bottom plate, while the kit's model already holds that plate's whole edge in its
# perimeter term, so this fringe is taken off the capacitor between the two plates. Where Magic's
# figure is smaller than what is taken off, it counted that part only in part and is kept.
# Magic also counts that square as area capacitance to the substrate, 5.649 aF/um2, though both
# plates lie between it and the substrate, so that is taken off the top plate's capacitor to vssa.
set fringe [dict create]
foreach line $lines {
    if {[string index $line 0] eq "X" && [lsearch -exact $line cap_cmim] >= 0} {
        regexp {l=([0-9.]+)u} $line -> length
        regexp {w=([0-9.]+)u} $line -> width
        set pair [lsort [lrange $line 1 2]]
        set value [expr {65.859e-3 * 2 * ($length + $width - 0.28)}]
        dict set fringe $pair [expr {[dict exists $fringe $pair] ? [dict get $fringe $pair] + $value : $value}]
        set pair [lsort [list [lindex $line 1] $substrate]]
        if {[lindex $pair 0] ne [lindex $pair 1]} {
            set value [expr {5.649e-3 * ($length - 0.14) * ($width - 0.14)}]
            dict set fringe $pair [expr {[dict exists $fringe $pair] ? [dict get $fringe $pair] + $value : $value}]
        }
    }
}

set kept {}
foreach line $lines {
    if {[string index $line 0] eq "C" && ([lsearch -exact $reached [lindex $line 1]] < 0 || [lsearch -exact $reached [lindex $line 2]] < 0)} {
        continue
    }
    set pair [lsort [lrange $line 1 2]]
    if {[string index $line 0] eq "C" && [dict exists $fringe $pair] && [regexp {^([0-9.eE+-]+)f$} [lindex $line 3] -> value]
            && $value >= 0.95 * [dict get $fringe $pair]} {
        set line [lreplace $line 3 3 [format %.5gf [expr {max(0.0, $value - [dict get $fringe $pair])}]]]
        dict unset fringe $pair
    }
    if {$line eq ".ends"} {
        set index 0
        foreach well $wells {
            lassign $well isolated buried length width
            lappend kept "XDW$index $isolated $buried $substrate isolbox l=${length}u w=${width}u"
            incr index
        }
    }
    lappend kept [string map [list ${cell}_flat $cell] $line]
}
set file [open $out/$cell.spice w]
puts $file [join $kept "\n"]
close $file
quit -noprompt
