package require tcltest
namespace import ::tcltest::*

# Second simulations of the pair and mirror benches' measurements, with plain
# ngspice on the schematic netlists at tt, 27 C, 1.2 V and no mismatch. They
# need the bench decks and schematics that make views writes into build/.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [makeDirectory bench_runs]
set runs 0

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

# cells each bench instantiates
set bench_cells [dict create \
    dp [lmap {tag cell fingers model cm} $pairs {set cell}] \
    mirror [lmap {tag cell ratios fingers} $mirrors {set cell}]]

proc read_file {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Run a bench deck with its sources replaced as asked; returns the printed figures
proc run_bench {bench replacements extra} {
    set deck [read_file [file join $::root build benches $bench.spice]]
    set deck [string map $replacements $deck]
    set deck [string map [list ".endc" "$extra\n.endc"] $deck]
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set header [list "* $bench second simulation" ".lib $lib tt"]
    foreach cell [dict get $::bench_cells $bench] {
        lappend header ".include [file join $::root build spice $cell.spice]"
    }
    lappend header ".param vdd=1.2" ".temp 27" ".option seed=1"
    set header [join $header \n]
    set dir [file join $::work $bench[incr ::runs]]
    file mkdir $dir
    set file [open [file join $dir run.sp] w]
    puts $file "$header\n[regsub {^[^\n]*\n} $deck {}]"
    close $file
    set file [open [file join $dir .spiceinit] w]
    puts $file "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $file
    set here [pwd]
    cd $dir
    catch {exec ngspice -b run.sp 2>@1} output
    cd $here
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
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
foreach {tag cell ratios fingers} $mirrors {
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

cleanupTests
