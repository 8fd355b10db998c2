package require tcltest
namespace import ::tcltest::*

# The switch bench's figures against hand values from the model's operating
# point and against a second simulation, with plain ngspice on the schematic
# netlists at tt, 27 C, 1.2 V. They need the bench deck and schematics that
# make views writes into build/.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests bench_run.tcl]
set work [makeDirectory switch_runs]

set cells {
    chopper_swap_tg_w4_l0p35 chopper_steer3_tg_n80_p120_l0p35 chopper_pulldown_n_w1_l0p35
    chopper_s3_tg_w4_l0p35 chopper_cm_tg_w4_l0p35 chopper_short_tg_w4_l0p35
}

proc run_switch {deck_map extra {schematic_map {}}} {
    run_deck $::root $::work switch $::cells $deck_map $extra $schematic_map
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# model gds of one finger of a device in the bench's R instances
proc gds {instance device model} {
    return "@m.xr$instance.x$device.msky130_fd_pr__$model\[gds\]"
}

# On-resistance against 1 / (gds_n + gds_p) of the closed switch's fingers,
# read at the middle level of out and vcg

set conductance "alter vsel dc = 1
op
let hand_swap_kohm = 1e-3 / ([gds swap ms1n_1 nfet_01v8_lvt] + [gds swap ms1p_1 pfet_01v8_lvt])
let hand_steer_kohm = 1e-3 / (20 * [gds steer ms1n_1 nfet_01v8_lvt] + 30 * [gds steer ms1p_1 pfet_01v8_lvt])
let hand_short_kohm = 1e-3 / ([gds short ms1n_1 nfet_01v8_lvt] + [gds short ms1p_1 pfet_01v8_lvt])
let hand_pulldown_kohm = 1e-3 / [gds pulldown ms1n_1 nfet_01v8_lvt]
print hand_swap_kohm
print hand_steer_kohm
print hand_short_kohm
print hand_pulldown_kohm"

set resistance {}
foreach {name figure hand} {
    swap      ron_swap_kohm       hand_swap_kohm
    steer     ron_steer_mid_kohm  hand_steer_kohm
    short     ron_short_mid_kohm  hand_short_kohm
    pulldown  ron_pulldown_kohm   hand_pulldown_kohm
} {
    test ron-hand-$name "on-resistance of the $name bank against the model's channel conductance" -body {
        if {![llength $resistance]} {
            set resistance [run_switch {} $conductance]
            puts "ron-hand: $resistance"
        }
        set bench [figure $resistance $figure]
        set model [figure $resistance $hand]
        list [near $bench $model 0.1] [expr {$model > 0}]
    } -result {1 1}
}

# The PMOS half of the short is deleted in a copy, because the pfet model
# puts its overlap charge in a bias-dependent term (cgdo is a twelfth of the
# nfet's) that no operating-point value gives. The NMOS half's charge on
# either 1 pF is then half its channel charge (qd at VDS = 0, closed against
# open) plus its overlap capacitance times the gate swing, positive as it
# closes and negative as it opens.

set pmos_half "XMS1P_1 a phi_b b vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35"
set hand_devices {Vmid mid 0 {vdd/2}
XMclosed gate_level vdd gate_level 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35
XMopen gate_level 0 gate_level 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35}
set channel "alter vsel dc = 1
op
let closed = @m.xmclosed.msky130_fd_pr__nfet_01v8_lvt\[qd\]
let opened = @m.xmopen.msky130_fd_pr__nfet_01v8_lvt\[qd\]
let overlap = @m.xmclosed.msky130_fd_pr__nfet_01v8_lvt\[cgdo\] * v(vdd)
let hand_q_fc = 1e15 * (opened - closed + overlap)
print hand_q_fc"

set charge {}
foreach {edge sign} {on 1 off -1} {
    test q-hand-$edge "charge of an NMOS short switch as it [expr {$sign > 0 ? "closes" : "opens"}]" -body {
        if {![llength $charge]} {
            set charge [run_switch [list {Vmid mid 0 {vdd/2}} $hand_devices] $channel \
                [list $pmos_half "* PMOS half deleted"]]
            puts "q-hand: $charge"
        }
        set bench [figure $charge q_short_${edge}_fc]
        set hand [expr {$sign * [figure $charge hand_q_fc]}]
        list [near $bench $hand 0.15] [expr {$bench * $sign > 0}]
    } -result {1 1}
}

# The inverter delay of the short bank, from the run above, against a deck of
# kit devices that repeats its inverter and the PMOS gate it drives, timed
# with trig and targ

set second_deck {* short bank inverter, second simulation
.lib LIB tt
.temp 27
.param vdd=1.2
Vsup vdd 0 {vdd}
Vphase phase 0 pulse(0 {vdd} 5n 2n 2n 58n 1)
XMinvn inverse phase 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35
XMinvp inverse phase vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1
XMload a inverse b vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35
Ca a 0 1p
Cb b 0 1p
.ic v(a)=0.6 v(b)=0.6
.control
tran 0.1n 130n
meas tran closing trig v(phase) val=0.6 rise=1 targ v(inverse) val=0.6 fall=1
meas tran opening trig v(phase) val=0.6 fall=1 targ v(inverse) val=0.6 rise=1
let second_on_ns = 1e9 * closing
let second_off_ns = 1e9 * opening
print second_on_ns
print second_off_ns
.endc
.end}

set delays {}
foreach edge {on off} {
    test delay-second-$edge "inverter delay of the short bank as its PMOS half [expr {$edge eq "on" ? "closes" : "opens"}]" -body {
        if {![llength $delays]} {
            set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
            set dir [file join $work second]
            file mkdir $dir
            if {![llength $resistance]} {
                set resistance [run_switch {} $conductance]
            }
            set delays [concat $resistance \
                [run_ngspice $dir [string map [list LIB $lib] $second_deck]]]
            puts "delay-second: $delays"
        }
        set bench [figure $delays delay_short_${edge}_ns]
        set second [figure $delays second_${edge}_ns]
        near $bench $second 0.1
    } -result 1
}

# The two edges differ by more than the tolerance, so edges swapped in the
# bench would fail the comparison above
test delay-edges-differ "the short bank's inverter is slower to rise than to fall" -body {
    if {![llength $delays]} {
        error "the delay runs did not run"
    }
    expr {[figure $delays second_off_ns] > 1.3 * [figure $delays second_on_ns]}
} -result 1

# A lost ammeter or a misnamed inverter node must leave that figure unprinted,
# never a zero, and the other banks measured

test lost-ammeter "short bank's ammeter renamed" -body {
    set figures [run_switch {"Vshort r_short_b r_short 10m" "Vmeter_short r_short_b r_short 10m"} ""]
    puts "lost-ammeter: $figures"
    list [dict exists $figures ron_short_lo_kohm] [dict exists $figures ron_short_mid_kohm] \
        [dict exists $figures ron_short_hi_kohm] [dict exists $figures ron_cm_mid_kohm] \
        [dict exists $figures q_short_on_fc]
} -result {0 0 0 1 1}

test lost-inverter-node "short bank's inverter output misnamed as the phase rises" -body {
    set figures [run_switch {"v(xqshort.phi_b)=v(mid) fall=1" "v(xqshort.phi_c)=v(mid) fall=1"} ""]
    puts "lost-inverter-node: $figures"
    list [dict exists $figures delay_short_on_ns] [dict exists $figures delay_short_off_ns] \
        [dict exists $figures delay_cm_on_ns]
} -result {0 1 1}

cleanupTests
