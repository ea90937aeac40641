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

set window 60e-9
set common_spread_limit 40e-3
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

# steadiness
# A run that has not settled prints its figures for the log, then fails. A
# common mode that still moves by a tenth of the swing would bias the excursions.
set lowest [tcl::mathfunc::min {*}$means]
set highest [tcl::mathfunc::max {*}$means]
if {$highest - $lowest > $common_spread_limit} {
    error [format "tank common mode moves between %.1f mV and %.1f mV over the window, not settled" \
            [expr {$lowest * 1e3}] [expr {$highest * 1e3}]]
}
set peaks [lmap point [measure::envelope $t $differential] {lindex $point 1}]
set ratio [expr {[tcl::mathfunc::min {*}$peaks] / [tcl::mathfunc::max {*}$peaks]}]
if {$ratio < $envelope_ratio_limit} {
    error [format "differential envelope falls to %.2f of its peak over the window, not settled" $ratio]
}
