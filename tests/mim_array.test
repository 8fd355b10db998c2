package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic_stubs.tcl]
source [file join $root prims mim_array.tcl]
set out [makeDirectory mim_spice]

set array {w 5 l 5 rows 4 columns 4 pattern {ABAB BABA BABA ABAB}}

# Draw with some parameters changed; returns the error text, or "drawn"
proc try_array {args} {
    stubs::reset
    set parameters [dict replace $::array {*}$args]
    if {[catch {mim_array test_array $parameters} message]} {
        if {$::stubs::calls != 0} {
            return "drew $::stubs::calls times before: $message"
        }
        return $message
    }
    return drawn
}

# Centroid of each group, as offsets from the array's centre in units
proc centroids {grid} {
    set rows [llength $grid]
    set columns [string length [lindex $grid 0]]
    set result {}
    foreach group {A B} {
        set n 0
        set x 0.0
        set y 0.0
        for {set r 0} {$r < $rows} {incr r} {
            for {set c 0} {$c < $columns} {incr c} {
                if {[string index [lindex $grid $r] $c] eq $group} {
                    incr n
                    set x [expr {$x + $c - ($columns - 1) / 2.0}]
                    set y [expr {$y + $r - ($rows - 1) / 2.0}]
                }
            }
        }
        if {$n > 0} {
            lappend result $group [expr {$x / $n}] [expr {$y / $n}]
        }
    }
    return $result
}

proc netlist {cell} {
    exec tclsh $::root/prims/write_spice.tcl $::out $cell
    set file [open [file join $::out $cell.spice]]
    set text [read $file]
    close $file
    return $text
}

proc count {pattern text} {
    return [regexp -all -line $pattern $text]
}

# unit sizes at the limits

test mim-w-below "W just below 2 um stops the generator" \
    -body {try_array w 1.995} -match glob -result "mim_array: parameter 'w' = 1.995 is below the minimum of 2.0 um"
test mim-w-at "W of 2 um is drawn" -body {try_array w 2} -result drawn
test mim-l-above "L just above 30 um" \
    -body {try_array l 30.005} -result "mim_array: parameter 'l' = 30.005 is above the maximum of 30.0 um"
test mim-l-at "L of 30 um is drawn" -body {try_array l 30} -result drawn
test mim-w-garbled "a width that is no number" \
    -body {try_array w 5u} -result "mim_array: parameter 'w' must be a number, got '5u'"
test mim-l-offgrid "a length off the 5 nm grid" \
    -body {try_array l 5.002} -match glob -result "mim_array: parameter 'l' = 5.002 is off the*"

# rows and columns

test mim-rows-none "no rows" \
    -body {try_array rows 0} -result "mim_array: parameter 'rows' = 0 is below the minimum of 1"
test mim-columns-garbled "columns that are no whole number" \
    -body {try_array columns 4.0} -result "mim_array: parameter 'columns' must be a whole number, got '4.0'"
test mim-rows-pattern "a row count that the pattern does not have" \
    -body {try_array rows 2} -result "mim_array: parameter 'pattern' = 'ABAB BABA BABA ABAB' must be one or a list of 2 rows"
test mim-columns-pattern "a column count that the pattern does not have" \
    -body {try_array columns 2} -result "mim_array: parameter 'pattern' row 'ABAB' does not have 2 units"

# patterns

test mim-pattern-letter "a third group" \
    -body {try_array pattern {ABAB BACA BABA ABAB}} -result "mim_array: parameter 'pattern' row 'BACA' may hold only A and B"
test mim-pattern-garbled "a pattern that is not a list" \
    -body {try_array pattern "\{ABAB BABA"} -match glob -result "mim_array: parameter 'pattern' = *must be one or a list of 4 rows"
test mim-pattern-no-a "a pattern with group B alone" \
    -body {try_array pattern {BBBB BBBB BBBB BBBB}} -match glob -result "mim_array: parameter 'pattern' = * has no unit in group A"
test mim-pattern-x "groups side by side are not common-centroid" \
    -body {try_array pattern {AABB AABB AABB AABB}} -result "mim_array: parameter 'pattern' = 'AABB AABB AABB AABB' is not common-centroid (group A)"
test mim-pattern-y "groups one above the other are not common-centroid" \
    -body {try_array pattern {AAAA AAAA BBBB BBBB}} -match glob -result "*'pattern'*is not common-centroid (group A)"
test mim-pattern-unequal "a 1 to 3 split about the centre is common-centroid" \
    -body {try_array pattern {BBBB BABB BBAB BBBB}} -result drawn
test mim-dummies-none "no dummy ring" -body {try_array pattern one dummies 0} -result drawn
test mim-dummies-two "a dummy setting that is neither 0 nor 1" \
    -body {try_array dummies 2} -match glob -result "mim_array: parameter 'dummies' = '2' must be 1*"
test mim-dummies-garbled "a dummy setting that is no number" \
    -body {try_array dummies yes} -match glob -result "mim_array: parameter 'dummies' = 'yes' must be 1*"
test mim-dummies-default "a ring of dummies unless told otherwise" \
    -body {dict get [mim_array::check $::array] dummies} -result 1
test mim-pattern-one "one group by name" -body {try_array pattern one rows 3 columns 5} -result drawn
test mim-pattern-name "a pattern name that does not exist" \
    -body {try_array pattern two} -match glob -result "mim_array: parameter 'pattern' = 'two' must be one or*"

# other parameters

test mim-missing "a missing parameter" \
    -body {stubs::reset; catch {mim_array t [dict remove $::array pattern]} m; set m} \
    -result "mim_array: parameter 'pattern' is missing"
test mim-unknown "an unknown parameter" \
    -body {try_array ring 0} -result "mim_array: parameter 'ring' is not a parameter of mim_array"

# placement

test mim-centroids "every shipped variant has every group's centroid at the centre" -body {
    set offsets {}
    foreach entry [prims::variants] {
        lassign $entry cell primitive parameters
        if {$primitive ne "mim_array"} continue
        foreach {group x y} [centroids [dict get [mim_array::check $parameters] grid]] {
            if {abs($x) > 1e-9 || abs($y) > 1e-9} {
                lappend offsets "$cell $group $x $y"
            }
        }
    }
    set offsets
} -result {}
test mim-centroids-uneven "the 1 to 3 split, groups in both orders" -body {
    list [centroids {BBBB BABB BBAB BBBB}] [centroids {AAAA ABAA AABA AAAA}]
} -result {{A 0.0 0.0 B 0.0 0.0} {A 0.0 0.0 B 0.0 0.0}}

# The wiring of group B is that of group A turned by 180 degrees, so both
# groups carry the same wiring capacitance only if the pattern turned round
# swaps A and B.
test mim-turned "the two-group variant turned round swaps its groups" -body {
    set grid [dict get [mim_array::check [lindex [prims::variants mim_4x4_ab_w5_l5] 0 2]] grid]
    set turned [string map {A B B A} [string reverse [join $grid ""]]]
    expr {$turned eq [join $grid ""]}
} -result 1

test mim-ports "ports of one and of two groups" \
    -body {list [mim_array::ports A] [mim_array::ports {A B}]} -result {{top_a bottom} {top_a top_b bottom}}

# hand values

test mim-hand "four 5 um units at the typical corner" \
    -body {format %.2f [mim_array::hand_capacitance 5 5 4]} -result 212.18
test mim-hand-corners "low and high corners of the same units" \
    -body {list [format %.2f [mim_array::hand_capacitance 5 5 4 low]] \
        [format %.2f [mim_array::hand_capacitance 5 5 4 high]]} -result {181.94 245.39}

# The coefficients in the generator must be those of the model files that
# signoff loads, each written there as a nominal value plus a corner step.
test mim-model-coefficients "the generator's model table against the kit's files" -body {
    set folder [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous]
    set found {}
    foreach corner {nom high low} {
        set file [open [file join $folder parameters_cap_$corner.spice]]
        set text [read $file]
        close $file
        set values {}
        foreach name {sw_cap_mim_ca sw_cap_mim_dw} scale {1e15 1e6} {
            if {![regexp -line "^\\.param $name = \\{(\[-+0-9.e\]+)\\+corner_factor\\*(\[-+0-9.e\]+)\\}" \
                      $text -> nominal step]} {
                error "no $name in parameters_cap_$corner.spice"
            }
            lappend values [format %.4g [expr {($nominal + $step) * $scale}]]
        }
        lappend found $corner $values
    }
    set table [dict map {corner values} $mim_array::model {lmap value $values {format %.4g $value}}]
    expr {$found eq $table ? "same" : "kit $found, generator $table"}
} -result same

# schematics

test mim-writer-two "the 4 by 4 array: eight units a group, top plate first" -body {
    set text [netlist mim_4x4_ab_w5_l5]
    list [count {^\.subckt mim_4x4_ab_w5_l5 top_a top_b bottom$} $text] \
        [count {^XCA_\d+ top_a bottom sky130_fd_pr__cap_mim_m3_1 W=5 L=5$} $text] \
        [count {^XCB_\d+ top_b bottom sky130_fd_pr__cap_mim_m3_1 W=5 L=5$} $text] \
        [count {^X} $text] [count {m=} $text]
} -result {1 8 8 16 0}
test mim-writer-one "the OTA's compensation: 36 units of one group" -body {
    set text [netlist mim_6x6_w6p5_l6p5]
    list [count {^\.subckt mim_6x6_w6p5_l6p5 top_a bottom$} $text] \
        [count {^XCA_\d+ top_a bottom sky130_fd_pr__cap_mim_m3_1 W=6.5 L=6.5$} $text] \
        [count {^X} $text]
} -result {1 36 36}
test mim-writer-every "every MIM variant writes as many units as its pattern" -body {
    set wrong {}
    foreach entry [prims::variants] {
        lassign $entry cell primitive parameters
        if {$primitive ne "mim_array"} continue
        set text [netlist $cell]
        set checked [mim_array::check $parameters]
        set expected [expr {[dict get $checked rows] * [dict get $checked columns]}]
        if {[count {^XC[AB]_\d+ top_[ab] bottom } $text] != $expected} {
            lappend wrong $cell
        }
    }
    set wrong
} -result {}

cleanupTests
