* Huskel macro and divide-by-two stage under the synthesised band-select logic, 2440 MHz channel at tt
.param t_enable=20n t_reset=40n t_start=60n noise_scale=1
* The search ends about 21.7 us after the start.
.param t_search=22u
.param t_stop={t_start+t_search}
* window of the wrapper, 80 cycles of 40 MHz
.param t_window=2u
.csparam supply={vdd}
.csparam start_time={t_start}
.csparam stop_time={t_stop}
.csparam search_time={t_search}
.csparam window_time={t_window}
.include macro_divider_harness.spice

* band pins and loop-filter stand-in, driven by the logic
RB1 band1_drive band1 50
RB0 band0_drive band0 50
* vtune is held at 0.1 V or vdd - 0.1 V through 10 k and 5 pF (50 ns).
ETUNE tune_src tune_low tune_drive 0 {(vdd-0.2)/vdd}
VTUNELOW tune_low 0 0.1
RTUNE tune_src vtune 10k
CTUNE vtune 0 5p

* reference, reset and start
VREFCLK reference 0 pulse(0 {vdd} 0 100p 100p {12.5n-100p} 25n)
VRESET reset_n 0 pwl(0 0 {t_reset} 0 {t_reset+100p} {vdd})
VSTART start 0 pwl(0 0 {t_start} 0 {t_start+100p} {vdd})

* logic
* The vvp file is compiled by make mixed from Yosys's netlist and the kit's
* cell models. Its ports are two vectors, most significant bit first.
AINPUTS [reference reset_n div4 en start] [reference_d reset_n_d count_clock_d vco_enable_d start_d] to_logic
ALOGIC [reference_d reset_n_d count_clock_d vco_enable_d start_d]
+ [band1_d band0_d tune_high_d busy_d done_d no_code_d
+ margin16_d margin15_d margin14_d margin13_d margin12_d margin11_d margin10_d margin9_d
+ margin8_d margin7_d margin6_d margin5_d margin4_d margin3_d margin2_d margin1_d margin0_d] band_select
AOUTPUTS [band1_d band0_d tune_high_d busy_d done_d no_code_d
+ margin16_d margin15_d margin14_d margin13_d margin12_d margin11_d margin10_d margin9_d
+ margin8_d margin7_d margin6_d margin5_d margin4_d margin3_d margin2_d margin1_d margin0_d]
+ [band1_drive band0_drive tune_drive busy done no_code
+ margin16 margin15 margin14 margin13 margin12 margin11 margin10 margin9
+ margin8 margin7 margin6 margin5 margin4 margin3 margin2 margin1 margin0] to_analog
.model band_select d_cosim simulation="ivlng" sim_args=["$ROOT/build/mixed/band_select_mixed.vvp"]
* The bridges' delays default to 1 ns, close to the f0/4 period.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

* best margin as one signed number, in counts
BMARGIN margin 0 v=(v(margin0)+2*v(margin1)+4*v(margin2)+8*v(margin3)+16*v(margin4)+32*v(margin5)
+ +64*v(margin6)+128*v(margin7)+256*v(margin8)+512*v(margin9)+1024*v(margin10)+2048*v(margin11)
+ +4096*v(margin12)+8192*v(margin13)+16384*v(margin14)+32768*v(margin15)-65536*v(margin16))/{vdd}

.control
* en through its 50 ohm driver with 100 ps edges, low at the operating point
alter @ven[dc] = 0
* Any A device makes ngspice drop trtol from 7 to 1 for the whole circuit,
* which is not how the macro benches run and costs 13% of the run time.
set xtrtol=7
save v(start) v(busy) v(done) v(no_code) v(band1) v(band0) v(tune_drive) v(vtune) v(div4) v(margin)
tran 5p $&stop_time 0 5p

let half = supply / 2
let last = length(time) - 1

* levels at the end of the run
meas tran start_s when v(start)=$&half rise=1
meas tran busy_s when v(busy)=$&half rise=1
let start_to_busy_ns = (busy_s - start_s) / 1n
let band_code = floor((2 * v(band1)[last] + v(band0)[last]) / supply + 0.5)
let done_level = v(done)[last] gt half
let no_code_level = v(no_code)[last] gt half
let busy_level = v(busy)[last] gt half
let vtune_end = v(vtune)[last]
echo "start_to_busy_ns = $&start_to_busy_ns"
echo "band_code = $&band_code"
echo "done = $&done_level"
echo "no_code = $&no_code_level"
echo "busy = $&busy_level"
echo "vtune_end_v = $&vtune_end"

* f0 over the last 50 periods of f0/4
let read_from = stop_time - 100n
meas tran end_period trig v(div4) val=$&half rise=1 td=$&read_from targ v(div4) val=$&half rise=51 td=$&read_from
let f0_end_mhz = 4 * 50 / end_period / 1meg
echo "f0_end_mhz = $&f0_end_mhz"

* A run stopped before the search can end, the short check of the bridges
* and the rate, reads no more.
if stop_time >= start_time + search_time
  meas tran done_s when v(done)=$&half rise=1
  let search_us = (done_s - start_s) / 1u
  let margin_counts = floor(v(margin)[last] + 0.5)
  echo "search_us = $&search_us"
  echo "margin_counts = $&margin_counts"

  * Counts of f0/4 in each window (tune_low at 0.1 V, tune_high at vdd - 0.1 V),
  * from its period over 50 cycles just before vtune leaves the level, where
  * the band and vtune are still those of the window.
  foreach number 1 2 3 4
    meas tran low_left when v(tune_drive)=$&half rise=$number
    meas tran high_left when v(tune_drive)=$&half fall=$number
    let low_from = low_left - 150n
    let high_from = high_left - 150n
    meas tran low_period trig v(div4) val=$&half rise=1 td=$&low_from targ v(div4) val=$&half rise=51 td=$&low_from
    meas tran high_period trig v(div4) val=$&half rise=1 td=$&high_from targ v(div4) val=$&half rise=51 td=$&high_from
    let low_count = window_time * 50 / low_period
    let high_count = window_time * 50 / high_period
    let code = $number - 1
    echo "count_tune_low_code$&code = $&low_count"
    echo "count_tune_high_code$&code = $&high_count"
  end
end
.endc
.end
