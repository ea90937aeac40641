* Huskel divider mismatch bench: I against Q at the top ISM channel
.param fin=2.48e9 amp_scale=1 t_enable=0 en_start=1 ramp_from=1 t_ramp=1n t_clock=0
.param kick_i=0 kick_q=0 kick_f=0 noise_scale=1
.include divider_harness.spice

.control
set wr_singlescale
set wr_vecnames
save v(clk_p) v(clk_n) v(i_p) v(i_n) v(q_p) v(q_n)
tran 1p 20n 0 5p
wrdata quadrature.dat v(i_p) v(i_n) v(q_p) v(q_n)
.endc
.end
