# Stretch rows that a sign-off run missed must stand in signoff/pending. signoff
# only notes a missed stretch row, and a pending row under one needs a 'tool:'
# reason, because signoff takes such a row as stale (and then says so in a
# note). So the row NAME:spec:ROW must exist and quote the run's worst figure
# and where it fell ("98.2 nV/rtHz at ss"), which keeps the reason in step
# with the figure. signoff's stale note on any other row fails.
#
# usage: tclsh checks/pending_stretch.tcl PENDING REPORT.json ...

package require json

set here [file dirname [file normalize [info script]]]
source [file join $here tally.tcl]

# Three significant figures, without an exponent
proc quoted {value} {
    if {$value == 0} {
        return 0
    }
    set digits [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    return [format %.${digits}f $value]
}

proc read_pending {path} {
    set file [open $path]
    set rows {}
    foreach line [split [read $file] \n] {
        if {[regexp {^(\S+)\s+(.*)$} $line -> key reason]} {
            dict set rows $key $reason
        }
    }
    close $file
    return $rows
}

proc read_report {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set report [json::json2dict $text]
    foreach key {name checks} {
        if {![dict exists $report $key]} {
            error "$path has no '$key'"
        }
    }
    return $report
}

# Problems of one report against the pending rows; the lines judged go to
# the caller's list of passes
proc judge {report rows passes} {
    upvar $passes passed
    set name [dict get $report name]
    set problems {}
    set missed {}
    set stale {}
    dict for {check body} [dict get $report checks] {
        if {[catch {dict exists $body notes} has] || !$has} {
            continue
        }
        foreach note [dict get $body notes] {
            if {[regexp {^nothing fails under the pending row (\S+)} $note -> key]} {
                dict set stale $key $note
                continue
            }
            if {![string match "stretch row *, missed*" $note]} {
                continue
            }
            if {![regexp {^stretch row (\S+), missed[^:]*: (\S+)(?: ([^ (]+))? \(at (?:most|least) [^)]*\) at ([^;]+);} \
                      $note -> row value unit where] || ![string is double -strict $value]} {
                lappend problems "unparsed note: $note"
                continue
            }
            set figure [join [concat [quoted $value] $unit] " "]
            set key $name:spec:$row
            lappend missed $key
            if {![dict exists $rows $key]} {
                lappend problems "stretch row $row missed at $figure at $where, and no pending row $key"
            } elseif {[string first "$figure at $where" [dict get $rows $key]] < 0} {
                lappend problems "pending row $key does not quote '$figure at $where'"
            } else {
                lappend passed "$key: $figure at $where"
            }
        }
    }
    dict for {key note} $stale {
        if {$key ni $missed} {
            lappend problems "pending row $key is stale: $note"
        }
    }
    return $problems
}

proc main {arguments} {
    if {[llength $arguments] < 2} {
        puts "usage: tclsh checks/pending_stretch.tcl PENDING REPORT.json ..."
        exit 2
    }
    set reports [lassign $arguments pending]
    if {[catch {read_pending $pending} rows]} {
        puts "FAIL pending_stretch: $rows"
        exit 1
    }

    set passed 0
    set failed 0
    foreach path $reports {
        if {[catch {read_report $path} report]} {
            puts "FAIL pending_stretch $path: $report"
            incr failed
            continue
        }
        set listed {}
        set problems [judge $report $rows listed]
        set name [dict get $report name]
        foreach line $listed {
            puts "listed $line"
        }
        if {[llength $problems]} {
            foreach problem $problems {
                puts "FAIL pending_stretch $name: $problem"
            }
            incr failed
        } else {
            set count [llength $listed]
            puts "PASS pending_stretch $name: $count missed stretch row[expr {$count == 1 ? "" : "s"}] listed"
            incr passed
        }
    }
    tally_exit pending_stretch $passed $failed "no report given"
}

# the tests source this file for its procedures
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    main $argv
}
