package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks ring_net.tcl]

proc judge_file {path port} {
    set file [open $path]
    set text [read $file]
    close $file
    return [join [ring_net::judge $text $port] \n]
}

# The clean cases read what make rings extracted from the built rings
proc judge_built {cell port} {
    set path [file join $::root build ring_net $cell $cell.ext]
    if {![file readable $path]} {
        return "no extraction at $path; run make rings first"
    }
    return [judge_file $path $port]
}

test ring-n-pass "extracted n+ ring in its n-well is one net on port b" \
    -body {judge_built guard_ring_n_6x4 b} -result {}
test ring-p-pass "extracted p+ ring, whose net is the substrate" \
    -body {judge_built guard_ring_p_6x4 b} -result {}
test ring-not-built "a ring that make rings did not extract" \
    -body {judge_built guard_ring_nokit b} -match glob \
    -result "no extraction at */build/ring_net/guard_ring_nokit/guard_ring_nokit.ext; run make rings first"
test ring-stray "a stray piece of metal is a second net" \
    -body {judge_file $root/tests/cases/ring_stray_metal.ext b} \
    -match glob -result "*nets are*expected exactly 'b'*"
test ring-port "the ring labelled with another name" \
    -body {judge_file $root/tests/cases/ring_wrong_port.ext b} \
    -match glob -result "*ports are 'vdd', expected exactly 'b'*"
test ring-device "a device inside a lone ring" \
    -body {judge_file $root/tests/cases/ring_with_device.ext b} \
    -match glob -result "*device in a cell that must have none*"
test ring-unknown "a record the check does not know" \
    -body {judge_file $root/tests/cases/ring_unknown_record.ext b} \
    -match glob -result "*unknown record 'nodex'*"
test ring-garbled "a line that is not a Tcl list" \
    -body {judge_file $root/tests/cases/ring_garbled.ext b} \
    -match glob -result "*unreadable line*"
test ring-empty "an empty extraction" \
    -body {judge_file $root/tests/cases/ring_empty.ext b} -result {empty extraction}
test ring-missing "a layout that was not built" \
    -body {join [ring_net::run $root/build/nokit/none.gds none b] \n} -match glob -result "no layout at *"
test ring-stale "a missing layout also clears the last extraction" -body {
    set here [pwd]
    cd [makeDirectory stale]
    file mkdir build/ring_net/none
    close [open build/ring_net/none/none.ext w]
    set problems [ring_net::run nokit.gds none b]
    set left [file exists build/ring_net/none/none.ext]
    cd $here
    list $problems $left
} -result {{{no layout at nokit.gds}} 0}

cleanupTests
