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
test writer-mirror-ports "the 1:1:4 mirror's ports in its symbol's order" \
    -body {regexp -line {^\.subckt \S+ (.*)$} [netlist mirror_n_1to1to4_w2_l1] -> ports; set ports} \
    -result {in out1 out2 s vss}
test writer-mirror-fingers "the OTA load: two input fingers, eight output fingers, two dummies at each end" \
    -body {
        set text [netlist mirror_p_1to4_w6p4_l1p5]
        list [count {^XMIN_\d+ in in s vdd sky130_fd_pr__pfet_01v8_lvt W=3.2 L=1.5$} $text] \
             [count {^XMOUT1_\d+ out1 in s vdd sky130_fd_pr__pfet_01v8_lvt W=3.2 L=1.5$} $text] \
             [count {^XMD\d+ s vdd s vdd } $text] [count {^X} $text]
    } -result {2 8 4 14}
test writer-mirror-two-outputs "the 1:1:4 mirror's fingers by output" \
    -body {
        set text [netlist mirror_n_1to1to4_w2_l1]
        list [count {^XMIN_\d+ in in s vss } $text] [count {^XMOUT1_\d+ out1 in s vss } $text] \
             [count {^XMOUT2_\d+ out2 in s vss } $text]
    } -result {4 4 16}
test writer-usage "the writer without an output folder" \
    -body {catch {exec tclsh $::root/prims/write_spice.tcl} message; set message} \
    -match glob -result "usage:*"

test writer-unknown-cell "a cell that is not in the table fails" \
    -body {list [catch {exec tclsh $::root/prims/write_spice.tcl $::out diffpair_nokit} message] \
        [string match "*cell 'diffpair_nokit' is not in the variant table*" $message]} \
    -result {1 1}

cleanupTests
