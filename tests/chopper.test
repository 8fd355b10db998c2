package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic_stubs.tcl]
source [file join $root prims chopper.tcl]

set inverters {inv_n_w 0.42 inv_n_l 0.35 inv_p_w 1 inv_p_l 1}
set banks [dict create \
    cross [list mode cross type tg n_w 4 n_l 0.35 n_fingers 1 p_w 4 p_l 0.35 p_fingers 1 {*}$inverters] \
    steer [list mode steer outputs 3 type tg n_w 4 n_l 0.35 n_fingers 2 p_w 4 p_l 0.35 p_fingers 3 {*}$inverters] \
    tg [list mode single switches {{a b phi}} type tg n_w 4 n_l 0.35 n_fingers 1 p_w 4 p_l 0.35 p_fingers 1 {*}$inverters] \
    nmos {mode single switches {{g1 vss phi} {g2 vss phi}} type nmos n_w 1 n_l 0.35 n_fingers 1} \
    pmos [list mode single switches {{a b phi}} type pmos p_w 1 p_l 0.35 p_fingers 1 {*}$inverters] \
]

# Draw a bank; returns the error text, or "drawn"
proc draw_bank {parameters} {
    stubs::reset
    if {[catch {chopper test_bank $parameters} message]} {
        if {$::stubs::calls != 0} {
            return "drew $::stubs::calls times before: $message"
        }
        return $message
    }
    return drawn
}

# Draw one of the banks above with one parameter changed
proc try_bank {key value {base cross}} {
    return [draw_bank [dict replace [dict get $::banks $base] $key $value]]
}

proc without {key {base cross}} {
    return [draw_bank [dict remove [dict get $::banks $base] $key]]
}

proc names {devices} {
    return [lmap device $devices {lindex $device 0}]
}

# the banks as they stand

test bank-cross-drawn "a transmission-gate cross bank is drawn" -body {try_bank mode cross} -result drawn
test bank-steer-drawn "a steer of three is drawn" -body {try_bank mode steer steer} -result drawn
test bank-nmos-drawn "an NMOS pulldown bank is drawn" -body {try_bank mode single nmos} -result drawn
test bank-pmos-drawn "a PMOS bank is drawn" -body {try_bank mode single pmos} -result drawn

# lengths and widths at the limits

foreach key {n_l p_l inv_n_l inv_p_l} {
    test bank-$key-below "$key just below 0.35 um stops the generator" \
        -body [list try_bank $key 0.345] -match glob \
        -result "chopper: parameter '$key' = 0.345 is below the minimum of 0.35*"
    test bank-$key-at "$key of 0.35 um is drawn" -body [list try_bank $key 0.35] -result drawn
}
foreach key {n_w p_w inv_n_w inv_p_w} {
    test bank-$key-below "$key just below 0.42 um stops the generator" \
        -body [list try_bank $key 0.415] -match glob \
        -result "chopper: parameter '$key' = 0.415 is below the minimum of 0.42*"
    test bank-$key-at "$key of 0.42 um is drawn" -body [list try_bank $key 0.42] -result drawn
}
test bank-n-l-garbled "a length that is no number" \
    -body {try_bank n_l 0.5u} -result "chopper: parameter 'n_l' must be a number, got '0.5u'"
test bank-p-w-garbled "a width that is no number" \
    -body {try_bank p_w 4um} -result "chopper: parameter 'p_w' must be a number, got '4um'"
test bank-n-l-offgrid "a length off the 5 nm grid" \
    -body {try_bank n_l 0.352} -result "chopper: parameter 'n_l' = 0.352 is off the 0.005 um grid"
test bank-ring-below "ring width just below 0.29 um" \
    -body {try_bank ring_w 0.285} -match glob -result "chopper: parameter 'ring_w' = 0.285 is below*"
test bank-ring-at "ring width of 0.29 um" -body {try_bank ring_w 0.29} -result drawn

# fingers and outputs

foreach key {n_fingers p_fingers} {
    test bank-$key-none "no $key" \
        -body [list try_bank $key 0] -result "chopper: parameter '$key' = 0 is below the minimum of 1"
}
test bank-fingers-garbled "fingers that are no whole number" \
    -body {try_bank n_fingers 1.5} -result "chopper: parameter 'n_fingers' must be a whole number, got '1.5'"
test bank-steer-one-output "a steer needs two outputs" \
    -body {try_bank outputs 1 steer} -result "chopper: parameter 'outputs' = 1 is below the minimum of 2"
test bank-steer-two-outputs "a steer of two is drawn" -body {try_bank outputs 2 steer} -result drawn

# mode, type and keys

test bank-mode-unknown "a mode that does not exist" \
    -body {try_bank mode swap} -result "chopper: parameter 'mode' = 'swap' is not one of: cross, steer, single"
test bank-type-unknown "a type that does not exist" \
    -body {try_bank type cmos} -result "chopper: parameter 'type' = 'cmos' is not one of: tg, nmos, pmos"
test bank-mode-missing "no mode" -body {without mode} -result "chopper: parameter 'mode' is missing"
test bank-type-missing "no type" -body {without type} -result "chopper: parameter 'type' is missing"
test bank-key-missing "no PMOS finger count on a transmission-gate bank" \
    -body {without p_fingers} -result "chopper: parameter 'p_fingers' is missing"
test bank-inverter-missing "no inverter length on a PMOS bank" \
    -body {without inv_n_l pmos} -result "chopper: parameter 'inv_n_l' is missing"
test bank-outputs-missing "a steer without outputs" \
    -body {without outputs steer} -result "chopper: parameter 'outputs' is missing"
test bank-switches-missing "a single bank without switches" \
    -body {without switches nmos} -result "chopper: parameter 'switches' is missing"
test bank-ring-default "the ring width may be left out" -body {without ring_w} -result drawn
test bank-nmos-inverter "an NMOS bank has no inverter to size" \
    -body {try_bank inv_n_w 0.42 nmos} -result "chopper: parameter 'inv_n_w' is not a parameter of chopper"
test bank-nmos-pmos-width "an NMOS bank has no PMOS width" \
    -body {try_bank p_w 4 nmos} -result "chopper: parameter 'p_w' is not a parameter of chopper"
test bank-pmos-nmos-length "a PMOS bank has no NMOS switch length" \
    -body {try_bank n_l 0.35 pmos} -result "chopper: parameter 'n_l' is not a parameter of chopper"
test bank-cross-outputs "a cross bank takes no outputs" \
    -body {try_bank outputs 2} -result "chopper: parameter 'outputs' is not a parameter of chopper"
test bank-cross-switches "a cross bank takes no switch list" \
    -body {try_bank switches {{a b phi}}} -result "chopper: parameter 'switches' is not a parameter of chopper"

# switch lists of the single mode

test bank-switches-empty "an empty switch list" \
    -body {try_bank switches {} tg} -match glob -result "chopper: parameter 'switches' = '' must list at least one switch"
test bank-switches-unbalanced "a switch list that is no list" \
    -body {try_bank switches "\{a b phi" tg} -match glob -result "chopper: parameter 'switches'*must list at least one switch"
test bank-entry-short "an entry of two words" \
    -body {try_bank switches {{a b}} tg} -result "chopper: parameter 'switches' entry 'a b' is not {terminal terminal phase}"
test bank-entry-long "an entry of four words" \
    -body {try_bank switches {{a b phi c}} tg} -match glob -result "chopper: parameter 'switches' entry 'a b phi c' is not*"
test bank-entry-net "a terminal that is no net name" \
    -body {try_bank switches {{a B phi}} tg} -result "chopper: parameter 'switches' entry 'a B phi' has 'B', which is not a net name"
test bank-entry-phase-net "a phase that is no net name" \
    -body {try_bank switches {{a b 1phi}} tg} -match glob -result "chopper: parameter 'switches' entry 'a b 1phi' has '1phi'*"
test bank-entry-shorted "both terminals on one net" \
    -body {try_bank switches {{a a phi}} tg} -result "chopper: parameter 'switches' entry 'a a phi' has both terminals on 'a'"
test bank-tg-vss "a transmission gate cannot reach vss" \
    -body {try_bank switches {{a vss phi}} tg} -match glob -result "chopper: parameter 'switches' entry 'a vss phi' puts a terminal on 'vss'*"
test bank-tg-vdd "a transmission gate cannot reach vdd" \
    -body {try_bank switches {{vdd b phi}} tg} -match glob -result "chopper: parameter 'switches' entry 'vdd b phi' puts a terminal on 'vdd'*"
test bank-pmos-vss "a PMOS switch cannot reach vss" \
    -body {try_bank switches {{a vss phi}} pmos} -match glob -result "chopper: parameter 'switches' entry 'a vss phi' puts a terminal on 'vss'*"
test bank-pmos-vdd "a PMOS switch to vdd is drawn" -body {try_bank switches {{a vdd phi}} pmos} -result drawn
test bank-nmos-vss "an NMOS switch to vss is drawn" -body {try_bank switches {{a vss phi}} nmos} -result drawn
test bank-nmos-vdd "an NMOS switch cannot reach vdd" \
    -body {try_bank switches {{a vdd phi}} nmos} -match glob -result "chopper: parameter 'switches' entry 'a vdd phi' puts a terminal on 'vdd'*"
test bank-phase-rail "a rail as the phase" \
    -body {try_bank switches {{a b vdd}} tg} -result "chopper: parameter 'switches' entry 'a b vdd' has the rail 'vdd' as its phase"
test bank-phase-terminal "a phase that is also a terminal" \
    -body {try_bank switches {{a b phi} {phi c clk}} tg} -result "chopper: parameter 'switches' net 'phi' is both a phase and a terminal"
test bank-inverter-terminal "a terminal on the inverter's output" \
    -body {try_bank switches {{a phi_b phi}} tg} -result "chopper: parameter 'switches' net 'phi_b' is taken by the inverter of phase 'phi'"
test bank-inverter-phase "a phase on another phase's inverter output" \
    -body {try_bank switches {{a b phi} {c d phi_b}} tg} -match glob -result "chopper: parameter 'switches' net 'phi_b' is taken by*"

# An NMOS bank has no inverter, so a net named like one is free to use.
test bank-nmos-complement "an NMOS bank may use phi_b as a terminal" \
    -body {try_bank switches {{a phi_b phi}} nmos} -result drawn

# ports by mode

test bank-ports-cross "a cross bank's ports" \
    -body {chopper::ports [chopper::check [dict get $banks cross]]} \
    -result {a1 b1 a2 b2 phi1 phi2 vdd vss}
test bank-ports-steer "a steer of three: input, outputs, phases, rails" \
    -body {chopper::ports [chopper::check [dict get $banks steer]]} \
    -result {in out1 out2 out3 phi1 phi2 phi3 vdd vss}
test bank-ports-nmos "an NMOS bank has no vdd" \
    -body {chopper::ports [chopper::check [dict get $banks nmos]]} -result {g1 g2 phi vss}
test bank-ports-pmos "a PMOS bank keeps vss for its inverter" \
    -body {chopper::ports [chopper::check [dict get $banks pmos]]} -result {a b phi vdd vss}
test bank-ports-order "single-mode terminals and phases in order of first use" \
    -body {chopper::ports [chopper::check [dict replace [dict get $banks tg] switches {{l1 d1 phi} {d1 t clk} {l2 d2 phi}}]]} \
    -result {l1 d1 t l2 d2 phi clk vdd vss}

# devices by side

test bank-devices-tg-n "a cross bank's NMOS: four switches, two inverters" \
    -body {names [chopper::devices [dict get $banks cross] n]} \
    -result {S1N S2N S3N S4N I_PHI1N I_PHI2N}
test bank-devices-tg-p "a cross bank's PMOS: four switches, two inverters" \
    -body {names [chopper::devices [dict get $banks cross] p]} \
    -result {S1P S2P S3P S4P I_PHI1P I_PHI2P}
test bank-devices-nmos "an NMOS bank has no inverter and no PMOS" \
    -body {list [names [chopper::devices [dict get $banks nmos] n]] [chopper::devices [dict get $banks nmos] p]} \
    -result {{S1N S2N} {}}
test bank-devices-pmos "a PMOS bank's NMOS are its inverter alone" \
    -body {names [chopper::devices [dict get $banks pmos] n]} -result I_PHIN
test bank-devices-gates "NMOS switches on the phase, PMOS on its complement" \
    -body {
        list [lmap device [chopper::devices [dict get $banks cross] n] {lindex $device 5}] \
             [lmap device [chopper::devices [dict get $banks cross] p] {lindex $device 5}]
    } -result {{phi1 phi1 phi2 phi2 phi1 phi2} {phi1_b phi1_b phi2_b phi2_b phi1 phi2}}
test bank-regions-two "a two-finger switch from a to b" \
    -body {lindex [chopper::devices [dict replace [dict get $banks nmos] switches {{a b phi}} n_fingers 2] n] 0} \
    -result {S1N nfet_01v8_lvt 1 0.35 2 phi {a b a}}
test bank-regions-three "a three-finger switch ends on its second terminal" \
    -body {lindex [lindex [chopper::devices [dict get $banks steer] p] 0] end} -result {in out1 in out1}
test bank-regions-inverter "each inverter from its complement to the side's rail" \
    -body {
        list [lrange [lindex [chopper::devices [dict get $banks cross] n] 4] 2 end] \
             [lrange [lindex [chopper::devices [dict get $banks cross] p] 5] 2 end]
    } -result {{0.42 0.35 1 phi1 {phi1_b vss}} {1 1 1 phi2 {phi2_b vdd}}}

cleanupTests
