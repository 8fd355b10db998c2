package require tcltest
namespace import ::tcltest::*

# The summary of a check run: its exit status and last line

set root [file dirname [file dirname [file normalize [info script]]]]

# Run tally_exit in its own tclsh; returns {exit-status output-lines}
proc run_tally {passed failed} {
    set script "source [file join $::root checks tally.tcl]; tally_exit demo $passed $failed {nothing judged}"
    set status [catch {exec [info nameofexecutable] << $script} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [split $output \n]]
}

proc tally {passed failed} {
    lassign [run_tally $passed $failed] status lines
    return [list $status [lindex $lines end]]
}

test tally-pass "every cell passed" -body {tally 3 0} -result {0 {demo: 3 passed, 0 failed}}
test tally-one-failed "one failure fails the run" -body {tally 3 1} -result {1 {demo: 3 passed, 1 failed}}
test tally-all-failed "no pass at all" -body {tally 0 2} -result {1 {demo: 0 passed, 2 failed}}
test tally-empty "a run that judged nothing fails and says why" -body {
    run_tally 0 0
} -result {1 {{FAIL demo: nothing judged} {demo: 0 passed, 1 failed}}}

cleanupTests
