package require tcltest
namespace import ::tcltest::*

# The layout build in Magic, on copies of prims/: it must stop on a DRC error
# and on an illegal variant, and leave no GDS of the failing cell.

set root [file dirname [file dirname [file normalize [info script]]]]
set work [makeDirectory layout_build]
set magicrc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]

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
