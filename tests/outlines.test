package require tcltest
namespace import ::tcltest::*

# Outline table of the variants' GDS, against hand values and on inputs that
# must stop the writer

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set work [makeDirectory outlines_[pid]]

proc run {args} {
    set status [catch {exec {*}$args 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status $output]
}

# the guard-ring rule cases give layouts of known size
set cases [file join $work cases]
set drawn [run $python [file join $root tests cases ring_rule_cases.py] $cases]

proc outline {name} {
    if {$::drawn ne {0 {}}} {
        return "cases not drawn: $::drawn"
    }
    run $::python [file join $::root prims outline.py] [file join $::cases $name.gds]
}

# An NMOS case: its p+ ring's outer edge lies 0.94 um outside the diffusion
# (0 to 1.0 by 0 to 0.6 um) and the implant 0.125 um past that.
test outline-case "a drawn case against its size by hand" -body {
    outline nmos_closed
} -result {0 {nmos_closed -1.065 -1.065 2.065 1.665}}
test outline-garbled "junk bytes" -body {
    outline garbled
} -match glob -result {1 {error: */garbled.gds is not readable by KLayout: *}}
test outline-truncated "a stream cut short" -body {
    outline truncated
} -match glob -result {1 {error: */truncated.gds is not readable by KLayout: *}}
test outline-two-tops "two top cells" -body {
    outline two_tops
} -match glob -result {1 {error: */two_tops.gds must have exactly one top cell, has second_top, two_tops}}
test outline-missing "a GDS that is not there" -body {
    outline nokit
} -match glob -result {1 {error: no GDS at */nokit.gds}}
test outline-empty "a top cell with nothing drawn" -body {
    set path [file join $work empty.gds]
    exec $python -c "import klayout.db as db; layout = db.Layout(); layout.create_cell('empty'); layout.write('$path')"
    run $python [file join $root prims outline.py] $path
} -match glob -result {1 {error: */empty.gds has nothing drawn in empty}}

# The writer on the built cells, from a copy of build/gds
proc built_copy {name} {
    set gds [file join $::root build gds]
    if {![file exists [file join $gds .done]]} {
        error "no layouts in $gds; run make layout first"
    }
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $gds *.gds] {
        file copy $path $folder
    }
    return $folder
}

proc write_table {folder} {
    set out [file join $folder outlines.txt]
    lassign [run [info nameofexecutable] [file join $::root prims write_outlines.tcl] $folder $out] status output
    return [list $status $output [file exists $out]]
}

proc row {folder cell} {
    set file [open [file join $folder outlines.txt]]
    set text [read $file]
    close $file
    regexp -line -inline "^$cell .*" $text
}

# A ring of 0.34 um around 6 by 4 um, with the implant 0.125 um past a p+
# ring and the n-well 0.18 um past an n+ ring
test outline-rings "the lone rings against their size by hand" -body {
    set folder [built_copy rings]
    lassign [write_table $folder] status output
    list $status [lindex [row $folder guard_ring_p_6x4] 0] [lindex [row $folder guard_ring_n_6x4] 0]
} -result [list 0 [format "%-29s %9.3f %9.3f %9.3f %9.3f" guard_ring_p_6x4 -0.465 -0.465 6.465 4.465] \
                   [format "%-29s %9.3f %9.3f %9.3f %9.3f" guard_ring_n_6x4 -0.520 -0.520 6.520 4.520]]

test outline-cell-missing "a cell of the table without its GDS leaves no table" -body {
    set folder [built_copy missing]
    close [open [file join $folder outlines.txt] w]
    file delete [file join $folder mirror_n_1to4_w2_l2.gds]
    write_table $folder
} -match glob -result {1 {error: no GDS at */mirror_n_1to4_w2_l2.gds} 0}
test outline-cell-garbled "a cell's GDS is junk" -body {
    set folder [built_copy garbled]
    file copy -force [file join $cases garbled.gds] [file join $folder mim_2x2_w5_l5.gds]
    write_table $folder
} -match glob -result {1 {error: */mim_2x2_w5_l5.gds is not readable by KLayout: *} 0}
test outline-cell-renamed "a cell's GDS holds another cell" -body {
    set folder [built_copy renamed]
    file copy -force [file join $folder guard_ring_n_6x4.gds] [file join $folder guard_ring_p_6x4.gds]
    write_table $folder
} -result {1 {error: outline of guard_ring_p_6x4 not understood: 'guard_ring_n_6x4 -0.520 -0.520 6.520 4.520'} 0}

cleanupTests
