* Huskel divider start bench: first division from set latch states and from power-up, and the disabled current
.param fin=2.48e9 amp_scale=1 t_enable=0 en_start=1 ramp_from=1 t_ramp=1n t_clock=5n
.param kick_i=0 kick_q=0 kick_f=0 noise_scale=1
.include divider_harness.spice

.control
set wr_singlescale
set wr_vecnames
save v(clk_p) v(clk_n) v(i_p) v(i_n) v(q_p) v(q_n) v(div4) i(vddd)

* latch states set by kicks, the clock from 5 ns
alterparam kick_i = 1
alterparam kick_q = 1
alterparam kick_f = 1
reset
tran 1p 30n 0 5p
wrdata start_1.dat v(clk_p) v(clk_n) v(i_p) v(i_n) v(q_p) v(q_n) v(div4)
destroy all

alterparam kick_i = 1
alterparam kick_q = -1
alterparam kick_f = -1
reset
tran 1p 30n 0 5p
wrdata start_2.dat v(clk_p) v(clk_n) v(i_p) v(i_n) v(q_p) v(q_n) v(div4)
destroy all

alterparam kick_i = -1
alterparam kick_q = 1
alterparam kick_f = -1
reset
tran 1p 30n 0 5p
wrdata start_3.dat v(clk_p) v(clk_n) v(i_p) v(i_n) v(q_p) v(q_n) v(div4)
destroy all

alterparam kick_i = -1
alterparam kick_q = -1
alterparam kick_f = 1
reset
tran 1p 30n 0 5p
wrdata start_4.dat v(clk_p) v(clk_n) v(i_p) v(i_n) v(q_p) v(q_n) v(div4)
destroy all

* no kick, each latch balanced until noise or the clock moves it
alterparam kick_i = 0
alterparam kick_q = 0
alterparam kick_f = 0
reset
tran 1p 30n 0 5p
wrdata start_5.dat v(clk_p) v(clk_n) v(i_p) v(i_n) v(q_p) v(q_n) v(div4)
destroy all

* power-up with en high, the supplies ramping over 1 ns from 0 V
* The clock comes 30 ns later, because the tank takes 50 ns or more to
* build after power-up and the reference needs about 10 ns to charge the
* mirror gates on nref.
alterparam ramp_from = 0
alterparam t_clock = 30n
reset
tran 1p 55n 0 5p
wrdata start_power.dat v(clk_p) v(clk_n) v(i_p) v(i_n) v(q_p) v(q_n) v(div4)
destroy all

* disabled, the buffer and the stage off, without the seeded noise
alterparam ramp_from = 1
alterparam t_clock = 5n
alterparam noise_scale = 0
alterparam en_start = 0
alterparam t_enable = 1
reset
tran 10p 10n
wrdata start_off.dat i(vddd)
.endc
.end
