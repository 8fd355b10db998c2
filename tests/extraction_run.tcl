# signoff's per-finger extraction and planted merges, for the tests of the
# merged extraction

# signoff's own per-finger netlists of cells into folder; returns
# {status log}
proc per_finger_extract {root folder cells} {
    set status [catch {
        exec sh -c "cd $root && signoff extract signoff/prims.toml -D extraction= --to $folder $cells" 2>@1
    } log]
    return [list $status $log]
}

# The merge of a copy of extract/ with a planted patch from tests/faults, on
# Magic's netlist of the cell in build/ or the one given; returns the path of
# the merged netlist
proc patched_merge {root work patch cell {magic ""}} {
    set dir [file join $work [file rootname $patch]]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $root extract] [file join $root checks] [file join $root prims] $dir
    exec patch -d $dir -p1 -s -i [file join $root tests faults $patch]
    if {$magic eq ""} {
        set magic [file join $root build merged magic $cell.magic.spice]
    }
    set path [file join $dir $cell.spice]
    exec tclsh [file join $dir extract merge.tcl] $cell $magic \
        [file join $root build spice $cell.spice] $path
    return $path
}
