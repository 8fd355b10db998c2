# Summary line and exit status of a check run over the variant table. A run
# that judged no cell fails, with the reason given.
proc tally_exit {check passed failed reason} {
    if {$passed + $failed == 0} {
        puts "FAIL $check: $reason"
        incr failed
    }
    puts "$check: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}
