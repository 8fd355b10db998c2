package require tcltest
namespace import ::tcltest::*

# The simulated comparison of the merged extraction with signoff's per-finger
# one. The merged netlists come from build/merged, which make views writes.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests bench_run.tcl]
source [file join $root checks extraction_sim.tcl]
source [file join $root tests extraction_run.tcl]
set work [makeDirectory extraction_sim_[pid]]
set cases [file join $root tests cases extraction_sim]
set script [file join $root checks extraction_sim.tcl]

set pair diffpair_n_w5_l1_nf16
set mirror mirror_p_1to4_w9p6_l1p5_cas

proc write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# signoff's own per-finger extraction of the two cells, once for all tests
set per_finger_folder [file join $work per_finger]
lassign [per_finger_extract $root $per_finger_folder [list $pair $mirror]] extract_status extract_log

proc per_finger {cell} {
    set path [file join $::per_finger_folder $cell.spice]
    if {![file readable $path]} {
        error "no per-finger netlist at $path: $::extract_log"
    }
    return $path
}

proc merged {cell} {
    return [file join $::root build merged $cell.spice]
}

# A netlist written into the work folder
proc case {name text} {
    set path [file join $::work $name.spice]
    write_file $path $text
    return $path
}

# Exit status and output of the check, run in a folder of its own
proc check {name cell reference candidate} {
    set run [file join $::work $name]
    set code 0
    if {[catch {exec [info nameofexecutable] $::script --run $run $cell $reference $candidate 2>@1} output]} {
        set code [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : "error"}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $code $output]
}

# The lines of an output that match a pattern
proc lines {output pattern} {
    return [regexp -all -inline -line $pattern $output]
}

proc sigmas {output} {
    if {![regexp -line {^sigma reference = (\S+) candidate = (\S+)$} $output -> reference candidate]} {
        error "no sigma in: $output"
    }
    return [list $reference $candidate]
}

# Comparisons on numbers alone

test current-just-past "a current 0.11 % off fails, in both orders" -body {
    list [extraction_sim::compare_current 1.0e-6 1.0011e-6] \
        [extraction_sim::compare_current 1.0011e-6 1.0e-6] \
        [extraction_sim::compare_current -1.0e-6 -1.0011e-6]
} -match glob -result {{differs by 1.1e-09 A, 0.11 % of the larger, *} {differs by 1.1e-09 A, *} {differs by 1.1e-09 A, *}}

test current-just-within "a current 0.09 % off passes, in both orders" -body {
    list [extraction_sim::compare_current 1.0e-6 1.0009e-6] \
        [extraction_sim::compare_current 1.0009e-6 1.0e-6] \
        [extraction_sim::compare_current -1.0009e-6 -1.0e-6]
} -result {{} {} {}}

test current-floor "near zero the 1 pA floor rules, in both orders" -body {
    list [extraction_sim::compare_current 0 0.9e-12] \
        [extraction_sim::compare_current 0.9e-12 0] \
        [extraction_sim::compare_current 0 1.1e-12] \
        [extraction_sim::compare_current 1.1e-12 0]
} -match glob -result {{} {} {differs by 1.1e-12 A, 100 % of the larger, limit 1e-12 A} {differs by 1.1e-12 A, *}}

test current-sign "the same current in the other direction fails" -body {
    extraction_sim::compare_current 1e-6 -1e-6
} -match glob -result {differs by 2e-06 A, 200 % *}

test sigma-just-past "a sigma 26 % above or below the reference's fails" -body {
    list [extraction_sim::compare_sigma 1.0 1.26] [extraction_sim::compare_sigma 1.0 0.74]
} -result {{+26.0 % from the reference, limit 25 %} {-26.0 % from the reference, limit 25 %}}

test sigma-just-within "a sigma 24 % above or below the reference's passes" -body {
    list [extraction_sim::compare_sigma 1.0 1.24] [extraction_sim::compare_sigma 1.0 0.76]
} -result {{} {}}

# The limit is a fraction of the reference's sigma, so swapping two values
# can turn a failure into a pass
test sigma-orders "the limit follows the reference, so the same two sigmas swapped pass" -body {
    list [extraction_sim::compare_sigma 0.8 1.008] [extraction_sim::compare_sigma 1.008 0.8]
} -result {{+26.0 % from the reference, limit 25 %} {}}

test sigma-no-spread "a reference without spread fails" -body {
    list [extraction_sim::compare_sigma 0 0] [extraction_sim::compare_sigma 0.0 1e-3]
} -result {{no spread in the reference} {no spread in the reference}}

test sigma-samples "sample sigma of alternating values" -body {
    format %.6f [extraction_sim::sigma {1 -1 1 -1}]
} -result [format %.6f [expr {sqrt(4.0 / 3)}]]

test sigma-one-sample "one sample has no sigma" -body {
    extraction_sim::sigma {1.0}
} -returnCodes error -result {1 samples}

# ngspice's output

test figures-read "printed figures by name, whatever the case" -body {
    extraction_sim::figures "Note: x\ni(vda) = -1.000032762e-06\nfigure_1 = 2.5e-01\n" {i(Vda) figure_1}
} -result {i(Vda) -1.000032762e-06 figure_1 2.5e-01}

test figures-missing "a figure not printed" -body {
    extraction_sim::figures "i(vda) = 1e-6\n" {i(Vda) i(Vdb)}
} -returnCodes error -result {i(Vdb) not printed}

test figures-garbled "figures that are no finite number" -body {
    list [catch {extraction_sim::figures "figure_1 = nan\n" figure_1} message] $message \
        [catch {extraction_sim::figures "figure_1 = 1.0e-\n" figure_1} message] $message \
        [catch {extraction_sim::figures "figure_1 = inf\n" figure_1} message] $message
} -result {1 {figure_1 garbled: 'nan'} 1 {figure_1 garbled: '1.0e-'} 1 {figure_1 garbled: 'inf'}}

test figures-twice "a figure printed twice" -body {
    extraction_sim::figures "figure_1 = 1\nfigure_1 = 2\n" figure_1
} -returnCodes error -result {figure_1 printed twice}

test figures-error "an error in ngspice's output fails even with the figures printed" -body {
    list [catch {extraction_sim::figures " Formula() error.\nfigure_1 = 1\n" figure_1} message] $message \
        [catch {extraction_sim::figures "doAnalyses: TRAN:  Timestep too small\nop simulation(s) aborted\nfigure_1 = 1\n" figure_1} message] $message
} -result {1 {ngspice: Formula() error.} 1 {ngspice: op simulation(s) aborted}}

test ports-read "ports of the subcircuit over a continuation line, without parameters" -body {
    merge::schematic_ports "* x\n.subckt other a b\n.ends\n.SUBCKT cell a b\n+ c d w=1\n.ends cell\n" cell
} -result {a b c d}

# Netlists the check refuses before any simulation

test netlist-missing "a missing candidate fails" -body {
    lassign [check missing $pair [per_finger $pair] [file join $work nothing.spice]] code output
    list $code [lines $output {^FAIL .*$}] [lindex [split $output \n] end]
} -match glob -result [list 1 {{FAIL candidate netlist: no file */nothing.spice}} \
    "extraction_sim $pair: 0 passed, 1 failed"]

test netlist-unreadable "a folder in place of the reference fails" -body {
    lassign [check unreadable $pair $work [per_finger $pair]] code output
    list $code [lines $output {^FAIL .*$}]
} -match glob -result {1 {{FAIL reference netlist: cannot read *}}}

test netlist-other-cell "a netlist without .subckt of the cell fails" -body {
    set path [case other_cell [string map [list $pair other] [read_file [per_finger $pair]]]]
    lassign [check other_cell $pair [per_finger $pair] $path] code output
    list $code [lines $output {^FAIL .*$}]
} -result [list 1 [list "FAIL candidate netlist: no .subckt $pair"]]

test netlist-ports "a netlist whose ports are not the cell's fails" -body {
    set path [case ports [string map {" gb s vss\n" " gb s sub\n"} [read_file [per_finger $pair]]]]
    lassign [check ports $pair [per_finger $pair] $path] code output
    list $code [lines $output {^FAIL .*$}]
} -result {1 {{FAIL candidate netlist: ports 'da db ga gb s sub' of diffpair_n_w5_l1_nf16 are not 'da db ga gb s vss'}}}

test unknown-cell "a cell without a bias fails" -body {
    set path [case nokit [string map [list $pair nokit] [read_file [per_finger $pair]]]]
    lassign [check unknown_cell nokit $path $path] code output
    list $code [lines $output {^FAIL .*$}]
} -result {1 {{FAIL reference netlist: no bias for nokit} {FAIL candidate netlist: no bias for nokit}}}

# Simulated comparisons, at tt, 27 C and 1.2 V

# The merged pair against the per-finger one, run once for two tests
proc pair_run {} {
    if {![info exists ::pair_run]} {
        set ::pair_run [check pair_merged $::pair [per_finger $::pair] [merged $::pair]]
        puts [lindex $::pair_run 1]
    }
    return $::pair_run
}

test pair-merged "the merged pair passes against the per-finger one" -body {
    lassign [pair_run] code output
    list $code [llength [lines $output {^current \S+ reference = .*$}]] [lindex [split $output \n] end]
} -result [list 0 5 "extraction_sim $pair: 6 passed, 0 failed"]

# Every kit device of every copy draws its own threshold shift: the 100
# offsets differ, and their sigma is the Pelgrom figure of the 80 um2 sides,
# sqrt(2) A_VT / sqrt(W L N). The sample sigma of 100 draws has a standard
# error of 1 / sqrt(2 x 99), 7 %, so we allow 25 %, which still tells a
# factor of 2 either way.
test pair-pelgrom "the per-finger pair's offset sigma against Pelgrom" -body {
    pair_run
    set output [read_file [file join $work pair_merged reference_mismatch output.txt]]
    set offsets [regexp -all -inline -line {^figure_\d+ = (\S+)$} $output]
    set values {}
    foreach {-> value} $offsets {
        lappend values $value
    }
    set hand [expr {sqrt(2) * [avt nfet_01v8_lvt] * 1e3 / sqrt(5 * 1 * 16)}]
    set sampled [extraction_sim::sigma $values]
    puts [format "pair-pelgrom: sigma %.4f mV, %.4f mV by Pelgrom" $sampled $hand]
    list [llength [lsort -unique -real $values]] [format %.3f $hand] \
        [expr {abs($sampled / $hand - 1) < 0.25}]
} -result {100 0.863 1}

# Without mult each merged device draws once for its whole W, so the
# offset sigma is sqrt(16) = 4 times the per-finger one; the currents hold.
test pair-no-mult "the merge planted to write m without mult fails on sigma" -body {
    set path [patched_merge $root $work merge_no_mult.patch $pair]
    lassign [check pair_no_mult $pair [per_finger $pair] $path] code output
    puts $output
    lassign [sigmas $output] reference candidate
    set ratio [expr {$candidate / $reference}]
    list $code [lines $output {^FAIL .*$}] [expr {$ratio > 3 && $ratio < 5}]
} -match glob -result {1 {{FAIL sigma: +* % from the reference, limit 25 %}} 1}

test pair-moved-drain "one finger's drain moved onto the other side fails on current" -body {
    set text [read_file [per_finger $pair]]
    if {![regsub {\n(X\d+) da ga s vss } $text "\n\\1 db ga s vss " text]} {
        error "no A finger in [per_finger $pair]"
    }
    lassign [check moved_drain $pair [per_finger $pair] [case moved_drain $text]] code output
    puts $output
    list $code [lines $output {^FAIL current \w+}]
} -result {1 {{FAIL current Vda} {FAIL current Vdb}}}

test pair-garbled "a netlist cut off in a device line fails in ngspice" -body {
    lassign [check garbled $pair [merged $pair] [file join $cases diffpair_truncated.spice]] code output
    list $code [lines $output {^FAIL .*$}] [lindex [split $output \n] end]
} -result [list 1 {{FAIL candidate dc run: ngspice: Error: Mismatch of .subckt ... .ends statements!} {FAIL candidate mismatch run: ngspice: Error: Mismatch of .subckt ... .ends statements!}} \
    "extraction_sim $pair: 0 passed, 2 failed"]

test pair-bad-number "a junction value that is no number fails in ngspice" -body {
    set text [string map {"ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=1 m=16" "ad=0.7.25 pd=5.29 as=0.725 ps=5.29 w=5 l=1 m=16"} \
        [read_file [merged $pair]]]
    lassign [check bad_number $pair [merged $pair] [case bad_number $text]] code output
    list $code [lines $output {^FAIL .*$}]
} -result {1 {{FAIL candidate dc run: ngspice: Formula() error.} {FAIL candidate mismatch run: ngspice: Formula() error.}}}

test mirror-merged "the merged cascoded mirror passes against the per-finger one" -body {
    lassign [check mirror_merged $mirror [per_finger $mirror] [merged $mirror]] code output
    puts $output
    list $code [llength [lines $output {^current \S+ reference = .*$}]] [lindex [split $output \n] end]
} -result [list 0 8 "extraction_sim $mirror: 9 passed, 0 failed"]

cleanupTests
