package require tcltest
namespace import ::tcltest::*

# Offset of the chopped OTA as a unity-gain buffer, sampled at tt_mm against
# a Pelgrom table built from the operating point at tt.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests bench_run.tcl]
set work [makeDirectory ota_offset_[pid]]
set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]

set cell chopper_ota
set supply 1.2
set reference 1e-6
set samples 30

# Wide enough for the sampling error of 30 samples (13 % of sigma), narrow
# enough to catch a factor of 2 or a table short by sqrt(2) (+41 %)
set tolerance 0.35

# Devices whose threshold shift reaches the input to first order. The
# cascodes (MC2A to MC2D, MC4A, MC4B), the chopper switches in series with
# them and the bias devices are left out: a shift in a cascode or a series
# switch only moves the drain of the device below it, and the tail and bias
# devices only move the common mode.
set roles {M1A pair M1B pair M2A load M2B load M2C copy M2D copy M4A mirror M4B mirror}

# Model, W, L and mult of each named device in a subcircuit's text, in um
proc geometry {text names} {
    regsub -all {\n\+} $text { } text
    set devices {}
    foreach name $names {
        if {![regexp -line -nocase "^X$name\\s+(.*)$" $text -> line]} {
            error "no X$name in the netlist"
        }
        if {![regexp {\msky130_fd_pr__(\w+)} $line -> model]} {
            error "no kit model on X$name"
        }
        set entry [list model $model]
        foreach key {w l mult} {
            if {![regexp -nocase "\\m$key=(\\S+)" $line -> value] || ![string is double -strict $value]} {
                error "no number for $key on X$name"
            }
            dict set entry $key $value
        }
        dict set devices $name $entry
    }
    return $devices
}

proc area {entry} {
    expr {[dict get $entry w] * [dict get $entry l] * [dict get $entry mult]}
}

# Copy ratio B, from the aspect ratios of the copy M2C and the diode M2A
proc copy_ratio {devices} {
    set aspect {}
    foreach name {M2A M2C} {
        set entry [dict get $devices $name]
        lappend aspect [expr {double([dict get $entry w]) * [dict get $entry mult] / [dict get $entry l]}]
    }
    expr {[lindex $aspect 1] / [lindex $aspect 0]}
}

proc gm_name {name} {
    return gm_[string tolower $name]
}

proc gm_of {figures name} {
    set key [gm_name $name]
    if {![dict exists $figures $key]} {
        error "gm of $name missing"
    }
    set value [dict get $figures $key]
    if {![number $value] || $value <= 0} {
        error "gm of $name = '$value' is no positive number"
    }
    return $value
}

# Input-referred share of each device, in mV, as rows of name, model,
# area, gm, gain to the input and share. A pair difference is then sqrt(2)
# times one device, which the root-sum-square over both sides gives.
proc pelgrom_table {roles devices figures avts ratio} {
    set gm1 [expr {([gm_of $figures M1A] + [gm_of $figures M1B]) / 2.0}]
    set rows {}
    foreach {name role} $roles {
        set entry [dict get $devices $name]
        set model [dict get $entry model]
        set gm [gm_of $figures $name]
        switch $role {
            pair {set gain 1.0}
            load {set gain [expr {$gm / $gm1}]}
            copy - mirror {set gain [expr {$gm / ($ratio * $gm1)}]}
            default {error "no referral for role $role of $name"}
        }
        set share [expr {1000 * $gain * [dict get $avts $model] / sqrt([area $entry])}]
        lappend rows [list $name $model [area $entry] $gm $gain $share]
    }
    return $rows
}

proc root_sum_square {rows} {
    set sum 0.0
    foreach row $rows {
        set sum [expr {$sum + [lindex $row end] ** 2}]
    }
    expr {sqrt($sum)}
}

proc table_text {rows ratio} {
    set lines [list [format "%-5s %-14s %9s %8s %7s %9s" device model area/um2 gm/uS gain share/mV]]
    foreach row $rows {
        lassign $row name model area gm gain share
        lappend lines [format "%-5s %-14s %9.2f %8.2f %7.4f %9.4f" $name $model $area [expr {1e6 * $gm}] $gain $share]
    }
    lappend lines [format "root-sum-square total %.4f mV, B = %g" [root_sum_square $rows] $ratio]
    join $lines \n
}

# Sample sigma of vos1 .. vosN in mV against the table's total; returns ok
# or what is wrong
proc against_table {figures count total tolerance} {
    if {![number $total] || $total <= 0} {
        return "table total '$total' is no positive number"
    }
    if {$count < 2} {
        return "$count samples"
    }
    set values {}
    for {set index 1} {$index <= $count} {incr index} {
        if {![dict exists $figures vos$index]} {
            return "vos$index missing"
        }
        set value [dict get $figures vos$index]
        if {![number $value]} {
            return "vos$index = '$value' is no number"
        }
        lappend values $value
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    set error [expr {$sigma / $total - 1}]
    set ::compared [format "sigma %.4g mV, mean %+.4g mV of %d samples, table %.4g mV" $sigma $mean $count $total]
    if {abs($error) > $tolerance} {
        return [format "sigma %.4g mV is %+.1f %% from %.4g mV by Pelgrom" $sigma [expr {100 * $error}] $total]
    }
    return ok
}

# One supply, one vref and count buffers, each with its own reference and
# its input at its own vcm; gm values are printed for instance 1
proc deck {corner count seed devices} {
    set lines [list "* offset of $::cell, $count buffers at $corner" \
        ".lib [file join $::kit sky130.lib.spice] $corner" \
        ".include [file join $::root build spice $::cell.spice]" \
        ".temp 27" ".option seed=$seed" \
        "Vsup vdd 0 $::supply" "Vref vref 0 [expr {$::supply / 2}]"]
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "X$index vdd 0 inp$index out$index vcm$index ibias$index vdd 0 0\
            out$index out1_$index out2_$index vref pair$index mirror$index tail$index 0 0\
            vcg$index $::cell" \
            "Iref$index vdd ibias$index $::reference" \
            "Einp$index inp$index 0 vcm$index 0 1" \
            "Cload$index out$index 0 2p"
    }
    lappend lines .control op
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "let vos$index = (v(out$index) - v(inp$index)) * 1000" "print vos$index"
    }
    dict for {name entry} $devices {
        set device "@m.x1.x[string tolower $name].msky130_fd_pr__[dict get $entry model]"
        lappend lines "let [gm_name $name] = $device\[gm\]" "print [gm_name $name]"
    }
    lappend lines .endc .end
    return [join $lines \n]
}

proc run_buffers {corner count seed devices} {
    set dir [file join $::work $corner-$count]
    file mkdir $dir
    return [run_ngspice $dir [deck $corner $count $seed $devices]]
}

proc netlist {} {
    set path [file join $::root build spice $::cell.spice]
    if {![file readable $path]} {
        error "no schematic of $::cell at $path; run make views first"
    }
    return [read_file $path]
}

# Made-up samples: vos = mean +- spread alternating has a sample sigma of
# spread sqrt(N / (N - 1))

proc made_up {count spread {mean 0.3}} {
    set figures {}
    for {set index 1} {$index <= $count} {incr index} {
        dict set figures vos$index [expr {$mean + ($index % 2 ? $spread : -$spread)}]
    }
    return $figures
}

proc ramp {count step} {
    set figures {}
    for {set index 1} {$index <= $count} {incr index} {
        dict set figures vos$index [expr {$step * $index}]
    }
    return $figures
}

proc reversed {figures count} {
    set turned {}
    for {set index 1} {$index <= $count} {incr index} {
        dict set turned vos$index [dict get $figures vos[expr {$count + 1 - $index}]]
    }
    return $turned
}

set total 2.5
set at_total [expr {$total * sqrt(29.0 / 30)}]

test against-equal "samples at the table total" \
    -body {against_table [made_up 30 $at_total] 30 $total 0.35} -result ok
test against-inside-high "samples 34.8 % above" \
    -body {against_table [made_up 30 [expr {1.348 * $at_total}]] 30 $total 0.35} -result ok
test against-inside-low "samples 34.8 % below" \
    -body {against_table [made_up 30 [expr {0.652 * $at_total}]] 30 $total 0.35} -result ok
test against-past-high "samples just past 35 % above" -body {
    against_table [made_up 30 [expr {1.352 * $at_total}]] 30 $total 0.35
} -result "sigma 3.38 mV is +35.2 % from 2.5 mV by Pelgrom"
test against-past-low "samples just past 35 % below" -body {
    against_table [made_up 30 [expr {0.648 * $at_total}]] 30 $total 0.35
} -result "sigma 1.62 mV is -35.2 % from 2.5 mV by Pelgrom"
test against-double "twice the table" -body {
    against_table [made_up 30 [expr {2 * $at_total}]] 30 $total 0.35
} -result "sigma 5 mV is +100.0 % from 2.5 mV by Pelgrom"
test against-half "half the table" -body {
    against_table [made_up 30 [expr {0.5 * $at_total}]] 30 $total 0.35
} -result "sigma 1.25 mV is -50.0 % from 2.5 mV by Pelgrom"
test against-short-sqrt2 "a table short by sqrt(2)" -body {
    against_table [made_up 30 $at_total] 30 [expr {$total / sqrt(2)}] 0.35
} -result "sigma 2.5 mV is +41.4 % from 1.768 mV by Pelgrom"

# A ramp of 0.1 mV steps over 30 samples has a sample sigma of 0.8803 mV
test against-rising "unequal samples in rising order" -body {
    list [against_table [ramp 30 0.1] 30 0.8803 0.35] $::compared
} -result {ok {sigma 0.8803 mV, mean +1.55 mV of 30 samples, table 0.8803 mV}}
test against-falling "unequal samples in falling order" -body {
    list [against_table [reversed [ramp 30 0.1] 30] 30 0.8803 0.35] $::compared
} -result {ok {sigma 0.8803 mV, mean +1.55 mV of 30 samples, table 0.8803 mV}}
test against-rising-past "unequal samples in rising order past the table" -body {
    against_table [ramp 30 0.1] 30 0.6 0.35
} -result "sigma 0.8803 mV is +46.7 % from 0.6 mV by Pelgrom"
test against-falling-past "unequal samples in falling order past the table" -body {
    against_table [reversed [ramp 30 0.1] 30] 30 0.6 0.35
} -result "sigma 0.8803 mV is +46.7 % from 0.6 mV by Pelgrom"

test against-missing "a sample missing" -body {
    against_table [dict remove [made_up 30 1.0] vos17] 30 $total 0.35
} -result "vos17 missing"
test against-garbled "a garbled sample" -body {
    against_table [dict replace [made_up 30 1.0] vos3 1.1e+] 30 $total 0.35
} -result "vos3 = '1.1e+' is no number"
test against-total-garbled "a garbled table total" -body {
    against_table [made_up 30 1.0] 30 2.5.1 0.35
} -result "table total '2.5.1' is no positive number"
test against-nan "a sample that is not a number" -body {
    against_table [dict replace [made_up 30 1.0] vos30 -nan] 30 $total 0.35
} -result "vos30 = '-nan' is no number"
test against-total-missing "an empty table total" -body {
    against_table [made_up 30 1.0] 30 {} 0.35
} -result "table total '' is no positive number"
test against-one-sample "a single sample has no sigma" -body {
    against_table [made_up 1 1.0] 1 $total 0.35
} -result "1 samples"

# The table by hand, with A_VT 0.01 V um everywhere: 1 mV from each pair
# device over 100 um2, 2 mV x 0.5 from each load over 25 um2, 1 mV x 20 /
# (4 x 10) from each copy over 4 x 25 um2, and 1.25 mV x 16 / (4 x 10) from
# each mirror device over 64 um2, so sqrt(2 x 2.5) = 2.2361 mV in all

set hand_devices {
    M1A {model a w 10 l 10 mult 1} M1B {model a w 10 l 10 mult 1}
    M2A {model a w 5 l 5 mult 1} M2B {model a w 5 l 5 mult 1}
    M2C {model a w 5 l 5 mult 4} M2D {model a w 5 l 5 mult 4}
    M4A {model a w 4 l 16 mult 1} M4B {model a w 4 l 16 mult 1}
}
set hand_gm {gm_m1a 1e-5 gm_m1b 1e-5 gm_m2a 5e-6 gm_m2b 5e-6 gm_m2c 2e-5 gm_m2d 2e-5 gm_m4a 1.6e-5 gm_m4b 1.6e-5}

test table-ratio "copy ratio of the hand devices" \
    -body {copy_ratio $hand_devices} -result 4.0
test table-shares "shares by hand" -body {
    lmap row [pelgrom_table $roles $hand_devices $hand_gm {a 0.01} 4] {format %.4f [lindex $row end]}
} -result {1.0000 1.0000 1.0000 1.0000 0.5000 0.5000 0.5000 0.5000}
test table-total "total by hand" -body {
    format %.4f [root_sum_square [pelgrom_table $roles $hand_devices $hand_gm {a 0.01} 4]]
} -result 2.2361
test table-gm-missing "a gm missing" -body {
    pelgrom_table $roles $hand_devices [dict remove $hand_gm gm_m2c] {a 0.01} 4
} -returnCodes error -result "gm of M2C missing"
test table-gm-garbled "a garbled gm" -body {
    pelgrom_table $roles $hand_devices [dict replace $hand_gm gm_m4b nan] {a 0.01} 4
} -returnCodes error -result "gm of M4B = 'nan' is no positive number"

set hand_netlist ".subckt hand a b\nXM1A d g s b sky130_fd_pr__nfet_01v8_lvt L=1 W=80 nf=16\n+ mult=1 m=1\nXMC1A d g s b sky130_fd_pr__pfet_01v8_lvt L=2 W=3 mult=1 m=1\n.ends"

test geometry-continued "geometry from a continued line" \
    -body {geometry $hand_netlist M1A} -result {M1A {model nfet_01v8_lvt w 80 l 1 mult 1}}
test geometry-missing "a device not in the netlist" -body {
    geometry $hand_netlist {M1A M1B}
} -returnCodes error -result "no XM1B in the netlist"
test geometry-garbled "a garbled width" -body {
    geometry [string map {W=80 W=8x0} $hand_netlist] M1A
} -returnCodes error -result "no number for w on XM1A"
test avt-missing "a model with no mismatch parameter" -body {
    avt nokit_fet
} -returnCodes error -match glob -result "no threshold mismatch of nokit_fet in *"

# The buffer from its schematic, 30 samples at tt_mm against the table at
# tt, both at 27 C and 1.2 V
test ota-offset-pelgrom "sampled offset sigma against the Pelgrom table" -body {
    set devices [geometry [netlist] [dict keys $roles]]
    set avts {}
    dict for {name entry} $devices {
        dict set avts [dict get $entry model] [avt [dict get $entry model]]
    }
    set ratio [copy_ratio $devices]
    set rows [pelgrom_table $roles $devices [run_buffers tt 1 1 $devices] $avts $ratio]
    puts "ota-offset-pelgrom: Pelgrom table at tt\n[table_text $rows $ratio]"
    set result [against_table [run_buffers tt_mm $samples 1 $devices] $samples [root_sum_square $rows] $tolerance]
    puts "ota-offset-pelgrom: $::compared"
    set result
} -result ok

cleanupTests
