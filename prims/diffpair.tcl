# Common-centroid differential pair: rows of units (gate, drain, gate with
# shared sources) in the order of the pattern, dummies at both ends of every
# row, all inside the pair's own guard ring.

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval diffpair {
    variable keys {device w l fingers pattern dummies bulk ring_w}
    variable nets {s da db ga gb}

    # row-local y of tracks and contacts
    variable gate_tracks {ga 1.0 gb 1.6}
    variable drain_tracks {s -0.6 da -1.2 db -1.8}
    variable dummy_contact -0.5
    variable clearance 0.4
}

proc diffpair::check {parameters} {
    variable keys
    if {![dict exists $parameters ring_w]} {
        dict set parameters ring_w 0.34
    }
    prims::require_keys diffpair $parameters $keys
    set device [prims::require_device diffpair $parameters device \
        {nfet_01v8_lvt pfet_01v8_lvt}]
    prims::require_number diffpair $parameters l [dict get $device min_l]
    prims::require_number diffpair $parameters w [prims::rule min_w]
    prims::require_number diffpair $parameters ring_w [prims::rule min_ring]
    prims::require_count diffpair $parameters dummies 1
    prims::require_count diffpair $parameters fingers 1
    prims::require_name diffpair $parameters bulk $diffpair::nets

    set pattern [dict get $parameters pattern]
    set rows [llength $pattern]
    if {$rows < 1 || $rows > 2} {
        prims::fail diffpair pattern "= '$pattern' must have one or two rows"
    }
    set columns [string length [lindex $pattern 0]]
    set units 0
    set balance 0
    foreach row $pattern {
        if {![regexp {^[AB]+$} $row]} {
            prims::fail diffpair pattern "row '$row' may hold only A and B"
        }
        if {[string length $row] != $columns} {
            prims::fail diffpair pattern "= '$pattern' has rows of unequal length"
        }
        set count_a [regexp -all A $row]
        if {2 * $count_a != $columns} {
            prims::fail diffpair pattern "row '$row' has unequal numbers of A and B"
        }
        incr units $count_a
        for {set i 0} {$i < $columns} {incr i} {
            incr balance [expr {[string index $row $i] eq "A" ? $i : -$i}]
        }
    }
    # A one-finger pair has no common-centroid form, so it is drawn as a
    # single AB with the source shared between the two gates.
    set fingers [dict get $parameters fingers]
    if {$pattern eq "AB" && $fingers == 1} {
        dict set parameters unit_fingers 1
        return $parameters
    }
    if {$balance != 0} {
        prims::fail diffpair pattern "= '$pattern' is not common-centroid"
    }
    if {$fingers % (2 * $units) != 0} {
        prims::fail diffpair fingers "= $fingers cannot form pattern '$pattern', which needs a multiple of [expr {2 * $units}]"
    }
    dict set parameters unit_fingers [expr {$fingers / $units}]
    return $parameters
}

# Net of the outermost region at each end of a row
proc diffpair::end_nets {unit_fingers} {
    return [expr {$unit_fingers == 1 ? {da db} : {s s}}]
}

# Gates and source/drain nets of one row
proc diffpair::row_plan {row unit_fingers dummies} {
    if {$unit_fingers == 1} {
        set gates [concat [lrepeat $dummies dummy] A B [lrepeat $dummies dummy]]
        set regions [concat [lrepeat $dummies da] da s db [lrepeat $dummies db]]
        return [list $gates $regions]
    }
    set gates {}
    set regions {}
    for {set i 0} {$i < $dummies} {incr i} {
        lappend gates dummy
        lappend regions s
    }
    foreach unit [split $row ""] {
        set drain [expr {$unit eq "A" ? "da" : "db"}]
        for {set i 0} {$i < $unit_fingers} {incr i} {
            lappend gates $unit
            lappend regions [expr {$i % 2 == 0 ? "s" : $drain}]
        }
    }
    for {set i 0} {$i < $dummies} {incr i} {
        lappend gates dummy
        lappend regions s
    }
    lappend regions s
    return [list $gates $regions]
}

proc diffpair::local_bottom {} {
    variable drain_tracks
    variable clearance
    set lowest [lindex [lsort -real [dict values $drain_tracks]] 0]
    return [expr {$lowest - [prims::rule track] / 2.0 - 0.01 - $clearance}]
}

proc diffpair::local_top {w} {
    variable gate_tracks
    variable clearance
    set highest [lindex [lsort -real [dict values $gate_tracks]] end]
    return [expr {$w + $highest + [prims::rule track] / 2.0 + 0.01 + $clearance}]
}

# Draw one row at the current row transform; returns {net {y x0} ...}.
# A mirrored row swaps the A and B tracks, so that both devices see the same
# wiring over two rows.
proc diffpair::draw_row {device w l row unit_fingers dummies ring_edge mirrored} {
    variable dummy_contact
    set gate_tracks $diffpair::gate_tracks
    set drain_tracks $diffpair::drain_tracks
    if {$mirrored} {
        set gate_tracks [dict create ga [dict get $gate_tracks gb] gb [dict get $gate_tracks ga]]
        set drain_tracks [dict replace $drain_tracks da [dict get $drain_tracks db] \
            db [dict get $drain_tracks da]]
    }
    lassign [row_plan $row $unit_fingers $dummies] gates regions
    prims::draw_row $device $w $l $gates
    set via_reach [expr {[prims::rule via] / 2.0 + 0.085}]
    set tracks {}

    # source and drain stripes down to their tracks
    foreach {net x} [prims::stripe_regions $regions $l $w $drain_tracks] {
        dict lappend tracks $net $x
    }

    # unit gate straps up to the gate tracks
    set gate_y [expr {$w + [prims::rule gate_to_polycont]}]
    set half [expr {[prims::rule contact] / 2.0}]
    set first [expr {$dummies}]
    set columns [string length $row]
    for {set u 0} {$u < $columns} {incr u} {
        set g0 [expr {$first + $u * $unit_fingers}]
        set g1 [expr {$g0 + $unit_fingers - 1}]
        set x [prims::gate_centre $l $g0 $g1]
        for {set g $g0} {$g <= $g1} {incr g} {
            prims::rrect poly [prims::gate_left $g $l] $w \
                [expr {[prims::gate_left $g $l] + $l}] $gate_y
        }
        prims::gate_strap $l $g0 $g1 $x $gate_y
        prims::mcon_at $x $gate_y
        set net [expr {[string index $row $u] eq "A" ? "ga" : "gb"}]
        set y [expr {$w + [dict get $gate_tracks $net]}]
        prims::stripe $x [expr {$gate_y - $half - 0.06}] [expr {$y + $via_reach}]
        prims::via1_at $x $y
        dict lappend tracks $net $x
    }

    # dummy gates tied to the ring through li
    prims::tie_dummies $l $dummies [llength $gates] $dummy_contact $ring_edge

    # track extents, global y
    set result {}
    dict for {net xs} $tracks {
        if {$net in {ga gb}} {
            set y [expr {$w + [dict get $gate_tracks $net]}]
        } else {
            set y [dict get $drain_tracks $net]
        }
        lappend result $net [list [prims::to_global $y] [tcl::mathfunc::min {*}$xs]]
    }
    return $result
}

proc diffpair {cell parameters} {
    variable diffpair::nets
    set parameters [diffpair::check $parameters]
    dict with parameters {}
    set info [dict get $prims::devices $device]
    set ring_type [expr {[dict get $info polarity] eq "p" ? "n" : "p"}]

    prims::new_cell $cell
    set bottom [diffpair::local_bottom]
    set top [diffpair::local_top $w]
    set ring_edge [prims::snap [expr {$bottom - $ring_w / 2.0}]]
    set height [expr {$top - $bottom}]

    # rows, the second one mirrored so both gate track groups meet in the middle
    set tracks {}
    set length 0
    for {set r 0} {$r < [llength $pattern]} {incr r} {
        if {$r == 0} {
            prims::set_row [expr {-$bottom}] 1
        } else {
            prims::set_row [expr {2 * $height + $bottom}] -1
        }
        foreach {net entry} [diffpair::draw_row $info $w $l [lindex $pattern $r] \
                                 $unit_fingers $dummies $ring_edge [expr {$r == 1}]] {
            dict lappend tracks $net $entry
        }
        set length [prims::row_length [lindex [diffpair::row_plan \
            [lindex $pattern $r] $unit_fingers $dummies] 0] $l]
    }
    set inner_top [expr {$height * [llength $pattern]}]

    # spines join every row's tracks of a net
    prims::set_row 0 1
    set taps [dict map {net entries} $tracks {concat {*}$entries}]
    set inner_right [expr {[prims::spines [expr {$length + 0.6}] $nets $taps] + 0.5}]

    guard_ring::around $ring_type -0.5 0 $inner_right $inner_top $ring_w $bulk
    return $cell
}
