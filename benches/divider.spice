* Huskel divider bench: I, Q and f0/4 at the band bench's extremes and the top ISM channel
.param fin=2.48e9 amp_scale=1 t_enable=0 en_start=1 ramp_from=1 t_ramp=1n t_clock=0
.param kick_i=0 kick_q=0 kick_f=0 noise_scale=1
.include divider_harness.spice

.control
set wr_singlescale
set wr_vecnames
save v(clk_p) v(clk_n) v(i_p) v(i_n) v(q_p) v(q_n) v(div4) v(count) i(vddd)
foreach frequency 2.15e9 2.48e9 2.75e9
  alterparam fin = $frequency
  reset
  tran 1p 30n 0 5p
  wrdata divider_{$frequency}.dat v(clk_p) v(clk_n) v(i_p) v(i_n) v(q_p) v(q_n) v(div4) v(count) i(vddd)
  destroy all
end
.endc
.end
