* Huskel divider harness: buffer and divide-by-two stage driven as the tank drives them

.include ../circuits/divider.spice
.include mixer_switches.spice

* supplies
* The stage has its own supply, so its current is read alone; the buffer and
* the standard cell share VDD as in the macro.
* ramp_from = 0 powers both up from 0 V over t_ramp.
VDD vdd 0 dc {vdd} pwl(0 {ramp_from*vdd} {t_ramp} {vdd})
VDDD vdd_div 0 dc {vdd} pwl(0 {ramp_from*vdd} {t_ramp} {vdd})

* reference as the macro's bias gives nref: 50 uA into the 2 um x 0.5 um diode and its 2 kohm feed
IREF vdd iref 50u
XMREF iref iref 0 0 sg13_lv_nmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
RREF iref nref 2k
* nref held at 0 V while en is low, as in the macro's bias
XREN ref_enb en 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XREP ref_enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XROFF nref ref_enb 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* enable, dc high for the operating point; t_enable counts from the end of the ramp
VEN en_src 0 dc {vdd} pwl(0 {en_start*ramp_from*vdd} {t_ramp} {en_start*vdd} {t_ramp+t_enable} {en_start*vdd} {t_ramp+t_enable+100p} {vdd})
REN en_src en 50

* tank
* The tank's differential amplitude follows vdd through the corners (0.52 V at
* 1.08 V, 0.68 V at 1.2 V, 0.84 V at 1.32 V, startup bench, CI run of commit
* 2854a44, extracted core), and each side sees half of its 436 ohm loaded Rp.
.param amp_diff={0.68 + 1.3*(vdd - 1.2)}
VTP tank_src_p 0 dc {vdd/2} sin({vdd/2} {amp_scale*amp_diff/2} {fin} {t_clock})
VTN tank_src_n 0 dc {vdd/2} sin({vdd/2} {-amp_scale*amp_diff/2} {fin} {t_clock})
RTP tank_src_p tank_p 218
RTN tank_src_n tank_n 218

XBUF tank_p tank_n nref en clk_p clk_n vdd 0 cml_buffer
XDIV clk_p clk_n nref en i_p i_n q_p q_n div4 vdd_div 0 divider

* loads
* The mixer's channels sit at 0.65 V, where the LO's low level turns its
* switches off.
VRF rf 0 0.65
XMIXI i_p i_n rf 0 mixer_switches
XMIXQ q_p q_n rf 0 mixer_switches
* the f0/4 clock into the first flip-flop of a counter, toggling
XCOUNT count count_n div4 count_n vdd vdd 0 sg13g2_dfrbp_1

* load thermal noise
* Seeded currents at sqrt(4kT/R) on I, Q and the f0/4 latch, because a
* balanced latch in a noiseless simulation would never leave its balance.
INOISEI 0 i_p dc 0 trrandom(2 100p 0 {noise_scale*3.3e-12/sqrt(200e-12)} 0)
INOISEQ 0 q_p dc 0 trrandom(2 100p 0 {noise_scale*3.3e-12/sqrt(200e-12)} 0)
INOISEF 0 xdiv.f_p dc 0 trrandom(2 100p 0 {noise_scale*0.8e-12/sqrt(200e-12)} 0)

* initial latch states
* Currents of either sign on I, Q and the f0/4 latch, 20 uA for 0.6 ns, start
* each latch from the state that kick_* selects. Where the loop then runs on
* its own before the clock (ss_cold), the first clock edge finds it wherever
* that run has left it.
IKICKI 0 i_p pwl(0 0 0.2n {kick_i*20u} 0.8n {kick_i*20u} 1n 0)
IKICKQ 0 q_p pwl(0 0 0.2n {kick_q*20u} 0.8n {kick_q*20u} 1n 0)
IKICKF 0 xdiv.f_p pwl(0 0 0.2n {kick_f*20u} 0.8n {kick_f*20u} 1n 0)
