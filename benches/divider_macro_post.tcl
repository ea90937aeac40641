# When the stage divides after the macro's enable, and what it does before
lappend auto_path [pwd]
package require huskel_measure 1.0

set vdd [measure::Number SIGNOFF_VDD $env(SIGNOFF_VDD)]
set data [measure::read_wrdata [file join $env(SIGNOFF_DIR) divider_macro.dat]]
set t [measure::column $data time]
foreach {name column} {
    en v(en)  tank_p v(xdut.tank_p)  tank_n v(xdut.tank_n)  clk_p v(clk_p)  clk_n v(clk_n)
    i_p v(i_p)  i_n v(i_n)  q_p v(q_p)  q_n v(q_n)  div4 v(div4)
} {
    set $name [measure::column $data $column]
}
set tank [lmap p $tank_p n $tank_n {expr {$p - $n}}]
set clock [lmap p $clk_p n $clk_n {expr {$p - $n}}]
set i [lmap p $i_p n $i_n {expr {$p - $n}}]
set q [lmap p $q_p n $q_n {expr {$p - $n}}]
set cmos [lmap v $div4 {expr {$v - 0.5 * $vdd}}]
set hysteresis 0.05

set enable [lindex [measure::crossings $t $en [expr {$vdd / 2}] rise] 0]
set envelope [measure::envelope $t $tank]
set final [lindex $envelope end 1]
set amp90 [expr {[measure::first_reach $envelope [expr {0.9 * $final}]] - $enable}]
set first_clock [expr {[lindex [dict get [measure::edges $t $clock $hysteresis] rise] 0] - $enable}]

# division from the first clock rise after enable
set after_enable [expr {$enable + 1e-12}]
foreach {name signal ratio} [list i $i 2 q $q 2 div4 $cmos 4] {
    set divides($name) [expr {$first_clock + [measure::dividing_after $t $clock $signal $ratio $after_enable $hysteresis]}]
}

# I and f0/4 on their own between enable and the first clock rise
set clock_at [expr {$enable + $first_clock}]
foreach {name signal} [list i $i div4 $cmos] {
    set free($name) [llength [lmap time [dict get [measure::edges $t $signal $hysteresis] rise] {
        expr {$time > $enable && $time < $clock_at ? $time : [continue]}
    }]]
}

measure::report amp90_ns [expr {1e9 * $amp90}]
measure::report first_clock_ns [expr {1e9 * $first_clock}]
measure::report i_divides_ns [expr {1e9 * $divides(i)}]
measure::report q_divides_ns [expr {1e9 * $divides(q)}]
measure::report div4_divides_ns [expr {1e9 * $divides(div4)}]
measure::report i_free_rises $free(i)
measure::report div4_free_rises $free(div4)
