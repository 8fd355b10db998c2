package require tcltest
namespace import ::tcltest::*

# Device map of the chopped OTA against its schematic and the variant table

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root checks device_map.tcl]
set cases [makeDirectory device_map_cases]

set netlist_file [file join $root build spice chopper_ota.spice]
if {![file exists $netlist_file]} {
    puts stderr "error: $netlist_file is missing (make blocks netlists the schematic)"
    exit 1
}
proc slurp {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}
set netlist [slurp $netlist_file]
set map [slurp [file join $root blocks chopper_ota devices.tcl]]
set table [slurp [file join $root prims variants.tcl]]

# Map text with the line of one device replaced, or removed when the
# replacement is empty
proc map_with {device replacement} {
    set lines {}
    set found 0
    foreach line [split $::map \n] {
        if {[regexp "^device\\s+$device\\s" $line]} {
            set found 1
            if {$replacement ne ""} {
                lappend lines $replacement
            }
            continue
        }
        lappend lines $line
    }
    if {!$found} {
        error "no line for $device in the map"
    }
    return [join $lines \n]
}

proc findings {args} {
    lsort [device_map::check {*}$args]
}

test map-clean "every device of the schematic on its own unit" \
    -body {device_map::check $map $netlist} -result {}
test map-counts "85 devices on 24 instances" -body {
    set parsed [device_map::read_map $map]
    list [dict size [dict get $parsed devices]] [dict size [dict get $parsed instances]] \
        [dict size [device_map::read_devices $netlist]]
} -result {85 24 85}

test map-missing "a device left out of the map" \
    -body {findings [map_with XMT ""] $netlist} \
    -result {{XMT: not in the map} {tail: unit mout1 draws no device of the schematic}}
test map-twice "a device mapped twice" \
    -body {findings "$map\ndevice XM1A pair ma" $netlist} -result {{XM1A: mapped twice}}
test map-shared-unit "two devices onto one unit" \
    -body {findings [map_with XM1B "device XM1B pair ma"] $netlist} \
    -result {{XM1A, XM1B: all mapped onto pair unit ma} {pair: unit mb draws no device of the schematic}}
test map-wrong-l "the input pair's variant at L 1.5 in the table" -body {
    set path [file join $::cases variants_long_pair.tcl]
    set text [string map {"w 5 l 1 fingers 16 pattern" "w 5 l 1.5 fingers 16 pattern"} $::table]
    if {$text eq $::table} {
        error "the pair's entry was not found in the table"
    }
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    findings $map $netlist $path
} -result {{XM1A: L 1 in the schematic, 1.5 in pair (diffpair_n_w5_l1_nf16) unit ma} {XM1B: L 1 in the schematic, 1.5 in pair (diffpair_n_w5_l1_nf16) unit mb}}
test map-wider "a schematic device whose W changed" -body {
    set changed [regsub {(XM1A [^\n]*?) W=80 } $netlist {\1 W=96 }]
    if {$changed eq $netlist} {
        error "XM1A's W=80 was not found"
    }
    findings $map $changed
} -result {{XM1A: W 6 a finger in the schematic, 5 in pair (diffpair_n_w5_l1_nf16) unit ma}}
test map-fingers "a schematic device with a finger more at the same W a finger" -body {
    set changed [regsub {(XMVR [^\n]*?) W=40 nf=8 } $netlist {\1 W=45 nf=9 }]
    if {$changed eq $netlist} {
        error "XMVR's size was not found"
    }
    findings $map $changed
} -result {{XMVR: 9 x 1 fingers in the schematic, 8 in vcm_leg (mirror_n_gate_1_w40_l1) unit mout1}}
test map-model "a schematic device of the other polarity" -body {
    set changed [regsub {(XMSLB [^\n]*?)pfet_01v8_lvt} $netlist {\1nfet_01v8_lvt}]
    findings $map $changed
} -result {{XMSLB: model sky130_fd_pr__nfet_01v8_lvt in the schematic, sky130_fd_pr__pfet_01v8_lvt in servo_load (mirror_p_1to1_w1_l1) unit mout1}}
test map-garbled "a garbled map line names its device" \
    -body {findings [map_with XM1B "device XM1B \{pair mb"] $netlist} -match glob \
    -result {{XM1B: line * of the map is garbled} {XM1B: not in the map} {pair: unit mb draws no device of the schematic}}
test map-short-line "a device line without its unit" \
    -body {findings [map_with XM1B "device XM1B pair"] $netlist} -match glob \
    -result {{XM1B: line * must read device NAME INSTANCE UNIT} {XM1B: not in the map} {pair: unit mb draws no device of the schematic}}
test map-unknown-command "a line that is neither an instance nor a device" \
    -body {findings "$map\nplace XM1A pair" $netlist} -match glob \
    -result {{XM1A: line * is neither an instance nor a device}}
test map-unknown-unit "a unit the variant does not have" \
    -body {findings [map_with XM1B "device XM1B pair mc"] $netlist} \
    -result {{XM1B: diffpair_n_w5_l1_nf16 has no unit mc} {pair: unit mb draws no device of the schematic}}
test map-unknown-instance "a device on an instance the map does not name" \
    -body {findings [map_with XMT "device XMT tails mout1"] $netlist} \
    -result {{XMT: instance tails is not in the map} {tail: unit mout1 draws no device of the schematic}}
test map-unknown-variant "an instance of a variant that is not in the table" \
    -body {findings [string map {"mirror_n_gate_4_w0p42_l0p35" "mirror_n_gate_4_w0p42_l0p5"} $map] $netlist} \
    -result {{tail: variant mirror_n_gate_4_w0p42_l0p5 is not in the variant table}}
test map-extra "a map entry with no device in the schematic" \
    -body {findings "$map\ndevice XM9 pair ma" $netlist} -result {{XM9: mapped but not in the netlist}}
test map-empty-netlist "a netlist with no device line" \
    -body {findings $map ".subckt chopper_ota vdd vss\n.ends"} -result {{netlist: no device line found}}

# the command

set script [file join $root checks device_map.tcl]
proc run {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    return [list $status [lindex [split $output \n] end]]
}
test map-command-clean "the command passes the shipped map" \
    -body {run [file join $root blocks chopper_ota devices.tcl] $netlist_file} \
    -result {0 {PASS device_map: 85 devices on 24 instances}}
test map-command-finding "the command fails on a finding" -body {
    set path [file join $cases twice.tcl]
    set file [open $path w]
    puts $file "$map\ndevice XM1A pair ma"
    close $file
    run $path $netlist_file
} -result {1 {device_map: 85 devices on 24 instances, 1 findings}}
test map-command-missing "the command fails on a missing netlist" \
    -body {run [file join $root blocks chopper_ota devices.tcl] [file join $cases none.spice]} \
    -match glob -result {1 {error: *none.spice is missing}}
test map-command-usage "the command without its files" \
    -body {lindex [run] 0} -result 1

cleanupTests
