package require tcltest
namespace import ::tcltest::*

# The merged extraction (extract/merge.tcl) and its comparison with signoff's
# per-finger extraction (checks/merged_extraction.tcl). The cells' netlists
# come from build/, which make views writes.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks merged_extraction.tcl]
source [file join $root tests extraction_run.tcl]
set work [makeDirectory merged_extraction]
set cases [file join $root tests cases merge]

proc read_file {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

proc write_file {path text} {
    set file [open $path w]
    puts -nonewline $file $text
    close $file
}

# Every variant that the OTA places
proc ota_variants {} {
    set variants {}
    foreach line [split [read_file [file join $::root blocks chopper_ota devices.tcl]] \n] {
        if {[regexp {^instance\s+\S+\s+(\S+)} $line -> variant] && $variant ni $variants} {
            lappend variants $variant
        }
    }
    return [lsort $variants]
}

# signoff's own per-finger extraction, once for all tests
set per_finger [file join $work per_finger]
lassign [per_finger_extract $root $per_finger [ota_variants]] extract_status extract_log

proc built {folder cell} {
    return [read_file [file join $::root build $folder $cell.spice]]
}

proc reference {cell} {
    return [read_file [file join $::per_finger $cell.spice]]
}

# Findings of the comparison, or the error that stopped it
proc findings {cell merged {reference ""}} {
    if {$reference eq ""} {
        set reference [reference $cell]
    }
    if {[catch {merged_extraction::check $cell $merged $reference [built spice $cell]} result]} {
        return "cannot compare: $result"
    }
    return [lindex $result 1]
}

# Merge

test merge-hand "two fingers in opposite orientation, a shorted dummy pair and a lone finger against a hand merge" -body {
    merge::merged cell [read_file [file join $cases fingers.spice]] \
        [read_file [file join $cases fingers_schematic.spice]]
} -result [join {
    "* cell, merged extraction written by extract/merge.tcl from Magic's netlist"
    ".subckt cell d g s b"
    "XMD1 s b s b sky130_fd_pr__nfet_01v8_lvt ad=1.5 pd=4 as=1.5 ps=4 w=2 l=0.5 m=2 mult=2"
    "X1 d g b b sky130_fd_pr__nfet_01v8_lvt ad=1 pd=1 as=1 ps=1 w=1 l=0.5"
    "XM1 d g s b sky130_fd_pr__nfet_01v8_lvt ad=5 pd=11 as=4 ps=10 w=2 l=0.5 m=2 mult=2"
    "Cw0 d s 3e-15"
    "Cw1 g untied_substrate 5e-16"
    "Cw2 g x1_n 2.5e-16"
    "Rfloat0 x1_n 0 1e15"
    "Rsubstrate untied_substrate 0 1m"
    ".ends cell"
    ""
} \n]

test merge-missing-port "a schematic port that the layout lacks stops the merge" -body {
    set schematic [string map {".subckt cell d g s b" ".subckt cell d g s b extra"} \
        [read_file [file join $cases fingers_schematic.spice]]]
    catch {merge::merged cell [read_file [file join $cases fingers.spice]] $schematic} message
    set message
} -result {port extra of the schematic is not a port of the layout}

test merge-garbled "a device line without its junction values stops the merge" -body {
    set text [string map {"ad=1 pd=4 as=3 ps=8 " ""} [read_file [file join $cases fingers.spice]]]
    catch {merge::merged cell $text [read_file [file join $cases fingers_schematic.spice]]} message
    set message
} -result {line 5: sky130_fd_pr__nfet_01v8_lvt has no ad}

test merge-other-cell "Magic's netlist of another cell stops the merge" -body {
    catch {merge::merged nokit [read_file [file join $cases fingers.spice]] \
        [read_file [file join $cases fingers_schematic.spice]]} message
    set message
} -result {line 4: subcircuit cell_flat is not nokit}

test merge-unknown-element "an element that is no kit device, capacitor or comment stops the merge" -body {
    set text [string map {"C0 d s 1f" "R0 d s 1k"} [read_file [file join $cases fingers.spice]]]
    catch {merge::merged cell $text [read_file [file join $cases fingers_schematic.spice]]} message
    set message
} -result {line 10: unexpected element: R0 d s 1k}

# Comparison with signoff's per-finger extraction

test per-finger-extracted "signoff wrote the per-finger netlist of every variant that the OTA places" -body {
    list $extract_status [llength [glob -nocomplain -directory $per_finger *.spice]]
} -result [list 0 [llength [ota_variants]]]

test merged-every-ota-variant "the merged netlist of every variant that the OTA places matches the per-finger one" -body {
    set failing {}
    foreach cell [ota_variants] {
        set found [findings $cell [built merged $cell]]
        if {[llength $found]} {
            lappend failing $cell $found
        }
    }
    set failing
} -result {}

test merged-pair-figures "the pair's 40 fingers become three devices with the per-finger sums" -body {
    set cell diffpair_n_w5_l1_nf16
    lindex [merged_extraction::check $cell [built merged $cell] [reference $cell] [built spice $cell]] 0
} -result {junction_pct 0.0002 capacitance_pct 0.0000 devices 3 fingers 40}

test merged-no-mult "a merge that writes m without mult fails" -body {
    set cell diffpair_n_w5_l1_nf16
    findings $cell [read_file [patched_merge $root $work merge_no_mult.patch $cell]]
} -result {{XMA1: m=16 with mult=1} {XMB1: m=16 with mult=1} {XMD1: m=8 with mult=1}}

test merged-first-finger "a merge that writes one finger's junction values times N fails" -body {
    set cell diffpair_n_w5_l1_nf16
    set found [findings $cell [read_file [patched_merge $root $work merge_first_finger.patch $cell]]]
    list [llength $found] [lindex $found 0]
} -result {2 {junction area on s: 330.6 against 68.15 per finger}}

test merged-first-finger-load "the same planted merge fails on the cascoded load" -body {
    set cell mirror_p_1to4_w9p6_l1p5_cas
    set found [findings $cell [read_file [patched_merge $root $work merge_first_finger.patch $cell]]]
    expr {[llength $found] > 0}
} -result 1

test merged-wrong-name "a device named after the other side of the pair fails" -body {
    set cell diffpair_n_w5_l1_nf16
    findings $cell [string map {XMA1 XMB1 XMB1 XMA1} [built merged $cell]]
} -result {{XMB1: sky130_fd_pr__nfet_01v8_lvt da ga s vss W=5 L=1, but the schematic's is sky130_fd_pr__nfet_01v8_lvt db gb s vss W=5 L=1} {XMA1: sky130_fd_pr__nfet_01v8_lvt db gb s vss W=5 L=1, but the schematic's is sky130_fd_pr__nfet_01v8_lvt da ga s vss W=5 L=1}}

test merged-unnamed "a merged device that matches the schematic but keeps a number fails" -body {
    set cell diffpair_n_w5_l1_nf16
    findings $cell [string map {XMA1 X7} [built merged $cell]]
} -result {{X7: unnamed, but it matches a schematic device}}

# One finger of side A moved onto side B's drain in Magic's netlist, then
# merged: the finger stays a device of its own and the sums move
test merged-finger-on-other-net "a finger on another net fails against the per-finger netlist" -body {
    set cell diffpair_n_w5_l1_nf16
    set magic [read_file [file join $root build merged magic $cell.magic.spice]]
    if {![regsub {\nX(\d+) s ga da vss } $magic "\nX\\1 s ga db vss " magic]} {
        error "no A finger in Magic's netlist"
    }
    set moved [file join $work moved.magic.spice]
    write_file $moved $magic
    set merged [merge::merged $cell $magic [built spice $cell]]
    set found [findings $cell $merged]
    list [regexp {junction area on da} $found] [regexp {total W 75 against 80 per finger} $found] \
        [regexp {X0: unnamed} $found]
} -result {1 1 0}

test merged-missing "a missing merged netlist cannot be compared" -body {
    set status [catch {exec tclsh [file join $root checks merged_extraction.tcl] diffpair_n_w5_l1_nf16 \
        [file join $work nokit.spice] [file join $per_finger diffpair_n_w5_l1_nf16.spice] \
        [file join $root build spice diffpair_n_w5_l1_nf16.spice]} output]
    list $status [regexp {cannot compare: no file} $output]
} -result {1 1}

test merged-garbled "a garbled merged netlist cannot be compared" -body {
    set cell diffpair_n_w5_l1_nf16
    list [findings $cell "* nothing here\n"] \
        [findings $cell [string map {"w=5 l=1 m=16" "w=5 l=1 16"} [built merged $cell]]] \
        [findings $cell ".subckt $cell da db ga gb s vss\n.ends\n"]
} -result [list {cannot compare: no subcircuit diffpair_n_w5_l1_nf16} \
    {cannot compare: line 3: '16' after the parameters} \
    {cannot compare: the subcircuit diffpair_n_w5_l1_nf16 is empty}]

# Tolerances

test sums-just-past "a per-net sum 1.01 % off fails and 0.99 % off passes, in both orders" -body {
    set reference {{n area} 100.0}
    list [lindex [merged_extraction::compare_sums junction {{n area} 101.03} $reference] 1] \
        [lindex [merged_extraction::compare_sums junction $reference {{n area} 101.03}] 1] \
        [lindex [merged_extraction::compare_sums junction {{n area} 100.99} $reference] 1] \
        [lindex [merged_extraction::compare_sums junction $reference {{n area} 100.99}] 1]
} -result {{{junction area on n: 101.03 against 100 per finger}} {{junction area on n: 100 against 101.03 per finger}} {} {}}

test sums-missing-net "a net that only one netlist has fails" -body {
    lindex [merged_extraction::compare_sums capacitance {{n farads} 2e-15} {{m farads} 2e-15}] 1
} -result {{capacitance farads on m: 0 against 2e-15 per finger} {capacitance farads on n: 2e-15 against 0 per finger}}

test sums-worst "the worst difference is the larger one, in either order" -body {
    set small {{a area} 100.0 {b area} 100.0}
    list [lindex [merged_extraction::compare_sums junction {{a area} 100.5 {b area} 100.2} $small] 0] \
        [lindex [merged_extraction::compare_sums junction {{a area} 100.2 {b area} 100.5} $small] 0]
} -result [list [expr {0.5 / 100.5}] [expr {0.5 / 100.5}]]

cleanupTests
