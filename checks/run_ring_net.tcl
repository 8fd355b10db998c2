# Run the ring connectivity check on every guard_ring variant, inside Magic.
# The GDS folder comes from $::env(GDS), default build/gds.

set here [file dirname [file normalize [info script]]]
set gds_dir [expr {[info exists ::env(GDS)] ? $::env(GDS) : "build/gds"}]

# Magic ends with status 0 after an error in a script, so errors are caught
# and counted as failures.
if {[catch {
    source [file join $here ring_net.tcl]
    source [file join $here tally.tcl]
    source [file join $here .. prims draw.tcl]
    prims::variants
} variants]} {
    puts "FAIL ring_net: $variants"
    exit 1
}

set passed 0
set failed 0
foreach entry $variants {
    lassign $entry cell primitive parameters
    if {$primitive ne "guard_ring"} continue
    if {[catch {ring_net::run [file join $gds_dir $cell.gds] $cell b} problems]} {
        set problems [list "check failed to run: $problems"]
    }
    if {[llength $problems]} {
        puts "FAIL ring_net $cell: [join $problems {; }]"
        incr failed
    } else {
        puts "PASS ring_net $cell"
        incr passed
    }
}
tally_exit ring_net $passed $failed "no guard_ring variant in the table"
