# Draw every variant (or those named in $::env(CELLS)) and write its GDS into
# $::env(OUT). Run inside Magic with the kit's magicrc.

set here [file dirname [file normalize [info script]]]
source [file join $here guard_ring.tcl]
source [file join $here diffpair.tcl]

set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/gds"}]
set wanted [expr {[info exists ::env(CELLS)] ? $::env(CELLS) : ""}]
file mkdir $out

set variants {}
proc variant {cell primitive parameters} {
    lappend ::variants [list $cell $primitive $parameters]
}
source [file join $here variants.tcl]

set failed 0
foreach entry $variants {
    lassign $entry cell primitive parameters
    if {$wanted ne "" && $cell ni $wanted} continue
    if {[catch {$primitive $cell $parameters} message]} {
        puts stderr "error: $cell: $message"
        set failed 1
        continue
    }
    select top cell
    drc on
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors > 0} {
        puts stderr "error: $cell: $errors Magic DRC errors"
        foreach {why boxes} [drc listall why] {
            puts stderr "  $why: [llength $boxes]: [lrange $boxes 0 2]"
        }
        select top cell
        set failed 1
    }
    drc off
    gds write [file join $out $cell.gds]
    puts "wrote $cell"
}
exit $failed
