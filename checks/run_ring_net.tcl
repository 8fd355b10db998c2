# Run the ring connectivity check on every guard_ring variant, inside Magic.
# The GDS folder comes from $::env(GDS), default build/gds.

set here [file dirname [file normalize [info script]]]
source [file join $here ring_net.tcl]

set gds_dir [expr {[info exists ::env(GDS)] ? $::env(GDS) : "build/gds"}]
set variants {}
proc variant {cell primitive parameters} {
    lappend ::variants [list $cell $primitive $parameters]
}
source [file join $here .. prims variants.tcl]

set passed 0
set failed 0
foreach entry $variants {
    lassign $entry cell primitive parameters
    if {$primitive ne "guard_ring"} continue
    set problems [ring_net::run [file join $gds_dir $cell.gds] $cell b]
    if {[llength $problems]} {
        puts "FAIL ring_net $cell: [join $problems {; }]"
        incr failed
    } else {
        puts "PASS ring_net $cell"
        incr passed
    }
}
if {$passed + $failed == 0} {
    puts "FAIL ring_net: no guard_ring variant in the table"
    incr failed
}
puts "ring_net: $passed passed, $failed failed"
exit [expr {$failed > 0}]
