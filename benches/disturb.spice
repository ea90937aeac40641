* Huskel disturb bench: common-mode current step, a 10% iref step, then a 10 mV supply step, from near steady state
.param t_enable=1n band1=0 band0=1 vtune={vdd/2} noise_scale=1 supply_step=10m
.csparam supply={vdd}
.csparam step={supply_step}
.include macro_bench.spice

* start-up kick
* The gate bias is up about 25 ns after enable, and a kick before that rings
* down before the core has gain.
IKICK xdut.tank_n xdut.tank_p pwl(0 0 30n 0 30.02n 1m 30.2n 1m 30.22n 0)

* common-mode step, 50 uA into each tank node
ICMP 0 xdut.tank_p pwl(0 0 250n 0 250.1n 50u)
ICMN 0 xdut.tank_n pwl(0 0 250n 0 250.1n 50u)

* reference step, 10% of iref
ISTEP vdd iref pwl(0 0 450n 0 450.1n 5u)

.control
set wr_singlescale
set wr_vecnames

* supply step with a 100 ps edge
let t_supply = 600n
let edge = t_supply + 100p
let stepped = supply + step
alter @vdd[pwl] = [ 0 $&supply $&t_supply $&supply $&edge $&stepped ]
echo "supply_step_s = $&t_supply" > disturb_supply.txt
echo "supply_step_v = $&step" >> disturb_supply.txt

save v(xdut.tank_p) v(xdut.tank_n)
tran 10p 720n 150n 10p
wrdata disturb.dat v(xdut.tank_p) v(xdut.tank_n)
.endc
.end
