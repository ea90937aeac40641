* Huskel sequence bench: a normal start, a 50 ns disable, then an enable ahead of a late reference
.param t_enable=20n band1=0 band0=1 vtune={vdd/2} noise_scale=1
.csparam supply={vdd}
.include macro_bench.spice

.control
set wr_singlescale
set wr_vecnames

* sequence
let first = 20n
let disable = 320n
let reenable = 370n
let late_disable = 670n
let late_enable = 720n
let ramp_start = 820n
let arrival = 1020n
let finish = 1320n
echo "first_enable_s = $&first" > sequence_times.txt
echo "disable_s = $&disable" >> sequence_times.txt
echo "reenable_s = $&reenable" >> sequence_times.txt
echo "late_disable_s = $&late_disable" >> sequence_times.txt
echo "late_enable_s = $&late_enable" >> sequence_times.txt
echo "ramp_start_s = $&ramp_start" >> sequence_times.txt
echo "arrival_s = $&arrival" >> sequence_times.txt

* en through its 50 ohm driver with 100 ps edges, low at the operating point
alter @ven[dc] = 0
let e1 = first + 100p
let d1 = disable + 100p
let e2 = reenable + 100p
let d2 = late_disable + 100p
let e3 = late_enable + 100p
alter @ven[pwl] = [ 0 0 $&first 0 $&e1 $&supply $&disable $&supply $&d1 0 $&reenable 0 $&e2 $&supply $&late_disable $&supply $&d2 0 $&late_enable 0 $&e3 $&supply ]

* The reference is removed while the macro is off and comes back as a ramp
* from 100 ns to 300 ns after the last enable.
let r1 = late_disable + 1n
alter @iref[pwl] = [ 0 50u $&late_disable 50u $&r1 0 $&ramp_start 0 $&arrival 50u ]

save v(en) v(xdut.tank_p) v(xdut.tank_n) v(vgn) v(vgp) v(xdut.xcore.fast)
* 10 ps moved amp90 by about 1 ns against 5 ps at tt, for half the run time
tran 10p $&finish 0 10p
wrdata sequence.dat v(en) v(xdut.tank_p) v(xdut.tank_n) v(vgn) v(vgp) v(xdut.xcore.fast)
.endc
.end
