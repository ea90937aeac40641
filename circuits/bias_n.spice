* Huskel NMOS adaptive bias: reference, IREF,N source, modified mirror at vgn, enable logic

.subckt bias_n iref en nref vgn gn vdd vss

* enable inverter
XIEN enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIEP enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference diode, 2 um x 0.5 um fingers at 4.2 uA/um
* The 2 kohm feed keeps the f0 ripple of the mirror gates off the reference pin.
XMREF iref iref vss vss sg13_lv_nmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XRREF iref nref vss rppd w=1u l=7.5u b=0

* IREF,N = 10/6 of iref, 83 uA, so that MN carries 12 x 83 uA = 1.0 mA
XMNS pbias nref vss vss sg13_lv_nmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMPD pbias pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMPS vgn pbias vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* modified mirror
* M4 is two of MN's 4 um fingers and senses the swing at gn, so its average current
* pins MN at 12 x IREF,N. M1n only sets the starting bias.
XM1N vgn vgn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 vgn gn vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* Cn of 0.5 pF: at 1 pF the envelope rang at 80 MHz at ss_cold and never settled
XCN vgn vss cap_cmim w=18u l=18u

* disabled state
XOFF1 nref enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOFF2 vgn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOFF3 pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_n
