# Ratioed current mirror: a diode-connected input and one or more outputs in
# one row of finger pairs, placed symmetrically about the row's centre, with
# dummies at both ends and the mirror's own guard ring.

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval mirror {
    variable keys {device w l fingers ratio dummies bulk ring_w}

    # row-local y of the gate track above the row, and of the first track
    # below it (the source); each drain track sits one pitch lower
    variable gate_track 1.0
    variable source_track -0.6
    variable dummy_contact -0.5
    variable clearance 0.4
}

# Drain net of each ratio entry: the input first, then the outputs
proc mirror::drains {ratio} {
    set nets {in}
    for {set i 1} {$i < [llength $ratio]} {incr i} {
        lappend nets out$i
    }
    return $nets
}

proc mirror::check {parameters} {
    variable keys
    if {![dict exists $parameters ring_w]} {
        dict set parameters ring_w 0.34
    }
    prims::require_keys mirror $parameters $keys
    prims::require_device mirror $parameters device \
        {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt}
    set device [dict get $parameters device]
    prims::require_length mirror $parameters l $device

    # A native conducts at VGS = 0, and at a mirror's current density its
    # VGS can be negative, which a diode connection cannot hold.
    if {[dict exists $prims::devices $device native]} {
        prims::fail mirror device "= '$device' cannot be the diode of a mirror, because a native's VGS can be below zero"
    }
    prims::require_number mirror $parameters w [prims::rule min_w]
    prims::require_number mirror $parameters ring_w [prims::rule min_ring]
    prims::require_count mirror $parameters dummies 1
    set fingers [prims::require_count mirror $parameters fingers 1]

    set ratio [dict get $parameters ratio]
    if {[catch {llength $ratio} entries] || $entries < 2} {
        prims::fail mirror ratio "= '$ratio' must list the input and at least one output"
    }
    set pairs {}
    foreach entry $ratio {
        if {![string is integer -strict $entry]} {
            prims::fail mirror ratio "entry '$entry' must be a whole number of units"
        }
        if {$entry < 1} {
            prims::fail mirror ratio "entry $entry is below 1 unit"
        }

        # neighbouring fingers share a drain only within one device
        if {($entry * $fingers) % 2} {
            prims::fail mirror fingers "= $fingers gives $entry x $fingers fingers, which cannot pair up on shared drains"
        }
        lappend pairs [expr {$entry * $fingers / 2}]
    }
    set odd 0
    foreach count $pairs {
        incr odd [expr {$count % 2}]
    }
    if {$odd > 1} {
        prims::fail mirror fingers "= $fingers leaves $odd devices with an odd number of finger pairs, and only one can sit at the centre"
    }
    prims::require_name mirror $parameters bulk [concat s [drains $ratio]]
    dict set parameters order [order $pairs]
    return $parameters
}

# Device index of each finger pair along the row. The left half spreads
# every device evenly, the right half mirrors it, and the one device with an
# odd number of pairs takes the centre, so every device's centroid sits at
# the row's centre.
proc mirror::order {pairs} {
    set halves [lmap count $pairs {expr {$count / 2}}]
    set total [tcl::mathop::+ {*}$halves]
    set placed [lrepeat [llength $pairs] 0]
    set half {}
    for {set k 1} {$k <= $total} {incr k} {
        set best -1
        set best_lag 0
        for {set i 0} {$i < [llength $pairs]} {incr i} {
            set lag [expr {double($k) * [lindex $halves $i] / $total - [lindex $placed $i]}]
            if {[lindex $placed $i] < [lindex $halves $i] && ($best < 0 || $lag > $best_lag + 1e-9)} {
                set best $i
                set best_lag $lag
            }
        }
        lappend half $best
        lset placed $best [expr {[lindex $placed $best] + 1}]
    }
    set centre {}
    for {set i 0} {$i < [llength $pairs]} {incr i} {
        if {[lindex $pairs $i] % 2} {
            lappend centre $i
        }
    }
    return [concat $half $centre [lreverse $half]]
}

# Gates and source/drain nets of the row
proc mirror::row_plan {order nets dummies} {
    set gates [lrepeat $dummies dummy]
    set regions [lrepeat $dummies s]
    foreach index $order {
        lappend gates $index $index
        lappend regions s [lindex $nets $index]
    }
    lappend gates {*}[lrepeat $dummies dummy]
    lappend regions {*}[lrepeat [expr {$dummies + 1}] s]
    return [list $gates $regions]
}

proc mirror::track_y {net nets} {
    variable source_track
    if {$net eq "s"} {
        return $source_track
    }
    set index [lsearch $nets $net]
    return [expr {$source_track - ($index + 1) * [prims::rule track_pitch]}]
}

proc mirror {cell parameters} {
    set parameters [mirror::check $parameters]
    dict with parameters {}
    set info [dict get $prims::devices $device]
    set ring_type [expr {[dict get $info polarity] eq "p" ? "n" : "p"}]
    set nets [mirror::drains $ratio]
    lassign [mirror::row_plan $order $nets $dummies] gates regions

    prims::new_cell $cell
    set lowest [mirror::track_y [lindex $nets end] $nets]
    set bottom [expr {$lowest - [prims::rule track] / 2.0 - 0.01 - $mirror::clearance}]
    set gate_track [expr {$w + $mirror::gate_track}]
    set top [expr {$gate_track + [prims::rule track] / 2.0 + 0.01 + $mirror::clearance}]
    set ring_edge [expr {$bottom - $ring_w / 2.0}]
    prims::set_row [expr {-$bottom}] 1

    set length [prims::draw_row $info $w $l $gates]
    set via_reach [expr {[prims::rule via] / 2.0 + 0.085}]
    set half [expr {[prims::rule contact] / 2.0}]
    set tracks {}

    # source and drain stripes down to their tracks
    for {set i 0} {$i < [llength $regions]} {incr i} {
        set net [lindex $regions $i]
        set x [prims::region_center $i $l]
        set y [mirror::track_y $net $nets]
        prims::stripe $x [expr {$y - $via_reach}] $w
        prims::via1_at $x $y
        dict lappend tracks $net $y $x
    }

    # each finger pair strapped in poly and taken up to the gate track
    set gate_y [expr {$w + [prims::rule gate_to_polycont]}]
    for {set g $dummies} {$g < [llength $gates] - $dummies} {incr g 2} {
        set x [prims::region_center [expr {$g + 1}] $l]
        foreach finger [list $g [expr {$g + 1}]] {
            set x0 [prims::gate_left $finger $l]
            prims::rrect poly $x0 $w [expr {$x0 + $l}] $gate_y
        }
        prims::gate_strap $l $g [expr {$g + 1}] $x $gate_y
        prims::mcon_at $x $gate_y
        prims::stripe $x [expr {$gate_y - $half - 0.06}] [expr {$gate_track + $via_reach}]
        prims::via1_at $x $gate_track
        dict lappend tracks in $gate_track $x
    }

    # dummy gates tied to the ring through li
    prims::tie_dummies $l $dummies [llength $gates] $mirror::dummy_contact $ring_edge

    # tracks to metal1 spines at the right, which carry the pins; the input's
    # spine joins its drain track below the row to the gate track above it
    set spine_half [expr {[prims::rule spine] / 2.0}]
    set x [expr {$length + 0.6}]
    foreach net [concat s $nets] {
        set starts {}
        foreach {y x0} [dict get $tracks $net] {
            if {![dict exists $starts $y] || $x0 < [dict get $starts $y]} {
                dict set starts $y $x0
            }
        }
        set ys {}
        dict for {y x0} $starts {
            prims::track $y [expr {$x0 - $via_reach}] [expr {$x + $spine_half}]
            prims::via1_at $x $y
            lappend ys [prims::to_global $y]
        }
        prims::spine $net $x $ys
        set x [expr {$x + [prims::rule spine_pitch]}]
    }
    set inner_right [expr {$x - [prims::rule spine_pitch] + $spine_half + 0.5}]

    guard_ring::around $ring_type -0.5 0 $inner_right [expr {$top - $bottom}] $ring_w $bulk
    return $cell
}
