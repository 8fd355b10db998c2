# Chopper switch bank: transmission gates, NMOS or PMOS switches with their
# own clock inverters, so that the bank needs only its phase inputs. NMOS
# devices sit in a p+ ring and PMOS devices in an n+ ring beside it.

source [file join [file dirname [info script]] draw.tcl]
source [file join [file dirname [info script]] guard_ring.tcl]

namespace eval chopper {
    variable modes {cross steer single}
    variable types {tg nmos pmos}
    variable side_keys {n {n_w n_l n_fingers} p {p_w p_l p_fingers}}
    variable inverter_keys {inv_n_w inv_n_l inv_p_w inv_p_l}
    variable models {n nfet_01v8_lvt p pfet_01v8_lvt}
    variable rails {n vss p vdd}

    # row-local y of the first gate track above the widest device, and of the
    # first track below the row; every further track is one pitch further out
    variable gate_track 1.0
    variable region_track -0.6
    variable clearance 0.4
    variable ring_gap 1.2
}

# Complement of a phase, driven by the bank's inverter
proc chopper::complement {phase} {
    return ${phase}_b
}

# Sides that a switch of this type has, NMOS first
proc chopper::sides {type} {
    return [dict get {tg {n p} nmos n pmos p} $type]
}

# The switches of a mode as {terminal terminal phase} each
proc chopper::switches {parameters} {
    switch [dict get $parameters mode] {
        cross {
            return {{a1 b1 phi1} {a2 b2 phi1} {a1 b2 phi2} {a2 b1 phi2}}
        }
        steer {
            set switches {}
            for {set i 1} {$i <= [dict get $parameters outputs]} {incr i} {
                lappend switches [list in out$i phi$i]
            }
            return $switches
        }
        single {
            return [dict get $parameters switches]
        }
    }
}

# Terminal nets and phases in order of first use
proc chopper::terminals {switches} {
    set nets {}
    foreach switch $switches {
        foreach net [lrange $switch 0 1] {
            if {$net ni $nets && $net ni {vdd vss}} {
                lappend nets $net
            }
        }
    }
    return $nets
}

proc chopper::phases {switches} {
    set phases {}
    foreach switch $switches {
        if {[lindex $switch 2] ni $phases} {
            lappend phases [lindex $switch 2]
        }
    }
    return $phases
}

# Every switch with a PMOS side needs the complement of its phase
proc chopper::inverted {parameters} {
    if {"p" ni [sides [dict get $parameters type]]} {
        return {}
    }
    return [phases [switches $parameters]]
}

# Ports in subcircuit order: terminals, phases, then the rails in use
proc chopper::ports {parameters} {
    set switches [switches $parameters]
    set ports [concat [terminals $switches] [phases $switches]]
    if {"p" in [sides [dict get $parameters type]]} {
        lappend ports vdd
    }
    lappend ports vss
    return $ports
}

proc chopper::check {parameters} {
    variable modes
    variable types
    variable side_keys
    variable inverter_keys
    variable models
    if {![dict exists $parameters ring_w]} {
        dict set parameters ring_w 0.34
    }
    foreach key {mode type} {
        if {![dict exists $parameters $key]} {
            prims::fail chopper $key "is missing"
        }
    }
    set mode [dict get $parameters mode]
    if {$mode ni $modes} {
        prims::fail chopper mode "= '$mode' is not one of: [join $modes {, }]"
    }
    set type [dict get $parameters type]
    if {$type ni $types} {
        prims::fail chopper type "= '$type' is not one of: [join $types {, }]"
    }

    # keys of this mode and type
    set keys {mode type ring_w}
    if {$mode eq "steer"} {
        lappend keys outputs
    } elseif {$mode eq "single"} {
        lappend keys switches
    }
    foreach side [sides $type] {
        lappend keys {*}[dict get $side_keys $side]
    }
    if {"p" in [sides $type]} {
        lappend keys {*}$inverter_keys
    }
    prims::require_keys chopper $parameters $keys

    foreach side [sides $type] {
        lassign [dict get $side_keys $side] w l fingers
        prims::require_length chopper $parameters $l [dict get $models $side]
        prims::require_number chopper $parameters $w [prims::rule min_w]
        prims::require_count chopper $parameters $fingers 1
    }
    if {"p" in [sides $type]} {
        prims::require_length chopper $parameters inv_n_l nfet_01v8_lvt
        prims::require_number chopper $parameters inv_n_w [prims::rule min_w]
        prims::require_length chopper $parameters inv_p_l pfet_01v8_lvt
        prims::require_number chopper $parameters inv_p_w [prims::rule min_w]
    }
    prims::require_number chopper $parameters ring_w [prims::rule min_ring]
    if {$mode eq "steer"} {
        prims::require_count chopper $parameters outputs 2
    }
    if {$mode eq "single"} {
        check_switches $parameters
    }
    return $parameters
}

# A switch list names two terminals and a phase a switch. A terminal may be
# a rail only where the switch has one side and that side's ring carries it.
proc chopper::check_switches {parameters} {
    set switches [dict get $parameters switches]
    set type [dict get $parameters type]
    if {[catch {llength $switches} count] || $count < 1} {
        prims::fail chopper switches "= '$switches' must list at least one switch"
    }
    set rail [expr {$type eq "nmos" ? "vss" : ($type eq "pmos" ? "vdd" : "")}]
    foreach switch $switches {
        if {[catch {llength $switch} words] || $words != 3} {
            prims::fail chopper switches "entry '$switch' is not {terminal terminal phase}"
        }
        lassign $switch a b phase
        foreach net [list $a $b $phase] {
            if {![regexp {^[a-z][a-z0-9_]*$} $net]} {
                prims::fail chopper switches "entry '$switch' has '$net', which is not a net name"
            }
        }
        if {$a eq $b} {
            prims::fail chopper switches "entry '$switch' has both terminals on '$a'"
        }
        foreach net [list $a $b] {
            if {$net in {vdd vss} && $net ne $rail} {
                prims::fail chopper switches "entry '$switch' puts a terminal on '$net', which only a [expr {$net eq "vss" ? "nmos" : "pmos"}] switch may reach"
            }
        }
        if {$phase in {vdd vss}} {
            prims::fail chopper switches "entry '$switch' has the rail '$phase' as its phase"
        }
    }

    # phases, their complements and terminals must stay apart
    set switches [switches $parameters]
    set terminals [terminals $switches]
    set phases [phases $switches]
    foreach phase $phases {
        if {$phase in $terminals} {
            prims::fail chopper switches "net '$phase' is both a phase and a terminal"
        }
    }
    foreach phase [inverted $parameters] {
        set inverse [complement $phase]
        if {$inverse in $terminals || $inverse in $phases} {
            prims::fail chopper switches "net '$inverse' is taken by the inverter of phase '$phase'"
        }
    }
}

# Devices of one side as {name model w l fingers gate regions}: each switch
# first, then the inverters. Regions alternate between the two terminals.
proc chopper::devices {parameters side} {
    variable models
    set model [dict get $models $side]
    set devices {}
    set index 0
    foreach switch [switches $parameters] {
        incr index
        lassign $switch a b phase
        if {$side ni [sides [dict get $parameters type]]} {
            continue
        }
        set fingers [dict get $parameters ${side}_fingers]
        set regions {}
        for {set i 0} {$i <= $fingers} {incr i} {
            lappend regions [expr {$i % 2 ? $b : $a}]
        }
        set gate [expr {$side eq "n" ? $phase : [complement $phase]}]
        lappend devices [list S$index[string toupper $side] $model \
            [dict get $parameters ${side}_w] [dict get $parameters ${side}_l] \
            $fingers $gate $regions]
    }
    foreach phase [inverted $parameters] {
        set rail [dict get $chopper::rails $side]
        lappend devices [list I_[string toupper $phase][string toupper $side] $model \
            [dict get $parameters inv_${side}_w] [dict get $parameters inv_${side}_l] \
            1 $phase [list [complement $phase] $rail]]
    }
    return $devices
}

# Draw one side's devices as a row of islands from local x left, the row's
# lower diffusion edge at y = 0. Regions go down to their tracks, or to the
# ring at y = edge where they sit on the ring's rail, and gates up to theirs.
# Returns the row's right end and its taps {net {y x ...}}.
proc chopper::draw_side {devices side left region_tracks gate_tracks edge} {
    set info [dict get $prims::devices [dict get $chopper::models $side]]
    set rail [dict get $chopper::rails $side]
    set via_reach [expr {[prims::rule via] / 2.0 + 0.085}]
    set half [expr {[prims::rule contact] / 2.0}]
    set taps {}
    foreach device $devices {
        lassign $device name model w l fingers gate regions
        prims::set_row 0 1 $left
        set length [prims::draw_row $info $w $l [lrepeat $fingers $gate]]

        # source and drain stripes
        for {set i 0} {$i <= $fingers} {incr i} {
            set net [lindex $regions $i]
            set x [prims::region_center $i $l]
            if {$net eq $rail} {
                prims::stripe $x $edge $w
                continue
            }
            set y [dict get $region_tracks $net]
            prims::stripe $x [expr {$y - $via_reach}] $w
            prims::via1_at $x $y
            dict lappend taps $net $y [prims::to_global_x $x]
        }

        # every finger strapped above the row, with a contact up to the gate
        # track between each second pair of fingers, or over a lone finger
        set gate_y [expr {$w + [prims::rule gate_to_polycont]}]
        for {set g 0} {$g < $fingers} {incr g} {
            prims::gate_extend $l $g $gate_y
        }
        if {$fingers == 1} {
            set contacts [list [prims::gate_centre $l 0 0]]
        } else {
            set contacts {}
            for {set i 1} {$i < $fingers} {incr i 2} {
                lappend contacts [prims::region_center $i $l]
            }
        }
        set track [dict get $gate_tracks $gate]
        foreach x $contacts {
            prims::gate_strap $l 0 [expr {$fingers - 1}] $x $gate_y
            prims::mcon_at $x $gate_y
            prims::stripe $x [expr {$gate_y - $half - 0.06}] [expr {$track + $via_reach}]
            prims::via1_at $x $track
            dict lappend taps $gate $track [prims::to_global_x $x]
        }
        set left [expr {$left + $length + [dict get $info spacing]}]
    }
    prims::set_row 0 1
    return [list [expr {$left - [dict get $info spacing]}] $taps]
}

proc chopper {cell parameters} {
    set parameters [chopper::check $parameters]
    dict with parameters {}
    set pitch [prims::rule track_pitch]
    set margin [expr {[prims::rule track] / 2.0 + 0.01 + $chopper::clearance}]
    set gap $chopper::ring_gap

    prims::new_cell $cell

    # a side for every device type, NMOS first
    set sides {}
    foreach side {n p} {
        set devices [chopper::devices $parameters $side]
        if {[llength $devices]} {
            dict set sides $side $devices
        }
    }

    # region tracks below the rows, gate tracks above the widest device
    set region_nets {}
    set gate_nets {}
    set widest 0.0
    dict for {side devices} $sides {
        foreach device $devices {
            lassign $device name model w l fingers gate regions
            set widest [expr {max($widest, $w)}]
            if {$gate ni $gate_nets} {
                lappend gate_nets $gate
            }
            foreach net $regions {
                if {$net ni $region_nets && $net ne [dict get $chopper::rails $side]} {
                    lappend region_nets $net
                }
            }
        }
    }
    set region_tracks {}
    set y $chopper::region_track
    foreach net $region_nets {
        dict set region_tracks $net $y
        set y [expr {$y - $pitch}]
    }
    set bottom [expr {$y + $pitch - $margin}]
    set gate_tracks {}
    set y [expr {$widest + $chopper::gate_track}]
    foreach net $gate_nets {
        dict set gate_tracks $net $y
        set y [expr {$y + $pitch}]
    }
    set top [expr {$y - $pitch + $margin}]
    set edge [prims::snap [expr {$bottom - $ring_w / 2.0}]]

    # the rows side by side, each in its own ring; the spines carrying the
    # pins sit inside the last ring
    set left 0.0
    set taps {}
    set boxes {}
    set last [lindex [dict keys $sides] end]
    dict for {side devices} $sides {
        lassign [chopper::draw_side $devices $side $left $region_tracks $gate_tracks $edge] right side_taps
        dict for {net list} $side_taps {
            dict lappend taps $net {*}$list
        }
        set inner_left [expr {$left - 0.5}]
        if {$side eq $last} {
            set internal [lmap phase [chopper::inverted $parameters] {chopper::complement $phase}]
            set nets {}
            foreach net [concat [chopper::ports $parameters] $internal] {
                if {[dict exists $taps $net]} {
                    lappend nets $net
                }
            }
            set right [prims::spines [expr {$right + 0.6}] $nets $taps $internal]
        }
        set inner_right [expr {$right + 0.5}]
        lappend boxes $side $inner_left $inner_right
        set left [expr {$inner_right + 2 * $ring_w + $gap + 0.5}]
    }

    foreach {side x0 x1} $boxes {
        set ring [expr {$side eq "n" ? "p" : "n"}]
        guard_ring::around $ring $x0 $bottom $x1 $top $ring_w [dict get $chopper::rails $side]
    }
    return $cell
}
