# Drain current of an nf device over the same fingers written as m, at each
# process corner, -40 C, with 0.6 V on gate and drain
#
#   tclsh benches/studies/nf_against_m.tcl
#
# The layout holds one device a finger, so its extraction reads as m, while
# the OTA's schematic writes nf. At tt the two agree; the skewed corners do
# not.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set work [file join $root build studies nf_against_m]
file delete -force $work
file mkdir $work
set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# the start-up settings that signoff gives ngspice
set file [open [file join $work .spiceinit] w]
puts $file "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
close $file
set ::env(SPICE_USERINIT_DIR) $work

# name, model, finger W and L, fingers
set devices {
    n_w40_l1  nfet_01v8_lvt 5 1 8
    n_w80_l1  nfet_01v8_lvt 5 1 16
    p_w8_l1   pfet_01v8_lvt 4 1 2
}

puts [format "%-10s %s" device "tt ss ff sf fs"]
set results {}
foreach corner {tt ss ff sf fs} {
    set deck [file join $work $corner.sp]
    set file [open $deck w]
    puts $file "* nf against m at $corner"
    puts $file ".lib $library $corner"
    puts $file ".temp -40"
    puts $file "Vdd vdd 0 1.2"
    set prints {}
    foreach {name model w l fingers} $devices {
        set total [expr {$w * $fingers}]
        if {[string index $model 0] eq "n"} {
            puts $file "Vg_$name g_$name 0 0.6"
            puts $file "Vd_$name d_$name 0 0.6"
            puts $file "XA_$name d_$name g_$name 0 0 sky130_fd_pr__$model W=$total L=$l nf=$fingers"
            puts $file "XB_$name d_$name g_$name 0 0 sky130_fd_pr__$model W=$w L=$l m=$fingers"
        } else {
            puts $file "Vg_$name g_$name 0 0.6"
            puts $file "Vd_$name d_$name 0 0.6"
            puts $file "XA_$name d_$name g_$name vdd vdd sky130_fd_pr__$model W=$total L=$l nf=$fingers"
            puts $file "XB_$name d_$name g_$name vdd vdd sky130_fd_pr__$model W=$w L=$l m=$fingers"
        }
        set device msky130_fd_pr__$model
        lappend prints "let ratio_$name = @m.xa_$name.$device\[id\] / @m.xb_$name.$device\[id\]"
        lappend prints "print ratio_$name"
    }
    puts $file ".control\nop\n[join $prints \n]\n.endc\n.end"
    close $file

    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        puts stderr "error: ngspice failed at $corner:\n$output"
        exit 1
    }
    foreach {name model w l fingers} $devices {
        if {![regexp -line "^ratio_$name = (\\S+)" $output -> value]} {
            puts stderr "error: no ratio for $name at $corner"
            exit 1
        }
        dict set results $name $corner $value
    }
}
foreach {name model w l fingers} $devices {
    set row {}
    foreach corner {tt ss ff sf fs} {
        lappend row [format %.4f [dict get $results $name $corner]]
    }
    puts [format "%-10s %s" $name [join $row " "]]
}
