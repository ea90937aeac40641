# First division and disabled current of the divider start bench
lappend auto_path [pwd]
package require huskel_measure 1.0

set run $env(SIGNOFF_DIR)
set vdd [measure::Number SIGNOFF_VDD $env(SIGNOFF_VDD)]
set hysteresis 0.05

# The tank's sine starts at 5 ns, and 30 ns after power-up
array set clock_from {1 5e-9 2 5e-9 3 5e-9 4 5e-9 5 5e-9 power 30e-9}

set starts {}
set toggles {}
foreach case {1 2 3 4 5 power} {
    set data [measure::read_wrdata [file join $run start_$case.dat]]
    set t [measure::column $data time]
    foreach {name column} {
        clk_p v(clk_p)  clk_n v(clk_n)  i_p v(i_p)  i_n v(i_n)  q_p v(q_p)  q_n v(q_n)  div4 v(div4)
    } {
        set $name [measure::column $data $column]
    }
    set clock [lmap p $clk_p n $clk_n {expr {$p - $n}}]
    set i [lmap p $i_p n $i_n {expr {$p - $n}}]
    set q [lmap p $q_p n $q_n {expr {$p - $n}}]
    set cmos [lmap v $div4 {expr {$v - 0.5 * $vdd}}]

    lappend starts [measure::dividing_after $t $clock $i 2 $clock_from($case) $hysteresis] \
        [measure::dividing_after $t $clock $q 2 $clock_from($case) $hysteresis] \
        [measure::dividing_after $t $clock $cmos 4 $clock_from($case) $hysteresis]

    # I toggling on its own before the clock (design review finding 41)
    set before [lmap time [dict get [measure::edges $t $i $hysteresis] rise] {
        expr {$time < $clock_from($case) ? $time : [continue]}
    }]
    lappend toggles [llength $before]
}

# disabled current over the last 2 ns
set data [measure::read_wrdata [file join $run start_off.dat]]
set t [measure::column $data time]
set window [measure::window $t [measure::column $data i(vddd)] [expr {[lindex $t end] - 2e-9}] [lindex $t end]]
set disabled [expr {-[measure::Average {*}$window]}]

measure::report start_ns [expr {1e9 * [tcl::mathfunc::max {*}$starts]}]
measure::report free_rises [tcl::mathfunc::max {*}$toggles]
measure::report disabled_ua [expr {1e6 * $disabled}]
