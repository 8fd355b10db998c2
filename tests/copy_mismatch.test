package require tcltest
namespace import ::tcltest::*

# Mismatch of the OTA load's 1:4 copy against Pelgrom. The deck holds 30
# instances of the mirror, each with its own reference and its output at its
# diode's voltage. Every transistor instance draws its own threshold shift,
# so one tt_mm run gives 30 samples with a fixed seed.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests bench_run.tcl]
source [file join $root prims draw.tcl]
set work [makeDirectory copy_mismatch_[pid]]
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]

set cell mirror_p_1to4_w6p4_l1p5
set model pfet_01v8_lvt
set reference 2e-6
set samples 30

# Gate area of the input and of every output, in um2, from the variant table
proc areas {cell} {
    set entry [lindex [prims::variants [list $cell]] 0]
    set parameters [lindex $entry 2]
    set unit [expr {[dict get $parameters fingers] * [dict get $parameters w] * [dict get $parameters l]}]
    lassign [dict get $parameters ratio] input output
    return [list [expr {$input * $unit}] [expr {$output * $unit}]]
}

# Sigma of the copy ratio by Pelgrom, with only a threshold shift in the
# models: ratio x gm/Id x A_VT x sqrt(1/A_in + 1/A_out)
proc pelgrom {ratio gmid avt area_in area_out} {
    expr {$ratio * $gmid * $avt * sqrt(1.0 / $area_in + 1.0 / $area_out)}
}

# Sample sigma of the ratios r1 .. rN, and the mean gm/Id of the N diodes,
# against Pelgrom; returns ok or what is wrong
proc against_pelgrom {figures count ratio avt areas tolerance} {
    set ratios {}
    set gmids {}
    for {set index 1} {$index <= $count} {incr index} {
        foreach name [list r$index gmid_$index] {
            if {![dict exists $figures $name]} {
                return "$name missing"
            }
            if {![string is double -strict [dict get $figures $name]]} {
                return "$name = '[dict get $figures $name]' is no number"
            }
        }
        lappend ratios [dict get $figures r$index]
        lappend gmids [dict get $figures gmid_$index]
    }
    if {$count < 2} {
        return "$count samples"
    }
    set mean [expr {[tcl::mathop::+ {*}$ratios] / double($count)}]
    set sum 0.0
    foreach value $ratios {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    set gmid [expr {[tcl::mathop::+ {*}$gmids] / double($count)}]
    set hand [pelgrom $ratio $gmid $avt {*}$areas]
    set error [expr {$sigma / $hand - 1}]
    set ::compared [format "sigma %.4g, %.4g by Pelgrom at gm/Id %.4g /V" $sigma $hand $gmid]
    if {abs($error) > $tolerance} {
        return [format "sigma %.4g is %+.1f %% from %.4g by Pelgrom" $sigma [expr {100 * $error}] $hand]
    }
    return ok
}

proc deck {cell model reference count seed} {
    set lines [list "* copy mismatch of $cell" \
        ".lib [file join $::kit sky130.lib.spice] tt_mm" \
        ".include [file join $::root build spice $cell.spice]" \
        ".temp 27" ".option seed=$seed" "Vsup vdd 0 1.2"]
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "X$index in$index out$index vdd vdd $cell" \
            "Iref$index in$index 0 $reference" \
            "Vout$index out$index hold$index 0" \
            "Eout$index hold$index 0 in$index 0 1"
    }
    lappend lines .control op
    for {set index 1} {$index <= $count} {incr index} {
        set device "@m.x$index.xmin_1.msky130_fd_pr__$model"
        lappend lines "let r$index = i(Vout$index) / $reference" \
            "let gmid_$index = $device\[gm\] / abs($device\[id\])" \
            "print r$index gmid_$index"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

proc run_samples {cell model reference count seed} {
    if {![file readable [file join $::root build spice $cell.spice]]} {
        error "no schematic of $cell in build/spice; run make views first"
    }
    set dir [file join $::work $cell-$seed]
    file mkdir $dir
    return [run_ngspice $dir [deck $cell $model $reference $count $seed]]
}

# The comparison itself, on made-up samples: ratios 4 +- d alternating have
# a sample sigma of d sqrt(N / (N - 1)), and equal gm/Id values their mean

proc made_up {count spread {gmid 10}} {
    set figures {}
    for {set index 1} {$index <= $count} {incr index} {
        dict set figures r$index [expr {4 + ($index % 2 ? $spread : -$spread)}]
        dict set figures gmid_$index $gmid
    }
    return $figures
}

# Pelgrom of a 1:4 copy at gm/Id 10 with A_VT 0.01 V um over 9.6 and
# 38.4 um2 is 0.14434, so a spread of 0.14434 sqrt(29/30) reads it exactly
set hand_spread [expr {0.14434 * sqrt(29.0 / 30)}]

test pelgrom-hand "Pelgrom sigma of a 1:4 copy by hand" \
    -body {format %.5f [pelgrom 4 10 0.01 9.6 38.4]} -result 0.14434
test pelgrom-equal "samples at the hand value" \
    -body {against_pelgrom [made_up 30 $hand_spread] 30 4 0.01 {9.6 38.4} 0.35} -result ok
test pelgrom-past-high "samples just past 35 % above" -body {
    against_pelgrom [made_up 30 [expr {1.352 * $hand_spread}]] 30 4 0.01 {9.6 38.4} 0.35
} -match glob -result "sigma * is +35.2 % from 0.1443 by Pelgrom"
test pelgrom-past-low "samples just past 35 % below" -body {
    against_pelgrom [made_up 30 [expr {0.648 * $hand_spread}]] 30 4 0.01 {9.6 38.4} 0.35
} -match glob -result "sigma * is -35.2 % from 0.1443 by Pelgrom"
test pelgrom-double "twice the hand sigma" -body {
    against_pelgrom [made_up 30 [expr {2 * $hand_spread}]] 30 4 0.01 {9.6 38.4} 0.35
} -match glob -result "sigma * is +100.0 % from *"
test pelgrom-missing "a sample missing" -body {
    against_pelgrom [dict remove [made_up 30 0.1] r17] 30 4 0.01 {9.6 38.4} 0.35
} -result "r17 missing"
test pelgrom-garbled "a garbled sample" -body {
    against_pelgrom [dict replace [made_up 30 0.1] gmid_3 1.1e+] 30 4 0.01 {9.6 38.4} 0.35
} -result "gmid_3 = '1.1e+' is no number"
test pelgrom-one-sample "a single sample has no sigma" -body {
    against_pelgrom [made_up 1 0.1] 1 4 0.01 {9.6 38.4} 0.35
} -result "1 samples"
test pelgrom-no-avt "a model with no mismatch parameter" -body {
    avt nokit_fet
} -returnCodes error -match glob -result "no threshold mismatch of nokit_fet in *"

# The OTA load from its schematic, 30 samples at tt, 27 C, 1.2 V
test pelgrom-ota-load "sampled sigma of the OTA load's copy against Pelgrom" -body {
    set figures [run_samples $cell $model $reference $samples 1]
    set result [against_pelgrom $figures $samples 4 [avt $model] [areas $cell] 0.35]
    puts "pelgrom-ota-load: $::compared"
    set result
} -result ok

cleanupTests
