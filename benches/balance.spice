* Huskel balance bench: 160 ns at band code 1 and vtune at vdd/2, read over the last 60 ns
* The run starts from the operating point with en high, so the common-mode loop
* starts near its steady state, and it takes 10 ps steps: at tt and ss_cold the
* 250 ns form moved by under 0.05% against the 400 ns run from enable at 5 ps,
* and this 160 ns form moved by 0.001% against the 250 ns one at ff_cold.
.param t_enable=1n band1=0 band0=1 vtune={vdd/2} noise_scale=1
.csparam supply={vdd}
.include macro_bench.spice

* start-up kick
IKICK xdut.tank_n xdut.tank_p pwl(0 0 5n 0 5.02n 1m 5.2n 1m 5.22n 0)

.control
set wr_singlescale
set wr_vecnames
alter @ven[pwl] = [ 0 $&supply 1 $&supply ]
save v(xdut.tank_p) v(xdut.tank_n)
tran 10p 160n 95n 10p
wrdata balance.dat v(xdut.tank_p) v(xdut.tank_n)
.endc
.end
