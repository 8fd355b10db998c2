#!/usr/bin/env tclsh
# Outline table: the bounding box of every variant's GDS, in the order of the
# variant table, for placement and for the committed copy prims/outlines.txt.
#
# usage: tclsh prims/write_outlines.tcl GDSDIR OUTFILE

set here [file dirname [file normalize [info script]]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

if {$argc != 2} {
    puts stderr "usage: tclsh prims/write_outlines.tcl GDSDIR OUTFILE"
    exit 2
}
lassign $argv gds_dir out

# A table left from an earlier build would pass for this one.
file delete -force $out

source [file join $here draw.tcl]
if {[catch {prims::variants} variants]} {
    fail "variant table: $variants"
}
if {![llength $variants]} {
    fail "no cell in the variant table"
}
set cells {}
set files {}
foreach entry $variants {
    set cell [lindex $entry 0]
    lappend cells $cell
    lappend files [file join $gds_dir $cell.gds]
}

if {[catch {exec $python [file join $here outline.py] {*}$files 2>@1} measured]} {
    regsub {\n?child process exited abnormally$} $measured {} measured
    regsub -all -line {^error: } $measured {} measured
    fail $measured
}

# every line must name its own cell, in order, with four numbers
set lines [split $measured \n]
if {[llength $lines] != [llength $cells]} {
    fail "[llength $lines] outlines for [llength $cells] cells"
}
set rows {}
foreach cell $cells line $lines {
    if {![regexp {^(\S+)((?: -?[0-9]+\.[0-9]{3}){4})$} $line -> name box] || $name ne $cell} {
        fail "outline of $cell not understood: '$line'"
    }
    lappend rows [format "%-29s %s" $cell [join [lmap value $box {format %9.3f $value}]]]
}

set file [open $out w]
puts $file "# Written by tclsh prims/write_outlines.tcl (make outlines) from the built GDS."
puts $file "# Bounding box of each cell over every layer, in um: cell, x0, y0, x1, y1."
puts $file [join $rows \n]
close $file
