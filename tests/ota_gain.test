package require tcltest
namespace import ::tcltest::*

# Open-loop gain and UGF of chopper_ota against hand values, on its schematic
# at tt, 27 C, 1.2 V

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests bench_run.tcl]
set work [makeDirectory ota_gain_[pid]]
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]

# bench load and compensation array
set load 2e-12
set cap_side 6.5
set cap_units 40

# Kit parameters

# sw_cap_mim_ca (F/um2) and sw_cap_mim_dw (m) at a corner, from the corner's
# section of the kit library and the parameter file it includes
proc mim_parameters {kit corner} {
    set lib [read_file [file join $kit sky130.lib.spice]]
    if {![regexp "(?:^|\n)\\.lib $corner\n(.*?)\n\\.endl $corner" $lib -> section]} {
        error "no section $corner in the kit library"
    }
    if {![regexp -line {^\.param corner_factor=(\S+)$} $section -> corner_factor]
            || ![string is double -strict $corner_factor]} {
        error "no corner_factor in section $corner"
    }
    if {![regexp -line {^\.include (\S*parameters_cap_\w+\.spice)$} $section -> path]} {
        error "no capacitor parameters in section $corner"
    }
    set text [read_file [file join $kit $path]]

    set parameters {}
    foreach name {sw_cap_mim_ca sw_cap_mim_dw} {
        if {![regexp -line "^\\.param $name = \\{(\[^{}\]+)\\+corner_factor\\*(\[^{}\]+)\\}" \
                $text -> nominal shift]
                || ![string is double -strict $nominal] || ![string is double -strict $shift]} {
            error "no $name in $path"
        }
        dict set parameters $name [expr {$nominal + $corner_factor * $shift}]
    }
    return $parameters
}

# Capacitance of units of the kit MIM capacitor, square of side in um. The
# hand value leans on the model's form (area of the drawn sides each grown
# by dw, times ca), so a model of another form must stop the test.
proc mim_capacitance {kit corner side units} {
    set models [read_file [file join $kit continuous models_capacitors.spice]]
    if {![regexp {\.subckt\s+sky130_fd_pr__cap_mim_m3_1 (.*?)\.ends sky130_fd_pr__cap_mim_m3_1} \
            $models -> model]} {
        error "no sky130_fd_pr__cap_mim_m3_1 in the kit models"
    }
    foreach form {"wc = {w+sw_cap_mim_dw*1e6}" "lc = {l+sw_cap_mim_dw*1e6}" "carea = \{sw_cap_mim_ca*wc*lc*"} {
        if {[string first $form $model] < 0} {
            error "kit MIM model without '$form'"
        }
    }
    set parameters [mim_parameters $kit $corner]
    set grown [expr {$side + 1e6 * [dict get $parameters sw_cap_mim_dw]}]
    expr {$units * [dict get $parameters sw_cap_mim_ca] * $grown * $grown}
}

# Hand values

# A differential step vd moves M1B by +gm1 vd/2 and M1A by -gm1 vd/2. M2D
# pushes B times the first into out and the NMOS mirror pulls B times the
# second out of it, so out takes B gm1 vd and B gm1 is the transconductance.
proc transconductance {figures} {
    set gm [figure $figures gm1_us]
    set diode [figure $figures id2b_ua]
    set copy [figure $figures id2d_ua]
    if {$diode == 0 || $copy / $diode <= 0 || $gm <= 0} {
        error "copy ratio or gm1 not positive: $copy / $diode uA, $gm uS"
    }
    expr {1e-6 * $gm * $copy / $diode}
}

proc hand_gain_db {figures} {
    set rout [figure $figures rout_mohm]
    if {$rout <= 0} {
        error "output resistance not positive: $rout MOhm"
    }
    expr {20 * log10([transconductance $figures] * 1e6 * $rout)}
}

proc hand_ugf_mhz {figures capacitance} {
    if {![string is double -strict $capacitance] || !($capacitance > 0)} {
        error "capacitance not positive: '$capacitance'"
    }
    expr {[transconductance $figures] / (2 * acos(-1) * $capacitance) / 1e6}
}

# Comparisons

proc gain_matches {figures tolerance_db} {
    set hand [hand_gain_db $figures]
    expr {abs([figure $figures gain_db] - $hand) <= $tolerance_db}
}

proc ugf_matches {figures capacitance tolerance} {
    set hand [hand_ugf_mhz $figures $capacitance]
    expr {abs([figure $figures ugf_mhz] / $hand - 1) <= $tolerance}
}

# Simulations

# The bench's own run, with gm1 and the currents of the copy read at its
# operating point
set op_probe [join [list "print vout_dc" \
    "let gm1_us = 1e6 * @m.xdut.xm1a.msky130_fd_pr__nfet_01v8_lvt\[gm\]" \
    "let id2b_ua = 1e6 * @m.xdut.xm2b.msky130_fd_pr__pfet_01v8_lvt\[id\]" \
    "let id2d_ua = 1e6 * @m.xdut.xm2d.msky130_fd_pr__pfet_01v8_lvt\[id\]" \
    "print gm1_us id2b_ua id2d_ua"] \n]

# 1 A into out with both inputs at vcm. The bench's own second sweep drives
# inn again, so it is quietened before ours. The real part of the admittance
# leaves out the capacitors, and its imaginary part gives the capacitance at out.
set rout_map {
    "Vinp inp inp_dc dc 0 ac 0.5" "Vinp inp inp_dc dc 0 ac 0"
    "Vinn inn inn_dc dc 0 ac 0.5 180" "Vinn inn inn_dc dc 0 ac 0"
    "Cload out 0 2p m=1" "Cload out 0 2p m=1\nItest 0 out dc 0 ac 1"
}
set rout_probe [join {
    "alter @Vinp[acmag] = 0"
    "alter @Vinn[acmag] = 0"
    "ac lin 1 1 1"
    "let admittance = 1 / v(out)"
    "let rout_mohm = 1e-6 / real(admittance)"
    "let c_out_pf = 1e12 * imag(admittance) / (2 * pi)"
    "print rout_mohm c_out_pf"
} \n]

set ota_figures {}
proc ota_run {} {
    if {![llength $::ota_figures]} {
        set bench [run_deck $::root $::work ac chopper_ota \
            [list "print vout_dc" $::op_probe] ""]
        puts "ac: $bench"
        set output [run_deck $::root $::work ac chopper_ota $::rout_map $::rout_probe]
        puts "rout: [dict filter $output key rout_mohm c_out_pf]"
        foreach name {rout_mohm c_out_pf} {
            dict set bench $name [figure $output $name]
        }
        set ::ota_figures $bench
    }
    return $::ota_figures
}

test ota-gain-hand "open-loop gain within 1 dB of B gm1 Rout" -body {
    set figures [ota_run]
    puts [format "gain: B %.4g, gm1 %.4g uS, Rout %.4g MOhm, hand %.2f dB, bench %.2f dB" \
        [expr {[figure $figures id2d_ua] / [figure $figures id2b_ua]}] \
        [figure $figures gm1_us] [figure $figures rout_mohm] \
        [hand_gain_db $figures] [figure $figures gain_db]]
    gain_matches $figures 1.0
} -result 1

# The hand C is the load plus 40 units of the kit's MIM capacitor, from the
# kit's parameter files. The small-signal copy short of the current ratio,
# parasitics at out and the poles past the UGF all pull the bench below it.
test ota-ugf-hand "UGF within 15 % of B gm1 / 2 pi C" -body {
    set figures [ota_run]
    set capacitance [expr {$load + [mim_capacitance $kit tt $cap_side $cap_units]}]
    puts [format "ugf: C %.4g pF (%.4g pF at out), hand %.4g MHz, bench %.4g MHz" \
        [expr {1e12 * $capacitance}] [figure $figures c_out_pf] \
        [hand_ugf_mhz $figures $capacitance] [figure $figures ugf_mhz]]
    ugf_matches $figures $capacitance 0.15
} -result 1

# The same comparison with the capacitance that out presents in the second
# simulation, which also holds the junctions and channels of the output steer
test ota-ugf-out "UGF within 15 % of B gm1 / 2 pi C with the simulated C at out" -body {
    set figures [ota_run]
    set capacitance [expr {1e-12 * [figure $figures c_out_pf]}]
    puts [format "ugf at out: C %.4g pF, hand %.4g MHz, bench %.4g MHz" \
        [figure $figures c_out_pf] [hand_ugf_mhz $figures $capacitance] [figure $figures ugf_mhz]]
    ugf_matches $figures $capacitance 0.15
} -result 1

# Comparisons on made-up figures: B 4 and gm1 50 uS make 200 uS, so 5 MOhm
# gives 60 dB, and C = 200 uS / (2 pi 5 MHz) gives 5 MHz

set made_up {gm1_us 50 id2b_ua 2 id2d_ua 8 rout_mohm 5 gain_db 60 ugf_mhz 5}
set made_up_capacitance [expr {200e-6 / (2 * acos(-1) * 5e6)}]

test gain-limits "bench gains around the 1 dB window" -body {
    lmap gain {60 60.99 61.01 59.01 58.99 66.02 53.98} {
        gain_matches [dict replace $made_up gain_db $gain] 1.0
    }
} -result {1 1 0 1 0 0 0}

test gain-wrong-ratio "copy ratios of 1, 3 and 5 against a 60 dB bench" -body {
    lmap copy {2 6 10} {
        gain_matches [dict replace $made_up id2d_ua $copy] 1.0
    }
} -result {0 0 0}

test ugf-limits "bench UGFs around the 15 % window" -body {
    lmap ugf {5 5.74 5.76 4.26 4.24 10 2.5} {
        ugf_matches [dict replace $made_up ugf_mhz $ugf] $made_up_capacitance 0.15
    }
} -result {1 1 0 1 0 0 0}

test ugf-missing-load "hand UGF without the 2 pF load against the simulated one" -body {
    ugf_matches [dict replace $made_up ugf_mhz 5] [expr {$made_up_capacitance - 2e-12}] 0.15
} -result 0

test gain-missing "each missing figure fails the gain" -body {
    lmap name {gm1_us id2b_ua id2d_ua rout_mohm gain_db} {
        catch {gain_matches [dict remove $made_up $name] 1.0}
    }
} -result {1 1 1 1 1}

test ugf-missing "each missing figure fails the UGF" -body {
    lmap name {gm1_us id2b_ua id2d_ua ugf_mhz} {
        catch {ugf_matches [dict remove $made_up $name] $made_up_capacitance 0.15}
    }
} -result {1 1 1 1}

test gain-garbled "garbled or non-positive figures fail the gain" -body {
    concat [lmap value {nan inf 1.2.3 {} 6.1e+} {
        catch {gain_matches [dict replace $made_up gain_db $value] 1.0}
    }] [catch {gain_matches [dict replace $made_up gm1_us nan] 1.0}] \
        [catch {gain_matches [dict replace $made_up rout_mohm 0] 1.0}] \
        [catch {gain_matches [dict replace $made_up rout_mohm -5] 1.0}] \
        [catch {gain_matches [dict replace $made_up id2b_ua 0] 1.0}] \
        [catch {gain_matches [dict replace $made_up id2d_ua -8] 1.0}] \
        [catch {gain_matches [dict replace $made_up gm1_us 0] 1.0}]
} -result {1 1 1 1 1 1 1 1 1 1 1}

test ugf-garbled "garbled figures or capacitance fail the UGF" -body {
    concat [lmap value {nan -inf 4.6.7 {} 4.6e} {
        catch {ugf_matches [dict replace $made_up ugf_mhz $value] $made_up_capacitance 0.15}
    }] [lmap capacitance {0 -1e-12 nan garbage} {
        catch {ugf_matches $made_up $capacitance 0.15}
    }]
} -result {1 1 1 1 1 1 1 1 1}

# MIM capacitance from a made-up kit: ca 2 fF/um2 and dw 0.1 um at corner
# factor 1 (one of them shifted by it) make a 9.9 um side 200 fF a unit

set fake_kit [makeDirectory fake_kit_[pid]]
file mkdir [file join $fake_kit continuous]
set fake_lib ".lib tt\n.param corner_factor=1\n.include continuous/parameters_cap_nom.spice\n.endl tt\n"
set fake_parameters [join {
    ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0} + process_mc_factor*0"
    ".param sw_cap_mim_dw = {5e-08+corner_factor*5e-08} + process_mc_factor*0"
} \n]
set fake_model [join {
    ".subckt  sky130_fd_pr__cap_mim_m3_1 c0 c1  mult=1"
    ".param  wc = {w+sw_cap_mim_dw*1e6}"
    "+ lc = {l+sw_cap_mim_dw*1e6}"
    "+ carea = {sw_cap_mim_ca*wc*lc*(1)}"
    ".ends sky130_fd_pr__cap_mim_m3_1"
} \n]

proc write_fake_kit {lib parameters model} {
    foreach {path text} [list sky130.lib.spice $lib \
            continuous/parameters_cap_nom.spice $parameters \
            continuous/models_capacitors.spice $model] {
        set file [open [file join $::fake_kit $path] w]
        puts $file $text
        close $file
    }
}

test mim-made-up "44 units of a made-up kit's MIM capacitor" -body {
    write_fake_kit $fake_lib $fake_parameters $fake_model
    format %.4g [mim_capacitance $fake_kit tt 9.9 44]
} -result 8.8e-12

test mim-bad-kit "missing or garbled kit entries fail" -body {
    set results {}
    foreach {lib parameters model} [list \
        [string map {"lib tt" "lib ff"} $fake_lib] $fake_parameters $fake_model \
        [string map {corner_factor=1 corner_factor=x} $fake_lib] $fake_parameters $fake_model \
        [string map {parameters_cap_nom parameters_res_nom} $fake_lib] $fake_parameters $fake_model \
        $fake_lib [string map {sw_cap_mim_dw sw_cap_mim_dx} $fake_parameters] $fake_model \
        $fake_lib [string map {2e-15 2e-1.5} $fake_parameters] $fake_model \
        $fake_lib $fake_parameters [string map {sw_cap_mim_ca*wc*lc sw_cap_mim_ca*wc} $fake_model] \
        $fake_lib $fake_parameters [string map {cap_mim_m3_1 cap_mim_m3_2} $fake_model] \
    ] {
        write_fake_kit $lib $parameters $model
        lappend results [catch {mim_capacitance $fake_kit tt 9.9 44}]
    }
    file delete [file join $fake_kit continuous parameters_cap_nom.spice]
    lappend results [catch {mim_capacitance $fake_kit tt 9.9 44}]
} -result {1 1 1 1 1 1 1 1}

cleanupTests
