* Huskel balance bench: 400 ns at band code 1 and vtune at vdd/2, read over the last 100 ns
* With mismatch the common-mode loop took over 200 ns to settle, so 200 ns was too short.
.param t_enable=1n band1=0 band0=1 vtune={vdd/2} noise_scale=1
.include macro_bench.spice

* start-up kick
* The gate bias is up about 25 ns after enable, and a kick before that rings
* down before the core has gain.
IKICK xdut.tank_n xdut.tank_p pwl(0 0 30n 0 30.02n 1m 30.2n 1m 30.22n 0)

.control
set wr_singlescale
set wr_vecnames
save v(xdut.tank_p) v(xdut.tank_n)
tran 5p 400n 290n 5p
wrdata balance.dat v(xdut.tank_p) v(xdut.tank_n)
.endc
.end
