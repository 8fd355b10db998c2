#!/usr/bin/env tclsh
# Merged extraction of one cell from Magic's flat netlist
#
# usage: tclsh extract/merge.tcl CELL MAGIC_NETLIST SCHEMATIC OUT

set here [file dirname [file normalize [info script]]]
source [file join $here .. checks device_map.tcl]

namespace eval merge {
    # Magic's name for a substrate that no tap in the cell ties
    variable untied VSUBS
    variable junctions {ad pd as ps}
}

proc merge::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpnum]?)$} $text -> value unit]} {
        if {$unit eq ""} {
            return [expr {double($value)}]
        }
        return [expr {$value * [dict get $scale [string tolower $unit]]}]
    }
    error "'$text' is not a number"
}

# Net names as signoff's extraction writes them: x1/n becomes x1_n
proc merge::net {name} {
    variable untied
    if {$name eq $untied} {
        return untied_substrate
    }
    return [regsub -all {[^A-Za-z0-9_\[\]]} $name _]
}

proc merge::is_mos {model} {
    return [regexp {fet} $model]
}

# A flat extracted netlist as {ports {...} devices {{name nets model values}
# ...} capacitors {{a b farads} ...}}, values holding w, l, the junctions, m
# and mult. The subcircuit may be named CELL or CELL_flat. Resistors are
# read only where resistors is set, and anything else is an error.
proc merge::read_netlist {text cell {resistors 0}} {
    set ports {}
    set devices {}
    set capacitors {}
    set inside 0
    set found 0
    set number 0
    regsub -all {\n\+} [string map [list \r ""] $text] " " text
    foreach line [split $text \n] {
        incr number

        # Magic marks some capacitors with an inline comment
        regsub {\s\$.*$} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[lindex $words 1] ni [list $cell ${cell}_flat]} {
                error "line $number: subcircuit [lindex $words 1] is not $cell"
            }
            set ports [lmap port [lrange $words 2 end] {net $port}]
            set inside 1
            set found 1
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            error "line $number is outside the subcircuit: $line"
        }
        switch -glob -- $first {
            x* {
                set positional {}
                set values {m 1.0 mult 1.0}
                set named 0
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> key value]} {
                        dict set values [string tolower $key] [number $value]
                        set named 1
                    } elseif {$named} {
                        error "line $number: '$word' after the parameters"
                    } else {
                        lappend positional $word
                    }
                }
                set model [lindex $positional end]
                if {![regexp {^sky130_fd_pr__\w+$} $model]} {
                    error "line $number: '$model' is no kit device"
                }
                set nets [lmap node [lrange $positional 0 end-1] {net $node}]
                set count [expr {[is_mos $model] ? 4 : 2}]
                if {[llength $nets] != $count} {
                    error "line $number: $model needs $count nets, got [llength $nets]"
                }
                foreach key [expr {[is_mos $model] ? {w l ad pd as ps} : {w l}}] {
                    if {![dict exists $values $key]} {
                        error "line $number: $model has no $key"
                    }
                }
                lappend devices [list [lindex $words 0] $nets $model $values]
            }
            c* {
                if {[llength $words] != 4} {
                    error "line $number: a capacitor needs two nets and a value"
                }
                lassign $words -> a b value
                lappend capacitors [list [net $a] [net $b] [number $value]]
            }
            r* {
                if {!$resistors || [llength $words] != 4} {
                    error "line $number: unexpected element: $line"
                }
                number [lindex $words 3]
            }
            default {
                error "line $number: unexpected element: $line"
            }
        }
    }
    if {!$found} {
        error "no subcircuit $cell"
    }
    return [dict create ports $ports devices $devices capacitors $capacitors]
}

# Key of a parallel group: model, size and nets, with drain and source in
# either order for a transistor
proc merge::group_key {model nets w l} {
    set size [list [format %.6g $w] [format %.6g $l]]
    if {[is_mos $model]} {
        lassign $nets drain gate source bulk
        return [list $model $gate $bulk [lsort [list $drain $source]] $size]
    }
    return [list $model $nets $size]
}

# Schematic devices as {name model nets finger-w l total-w}, in file order.
# A kit symbol in xschem writes W for all nf fingers together.
proc merge::schematic_devices {text} {
    set result {}
    dict for {name entry} [device_map::read_devices $text] {
        lassign $entry model nets values
        if {![regexp {^sky130_fd_pr__} $model] || ![dict exists $values w] || ![dict exists $values l]} {
            continue
        }
        set w [number [dict get $values w]]
        set l [number [dict get $values l]]
        set fingers [expr {[dict exists $values nf] ? [number [dict get $values nf]] : 1}]
        set copies 1.0
        foreach key {m mult} {
            if {[dict exists $values $key]} {
                set copies [expr {$copies * [number [dict get $values $key]]}]
            }
        }
        lappend result [list $name $model [lmap node $nets {net $node}] \
            [expr {$w / $fingers}] $l [expr {$w * $copies}]]
    }
    return $result
}

# Ports of the subcircuit cell, over continuation lines and without its
# parameters
proc merge::schematic_ports {text cell} {
    regsub -all {\n\+} [string map [list \r ""] $text] " " text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    break
                }
                lappend ports $word
            }
            return $ports
        }
    }
    error "no .subckt $cell"
}

# Merge parallel devices. Each group keeps the drain and source order of its
# first finger and the sums of its junction values per terminal net.
proc merge::groups {devices} {
    set groups {}
    foreach device $devices {
        lassign $device name nets model values
        if {[dict get $values m] != 1 || [dict get $values mult] != 1} {
            error "$name already has a multiplier"
        }
        set key [group_key $model $nets [dict get $values w] [dict get $values l]]
        if {![dict exists $groups $key]} {
            dict set groups $key [dict create model $model nets $nets \
                w [dict get $values w] l [dict get $values l] count 0 sums {}]
        }
        set group [dict get $groups $key]
        dict incr group count
        if {[is_mos $model]} {
            set sums [dict get $group sums]
            foreach {area perimeter} {ad pd as ps} node [list [lindex $nets 0] [lindex $nets 2]] {
                dict set sums $node area [expr {[dict_or $sums [list $node area]] + [dict get $values $area]}]
                dict set sums $node perimeter [expr {[dict_or $sums [list $node perimeter]] + [dict get $values $perimeter]}]
            }
            dict set group sums $sums
        }
        dict set groups $key $group
    }

    # Magic's order varies from run to run, so the groups are sorted
    return [lmap key [lsort [dict keys $groups]] {dict get $groups $key}]
}

proc merge::dict_or {dictionary keys} {
    if {[dict exists $dictionary {*}$keys]} {
        return [dict get $dictionary {*}$keys]
    }
    return 0.0
}

# The schematic device that a group matches, or "": the first in file order
# with the same model, nets, L and finger W
proc merge::namesake {group schematic} {
    set key [group_key [dict get $group model] [dict get $group nets] [dict get $group w] [dict get $group l]]
    foreach device $schematic {
        lassign $device name model nets w l
        if {[group_key $model $nets $w $l] eq $key} {
            return $device
        }
    }
    return ""
}

proc merge::format_value {value} {
    return [format %.6g $value]
}

# Device lines, named after the schematic where a group matches one. A
# transistor takes its namesake's drain and source order, and where drain
# and source are one net the group's junction is split between the two.
proc merge::device_lines {groups schematic} {
    set taken {}
    foreach device $schematic {
        dict set taken [string tolower [lindex $device 0]] 1
    }
    set lines {}
    set number 0
    foreach group $groups {
        set model [dict get $group model]
        set nets [dict get $group nets]
        set match [namesake $group $schematic]
        if {$match ne ""} {
            set name [lindex $match 0]
            if {![string match -nocase x* $name]} {
                set name X$name
            }
            if {[is_mos $model]} {
                set nets [lindex $match 2]
            }
        } else {
            while {[dict exists $taken [string tolower X$number]]} {
                incr number
            }
            set name X$number
            dict set taken [string tolower $name] 1
        }
        set count [dict get $group count]
        set line [concat $name $nets $model]
        if {[is_mos $model]} {
            lassign $nets drain -> source
            set sums [dict get $group sums]
            set share [expr {$drain eq $source ? 0.5 : 1.0}]
            foreach {area perimeter} {ad pd as ps} node [list $drain $source] {
                lappend line $area=[format_value [expr {$share * [dict_or $sums [list $node area]] / $count}]]
                lappend line $perimeter=[format_value [expr {$share * [dict_or $sums [list $node perimeter]] / $count}]]
            }
        }
        lappend line w=[format_value [dict get $group w]] l=[format_value [dict get $group l]]
        if {$count > 1} {
            lappend line m=$count mult=$count
        }
        lappend lines [join $line]
    }
    return $lines
}

# The whole merged netlist as text
proc merge::merged {cell magic_text schematic_text} {
    set magic [read_netlist $magic_text $cell]
    set ports [schematic_ports $schematic_text $cell]
    foreach port $ports {
        if {[net $port] ni [dict get $magic ports]} {
            error "port $port of the schematic is not a port of the layout"
        }
    }
    set schematic [schematic_devices $schematic_text]
    set groups [groups [dict get $magic devices]]

    # capacitance a pair of nets
    set pairs {}
    foreach capacitor [dict get $magic capacitors] {
        lassign $capacitor a b farads
        if {$a eq $b || $farads <= 0} {
            continue
        }
        set pair [lsort [list $a $b]]
        dict set pairs $pair [expr {[dict_or $pairs [list $pair]] + $farads}]
    }

    set lines [list "* $cell, merged extraction written by extract/merge.tcl from Magic's netlist" \
        ".subckt $cell $ports"]
    lappend lines {*}[device_lines $groups $schematic]
    set number 0
    foreach pair [lsort [dict keys $pairs]] {
        lappend lines "Cw$number [join $pair] [format %.6g [dict get $pairs $pair]]"
        incr number
    }

    # ngspice needs a DC path from metal that only capacitors reach, and
    # from a substrate that no tap ties
    set wired [concat $ports 0]
    foreach group $groups {
        lappend wired {*}[dict get $group nets]
    }
    set loose {}
    dict for {pair farads} $pairs {
        foreach node $pair {
            if {$node ni $wired && $node ni $loose && $node ne "untied_substrate"} {
                lappend loose $node
            }
        }
    }
    set number 0
    foreach node [lsort $loose] {
        lappend lines "Rfloat$number $node 0 1e15"
        incr number
    }
    set nodes [concat {*}[dict keys $pairs] {*}[lmap group $groups {dict get $group nets}]]
    if {"untied_substrate" in $nodes} {
        lappend lines "Rsubstrate untied_substrate 0 1m"
    }
    lappend lines ".ends $cell" ""
    return [join $lines \n]
}

proc merge::read_file {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh extract/merge.tcl CELL MAGIC_NETLIST SCHEMATIC OUT"
        exit 2
    }
    lassign $argv cell magic schematic out
    if {[catch {merge::merged $cell [merge::read_file $magic] [merge::read_file $schematic]} text]} {
        puts stderr "error: $cell: $text"
        exit 1
    }
    set file [open $out w]
    puts -nonewline $file $text
    close $file
}
