# Band figures from the two runs of band.spice and their read windows

lappend auto_path [file join [pwd] measure]
package require huskel_measure

if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set, so there is no run folder to read"
}

# A point whose frequency still moves more than this between the halves of
# its window has not settled, and its edge would read high.
set drift_limit 5e-4
# After a code step the frequency settles within a few ns, but the bias loops
# take tens of ns to bring the swing, and with it the triode margin, to the
# new code's. A point whose mean cycle peak still moves more than this
# between the halves of its window has not settled either.
set swing_limit 1e-2
# The margin dips for tens of ns after a code step even where the swing has
# come back, and a point whose smallest margin moves more than this between
# the halves of its window was read inside that dip.
set margin_move_limit 10e-3
set amplitude_limit 0.1

# Read windows, one for each code at each tuning end
set points [measure::read_wrdata [file join $env(SIGNOFF_DIR) band_points.dat]]
set windows [dict create]
foreach code [measure::column $points code] tune_high [measure::column $points tune_high] \
        start [measure::column $points start] end [measure::column $points end] {
    set key [format %g/%g $code $tune_high]
    if {[dict exists $windows $key]} {
        error "band_points.dat lists code $code at tune_high $tune_high twice"
    }
    dict set windows $key [list $start $end]
}
if {[dict size $windows] != 8} {
    error "band_points.dat lists [dict size $windows] points, the bench needs 8"
}

# Runs, one for each tuning end
foreach tune_high {0 1} {
    set run [measure::read_wrdata [file join $env(SIGNOFF_DIR) band_${tune_high}.dat]]
    set times($tune_high) [measure::column $run time]
    set differentials($tune_high) [lmap p [measure::column $run v(xdut.tank_p)] \
            n [measure::column $run v(xdut.tank_n)] {expr {$p - $n}}]
    foreach device {mn mp} type {nmos pmos} {
        set prefix @n.xprobe${device}.nsg13_lv_${type}
        set drains($tune_high,$device) [measure::column $run $prefix\[vds\]]
        set saturations($tune_high,$device) [measure::column $run $prefix\[vdss\]]
    }
}

# A point whose figure moves more than its limit within its window is listed
# as unsettled, and the largest move of each kind is reported.
proc settle {value limit message worst_name} {
    upvar unsettled unsettled $worst_name worst
    if {$value > $limit} {
        lappend unsettled $message
    }
    set worst [expr {max($worst, $value)}]
}

# Points
set edges {}
set worst_drift 0.0
set worst_swing_drift 0.0
set worst_margin_move 0.0
set worst_margin {}
set unsettled {}
foreach code {0 1 2 3} {
    set frequencies {}
    foreach tune_high {0 1} end {low high} {
        if {![dict exists $windows $code/$tune_high]} {
            error "band_points.dat has no window for code $code at tune_high $tune_high"
        }
        lassign [dict get $windows $code/$tune_high] t0 t1
        set t $times($tune_high)
        set differential $differentials($tune_high)

        # steadiness
        set reading [measure::band_point $t $differential $t0 $t1]
        set smallest [dict get $reading smallest]
        if {$smallest < $amplitude_limit} {
            error [format "code %d, tuning %s: differential peak falls to %.3g V, the tank is not oscillating" \
                    $code $end $smallest]
        }
        set frequency [dict get $reading frequency]
        set drift [dict get $reading drift]
        settle $drift $drift_limit [format "code %d, tuning %s: frequency moves %.0f ppm within its %.0f ns window" \
                $code $end [expr {$drift * 1e6}] [expr {($t1 - $t0) * 1e9}]] worst_drift
        set swing_drift [dict get $reading swing_drift]
        settle $swing_drift $swing_limit [format "code %d, tuning %s: swing moves %.2f%% within its %.0f ns window" \
                $code $end [expr {$swing_drift * 100}] [expr {($t1 - $t0) * 1e9}]] worst_swing_drift

        measure::report f_code${code}_${end}_ghz [expr {$frequency / 1e9}]

        # core devices out of triode over the read window, from the bench's replicas
        set devices [lmap device {mn mp} {
            list $drains($tune_high,$device) $saturations($tune_high,$device)
        }]
        set margins [measure::band_margin $t $devices $t0 $t1]
        set margin [dict get $margins margin]
        set move [dict get $margins move]
        settle $move $margin_move_limit [format "code %d, tuning %s: triode margin moves %.1f mV within its %.0f ns window" \
                $code $end [expr {$move * 1e3}] [expr {($t1 - $t0) * 1e9}]] worst_margin_move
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
measure::report swing_drift_pct [expr {$worst_swing_drift * 100}]
measure::report margin_move_mv [expr {$worst_margin_move * 1e3}]
measure::report triode_margin_mv [expr {$worst_margin * 1e3}]

# Unsettled points print their figures for the log, then fail.
if {[llength $unsettled]} {
    error "not settled: [join $unsettled {; }]"
}
