* Huskel NMOS adaptive bias: reference, IREF,N source, modified mirror at vgn, enable logic

.subckt bias_n iref en nref vgn gn fast fastb tfast pbias vdd vss

* enable inverter
XIEN enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIEP enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference diode, 2 um x 0.5 um fingers at 4.2 uA/um
* The 2 kohm feed keeps the f0 ripple of the mirror gates off the reference pin.
XMREF iref iref vss vss sg13_lv_nmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XRREF iref nref vss rppd w=1u l=7.5u b=0

* IREF,N = 12/6 of iref, 100 uA. XMNS sits at 0.24 V of Vds at ss_cold against its
* reference's 0.6 V and loses about 14% there, and 11/6 left the pair 0.82 mA.
XMNS pbias nref vss vss sg13_lv_nmos w=24u l=0.5u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
* The core current is 12 x IREF,N, so the mirror's 1 MHz noise pushes the frequency.
* 2.4 kohm source resistors (0.2 V) cut each PMOS's own noise about 3 times, and
* XMPS's gate is filtered at 40 kHz, which removes the noise of everything before it.
XRSD vdd spd vss rppd w=1u l=9.1u b=0
XRSS vdd sps vss rppd w=1u l=9.1u b=0
XMPD pbias pbias spd spd sg13_lv_pmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u
XMPS vgn pfilt sps sps sg13_lv_pmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* filter: 1 Mohm and 4 pF, a 40 kHz pole; the resistor adds about 1.3 pA/rtHz at 1 MHz.
* A MIM, because 12 pF of PMOS gate leaked 14 to 28 nA, a 7 to 14 mV error across the
* resistor, and slewed too slowly from vdd for the fast-settling window.
XRF pbias pfilt vss rppd w=0.5u l=1900u b=0
XCF1 pfilt vdd cap_cmim w=25.5u l=25.5u
XCF2 pfilt vdd cap_cmim w=25.5u l=25.5u
XCF3 pfilt vdd cap_cmim w=25.5u l=25.5u
XCF4 pfilt vdd cap_cmim w=25.5u l=25.5u

* fast-settling window
* A 1/20 copy of IREF,N charges the timer, so the window cannot close before the
* reference flows, and XWE empties it while en is low, so every enable reopens it.
* The first inverter crosses about 150 ns after the bias is up at tt.
XWR vdd wsrc vss rppd w=0.5u l=91u b=0
XWC timer pbias wsrc wsrc sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWT timer vss cap_cmim w=27u l=27u
XWE timer enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* long first stage, because the timer ramps through its threshold for tens of ns
XWIN fast timer vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWIP fast timer vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XWON fastb fast vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XWOP fastb fast vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XFSN pbias fast pfilt vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XFSP pbias fastb pfilt vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.06p ad=0.76p ps=7.06u pd=4.76u

* tuning window
* The varactor gate feeds are bypassed about twice as long as the filter, on a
* second timer from the same kind of copy, because the tank's common mode falls
* from near vdd to vdd/2 over the first 100 ns and the tap string must then
* recharge the gates before the bypass opens.
XTR vdd tsrc vss rppd w=0.5u l=91u b=0
XTC ttimer pbias tsrc tsrc sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTT1 ttimer vss cap_cmim w=19u l=19u
XTT2 ttimer vss cap_cmim w=19u l=19u
XTT3 ttimer vss cap_cmim w=19u l=19u
XTT4 ttimer vss cap_cmim w=19u l=19u
XTE ttimer enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTIN tfast ttimer vss vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTIP tfast ttimer vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* modified mirror
* M4 is two of MN's fingers and senses the swing at gn, so its average current
* pins MN at 12 x IREF,N. M1n only sets the starting bias.
XM1N vgn vgn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 vgn gn vss vss sg13_lv_nmos w=16u l=0.13u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* Cn of 0.5 pF: at 1 pF the envelope rang at 80 MHz at ss_cold and never settled
* The series resistor puts a zero below the 108 MHz limit cycle of ff against wcs
* passives, and the small MIM on vgn takes the f0 ripple.
XRDN vgn dampn vss rppd w=1u l=23u b=0
XCN dampn vss cap_cmim w=18u l=18u
XCSN vgn vss cap_cmim w=8u l=8u

* disabled state
XOFF1 nref enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOFF2 vgn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOFF3 pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOFF4 pfilt en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_n
