#!/usr/bin/env tclsh
# Schematic writer: one SPICE subcircuit a variant, from the variant table
# alone. It never reads a layout, so LVS compares two views written apart.
#
# usage: tclsh prims/write_spice.tcl OUTDIR [CELL ...]

set here [file dirname [file normalize [info script]]]
source [file join $here guard_ring.tcl]
source [file join $here diffpair.tcl]
source [file join $here mirror.tcl]
source [file join $here mim_array.tcl]
source [file join $here chopper.tcl]

namespace eval spice {}

proc device_line {name drain gate source bulk model w l} {
    return [format "X%s %s %s %s %s sky130_fd_pr__%s W=%s L=%s" \
        $name $drain $gate $source $bulk $model $w $l]
}

proc spice::guard_ring {cell parameters} {
    guard_ring::check $parameters
    return [list ".subckt $cell b" ".ends"]
}

# Each device has its fingers; every row has its dummies at both ends, with
# drain and source on the pair's source and the gate on the bulk.
proc spice::diffpair {cell parameters} {
    set parameters [diffpair::check $parameters]
    dict with parameters {}
    set lines [list ".subckt $cell da db ga gb s $bulk"]
    foreach side {a b} {
        for {set i 1} {$i <= $fingers} {incr i} {
            lappend lines [device_line "M[string toupper $side]$i" d$side g$side s $bulk $device $w $l]
        }
    }
    set count [expr {2 * $dummies * [llength $pattern]}]
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines [device_line MD$i s $bulk s $bulk $device $w $l]
    }
    lappend lines ".ends"
    return $lines
}

# Every finger of every ratio entry is a device, and so is each finger of
# its cascode. The unit row's dummies sit on the source with their gates on
# the bulk; the cascode row's sit on the source of the cascode beside them.
proc spice::mirror {cell parameters} {
    set parameters [mirror::check $parameters]
    dict with parameters {}
    set nets [mirror::drains $ratio $input]
    set cascoded [mirror::cascoded $parameters]
    set gate [mirror::unit_gate $input]
    set lines [list ".subckt $cell [join [mirror::ports $parameters]]"]
    set index 0
    foreach net $nets entry $ratio {
        set name [string toupper $net]
        set drain [expr {$cascoded ? "${net}_mid" : $net}]
        for {set i 1} {$i <= $entry * $fingers} {incr i} {
            lappend lines [device_line M${name}_$i $drain $gate s $bulk $device $w $l]
        }
        if {$cascoded} {
            set cascode_gate [mirror::cascode_gate $input $index]
            for {set i 1} {$i <= $entry * $fingers} {incr i} {
                lappend lines [device_line MC${name}_$i $net $cascode_gate $drain $bulk \
                    $cascode_device $cascode_w $cascode_l]
            }
        }
        incr index
    }
    for {set i 1} {$i <= 2 * $dummies} {incr i} {
        lappend lines [device_line MD$i s $bulk s $bulk $device $w $l]
    }
    if {$cascoded} {
        set neighbour "[lindex $nets [lindex $order 0]]_mid"
        for {set i 1} {$i <= 2 * $dummies} {incr i} {
            lappend lines [device_line MCD$i $neighbour $bulk $neighbour $bulk \
                $cascode_device $cascode_w $cascode_l]
        }
    }
    lappend lines ".ends"
    return $lines
}

# Every unit of a group is its own instance, top plate first. The dummies
# have both plates on the bottom plate and are not written, because LVS drops
# shorted dummies from the layout.
proc spice::mim_array {cell parameters} {
    set parameters [mim_array::check $parameters]
    dict with parameters {}
    set lines [list ".subckt $cell [mim_array::ports $groups]"]
    foreach group $groups {
        set top [mim_array::port $group]
        for {set i 1} {$i <= [mim_array::units $grid $group]} {incr i} {
            lappend lines [format "XC%s_%d %s bottom sky130_fd_pr__cap_mim_m3_1 W=%s L=%s" \
                $group $i $top $w $l]
        }
    }
    lappend lines ".ends"
    return $lines
}

# Every finger of every switch and inverter is a device, NMOS bulks on vss
# and PMOS bulks on vdd
proc spice::chopper {cell parameters} {
    set parameters [chopper::check $parameters]
    set lines [list ".subckt $cell [join [chopper::ports $parameters]]"]
    foreach side {n p} bulk {vss vdd} {
        foreach device [chopper::devices $parameters $side] {
            lassign $device name model w l fingers gate regions
            for {set i 1} {$i <= $fingers} {incr i} {
                lappend lines [device_line M${name}_$i [lindex $regions [expr {$i - 1}]] $gate \
                    [lindex $regions $i] $bulk $model $w $l]
            }
        }
    }
    lappend lines ".ends"
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 1} {
        puts stderr "usage: tclsh prims/write_spice.tcl OUTDIR \[CELL ...\]"
        exit 2
    }
    set out [lindex $argv 0]
    set wanted [lrange $argv 1 end]
    file mkdir $out

    set failed 0
    foreach entry [prims::variants $wanted] {
        lassign $entry cell primitive parameters
        if {[catch {spice::$primitive $cell $parameters} lines]} {
            puts stderr "error: $cell: $lines"
            set failed 1
            continue
        }
        set file [open [file join $out $cell.spice] w]
        puts $file "* $cell: written by prims/write_spice.tcl from prims/variants.tcl"
        puts $file [join $lines \n]
        close $file
    }
    exit $failed
}
