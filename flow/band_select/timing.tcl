# One corner's timing on the routed band-select logic, run by run.tcl

foreach name {ODB LIB SDC RCX SPEF} {
    if {![info exists ::env(BAND_SELECT_$name)]} {
        puts stderr "timing: BAND_SELECT_$name is not set"
        exit 1
    }
}

if {[catch {
    read_db $::env(BAND_SELECT_ODB)
    read_liberty $::env(BAND_SELECT_LIB)
    set ::clock_tree_built 1
    source $::env(BAND_SELECT_SDC)

    # Parasitics
    # The flow's extraction rules hold one nominal corner, so both corners
    # are timed on the same parasitics.
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(BAND_SELECT_RCX)
    write_spef $::env(BAND_SELECT_SPEF)
    read_spef $::env(BAND_SELECT_SPEF)

    # Unclocked and unconstrained points, for the reader
    check_setup -verbose

    # Worst paths
    report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
    report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4

    # Cells
    report_design_area
    report_cell_usage
} message]} {
    puts stderr "timing: $message"
    exit 1
}
