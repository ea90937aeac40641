# Balance figures from balance.spice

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

set window 100e-9
set common_drift_limit 10e-3
set envelope_ratio_limit 0.8

set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) balance.dat]]
set time [measure::column $data time]
set t1 [lindex $time end]
set t0 [expr {$t1 - $window}]
lassign [measure::window $time [measure::column $data v(xdut.tank_p)] $t0 $t1] t tank_p
lassign [measure::window $time [measure::column $data v(xdut.tank_n)] $t0 $t1] - tank_n
set differential [lmap p $tank_p n $tank_n {expr {$p - $n}}]
set common [lmap p $tank_p n $tank_n {expr {0.5 * ($p + $n)}}]

# common mode over whole cycles
set bounds [measure::cycles $t $differential]
set means [lmap cycle [measure::cycle_stats $t $common $bounds] {dict get $cycle mean}]
set area 0.0
foreach start [lrange $bounds 0 end-1] end [lrange $bounds 1 end] mean $means {
    set area [expr {$area + $mean * ($end - $start)}]
}
set tank_cm [expr {$area / ([lindex $bounds end] - [lindex $bounds 0])}]

# steadiness
set count [llength $means]
set quarter [expr {max(1, $count / 4)}]
set first [expr {[tcl::mathop::+ {*}[lrange $means 0 $quarter-1]] / $quarter}]
set last [expr {[tcl::mathop::+ {*}[lrange $means $count-$quarter end]] / $quarter}]
if {abs($last - $first) > $common_drift_limit} {
    error "tank common mode moves from $first V to $last V over the window, not settled"
}
set peaks [lmap point [measure::envelope $t $differential] {lindex $point 1}]
set ratio [expr {[tcl::mathfunc::min {*}$peaks] / [tcl::mathfunc::max {*}$peaks]}]
if {$ratio < $envelope_ratio_limit} {
    error "differential envelope varies by a ratio of $ratio over the window, not settled"
}

# excursions
set results [dict create \
        tank_p [measure::excursions $t $tank_p] \
        tank_n [measure::excursions $t $tank_n]]
lassign [measure::worst_asymmetry $results] - worst

measure::report asym_pct $worst
measure::report asym_p_pct [dict get $results tank_p asym_pct]
measure::report asym_n_pct [dict get $results tank_n asym_pct]
measure::report tank_cm_mv [expr {$tank_cm * 1e3}]
measure::report cm_error_mv [expr {($tank_cm - $vdd / 2) * 1e3}]
