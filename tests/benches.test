package require tcltest
namespace import ::tcltest::*

# Second simulations of the pair benches' measurements, with plain ngspice on
# the schematic netlist at tt, 27 C, 1.2 V and no mismatch. They need the
# bench decks and schematics that make views writes into build/.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [makeDirectory bench_runs]
set cell diffpair_p_w6_l1p5_nf8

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
    set header [join [list "* $bench second simulation" \
        ".lib $lib tt" \
        ".include [file join $::root build spice $::cell.spice]" \
        ".param vdd=1.2" ".temp 27" ".option seed=1"] \n]
    set dir [file join $::work $bench]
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

# A 3 mV step on one gate must read as 3 mV of offset, with its sign

test offset-plus "gate A 3 mV up reads +3 mV" -body {
    set figures [run_bench dp_offset {"Vga ga 0 0.2" "Vga ga 0 0.203"} ""]
    puts "offset-plus: $figures"
    near [dict get $figures vos_mv] 3.0 0.1
} -result 1
test offset-minus "gate A 3 mV down reads -3 mV" -body {
    set figures [run_bench dp_offset {"Vga ga 0 0.2" "Vga ga 0 0.197"} ""]
    puts "offset-minus: $figures"
    near [dict get $figures vos_mv] -3.0 0.1
} -result 1

# The bench's differential gm must equal one device's gm, the sum over its
# eight fingers from the model

test gm-device "pair gm matches the model's gm of device A" -body {
    set probe "op\nlet gm_model_us = 8e6 * @m.xdut.xma1.msky130_fd_pr__pfet_01v8_lvt\[gm\]\nprint gm_model_us"
    set figures [run_bench dp_bias {} $probe]
    puts "gm-device: $figures"
    set bench [dict get $figures gm_us]
    set model [dict get $figures gm_model_us]
    list [near $bench $model [expr {0.03 * $model}]] [expr {$model > 5}]
} -result {1 1}

cleanupTests
