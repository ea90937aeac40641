* Huskel macro harness with the divide-by-two stage in place of its load fixture
* The deck drives band1, band0 and vtune, and sets t_enable and noise_scale.

.include ../circuits/huskel.spice
.include ../circuits/divider.spice
.include mixer_switches.spice

* supply, reference current and enable as in the macro bench
VDD vdd 0 {vdd}
IREF vdd iref 50u
RREF vdd iref 1meg
CREF vdd iref 1p
VEN en_src 0 dc {vdd} pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})
REN en_src en 50

XDUT vdd 0 en vtune band1 band0 iref clk_p clk_n vgn vgp huskel
CPRN vgn 0 0.5p
CPRP vgp 0 0.5p
INOISE 0 xdut.tank_p dc 0 trrandom(2 100p 0 {noise_scale*6.1e-12/sqrt(200e-12)/0.9} 0)

* the stage on its own supply, with its loads
VDDD vdd_div 0 {vdd}
XDIV clk_p clk_n xdut.nref en i_p i_n q_p q_n div4 vdd_div 0 divider
VRF rf 0 0.65
XMIXI i_p i_n rf 0 mixer_switches
XMIXQ q_p q_n rf 0 mixer_switches
XCOUNT count count_n div4 count_n vdd vdd 0 sg13g2_dfrbp_1
INOISEI 0 i_p dc 0 trrandom(2 100p 0 {noise_scale*3.3e-12/sqrt(200e-12)} 0)
INOISEQ 0 q_p dc 0 trrandom(2 100p 0 {noise_scale*3.3e-12/sqrt(200e-12)} 0)
