# Magic's IHP extraction has no isolbox, so the follower's isolated well is added to the
# netlist here, with its terminals taken from the drawn wells and its size from the deep n-well.

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]

drc off
gds read $out/ruftia_core.gds
load ruftia_core
select top cell
flatten ruftia_core_flat
load ruftia_core_flat
select top cell
extract do local
extract path $out
extract all
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
# ext2spice does not follow the extract path, so it is given the folder of the .ext files
file delete -force $out/ruftia_core_magic.spice
ext2spice -p $out -o $out/ruftia_core_magic.spice
if {![file exists $out/ruftia_core_magic.spice]} {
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
select clear
select area dnwell
set well [select bbox]
set length [expr {[lindex $well 2] - [lindex $well 0]}]
set width [expr {[lindex $well 3] - [lindex $well 1]}]
set inside [expr {[lindex $well 0] + 3.0}]
set isolated [node psd $inside [expr {([lindex $well 1] + [lindex $well 3]) / 2.0}]]
set buried [node dnwell [expr {[lindex $well 0] + 0.1}] [lindex $well 1]]
set substrate [node m1 0.2 0.6]

set file [open $out/ruftia_core_magic.spice]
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
set kept {}
foreach line $lines {
    if {[string index $line 0] eq "C" && ([lsearch -exact $reached [lindex $line 1]] < 0 || [lsearch -exact $reached [lindex $line 2]] < 0)} {
        continue
    }
    if {$line eq ".ends"} {
        lappend kept "XDW $isolated $buried $substrate isolbox l=${length}u w=${width}u"
    }
    lappend kept [string map {ruftia_core_flat ruftia_core} $line]
}
set file [open $out/ruftia_core.spice w]
puts $file [join $kept "\n"]
close $file
quit -noprompt
