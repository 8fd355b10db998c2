# Shorted-switch cases of the chopping bench on the schematic, at tt, 27 C, 1.2 V
#
#   tclsh benches/studies/chop_shorts.tcl      (after make blocks benches)
#
# Each case straps one switch of chopper_ota with a 0 V source and reruns the
# chop deck. The planted layout faults come with the block's layout.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root tests bench_run.tcl]
set work [file join $root build studies chop_shorts]
file delete -force $work
file mkdir $work

set cases {
    none        {}
    out1_switch {Vstrap out out1 0}
    s1a         {Vstrap inj_pair load_a 0}
    vref_switch {Vstrap out vref 0}
}
set names {a1_mv a2_mv tone_pair_mv tone_mirror_mv rejection_db excursion_mv}

puts [format "%-12s %10s %10s %10s %10s %12s %12s" case {*}$names]
foreach {case strap} $cases {
    set map {}
    if {$strap ne ""} {
        set map [list ".ends" "$strap\n.ends"]
    }
    set figures [run_deck $root $work chop chopper_ota {} "" $map]
    set row [list $case]
    foreach name $names {
        lappend row [expr {[dict exists $figures $name] ? [dict get $figures $name] : "none"}]
    }
    puts [format "%-12s %10s %10s %10s %10s %12s %12s" {*}$row]
}
