# Shared drawing helpers for the primitives: rectangles in microns, finger
# rows, contacts, vias, tracks and pins.

namespace eval prims {
    variable folder [file dirname [file normalize [info script]]]

    # Magic internal units per micron (sky130A grid is 5 nm)
    variable scale 200

    # row transform: global y = origin + flip * local y, global x = left + local x
    variable row_origin 0.0
    variable row_flip 1
    variable row_left 0.0

    # sky130 rule values in um
    variable rule [dict create \
        contact 0.17 \
        diff_surround 0.06 \
        sd_width 0.29 \
        gate_endcap 0.13 \
        gate_to_polycont 0.32 \
        poly_surround 0.08 \
        li_extension 0.08 \
        stripe 0.26 \
        via 0.15 \
        track 0.30 \
        track_pitch 0.60 \
        spine 0.40 \
        spine_pitch 0.80 \
        well_enclosure 0.18 \
        min_l 0.35 \
        min_w 0.42 \
        min_ring 0.29 \
    ]

    # device name -> Magic layers, diffusion spacing and length range
    # The native has model bins from 0.5 to 0.9 um only. Magic draws its
    # thick-oxide marker from the mv diffusion.
    variable devices [dict create \
        nfet_01v8_lvt {gate nfetlvt diff ndiff contact ndc spacing 0.27 polarity n min_l 0.35} \
        pfet_01v8_lvt {gate pfetlvt diff pdiff contact pdc spacing 0.27 polarity p min_l 0.35} \
        nfet_03v3_nvt {gate nnfet diff mvndiff contact mvndc spacing 0.30 polarity n min_l 0.5 max_l 0.9 native 1} \
    ]
}

proc prims::rule {name} {
    variable rule
    return [dict get $rule $name]
}

proc prims::grid {value} {
    variable scale
    return [expr {int(round($value * $scale))}]
}

# Micron value moved to the nearest grid point
proc prims::snap {value} {
    variable scale
    return [expr {round($value * $scale) / double($scale)}]
}

# Paint in global microns
proc prims::rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

# Paint in row-local microns
proc prims::rrect {layer x0 y0 x1 y1} {
    variable row_origin
    variable row_flip
    variable row_left
    rect $layer [expr {$row_left + $x0}] [expr {$row_origin + $row_flip * $y0}] \
        [expr {$row_left + $x1}] [expr {$row_origin + $row_flip * $y1}]
}

proc prims::to_global {y} {
    variable row_origin
    variable row_flip
    return [expr {$row_origin + $row_flip * $y}]
}

proc prims::to_global_x {x} {
    variable row_left
    return [expr {$row_left + $x}]
}

proc prims::set_row {origin flip {left 0.0}} {
    variable row_origin $origin
    variable row_flip $flip
    variable row_left $left
}

proc prims::pin {name layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    label $name c $layer
    port make
}

proc prims::new_cell {name} {
    load $name -silent
    select top cell
    units internal
    drc off
}

# Variant table as a list of {cell primitive parameters}, optionally only the
# named cells, from prims/variants.tcl or another table file
proc prims::variants {{wanted {}} {table {}}} {
    variable folder
    if {$table eq ""} {
        set table [file join $folder variants.tcl]
    }
    set reader [interp create -safe]
    $reader eval {set entries {}}
    $reader eval {proc variant {cell primitive parameters} {
        lappend ::entries [list $cell $primitive $parameters]
    }}
    set file [open $table]
    set text [read $file]
    close $file
    $reader eval $text
    set entries [$reader eval {set entries}]
    interp delete $reader
    if {![llength $wanted]} {
        return $entries
    }

    # a requested cell missing from the table is an error, never an empty build
    set chosen {}
    set cells {}
    foreach entry $entries {
        lappend cells [lindex $entry 0]
        if {[lindex $entry 0] in $wanted} {
            lappend chosen $entry
        }
    }
    foreach cell $wanted {
        if {$cell ni $cells} {
            error "cell '$cell' is not in the variant table"
        }
    }
    return $chosen
}

# Parameter checks shared by the primitives

proc prims::fail {primitive parameter message} {
    return -code error -errorcode [list PRIMS $primitive $parameter] \
        "$primitive: parameter '$parameter' $message"
}

proc prims::require_keys {primitive parameters keys} {
    foreach key $keys {
        if {![dict exists $parameters $key]} {
            fail $primitive $key "is missing"
        }
    }
    foreach key [dict keys $parameters] {
        if {$key ni $keys} {
            fail $primitive $key "is not a parameter of $primitive"
        }
    }
}

proc prims::require_number {primitive parameters key minimum {unit um}} {
    set value [dict get $parameters $key]
    if {![string is double -strict $value]} {
        fail $primitive $key "must be a number, got '$value'"
    }
    if {$value < $minimum - 1e-9} {
        fail $primitive $key "= $value is below the minimum of $minimum $unit"
    }
    variable scale
    if {abs($value * $scale - round($value * $scale)) > 1e-6} {
        fail $primitive $key "= $value is off the 0.005 um grid"
    }
    return $value
}

proc prims::require_count {primitive parameters key minimum} {
    set value [dict get $parameters $key]
    if {![string is integer -strict $value]} {
        fail $primitive $key "must be a whole number, got '$value'"
    }
    if {$value < $minimum} {
        fail $primitive $key "= $value is below the minimum of $minimum"
    }
    return $value
}

proc prims::require_device {primitive parameters key allowed} {
    variable devices
    set value [dict get $parameters $key]
    if {$value ni $allowed} {
        fail $primitive $key "= '$value' is not one of: [join $allowed {, }]"
    }
    return [dict get $devices $value]
}

# Gate length within the device's model range
proc prims::require_length {primitive parameters key device} {
    set info [dict get $prims::devices $device]
    set value [require_number $primitive $parameters $key [dict get $info min_l]]
    if {[dict exists $info max_l] && $value > [dict get $info max_l] + 1e-9} {
        fail $primitive $key "= $value is above the maximum of [dict get $info max_l] um for $device"
    }
    return $value
}

proc prims::require_name {primitive parameters key {taken {}}} {
    set value [dict get $parameters $key]
    if {![regexp {^[a-z][a-z0-9_]*$} $value]} {
        fail $primitive $key "= '$value' is not a net name"
    }
    if {$value in $taken} {
        fail $primitive $key "= '$value' is already a port of $primitive"
    }
    return $value
}

# Finger rows
#
# A row is a list of gates, each owned by a device name or "dummy", with a
# contacted source or drain region between and around them (one more region
# than gates). Local x runs from 0 at the left diffusion edge, local y from 0
# at the lower diffusion edge to w at the upper one.

proc prims::row_length {gates l} {
    set n [llength $gates]
    return [expr {($n + 1) * [rule sd_width] + $n * $l}]
}

proc prims::region_center {index l} {
    set sd [rule sd_width]
    return [expr {$index * ($sd + $l) + $sd / 2.0}]
}

proc prims::gate_left {index l} {
    set sd [rule sd_width]
    return [expr {$index * ($sd + $l) + $sd}]
}

proc prims::draw_row {device w l gates} {
    set sd [rule sd_width]
    set half [expr {[rule contact] / 2.0}]
    set surround [rule diff_surround]
    set li_ext [rule li_extension]
    set endcap [rule gate_endcap]
    set length [row_length $gates $l]

    # diffusion, gates and endcaps
    rrect [dict get $device diff] 0 0 $length $w
    for {set i 0} {$i < [llength $gates]} {incr i} {
        set x0 [gate_left $i $l]
        set x1 [expr {$x0 + $l}]
        rrect [dict get $device gate] $x0 0 $x1 $w
        rrect poly $x0 [expr {-$endcap}] $x1 0
        rrect poly $x0 $w $x1 [expr {$w + $endcap}]
    }

    # source and drain contacts with li and mcon
    for {set i 0} {$i <= [llength $gates]} {incr i} {
        set xc [region_center $i $l]
        rrect [dict get $device contact] [expr {$xc - $half}] $surround \
            [expr {$xc + $half}] [expr {$w - $surround}]
        rrect li [expr {$xc - $half}] [expr {$surround - $li_ext}] \
            [expr {$xc + $half}] [expr {$w - $surround + $li_ext}]
        rrect mcon [expr {$xc - $half}] $surround \
            [expr {$xc + $half}] [expr {$w - $surround}]
    }
    return $length
}

# Metal1 stripe from each source or drain region down to its net's track at
# the row-local y that tracks gives; returns {net x ...} in local x
proc prims::stripe_regions {regions l w tracks} {
    set via_reach [expr {[rule via] / 2.0 + 0.085}]
    set taps {}
    for {set i 0} {$i < [llength $regions]} {incr i} {
        set net [lindex $regions $i]
        set x [region_center $i $l]
        set y [dict get $tracks $net]
        stripe $x [expr {$y - $via_reach}] $w
        via1_at $x $y
        lappend taps $net $x
    }
    return $taps
}

# Poly strap over a run of gates with one contact at x, centred at local y
proc prims::gate_strap {l first last x y} {
    set half [expr {[rule contact] / 2.0}]
    set strap [expr {$half + [rule poly_surround]}]
    set x0 [gate_left $first $l]
    set x1 [expr {[gate_left $last $l] + $l}]
    rrect poly $x0 [expr {$y - $strap}] $x1 [expr {$y + $strap}]
    rrect pc [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
    rrect li [expr {$x - $half - [rule li_extension]}] [expr {$y - $half}] \
        [expr {$x + $half + [rule li_extension]}] [expr {$y + $half}]
}

# The dummies at each end of a row of gates, strapped below the row at local
# y and tied through li to the ring's centre line at local y edge
proc prims::tie_dummies {l dummies count y edge} {
    tie_run $l 0 [expr {$dummies - 1}] $y $edge
    tie_run $l [expr {$count - $dummies}] [expr {$count - 1}] $y $edge
}

# Centre of a run of gates, first to last, on the grid. A run whose width is
# an odd number of grid steps (one finger at L = 0.355 um, say) has its centre
# between two grid points, and a contact drawn there loses a step to rounding.
proc prims::gate_centre {l first last} {
    return [snap [expr {([gate_left $first $l] + [gate_left $last $l] + $l) / 2.0}]]
}

# One run of dummy gates, first to last, strapped and tied as above
proc prims::tie_run {l first last y edge} {
    set half [expr {[rule contact] / 2.0}]
    set x [gate_centre $l $first $last]
    for {set g $first} {$g <= $last} {incr g} {
        gate_extend $l $g $y
    }
    gate_strap $l $first $last $x $y
    rrect li [expr {$x - $half}] $y [expr {$x + $half}] $edge
}

# Extend gate poly from the diffusion edge to a strap at local y
proc prims::gate_extend {l index y} {
    set x0 [gate_left $index $l]
    rrect poly $x0 0 [expr {$x0 + $l}] $y
}

# Metal1 stripe from local y0 to y1 at x
proc prims::stripe {x y0 y1} {
    set half [expr {[rule stripe] / 2.0}]
    rrect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc prims::mcon_at {x y} {
    set half [expr {[rule contact] / 2.0}]
    rrect mcon [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Magic draws via1 at its metal enclosure, 0.26 um for a single cut
proc prims::via1_at {x y} {
    set half 0.13
    rrect via1 [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Metal1 spine at x over the global y of each of a net's tracks, with the
# pin, or a plain label on a net inside the cell
proc prims::spine {net x ys {internal 0}} {
    set half [expr {[rule spine] / 2.0}]
    set y0 [expr {[tcl::mathfunc::min {*}$ys] - $half}]
    set y1 [expr {[tcl::mathfunc::max {*}$ys] + $half}]
    rect metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
    if {$internal} {
        box values [grid [expr {$x - $half}]] [grid $y0] [grid [expr {$x + $half}]] [grid $y1]
        label $net c metal1
        return
    }
    pin $net metal1 [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# A metal1 spine a net from x on, one pitch apart, each joined by metal2 to
# its net's taps ({y x ...} in global um, a track a y from its leftmost
# tap). Nets listed in internal get a label and no pin. Returns the right
# edge of the last spine.
proc prims::spines {x nets taps {internal {}}} {
    set via_reach [expr {[rule via] / 2.0 + 0.085}]
    set half [expr {[rule spine] / 2.0}]
    foreach net $nets {
        set starts {}
        foreach {y x0} [dict get $taps $net] {
            if {![dict exists $starts $y] || $x0 < [dict get $starts $y]} {
                dict set starts $y $x0
            }
        }
        set ys {}
        dict for {y x0} $starts {
            track $y [expr {$x0 - $via_reach}] [expr {$x + $half}]
            via1_at $x $y
            lappend ys $y
        }
        spine $net $x $ys [expr {$net in $internal}]
        set x [expr {$x + [rule spine_pitch]}]
    }
    return [expr {$x - [rule spine_pitch] + $half}]
}

# Metal2 track centred at local y from x0 to x1
proc prims::track {y x0 x1} {
    set half [expr {[rule track] / 2.0}]
    rrect metal2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}
