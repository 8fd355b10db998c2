# Magic's flat extraction of built cells, capacitance only, one netlist a cell
# in $::env(OUT) for extract/merge.tcl. Run inside Magic with the kit's
# magicrc, with the cells in $::env(CELLS) and their GDS in $::env(GDS).

proc extract_cell {gds_folder out cell} {
    set gds [file join $gds_folder $cell.gds]
    if {![file exists $gds]} {
        error "$cell: no layout $gds"
    }
    gds read $gds
    if {[lsearch -exact [cellname list allcells] $cell] < 0} {
        error "$cell: $gds holds no cell $cell"
    }

    # A flattened copy names the nets of subcells x1/n, as signoff's own
    # extraction reads them before it writes x1_n.
    load $cell -silent
    select top cell
    flatten ${cell}_flat
    load ${cell}_flat -silent
    select top cell
    cd $out
    extract do local
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o ${cell}.magic.spice
    if {![file exists ${cell}.magic.spice]} {
        error "$cell: Magic wrote no netlist"
    }
    puts "extracted $cell"
}

# Magic ends with status 0 after an error in a script, so every error is
# caught here and turned into a failing exit.
set status 0
if {[catch {
    set out [file normalize $::env(OUT)]
    set gds_folder [file normalize $::env(GDS)]
    file mkdir $out
    foreach cell $::env(CELLS) {
        file delete -force [file join $out $cell.magic.spice]
        if {[catch {extract_cell $gds_folder $out $cell} message]} {
            puts stderr "error: $message"
            set status 1
        }
    }
} message]} {
    puts stderr "error: $message"
    set status 1
}
exit $status
