package require tcltest
namespace import ::tcltest::*

# The layout build in Magic, on copies of prims/: it must stop on a DRC error
# and on an illegal variant, and leave no GDS of the failing cell.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [makeDirectory layout_build]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
source [file join $root prims draw.tcl]

proc copy_prims {name} {
    set dir [file join $::work $name]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $::root prims] $dir
    return $dir
}

# Run the build in a copy; returns {exit-status output}
proc build {dir cells} {
    set ::env(OUT) [file join $dir gds]
    set ::env(CELLS) $cells
    set status [catch {exec magic -dnull -noconsole -rcfile $::magicrc \
        [file join $dir prims build_layout.tcl] </dev/null 2>@1} output]
    unset ::env(OUT) ::env(CELLS)
    return [list $status $output]
}

# Passing items of each named check in a signoff report, against the cells
proc signoff_items {report checks cells} {
    package require json
    if {![file exists $report]} {
        return "no report $report"
    }
    set file [open $report]
    set data [json::json2dict [read $file]]
    close $file
    set result {}
    foreach check $checks {
        if {![dict exists $data checks $check items]} {
            return "no $check section in $report"
        }
        set passed 0
        foreach item [dict get $data checks $check items] {
            if {[dict get $item status] eq "pass" && [dict get $item name] in $cells} {
                incr passed
            } else {
                lappend result "$check [dict get $item name]: [dict get $item text]"
            }
        }
        lappend result $check $passed of [llength $cells]
    }
    return $result
}

test build-clean "the unpatched copy builds the NMOS pair" -body {
    set dir [copy_prims clean]
    lassign [build $dir diffpair_n_w3_l1_nf4] status output
    list $status [file exists [file join $dir gds diffpair_n_w3_l1_nf4.gds]]
} -result {0 1}

test build-drc "narrowed source and drain regions stop the build" -body {
    set dir [copy_prims narrow]
    exec patch -d $dir -p1 -i [file join $::root tests faults narrow_source_drain.patch]
    lassign [build $dir diffpair_n_w3_l1_nf4] status output
    list $status [regexp {diffpair_n_w3_l1_nf4: \d+ Magic DRC errors} $output]
} -result {1 1}

test build-drc-no-gds "a cell that fails DRC leaves no GDS, not even an earlier one" -body {
    set dir [copy_prims narrow_stale]
    set gds [file join $dir gds diffpair_n_w3_l1_nf4.gds]
    file mkdir [file dirname $gds]
    close [open $gds w]
    exec patch -d $dir -p1 -i [file join $::root tests faults narrow_source_drain.patch]
    lassign [build $dir diffpair_n_w3_l1_nf4] status output
    list $status [regexp {diffpair_n_w3_l1_nf4: \d+ Magic DRC errors} $output] [file exists $gds]
} -result {1 1 0}

# The Makefile's layout target on a copy that holds only it and prims/
test make-layout-no-gds "make layout fails on the narrowed rows and leaves no GDS of the pair" -body {
    set dir [copy_prims make_narrow]
    file copy [file join $::root Makefile] $dir
    set gds [file join $dir build gds diffpair_n_w3_l1_nf4.gds]
    file mkdir [file dirname $gds]
    close [open $gds w]
    exec patch -d $dir -p1 -i [file join $::root tests faults narrow_source_drain.patch]
    set status [catch {exec make -C $dir layout 2>@1} output]
    list $status [regexp {diffpair_n_w3_l1_nf4: \d+ Magic DRC errors} $output] [file exists $gds] \
        [file exists [file join $dir build gds .done]]
} -result {1 1 0 0}

test build-illegal "an illegal variant stops the build and is not drawn" -body {
    set dir [copy_prims illegal]
    file copy -force [file join $::root tests cases variants_illegal.tcl] \
        [file join $dir prims variants.tcl]
    lassign [build $dir ""] status output
    list $status [regexp {pair_short_l: diffpair: parameter 'l' = 0.3 is below} $output] \
        [file exists [file join $dir gds pair_short_l.gds]] \
        [file exists [file join $dir gds pair_legal.gds]]
} -result {1 1 0 1}

test build-odd-length "odd-length dummies and minimum devices build clean" -body {
    set dir [copy_prims odd_length]
    file copy -force [file join $::root tests cases variants_odd_length.tcl] \
        [file join $dir prims variants.tcl]
    lassign [build $dir ""] status output
    list $status [llength [glob -nocomplain -directory [file join $dir gds] *.gds]] \
        [regexp -all {Magic DRC errors} $output]
} -result {0 5 0}

test build-ring-width "rings of odd width build clean alone, around a pair and around a mirror" -body {
    set dir [copy_prims ring_width]
    file copy -force [file join $::root tests cases variants_ring_width.tcl] \
        [file join $dir prims variants.tcl]
    lassign [build $dir ""] status output
    list $status [llength [glob -nocomplain -directory [file join $dir gds] *.gds]] \
        [regexp -all {Magic DRC errors} $output]
} -result {0 15 0}

test build-cascode "cascode rows in the forms no shipped variant takes build clean" -body {
    set dir [copy_prims cascode]
    file copy -force [file join $::root tests cases variants_cascode.tcl] \
        [file join $dir prims variants.tcl]
    lassign [build $dir ""] status output
    list $status [llength [glob -nocomplain -directory [file join $dir gds] *.gds]] \
        [regexp -all {Magic DRC errors} $output]
} -result {0 5 0}

# One-finger gates at odd-step lengths, judged by signoff's own DRC and LVS on
# the scratch build, because Magic's DRC alone missed the open gates that
# rounding left in earlier draws
test build-one-finger "one-finger gates at odd-step lengths build and pass signoff's DRC and LVS" -body {
    set dir [copy_prims one_finger]
    file copy -force [file join $::root tests cases variants_one_finger.tcl] \
        [file join $dir prims variants.tcl]
    lassign [build $dir ""] status output
    if {$status} {
        return "build failed: [join [regexp -all -inline -line {^error: .*$} $output] {; }]"
    }
    exec tclsh [file join $dir prims write_spice.tcl] [file join $dir spice]
    set cells [lmap entry [prims::variants {} [file join $dir prims variants.tcl]] {lindex $entry 0}]
    set config [open [file join $dir one_finger.toml] w]
    puts $config "kind = \"analog\"\nkit = \"sky130\"\nname = \"one_finger\""
    puts $config "\[library\]\ncells = \[\"[join $cells {", "}]\"\]"
    puts $config "layout = \"gds/{cell}.gds\"\nschematic = \"spice/{cell}.spice\""
    close $config
    catch {exec sh -c "cd $dir && signoff run one_finger.toml --only drc,lvs -j [exec nproc]" 2>@1} log
    signoff_items [file join $dir build signoff one_finger report.json] {drc lvs} $cells
} -result {drc 14 of 14 lvs 14 of 14}

# A cell name with a folder in it points Magic at a folder that does not exist
test build-unwritten "a GDS that Magic cannot write stops the build" -body {
    set dir [copy_prims unwritten]
    set table [open [file join $dir prims variants.tcl] w]
    puts $table "variant missing_folder/ring guard_ring {type p inner_w 2 inner_h 2 ring_w 0.34}"
    puts $table "variant ring_written guard_ring {type p inner_w 2 inner_h 2 ring_w 0.34}"
    close $table
    lassign [build $dir ""] status output
    list $status [regexp {missing_folder/ring: \S+ was not written} $output] \
        [file exists [file join $dir gds ring_written.gds]]
} -result {1 1 1}

test build-unknown-cell "a requested cell that is not in the table stops the build" -body {
    set dir [copy_prims unknown]
    lassign [build $dir diffpair_nokit] status output
    list $status [regexp {cell 'diffpair_nokit' is not in the variant table} $output]
} -result {1 1}

test build-garbled "a variant table that does not parse stops the build" -body {
    set dir [copy_prims garbled]
    file copy -force [file join $::root tests cases variants_garbled.tcl] \
        [file join $dir prims variants.tcl]
    lassign [build $dir ""] status output
    set status
} -result 1

cleanupTests
