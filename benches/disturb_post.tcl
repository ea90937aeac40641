# Disturb figures from disturb.spice

lappend auto_path [file join [pwd] measure]
package require huskel_measure

foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        error "$name is not set"
    }
}
set vdd $env(SIGNOFF_VDD)
if {![string is double -strict $vdd] || $vdd <= 0} {
    error "SIGNOFF_VDD is not a supply voltage: \"$vdd\""
}

# stimulus times, as in the deck
set t_common 250e-9
set t_reference 450e-9
set settled 30e-9
set quiet_limit 0.25

# supply step, as the deck wrote it
# The figures of the two steps before it are read up to the supply step.
set supply [measure::read_figures [file join $env(SIGNOFF_DIR) disturb_supply.txt]]
set t_supply [measure::figure $supply supply_step_s]
set supply_step [measure::figure $supply supply_step_v]
# 30 ns before the step against 70 to 120 ns after it, once the envelope and
# the common-mode loop have settled
set pushing_window {30e-9 70e-9 50e-9}

set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) disturb.dat]]
set t [measure::column $data time]
set tank_p [measure::column $data v(xdut.tank_p)]
set tank_n [measure::column $data v(xdut.tank_n)]
set differential [lmap p $tank_p n $tank_n {expr {$p - $n}}]
set common [lmap p $tank_p n $tank_n {expr {0.5 * ($p + $n)}}]
set t_end $t_supply
if {$t_end < $t_reference + 2 * $settled} {
    error "supply step at $t_end s, too soon after the reference step at $t_reference s"
}

# cycle means and envelope
set bounds [measure::cycles $t $differential]
set times {}
set means {}
foreach cycle [measure::cycle_stats $t $common $bounds] {
    lappend times [expr {0.5 * ([dict get $cycle start] + [dict get $cycle end])}]
    lappend means [dict get $cycle mean]
}
set envelope [measure::envelope $t $differential]
set envelope_times [lmap point $envelope {lindex $point 0}]
set peaks [lmap point $envelope {lindex $point 1}]

# common-mode step
# Only cycles before the reference step count, so its own response stays out.
set last [lsearch -sorted -real -bisect $times $t_reference]
set step_times [lrange $times 0 $last]
set step_means [lrange $means 0 $last]
set before [measure::settled_mean $step_times $step_means [expr {$t_common - $settled}] $t_common]
set final [measure::settled_mean $step_times $step_means [expr {$t_reference - $settled}] $t_reference]
set response [measure::overshoot $step_times $step_means $t_common $final]

# reference step
set envelope_final [measure::settled_mean $envelope_times $peaks [expr {$t_end - $settled}] $t_end]
set envelope_overshoot [measure::peak_excess $envelope_times $peaks $t_reference $envelope_final]

# squegging after both disturbances
set first [lsearch -sorted -real -bisect $envelope_times $t_common]
set stop [lsearch -sorted -real -bisect $envelope_times $t_end]
set squegs [measure::squegs [lrange $envelope $first+1 $stop] $envelope_final]

# supply pushing
set pushing [measure::frequency_step $t $differential $t_supply {*}$pushing_window]

# figures
set common_end [measure::settled_mean $times $means [expr {$t_end - $settled}] $t_end]
measure::report cm_overshoot_pct [dict get $response overshoot_pct]
measure::report cm_step_mv [expr {[dict get $response deviation] * 1e3}]
measure::report cm_shift_mv [expr {($final - $before) * 1e3}]
measure::report envelope_overshoot_pct $envelope_overshoot
measure::report squegs $squegs
measure::report cm_error_mv [expr {($common_end - $vdd / 2) * 1e3}]
measure::report supply_shift_mhz [expr {[dict get $pushing shift] * 1e-6}]
if {$supply_step == 0} {
    error "the supply step is zero, so the pushing has no value"
}
measure::report pushing_mhz_per_v [expr {[dict get $pushing shift] / $supply_step * 1e-6}]

# The common mode must be quiet before the step, or start-up ringing passes
# for overshoot. The figures above stay in the log, but the run fails.
set quiet [lmap time $step_times mean $step_means {
    if {$time < $t_common - $settled || $time >= $t_common} continue
    expr {abs($mean - $before)}
}]
set wander [tcl::mathfunc::max {*}$quiet]
set deviation [expr {abs([dict get $response deviation])}]
if {$wander > $quiet_limit * $deviation} {
    error [format "tank common mode wanders by %.2f mV in the %.0f ns before the step, against a response of %.2f mV" \
            [expr {$wander * 1e3}] [expr {$settled * 1e9}] [expr {$deviation * 1e3}]]
}
