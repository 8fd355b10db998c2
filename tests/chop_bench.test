package require tcltest
namespace import ::tcltest::*

# The chopping bench rerun with plain ngspice on the schematic at tt, 27 C,
# 1.2 V: its amplitude against B i R, its gates on small signals, its picks of
# the greatest and least extremes, and its insensitivity to gmin

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests bench_run.tcl]
set work [makeDirectory chop_bench_runs]

proc run_chop {replacements {extra ""}} {
    run_deck $::root $::work chop chopper_ota $replacements $extra
}

# B i R times the on duty cycle of two phases in three, through the load's
# pole at the injection frequency, in mV
proc hand_a1_mv {peak} {
    set pi [expr {acos(-1)}]
    set r 33e3
    set c 6.8e-9
    set f 250.0
    expr {4 * $peak * $r * 2.0 / 3 / sqrt(1 + (2 * $pi * $f * $r * $c) ** 2) * 1000}
}

# A simulated amplitude within a fraction of the hand value; returns ok or
# what is wrong
proc against_hand {simulated hand tolerance} {
    foreach {name value} [list simulated $simulated hand $hand] {
        if {![number $value]} {
            return "$name garbled: '$value'"
        }
    }
    set error [expr {$simulated / $hand - 1}]
    if {abs($error) > $tolerance} {
        return [format "A1 %.3f mV against %.3f mV by hand (%+.1f %%)" $simulated $hand [expr {100 * $error}]]
    }
    return ok
}

set chop [run_chop {}]

test hand-value "B i R 2/3 through the pole at 250 Hz is 12.45 mV" -body {
    format %.2f [hand_a1_mv 150e-9]
} -result 12.45

test hand-inside "an amplitude just inside either side of 15 % passes" -body {
    list [against_hand 14.30 [hand_a1_mv 150e-9] 0.15] [against_hand 10.59 [hand_a1_mv 150e-9] 0.15]
} -result {ok ok}

test hand-past "an amplitude just past either side of 15 % fails" -body {
    list [string match A1* [against_hand 14.33 [hand_a1_mv 150e-9] 0.15]] \
        [string match A1* [against_hand 10.57 [hand_a1_mv 150e-9] 0.15]]
} -result {1 1}

test hand-garbled "a garbled or missing amplitude fails" -body {
    list [against_hand nan 12.45 0.15] [against_hand "" 12.45 0.15]
} -result {{simulated garbled: 'nan'} {simulated garbled: ''}}

# A factor of 2 in B, in the duty cycle or in the pole lies far outside 15 %
test a1-hand "A1 on the schematic against B i R 2/3 with the load's pole" -body {
    against_hand [figure $chop a1_mv] [hand_a1_mv 150e-9] 0.15
} -result ok

test expected-printed "the bench prints the same recomputed amplitude" -body {
    expr {abs([figure $chop expected_mv] - [hand_a1_mv 150e-9]) < 1e-3}
} -result 1

test rejection-formula "the rejection is the ratio of the amplitudes per unit current" -body {
    set ratio [expr {([figure $chop a1_mv] / 150e-9) / ([figure $chop a2_mv] / 600e-9)}]
    expr {abs([figure $chop rejection_db] - 20 * log10($ratio)) < 1e-3}
} -result 1

# With ten times the simulator's conductance to ground on every node, a node
# without a DC path would move, so A1 must stay within 1 %
test gmin-a1 "gmin times 10 moves A1 by less than 1 %" -body {
    set raised [run_chop [list ".control" ".option gmin=1e-11\n.control"]]
    set change [expr {abs([figure $raised a1_mv] / [figure $chop a1_mv] - 1)}]
    expr {$change < 0.01 ? "ok" : "A1 moved [format %.2f [expr {100 * $change}]] %"}
} -result ok

# greatest and least of the printed extremes, at the 1.2 V that run_deck sets
proc greatest {values} {tcl::mathfunc::max {*}$values}
proc least {values} {tcl::mathfunc::min {*}$values}

proc excursion_of {figures} {
    set half 0.6
    set values {}
    foreach run {pair mirror} {
        foreach name {out_on_low_v out_on_high_v out1_low_v out1_high_v out2_low_v out2_high_v} {
            lappend values [expr {abs([figure $figures ${name}_$run] - $half)}]
        }
    }
    expr {1000 * [greatest $values]}
}

proc room_of {figures} {
    set values {}
    foreach run {pair mirror} {
        foreach node {drain_a drain_b mirror} {
            lappend values [expr {[figure $figures ${node}_low_v_$run] + 0.3}] \
                [expr {1.5 - [figure $figures ${node}_high_v_$run]}]
        }
    }
    expr {1000 * [least $values]}
}

set reversed [run_chop [list "foreach run pair mirror" "foreach run mirror pair"]]

test excursion-greatest "the excursion is the greatest distance of out, out1 and out2 from VDD/2" -body {
    list [expr {abs([figure $chop excursion_mv] - [excursion_of $chop]) < 0.01}] \
        [expr {abs([figure $reversed excursion_mv] - [excursion_of $reversed]) < 0.01}]
} -result {1 1}

test room-least "the node room is the least of the drains' distances to the limits" -body {
    list [expr {abs([figure $chop node_room_mv] - [room_of $chop]) < 0.01}] \
        [expr {abs([figure $reversed node_room_mv] - [room_of $reversed]) < 0.01}]
} -result {1 1}

test vcm-step-greatest "the vcm step is the greater of the two runs' steps" -body {
    list [expr {abs([figure $chop vcm_step_mv] - max([figure $chop vcm_step_mv_pair], [figure $chop vcm_step_mv_mirror])) < 1e-6}] \
        [expr {abs([figure $reversed vcm_step_mv] - [figure $chop vcm_step_mv]) < 1e-6}]
} -result {1 1}

test runs-differ "the two runs' extremes differ, so the picks are not trivial" -body {
    expr {[figure $chop out1_high_v_pair] != [figure $chop out1_high_v_mirror]
          && [figure $chop vcm_step_mv_pair] != [figure $chop vcm_step_mv_mirror]}
} -result 1

# With long gaps out drifts on its compensation while no switch holds it, so
# its extremes with the gaps must lie outside those without
test gaps-excluded "out's extremes outside the gaps leave out the drift in the gaps" -body {
    set long [run_chop [list "tgap=20n" "tgap=2u"]]
    set inside [expr {[figure $long out_low_v_pair] < [figure $long out_on_low_v_pair] - 1e-3
                      || [figure $long out_high_v_pair] > [figure $long out_on_high_v_pair] + 1e-3}]
    set ordered [expr {[figure $long out_low_v_pair] <= [figure $long out_on_low_v_pair]
                       && [figure $long out_high_v_pair] >= [figure $long out_on_high_v_pair]}]
    list $inside $ordered
} -result {1 1}

# Small-signal gates. Each case scales an injection from the figures of the
# first run so that one gated amplitude lands 3 % under or over 1 mV.
proc scaled {figures name peak target} {
    format %.4g [expr {$peak * $target / [figure $figures $name]}]
}

test tone-pair-under "a pair tone at out1 just under 1 mV prints no rejection" -body {
    set peak [scaled $chop tone_pair_mv 150e-9 0.97]
    set figures [run_chop [list "set pair_peak = 150e-9" "set pair_peak = $peak"]]
    list [expr {[figure $figures tone_pair_mv] < 1}] [dict exists $figures rejection_db]
} -result {1 0}

test tone-pair-over "a pair tone at out1 just over 1 mV prints the rejection" -body {
    set peak [scaled $chop tone_pair_mv 150e-9 1.03]
    set figures [run_chop [list "set pair_peak = 150e-9" "set pair_peak = $peak"]]
    list [expr {[figure $figures tone_pair_mv] > 1}] [dict exists $figures rejection_db]
} -result {1 1}

test tone-mirror-under "a mirror tone at out1 just under 1 mV prints no rejection" -body {
    set peak [scaled $chop tone_mirror_mv 600e-9 0.97]
    set figures [run_chop [list "set mirror_peak = 600e-9" "set mirror_peak = $peak"]]
    list [expr {[figure $figures tone_mirror_mv] < 1}] [dict exists $figures rejection_db]
} -result {1 0}

test tone-mirror-over "a mirror tone at out1 just over 1 mV prints the rejection" -body {
    set peak [scaled $chop tone_mirror_mv 600e-9 1.03]
    set figures [run_chop [list "set mirror_peak = 600e-9" "set mirror_peak = $peak"]]
    list [expr {[figure $figures tone_mirror_mv] > 1}] [dict exists $figures rejection_db]
} -result {1 1}

# A1 alone: the pair injection shrunk so that A1 sits by 1 mV, with a second
# source on M2c in the same run that keeps the pair run's tone at out1 above
# 1 mV, so only the A1 gate decides
proc with_mirror_share {figures target} {
    set peak [scaled $figures a1_mv 150e-9 $target]
    list "set pair_peak = 150e-9" "set pair_peak = $peak" \
        "Ipair inj_pair tail" "Ishare inj_mirror vdd sin(0 300n \{finj\})\nIpair inj_pair tail"
}

test a1-under "A1 just under 1 mV prints no rejection though the tone is large" -body {
    set figures [run_chop [with_mirror_share $chop 0.97]]
    list [expr {[figure $figures a1_mv] < 1}] [expr {[figure $figures tone_pair_mv] > 1}] \
        [dict exists $figures rejection_db]
} -result {1 1 0}

test a1-over "A1 just over 1 mV prints the rejection" -body {
    set figures [run_chop [with_mirror_share $chop 1.03]]
    list [expr {[figure $figures a1_mv] > 1}] [dict exists $figures rejection_db]
} -result {1 1}

# The mirror source moved onto a node of its own, as when a layout fault loses
# inj_mirror: A2 is then near zero and the ratio would be huge
test lost-mirror-node "a mirror source on a lost node prints no rejection" -body {
    set figures [run_chop [list "Imirror inj_mirror vdd" "Rlost lost vdd 1k\nImirror lost vdd"]]
    list [expr {[figure $figures tone_mirror_mv] < 0.01}] [dict exists $figures rejection_db]
} -result {1 0}

cleanupTests
