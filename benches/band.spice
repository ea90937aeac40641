* Huskel band bench: every band code at both ends of the tuning range
.param code=0 tune_high=0
.param t_enable=1n band1={floor(code/2)} band0={code-2*floor(code/2)} noise_scale=1
.param vtune={0.1+tune_high*(vdd-0.2)}
.include macro_bench.spice
.include triode_probe.spice

* start-up kick
* The gate bias is up about 25 ns after enable, and a kick before that rings
* down before the core has gain.
IKICK xdut.tank_n xdut.tank_p pwl(0 0 30n 0 30.02n 1m 30.2n 1m 30.22n 0)

* The varactor gates follow the tank's common-mode drop at start-up and come
* back through 20 kohm with about 70 ns, so each run lasts 300 ns and writes
* only its last 60 ns.
.control
set wr_singlescale
set wr_vecnames
foreach code 0 1 2 3
  foreach tune_high 0 1
    alterparam code=$code
    alterparam tune_high=$tune_high
    reset
    save v(xdut.tank_p) v(xdut.tank_n)
    save @n.xprobemn.nsg13_lv_nmos[vds] @n.xprobemn.nsg13_lv_nmos[vdss]
    save @n.xprobemp.nsg13_lv_pmos[vds] @n.xprobemp.nsg13_lv_pmos[vdss]
    tran 5p 300n 240n 5p
    wrdata band_{$code}_{$tune_high}.dat v(xdut.tank_p) v(xdut.tank_n) @n.xprobemn.nsg13_lv_nmos[vds] @n.xprobemn.nsg13_lv_nmos[vdss] @n.xprobemp.nsg13_lv_pmos[vds] @n.xprobemp.nsg13_lv_pmos[vdss]
    destroy all
  end
end
.endc
.end
