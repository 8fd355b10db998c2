# Draw every variant (or those named in $::env(CELLS)) and write its GDS into
# $::env(OUT). Run inside Magic with the kit's magicrc.

set here [file dirname [file normalize [info script]]]
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/gds"}]
set wanted [expr {[info exists ::env(CELLS)] ? $::env(CELLS) : ""}]

proc build {out wanted} {
    set failed 0
    foreach entry [prims::variants $wanted] {
        lassign $entry cell primitive parameters

        # A GDS left from an earlier build would pass for this one if it fails.
        set gds [file join $out $cell.gds]
        file delete -force $gds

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
            drc off
            set failed 1
            continue
        }
        drc off

        # Magic reports a GDS it cannot open but returns no error.
        gds write $gds
        if {![file exists $gds]} {
            puts stderr "error: $cell: $gds was not written"
            set failed 1
            continue
        }
        puts "wrote $cell"
    }
    return $failed
}

# Magic ends with status 0 after an error in a script, so every error is
# caught here and turned into a failing exit.
if {[catch {
    source [file join $here guard_ring.tcl]
    source [file join $here diffpair.tcl]
    source [file join $here mirror.tcl]
    source [file join $here mim_array.tcl]
    source [file join $here chopper.tcl]
    file mkdir $out
    build $out $wanted
} failed]} {
    puts stderr "error: $failed"
    exit 1
}
exit $failed
