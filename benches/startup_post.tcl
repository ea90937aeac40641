# Startup figures from the startup bench's waveforms
lappend auto_path [pwd]
package require huskel_measure 1.0

set run $env(SIGNOFF_DIR)
set vdd [measure::Number SIGNOFF_VDD $env(SIGNOFF_VDD)]
set data [measure::read_wrdata [file join $run startup.dat]]
set op [measure::read_figures [file join $run startup_op.txt]]
foreach {name column} {
    t time  tank_p v(xdut.tank_p)  tank_n v(xdut.tank_n)  vgn v(vgn)  vgp v(vgp)
    en v(en)  clk_p v(clk_p)  clk_n v(clk_n)  supply i(vdd)  reference reference
    inductor l.xdut.xind.l1#branch
    mn_vds @n.xprobemn.nsg13_lv_nmos[vds]  mn_vdsat @n.xprobemn.nsg13_lv_nmos[vdss]
    mp_vds @n.xprobemp.nsg13_lv_pmos[vds]  mp_vdsat @n.xprobemp.nsg13_lv_pmos[vdss]
} {
    set $name [measure::column $data $column]
}
set diff [lmap p $tank_p n $tank_n {expr {$p - $n}}]
set clock [lmap p $clk_p n $clk_n {expr {$p - $n}}]

# enable edge and final window
set enable [lindex [measure::crossings $t $en [expr {$vdd / 2}] rise] 0]
set end [lindex $t end]
set final_from [expr {$end - 100e-9}]

proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc in_window {cycles from} {
    lmap cycle $cycles {expr {[dict get $cycle start] >= $from ? $cycle : [continue]}}
}

proc field {cycles key} {
    lmap cycle $cycles {dict get $cycle $key}
}

# disabled current, 5 ns to 1 ns before the enable edge, without the iref pin's own
set macro_supply [lmap i $supply r $reference {expr {-$i - $r}}]
set disabled [dict get [lindex [measure::cycle_stats $t $macro_supply [list 5e-9 [expr {$enable - 1e-9}]]] 0] mean]

# envelope
set envelope [measure::envelope $t $diff]
set final_peaks [lmap point $envelope {
    expr {[lindex $point 0] >= $final_from ? [lindex $point 1] : [continue]}
}]
set amplitude [mean $final_peaks]
set amp90 [expr {[measure::first_reach $envelope [expr {0.9 * $amplitude}]] - $enable}]
set squegs [measure::squegs $envelope $amplitude]
set ripple_envelope [measure::ripple $envelope $final_from]

# bias nodes on the cycle mean
set bounds [measure::cycles $t $diff]
array set settle {}
foreach node {vgn vgp} {
    set cycles [measure::cycle_stats $t [set $node] $bounds]
    set times [lmap cycle $cycles {expr {0.5 * ([dict get $cycle start] + [dict get $cycle end])}}]
    set means [field $cycles mean]
    set last [in_window $cycles $final_from]
    set final($node) [mean [field $last mean]]
    set ripple($node) [mean [lmap cycle $last {expr {[dict get $cycle max] - [dict get $cycle min]}}]]
    set settled [measure::settle_time $times $means $final($node) 5e-3]
    set settle($node) [expr {$settled - $enable}]
}
set adaptive [expr {$final(vgp) - $final(vgn) - [measure::figure $op vgp_vgn_op_v]}]

# steady state over whole cycles of the last 100 ns
set last_bounds [lmap bound $bounds {expr {$bound >= $final_from ? $bound : [continue]}}]
foreach node {tank_p tank_n supply inductor} {
    set steady($node) [measure::cycle_stats $t [set $node] $last_bounds]
}
set supply_current [expr {-[mean [field $steady(supply) mean]]}]
set core_current [expr {abs([mean [field $steady(inductor) mean]])}]
foreach node {tank_p tank_n} {
    set swing($node) [mean [lmap cycle $steady($node) {
        expr {0.5 * ([dict get $cycle max] - [dict get $cycle min])}
    }]]
}
set common_mode [expr {0.5 * ([mean [field $steady(tank_p) mean]] + [mean [field $steady(tank_n) mean]])}]

# core devices out of triode over the last 100 ns, read from the bench's replicas
foreach device {mn mp} {
    set vds [lindex [measure::window $t [set ${device}_vds] $final_from $end] 1]
    set vdsat [lindex [measure::window $t [set ${device}_vdsat] $final_from $end] 1]
    set margin_$device [measure::triode_margin $vds $vdsat]
}

# conduction of the core devices over whole cycles of the last 50 ns, from the
# replicas' own Vgs, Vth and Ids
set conduction_bounds [measure::last_cycles $t $diff 50e-9]
foreach device {mn mp} instance {n.xprobemn.nsg13_lv_nmos n.xprobemp.nsg13_lv_pmos} {
    set replica [measure::replica $data $instance]
    set vgs [dict get $replica vgs]
    set vth [dict get $replica vth]
    set conduction($device) [measure::conduction_deg $t $vgs $vth $conduction_bounds]
    set current($device) [measure::current_deg $t [dict get $replica ids] $conduction_bounds]
    set gate_bias($device) [measure::gate_bias $t $vgs $vth $conduction_bounds]
}

# buffered clock
set clock_frequency [measure::frequency $t $clock $final_from $end]
set clock_bounds [lmap bound [measure::cycles $t $clock] {expr {$bound >= $final_from ? $bound : [continue]}}]
set clock_swing [tcl::mathfunc::min {*}[lmap cycle [measure::cycle_stats $t $clock $clock_bounds] {
    expr {[dict get $cycle max] - [dict get $cycle min]}
}]]

measure::report amp90_ns [expr {$amp90 * 1e9}]
measure::report vgn_settle_ns [expr {$settle(vgn) * 1e9}]
measure::report vgp_settle_ns [expr {$settle(vgp) * 1e9}]
measure::report squegs $squegs
measure::report ripple_pct $ripple_envelope
measure::report adaptive_mv [expr {$adaptive * 1e3}]
measure::report power_mw [expr {$vdd * $supply_current * 1e3}]
measure::report clock_ghz [expr {$clock_frequency * 1e-9}]
measure::report clock_swing_mv [expr {$clock_swing * 1e3}]
measure::report core_ma [expr {$core_current * 1e3}]
measure::report amplitude_diff_v $amplitude
measure::report amplitude_p_v $swing(tank_p)
measure::report amplitude_n_v $swing(tank_n)
measure::report vgn_ripple_mv [expr {$ripple(vgn) * 1e3}]
measure::report vgp_ripple_mv [expr {$ripple(vgp) * 1e3}]
measure::report vgn_final_v $final(vgn)
measure::report vgp_final_v $final(vgp)
measure::report mn_margin_mv [expr {$margin_mn * 1e3}]
measure::report mp_margin_mv [expr {$margin_mp * 1e3}]
measure::report triode_margin_mv [expr {min($margin_mn, $margin_mp) * 1e3}]
measure::report tank_cm_mv [expr {$common_mode * 1e3}]
measure::report disabled_ua [expr {$disabled * 1e6}]
measure::report cm_error_mv [expr {($common_mode - $vdd / 2) * 1e3}]
measure::report mn_conduction_deg $conduction(mn)
measure::report mp_conduction_deg $conduction(mp)
measure::report conduction_deg [measure::worst_conduction $conduction(mn) $conduction(mp)]
measure::report mn_current_deg $current(mn)
measure::report mp_current_deg $current(mp)
measure::report mn_gate_bias_mv [expr {$gate_bias(mn) * 1e3}]
measure::report mp_gate_bias_mv [expr {$gate_bias(mp) * 1e3}]
