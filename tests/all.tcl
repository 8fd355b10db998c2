# Run every tests/*.test file in its own tclsh. A failing test that is listed
# as a miss: row in signoff/pending is reported but does not fail the run; a
# listed miss whose test passes does.

set here [file dirname [file normalize [info script]]]
set pending [file join [file dirname $here] signoff pending]
if {[llength $argv] == 2} {
    lassign $argv here pending
}

# listed misses
set misses {}
set file [open $pending]
foreach line [split [read $file] \n] {
    if {[regexp {^miss:(\S+)\s+(.*)$} $line -> name reason]} {
        dict set misses $name $reason
    }
}
close $file

set passed 0
set failed {}
set seen {}
set known {}
foreach test [lsort [glob -directory $here *.test]] {
    catch {exec [info nameofexecutable] $test 2>@1} output
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
              $output -> total pass skip fail]} {
        lappend failed "[file tail $test] (no summary)"
        continue
    }
    if {$skip > 0} {
        lappend failed "[file tail $test] ($skip skipped)"
    }
    incr passed $pass
    foreach {-> name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend seen $name
    }
    set source [open $test]
    foreach {-> name} [regexp -all -inline -line {^test (\S+) } [read $source]] {
        lappend known $name
    }
    close $source
}

set missed 0
foreach name [lsort -unique $seen] {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
        incr missed
    } else {
        lappend failed $name
    }
}
dict for {name reason} $misses {
    if {$name in $known && $name ni $seen} {
        lappend failed "$name (listed as a miss but passes; remove its row)"
    }
}

foreach name $failed {
    puts "FAILED $name"
}
puts "tests: $passed passed, [llength $failed] failed"
exit [expr {[llength $failed] > 0}]
