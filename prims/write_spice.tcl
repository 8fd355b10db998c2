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
# drain and source on the outermost region (the pair's source, or a one-finger
# pair's drains) and the gate on the bulk.
proc spice::diffpair {cell parameters} {
    set parameters [diffpair::check $parameters]
    dict with parameters {}
    set lines [list ".subckt $cell da db ga gb s $bulk"]
    foreach side {a b} {
        for {set i 1} {$i <= $fingers} {incr i} {
            lappend lines [device_line "M[string toupper $side]$i" d$side g$side s $bulk $device $w $l]
        }
    }
    set count [expr {$dummies * [llength $pattern]}]
    lassign [diffpair::end_nets $unit_fingers] left right
    for {set i 1} {$i <= 2 * $count} {incr i} {
        set net [expr {$i <= $count ? $left : $right}]
        lappend lines [device_line MD$i $net $bulk $net $bulk $device $w $l]
    }
    lappend lines ".ends"
    return $lines
}

# Every finger of every ratio entry is a device, and so is each finger of
# its cascode. The unit row's dummies sit on the source with their gates on
# the bulk; the cascode row's sit on the source of the cascode beside them.
# On one-finger islands the right-hand dummies sit on the last island's
# outer net instead.
proc spice::mirror {cell parameters} {
    set parameters [mirror::check $parameters]
    dict with parameters {}
    set nets [mirror::drains $ratio $input]
    set cascoded [mirror::cascoded $parameters]
    set gate [mirror::unit_gate $input]
    set lines [list ".subckt $cell [join [mirror::ports $parameters]]"]
    if {$cascoded} {
        set sizes [mirror::cascode_sizes $parameters]
    }
    set index 0
    foreach net $nets entry $ratio {
        set name [string toupper $net]
        set drain [expr {$cascoded ? "${net}_mid" : $net}]
        for {set i 1} {$i <= $entry * $fingers} {incr i} {
            lappend lines [device_line M${name}_$i $drain $gate s $bulk $device $w $l]
        }
        if {$cascoded} {
            set cascode_gate [mirror::cascode_gate $input $index]
            lassign [dict get $sizes $index] size_w size_l
            for {set i 1} {$i <= $entry * $fingers} {incr i} {
                lappend lines [device_line MC${name}_$i $net $cascode_gate $drain $bulk \
                    $cascode_device $size_w $size_l]
            }
        }
        incr index
    }
    set first [lindex $order 0]
    set final [lindex $order end]
    set right [expr {$islands ? [lindex $nets $final] : "s"}]
    if {$islands && $cascoded} {
        set right "[lindex $nets $final]_mid"
    }
    for {set i 1} {$i <= 2 * $dummies} {incr i} {
        set net [expr {$i <= $dummies ? "s" : $right}]
        lappend lines [device_line MD$i $net $bulk $net $bulk $device $w $l]
    }
    if {$cascoded} {
        for {set i 1} {$i <= 2 * $dummies} {incr i} {
            if {$i <= $dummies} {
                set index $first
                set net "[lindex $nets $first]_mid"
            } else {
                set index $final
                set net [expr {$islands ? [lindex $nets $final] : "[lindex $nets $final]_mid"}]
            }
            lassign [dict get $sizes $index] size_w size_l
            lappend lines [device_line MCD$i $net $bulk $net $bulk $cascode_device $size_w $size_l]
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
