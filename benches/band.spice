* Huskel band bench: every band code at both ends of the tuning range
.param code=0 tune_high=0
.param t_enable=1n band1={floor(code/2)} band0={code-2*floor(code/2)} noise_scale=1
.param vtune={0.1+tune_high*(vdd-0.2)}
.csparam supply={vdd}
.include macro_bench.spice
.include triode_probe.spice

* start-up kick
IKICK xdut.tank_n xdut.tank_p pwl(0 0 5n 0 5.02n 1m 5.2n 1m 5.22n 0)

* Each run starts from the operating point with en high, where the bias and
* the varactor gates already sit at their steady values, so it lasts 120 ns
* and writes its last 40 ns. From enable, the tuning window alone keeps the
* gates bypassed for about 300 ns.
.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3
  foreach tune_high 0 1
    alterparam code=$code
    alterparam tune_high=$tune_high
    reset
    alter @ven[pwl] = [ 0 $&supply 1 $&supply ]
    save v(xdut.tank_p) v(xdut.tank_n)
    save @n.xprobemn.nsg13_lv_nmos[vds] @n.xprobemn.nsg13_lv_nmos[vdss]
    save @n.xprobemp.nsg13_lv_pmos[vds] @n.xprobemp.nsg13_lv_pmos[vdss]
    tran 5p 120n 78n 5p
    wrdata band_{$code}_{$tune_high}.dat v(xdut.tank_p) v(xdut.tank_n) @n.xprobemn.nsg13_lv_nmos[vds] @n.xprobemn.nsg13_lv_nmos[vdss] @n.xprobemp.nsg13_lv_pmos[vds] @n.xprobemp.nsg13_lv_pmos[vdss]
    destroy all
  end
end
.endc
.end
