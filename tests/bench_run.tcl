# Second simulations of a bench deck with plain ngspice at tt, 27 C, 1.2 V and
# no mismatch, on the schematics that make views writes into build/

proc read_file {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# Run the deck of bench from build/benches in a new folder under work, with
# its text replaced as deck_map asks and extra lines before .endc, on copies
# of the cells' schematics replaced as schematic_map asks; returns the
# printed figures. A replacement whose text is in none of its files is an
# error, so a changed deck cannot turn a planted case into a plain rerun.
proc run_deck {root work bench cells deck_map extra {schematic_map {}}} {
    set dir [file join $work $bench[incr ::bench_runs]]
    file mkdir $dir
    set deck [read_file [file join $root build benches $bench.spice]]
    require_keys $deck_map $deck "the $bench deck"
    set deck [string map $deck_map $deck]
    set deck [string map [list ".endc" "$extra\n.endc"] $deck]
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set header [list "* $bench second simulation" ".lib $lib tt"]
    set schematics {}
    foreach cell $cells {
        set text [read_file [file join $root build spice $cell.spice]]
        append schematics $text
        set file [open [file join $dir $cell.spice] w]
        puts $file [string map $schematic_map $text]
        close $file
        lappend header ".include [file join $dir $cell.spice]"
    }
    require_keys $schematic_map $schematics "the schematics of $cells"
    lappend header ".param vdd=1.2" ".temp 27" ".option seed=1"
    return [run_ngspice $dir "[join $header \n]\n[regsub {^[^\n]*\n} $deck {}]"]
}

proc require_keys {map text where} {
    foreach {key value} $map {
        if {[string first $key $text] < 0} {
            error "'$key' not in $where"
        }
    }
}

# Run a deck's text with one thread in its folder; returns the printed figures
proc run_ngspice {dir text} {
    set file [open [file join $dir run.sp] w]
    puts $file $text
    close $file
    set file [open [file join $dir .spiceinit] w]
    puts $file "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $file
    set here [pwd]
    cd $dir
    catch {exec ngspice -b run.sp 2>@1} output
    cd $here
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

# A finite number; string is double alone takes nan and inf
proc number {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) < 1e300}
}

# A printed figure as a finite number, or an error that names it
proc figure {figures name} {
    if {![dict exists $figures $name]} {
        error "$name not printed"
    }
    set value [dict get $figures $name]
    if {![number $value]} {
        error "$name garbled: '$value'"
    }
    return $value
}

# A_VT of a model in V um, from the kit's mismatch switch
proc avt {model} {
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice]
    if {![file readable $path]} {
        error "no mismatch parameters at $path"
    }
    set pattern "sw_mm_vth0_sky130_fd_pr__${model}\\s*=\\s*(\\S+)"
    if {![regexp -line $pattern [read_file $path] -> value] || ![string is double -strict $value]} {
        error "no threshold mismatch of $model in $path"
    }
    return $value
}
