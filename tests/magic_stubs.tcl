# Stand-ins for the Magic commands that the generators call, so that the
# generators load in tclsh. Each call is counted.

namespace eval stubs {
    variable calls 0
}

foreach command {box paint label port load select units drc} {
    proc $command {args} {incr ::stubs::calls}
}

proc stubs::reset {} {
    variable calls 0
}
