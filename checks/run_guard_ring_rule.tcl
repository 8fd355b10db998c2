# Run the guard-ring rule check on every cell of the variant table, from its
# GDS and schematic in the build folder given (default build).

set here [file dirname [file normalize [info script]]]
set build [expr {$argc > 0 ? [lindex $argv 0] : "build"}]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

if {[catch {
    source [file join $here .. prims draw.tcl]
    source [file join $here tally.tcl]
    prims::variants
} variants]} {
    puts "FAIL guard_ring_rule: $variants"
    exit 1
}

set passed 0
set failed 0
foreach entry $variants {
    set cell [lindex $entry 0]
    set status [catch {
        exec $python [file join $here guard_ring_rule.py] \
            [file join $build gds $cell.gds] \
            --schematic [file join $build spice $cell.spice] 2>@1
    } output]
    regsub {\n?child process exited abnormally$} $output {} output
    puts $output

    # a pass needs status 0 and a PASS line that names the cell of the table
    set last [lindex [split $output \n] end]
    if {$status == 0 && [string match "PASS guard_ring_rule $cell:*" $last]} {
        incr passed
    } else {
        incr failed
    }
}
tally_exit guard_ring_rule $passed $failed "no cell in the variant table"
