#!/usr/bin/env tclsh
# Device map against the block's schematic and the variant table
#
# usage: tclsh checks/device_map.tcl MAP NETLIST [TABLE]

set here [file dirname [file normalize [info script]]]
source [file join $here .. prims write_spice.tcl]

namespace eval device_map {}

proc device_map::same {value wanted} {
    expr {[string is double -strict $value] && [string is double -strict $wanted]
          && abs($value - $wanted) <= 1e-6 * max(1.0, abs($wanted))}
}

# Map file as {instances {name variant ...} devices {device {instance unit} ...}
# findings {...}}. Every line is read alone, so a garbled line is reported
# by its first word and the lines after it are still read.
proc device_map::read_map {text} {
    set instances {}
    set devices {}
    set findings {}
    set number 0
    foreach line [split [string map [list \r ""] $text] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(\S*)} $line -> command first
        set who [expr {$first ne "" ? $first : $command}]
        if {[catch {llength $line} count] || ![info complete $line]} {
            lappend findings "$who: line $number of the map is garbled"
            continue
        }
        switch -- [lindex $line 0] {
            instance {
                if {$count != 3} {
                    lappend findings "$who: line $number must read instance NAME VARIANT"
                    continue
                }
                lassign $line -> name variant
                if {[dict exists $instances $name]} {
                    lappend findings "$name: instance named twice in the map"
                    continue
                }
                dict set instances $name $variant
            }
            device {
                if {$count != 4} {
                    lappend findings "$who: line $number must read device NAME INSTANCE UNIT"
                    continue
                }
                lassign $line -> name instance unit
                if {[dict exists $devices $name]} {
                    lappend findings "$name: mapped twice"
                    continue
                }
                dict set devices $name [list $instance $unit]
            }
            default {
                lappend findings "$who: line $number is neither an instance nor a device"
            }
        }
    }
    return [dict create instances $instances devices $devices findings $findings]
}

# Device lines of a netlist as name -> {model positional-nets parameters}.
# Parameter names are lower case and values lose their quotes.
proc device_map::read_devices {text} {
    set text [string map [list \r ""] $text]
    regsub -all {\n\+} $text " " text
    set devices {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp -nocase {^[xm]} $line]} {
            continue
        }
        set positional {}
        foreach word [regexp -all -inline {\S+} $line] {
            if {[string first = $word] >= 0} {
                break
            }
            lappend positional $word
        }
        set parameters {}
        foreach {-> key value} [regexp -all -inline {([A-Za-z_]\w*)=('[^']*'|"[^"]*"|\S+)} $line] {
            dict set parameters [string tolower $key] [string trim $value {'"}]
        }
        set model [expr {[llength $positional] > 1 ? [lindex $positional end] : ""}]
        dict set devices [lindex $positional 0] \
            [list $model [lrange $positional 1 end-1] $parameters]
    }
    return $devices
}

# Units of a variant as unit -> {model w l fingers}, from the lines that the
# schematic writer gives it. A unit is a writer's device name without its
# finger number (XMOUT1_3 is unit mout1, XMA2 unit ma). A unit whose every
# finger has drain and source on one net is a dummy and is left out.
proc device_map::variant_units {cell primitive parameters} {
    set lines [spice::$primitive $cell $parameters]
    set units {}
    set shorted {}
    dict for {name entry} [read_devices [join $lines \n]] {
        lassign $entry model nets parameters
        if {![regexp {^X?(.*)_\d+$} $name -> unit]} {
            regexp {^X?(.*?)\d+$} $name -> unit
        }
        set unit [string tolower $unit]
        set w [dict get $parameters w]
        set l [dict get $parameters l]
        if {[dict exists $units $unit]} {
            lassign [dict get $units $unit] unit_model unit_w unit_l fingers
            if {$unit_model ne $model || ![same $unit_w $w] || ![same $unit_l $l]} {
                error "$cell: unit $unit has fingers of more than one size"
            }
            dict set units $unit [list $model $w $l [incr fingers]]
        } else {
            dict set units $unit [list $model $w $l 1]
            dict set shorted $unit 1
        }
        if {[llength $nets] < 3 || [lindex $nets 0] ne [lindex $nets 2]} {
            dict set shorted $unit 0
        }
    }
    dict for {unit dummy} $shorted {
        if {$dummy} {
            dict unset units $unit
        }
    }
    return $units
}

# Findings of a map against a netlist and a variant table, empty when every
# device and every unit is matched once
proc device_map::check {map_text netlist_text {table {}}} {
    set map [read_map $map_text]
    set findings [dict get $map findings]
    set schematic [read_devices $netlist_text]
    if {![dict size $schematic]} {
        return [list "netlist: no device line found"]
    }

    # units of each instance's variant
    set table_entries {}
    foreach entry [prims::variants {} $table] {
        dict set table_entries [lindex $entry 0] $entry
    }
    set units {}
    dict for {instance variant} [dict get $map instances] {
        if {![dict exists $table_entries $variant]} {
            lappend findings "$instance: variant $variant is not in the variant table"
            continue
        }
        lassign [dict get $table_entries $variant] cell primitive parameters
        if {[catch {variant_units $cell $primitive $parameters} result]} {
            lappend findings "$instance: $result"
            continue
        }
        dict set units $instance $result
    }

    # every schematic device against its unit
    set used {}
    dict for {device entry} $schematic {
        if {![dict exists [dict get $map devices] $device]} {
            lappend findings "$device: not in the map"
            continue
        }
        lassign [dict get [dict get $map devices] $device] instance unit
        if {![dict exists [dict get $map instances] $instance]} {
            lappend findings "$device: instance $instance is not in the map"
            continue
        }
        if {![dict exists $units $instance]} {
            continue
        }
        set variant [dict get [dict get $map instances] $instance]
        if {![dict exists [dict get $units $instance] $unit]} {
            lappend findings "$device: $variant has no unit $unit"
            continue
        }
        dict lappend used "$instance $unit" $device
        lassign [dict get [dict get $units $instance] $unit] model w l fingers
        lassign $entry schematic_model -> parameters
        set where "$instance ($variant) unit $unit"
        if {$schematic_model ne $model} {
            lappend findings "$device: model $schematic_model in the schematic, $model in $where"
        }
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                lappend findings "$device: no [string toupper $key] in the schematic"
            }
        }
        if {![dict exists $parameters w] || ![dict exists $parameters l]} {
            continue
        }
        set nf [expr {[dict exists $parameters nf] ? [dict get $parameters nf] : 1}]
        set m [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
        if {![string is integer -strict $nf] || ![string is integer -strict $m] || $nf < 1 || $m < 1} {
            lappend findings "$device: nf $nf and m $m must be whole numbers of at least 1"
            continue
        }
        set finger_w [expr {[dict get $parameters w] / double($nf)}]
        if {![same $finger_w $w]} {
            lappend findings "$device: W [format %g $finger_w] a finger in the schematic, $w in $where"
        }
        if {![same [dict get $parameters l] $l]} {
            lappend findings "$device: L [dict get $parameters l] in the schematic, $l in $where"
        }
        if {$nf * $m != $fingers} {
            lappend findings "$device: $nf x $m fingers in the schematic, $fingers in $where"
        }
    }

    # map entries with no device, and units used twice or never
    dict for {device entry} [dict get $map devices] {
        if {![dict exists $schematic $device]} {
            lappend findings "$device: mapped but not in the netlist"
        }
    }
    dict for {instance instance_units} $units {
        dict for {unit size} $instance_units {
            set key "$instance $unit"
            if {![dict exists $used $key]} {
                lappend findings "$instance: unit $unit draws no device of the schematic"
            } elseif {[llength [dict get $used $key]] > 1} {
                lappend findings "[join [dict get $used $key] {, }]: all mapped onto $instance unit $unit"
            }
        }
    }
    return $findings
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        puts stderr "usage: tclsh checks/device_map.tcl MAP NETLIST \[TABLE\]"
        exit 2
    }
    lassign $argv map_file netlist_file table
    foreach file [list $map_file $netlist_file] {
        if {![file exists $file]} {
            puts stderr "error: $file is missing"
            exit 1
        }
    }
    set file [open $map_file]
    set map_text [read $file]
    close $file
    set file [open $netlist_file]
    set netlist_text [read $file]
    close $file
    if {[catch {device_map::check $map_text $netlist_text $table} findings]} {
        puts stderr "error: $findings"
        exit 1
    }
    foreach finding $findings {
        puts "FAIL device_map $finding"
    }
    set map [device_map::read_map $map_text]
    set summary "[dict size [dict get $map devices]] devices on [dict size [dict get $map instances]] instances"
    if {[llength $findings]} {
        puts "device_map: $summary, [llength $findings] findings"
        exit 1
    }
    puts "PASS device_map: $summary"
}
