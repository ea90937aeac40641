* Huskel macro with the divide-by-two stage in place of its load fixture, from enable
.param t_enable=20n band1=0 band0=1 vtune={vdd/2} noise_scale=1
.include macro_divider_harness.spice

* band and tuning held
VB1 band1_src 0 {band1*vdd}
RB1 band1_src band1 50
VB0 band0_src 0 {band0*vdd}
RB0 band0_src band0 50
VTUNE vtune_src 0 {vtune}
RTUNE vtune_src vtune 1k
CTUNE vtune 0 5p

.control
set wr_singlescale
set wr_vecnames
alter @ven[dc] = 0
save v(en) v(xdut.tank_p) v(xdut.tank_n) v(clk_p) v(clk_n) v(i_p) v(i_n) v(q_p) v(q_n) v(div4) i(vddd)
tran 5p 0.4u 0 5p
wrdata divider_macro.dat v(en) v(xdut.tank_p) v(xdut.tank_n) v(clk_p) v(clk_n) v(i_p) v(i_n) v(q_p) v(q_n) v(div4) i(vddd)
.endc
.end
