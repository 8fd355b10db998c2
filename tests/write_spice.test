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
test writer-cascode-ports "the cascoded load's ports in its symbol's order" \
    -body {regexp -line {^\.subckt \S+ (.*)$} [netlist mirror_p_1to4_w6p4_l1p5_cas] -> ports; set ports} \
    -result {in out1 in_mid out1_mid casc_in casc s vdd}
test writer-cascode-fingers "the cascoded load: units under cascodes, the diode's on a gate of its own" \
    -body {
        set text [netlist mirror_p_1to4_w6p4_l1p5_cas]
        list [count {^XMIN_\d+ in_mid in s vdd sky130_fd_pr__pfet_01v8_lvt W=3.2 L=1.5$} $text] \
             [count {^XMCIN_\d+ in casc_in in_mid vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=1$} $text] \
             [count {^XMOUT1_\d+ out1_mid in s vdd sky130_fd_pr__pfet_01v8_lvt W=3.2 L=1.5$} $text] \
             [count {^XMCOUT1_\d+ out1 casc out1_mid vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=1$} $text] \
             [count {^XMD\d+ s vdd s vdd } $text] \
             [count {^XMCD\d+ out1_mid vdd out1_mid vdd sky130_fd_pr__pfet_01v8_lvt W=6 L=1$} $text] \
             [count {^X} $text]
    } -result {2 2 8 8 4 4 28}
test writer-cascode-native "the NMOS mirror's cascodes are natives on the substrate" \
    -body {
        set text [netlist mirror_n_1to1_w18_l3_cas]
        list [count {^XMC(IN|OUT1)_\d+ \S+ \S+ \S+ vss sky130_fd_pr__nfet_03v3_nvt W=3 L=0.9$} $text] \
             [count {^XMCD\d+ in_mid vss in_mid vss sky130_fd_pr__nfet_03v3_nvt } $text]
    } -result {8 4}
test writer-gate-input "the tail: four units with the gate a port" \
    -body {
        set text [netlist mirror_n_gate_4_w0p42_l0p35]
        regexp -line {^\.subckt \S+ (.*)$} $text -> ports
        list $ports [count {^XMOUT1_\d+ out1 g s vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35$} $text] \
             [count {^XMD\d+ s vss s vss } $text]
    } -result {{out1 g s vss} 4 2}
test writer-usage "the writer without an output folder" \
    -body {catch {exec tclsh $::root/prims/write_spice.tcl} message; set message} \
    -match glob -result "usage:*"

test writer-unknown-cell "a cell that is not in the table fails" \
    -body {list [catch {exec tclsh $::root/prims/write_spice.tcl $::out diffpair_nokit} message] \
        [string match "*cell 'diffpair_nokit' is not in the variant table*" $message]} \
    -result {1 1}

cleanupTests
