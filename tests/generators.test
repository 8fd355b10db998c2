package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests magic_stubs.tcl]
source [file join $root prims diffpair.tcl]

set pair {device pfet_01v8_lvt w 2 l 0.5 fingers 4 pattern ABBA dummies 1 bulk vdd}
set ring {type p inner_w 6 inner_h 4 ring_w 0.34}

# Draw with one parameter changed; returns the error text, or "drawn"
proc try_pair {key value} {
    stubs::reset
    set parameters [dict replace $::pair $key $value]
    if {[catch {diffpair test_pair $parameters} message]} {
        if {$::stubs::calls != 0} {
            return "drew $::stubs::calls times before: $message"
        }
        return $message
    }
    return drawn
}

proc try_ring {key value} {
    stubs::reset
    set parameters [dict replace $::ring $key $value]
    if {[catch {guard_ring test_ring $parameters} message]} {
        if {$::stubs::calls != 0} {
            return "drew $::stubs::calls times before: $message"
        }
        return $message
    }
    return drawn
}

# lengths and widths at the limits

test pair-l-below "L just below 0.35 um stops the generator" \
    -body {try_pair l 0.345} -match glob -result "diffpair: parameter 'l' = 0.345 is below*"
test pair-l-at "L of 0.35 um is drawn" -body {try_pair l 0.35} -result drawn
test pair-w-below "W just below 0.42 um stops the generator" \
    -body {try_pair w 0.415} -match glob -result "diffpair: parameter 'w' = 0.415 is below*"
test pair-w-at "W of 0.42 um is drawn" -body {try_pair w 0.42} -result drawn
test pair-l-garbled "a length that is no number" \
    -body {try_pair l 0.5u} -match glob -result "diffpair: parameter 'l' must be a number*"
test pair-l-offgrid "a length off the 5 nm grid" \
    -body {try_pair l 0.502} -match glob -result "diffpair: parameter 'l' = 0.502 is off the*"

# fingers against the pattern

test pair-fingers-short "6 fingers cannot fill ABBA" \
    -body {try_pair fingers 6} -match glob -result "diffpair: parameter 'fingers' = 6 cannot form pattern 'ABBA'*multiple of 4"
test pair-fingers-two-rows "4 fingers cannot fill ABBA over BAAB" \
    -body {stubs::reset; catch {diffpair t [dict replace $::pair pattern {ABBA BAAB}]} m; set m} \
    -match glob -result "diffpair: parameter 'fingers' = 4 cannot form*multiple of 8"
test pair-fingers-eight "8 fingers fill ABBA with four-finger units" \
    -body {try_pair fingers 8} -result drawn

test pair-one-finger "a one-finger pair is drawn as AB" \
    -body {stubs::reset; catch {diffpair t [dict replace $::pair pattern AB fingers 1 w 0.42 l 8]} m; set m} -result t
test pair-one-finger-abba "one finger a device cannot fill ABBA" \
    -body {try_pair fingers 1} -match glob -result "diffpair: parameter 'fingers' = 1 cannot form pattern 'ABBA'*multiple of 4"
test pair-one-finger-rows "one finger a device cannot fill AB over BA" \
    -body {stubs::reset; catch {diffpair t [dict replace $::pair pattern {AB BA} fingers 1]} m; set m} \
    -match glob -result "diffpair: parameter 'fingers' = 1 cannot form*multiple of 4"
test pair-ab-two "AB at two fingers a device is not common-centroid" \
    -body {stubs::reset; catch {diffpair t [dict replace $::pair pattern AB fingers 2]} m; set m} \
    -match glob -result "diffpair: parameter 'pattern' = 'AB' is not common-centroid"
test pair-fingers-none "no fingers" \
    -body {try_pair fingers 0} -match glob -result "diffpair: parameter 'fingers' = 0 is below the minimum of 1"
test pair-one-finger-plan "a one-finger pair: drains outside, the source shared, dummies on the drains" \
    -body {diffpair::row_plan AB 1 2} \
    -result {{dummy dummy A B dummy dummy} {da da da s db db db}}

# patterns

test pair-not-centroid "ABAB is not common-centroid" \
    -body {try_pair pattern ABAB} -match glob -result "diffpair: parameter 'pattern' = 'ABAB' is not common-centroid"
test pair-centroid-two-rows "AB over BA is common-centroid" \
    -body {stubs::reset; catch {diffpair t [dict replace $::pair pattern {AB BA}]} m; set m} -result t
test pair-split "AABB is balanced but not common-centroid" \
    -body {try_pair pattern AABB} -match glob -result "*'pattern'*not common-centroid"
test pair-unequal "AAAB has unequal counts" \
    -body {try_pair pattern AAAB} -match glob -result "*'pattern' row 'AAAB' has unequal numbers of A and B"
test pair-letters "a third device letter" \
    -body {try_pair pattern ABCA} -match glob -result "diffpair: parameter 'pattern' row 'ABCA' may hold only A and B"
test pair-rows "three rows" \
    -body {try_pair pattern {AB BA AB}} -match glob -result "diffpair: parameter 'pattern'*one or two rows"
test pair-row-lengths "rows of unequal length" \
    -body {try_pair pattern {ABBA BA}} -match glob -result "*'pattern'*unequal length"

# other parameters

test pair-dummies-none "no dummies" \
    -body {try_pair dummies 0} -match glob -result "diffpair: parameter 'dummies' = 0 is below the minimum of 1"
test pair-device "a device outside the plan" \
    -body {try_pair device nfet_01v8} -match glob -result "diffpair: parameter 'device' = 'nfet_01v8' is not one of*"
test pair-kit "a device of another kit" \
    -body {try_pair device nokit_pfet} -match glob -result "diffpair: parameter 'device' = 'nokit_pfet'*"
test pair-bulk-port "a bulk named as a drain" \
    -body {try_pair bulk da} -result "diffpair: parameter 'bulk' = 'da' is already a port of diffpair"
test pair-missing "a missing parameter" \
    -body {stubs::reset; catch {diffpair t [dict remove $::pair bulk]} m; set m} \
    -result "diffpair: parameter 'bulk' is missing"
test pair-unknown "an unknown parameter" \
    -body {try_pair nf 4} -match glob -result "diffpair: parameter 'nf' is not a parameter of diffpair"

test ring-type "a ring type that does not exist" \
    -body {try_ring type x} -match glob -result "guard_ring: parameter 'type' = 'x' is not p*"
test ring-width-below "ring width just below 0.29 um" \
    -body {try_ring ring_w 0.285} -match glob -result "guard_ring: parameter 'ring_w' = 0.285 is below*"
test ring-width-at "ring width of 0.29 um" -body {try_ring ring_w 0.29} -result drawn
test ring-inner-below "inner width just below 1 um" \
    -body {try_ring inner_w 0.995} -match glob -result "guard_ring: parameter 'inner_w' = 0.995 is below*"
test ring-inner-garbled "inner height that is no number" \
    -body {try_ring inner_h {}} -match glob -result "guard_ring: parameter 'inner_h' must be a number*"

cleanupTests
