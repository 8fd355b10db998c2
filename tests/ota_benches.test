package require tcltest
namespace import ::tcltest::*

# The worst-case picks and the senses of the OTA's static benches, rerun with
# plain ngspice on the schematic at tt, 27 C, 1.2 V

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests bench_run.tcl]
set work [makeDirectory ota_bench_runs]

proc run_bench {bench replacements {extra ""}} {
    run_deck $::root $::work $bench chopper_ota $replacements $extra
}

# The least of the named figures
proc least {figures names} {
    set values [lmap name $names {figure $figures $name}]
    tcl::mathfunc::min {*}$values
}

set cases {low_source low_sink high_source high_sink}
set devices {m2d mc2d m4b mc4b}
set window_names {}
foreach case $cases {
    foreach device $devices {
        lappend window_names ${device}_mv_$case
    }
}

# window bench, as built and with its cases in the reverse order
set window [run_bench window {}]
set window_reversed [run_bench window [list \
    "foreach case [join $cases]" "foreach case [join [lreverse $cases]]"]]

test window-least "the window figure is the least of its sixteen margins" -body {
    expr {abs([figure $window window_margin_mv] - [least $window $window_names]) < 1e-6}
} -result 1

test window-reversed "the cases in the reverse order give the same least margin" -body {
    expr {abs([figure $window window_margin_mv] - [figure $window_reversed window_margin_mv]) < 1e-6
          && abs([least $window_reversed $window_names] - [figure $window_reversed window_margin_mv]) < 1e-6}
} -result 1

test window-spread "the margins differ, so the pick is not trivial" -body {
    set values [lmap name $window_names {figure $window $name}]
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values] > 10}
} -result 1

# A block that sources 3 uA carries it in M2d, which loses margin, and one
# that sinks it carries it in M4b
test window-sense "sourcing and sinking reach the right output device" -body {
    list [expr {abs([figure $window current_ua_low_source] - 3) < 0.01}] \
        [expr {abs([figure $window current_ua_low_sink] + 3) < 0.01}] \
        [expr {[figure $window m2d_mv_low_source] < [figure $window m2d_mv_low_sink]}] \
        [expr {[figure $window m4b_mv_high_sink] < [figure $window m4b_mv_high_source]}]
} -result {1 1 1 1}

test window-unreachable "a current that the input sweep cannot reach prints no margin" -body {
    set figures [run_bench window [list "set target = 3e-6" "set target = 3e-3"]]
    dict exists $figures window_margin_mv
} -result 0

# The steer's on-resistance from the devices' conductance against a second
# simulation: 100 nA pushed through the closed gate into out1 at the level
# that the bench found worst
test steer-second "the steer figure matches the drop of 100 nA through the gate" -body {
    set level [figure $window steer_level_v]
    set probe [join [list \
        "alter Vforce dc = $level" "alter Vdiff dc = 0" "op" "set drop0 = \$&v(out1)" \
        "alter Itest dc = 1e-7" "op" "set drop1 = \$&v(out1)" \
        "let steer_check_kohm = (\$drop1 - \$drop0) / 1e-7 / 1000" "print steer_check_kohm"] \n]
    set figures [run_bench window \
        [list "Vforce out 0 {vdd/2}" "Vforce out 0 {vdd/2}\nItest 0 out1 dc 0"] $probe]
    set ratio [expr {[figure $figures steer_check_kohm] / [figure $window steer_kohm]}]
    expr {abs($ratio - 1) < 0.03 ? "ok" : "ratio $ratio"}
} -result ok

# Inside the window both gates conduct least, so the worst level is not an edge
test steer-inside "the worst steer level lies inside the window, not at its edges" -body {
    set level [figure $window steer_level_v]
    expr {$level > 0.5 && $level < 0.7}
} -result 1

test steer-reversed "the levels in the reverse order give the same greatest resistance" -body {
    set levels "-0.1 -0.075 -0.05 -0.025 0 0.025 0.05 0.075 0.1"
    set figures [run_bench window [list "foreach shift $levels" "foreach shift [lreverse $levels]"]]
    list [expr {abs([figure $figures steer_kohm] - [figure $window steer_kohm]) < 1e-6}] \
        [expr {abs([figure $figures steer_level_v] - [figure $window steer_level_v]) < 1e-6}]
} -result {1 1}

test replacement-missing "a replacement whose text is not in the deck fails the run" -body {
    list [catch {run_bench window [list "foreach case missing_case" "foreach case low_sink"]} message] $message
} -result {1 {'foreach case missing_case' not in the window deck}}

# balance margins, as built and with the first and last entries exchanged
set balance_names {margin_m2d_mv margin_mc2d_mv margin_m4b_mv margin_mc4b_mv}
set ac [run_bench ac {}]
set ac_swapped [run_bench ac [list \
    "let margins\[0\] = margin_m2d_mv" "let margins\[0\] = margin_mc4b_mv" \
    "let margins\[3\] = margin_mc4b_mv" "let margins\[3\] = margin_m2d_mv"]]

test balance-least "the balance figure is the least of its four margins" -body {
    expr {abs([figure $ac balance_margin_mv] - [least $ac $balance_names]) < 1e-6}
} -result 1

test balance-swapped "exchanged entries give the same least margin" -body {
    expr {abs([figure $ac balance_margin_mv] - [figure $ac_swapped balance_margin_mv]) < 1e-6}
} -result 1

# Pair margins with one input 2 % above vcm, on either side in turn, so that
# the two devices differ and each is the lesser once. The raised gate's device
# takes more current and sits lower in VDS.
set op_inn [run_bench op [list "Einn inn 0 vcm 0 1" "Einn inn 0 vcm 0 1.02"]]
set op_inp [run_bench op [list "Einp inp 0 vcm 0 1" "Einp inp 0 vcm 0 1.02"]]

test pair-least-both-orders "the pair figure is the lesser device, whichever it is" -body {
    set picks {}
    foreach figures [list $op_inn $op_inp] {
        set a [figure $figures margin_m1a_mv]
        set b [figure $figures margin_m1b_mv]
        lappend picks [expr {abs([figure $figures pair_margin_mv] - min($a, $b)) < 1e-6}] \
            [expr {$a < $b ? "m1a" : "m1b"}]
    }
    set picks
} -result {1 m1a 1 m1b}

# Overshoot of a second-order loop at a phase margin in degrees
proc overshoot_pct {margin} {
    set pi [expr {acos(-1)}]
    set target [expr {$margin * $pi / 180}]
    set low 0.01
    set high 2.0
    for {set step 0} {$step < 60} {incr step} {
        set zeta [expr {($low + $high) / 2}]
        set phase [expr {atan(2 * $zeta / sqrt(sqrt(1 + 4 * $zeta ** 4) - 2 * $zeta ** 2))}]
        if {$phase < $target} {
            set low $zeta
        } else {
            set high $zeta
        }
    }
    if {$zeta >= 1} {
        return 0.0
    }
    expr {100 * exp(-$pi * $zeta / sqrt(1 - $zeta ** 2))}
}

# The step's overshoot within a factor of 2 of the second-order value for the
# bench's phase margin; returns ok or what is wrong
proc against_margin {margin overshoot} {
    foreach {name value} [list margin $margin overshoot $overshoot] {
        if {![string is double -strict $value] || $value != $value} {
            return "$name garbled: '$value'"
        }
    }
    set expected [overshoot_pct $margin]
    if {$expected <= 0 || $overshoot <= 0} {
        return "no overshoot to compare ($overshoot % against $expected %)"
    }
    set ratio [expr {$overshoot / $expected}]
    if {$ratio > 2 || $ratio < 0.5} {
        return [format "overshoot %.2f %% against %.2f %% from %.1f degrees" $overshoot $expected $margin]
    }
    return ok
}

test margin-curve "the second-order curve at 45, 60 and 76.3 degrees" -body {
    lmap margin {45 60 76.3} {format %.1f [overshoot_pct $margin]}
} -result {23.3 8.8 0.0}

test margin-inside "an overshoot just inside either factor passes" -body {
    set expected [overshoot_pct 58]
    list [against_margin 58 [expr {$expected * 1.99}]] [against_margin 58 [expr {$expected * 0.501}]]
} -result {ok ok}

test margin-past "an overshoot just past either factor fails" -body {
    set expected [overshoot_pct 58]
    list [string match overshoot* [against_margin 58 [expr {$expected * 2.01}]]] \
        [string match overshoot* [against_margin 58 [expr {$expected * 0.499}]]]
} -result {1 1}

test margin-sense "a margin read as its supplement fails" -body {
    string match "no overshoot*" [against_margin 122 8]
} -result 1

test margin-garbled "a garbled figure fails" -body {
    list [against_margin 58 nan] [against_margin "" 8]
} -result {{overshoot garbled: 'nan'} {margin garbled: ''}}

test margin-step "the buffer's step against the open loop's phase margin" -body {
    set step [run_bench step {}]
    against_margin [figure $ac pm_deg] [figure $step overshoot_pct]
} -result ok

cleanupTests
