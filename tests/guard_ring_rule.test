package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

# Exit status and output of a command, as "exit N" and the lines printed
proc run {args} {
    set code 0
    if {[catch {exec {*}$args 2>@1} output]} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : "error"}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return "exit $code\n$output"
}

# Case layouts are drawn afresh for every run, in a folder named after the
# process so that two runs in the same tree do not clear each other's cases.
set cases [makeDirectory ring_rule_[pid]]
set drawn [run $python [file join $root tests cases ring_rule_cases.py] $cases]

proc rule {name args} {
    if {$::drawn ne "exit 0\n"} {
        return "cases not drawn: $::drawn"
    }
    run $::python [file join $::root checks guard_ring_rule.py] \
        [file join $::cases $name.gds] {*}$args
}

# The gap is sized in 1 nm steps, so it is reported in 2 nm steps, never
# below the drawn gap and less than 0.002 um above it.
proc measured {name drawn} {
    set output [rule $name]
    if {![regexp {^exit 1\n.*: ring gap ([0-9.]+) um\nFAIL .*, widest gap ([0-9.]+) um$} \
              $output -> gap widest]} {
        return $output
    }
    if {$gap != $widest || $gap < $drawn || $gap >= $drawn + 0.002} {
        return "measured $gap um, widest $widest um, for $drawn um drawn"
    }
    return ok
}

# closed rings
test rule-nmos-closed "an NMOS in a closed p+ ring" -body {
    rule nmos_closed
} -result "exit 0\nPASS guard_ring_rule nmos_closed: 1 device, widest gap 0 um"
test rule-pmos-closed "a PMOS in a closed n+ ring in its n-well" -body {
    rule pmos_closed
} -result "exit 0\nPASS guard_ring_rule pmos_closed: 1 device, widest gap 0 um"

# gaps
test rule-gap-grid "a gap of one grid step, 0.005 um" -body {
    measured nmos_gap_grid 0.005
} -result ok
test rule-gap-wide "a gap of 0.5 um" -body {
    measured nmos_gap_wide 0.5
} -result ok
test rule-gap-pmos "a gap of 0.3 um in an n+ ring" -body {
    measured pmos_gap 0.3
} -result ok

# A gap cut across a corner reads the larger of its x and y offsets, which is
# the width that closing it takes with square corners.
test rule-gap-corner "an NMOS whose p+ ring is cut across a corner, 0.2 um both ways" -body {
    measured nmos_corner_gap 0.2
} -result ok

# missing and wrong rings
test rule-no-ring "an NMOS with no ring" -body {
    rule nmos_no_ring
} -result "exit 1\nnmos at 0.5, 0.3 um: no p+ ring
FAIL guard_ring_rule nmos_no_ring: 1 device, 1 failing, widest gap over 5 um"
test rule-ring-elsewhere "the substrate is tied by the ring of another device" -body {
    rule nmos_ring_elsewhere
} -result "exit 1\nnmos at 4.5, 0.3 um: no p+ ring
FAIL guard_ring_rule nmos_ring_elsewhere: 2 devices, 1 failing, widest gap over 5 um"
test rule-nmos-in-n-ring "an NMOS inside an n+ ring" -body {
    rule nmos_in_n_ring
} -result "exit 1\nnmos at 0.5, 0.3 um: no p+ ring
FAIL guard_ring_rule nmos_in_n_ring: 1 device, 1 failing, widest gap over 5 um"
test rule-pmos-in-p-ring "a PMOS inside a p+ ring" -body {
    rule pmos_in_p_ring
} -result "exit 1\npmos at 0.5, 0.3 um: no n+ ring
FAIL guard_ring_rule pmos_in_p_ring: 1 device, 1 failing, widest gap over 5 um"
test rule-nmos-in-n-tap "an NMOS inside an n+ tap ring with no n-well" -body {
    rule nmos_in_n_tap
} -result "exit 1\nnmos at 0.5, 0.3 um: no p+ ring
FAIL guard_ring_rule nmos_in_n_tap: 1 device, 1 failing, widest gap over 5 um"
test rule-pmos-in-p-tap "a PMOS inside a p+ tap ring in its n-well" -body {
    rule pmos_in_p_tap
} -result "exit 1\npmos at 0.5, 0.3 um: no n+ ring
FAIL guard_ring_rule pmos_in_p_tap: 1 device, 1 failing, widest gap over 5 um"
test rule-pmos-ring-outside-well "a PMOS in an n+ tap ring that lies outside the n-well" -body {
    rule pmos_ring_outside_well
} -result "exit 1\npmos at 0.5, 0.3 um: no n+ ring
FAIL guard_ring_rule pmos_ring_outside_well: 1 device, 1 failing, widest gap over 5 um"

# widest gap, with the wider gap on either side
test rule-widest-right "gaps of 0.3 and 0.8 um" -body {
    rule two_gaps_wide_right
} -result "exit 1\nnmos at 0.5, 0.3 um: ring gap 0.3 um
nmos at 5.5, 0.3 um: ring gap 0.8 um
FAIL guard_ring_rule two_gaps_wide_right: 2 devices, 2 failing, widest gap 0.8 um"
test rule-widest-left "gaps of 0.8 and 0.3 um" -body {
    rule two_gaps_wide_left
} -result "exit 1\nnmos at 0.5, 0.3 um: ring gap 0.8 um
nmos at 5.5, 0.3 um: ring gap 0.3 um
FAIL guard_ring_rule two_gaps_wide_left: 2 devices, 2 failing, widest gap 0.8 um"

test rule-hierarchy "cells placed in the top cell, one without a ring" -body {
    rule hierarchy
} -result "exit 1\nnmos at 0.5, 6.3 um: no p+ ring
FAIL guard_ring_rule hierarchy: 3 devices, 1 failing, widest gap over 5 um"

# rings without transistors
test rule-lone-p-closed "a closed p+ ring alone" -body {
    rule lone_p_closed
} -result "exit 0\nPASS guard_ring_rule lone_p_closed: 0 devices, 1 p+ ring, widest gap 0 um"
test rule-lone-n-closed "a closed n+ ring alone in its n-well" -body {
    rule lone_n_closed
} -result "exit 0\nPASS guard_ring_rule lone_n_closed: 0 devices, 1 n+ ring, widest gap 0 um"
test rule-lone-p-gap "a p+ ring alone with a gap of 0.005 um" -body {
    measured lone_p_gap_grid 0.005
} -result ok
test rule-lone-n-gap "an n+ ring alone with a gap of 0.005 um" -body {
    measured lone_n_gap_grid 0.005
} -result ok
test rule-lone-gap-under-max "a ring alone with a gap of 4.995 um" -body {
    measured lone_gap_under_max 4.995
} -result ok
test rule-lone-gap-over-max "a ring alone with a gap of 5.005 um" -body {
    rule lone_gap_over_max
} -result "exit 1\np+ tap at 5.5, 3.5 um: no ring
FAIL guard_ring_rule lone_gap_over_max: 0 devices, 1 p+ ring, 1 failing, widest gap over 5 um"
test rule-lone-widest-right "two rings alone, gaps of 0.3 and 0.8 um" -body {
    rule lone_gaps_wide_right
} -result "exit 1\np+ tap at 0.5, 0.3 um: ring gap 0.3 um
p+ tap at 5.5, 0.3 um: ring gap 0.8 um
FAIL guard_ring_rule lone_gaps_wide_right: 0 devices, 2 p+ rings, 2 failing, widest gap 0.8 um"
test rule-lone-widest-left "two rings alone, gaps of 0.8 and 0.3 um" -body {
    rule lone_gaps_wide_left
} -result "exit 1\np+ tap at 0.5, 0.3 um: ring gap 0.8 um
p+ tap at 5.5, 0.3 um: ring gap 0.3 um
FAIL guard_ring_rule lone_gaps_wide_left: 0 devices, 2 p+ rings, 2 failing, widest gap 0.8 um"
test rule-lone-both-types "a closed p+ ring and an n+ ring with a gap of 0.3 um" -body {
    rule lone_p_and_n
} -result "exit 1\nn+ tap at 5.5, 0.3 um: ring gap 0.3 um
FAIL guard_ring_rule lone_p_and_n: 0 devices, 1 p+ ring, 1 n+ ring, 1 failing, widest gap 0.3 um"
test rule-lone-corner "a ring alone cut across a corner, 0.15 um both ways" -body {
    measured lone_corner_gap 0.15
} -result ok
test rule-lone-n-corner "an n+ ring alone cut across a corner, 0.15 um both ways" -body {
    measured lone_n_corner_gap 0.15
} -result ok
test rule-lone-corner-wide-up "a corner gap of 0.15 um across and 0.3 um up" -body {
    measured lone_corner_wide_up 0.3
} -result ok
test rule-lone-corner-wide-across "a corner gap of 0.3 um across and 0.15 um up" -body {
    measured lone_corner_wide_across 0.3
} -result ok

# Each piece is closed on its own, so a ring cut twice reads as two pieces
# that form no ring rather than as its two gaps.
test rule-lone-halves "a ring cut in its lower and upper sides" -body {
    rule lone_ring_halves
} -result "exit 1\np+ tap at -0.22, 0.3 um: no ring
p+ tap at 1.222, 0.3 um: no ring
FAIL guard_ring_rule lone_ring_halves: 0 devices, 2 p+ rings, 2 failing, widest gap over 5 um"
test rule-tap-strip "a p+ tap strip alone" -body {
    rule tap_strip
} -result "exit 1\np+ tap at 1.5, 0.17 um: no ring
FAIL guard_ring_rule tap_strip: 0 devices, 1 p+ ring, 1 failing, widest gap over 5 um"
test rule-lone-n-no-well "an n+ tap ring alone without its n-well" -body {
    rule lone_n_no_well
} -result "exit 1\nunclassified tap at 0.5, 0.3 um: outside n-well without p+ implant
FAIL guard_ring_rule lone_n_no_well: no transistor and no guard ring, 1 unclassified tap"
test rule-no-transistor-no-ring "a MIM plate, with neither transistor nor tap" -body {
    rule mim_plate
} -result "exit 0\nPASS guard_ring_rule mim_plate: no transistor and no guard ring"
test rule-no-transistor-schematic "a MIM plate against a schematic with one transistor" -body {
    rule mim_plate --schematic $root/tests/cases/ring_rule_one.spice
} -match glob -result "exit 1\nlayout has 0 gates, schematic */ring_rule_one.spice has 1 transistor
FAIL guard_ring_rule mim_plate: no transistor and no guard ring, gate count differs from the schematic"

# layouts the check cannot judge
test rule-no-gds "a GDS that is not there" -body {
    rule not_drawn
} -match glob -result "exit 1\nFAIL guard_ring_rule not_drawn: no GDS at */not_drawn.gds"
test rule-garbled "junk bytes" -body {
    rule garbled
} -match glob -result "exit 1\nFAIL guard_ring_rule garbled: */garbled.gds is not readable by KLayout: *"
test rule-truncated "a stream cut short" -body {
    rule truncated
} -match glob -result "exit 1\nFAIL guard_ring_rule truncated: */truncated.gds is not readable by KLayout: *"
test rule-no-top "a GDS without cells" -body {
    rule no_top
} -match glob -result "exit 1\nFAIL guard_ring_rule no_top: * must have exactly one top cell, has none"
test rule-two-tops "a GDS with two top cells" -body {
    rule two_tops
} -match glob -result "exit 1\nFAIL guard_ring_rule two_tops: * must have exactly one top cell, has second_top, two_tops"
test rule-unclassified "a gate with no implant, inside a closed p+ ring" -body {
    rule no_implant
} -result "exit 1\nunclassified gate at 0.5, 0.3 um: outside n-well without full n+ implant
FAIL guard_ring_rule no_implant: 1 device, widest gap 0 um, 1 unclassified gate"

# gate count against the schematic
test rule-schematic-match "a schematic with one transistor" -body {
    rule nmos_closed --schematic $root/tests/cases/ring_rule_one.spice
} -result "exit 0\nPASS guard_ring_rule nmos_closed: 1 device, widest gap 0 um"
test rule-schematic-extra "a schematic with one X line more" -body {
    rule nmos_closed --schematic $root/tests/cases/ring_rule_extra.spice
} -match glob -result "exit 1\nlayout has 1 gate, schematic */ring_rule_extra.spice has 2 transistors
FAIL guard_ring_rule nmos_closed: 1 device, widest gap 0 um, gate count differs from the schematic"
test rule-schematic-missing "a schematic that is not there" -body {
    rule nmos_closed --schematic $root/tests/cases/ring_rule_none.spice
} -match glob -result "exit 1\nFAIL guard_ring_rule nmos_closed: no schematic at */ring_rule_none.spice"
test rule-schematic-unparsed "a schematic whose X line names no sky130 model" -body {
    rule nmos_closed --schematic $root/tests/cases/ring_rule_unparsed.spice
} -match glob -result "exit 1\nFAIL guard_ring_rule nmos_closed: cannot count the transistors of *: no sky130_fd_pr__ model in 'X1 d g s b unit_nmos'"

# every cell of the table, from build/
test rule-built "every built cell passes" -body {
    if {![file exists $root/build/gds/.done] || ![file exists $root/build/spice/.done]} {
        return "no layouts or schematics in $root/build; run make views first"
    }
    set output [run [info nameofexecutable] $root/checks/run_guard_ring_rule.tcl $root/build]
    if {![regexp {^exit 0\n.*\nguard_ring_rule: \d+ passed, 0 failed$} $output]} {
        return $output
    }
    return passed
} -result passed
test rule-built-missing "a cell of the table without its GDS" -body {
    set output [run [info nameofexecutable] $root/checks/run_guard_ring_rule.tcl [makeDirectory empty_build_[pid]]]
    list [string match "exit 1\n*" $output] [regexp {: no GDS at \S+/empty_build_\d+/gds/guard_ring_p_6x4.gds} $output] \
        [regexp {guard_ring_rule: 0 passed, \d+ failed$} $output]
} -result {1 1 1}

cleanupTests
