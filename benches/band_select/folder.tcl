# Work folder of a band-select bench: --out DIR by hand, else signoff's

proc work_folder {script arguments} {
    global env
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "--out"} {
        set folder [lindex $arguments 1]
    } elseif {[llength $arguments]} {
        fail "usage: tclsh benches/band_select/$script ?--out DIR?"
    } elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set folder $env(SIGNOFF_DIR)
    } else {
        fail "SIGNOFF_DIR is not set and no --out DIR was given"
    }
    file mkdir $folder
    return $folder
}
