# Division, quadrature, swing, duty and current of the divider bench
lappend auto_path [pwd]
package require huskel_measure 1.0

set run $env(SIGNOFF_DIR)
set vdd [measure::Number SIGNOFF_VDD $env(SIGNOFF_VDD)]

# Edges count with 50 mV of hysteresis, against 300 mV or more of swing.
# The first 10 ns are left to the start.
set hysteresis 0.05
set from 10e-9
set channel 2.48e9

set miscounts 0
set errors {}
set duties {}
foreach frequency {2.15e9 2.48e9 2.75e9} {
    set data [measure::read_wrdata [file join $run divider_$frequency.dat]]
    set t [measure::column $data time]
    set to [lindex $t end]
    foreach {name column} {
        clk_p v(clk_p)  clk_n v(clk_n)  i_p v(i_p)  i_n v(i_n)  q_p v(q_p)  q_n v(q_n)
        div4 v(div4)  count v(count)  supply i(vddd)
    } {
        set $name [measure::column $data $column]
    }
    set clock [lmap p $clk_p n $clk_n {expr {$p - $n}}]
    set i [lmap p $i_p n $i_n {expr {$p - $n}}]
    set q [lmap p $q_p n $q_n {expr {$p - $n}}]
    set cmos [lmap v $div4 {expr {$v - 0.5 * $vdd}}]

    incr miscounts [measure::miscounts $t $clock $i 2 $from $to $hysteresis]
    incr miscounts [measure::miscounts $t $clock $q 2 $from $to $hysteresis]
    incr miscounts [measure::miscounts $t $clock $cmos 4 $from $to $hysteresis]

    # the standard cell that f0/4 clocks must toggle once for every f0/4 rise
    set toggle [lmap v $count {expr {$v - 0.5 * $vdd}}]
    incr miscounts [measure::miscounts $t $cmos $toggle 2 $from $to $hysteresis]

    lappend errors [expr {abs([measure::quadrature_deg $t $i $q $from $to $hysteresis] - 90)}]
    lappend duties [measure::duty_pct $t $div4 [expr {0.5 * $vdd}] $from $to]
    set swing($frequency) [expr {min([measure::swing_pp $t $i $from $to], [measure::swing_pp $t $q $from $to])}]

    if {$frequency == $channel} {
        set window [measure::window $t $supply $from $to]
        set current [expr {-[measure::Average {*}$window]}]
    }
}

measure::report miscounts $miscounts
measure::report quadrature_error_deg [tcl::mathfunc::max {*}$errors]
measure::report swing_mv [expr {1e3 * $swing($channel)}]
measure::report swing_top_mv [expr {1e3 * $swing(2.75e9)}]
measure::report duty_min_pct [tcl::mathfunc::min {*}$duties]
measure::report duty_max_pct [tcl::mathfunc::max {*}$duties]
measure::report supply_ma [expr {1e3 * $current}]
