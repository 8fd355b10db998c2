# Guard ring: a closed tap ring with li and metal1, the only well or substrate
# tie of the cell that it encloses.

source [file join [file dirname [info script]] draw.tcl]

namespace eval guard_ring {
    variable taps [dict create \
        p {tap psd contact psc well {}} \
        n {tap nsd contact nsc well nwell} \
    ]
}

proc guard_ring::check {parameters} {
    variable taps
    prims::require_keys guard_ring $parameters {type inner_w inner_h ring_w}
    set type [dict get $parameters type]
    if {![dict exists $taps $type]} {
        prims::fail guard_ring type "= '$type' is not p (p+ in the substrate) or n (n+ in an n-well)"
    }
    prims::require_number guard_ring $parameters inner_w 1.0
    prims::require_number guard_ring $parameters inner_h 1.0
    prims::require_number guard_ring $parameters ring_w [prims::rule min_ring]
    return $parameters
}

# Ring around the inner box x0 y0 x1 y1; returns the outer box
proc guard_ring::ring {type x0 y0 x1 y1 width} {
    variable taps
    set layers [dict get $taps $type]
    set half [expr {[prims::rule contact] / 2.0}]
    set ox0 [expr {$x0 - $width}]
    set oy0 [expr {$y0 - $width}]
    set ox1 [expr {$x1 + $width}]
    set oy1 [expr {$y1 + $width}]

    if {[dict get $layers well] ne ""} {
        set enclosure [prims::rule well_enclosure]
        prims::rect nwell [expr {$ox0 - $enclosure}] [expr {$oy0 - $enclosure}] \
            [expr {$ox1 + $enclosure}] [expr {$oy1 + $enclosure}]
    }

    # sides as {x0 y0 x1 y1 horizontal}
    set sides [list \
        [list $ox0 $oy0 $ox1 $y0 1] \
        [list $ox0 $y1 $ox1 $oy1 1] \
        [list $ox0 $y0 $x0 $y1 0] \
        [list $x1 $y0 $ox1 $y1 0] \
    ]
    foreach side $sides {
        lassign $side sx0 sy0 sx1 sy1 horizontal
        foreach layer [list [dict get $layers tap] li metal1] {
            prims::rect $layer $sx0 $sy0 $sx1 $sy1
        }
    }

    # Contact strips stop short of the corners. A width of an odd number of
    # grid steps puts the centre line between two grid points, so the strip
    # is centred on the nearest grid point to keep its cuts full width.
    set inset [expr {$width + 0.1}]
    foreach side $sides {
        lassign $side sx0 sy0 sx1 sy1 horizontal
        if {$horizontal} {
            set yc [prims::snap [expr {($sy0 + $sy1) / 2.0}]]
            set box [list [expr {$sx0 + $inset}] [expr {$yc - $half}] \
                [expr {$sx1 - $inset}] [expr {$yc + $half}]]
        } else {
            set xc [prims::snap [expr {($sx0 + $sx1) / 2.0}]]
            set box [list [expr {$xc - $half}] [expr {$sy0 + 0.1}] \
                [expr {$xc + $half}] [expr {$sy1 - 0.1}]]
        }
        prims::rect [dict get $layers contact] {*}$box
        prims::rect mcon {*}$box
    }
    return [list $ox0 $oy0 $ox1 $oy1]
}

# Ring around a primitive's inner box, with its port on the lower side
proc guard_ring::around {type x0 y0 x1 y1 width port} {
    lassign [ring $type $x0 $y0 $x1 $y1 $width] ox0 oy0 ox1
    prims::pin $port metal1 $ox0 $oy0 $ox1 $y0
}

proc guard_ring {cell parameters} {
    set parameters [guard_ring::check $parameters]
    dict with parameters {}

    prims::new_cell $cell
    guard_ring::around $type 0 0 $inner_w $inner_h $ring_w b
    return $cell
}
