# Ratioed current mirror: an input and one or more outputs in one row of
# finger pairs, placed symmetrically about the row's centre, with dummies at
# both ends, an optional cascode row and the mirror's own guard ring.

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval mirror {
    variable keys {device w l fingers ratio dummies bulk ring_w input}
    variable cascode_keys {cascode_device cascode_w cascode_l}
    variable input_cascode_keys {input_cascode_w input_cascode_l}

    # row-local y of the first gate track above a row, and of the first track
    # below it; every further track sits one pitch further out
    variable gate_track 1.0
    variable source_track -0.6
    variable dummy_contact -0.5
    variable clearance 0.4
}

# Drain net of each ratio entry: with a diode the input first, then the
# outputs; with the gate driven from outside every entry is an output
proc mirror::drains {ratio {input diode}} {
    set nets {}
    set first [expr {$input eq "diode" ? 1 : 0}]
    if {$first} {
        lappend nets in
    }
    for {set i $first} {$i < [llength $ratio]} {incr i} {
        lappend nets out[expr {$i + 1 - $first}]
    }
    return $nets
}

# Drain of each unit under its cascode
proc mirror::inner {nets} {
    return [lmap net $nets {string cat $net _mid}]
}

proc mirror::cascoded {parameters} {
    return [dict exists $parameters cascode_device]
}

# Gate net of the units, and of each cascode pair by device index
proc mirror::unit_gate {input} {
    return [expr {$input eq "diode" ? "in" : "g"}]
}

proc mirror::cascode_gate {input index} {
    return [expr {$input eq "diode" && $index == 0 ? "casc_in" : "casc"}]
}

# Ports in subcircuit order, bulk last
proc mirror::ports {parameters} {
    set input [dict get $parameters input]
    set nets [drains [dict get $parameters ratio] $input]
    set ports $nets
    if {[cascoded $parameters]} {
        lappend ports {*}[inner $nets]
    }
    if {$input eq "gate"} {
        lappend ports g
    }
    if {[cascoded $parameters]} {
        lappend ports {*}[expr {$input eq "diode" ? {casc_in casc} : {casc}}]
    }
    lappend ports s [dict get $parameters bulk]
    return $ports
}

proc mirror::check {parameters} {
    variable keys
    variable cascode_keys
    foreach {key value} {ring_w 0.34 input diode} {
        if {![dict exists $parameters $key]} {
            dict set parameters $key $value
        }
    }
    set wanted $keys
    foreach key $cascode_keys {
        if {[dict exists $parameters $key]} {
            lappend wanted {*}$cascode_keys
            break
        }
    }
    set own_size 0
    foreach key $mirror::input_cascode_keys {
        if {[dict exists $parameters $key]} {
            set own_size 1
        }
    }
    if {$own_size} {
        if {![cascoded $parameters]} {
            prims::fail mirror input_cascode_w "needs a cascode row (cascode_device, cascode_w and cascode_l)"
        }
        if {[dict exists $parameters input] && [dict get $parameters input] ne "diode"} {
            prims::fail mirror input_cascode_w "needs a diode input, because with the gate a port every unit is an output"
        }
        lappend wanted {*}$mirror::input_cascode_keys
    }
    prims::require_keys mirror $parameters $wanted
    set info [prims::require_device mirror $parameters device \
        {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt}]
    set device [dict get $parameters device]
    prims::require_length mirror $parameters l $device
    set input [dict get $parameters input]
    if {$input ni {diode gate}} {
        prims::fail mirror input "= '$input' is not diode (the input drives the gates) or gate (the gates are a port)"
    }

    # A native conducts at VGS = 0, and at a mirror's current density its
    # VGS can be negative, which a diode connection cannot hold.
    if {$input eq "diode" && [dict exists $info native]} {
        prims::fail mirror device "= '$device' cannot be the diode of a mirror, because a native's VGS can be below zero"
    }
    prims::require_number mirror $parameters w [prims::rule min_w]
    prims::require_number mirror $parameters ring_w [prims::rule min_ring]
    prims::require_count mirror $parameters dummies 1
    set fingers [prims::require_count mirror $parameters fingers 1]

    set ratio [dict get $parameters ratio]
    set least [expr {$input eq "diode" ? 2 : 1}]
    if {[catch {llength $ratio} entries] || $entries < $least} {
        if {$input eq "diode"} {
            prims::fail mirror ratio "= '$ratio' must list the input and at least one output"
        }
        prims::fail mirror ratio "= '$ratio' must list at least one output"
    }
    foreach entry $ratio {
        if {![string is integer -strict $entry]} {
            prims::fail mirror ratio "entry '$entry' must be a whole number of units"
        }
        if {$entry < 1} {
            prims::fail mirror ratio "entry $entry is below 1 unit"
        }
    }

    # A one-finger unit is too narrow to split, so where such a device has an
    # odd finger count every finger gets a diffusion of its own. Otherwise
    # neighbouring fingers share a drain only within one device.
    set islands 0
    if {$fingers == 1} {
        foreach entry $ratio {
            if {$entry % 2} {
                set islands 1
            }
        }
    }
    if {$islands} {
        set counts $ratio
    } else {
        set counts {}
        foreach entry $ratio {
            if {($entry * $fingers) % 2} {
                prims::fail mirror fingers "= $fingers gives $entry x $fingers fingers, which cannot pair up on shared drains"
            }
            lappend counts [expr {$entry * $fingers / 2}]
        }
        set odd 0
        foreach count $counts {
            incr odd [expr {$count % 2}]
        }
        if {$odd > 1} {
            prims::fail mirror fingers "= $fingers leaves $odd devices with an odd number of finger pairs, and only one can sit at the centre"
        }
    }

    if {[cascoded $parameters]} {
        set cascode [prims::require_device mirror $parameters cascode_device \
            {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt}]
        if {[dict get $cascode polarity] ne [dict get $info polarity]} {
            prims::fail mirror cascode_device "= '[dict get $parameters cascode_device]' is not of the same polarity as '$device'"
        }
        prims::require_length mirror $parameters cascode_l [dict get $parameters cascode_device]
        prims::require_number mirror $parameters cascode_w [prims::rule min_w]
        if {$own_size} {
            prims::require_length mirror $parameters input_cascode_l [dict get $parameters cascode_device]
            prims::require_number mirror $parameters input_cascode_w [prims::rule min_w]
        }
    }
    prims::require_name mirror $parameters bulk [lrange [ports $parameters] 0 end-1]
    dict set parameters islands $islands
    dict set parameters order [order $counts]
    return $parameters
}

# Width and length of each device's cascode by index
proc mirror::cascode_sizes {parameters} {
    set sizes {}
    set count [llength [dict get $parameters ratio]]
    for {set i 0} {$i < $count} {incr i} {
        if {$i == 0 && [dict exists $parameters input_cascode_w]} {
            dict set sizes $i [list [dict get $parameters input_cascode_w] [dict get $parameters input_cascode_l]]
        } else {
            dict set sizes $i [list [dict get $parameters cascode_w] [dict get $parameters cascode_l]]
        }
    }
    return $sizes
}

# Device index of each finger pair (of each finger on one-finger islands)
# along the row. The left half spreads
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

# Dummies at the outer ends of a row of islands, each on the outer net of
# the island beside it, so they are shorted
proc mirror::end_dummies {islands dummies} {
    lassign [lindex $islands 0] gates regions
    lset islands 0 [list [concat [lrepeat $dummies dummy] $gates] \
        [concat [lrepeat $dummies [lindex $regions 0]] $regions]]
    lassign [lindex $islands end] gates regions
    lset islands end [list [concat $gates [lrepeat $dummies dummy]] \
        [concat $regions [lrepeat $dummies [lindex $regions end]]]]
    return $islands
}

# One-finger islands, each from its first net to the device's second
proc mirror::island_plan {order firsts seconds dummies} {
    set islands {}
    foreach index $order {
        lappend islands [list [list $index] [list [lindex $firsts $index] [lindex $seconds $index]]]
    }
    return [end_dummies $islands $dummies]
}

# The unit row as one diffusion: every pair shares the source between pairs
proc mirror::row_plan {order nets dummies} {
    set gates [lrepeat $dummies dummy]
    set regions [lrepeat $dummies s]
    foreach index $order {
        lappend gates $index $index
        lappend regions s [lindex $nets $index]
    }
    lappend gates {*}[lrepeat $dummies dummy]
    lappend regions {*}[lrepeat [expr {$dummies + 1}] s]
    return [list [list $gates $regions]]
}

# The cascode row as one diffusion a run of pairs of one device, because
# each device's cascode has a source of its own. The dummies at the ends sit
# on the source of their neighbour, so they are shorted.
proc mirror::cascode_plan {order nets dummies} {
    set sources [inner $nets]
    set islands {}
    set run {}
    foreach index [concat $order end] {
        if {[llength $run] && $index ne [lindex $run 0]} {
            set device [lindex $run 0]
            set gates {}
            set regions [list [lindex $sources $device]]
            foreach pair $run {
                lappend gates $device $device
                lappend regions [lindex $nets $device] [lindex $sources $device]
            }
            lappend islands [list $gates $regions]
            set run {}
        }
        lappend run $index
    }
    return [end_dummies $islands $dummies]
}

# Row-local y of each track net, the first nearest the row
proc mirror::track_plan {nets} {
    variable source_track
    set tracks {}
    set y $source_track
    foreach net $nets {
        dict set tracks $net $y
        set y [expr {$y - [prims::rule track_pitch]}]
    }
    return $tracks
}

# Width and length of an island's device from sizes ({index {w l}})
proc mirror::island_size {sizes gates} {
    foreach gate $gates {
        if {$gate ne "dummy"} {
            return [dict get $sizes $gate]
        }
    }
}

# Length of a row of islands spaced by the device's diffusion spacing
proc mirror::islands_length {info sizes islands} {
    set length [expr {-[dict get $info spacing]}]
    foreach island $islands {
        lassign [island_size $sizes [lindex $island 0]] w l
        set length [expr {$length + [prims::row_length [lindex $island 0] $l] + [dict get $info spacing]}]
    }
    return $length
}

# Draw a row of islands in the row transform origin and flip from local x
# start, islands spaced by the device's diffusion spacing, each island at its
# device's size from sizes ({index {w l}}). Region nets go to their tracks
# below the row, each finger pair's gate (or a lone finger's) to the track
# that gate_tracks gives its device ({net y}), and the end dummies to the ring
# at local y edge. Returns the row's right end and the global track taps
# {net {y x ...}}.
proc mirror::draw_islands {info sizes islands origin flip tracks gate_tracks dummies edge {start 0.0}} {
    set via_reach [expr {[prims::rule via] / 2.0 + 0.085}]
    set half [expr {[prims::rule contact] / 2.0}]
    set taps {}
    set left $start
    set last [expr {[llength $islands] - 1}]
    for {set k 0} {$k <= $last} {incr k} {
        lassign [lindex $islands $k] gates regions
        lassign [island_size $sizes $gates] w l
        set gate_y [expr {$w + [prims::rule gate_to_polycont]}]
        prims::set_row $origin $flip $left
        set length [prims::draw_row $info $w $l $gates]

        # source and drain stripes to their tracks
        foreach {net x} [prims::stripe_regions $regions $l $w $tracks] {
            dict lappend taps $net [prims::to_global [dict get $tracks $net]] [prims::to_global_x $x]
        }

        # each finger pair strapped in poly over its drain, a lone finger over
        # itself, and taken to its gate track
        set first [expr {$k == 0 ? $dummies : 0}]
        set stop [expr {[llength $gates] - ($k == $last ? $dummies : 0)}]
        set g $first
        while {$g < $stop} {
            set device [lindex $gates $g]
            lassign [dict get $gate_tracks $device] net track
            if {$g + 1 < $stop && [lindex $gates [expr {$g + 1}]] eq $device} {
                set fingers [list $g [expr {$g + 1}]]
                set x [prims::region_center [expr {$g + 1}] $l]
            } else {
                set fingers [list $g]
                set x [prims::gate_centre $l $g $g]
            }
            foreach finger $fingers {
                set x0 [prims::gate_left $finger $l]
                prims::rrect poly $x0 $w [expr {$x0 + $l}] $gate_y
            }
            prims::gate_strap $l [lindex $fingers 0] [lindex $fingers end] $x $gate_y
            prims::mcon_at $x $gate_y
            prims::stripe $x [expr {$gate_y - $half - 0.06}] [expr {$track + $via_reach}]
            prims::via1_at $x $track
            dict lappend taps $net [prims::to_global $track] [prims::to_global_x $x]
            incr g [llength $fingers]
        }

        # dummy gates tied to the ring through li
        if {$k == 0} {
            prims::tie_run $l 0 [expr {$dummies - 1}] $mirror::dummy_contact $edge
        }
        if {$k == $last} {
            set count [llength $gates]
            prims::tie_run $l [expr {$count - $dummies}] [expr {$count - 1}] $mirror::dummy_contact $edge
        }
        set left [expr {$left + $length + [dict get $info spacing]}]
    }
    prims::set_row 0 1
    return [list [expr {$left - [dict get $info spacing]}] $taps]
}

proc mirror {cell parameters} {
    set parameters [mirror::check $parameters]
    dict with parameters {}
    set info [dict get $prims::devices $device]
    set ring_type [expr {[dict get $info polarity] eq "p" ? "n" : "p"}]
    set nets [mirror::drains $ratio $input]
    set cascoded [mirror::cascoded $parameters]
    set pitch [prims::rule track_pitch]
    set margin [expr {[prims::rule track] / 2.0 + 0.01 + $mirror::clearance}]

    prims::new_cell $cell

    # unit row at the bottom, tracks below and the gate track above it
    set unit_drains [expr {$cascoded ? [mirror::inner $nets] : $nets}]
    set tracks [mirror::track_plan [concat s $unit_drains]]
    set bottom [expr {[lindex $tracks end] - $margin}]
    set origin [expr {-$bottom}]
    set gate_track [expr {$w + $mirror::gate_track}]
    set gate_tracks {}
    for {set i 0} {$i < [llength $ratio]} {incr i} {
        dict set gate_tracks $i [list [mirror::unit_gate $input] $gate_track]
    }
    set unit_sizes {}
    for {set i 0} {$i < [llength $ratio]} {incr i} {
        dict set unit_sizes $i [list $w $l]
    }
    if {$islands} {
        set unit_islands [mirror::island_plan $order [lrepeat [llength $ratio] s] $unit_drains $dummies]
    } else {
        set unit_islands [mirror::row_plan $order $unit_drains $dummies]
    }
    set length [mirror::islands_length $info $unit_sizes $unit_islands]

    # the shorter row is centred over the longer
    if {$cascoded} {
        set cascode_info [dict get $prims::devices $cascode_device]
        set cascode_sizes [mirror::cascode_sizes $parameters]
        if {$islands} {
            set cascode_islands [mirror::island_plan $order [mirror::inner $nets] $nets $dummies]
        } else {
            set cascode_islands [mirror::cascode_plan $order $nets $dummies]
        }
        set cascode_length [mirror::islands_length $cascode_info $cascode_sizes $cascode_islands]
        set width [expr {max($length, $cascode_length)}]
        set unit_start [prims::snap [expr {($width - $length) / 2.0}]]
        set cascode_start [prims::snap [expr {($width - $cascode_length) / 2.0}]]
    } else {
        set width $length
        set unit_start 0.0
    }
    lassign [mirror::draw_islands $info $unit_sizes $unit_islands $origin 1 $tracks $gate_tracks \
        $dummies [prims::snap [expr {$bottom - $ring_w / 2.0}]] $unit_start] right taps
    set top [expr {$origin + $gate_track + $margin}]

    # cascode row flipped above it, its gate tracks facing the unit row's
    # gate track and its source and drain tracks above
    if {$cascoded} {
        set gate_nets [lsort -unique [lmap i [dict keys $gate_tracks] {mirror::cascode_gate $input $i}]]
        set widest [tcl::mathfunc::max {*}[lmap size [dict values $cascode_sizes] {lindex $size 0}]]
        set gate_tracks {}
        for {set i 0} {$i < [llength $ratio]} {incr i} {
            set net [mirror::cascode_gate $input $i]
            set track [expr {$widest + $mirror::gate_track + [lsearch $gate_nets $net] * $pitch}]
            dict set gate_tracks $i [list $net $track]
        }
        set lowest [expr {$widest + $mirror::gate_track + ([llength $gate_nets] - 1) * $pitch}]
        set cascode_origin [expr {$origin + $gate_track + $pitch + $lowest}]
        set tracks [mirror::track_plan [concat [mirror::inner $nets] $nets]]
        set top [expr {$cascode_origin - [lindex $tracks end] + $margin}]
        set edge [prims::snap [expr {$cascode_origin - $top - $ring_w / 2.0}]]
        lassign [mirror::draw_islands $cascode_info $cascode_sizes $cascode_islands \
            $cascode_origin -1 $tracks $gate_tracks $dummies $edge $cascode_start] right cascode_taps
        dict for {net list} $cascode_taps {
            dict lappend taps $net {*}$list
        }
    }

    # tracks to metal1 spines at the right, which carry the pins
    set nets [concat s [lrange [mirror::ports $parameters] 0 end-2]]
    set inner_right [expr {[prims::spines [expr {$width + 0.6}] $nets $taps] + 0.5}]

    guard_ring::around $ring_type -0.5 0 $inner_right $top $ring_w $bulk
    return $cell
}
