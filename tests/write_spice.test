package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set out [makeDirectory spice_out]

proc netlist {cell} {
    exec tclsh $::root/prims/write_spice.tcl $::out $cell
    set file [open [file join $::out $cell.spice]]
    set text [read $file]
    close $file
    return $text
}

proc count {pattern text} {
    return [regexp -all -line $pattern $text]
}

test writer-ports "the OTA pair's ports in the symbol's order" \
    -body {regexp -line {^\.subckt \S+ (.*)$} [netlist diffpair_p_w6_l1p5_nf8] -> ports; set ports} \
    -result {da db ga gb s vdd}
test writer-fingers "eight fingers a device and one dummy at each end of both rows" \
    -body {
        set text [netlist diffpair_p_w6_l1p5_nf8]
        list [count {^XMA\d+ da ga s vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=1.5$} $text] \
             [count {^XMB\d+ db gb s vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=1.5$} $text] \
             [count {^XMD\d+ s vdd s vdd } $text]
    } -result {8 8 4}
test writer-ring "a lone ring has its port and no device" \
    -body {
        set text [netlist guard_ring_p_6x4]
        list [count {^\.subckt guard_ring_p_6x4 b$} $text] [count {^X} $text]
    } -result {1 0}
test writer-usage "the writer without an output folder" \
    -body {catch {exec tclsh $::root/prims/write_spice.tcl} message; set message} \
    -match glob -result "usage:*"

test writer-unknown-cell "a cell that is not in the table fails" \
    -body {list [catch {exec tclsh $::root/prims/write_spice.tcl $::out diffpair_nokit} message] \
        [string match "*cell 'diffpair_nokit' is not in the variant table*" $message]} \
    -result {1 1}

cleanupTests
