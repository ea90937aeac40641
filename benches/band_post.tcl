# Band figures from the eight runs of band.spice

lappend auto_path [file join [pwd] measure]
package require huskel_measure

if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set, so there is no run folder to read"
}

# A run whose frequency still moves more than this between the halves of
# its window has not settled, and its edge would read high.
set drift_limit 5e-4
set window 40e-9
set amplitude_limit 0.1

set edges {}
set worst_drift 0.0
set worst_margin {}
set unsettled {}
foreach code {0 1 2 3} {
    set frequencies {}
    foreach tune_high {0 1} end {low high} {
        set path [file join $env(SIGNOFF_DIR) band_${code}_${tune_high}.dat]
        set data [measure::read_wrdata $path]
        set t [measure::column $data time]
        set differential [lmap p [measure::column $data v(xdut.tank_p)] \
                n [measure::column $data v(xdut.tank_n)] {expr {$p - $n}}]

        # steadiness
        set t1 [lindex $t end]
        set t0 [expr {$t1 - $window}]
        set middle [expr {$t1 - $window / 2}]
        lassign [measure::window $t $differential $t0 $t1] t_window v_window
        set smallest [tcl::mathfunc::min {*}[lmap point [measure::envelope $t_window $v_window] {
            lindex $point 1
        }]]
        if {$smallest < $amplitude_limit} {
            error [format "code %d, tuning %s: differential peak falls to %.3g V, the tank is not oscillating" \
                    $code $end $smallest]
        }
        set frequency [measure::frequency $t $differential $t0 $t1]
        set drift [expr {abs([measure::frequency $t $differential $middle $t1]
                - [measure::frequency $t $differential $t0 $middle]) / $frequency}]
        if {$drift > $drift_limit} {
            lappend unsettled [format "code %d, tuning %s: frequency moves %.0f ppm within the last %.0f ns" \
                    $code $end [expr {$drift * 1e6}] [expr {$window * 1e9}]]
        }
        set worst_drift [expr {max($worst_drift, $drift)}]

        measure::report f_code${code}_${end}_ghz [expr {$frequency / 1e9}]

        # core devices out of triode over the saved window, from the bench's replicas
        set margins {}
        foreach device {mn mp} type {nmos pmos} {
            set prefix @n.xprobe${device}.nsg13_lv_${type}
            lappend margins [measure::triode_margin [measure::column $data $prefix\[vds\]] \
                    [measure::column $data $prefix\[vdss\]]]
        }
        set margin [tcl::mathfunc::min {*}$margins]
        measure::report margin_code${code}_${end}_mv [expr {$margin * 1e3}]
        if {$worst_margin eq "" || $margin < $worst_margin} {
            set worst_margin $margin
        }
        lappend frequencies $frequency
    }
    lappend edges [list $code {*}[lsort -real $frequencies]]
}

# coverage
set coverage [measure::band_coverage $edges]
measure::report cover_low_ghz [expr {[dict get $coverage cover_low] / 1e9}]
measure::report cover_high_ghz [expr {[dict get $coverage cover_high] / 1e9}]
measure::report min_overlap_mhz [expr {[dict get $coverage min_overlap] / 1e6}]
measure::report drift_ppm [expr {$worst_drift * 1e6}]
measure::report triode_margin_mv [expr {$worst_margin * 1e3}]

# Unsettled runs print their figures for the log, then fail.
if {[llength $unsettled]} {
    error "not settled: [join $unsettled {; }]"
}
