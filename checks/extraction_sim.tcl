# Simulated comparison of a cell's candidate extraction with its per-finger one
#
# usage: tclsh checks/extraction_sim.tcl ?--run DIR? ?--jobs N? CELL REFERENCE CANDIDATE

source [file join [file dirname [file normalize [info script]]] .. extract merge.tcl]

namespace eval extraction_sim {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vdd 1.2
    variable samples 100
    variable seed 1

    # currents relative to the larger, with a floor in A
    variable current_tolerance 0.001
    variable current_floor 1e-12

    # sigma relative to the reference's
    variable sigma_tolerance 0.25

    # The default reltol of 1e-3 lets Newton stop with currents as far apart
    # as the current tolerance, so we tighten it well below that.
    variable options "reltol=1e-6 abstol=1e-15 vntol=1e-9"

    variable cells {
        diffpair_n_w5_l1_nf16 pair
        mirror_p_1to4_w9p6_l1p5_cas cascoded_mirror
    }
}

# Bias of one copy

# A 2 uA tail into s, drains at VDD and both gates at VDD - 0.2 V. For the
# mismatch runs gb follows ga through a transresistance on the drain current
# difference, so the loop settles where the two drain currents are equal.
proc extraction_sim::pair {suffix mode} {
    variable vdd
    set common [expr {$vdd - 0.2}]
    set nets {}
    foreach port {da db ga gb s vss} {
        dict set nets $port $port$suffix
    }
    set elements [list \
        "Itail$suffix s$suffix 0 2u" \
        "Vda$suffix da$suffix 0 $vdd" \
        "Vdb$suffix db$suffix 0 $vdd" \
        "Vga$suffix ga$suffix 0 $common" \
        "Vvss$suffix vss$suffix 0 0"]
    if {$mode eq "dc"} {
        lappend elements "Vgb$suffix gb$suffix 0 $common"
    } else {
        lappend elements \
            "Ha$suffix gb$suffix loop$suffix Vda$suffix -1e8" \
            "Hb$suffix loop$suffix ga$suffix Vdb$suffix 1e8"
    }
    return [dict create nets $nets elements $elements nodesets {} \
        sources [list Vda$suffix Vdb$suffix Vga$suffix Vgb$suffix Vvss$suffix] \
        figure "(v(gb$suffix) - v(ga$suffix)) * 1000" \
        meaning "input offset in mV"]
}

# As tb_mirror biases this cell: 2 uA out of the diode, out1 held at the
# diode's voltage, casc_in servoed to hold in_mid 0.17 V below VDD and casc
# servoed to hold out1_mid at in_mid. s and vdd have ammeters of their own.
proc extraction_sim::cascoded_mirror {suffix mode} {
    variable vdd
    set nets {}
    foreach port {in out1 in_mid out1_mid casc_in casc s vdd} {
        dict set nets $port $port$suffix
    }
    set elements [list \
        "Vsup$suffix supply$suffix 0 $vdd" \
        "Vvdd$suffix vdd$suffix supply$suffix 0" \
        "Vs$suffix s$suffix supply$suffix 0" \
        "Iref$suffix in$suffix 0 2u" \
        "Vout1$suffix out1$suffix hold$suffix 0" \
        "Eout1$suffix hold$suffix 0 in$suffix 0 1" \
        "Vdiode$suffix supply$suffix target$suffix 0.17" \
        "Ecasc_in$suffix casc_in$suffix 0 target$suffix in_mid$suffix 1e4" \
        "Ecasc$suffix casc$suffix 0 in_mid$suffix out1_mid$suffix 1e4"]

    # Newton can settle the servoed diode on a false root beyond the rails,
    # and a hundred per-finger copies started from zero fall back to gmin
    # stepping for minutes, so every node starts near its level.
    set nodesets {}
    foreach {net drop} {in 0.55 out1 0.55 hold 0.55 in_mid 0.17 out1_mid 0.17 target 0.17
                        casc_in 0.56 casc 0.7} {
        lappend nodesets "v($net$suffix)=[expr {$vdd - $drop}]"
    }

    return [dict create nets $nets elements $elements nodesets $nodesets \
        sources [list Vsup$suffix Vvdd$suffix Vs$suffix Vout1$suffix Vdiode$suffix \
            Eout1$suffix Ecasc_in$suffix Ecasc$suffix] \
        figure "(i(Vout1$suffix) / (4 * 2e-6) - 1) * 100" \
        meaning "output current error in %"]
}

proc extraction_sim::bias {cell suffix mode} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "no bias for $cell"
    }
    return [[dict get $cells $cell] $suffix $mode]
}

# Netlists

proc extraction_sim::read_netlist {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# The cell's ports must be the ones its bias drives, in any order
proc extraction_sim::check_ports {cell ports} {
    set expected [lsort [dict keys [dict get [bias $cell "" dc] nets]]]
    if {[lsort $ports] ne $expected} {
        error "ports '$ports' of $cell are not '$expected'"
    }
}

# Decks

proc extraction_sim::deck {cell ports netlist mode} {
    variable samples
    variable seed
    variable options
    if {$mode eq "dc"} {
        set section tt
        set suffixes [list ""]
    } else {
        set section tt_mm
        set suffixes {}
        for {set k 1} {$k <= $samples} {incr k} {
            lappend suffixes _$k
        }
    }
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set lines [list "* $cell, $mode" ".lib $kit $section" ".include $netlist" \
        ".temp 27" ".option $options"]
    if {$mode ne "dc"} {
        lappend lines ".option seed=$seed"
    }
    set nodesets {}
    set control [list .control "set numdgt=10" op]
    foreach suffix $suffixes {
        set bias [bias $cell $suffix $mode]
        set nets {}
        foreach port $ports {
            lappend nets [dict get $bias nets $port]
        }
        lappend lines "Xcell$suffix $nets $cell" {*}[dict get $bias elements]
        lappend nodesets {*}[dict get $bias nodesets]
        if {$mode eq "dc"} {
            foreach source [dict get $bias sources] {
                lappend control "print i($source)"
            }
        } else {
            lappend control "let figure$suffix = [dict get $bias figure]" "print figure$suffix"
        }
    }
    if {[llength $nodesets]} {
        lappend lines ".nodeset [join $nodesets]"
    }
    lappend lines {*}$control .endc .end
    return [join $lines \n]\n
}

# Simulation

# Run the deck run.sp of every folder, at most jobs at a time, one thread
# each; returns a dict of folder to {status output}
proc extraction_sim::simulate {folders jobs} {
    variable running 0
    variable results {}
    set queue $folders
    while {[llength $queue] || $running} {
        while {$running < $jobs && [llength $queue]} {
            set queue [lassign $queue folder]
            start $folder
        }
        if {$running} {
            vwait [namespace current]::running
        }
    }
    return $results
}

proc extraction_sim::start {folder} {
    variable running
    variable results
    variable text
    set file [open [file join $folder .spiceinit] w]
    puts $file "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $file
    set here [pwd]
    cd $folder
    set status [catch {open |[list ngspice -b run.sp 2>@1] r} pipe]
    cd $here
    if {$status} {
        dict set results $folder [list 1 "cannot start ngspice: $pipe"]
        return
    }
    set text($pipe) ""
    fconfigure $pipe -blocking 0
    fileevent $pipe readable [list [namespace current]::collect $pipe $folder]
    incr running
}

proc extraction_sim::collect {pipe folder} {
    variable running
    variable results
    variable text
    append text($pipe) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    set file [open [file join $folder output.txt] w]
    puts -nonewline $file $text($pipe)
    close $file
    dict set results $folder [list $status $text($pipe)]
    unset text($pipe)
    incr running -1
}

# Finite numbers only; string is double alone takes nan and inf
proc extraction_sim::number {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# The printed figures of names from ngspice's output, or an error that
# names the first fault
proc extraction_sim::figures {output names} {
    foreach line [split $output \n] {
        if {[regexp -nocase {\merror\M|aborted|no such vector|undefined parameter} $line]} {
            error "ngspice: [string trim $line]"
        }
    }
    set printed {}
    foreach {-> name value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        if {[dict exists $printed $name]} {
            error "$name printed twice"
        }
        dict set printed $name $value
    }
    set figures {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $printed $key]} {
            error "$name not printed"
        }
        set value [dict get $printed $key]
        if {![number $value]} {
            error "$name garbled: '$value'"
        }
        dict set figures $name $value
    }
    return $figures
}

# Comparisons; each returns the reason of a failure, or nothing

proc extraction_sim::compare_current {reference candidate} {
    variable current_tolerance
    variable current_floor
    set larger [expr {max(abs($reference), abs($candidate))}]
    set limit [expr {max($current_tolerance * $larger, $current_floor)}]
    set difference [expr {abs($candidate - $reference)}]
    if {$difference > $limit} {
        return [format "differs by %.3g A, %.3g %% of the larger, limit %.3g A" \
            $difference [expr {100 * $difference / $larger}] $limit]
    }
    return ""
}

proc extraction_sim::compare_sigma {reference candidate} {
    variable sigma_tolerance
    if {!($reference > 0)} {
        return "no spread in the reference"
    }
    set error [expr {$candidate / $reference - 1}]
    if {abs($error) > $sigma_tolerance} {
        return [format "%+.1f %% from the reference, limit %.0f %%" \
            [expr {100 * $error}] [expr {100 * $sigma_tolerance}]]
    }
    return ""
}

# Sample standard deviation
proc extraction_sim::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "$count samples"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($count - 1))}]
}

# Count a comparison as passed, or print its reason and count it failed
proc extraction_sim::tally {what reason passed_name failed_name} {
    upvar 1 $passed_name passed $failed_name failed
    if {$reason eq ""} {
        incr passed
        return
    }
    puts "FAIL $what: $reason"
    incr failed
}

# The whole comparison

# Prints every figure and every failure; returns {passed failed}
proc extraction_sim::compare {cell reference candidate run jobs} {
    variable samples
    variable seed
    set passed 0
    set failed 0

    # netlists
    set netlists [dict create reference $reference candidate $candidate]
    set ports {}
    dict for {role path} $netlists {
        if {[catch {
            set text [read_netlist $path]
            set found [merge::schematic_ports $text $cell]
            check_ports $cell $found
        } message]} {
            puts "FAIL $role netlist: $message"
            incr failed
            continue
        }
        dict set ports $role $found
        set copy [file join $run $role.spice]
        set file [open $copy w]
        puts -nonewline $file $text
        close $file
    }
    if {$failed} {
        return [list $passed $failed]
    }

    # decks, longest first
    set folders {}
    foreach mode {mismatch dc} {
        foreach role {reference candidate} {
            set folder [file join $run ${role}_$mode]
            file mkdir $folder
            set file [open [file join $folder run.sp] w]
            puts -nonewline $file [deck $cell [dict get $ports $role] \
                [file join $run $role.spice] $mode]
            close $file
            lappend folders $folder
        }
    }
    set results [simulate $folders $jobs]

    # figures of each run
    set sources [dict get [bias $cell "" dc] sources]
    set names {}
    for {set k 1} {$k <= $samples} {incr k} {
        lappend names figure_$k
    }
    set found {}
    foreach mode {dc mismatch} {
        foreach role {reference candidate} {
            lassign [dict get $results [file join $run ${role}_$mode]] status output
            set wanted $names
            if {$mode eq "dc"} {
                set wanted {}
                foreach source $sources {
                    lappend wanted i($source)
                }
            }
            if {[catch {figures $output $wanted} figures]} {
                puts "FAIL $role $mode run: $figures"
                incr failed
                continue
            }
            if {$status} {
                puts "FAIL $role $mode run: ngspice ended with an error"
                incr failed
                continue
            }
            dict set found $role $mode $figures
        }
    }

    # currents
    if {[dict exists $found reference dc] && [dict exists $found candidate dc]} {
        foreach source $sources {
            set values {}
            foreach role {reference candidate} {
                lappend values [dict get $found $role dc i($source)]
            }
            puts [format "current %s reference = %.7g candidate = %.7g" $source {*}$values]
            tally "current $source" [compare_current {*}$values] passed failed
        }
    }

    # mismatch
    if {[dict exists $found reference mismatch] && [dict exists $found candidate mismatch]} {
        set sigmas {}
        foreach role {reference candidate} {
            lappend sigmas [sigma [dict values [dict get $found $role mismatch]]]
        }
        puts "mismatch: [dict get [bias $cell "" dc] meaning], $samples samples, seed $seed"
        puts [format "sigma reference = %.5g candidate = %.5g" {*}$sigmas]
        tally sigma [compare_sigma {*}$sigmas] passed failed
    }
    return [list $passed $failed]
}

proc extraction_sim::main {arguments} {
    variable root
    set usage "usage: tclsh checks/extraction_sim.tcl ?--run DIR? ?--jobs N? CELL REFERENCE CANDIDATE"
    set run ""
    set jobs 2
    while {[string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            --run {set run $value}
            --jobs {set jobs $value}
            default {
                puts stderr $usage
                exit 2
            }
        }
    }
    if {[llength $arguments] != 3 || ![string is integer -strict $jobs] || $jobs < 1} {
        puts stderr $usage
        exit 2
    }
    lassign $arguments cell reference candidate
    if {$run eq ""} {
        set run [file join $root build extraction_sim $cell]
    }

    # clear our own folders of the last run, so that nothing stale is judged
    file mkdir $run
    foreach name {reference.spice candidate.spice reference_dc candidate_dc
                  reference_mismatch candidate_mismatch} {
        file delete -force [file join $run $name]
    }

    if {[catch {compare $cell [file normalize $reference] [file normalize $candidate] \
            [file normalize $run] $jobs} counts]} {
        puts "FAIL comparison: $counts"
        set counts {0 1}
    }
    lassign $counts passed failed
    if {$passed + $failed == 0} {
        puts "FAIL comparison: nothing compared"
        incr failed
    }
    puts "extraction_sim $cell: $passed passed, $failed failed"
    exit [expr {$failed > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    extraction_sim::main $::argv
}
