package require tcltest
namespace import ::tcltest::*

# Missed stretch rows of a sign-off report against signoff/pending

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases pending_stretch]

proc check {pending args} {
    set reports [lmap report $args {file join $::cases $report}]
    set status [catch {exec [info nameofexecutable] [file join $::root checks pending_stretch.tcl] \
        [file join $::cases $pending] {*}$reports 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $status [split $output \n]]
}

# exit status and the lines that name a verdict
proc verdict {pending args} {
    lassign [check $pending {*}$args] status lines
    return [list $status {*}[lsearch -all -inline -regexp $lines {^(PASS|FAIL|pending_stretch:)}]]
}

test stretch-listed "a missed row listed with its worst figure" -body {
    verdict pending_listed missed_one.json
} -result {0 {PASS pending_stretch chopper_ota: 1 missed stretch row listed} {pending_stretch: 1 passed, 0 failed}}
test stretch-unlisted "a missed row that the list does not name" -body {
    verdict pending_other missed_one.json
} -result {1 {FAIL pending_stretch chopper_ota: stretch row input_noise_1k missed at 98.2 nV/rtHz at ss, and no pending row chopper_ota:spec:input_noise_1k} {pending_stretch: 0 passed, 1 failed}}
test stretch-figure-moved "the row quotes 98.3 where the run gave 98.2" -body {
    verdict pending_off missed_one.json
} -result {1 {FAIL pending_stretch chopper_ota: pending row chopper_ota:spec:input_noise_1k does not quote '98.2 nV/rtHz at ss'} {pending_stretch: 0 passed, 1 failed}}
test stretch-corner-moved "the row quotes the figure at another corner" -body {
    verdict pending_corner missed_one.json
} -result {1 {FAIL pending_stretch chopper_ota: pending row chopper_ota:spec:input_noise_1k does not quote '98.2 nV/rtHz at ss'} {pending_stretch: 0 passed, 1 failed}}

# two missed rows, each listed alone, then both
test stretch-two-first-listed "the noise row listed, the ratio row not" -body {
    lindex [verdict pending_listed missed_two.json] 1
} -result {FAIL pending_stretch chopper_ota: stretch row gain_ratio missed at 3.20 at sf temp=-40 vdd=1.1, and no pending row chopper_ota:spec:gain_ratio}
test stretch-two-second-listed "the ratio row listed, the noise row not" -body {
    lindex [verdict pending_other missed_two.json] 1
} -result {FAIL pending_stretch chopper_ota: stretch row input_noise_1k missed at 98.2 nV/rtHz at ss, and no pending row chopper_ota:spec:input_noise_1k}
test stretch-two-listed "both rows listed" -body {
    verdict pending_both missed_two.json
} -result {0 {PASS pending_stretch chopper_ota: 2 missed stretch rows listed} {pending_stretch: 1 passed, 0 failed}}

test stretch-none "a report with no missed row, beside one with a listed row" -body {
    verdict pending_listed none.json missed_one.json
} -result {0 {PASS pending_stretch prims: 0 missed stretch rows listed} {PASS pending_stretch chopper_ota: 1 missed stretch row listed} {pending_stretch: 2 passed, 0 failed}}
# signoff notes its own stale reading of the row that this check requires
test stretch-tool-row "a missed row whose tool: row signoff notes as stale" -body {
    verdict pending_listed missed_tool_row.json
} -result {0 {PASS pending_stretch chopper_ota: 1 missed stretch row listed} {pending_stretch: 1 passed, 0 failed}}
test stretch-stale "signoff notes that nothing fails under a row that is no missed stretch row" -body {
    verdict pending_listed stale.json
} -match glob -result {1 {FAIL pending_stretch chopper_ota: pending row chopper_ota:spec:input_noise_1k is stale: nothing fails *} {pending_stretch: 0 passed, 1 failed}}

# inputs the check cannot judge
test stretch-unparsed "a missed-row note whose figure is no number" -body {
    lindex [verdict pending_listed unparsed.json] 1
} -match glob -result {FAIL pending_stretch chopper_ota: unparsed note: stretch row input_noise_1k*}
test stretch-garbled "a report cut short" -body {
    verdict pending_listed garbled.json
} -match glob -result {1 {FAIL pending_stretch */garbled.json: *} {pending_stretch: 0 passed, 1 failed}}
test stretch-no-checks "a report without checks" -body {
    verdict pending_listed no_checks.json
} -match glob -result {1 {FAIL pending_stretch */no_checks.json: */no_checks.json has no 'checks'} {pending_stretch: 0 passed, 1 failed}}
test stretch-no-report "a report that is not there" -body {
    lindex [verdict pending_listed nokit.json] 0
} -result 1
test stretch-no-pending "a pending list that is not there" -body {
    verdict nokit_pending missed_one.json
} -match glob -result {1 {FAIL pending_stretch: couldn't open *}}
test stretch-no-arguments "no report given" -body {
    check pending_listed
} -result {1 {{usage: tclsh checks/pending_stretch.tcl PENDING REPORT.json ...}}}

# the figure a row quotes, against values rounded to three figures by hand
source [file join $root checks pending_stretch.tcl]
test stretch-quoted "three significant figures, no exponent" -body {
    lmap value {98.20737 62.908 3.204 0.0123456 1234.6 -5.746 0} {quoted $value}
} -result {98.2 62.9 3.20 0.0123 1235 -5.75 0}

cleanupTests
