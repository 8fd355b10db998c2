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
test writer-input-cascode "the OTA's cascoded load: the diode's cascode at its own size" \
    -body {
        set text [netlist mirror_p_1to4_w9p6_l1p5_cas]
        list [count {^XMCIN_\d+ in casc_in in_mid vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5$} $text] \
             [count {^XMCOUT1_\d+ out1 casc out1_mid vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1$} $text] \
             [count {^XMIN_\d+ in_mid in s vdd sky130_fd_pr__pfet_01v8_lvt W=4.8 L=1.5$} $text] \
             [count {^XMOUT1_\d+ out1_mid in s vdd sky130_fd_pr__pfet_01v8_lvt W=4.8 L=1.5$} $text]
    } -result {2 8 2 8}
test writer-islands "the PMOS bias copies: one finger a unit, right-hand dummy on the last island's drain" \
    -body {
        set text [netlist mirror_p_1to1to1to2_w2p1_l4]
        list [count {^XMIN_1 in in s vdd } $text] [count {^XMOUT3_\d+ out3 in s vdd } $text] \
             [count {^XMD1 s vdd s vdd } $text] [count {^XMD2 out3 vdd out3 vdd } $text] [count {^X} $text]
    } -result {1 2 1 1 7}
test writer-one-finger-pair "the servo's pair: one finger a device, dummies on the drains" \
    -body {
        set text [netlist diffpair_n_w0p42_l8_nf1]
        list [count {^XMA1 da ga s vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=8$} $text] \
             [count {^XMB1 db gb s vss } $text] [count {^XMD1 da vss da vss } $text] \
             [count {^XMD2 db vss db vss } $text] [count {^X} $text]
    } -result {1 1 1 1 4}
test writer-gate-input "the tail: four units with the gate a port" \
    -body {
        set text [netlist mirror_n_gate_4_w0p42_l0p35]
        regexp -line {^\.subckt \S+ (.*)$} $text -> ports
        list $ports [count {^XMOUT1_\d+ out1 g s vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35$} $text] \
             [count {^XMD\d+ s vss s vss } $text]
    } -result {{out1 g s vss} 4 2}

# chopper switch banks

test writer-swap-ports "the input swap's ports" \
    -body {regexp -line {^\.subckt \S+ (.*)$} [netlist chopper_swap_tg_w4_l0p35] -> ports; set ports} \
    -result {a1 b1 a2 b2 phi1 phi2 vdd vss}
test writer-swap-gates "the swap's gates: phi1 on a1-b1 and a2-b2, phi2 across" \
    -body {
        set text [netlist chopper_swap_tg_w4_l0p35]
        list [count {^XMS[12]N_1 (a1 phi1 b1|a2 phi1 b2) vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35$} $text] \
             [count {^XMS[34]N_1 (a1 phi2 b2|a2 phi2 b1) vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35$} $text] \
             [count {^XMS[12]P_1 (a1 phi1_b b1|a2 phi1_b b2) vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35$} $text] \
             [count {^XMS[34]P_1 (a1 phi2_b b2|a2 phi2_b b1) vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35$} $text] \
             [count {^X} $text]
    } -result {2 2 2 2 12}
test writer-steer-ports "the output steer's ports" \
    -body {regexp -line {^\.subckt \S+ (.*)$} [netlist chopper_steer3_tg_n80_p120_l0p35] -> ports; set ports} \
    -result {in out1 out2 out3 phi1 phi2 phi3 vdd vss}
test writer-steer-fingers "each steer switch: 20 NMOS fingers on the phase, 30 PMOS on its complement" \
    -body {
        set text [netlist chopper_steer3_tg_n80_p120_l0p35]
        set counts {}
        foreach i {1 2 3} {
            lappend counts \
                [count "^XMS${i}N_\\d+ (in phi$i out$i|out$i phi$i in) vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35\$" $text] \
                [count "^XMS${i}P_\\d+ (in phi${i}_b out$i|out$i phi${i}_b in) vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35\$" $text]
        }
        lappend counts [count {^X} $text]
    } -result {20 30 20 30 20 30 156}
test writer-steer-inverters "the steer's inverters drive phiN_b from the rails" \
    -body {
        set text [netlist chopper_steer3_tg_n80_p120_l0p35]
        list [count {^XMI_PHI(\d)N_1 phi(\d)_b phi\2 vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35$} $text] \
             [count {^XMI_PHI(\d)P_1 phi(\d)_b phi\2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1$} $text] \
             [count {^XMI_} $text]
    } -result {3 3 6}
test writer-pulldown "the NMOS pulldown has no vdd and no PMOS" \
    -body {
        set text [netlist chopper_pulldown_n_w1_l0p35]
        regexp -line {^\.subckt \S+ (.*)$} $text -> ports
        list $ports [count {^XMS\dN_1 g\d phi vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35$} $text] \
             [count {pfet} $text] [count {vdd} $text]
    } -result {{g1 g2 phi vss} 2 0 0}

test writer-usage "the writer without an output folder" \
    -body {catch {exec tclsh $::root/prims/write_spice.tcl} message; set message} \
    -match glob -result "usage:*"

test writer-unknown-cell "a cell that is not in the table fails" \
    -body {list [catch {exec tclsh $::root/prims/write_spice.tcl $::out diffpair_nokit} message] \
        [string match "*cell 'diffpair_nokit' is not in the variant table*" $message]} \
    -result {1 1}

cleanupTests
