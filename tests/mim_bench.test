package require tcltest
namespace import ::tcltest::*

# The MIM bench with plain ngspice on the schematic netlists at tt, 27 C,
# against hand values from the kit's model. It needs the bench deck and the
# schematics that make views writes into build/.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root prims mim_array.tcl]
source [file join $root tests bench_run.tcl]
set work [makeDirectory mim_runs]

# figure, cell, unit size, units in the group
set groups {
    c_2x2_pf   mim_2x2_w5_l5     5   4
    c_4x4_a_pf mim_4x4_ab_w5_l5  5   8
    c_4x4_b_pf mim_4x4_ab_w5_l5  5   8
    c_6x6_pf   mim_6x6_w6p5_l6p5 6.5 36
    c_4x6_pf   mim_4x6_w6p5_l6p5 6.5 24
    c_5x8_pf   mim_5x8_w6p5_l6p5_bare 6.5 40
}

# Run the bench with its deck and schematics changed as asked; returns the
# printed figures
proc run_bench {deck_map {schematic_map {}}} {
    set cells [lsort -unique [lmap {figure cell size units} $::groups {set cell}]]
    run_deck $::root $::work mim $cells $deck_map "" $schematic_map
}

# A figure in pF against a hand value in fF; returns ok or what is wrong
proc against_hand {figures name hand tolerance} {
    if {![dict exists $figures $name]} {
        return "$name missing"
    }
    set value [dict get $figures $name]
    if {![string is double -strict $value]} {
        return "$name = '$value' is no number"
    }
    set error [expr {1000 * $value / $hand - 1}]
    if {abs($error) > $tolerance} {
        return [format "%s = %s pF is %.3f %% from %.2f fF" $name $value [expr {100 * $error}] $hand]
    }
    return ok
}

# The comparison itself

test hand-inside "a figure 0.4 % above its hand value" \
    -body {against_hand {c 0.2008} c 200 0.005} -result ok
test hand-past-high "a figure just past 0.5 % above" \
    -body {against_hand {c 0.20101} c 200 0.005} -result "c = 0.20101 pF is 0.505 % from 200.00 fF"
test hand-past-low "a figure just past 0.5 % below" \
    -body {against_hand {c 0.19899} c 200 0.005} -result "c = 0.19899 pF is -0.505 % from 200.00 fF"
test hand-missing "a missing figure" \
    -body {against_hand {d 0.2} c 200 0.005} -result "c missing"
test hand-garbled "a garbled figure" \
    -body {against_hand {c 0.2e-} c 200 0.005} -result "c = '0.2e-' is no number"
test hand-empty "a figure printed without a value" \
    -body {against_hand {c {}} c 200 0.005} -result "c = '' is no number"

# Each group against N units of (w + dw)(l + dw) times the area term, within
# 0.5 %, well inside one unit of the 36 (2.8 %) and a factor of 2

set typical {}
foreach {figure cell size units} $groups {
    test hand-$figure "$figure of $cell against $units units of $size um" -body {
        if {![llength $typical]} {
            set typical [run_bench {}]
            puts "mim at tt, 27 C: $typical"
        }
        against_hand $typical $figure [mim_array::hand_capacitance $size $size $units] 0.005
    } -result ok
}

test mismatch-typical "equal groups read no mismatch" -body {
    if {![llength $typical]} {
        set typical [run_bench {}]
    }
    expr {abs([dict get $typical mismatch_4x4_pct]) < 1e-6}
} -result 1

# One unit of 5.5 um in one group: 53.05 fF of a group's 424.36 fF become
# 63.85 fF, so the mismatch reads +2.51 % with it in A and -2.51 % in B

foreach {group sign} {A 1 B -1} {
    test mismatch-larger-$group "a larger unit in group $group" -body {
        set figures [run_bench {} [list "XC${group}_1 top_[string tolower $group] bottom sky130_fd_pr__cap_mim_m3_1 W=5 L=5" \
            "XC${group}_1 top_[string tolower $group] bottom sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5"]]
        puts "mismatch-larger-$group: [dict get $figures mismatch_4x4_pct]"
        set hand [expr {$sign * 200 * (63.845 - 53.045) / (2 * 424.36 + 63.845 - 53.045)}]
        expr {abs([dict get $figures mismatch_4x4_pct] - $hand) < 0.01}
    } -result 1
}

# Without its ammeter a group's figure and the mismatch cannot be computed,
# so neither is printed, and the other groups are still measured

test ammeter-missing "group B's ammeter renamed" -body {
    set figures [run_bench {"Vtop_4x4_b top_4x4_b " "Vmeter_4x4_b top_4x4_b "}]
    puts "ammeter-missing: $figures"
    list [dict exists $figures c_4x4_a_pf] [dict exists $figures c_4x4_b_pf] \
        [dict exists $figures mismatch_4x4_pct] [dict exists $figures c_6x6_pf]
} -result {1 0 0 1}

cleanupTests
