# Connectivity of a device-free cell (a lone guard ring): Magic extracts the
# layout, and the cell must hold no device and exactly one net, which carries
# the named port. It stands in for LVS, which has nothing to compare here.
#
# usage, inside Magic: source checks/ring_net.tcl; ring_net::run GDS CELL PORT

namespace eval ring_net {
    variable known {timestamp version tech style scale resistclasses port node
                    substrate equiv cap killnode}
}

# Judge the text of a .ext file; returns a list of problems, empty on a pass
proc ring_net::judge {text port} {
    variable known
    set problems {}
    set ports {}
    set nets {}
    set lines 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        incr lines
        if {[catch {lindex $line 0} kind]} {
            lappend problems "unreadable line: $line"
            continue
        }
        if {$kind in {device fet}} {
            lappend problems "device in a cell that must have none: $line"
        } elseif {$kind ni $known} {
            lappend problems "unknown record '$kind': $line"
        } elseif {$kind eq "port"} {
            lappend ports [lindex $line 1]
        } elseif {$kind eq "node"} {
            lappend nets [lindex $line 1]
        } elseif {$kind eq "substrate" && [lindex $line 6] ne "space"} {
            # a tapped substrate is a net of the cell
            lappend nets [lindex $line 1]
        }
    }
    if {$lines == 0} {
        return [list "empty extraction"]
    }
    if {$ports ne [list $port]} {
        lappend problems "ports are '$ports', expected exactly '$port'"
    }
    set nets [lsort -unique $nets]
    if {$nets ne [list $port]} {
        lappend problems "nets are '$nets', expected exactly '$port'"
    }
    return $problems
}

proc ring_net::run {gds cell port} {
    # clear the last extraction first, so that no test judges a stale one
    set work [file join build ring_net $cell]
    file delete -force $work
    if {![file readable $gds]} {
        return [list "no layout at $gds"]
    }
    file mkdir $work
    set here [pwd]
    cd $work
    gds read [file normalize [file join $here $gds]]
    load $cell
    extract all
    cd $here
    set ext [file join $work $cell.ext]
    if {![file readable $ext]} {
        return [list "Magic wrote no $cell.ext"]
    }
    set file [open $ext]
    set text [read $file]
    close $file
    return [judge $text $port]
}
