package require tcltest
namespace import ::tcltest::*

# Second simulations of the pair and mirror benches' measurements, with plain
# ngspice on the schematic netlists at tt, 27 C, 1.2 V and no mismatch. They
# need the bench decks and schematics that make views writes into build/.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests bench_run.tcl]
set work [makeDirectory bench_runs]

# bench tag, cell, fingers a device, model, common-mode node
set pairs {
    p_w6 diffpair_p_w6_l1p5_nf8 8 pfet_01v8_lvt cmp
    p_w2 diffpair_p_w2_l0p5_nf4 4 pfet_01v8_lvt cmp
    n_w3 diffpair_n_w3_l1_nf4   4 nfet_01v8_lvt cmn
}

# bench tag, cell, copy ratios by total width, input fingers
set mirrors {
    p_w6p4_l1p5 mirror_p_1to4_w6p4_l1p5 {4}   2
    p_w2_l0p5   mirror_p_1to4_w2_l0p5   {4}   2
    n_w18_l3    mirror_n_1to1_w18_l3    {1}   4
    n_w2_l2     mirror_n_1to4_w2_l2     {4}   2
    n_w2_l1     mirror_n_1to1to4_w2_l1  {1 4} 4
}

# the same for the cascoded mirrors, whose diode conductance is not compared
set cascoded {
    p_w6p4_l1p5_cas mirror_p_1to4_w6p4_l1p5_cas {4} 2
    n_w18_l3_cas    mirror_n_1to1_w18_l3_cas    {1} 4
}

# the tail, whose gate comes from one kit unit diode-connected in the bench
set gated {
    n_gate_4        mirror_n_gate_4_w0p42_l0p35 {4} 1
}

# cells of the OTA's own sizes, which the benches also hold and signoff alone
# measures
set ota_pairs {diffpair_n_w5_l1_nf16 diffpair_n_w0p42_l8_nf1}
set ota_mirrors {
    mirror_p_1to4_w9p6_l1p5_cas mirror_n_1to1_w18_l3_cas20
    mirror_n_1to1x4_w0p42_l0p35 mirror_p_1to1to1to2_w2p1_l4 mirror_p_1to1_w1_l1
    mirror_n_gate_1_w40_l1 mirror_n_gate_1_w80_l1
    mirror_n_gate_1_w0p42_l0p35 mirror_n_gate_2_w0p42_l0p35
    mirror_nvt_gate_1_w0p42_l0p9_cas mirror_p_gate_1_w0p65_l1p5
    mirror_p_gate_1_w8_l1 mirror_p_gate_1_w4p8_l1p5_cas
}

# cells each bench instantiates
set bench_cells [dict create \
    dp [concat [lmap {tag cell fingers model cm} $pairs {set cell}] $ota_pairs] \
    mirror [concat [lmap {tag cell ratios fingers} [concat $mirrors $cascoded $gated] {set cell}] \
        $ota_mirrors] \
    rout {mirror_p_1to4_w6p4_l1p5_cas mirror_p_1to4_w6p4_l1p5 mirror_n_1to1_w18_l3_cas}]

# Run a bench deck with its sources replaced as asked; returns the printed figures
proc run_bench {bench replacements extra} {
    run_deck $::root $::work $bench [dict get $::bench_cells $bench] $replacements $extra
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A 3 mV step on gate A of each pair must read as 3 mV of offset, with its
# sign, and only on that pair

foreach {tag cell fingers model cm} $pairs {
    foreach {name step} {plus 0.003 minus -0.003} {
        test offset-$name-$tag "gate A of $cell moved by $step V" -body {
            set figures [run_bench dp [list "Vga_$tag ga_$tag $cm 0" "Vga_$tag ga_$tag $cm $step"] ""]
            puts "offset-$name-$tag: $figures"
            set others {}
            foreach {other - - - -} $pairs {
                if {$other ne $tag} {
                    lappend others [near [dict get $figures vos_${other}_mv] 0 0.01]
                }
            }
            list [near [dict get $figures vos_${tag}_mv] [expr {1000 * $step}] 0.1] {*}$others
        } -result {1 1 1}
    }
}

# An offset beyond the 60 mV sweep has no balance point, so the bench must
# print no figure for that pair, and still measure the others

test offset-beyond-sweep-low "gate A of the first pair 65 mV down" -body {
    set figures [run_bench dp {"Vga_p_w6 ga_p_w6 cmp 0" "Vga_p_w6 ga_p_w6 cmp -0.065"} ""]
    puts "offset-beyond-sweep-low: $figures"
    list [dict exists $figures vos_p_w6_mv] [dict exists $figures vos_p_w2_mv] \
        [dict exists $figures vos_n_w3_mv]
} -result {0 1 1}
test offset-beyond-sweep-high "gate A of the last pair 65 mV up" -body {
    set figures [run_bench dp {"Vga_n_w3 ga_n_w3 cmn 0" "Vga_n_w3 ga_n_w3 cmn 0.065"} ""]
    puts "offset-beyond-sweep-high: $figures"
    list [dict exists $figures vos_p_w6_mv] [dict exists $figures vos_p_w2_mv] \
        [dict exists $figures vos_n_w3_mv]
} -result {1 1 0}

# The bench's differential gm must equal one device's gm, the model's gm of
# one finger of device A times its fingers

foreach {tag cell fingers model cm} $pairs {
    test gm-device-$tag "gm of $cell matches the model's gm of device A" -body {
        set probe "op\nlet gm_model_us = $fingers * 1e6 * @m.x$tag.xma1.msky130_fd_pr__$model\[gm\]\nprint gm_model_us"
        set figures [run_bench dp {} $probe]
        puts "gm-device-$tag: $figures"
        set bench [dict get $figures gm_${tag}_us]
        set model [dict get $figures gm_model_us]
        list [near $bench $model [expr {0.03 * $model}]] [expr {$model > 5}]
    } -result {1 1}
}

# Each copy ratio must match the ratio of total widths within 3 %, close
# enough to catch an output of twice the units or a swapped input and output

set mirror_figures {}
foreach {tag cell ratios fingers} [concat $mirrors $cascoded $gated] {
    test copy-ratio-$tag "copy ratios of $cell match its widths" -body {
        if {![llength $mirror_figures]} {
            set mirror_figures [run_bench mirror {} ""]
            puts "copy ratios: $mirror_figures"
        }
        set figures $mirror_figures
        set names [expr {[llength $ratios] == 1 ? [list ratio_$tag] : [list ratio_${tag}_1 ratio_${tag}_2]}]
        lmap name $names ratio $ratios {
            near [dict get $figures $name] $ratio [expr {0.03 * $ratio}]
        }
    } -result [lrepeat [llength $ratios] 1]
}

# The bench's diode conductance, from two reference currents, must equal
# the model's gm + gds of one input finger times the input's fingers. The
# test also prints the model's gm/Id, which sets the copy's mismatch.

foreach {tag cell ratios fingers} $mirrors {
    test gdiode-$tag "conductance of the diode of $cell matches the model's" -body {
        set model [expr {[string index $tag 0] eq "p" ? "pfet_01v8_lvt" : "nfet_01v8_lvt"}]
        set device "@m.x$tag.xmin_1.msky130_fd_pr__$model"
        set probe [join [list op \
            "let gdiode_model_us = $fingers * 1e6 * ($device\[gm\] + $device\[gds\])" \
            "let gmid_model = $device\[gm\] / abs($device\[id\])" \
            "print gdiode_model_us gmid_model"] \n]
        set figures [run_bench mirror {} $probe]
        puts "gdiode-$tag: [dict filter $figures key *_model* gdiode_${tag}_us]"
        set bench [dict get $figures gdiode_${tag}_us]
        set model [dict get $figures gdiode_model_us]
        list [near $bench $model [expr {0.02 * $model}]] [expr {$model > 1}]
    } -result {1 1}
}

# The OTA load's mirror turned round: the reference then feeds the 1:4 side
# and the bench must read a quarter, well outside the comparison above

test copy-ratio-swapped "OTA load mirror with input and output swapped" -body {
    set figures [run_bench mirror {
        "Xp_w6p4_l1p5 in_p_w6p4_l1p5 out1_p_w6p4_l1p5 "
        "Xp_w6p4_l1p5 out1_p_w6p4_l1p5 in_p_w6p4_l1p5 "
    } ""]
    puts "copy-ratio-swapped: $figures"
    set ratio [dict get $figures ratio_p_w6p4_l1p5]
    list [near $ratio 0.25 0.0075] [near $ratio 4 0.12]
} -result {1 0}

# Without its ammeter the first ratio cannot be computed, so it must not be
# printed, and the other mirrors must still be measured

test copy-ratio-no-ammeter "OTA load mirror's output ammeter renamed" -body {
    set figures [run_bench mirror {
        "Vout1_p_w6p4_l1p5 out1_p_w6p4_l1p5 " "Vmeter_p_w6p4_l1p5 out1_p_w6p4_l1p5 "
    } ""]
    puts "copy-ratio-no-ammeter: $figures"
    list [dict exists $figures ratio_p_w6p4_l1p5] [dict exists $figures vgs_p_w6p4_l1p5_mv] \
        [dict exists $figures ratio_p_w2_l0p5] [dict exists $figures ratio_n_w2_l1_2]
} -result {0 1 1 1}

# The cascoded load's diode pushed onto its false root (in far below ground)
# must leave its ratio unprinted, and the other mirrors measured

test copy-ratio-false-root "cascoded load mirror started on its false root" -body {
    set figures [run_bench mirror {
        ".nodeset v(in_p_w6p4_l1p5_cas)={vdd - 0.85}" ".nodeset v(in_p_w6p4_l1p5_cas)=-5"
    } ""]
    puts "copy-ratio-false-root: $figures"
    list [expr {[dict get $figures vgs_p_w6p4_l1p5_cas_mv] > 1200}] \
        [dict exists $figures ratio_p_w6p4_l1p5_cas] [dict exists $figures ratio_n_w18_l3_cas] \
        [dict exists $figures ratio_p_w6p4_l1p5]
} -result {1 0 1 1}

# Copy error in percent. Each bench ratio divides by the drawn reference, so
# a reference 1 % high must read +1 % and one 1 % low -1 %, on both forms.

test copy-error-sense "copy errors of the OTA mirrors with their references moved by 1 %" -body {
    set figures [run_bench mirror {
        "Iref_p_w6p4_l1p5 in_p_w6p4_l1p5 0 2u" "Iref_p_w6p4_l1p5 in_p_w6p4_l1p5 0 2.02u"
        "Iref_n_w18_l3 vdd in_n_w18_l3 8u" "Iref_n_w18_l3 vdd in_n_w18_l3 7.92u"
        "Iref_p_w6p4_l1p5_cas in_p_w6p4_l1p5_cas 0 2u" "Iref_p_w6p4_l1p5_cas in_p_w6p4_l1p5_cas 0 1.98u"
        "Iref_n_w18_l3_cas vdd in_n_w18_l3_cas 8u" "Iref_n_w18_l3_cas vdd in_n_w18_l3_cas 8.08u"
    } ""]
    puts "copy-error-sense: [dict filter $figures key copy_error_*]"
    lmap {name expected} {p_w6p4_l1p5 1 n_w18_l3 -1 p_w6p4_l1p5_cas -1 n_w18_l3_cas 1} {
        near [dict get $figures copy_error_${name}_pct] $expected 0.02
    }
} -result {1 1 1 1}

# Output resistance of the cascoded copy

# Cascode output resistance from the copy's operating point, in MOhm from
# conductances in uS. The cascode's bulk is on vdd, so gmbs adds to its gm.
proc cascode_rout {figures} {
    set gm [figure $figures gm_casc_us]
    set gmbs [figure $figures gmbs_casc_us]
    set gds_casc [figure $figures gds_casc_us]
    set gds_unit [figure $figures gds_unit_us]
    if {$gds_casc <= 0 || $gds_unit <= 0} {
        error "output conductance not positive: $gds_casc, $gds_unit uS"
    }
    expr {1 / $gds_casc + 1 / $gds_unit + ($gm + $gmbs) / ($gds_casc * $gds_unit)}
}

# The bench's figure within 5 % of the hand value
proc rout_matches_hand {figures} {
    set hand [cascode_rout $figures]
    near [figure $figures rout_p_cas_mohm] $hand [expr {0.05 * $hand}]
}

# Cascoded over plain output resistance
proc cascode_gain {figures} {
    set cascoded [figure $figures rout_p_cas_mohm]
    set plain [figure $figures rout_p_mohm]
    if {$plain <= 0 || $cascoded <= 0} {
        error "output resistance not positive: $cascoded, $plain MOhm"
    }
    expr {$cascoded / $plain}
}

# gm, gmbs and gds of the copy, from one finger of each device times the 8 fingers
set copy_probe [join [list op \
    "let gm_casc_us = 8e6 * @m.xcas.xmcout1_1.msky130_fd_pr__pfet_01v8_lvt\[gm\]" \
    "let gmbs_casc_us = 8e6 * @m.xcas.xmcout1_1.msky130_fd_pr__pfet_01v8_lvt\[gmbs\]" \
    "let gds_casc_us = 8e6 * @m.xcas.xmcout1_1.msky130_fd_pr__pfet_01v8_lvt\[gds\]" \
    "let gds_unit_us = 8e6 * @m.xcas.xmout1_1.msky130_fd_pr__pfet_01v8_lvt\[gds\]" \
    "print gm_casc_us gmbs_casc_us gds_casc_us gds_unit_us"] \n]

set rout_figures {}
proc rout_run {} {
    if {![llength $::rout_figures]} {
        set ::rout_figures [run_bench rout {} $::copy_probe]
        puts "rout: $::rout_figures"
        catch {puts "rout hand value: [cascode_rout $::rout_figures] MOhm"}
    }
    return $::rout_figures
}

test rout-hand "cascoded copy's output resistance matches gm ro ro" -body {
    set figures [rout_run]
    list [rout_matches_hand $figures] [expr {[figure $figures rout_p_cas_mohm] > 1}]
} -result {1 1}

test rout-cascode-gain "cascoded copy at least 10 times the plain copy" -body {
    expr {[cascode_gain [rout_run]] >= 10}
} -result 1

# The comparisons on made-up figures: hand value 0.4 + 0.08 + 125 / 31.25 = 4.48 MOhm

set made_up {gm_casc_us 100 gmbs_casc_us 25 gds_casc_us 2.5 gds_unit_us 12.5}

test rout-hand-limits "bench figures around the 5 % window" -body {
    lmap bench {4.48 4.703 4.705 4.257 4.255 8.96 2.24} {
        rout_matches_hand [dict merge $made_up [list rout_p_cas_mohm $bench]]
    }
} -result {1 1 0 1 0 0 0}

test rout-hand-missing "each missing operating-point or bench figure fails" -body {
    set figures [dict merge $made_up {rout_p_cas_mohm 4.48}]
    lmap name [dict keys $figures] {
        catch {rout_matches_hand [dict remove $figures $name]}
    }
} -result {1 1 1 1 1}

test rout-hand-garbled "garbled or non-positive figures fail" -body {
    set figures [dict merge $made_up {rout_p_cas_mohm 4.48}]
    concat [lmap value {nan -nan inf 1.2.3 {} e+01} {
        catch {rout_matches_hand [dict replace $figures gds_unit_us $value]}
    }] [catch {rout_matches_hand [dict replace $figures gds_casc_us 0]}] \
        [catch {rout_matches_hand [dict replace $figures rout_p_cas_mohm garbage]}]
} -result {1 1 1 1 1 1 1 1}

test rout-gain-limits "ratios just either side of 10, in both orders" -body {
    lmap {cascoded plain} {10.01 1 9.99 1 1 10.01 50.1 5 49.9 5 5 50.1} {
        expr {[cascode_gain [list rout_p_cas_mohm $cascoded rout_p_mohm $plain]] >= 10}
    }
} -result {1 0 0 1 0 0}

test rout-gain-bad-input "missing, garbled or non-positive figures fail" -body {
    list [catch {cascode_gain {rout_p_cas_mohm 50}}] \
        [catch {cascode_gain {rout_p_mohm 1}}] \
        [catch {cascode_gain {rout_p_cas_mohm nan rout_p_mohm 1}}] \
        [catch {cascode_gain {rout_p_cas_mohm 50 rout_p_mohm 1,2}}] \
        [catch {cascode_gain {rout_p_cas_mohm 50 rout_p_mohm 0}}] \
        [catch {cascode_gain {rout_p_cas_mohm -50 rout_p_mohm -1}}]
} -result {1 1 1 1 1 1}

# Without the cascoded copy's source, or with its figure's line garbled, the
# bench must print no cascoded figure and still measure the plain copy, and
# both comparisons must fail

foreach {name replacements} {
    no-ammeter {"Vout_cas out_cas " "Vmeter_cas out_cas "}
    garbled-line {"-1e-6 / real(i(Vout_cas))" "-1e-6 / real(i(Vout_cass))"}
} {
    test rout-$name "cascoded copy's figure lost: $name" -body {
        set figures [run_bench rout $replacements $copy_probe]
        puts "rout-$name: $figures"
        list [dict exists $figures rout_p_cas_mohm] [dict exists $figures rout_p_mohm] \
            [catch {rout_matches_hand $figures}] [catch {cascode_gain $figures}]
    } -result {0 1 1 1}
}

test rout-false-root "cascoded diode started on its false root" -body {
    set figures [run_bench rout {".nodeset v(in_cas)={vdd - 0.85}" ".nodeset v(in_cas)=-5"} ""]
    puts "rout-false-root: $figures"
    list [expr {[dict get $figures vsg_p_cas_mv] > 1200}] \
        [dict exists $figures rout_p_cas_mohm] [dict exists $figures rout_p_mohm]
} -result {1 0 1}

# Symbol pins against the cell's ports: the same names in the same order,
# with the bulk named b on the symbol

# Pin names of an xschem symbol in netlist order
proc symbol_pins {path} {
    set pins {}
    foreach line [split [read_file $path] \n] {
        if {![string match "B 5 *" $line]} {
            continue
        }
        if {![regexp {name=(\S+)} $line -> name]
                || ![regexp {sim_pinnumber=(\d+)} $line -> number]} {
            error "pin without a name or number in $path: $line"
        }
        if {[dict exists $pins $number]} {
            error "pin number $number twice in $path"
        }
        dict set pins $number $name
    }
    if {![dict size $pins]} {
        error "no pins in $path"
    }
    lmap number [lsort -integer [dict keys $pins]] {dict get $pins $number}
}

proc cell_ports {cell} {
    set text [read_file [file join $::root build spice $cell.spice]]
    regsub -all {\n\+} $text " " text
    if {![regexp -line "^\\.subckt $cell (.+)$" $text -> ports]} {
        error "no .subckt $cell in its schematic"
    }
    return [regexp -all -inline {\S+} $ports]
}

proc symbol_fits {symbol cell} {
    set pins [symbol_pins $symbol]
    set ports [cell_ports $cell]
    expr {[llength $pins] == [llength $ports] && [lindex $pins end] eq "b"
          && [lrange $pins 0 end-1] eq [lrange $ports 0 end-1]}
}

foreach {symbol cell} {
    mirror.sym          mirror_p_1to4_w6p4_l1p5
    mirror2.sym         mirror_n_1to1to4_w2_l1
    mirror_cas.sym      mirror_p_1to4_w6p4_l1p5_cas
    mirror_cas.sym      mirror_n_1to1_w18_l3_cas
    mirror_gate.sym     mirror_n_gate_4_w0p42_l0p35
    mirror_cas.sym      mirror_p_1to4_w9p6_l1p5_cas
    mirror_cas.sym      mirror_n_1to1_w18_l3_cas20
    mirror.sym          mirror_p_1to1_w1_l1
    mirror3.sym         mirror_p_1to1to1to2_w2p1_l4
    mirror4.sym         mirror_n_1to1x4_w0p42_l0p35
    mirror_gate.sym     mirror_n_gate_1_w40_l1
    mirror_gate.sym     mirror_n_gate_1_w80_l1
    mirror_gate.sym     mirror_n_gate_1_w0p42_l0p35
    mirror_gate.sym     mirror_n_gate_2_w0p42_l0p35
    mirror_gate_cas.sym mirror_nvt_gate_1_w0p42_l0p9_cas
    mirror_gate.sym     mirror_p_gate_1_w0p65_l1p5
    mirror_gate.sym     mirror_p_gate_1_w8_l1
    mirror_gate_cas.sym mirror_p_gate_1_w4p8_l1p5_cas
} {
    test symbol-$cell "$symbol fits the ports of $cell" -body {
        symbol_fits [file join $root xschem $symbol] $cell
    } -result 1
}

test symbol-wrong-cell "symbols against cells of another port list" -body {
    list [symbol_fits [file join $root xschem mirror_gate.sym] mirror_p_1to4_w6p4_l1p5] \
        [symbol_fits [file join $root xschem mirror.sym] mirror_p_1to4_w6p4_l1p5_cas] \
        [symbol_fits [file join $root xschem mirror_cas.sym] mirror_p_1to4_w6p4_l1p5]
} -result {0 0 0}

# A switch bank has no bulk pin, so its symbol's pins are its ports exactly
foreach {symbol cell} {
    chopper_swap.sym     chopper_swap_tg_w4_l0p35
    chopper_steer.sym    chopper_steer3_tg_n80_p120_l0p35
    chopper_pulldown.sym chopper_pulldown_n_w1_l0p35
    chopper_s3.sym       chopper_s3_tg_w4_l0p35
    chopper_cm.sym       chopper_cm_tg_w4_l0p35
    chopper_short.sym    chopper_short_tg_w4_l0p35
} {
    test symbol-$cell "$symbol has the ports of $cell" -body {
        expr {[symbol_pins [file join $root xschem $symbol]] eq [cell_ports $cell]}
    } -result 1
}

test symbol-wrong-bank "bank symbols against banks of another port list" -body {
    list [expr {[symbol_pins [file join $root xschem chopper_cm.sym]] eq [cell_ports chopper_short_tg_w4_l0p35]}] \
        [expr {[symbol_pins [file join $root xschem chopper_s3.sym]] eq [cell_ports chopper_swap_tg_w4_l0p35]}]
} -result {0 0}

test symbol-pin-order "pins read by number, whatever their order in the file" -body {
    set pins {
        "B 5 0 0 5 5 {name=s dir=inout sim_pinnumber=3}"
        "B 5 0 0 5 5 {name=g dir=inout sim_pinnumber=2}"
        "B 5 0 0 5 5 {name=b dir=inout sim_pinnumber=4}"
        "B 5 0 0 5 5 {name=out1 dir=inout sim_pinnumber=1}"
    }
    set ordered [makeFile [join $pins \n] ordered.sym]
    set swapped [makeFile [join [string map {=2 =1 =1 =2} $pins] \n] swapped.sym]
    list [symbol_pins $ordered] [symbol_fits $ordered mirror_n_gate_4_w0p42_l0p35] \
        [symbol_fits $swapped mirror_n_gate_4_w0p42_l0p35]
} -result {{out1 g s b} 1 0}

test symbol-bad-input "missing symbol, pin number or cell fails" -body {
    set twice [makeFile "B 5 0 0 5 5 {name=a sim_pinnumber=1}\nB 5 0 0 5 5 {name=b sim_pinnumber=1}" twice.sym]
    set unnumbered [makeFile "B 5 0 0 5 5 {name=a dir=inout}" unnumbered.sym]
    set empty [makeFile "v {xschem version=3.4.7 file_version=1.2}" empty.sym]
    list [catch {symbol_pins [file join $root xschem nosuch.sym]}] \
        [catch {symbol_pins $twice}] [catch {symbol_pins $unnumbered}] \
        [catch {symbol_pins $empty}] \
        [catch {symbol_fits [file join $root xschem mirror.sym] mirror_nosuch}]
} -result {1 1 1 1 1}

cleanupTests
