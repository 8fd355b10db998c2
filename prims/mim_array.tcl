# MIM capacitor array: cap_mim_m3_1 units on a regular grid over one metal3
# bottom plate, with a ring of dummy units unless dummies is 0. Each group's top plates are joined
# in metal4 through vertical tracks in the gaps between columns, group A's to
# a bus above the array and group B's to a bus below it.

source [file join [file dirname [info script]] draw.tcl]

namespace eval mim_array {
    variable keys {w l rows columns pattern}
    variable groups {A B}

    # unit sizes that the kit's MIM generator allows
    variable min_size 2.0
    variable max_size 30.0

    # top plate contact strip inside the capm edge, and the metal4 over it
    variable contact_inset 0.2
    variable pad_inset 0.195
    variable strip 1.0

    # capm to capm, with one track a gap for one group and two for two groups
    variable gap {1 1.2 2 1.8}

    # metal4 tracks and their space to the unit strips
    variable track 0.4
    variable pad_space 0.45

    # dummy ties and buses beyond the outer capm edge
    variable tie_via 0.32
    variable tie_offset 0.4
    variable tie_end 0.82
    variable sheet_margin 1.0
    variable bus_offset 1.3
    variable bus 1.0

    # kit model (libs.tech/combined), capacitance a um2 and the drawn-to-
    # effective size change, as {area dw} for each cap corner
    variable model {nom {2.0 0.15} high {2.23 0.245} low {1.78 0.055}}
}

proc mim_array::size {parameters key} {
    variable min_size
    variable max_size
    set value [prims::require_number mim_array $parameters $key $min_size]
    if {$value > $max_size + 1e-9} {
        prims::fail mim_array $key "= $value is above the maximum of $max_size um"
    }
    return $value
}

proc mim_array::check {parameters} {
    variable keys
    variable groups
    if {![dict exists $parameters dummies]} {
        dict set parameters dummies 1
    }
    prims::require_keys mim_array $parameters [concat $keys dummies]
    set dummies [dict get $parameters dummies]
    if {$dummies ni {0 1}} {
        prims::fail mim_array dummies "= '$dummies' must be 1 (a ring of dummy units) or 0 (none)"
    }
    size $parameters w
    size $parameters l
    set rows [prims::require_count mim_array $parameters rows 1]
    set columns [prims::require_count mim_array $parameters columns 1]

    # the name "one" puts every unit in group A
    set pattern [dict get $parameters pattern]
    if {$pattern eq "one"} {
        set pattern [lrepeat $rows [string repeat A $columns]]
    }
    if {[catch {llength $pattern} count] || $count != $rows} {
        prims::fail mim_array pattern "= '$pattern' must be one or a list of $rows rows"
    }
    foreach row $pattern {
        if {![regexp {^[AB]+$} $row]} {
            prims::fail mim_array pattern "row '$row' may hold only A and B"
        }
        if {[string length $row] != $columns} {
            prims::fail mim_array pattern "row '$row' does not have $columns units"
        }
    }
    set used $groups
    if {![string match *A* [join $pattern ""]]} {
        prims::fail mim_array pattern "= '$pattern' has no unit in group A"
    }
    if {![string match *B* [join $pattern ""]]} {
        set used A
    }

    # every group's centroid on the array's centre, in doubled offsets so
    # that the sums stay whole
    foreach group $used {
        set sum_x 0
        set sum_y 0
        for {set r 0} {$r < $rows} {incr r} {
            for {set c 0} {$c < $columns} {incr c} {
                if {[string index [lindex $pattern $r] $c] eq $group} {
                    incr sum_x [expr {2 * $c - $columns + 1}]
                    incr sum_y [expr {2 * $r - $rows + 1}]
                }
            }
        }
        if {$sum_x != 0 || $sum_y != 0} {
            prims::fail mim_array pattern "= '$pattern' is not common-centroid (group $group)"
        }
    }
    dict set parameters grid $pattern
    dict set parameters groups $used
    return $parameters
}

# Units of a group
proc mim_array::units {grid group} {
    return [regexp -all $group [join $grid ""]]
}

# Top plate port of a group
proc mim_array::port {group} {
    return top_[string tolower $group]
}

proc mim_array::ports {groups} {
    return [concat [lmap group $groups {port $group}] bottom]
}

# Capacitance of units of w by l um in fF, from the kit's model at the
# given cap corner (nom, high or low)
proc mim_array::hand_capacitance {w l units {corner nom}} {
    variable model
    lassign [dict get $model $corner] area dw
    return [expr {$units * $area * ($w + $dw) * ($l + $dw)}]
}

# One unit: capm, a contact strip across its middle and the metal4 over it.
# We keep the strip narrow, because Magic does not count the capm as a
# shield and extracts all metal4 over a unit as metal4 to metal3 capacitance.
proc mim_array::unit {x0 y0 w l} {
    variable contact_inset
    variable pad_inset
    variable strip
    set x1 [expr {$x0 + $w}]
    set yc [prims::snap [expr {$y0 + $l / 2.0}]]
    set half [expr {$strip / 2.0}]
    set pad_half [expr {$half + $contact_inset - $pad_inset}]
    prims::rect mimcap $x0 $y0 $x1 [expr {$y0 + $l}]
    prims::rect mimcc [expr {$x0 + $contact_inset}] [expr {$yc - $half}] \
        [expr {$x1 - $contact_inset}] [expr {$yc + $half}]
    prims::rect metal4 [expr {$x0 + $pad_inset}] [expr {$yc - $pad_half}] \
        [expr {$x1 - $pad_inset}] [expr {$yc + $pad_half}]
}

# Tie a dummy's strip to the bottom plate with a via3 beyond the capm edge
# on the given side (left, right, up or down)
proc mim_array::tie {x0 y0 w l side} {
    variable tie_via
    variable tie_offset
    variable tie_end
    variable strip
    variable pad_inset
    set half [expr {$strip / 2.0}]
    set xc [prims::snap [expr {$x0 + $w / 2.0}]]
    set yc [prims::snap [expr {$y0 + $l / 2.0}]]
    switch $side {
        up {
            set edge [expr {$y0 + $l}]
            prims::rect metal4 [expr {$xc - $half}] $yc [expr {$xc + $half}] [expr {$edge + $tie_end}]
            set via [list $xc [expr {$edge + $tie_offset + $tie_via / 2.0}]]
        }
        down {
            prims::rect metal4 [expr {$xc - $half}] [expr {$y0 - $tie_end}] [expr {$xc + $half}] $yc
            set via [list $xc [expr {$y0 - $tie_offset - $tie_via / 2.0}]]
        }
        right {
            set edge [expr {$x0 + $w}]
            prims::rect metal4 [expr {$edge - $pad_inset}] [expr {$yc - $half}] \
                [expr {$edge + $tie_end}] [expr {$yc + $half}]
            set via [list [expr {$edge + $tie_offset + $tie_via / 2.0}] $yc]
        }
        left {
            prims::rect metal4 [expr {$x0 - $tie_end}] [expr {$yc - $half}] \
                [expr {$x0 + $pad_inset}] [expr {$yc + $half}]
            set via [list [expr {$x0 - $tie_offset - $tie_via / 2.0}] $yc]
        }
    }
    lassign $via x y
    set via_half [expr {$tie_via / 2.0}]
    prims::rect via3 [expr {$x - $via_half}] [expr {$y - $via_half}] \
        [expr {$x + $via_half}] [expr {$y + $via_half}]
}

proc mim_array {cell parameters} {
    set parameters [mim_array::check $parameters]
    dict with parameters {}
    set pad_inset $mim_array::pad_inset
    set pad_space $mim_array::pad_space
    set track $mim_array::track
    set spacing [dict get $mim_array::gap [llength $groups]]
    set pitch_x [expr {$w + $spacing}]
    set pitch_y [expr {$l + $spacing}]
    set total_rows [expr {$rows + 2 * $dummies}]
    set total_columns [expr {$columns + 2 * $dummies}]

    prims::new_cell $cell

    # Grid row k counts from the top as the pattern does, column j from the
    # left, both with the dummy ring, where there is one, at 0 and at the far
    # end.
    set width [expr {($total_columns - 1) * $pitch_x + $w}]
    set height [expr {($total_rows - 1) * $pitch_y + $l}]
    set tracks {}
    for {set k 0} {$k < $total_rows} {incr k} {
        for {set j 0} {$j < $total_columns} {incr j} {
            set x0 [expr {$j * $pitch_x}]
            set y0 [expr {($total_rows - 1 - $k) * $pitch_y}]
            mim_array::unit $x0 $y0 $w $l
            set ring_row [expr {$dummies && ($k == 0 || $k == $total_rows - 1)}]
            set ring_column [expr {$dummies && ($j == 0 || $j == $total_columns - 1)}]

            # dummies tie outwards, the corners up or down
            if {$ring_row} {
                mim_array::tie $x0 $y0 $w $l [expr {$k == 0 ? "up" : "down"}]
                continue
            }
            if {$ring_column} {
                mim_array::tie $x0 $y0 $w $l [expr {$j == 0 ? "left" : "right"}]
                continue
            }

            # A reaches right to the track nearest this column, B left
            set group [string index [lindex $grid [expr {$k - $dummies}]] [expr {$j - $dummies}]]
            set yc [prims::snap [expr {$y0 + $l / 2.0}]]
            set half [expr {$mim_array::strip / 2.0}]
            if {[llength $groups] == 1} {
                set tx0 [prims::snap [expr {$x0 + $w + ($spacing - $track) / 2.0}]]
            } elseif {$group eq "A"} {
                set tx0 [expr {$x0 + $w - $pad_inset + $pad_space}]
            } else {
                set tx0 [expr {$x0 + $pad_inset - $pad_space - $track}]
            }
            set tx1 [expr {$tx0 + $track}]
            if {$group eq "A"} {
                prims::rect metal4 [expr {$x0 + $w - $pad_inset}] [expr {$yc - $half}] \
                    $tx1 [expr {$yc + $half}]
                set end [expr {$yc - $half}]
            } else {
                prims::rect metal4 $tx0 [expr {$yc - $half}] \
                    [expr {$x0 + $pad_inset}] [expr {$yc + $half}]
                set end [expr {$yc + $half}]
            }

            # each track runs from its farthest unit to its bus
            set key [list $group $tx0 $tx1]
            if {[dict exists $tracks $key]} {
                set ends [list [dict get $tracks $key] $end]
                set end [expr {$group eq "A" ? [tcl::mathfunc::min {*}$ends] : [tcl::mathfunc::max {*}$ends]}]
            }
            dict set tracks $key $end
        }
    }

    # bottom plate, with its pin in the lower left corner, clear of the ties
    set margin $mim_array::sheet_margin
    prims::rect metal3 [expr {-$margin}] [expr {-$margin}] \
        [expr {$width + $margin}] [expr {$height + $margin}]
    prims::pin bottom metal3 [expr {-$margin}] [expr {-$margin}] -0.1 -0.1

    # tracks to the buses, A above the array and B below
    set bus $mim_array::bus
    set above [expr {$height + $mim_array::bus_offset}]
    set below [expr {-$mim_array::bus_offset - $bus}]
    foreach group $groups {
        set left {}
        set right {}
        dict for {key end} $tracks {
            lassign $key owner tx0 tx1
            if {$owner ne $group} continue
            if {$group eq "A"} {
                prims::rect metal4 $tx0 $end $tx1 [expr {$above + $bus}]
            } else {
                prims::rect metal4 $tx0 $below $tx1 $end
            }
            lappend left $tx0
            lappend right $tx1
        }
        set x0 [tcl::mathfunc::min {*}$left]
        set x1 [tcl::mathfunc::max {*}$right]
        set y0 [expr {$group eq "A" ? $above : $below}]
        set y1 [expr {$y0 + $bus}]
        prims::rect metal4 $x0 $y0 $x1 $y1
        prims::pin [mim_array::port $group] metal4 $x0 $y0 $x1 $y1
    }
    return $cell
}
