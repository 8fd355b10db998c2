package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic_stubs.tcl]
source [file join $root prims mirror.tcl]

set unit {device pfet_01v8_lvt w 3.2 l 1.5 fingers 2 ratio {1 4} dummies 2 bulk vdd}

# Draw with some parameters changed; returns the error text, or "drawn"
proc try_mirror {args} {
    stubs::reset
    set parameters [dict replace $::unit {*}$args]
    if {[catch {mirror test_mirror $parameters} message]} {
        if {$::stubs::calls != 0} {
            return "drew $::stubs::calls times before: $message"
        }
        return $message
    }
    return drawn
}

# Offset of each device's centroid from the row's centre, in finger pairs
proc centroid_offsets {order} {
    set centre [expr {([llength $order] - 1) / 2.0}]
    set sums {}
    set counts {}
    for {set i 0} {$i < [llength $order]} {incr i} {
        dict incr counts [lindex $order $i]
        dict incr sums [lindex $order $i] $i
    }
    set offsets {}
    foreach device [lsort -integer [dict keys $counts]] {
        lappend offsets [expr {[dict get $sums $device] / double([dict get $counts $device]) - $centre}]
    }
    return $offsets
}

# ratio entries

test mirror-ratio-zero "a ratio entry below 1 stops the generator" \
    -body {try_mirror ratio {1 0}} -result "mirror: parameter 'ratio' entry 0 is below 1 unit"
test mirror-ratio-input-zero "an input of no units" \
    -body {try_mirror ratio {0 4}} -result "mirror: parameter 'ratio' entry 0 is below 1 unit"
test mirror-ratio-fraction "a fractional entry" \
    -body {try_mirror ratio {1 0.5}} -result "mirror: parameter 'ratio' entry '0.5' must be a whole number of units"
test mirror-ratio-alone "an input with no output" \
    -body {try_mirror ratio 1} -match glob -result "mirror: parameter 'ratio' = '1' must list the input and at least one output"
test mirror-ratio-garbled "a ratio that is not a list" \
    -body {try_mirror ratio "\{1 4"} -match glob -result "mirror: parameter 'ratio'*must list*"
test mirror-ratio-one "1:1 of four-finger units is drawn" -body {try_mirror ratio {1 1} fingers 4} -result drawn
test mirror-ratio-two-outputs "1:1:4 with four-finger units is drawn" \
    -body {try_mirror ratio {1 1 4} fingers 4} -result drawn

# fingers against the ratio

test mirror-fingers-odd "a three-finger input cannot share its drain" \
    -body {try_mirror fingers 3} -match glob -result "mirror: parameter 'fingers' = 3 gives 1 x 3 fingers*"
test mirror-fingers-one "a one-finger input is drawn on islands of its own" \
    -body {try_mirror fingers 1 w 0.42} -result drawn
test mirror-islands-even "one-finger units with even entries stay in one row of pairs" \
    -body {dict get [mirror::check [dict replace $::unit fingers 1 ratio {2 4}]] islands} -result 0
test mirror-islands-odd "an odd entry of one-finger units puts every finger on an island" \
    -body {
        set parameters [mirror::check [dict replace $::unit fingers 1 ratio {1 1 1 2}]]
        list [dict get $parameters islands] [dict get $parameters order]
    } -result {1 {3 0 1 2 3}}
test mirror-island-plan "islands from source to drain, dummies on the outer nets of the end islands" \
    -body {mirror::island_plan {1 0 1} {s s} {in out1} 2} \
    -result {{{dummy dummy 1} {s s s out1}} {0 {s in}} {{1 dummy dummy} {s out1 out1 out1}}}
test mirror-island-plan-turned "the same islands with the devices the other way round" \
    -body {mirror::island_plan {0 1 0} {s s} {in out1} 1} \
    -result {{{dummy 0} {s s in}} {1 {s out1}} {{0 dummy} {s in in}}}
test mirror-fingers-centre "two devices with an odd number of pairs" \
    -body {try_mirror ratio {1 1 4}} -match glob -result "mirror: parameter 'fingers' = 2 leaves 2 devices with an odd number*"

# lengths and widths at the limits

test mirror-l-below "L just below 0.35 um" \
    -body {try_mirror l 0.345} -match glob -result "mirror: parameter 'l' = 0.345 is below the minimum of 0.35 um"
test mirror-l-at "L of 0.35 um is drawn" -body {try_mirror l 0.35} -result drawn
test mirror-w-below "W just below 0.42 um" \
    -body {try_mirror w 0.415} -match glob -result "mirror: parameter 'w' = 0.415 is below*"
test mirror-w-at "W of 0.42 um is drawn" -body {try_mirror w 0.42} -result drawn

# the native: its model range, then its place

test mirror-native-short "a native L just below 0.5 um" \
    -body {try_mirror device nfet_03v3_nvt l 0.495 bulk vss} \
    -result "mirror: parameter 'l' = 0.495 is below the minimum of 0.5 um"
test mirror-native-long "a native L just above 0.9 um" \
    -body {try_mirror device nfet_03v3_nvt l 0.905 bulk vss} \
    -result "mirror: parameter 'l' = 0.905 is above the maximum of 0.9 um for nfet_03v3_nvt"
test mirror-native-diode "a native inside its range still cannot be the diode" \
    -body {try_mirror device nfet_03v3_nvt l 0.9 bulk vss} -match glob \
    -result "mirror: parameter 'device' = 'nfet_03v3_nvt' cannot be the diode of a mirror*"

# other parameters

test mirror-dummies-none "no dummies" \
    -body {try_mirror dummies 0} -result "mirror: parameter 'dummies' = 0 is below the minimum of 1"
test mirror-device-kit "a device of another kit" \
    -body {try_mirror device nokit_pfet} -match glob -result "mirror: parameter 'device' = 'nokit_pfet' is not one of*"
test mirror-bulk "a bulk that is not a net name" \
    -body {try_mirror bulk VDD!} -result "mirror: parameter 'bulk' = 'VDD!' is not a net name"
test mirror-bulk-source "a bulk named as the common source" \
    -body {try_mirror bulk s} -result "mirror: parameter 'bulk' = 's' is already a port of mirror"
test mirror-bulk-output "a bulk named as the second output of a 1:1:4" \
    -body {try_mirror ratio {1 1 4} fingers 4 bulk out2} -result "mirror: parameter 'bulk' = 'out2' is already a port of mirror"
test mirror-bulk-free "out2 is free as a bulk name when there is one output" \
    -body {try_mirror bulk out2} -result drawn
test mirror-missing "a missing parameter" \
    -body {stubs::reset; catch {mirror t [dict remove $::unit ratio]} m; set m} \
    -result "mirror: parameter 'ratio' is missing"
test mirror-unknown "an unknown parameter" \
    -body {try_mirror cascode nfet_03v3_nvt} -result "mirror: parameter 'cascode' is not a parameter of mirror"

# cascode row

set cascode {cascode_device pfet_01v8_lvt cascode_w 6 cascode_l 1}
set native {device nfet_01v8_lvt bulk vss cascode_device nfet_03v3_nvt cascode_w 3}

test mirror-cascode "the OTA load with its cascodes is drawn" \
    -body {try_mirror {*}$cascode} -result drawn
test mirror-cascode-partial "a cascode device with no width or length" \
    -body {try_mirror cascode_device pfet_01v8_lvt} -result "mirror: parameter 'cascode_w' is missing"
test mirror-cascode-length-only "a cascode length alone" \
    -body {try_mirror cascode_l 1} -result "mirror: parameter 'cascode_device' is missing"
test mirror-cascode-polarity "a native cascode over PMOS units" \
    -body {try_mirror cascode_device nfet_03v3_nvt cascode_w 3 cascode_l 0.9} \
    -result "mirror: parameter 'cascode_device' = 'nfet_03v3_nvt' is not of the same polarity as 'pfet_01v8_lvt'"
test mirror-cascode-polarity-p "a PMOS cascode over NMOS units" \
    -body {try_mirror device nfet_01v8_lvt bulk vss {*}$cascode} -match glob \
    -result "mirror: parameter 'cascode_device' = 'pfet_01v8_lvt' is not of the same polarity*"
test mirror-cascode-kit "a cascode of another kit" \
    -body {try_mirror {*}$cascode cascode_device nokit_pfet} -match glob \
    -result "mirror: parameter 'cascode_device' = 'nokit_pfet' is not one of*"
test mirror-cascode-short "a cascode L just below 0.35 um" \
    -body {try_mirror {*}$cascode cascode_l 0.345} \
    -result "mirror: parameter 'cascode_l' = 0.345 is below the minimum of 0.35 um"
test mirror-cascode-at "a cascode L of 0.35 um is drawn" \
    -body {try_mirror {*}$cascode cascode_l 0.35} -result drawn
test mirror-cascode-narrow "a cascode W just below 0.42 um" \
    -body {try_mirror {*}$cascode cascode_w 0.415} -match glob \
    -result "mirror: parameter 'cascode_w' = 0.415 is below*"
test mirror-native-cascode-short "a native cascode L just below 0.5 um" \
    -body {try_mirror {*}$native cascode_l 0.495} \
    -result "mirror: parameter 'cascode_l' = 0.495 is below the minimum of 0.5 um"
test mirror-native-cascode-long "a native cascode L just above 0.9 um" \
    -body {try_mirror {*}$native cascode_l 0.905} \
    -result "mirror: parameter 'cascode_l' = 0.905 is above the maximum of 0.9 um for nfet_03v3_nvt"
test mirror-native-cascode-ends "native cascodes at 0.5 and 0.9 um are drawn" \
    -body {list [try_mirror {*}$native cascode_l 0.5] [try_mirror {*}$native cascode_l 0.9]} \
    -result {drawn drawn}
test mirror-bulk-cascode-gate "a bulk named as a cascode gate" \
    -body {try_mirror {*}$cascode bulk casc} -result "mirror: parameter 'bulk' = 'casc' is already a port of mirror"
test mirror-bulk-inner "a bulk named as a copy's inner drain" \
    -body {try_mirror {*}$cascode bulk out1_mid} -result "mirror: parameter 'bulk' = 'out1_mid' is already a port of mirror"
test mirror-bulk-casc-free "casc is free as a bulk name with no cascode" \
    -body {try_mirror bulk casc} -result drawn
test mirror-ports-cascode "ports of the cascoded load" \
    -body {mirror::ports [mirror::check [dict merge $::unit $cascode]]} \
    -result {in out1 in_mid out1_mid casc_in casc s vdd}
test mirror-cascode-islands "a 1:1:4 cascode row: one diffusion a run of one device, dummies on their neighbour" \
    -body {
        set parameters [mirror::check [dict merge $::unit $native {w 0.5 l 1 fingers 4 ratio {1 1 4} dummies 1 cascode_l 0.5}]]
        set islands [mirror::cascode_plan [dict get $parameters order] {in out1 out2} 1]
        lmap island $islands {
            lassign $island gates regions
            list [lsort -unique $gates] [lsort -unique $regions] [llength $gates]
        }
    } -result {{{2 dummy} {out2 out2_mid} 3} {0 {in in_mid} 2} {2 {out2 out2_mid} 2} {1 {out1 out1_mid} 2} {2 {out2 out2_mid} 8} {1 {out1 out1_mid} 2} {2 {out2 out2_mid} 2} {0 {in in_mid} 2} {{2 dummy} {out2 out2_mid} 3}}

# the diode's own cascode size

set own {input_cascode_w 8 input_cascode_l 0.5}

test mirror-input-cascode "the OTA load with a diode cascode of its own size is drawn" \
    -body {try_mirror {*}$cascode {*}$own} -result drawn
test mirror-input-cascode-alone "an own diode cascode size on a mirror without cascodes" \
    -body {try_mirror {*}$own} \
    -result "mirror: parameter 'input_cascode_w' needs a cascode row (cascode_device, cascode_w and cascode_l)"
test mirror-input-cascode-gate "an own diode cascode size with the gate a port" \
    -body {try_mirror {*}$cascode {*}$own input gate} -match glob \
    -result "mirror: parameter 'input_cascode_w' needs a diode input*"
test mirror-input-cascode-width-only "an own diode cascode width with no length" \
    -body {try_mirror {*}$cascode input_cascode_w 8} -result "mirror: parameter 'input_cascode_l' is missing"
test mirror-input-cascode-short "an own diode cascode L just below 0.35 um" \
    -body {try_mirror {*}$cascode {*}$own input_cascode_l 0.345} \
    -result "mirror: parameter 'input_cascode_l' = 0.345 is below the minimum of 0.35 um"
test mirror-input-cascode-narrow "an own diode cascode W just below 0.42 um" \
    -body {try_mirror {*}$cascode {*}$own input_cascode_w 0.415} -match glob \
    -result "mirror: parameter 'input_cascode_w' = 0.415 is below*"
test mirror-input-cascode-garbled "an own diode cascode width that is no number" \
    -body {try_mirror {*}$cascode {*}$own input_cascode_w 8u} -match glob \
    -result "mirror: parameter 'input_cascode_w' must be a number*"
test mirror-cascode-sizes "the diode's cascode at its own size, the copies' at the row's" \
    -body {mirror::cascode_sizes [mirror::check [dict merge $::unit $cascode $own]]} \
    -result {0 {8 0.5} 1 {6 1}}

# gate input

test mirror-input-gate "four units with the gate a port" \
    -body {try_mirror input gate ratio 4} -result drawn
test mirror-input-none "no entry at all" \
    -body {try_mirror input gate ratio {}} -result "mirror: parameter 'ratio' = '' must list at least one output"
test mirror-input-unknown "an input that is neither diode nor gate" \
    -body {try_mirror input mirror} -match glob \
    -result "mirror: parameter 'input' = 'mirror' is not diode*"
test mirror-input-native "a native may take its gate from a port" \
    -body {try_mirror device nfet_03v3_nvt l 0.5 bulk vss input gate} -result drawn
test mirror-bulk-gate "a bulk named as the gate port" \
    -body {try_mirror input gate bulk g} -result "mirror: parameter 'bulk' = 'g' is already a port of mirror"
test mirror-ports-gate "ports of a cascoded two-output copy with the gate a port" \
    -body {mirror::ports [mirror::check [dict merge $::unit $native {l 2 input gate cascode_l 0.9}]]} \
    -result {out1 out2 out1_mid out2_mid g casc s vss}

# placement

test mirror-order-1to4 "1:4 puts the input's pair in the centre" \
    -body {mirror::order {1 4}} -result {1 1 0 1 1}
test mirror-order-4to1 "4:1 with the entries the other way round" \
    -body {mirror::order {4 1}} -result {0 0 1 0 0}
test mirror-order-1to1 "1:1 of two pairs each is ABBA" \
    -body {mirror::order {2 2}} -result {0 1 1 0}
test mirror-centroids "every shipped variant in one row has every centroid at the centre" -body {
    set offsets {}
    foreach entry [prims::variants] {
        lassign $entry cell primitive parameters
        if {$primitive ne "mirror"} continue
        set parameters [mirror::check $parameters]
        if {[dict get $parameters islands]} continue
        foreach offset [centroid_offsets [dict get $parameters order]] {
            if {abs($offset) > 1e-9} {
                lappend offsets "$cell $offset"
            }
        }
    }
    set offsets
} -result {}

# One-finger devices have no common centroid with each other, so on islands
# only the devices with an even finger count are held to the centre.
test mirror-centroids-islands "shipped island variants: even devices at the centre, odd ones listed" -body {
    set result {}
    foreach entry [prims::variants] {
        lassign $entry cell primitive parameters
        if {$primitive ne "mirror"} continue
        set parameters [mirror::check $parameters]
        if {![dict get $parameters islands]} continue
        set odd {}
        foreach offset [centroid_offsets [dict get $parameters order]] entry [dict get $parameters ratio] {
            if {$entry % 2} {
                lappend odd $entry
            } elseif {abs($offset) > 1e-9} {
                lappend result "$cell $offset"
            }
        }
        lappend result "$cell [llength $odd]"
    }
    set result
} -result {{mirror_n_1to1x4_w0p42_l0p35 5} {mirror_p_1to1to1to2_w2p1_l4 3} {mirror_n_gate_1_w0p42_l0p35 1} {mirror_nvt_gate_1_w0p42_l0p9_cas 1} {mirror_p_gate_1_w0p65_l1p5 1} {mirror_p_gate_1_w4p8_l1p5_cas 1} {mirror_p_1to1_w1_l1 2}}
test mirror-centroids-odd "an uneven ratio whose counts differ in both orders" -body {
    list [centroid_offsets [mirror::order {3 6}]] [centroid_offsets [mirror::order {6 3}]]
} -result {{0.0 0.0} {0.0 0.0}}
test mirror-counts "1:1:4 of four-finger units has 2, 2 and 8 pairs" -body {
    set order [dict get [mirror::check [dict replace $::unit ratio {1 1 4} fingers 4]] order]
    list [llength [lsearch -all $order 0]] [llength [lsearch -all $order 1]] \
        [llength [lsearch -all $order 2]]
} -result {2 2 8}

cleanupTests
