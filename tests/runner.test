package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases runner]

proc run_all {pending} {
    set status [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] \
        $::cases [file join $::cases $pending]} output]
    return [list $status [lsearch -inline [split $output \n] "tests: *"]]
}

test runner-listed "a listed miss does not fail the run" \
    -body {run_all pending_listed} -result {0 {tests: 1 passed, 0 failed}}
test runner-unlisted "an unlisted failure fails the run" \
    -body {run_all pending_none} -result {1 {tests: 1 passed, 1 failed}}
test runner-stale "a miss row whose test passes fails the run" \
    -body {run_all pending_stale} -result {1 {tests: 1 passed, 1 failed}}
test runner-no-pending "a missing pending list fails the run" \
    -body {lindex [run_all nokit_pending] 0} -result 1

cleanupTests
