#!/usr/bin/env tclsh
# Merged extraction against signoff's per-finger one and the schematic
#
# usage: tclsh checks/merged_extraction.tcl CELL MERGED PER_FINGER SCHEMATIC

set here [file dirname [file normalize [info script]]]
source [file join $here .. extract merge.tcl]

namespace eval merged_extraction {
    # junction sums and capacitance per net, relative
    variable tolerance 0.01
    # below this a per-net sum counts as zero (um2, um and F)
    variable floor {area 1e-6 perimeter 1e-6 farads 1e-19}
}

proc merged_extraction::add {dictionary key value} {
    upvar 1 $dictionary sums
    dict set sums $key [expr {[merge::dict_or $sums [list $key]] + $value}]
}

# Junction area and perimeter summed per net, each device times m
proc merged_extraction::junctions {netlist} {
    set sums {}
    foreach device [dict get $netlist devices] {
        lassign $device name nets model values
        if {![merge::is_mos $model]} {
            continue
        }
        set copies [dict get $values m]
        foreach {area perimeter} {ad pd as ps} node [list [lindex $nets 0] [lindex $nets 2]] {
            add sums [list $node area] [expr {$copies * [dict get $values $area]}]
            add sums [list $node perimeter] [expr {$copies * [dict get $values $perimeter]}]
        }
    }
    return $sums
}

# Capacitance summed per net, a capacitor counting on both of its nets
proc merged_extraction::capacitance {netlist} {
    set sums {}
    foreach capacitor [dict get $netlist capacitors] {
        lassign $capacitor a b farads
        if {$a eq $b} {
            continue
        }
        add sums [list $a farads] $farads
        add sums [list $b farads] $farads
    }
    return $sums
}

# Total W (times m) of each parallel group
proc merged_extraction::widths {netlist} {
    set sums {}
    foreach device [dict get $netlist devices] {
        lassign $device name nets model values
        set key [merge::group_key $model $nets [dict get $values w] [dict get $values l]]
        add sums $key [expr {[dict get $values m] * [dict get $values w]}]
    }
    return $sums
}

# Relative difference of two sums, judged against the tolerance; a pair of
# values both under the floor agrees
proc merged_extraction::differs {candidate reference floor tolerance} {
    set larger [expr {max(abs($candidate), abs($reference))}]
    if {$larger < $floor} {
        return 0
    }
    return [expr {abs($candidate - $reference) > $tolerance * $larger}]
}

# Compare two per-net sums ({{net kind} value ...}); returns {worst findings}
# with worst the largest relative difference seen
proc merged_extraction::compare_sums {what candidate reference} {
    variable tolerance
    variable floor
    set findings {}
    set worst 0.0
    set keys [lsort -unique [concat [dict keys $candidate] [dict keys $reference]]]
    foreach key $keys {
        lassign $key net kind
        set a [merge::dict_or $candidate [list $key]]
        set b [merge::dict_or $reference [list $key]]
        set larger [expr {max(abs($a), abs($b))}]
        if {$larger >= [dict get $floor $kind]} {
            set worst [expr {max($worst, abs($a - $b) / $larger)}]
        }
        if {[differs $a $b [dict get $floor $kind] $tolerance]} {
            lappend findings [format "%s %s on %s: %.6g against %.6g per finger" $what $kind $net $a $b]
        }
    }
    return [list $worst $findings]
}

# Every device named after a schematic device must match it in model, nets,
# L and finger W, and carry the total W of that device and its parallel
# twins; a device with a plain number must match none
proc merged_extraction::names {netlist schematic_text} {
    set schematic [merge::schematic_devices $schematic_text]
    set findings {}
    set by_name {}
    set totals {}
    foreach device $schematic {
        lassign $device name model nets w l total
        dict set by_name [string tolower $name] $device
        add totals [merge::group_key $model $nets $w $l] $total
    }
    foreach device [dict get $netlist devices] {
        lassign $device name nets model values
        set w [dict get $values w]
        set l [dict get $values l]
        set key [merge::group_key $model $nets $w $l]
        if {[regexp {^[Xx]\d+$} $name]} {
            if {[dict exists $totals $key]} {
                lappend findings "$name: unnamed, but it matches a schematic device"
            }
            continue
        }
        set lookup [string tolower $name]
        if {![dict exists $by_name $lookup]} {
            set lookup [string tolower [regsub {^[Xx]} $name {}]]
        }
        if {![dict exists $by_name $lookup]} {
            lappend findings "$name: no schematic device of that name"
            continue
        }
        lassign [dict get $by_name $lookup] -> schematic_model schematic_nets schematic_w schematic_l
        set wanted [merge::group_key $schematic_model $schematic_nets $schematic_w $schematic_l]
        if {$wanted ne $key} {
            lappend findings [format "%s: %s %s W=%g L=%g, but the schematic's is %s %s W=%g L=%g" \
                $name $model [join $nets] $w $l $schematic_model [join $schematic_nets] $schematic_w $schematic_l]
            continue
        }
        set total [expr {[dict get $values m] * $w}]
        set wanted_total [dict get $totals $key]
        if {abs($total - $wanted_total) > 1e-6 * $wanted_total} {
            lappend findings [format "%s: total W %.6g against %.6g in the schematic" $name $total $wanted_total]
        }
    }
    return $findings
}

# A merged device carries mult with its m, because the kit's mismatch term
# divides by sqrt(l w mult) and ngspice's m leaves mult at 1
proc merged_extraction::multipliers {netlist} {
    set findings {}
    foreach device [dict get $netlist devices] {
        lassign $device name nets model values
        if {[dict get $values m] != [dict get $values mult]} {
            lappend findings [format "%s: m=%g with mult=%g" $name [dict get $values m] [dict get $values mult]]
        }
    }
    return $findings
}

# The whole comparison; returns {figures findings}
proc merged_extraction::check {cell merged_text reference_text schematic_text} {
    set merged [merge::read_netlist $merged_text $cell 1]
    set reference [merge::read_netlist $reference_text $cell 1]
    foreach netlist [list $merged $reference] {
        if {![llength [dict get $netlist devices]] && ![llength [dict get $netlist capacitors]]} {
            error "the subcircuit $cell is empty"
        }
    }
    set figures {}
    set findings {}

    if {[dict get $merged ports] ne [dict get $reference ports]} {
        lappend findings "ports [dict get $merged ports] against [dict get $reference ports] per finger"
    }
    lassign [compare_sums junction [junctions $merged] [junctions $reference]] worst found
    lappend figures junction_pct [format %.4f [expr {100 * $worst}]]
    lappend findings {*}$found
    lassign [compare_sums capacitance [capacitance $merged] [capacitance $reference]] worst found
    lappend figures capacitance_pct [format %.4f [expr {100 * $worst}]]
    lappend findings {*}$found

    set candidate [widths $merged]
    set fingers [widths $reference]
    foreach key [lsort -unique [concat [dict keys $candidate] [dict keys $fingers]]] {
        set a [merge::dict_or $candidate [list $key]]
        set b [merge::dict_or $fingers [list $key]]
        if {abs($a - $b) > 1e-6 * max($a, $b)} {
            lappend findings [format "%s: total W %.6g against %.6g per finger" [join $key] $a $b]
        }
    }
    lappend figures devices [llength [dict get $merged devices]] fingers [llength [dict get $reference devices]]
    lappend findings {*}[names $merged $schematic_text]
    lappend findings {*}[multipliers $merged]
    return [list $figures $findings]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh checks/merged_extraction.tcl CELL MERGED PER_FINGER SCHEMATIC"
        exit 2
    }
    lassign $argv cell merged reference schematic
    if {[catch {
        merged_extraction::check $cell [merge::read_file $merged] \
            [merge::read_file $reference] [merge::read_file $schematic]
    } result]} {
        puts "merged_extraction $cell: cannot compare: $result"
        exit 1
    }
    lassign $result figures findings
    puts "merged_extraction $cell: [join [lmap {key value} $figures {string cat $key = $value}]]"
    foreach finding $findings {
        puts "merged_extraction $cell: $finding"
    }
    exit [expr {[llength $findings] > 0}]
}
