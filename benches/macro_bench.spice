* Huskel bench harness: the macro as a chip drives it

.include ../circuits/huskel.spice
.include divider_load.spice

* supply and reference
* iref is drawn from VDD, so the reference is counted in the macro's supply current.
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg
CREF vdd iref 1p

* enable, 50 ohm with a 100 ps edge at t_enable; the dc value is for .op, en high
VEN en_src 0 dc {vdd} pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})
REN en_src en 50

* band code
VB1 band1_src 0 {band1*vdd}
RB1 band1_src band1 50
VB0 band0_src 0 {band0*vdd}
RB0 band0_src band0 50

* tuning through the loop filter's own impedance
VTUNE vtune_src 0 {vtune}
RTUNE vtune_src vtune 1k
CTUNE vtune 0 5p

XDUT vdd 0 en vtune band1 band0 iref clk_p clk_n vgn vgp huskel
* The divider has its own supply, so the macro's power is read from VDD alone.
VDDL vdd_load 0 {vdd}
XLOAD clk_p clk_n vdd_load 0 divider_load
CPRN vgn 0 0.5p
CPRP vgp 0 0.5p

* tank thermal noise
* A seeded Gaussian current at sqrt(4kT/Rp) = 6.1 pA/rtHz, so the oscillator
* starts from noise rather than from rounding error. Samples are 100 ps apart,
* because every sample is a breakpoint and 20 ps samples cost a third of the
* run time; the level is raised by 1/0.9, the sample-and-hold's loss at f0.
INOISE 0 xdut.tank_p dc 0 trrandom(2 100p 0 {noise_scale*6.1e-12/sqrt(200e-12)/0.9} 0)
