package require tcltest
namespace import ::tcltest::*

# Switches and switch inverters of the chopped OTA against the banks that draw them

# schematic devices of each bank by role
set banks {
    chopper_swap_tg_w4_l0p35 {
        n     {XMS1AN XMS1BN XMS2AN XMS2BN}
        p     {XMS1AP XMS1BP XMS2AP XMS2BP}
        inv_n {XMI1N XMI2N}
        inv_p {XMI1P XMI2P}
    }
    chopper_steer3_tg_n80_p120_l0p35 {
        n     {XMSO1N XMSO2N XMSO3N}
        p     {XMSO1P XMSO2P XMSO3P}
        inv_n {XMIS1N XMIS2N XMIS3N}
        inv_p {XMIS1P XMIS2P XMIS3P}
    }
    chopper_pulldown_n_w1_l0p35 {
        n     {XMG3P XMG3N}
    }
    chopper_s3_tg_w4_l0p35 {
        n     {XMS3AN XMS3TAN XMS3BN XMS3TBN}
        p     {XMS3AP XMS3TAP XMS3BP XMS3TBP}
        inv_n {XMI3N}
        inv_p {XMI3P}
    }
    chopper_cm_tg_w4_l0p35 {
        n     {XMCMPN XMCMNN}
        p     {XMCMPP XMCMNP}
        inv_n {XMICMN}
        inv_p {XMICMP}
    }
    chopper_short_tg_w4_l0p35 {
        n     {XMSHN}
        p     {XMSHP}
        inv_n {XMISHN}
        inv_p {XMISHP}
    }
}

# prefixes of devices that must be mapped, and the servo amplifier's devices
# that share one of them
set switch_prefixes {XMS XMG XMCM XMSH XMI}
set not_switches {XMSLA XMSLB XMSA XMSB XMST}

set roles {n "NMOS halves" p "PMOS halves" inv_n "NMOS inverters" inv_p "PMOS inverters"}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root prims chopper.tcl]
source [file join $root checks device_map.tcl]

set netlist [file join $root build spice chopper_ota.spice]
if {![file exists $netlist]} {
    puts stderr "error: $netlist is missing (make blocks netlists the schematic)"
    exit 1
}
set file [open $netlist]
set real [read $file]
close $file
set variants [prims::variants]

# Device lines of a netlist as name -> {model parameters}
proc read_devices {text} {
    dict map {name entry} [device_map::read_devices $text] {
        list [lindex $entry 0] [lindex $entry 2]
    }
}

proc same_value {value wanted} {
    expr {[string is double -strict $value]
          && abs($value - $wanted) <= 1e-6 * max(1.0, abs($wanted))}
}

# Model, total W, L and nf that a bank draws for one role
proc drawn_sizes {parameters role} {
    set side [string index $role end]
    set model sky130_fd_pr__[dict get $chopper::models $side]
    if {$role in {n p}} {
        set fingers [dict get $parameters ${side}_fingers]
        set w [expr {[dict get $parameters ${side}_w] * $fingers}]
        return [list $model $w [dict get $parameters ${side}_l] $fingers]
    }
    return [list $model [dict get $parameters inv_${side}_w] [dict get $parameters inv_${side}_l] 1]
}

# Devices a bank draws for one role: a half for every switch on each of its
# sides, and an inverter of each polarity for every phase when it has PMOS
proc drawn_count {parameters role} {
    set sides [chopper::sides [dict get $parameters type]]
    if {$role in {n p}} {
        return [expr {$role in $sides ? [llength [chopper::switches $parameters]] : 0}]
    }
    return [llength [chopper::inverted $parameters]]
}

# Findings of the netlist text against the variant table and the bank map,
# empty when every switch matches its bank
proc switch_findings {text variants banks} {
    set devices [read_devices $text]
    set findings {}
    if {![dict size $devices]} {
        lappend findings "netlist: no device lines"
    }

    set mapped {}
    dict for {bank map} $banks {
        set parameters {}
        foreach entry $variants {
            lassign $entry cell primitive values
            if {$cell eq $bank && $primitive eq "chopper"} {
                set parameters $values
            }
        }
        if {![llength $parameters]} {
            lappend findings "$bank: not a chopper bank in the variant table"
        }
        foreach role [dict keys $map] {
            if {![dict exists $::roles $role]} {
                lappend findings "$bank: unknown role $role"
            }
        }

        foreach {role label} $::roles {
            set names [expr {[dict exists $map $role] ? [dict get $map $role] : {}}]
            foreach name $names {
                if {$name in $mapped} {
                    lappend findings "$name: mapped twice"
                }
                lappend mapped $name
            }
            if {![llength $parameters]} {
                continue
            }
            set count [drawn_count $parameters $role]
            if {[llength $names] != $count} {
                lappend findings "$bank: [llength $names] $label mapped against $count drawn"
            }

            # a role the bank does not draw has no sizes to compare
            if {!$count || ![dict size $devices]} {
                continue
            }
            lassign [drawn_sizes $parameters $role] model w l nf
            foreach name $names {
                if {![dict exists $devices $name]} {
                    lappend findings "$name: missing from the netlist, drawn by $bank"
                    continue
                }
                lassign [dict get $devices $name] found values
                if {$found ne $model} {
                    lappend findings "$name: model $found against $model in $bank"
                }
                foreach key {mult m} {
                    if {[dict exists $values $key] && ![same_value [dict get $values $key] 1]} {
                        lappend findings "$name: $key [dict get $values $key] against 1 in $bank"
                    }
                }
                foreach {key shown wanted} [list w W $w l L $l nf nf $nf] {
                    set wanted [format %.6g $wanted]
                    if {![dict exists $values $key]} {
                        lappend findings "$name: no $shown against $wanted in $bank"
                    } elseif {![same_value [dict get $values $key] $wanted]} {
                        lappend findings "$name: $shown [dict get $values $key] against $wanted in $bank"
                    }
                }
            }
        }
    }

    # switches the map does not know
    set pattern "^([join $::switch_prefixes |])"
    foreach name [dict keys $devices] {
        if {[regexp $pattern $name] && $name ni $mapped && $name ni $::not_switches} {
            lappend findings "$name: not mapped to a bank"
        }
    }
    return $findings
}

# Findings of an edited copy of the real netlist, or of an edited map, that
# the real ones do not give. An edit that finds nothing to change is an
# error, never a pass.
proc planted {map} {
    set text [string map $map $::real]
    if {$text eq $::real} {
        error "nothing to replace for $map"
    }
    return [added_findings $text]
}

proc added_findings {text {banks {}}} {
    if {![llength $banks]} {
        set banks $::banks
    }
    set before [switch_findings $::real $::variants $::banks]
    set added {}
    foreach finding [switch_findings $text $::variants $banks] {
        if {$finding ni $before} {
            lappend added $finding
        }
    }
    return $added
}

proc without {text name} {
    set edited [regsub "(?n)^$name .*\\n(?:\\+.*\\n)*" $text ""]
    if {$edited eq $text} {
        error "no device $name to delete"
    }
    return $edited
}

test real-netlist "the chopped schematic's switches match their banks" -body {
    switch_findings $real $variants $banks
} -result {}

# planted faults
test planted-w "a switch half 5 um wide" -body {
    planted {"XMS1AN inj_pair phi1 load_a vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 "
             "XMS1AN inj_pair phi1 load_a vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5 "}
} -result {{XMS1AN: W 5 against 4 in chopper_swap_tg_w4_l0p35}}

test planted-l "a steer PMOS half at 0.5 um" -body {
    planted {"XMSO2P out2 steer2_b out vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 "
             "XMSO2P out2 steer2_b out vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 "}
} -result {{XMSO2P: L 0.5 against 0.35 in chopper_steer3_tg_n80_p120_l0p35}}

test planted-nf "a steer NMOS half in 16 fingers of the same total width" -body {
    planted {"XMSO1N out phi1 out1 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=80 nf=20 "
             "XMSO1N out phi1 out1 vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=80 nf=16 "}
} -result {{XMSO1N: nf 16 against 20 in chopper_steer3_tg_n80_p120_l0p35}}

test planted-inverter-nf "an inverter in two fingers" -body {
    planted {"XMI1P phi1_b phi1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 "
             "XMI1P phi1_b phi1 vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=2 "}
} -result {{XMI1P: nf 2 against 1 in chopper_swap_tg_w4_l0p35}}

test planted-mult "a switch half repeated by mult" -body {
    set text [regsub {(\nXMS1AP [^\n]*\n\+[^\n]*) mult=1 m=1} $::real {\1 mult=2 m=2}]
    if {$text eq $::real} {
        error "no mult on XMS1AP to change"
    }
    added_findings $text
} -result {{XMS1AP: mult 2 against 1 in chopper_swap_tg_w4_l0p35} {XMS1AP: m 2 against 1 in chopper_swap_tg_w4_l0p35}}

test planted-model "a pulldown drawn as a pfet" -body {
    planted {"XMG3N inn phi3 vss vss sky130_fd_pr__nfet_01v8_lvt "
             "XMG3N inn phi3 vss vss sky130_fd_pr__pfet_01v8_lvt "}
} -result {{XMG3N: model sky130_fd_pr__pfet_01v8_lvt against sky130_fd_pr__nfet_01v8_lvt in chopper_pulldown_n_w1_l0p35}}

test planted-deleted "an inverter taken out" -body {
    added_findings [without $real XMICMP]
} -result {{XMICMP: missing from the netlist, drawn by chopper_cm_tg_w4_l0p35}}

test planted-extra "a switch the map does not know" -body {
    planted {".ends" "XMS9N a phi9 b vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1\n.ends"}
} -result {{XMS9N: not mapped to a bank}}

# The switch lines go but the rest of the OTA stays, so every mapped device
# is reported missing and nothing else.
set missing {}
dict for {bank map} $banks {
    foreach {role label} $roles {
        if {[dict exists $map $role]} {
            foreach name [dict get $map $role] {
                lappend missing "$name: missing from the netlist, drawn by $bank"
            }
        }
    }
}
test planted-no-switches "the netlist without its switches" -body {
    set text [regsub -all "(?n)^([join $switch_prefixes |])\\S* .*\\n(?:\\+.*\\n)*" $real ""]
    list [dict size [read_devices $text]] [added_findings $text]
} -result [list 34 $missing]

# inputs that must never pass
test empty "an empty netlist" -body {
    switch_findings "" $variants $banks
} -result {{netlist: no device lines}}

test garbled "junk bytes" -body {
    switch_findings "\x00\x89PNG\r\n\x1a\n\xff\xfe garbage = 4\n+ W=4 nf=1" $variants $banks
} -result {{netlist: no device lines}}

test one-line "the netlist run together onto its comment line" -body {
    switch_findings [string map {\n " "} $real] $variants $banks
} -result {{netlist: no device lines}}

# parsing and comparison
test numeric "W=4.0 and L=0.350 equal the bank's 4 and 0.35" -body {
    planted {"XMS1BN pair_b phi1 load_b vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 "
             "XMS1BN pair_b phi1 load_b vss sky130_fd_pr__nfet_01v8_lvt L=0.350 W=4.0 "}
} -result {}

test continuation "nf on a continuation line" -body {
    planted {"XMS2AN inj_pair phi2 load_b vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4 nf=1 "
             "XMS2AN inj_pair phi2 load_b vss sky130_fd_pr__nfet_01v8_lvt L=0.35 W=4\n+ nf=1 "}
} -result {}

# faults in the map itself
test map-short "a bank mapped to one PMOS half too few" -body {
    set map $banks
    dict set map chopper_s3_tg_w4_l0p35 p {XMS3AP XMS3TAP XMS3BP}
    added_findings $real $map
} -result {{chopper_s3_tg_w4_l0p35: 3 PMOS halves mapped against 4 drawn} {XMS3TBP: not mapped to a bank}}

test map-inverter "an inverter mapped to the NMOS-only pulldown" -body {
    set map $banks
    dict set map chopper_pulldown_n_w1_l0p35 inv_n {XMISHN}
    added_findings $real $map
} -result {{chopper_pulldown_n_w1_l0p35: 1 NMOS inverters mapped against 0 drawn} {XMISHN: mapped twice}}

test map-unknown-bank "a bank the variant table does not hold" -body {
    set map $banks
    dict set map chopper_short_tg_w8_l0p35 [dict get $map chopper_short_tg_w4_l0p35]
    dict unset map chopper_short_tg_w4_l0p35
    added_findings $real $map
} -result {{chopper_short_tg_w8_l0p35: not a chopper bank in the variant table}}

cleanupTests
