* Huskel band bench: every band code at both ends of the tuning range
.param code=0 tune_high=0
.param t_enable=1n band1={floor(code/2)} band0={code-2*floor(code/2)} noise_scale=1
.param vtune={0.1+tune_high*(vdd-0.2)}
.param t_first=200n t_settle=50n t_window=40n t_edge=100p
.csparam supply={vdd}
.csparam t_first={t_first} t_settle={t_settle} t_window={t_window} t_edge={t_edge}
.include macro_bench.spice
.include triode_probe.spice

* start-up kick
IKICK xdut.tank_n xdut.tank_p pwl(0 0 5n 0 5.02n 1m 5.2n 1m 5.22n 0)

* Each tuning end is one run from the operating point with en high, where the
* bias and the varactor gates already sit at their steady values. Code 0, the
* largest swing, is read over the last 40 ns of the first 200 ns. The run then
* steps the code to 1, 2 and 3, and reads each over t_window after t_settle,
* because the bias loops take tens of ns to bring the swing to the new code's.
* The class-C pair's loops settle more slowly than the revision 2 pair's: at
* 120 ns and 40 ns its margins still moved by more than 10 mV at tt and
* ss_cold. vtune is never stepped within a run, since the varactor gates would
* take some 5 us to return to their taps behind the 5 Mohm feeds.
.control
set wr_singlescale
set wr_vecnames

* read windows
let later = t_settle + t_window
let stop = t_first + 3 * later
* The runs write from 2 ns before the first window, so each window lies inside the data.
let save = t_first - t_window - 2e-9
let point = 0
echo "point code tune_high start end" > band_points.dat
foreach tune_high 0 1
  foreach code 0 1 2 3
    let end = t_first + $code * later
    let start = end - t_window
    echo "$&point $code $tune_high $&start $&end" >> band_points.dat
    let point = point + 1
  end
end

* code steps at the end of each read window, in the order 0, 1, 2, 3
let step1 = t_first
let step2 = t_first + later
let step3 = t_first + 2 * later
let rise1 = step1 + t_edge
let rise2 = step2 + t_edge
let rise3 = step3 + t_edge

foreach tune_high 0 1
  alterparam code=0
  alterparam tune_high=$tune_high
  reset
  alter @ven[pwl] = [ 0 $&supply 1 $&supply ]
  alter @vb0[pwl] = [ 0 0 $&step1 0 $&rise1 $&supply $&step2 $&supply $&rise2 0 $&step3 0 $&rise3 $&supply ]
  alter @vb1[pwl] = [ 0 0 $&step2 0 $&rise2 $&supply ]
  save v(xdut.tank_p) v(xdut.tank_n)
  save @n.xprobemn.nsg13_lv_nmos[vds] @n.xprobemn.nsg13_lv_nmos[vdss]
  save @n.xprobemp.nsg13_lv_pmos[vds] @n.xprobemp.nsg13_lv_pmos[vdss]
  tran 5p $&stop $&save 5p
  wrdata band_{$tune_high}.dat v(xdut.tank_p) v(xdut.tank_n) @n.xprobemn.nsg13_lv_nmos[vds] @n.xprobemn.nsg13_lv_nmos[vdss] @n.xprobemp.nsg13_lv_pmos[vds] @n.xprobemp.nsg13_lv_pmos[vdss]
  destroy all
end
.endc
.end
