* Huskel cross-coupled pair: one NMOS and one PMOS sharing the core current

.subckt vco_pair tank_p tank_n gn gp vgn vgp vdd vss

* core devices, 8 um fingers
* Twice the revision 2 width, so that 1 mA flows with the steady gate bias 20 to
* 65 mV under threshold (class C). At 10 um the bias loops rang at tt and ff_cold.
XMN tank_n gn vss vss sg13_lv_nmos w=192u l=0.13u ng=24 as=38.88p ad=36.48p ps=217.7u pd=201.1u
* MP twice MN for the same peak overdrive
XMP tank_p gp vdd vdd sg13_lv_pmos w=384u l=0.13u ng=48 as=75.36p ad=72.96p ps=418.8u pd=402.2u

* gate coupling, k of 0.60 to 0.65 over the corners
* The adaptive action grows with the gate swing, but k near 0.66 rang at tt,
* ss_cold and ff_cold on the extracted core, and near 0.69 on the schematic.
XCCN tank_p gn cap_cmim w=20.4u l=20.4u
XCCP1 tank_n gp cap_cmim w=18.7u l=18.7u
XCCP2 tank_n gp cap_cmim w=18.7u l=18.7u

* gate bias feeds, 610 and 700 ohm
* The feed's pole sits inside the amplitude loop, near 0.6 ns at gn and 1.1 ns at
* gp. At 1 and 1.16 kohm the envelope rang at about 165 MHz on the extracted core.
XRBN vgn gn vss rppd w=1u l=2.1u b=0
XRBP vgp gp vss rppd w=1u l=2.45u b=0

* triode sensing
* Each unit conducts when its pair device's gate-drain voltage nears a threshold
* at the conduction peak, and its mean current pulls the bias back, so the core
* current falls where the window is narrow. At 0.13 um the units woke up only
* after MN was in triode. The kit's threshold falls with channel length (about
* 120 mV lower at 0.35 um than at 0.13 um), which moves the onset ahead of it.
XMNT vgn gn tank_n vss sg13_lv_nmos w=32u l=0.35u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
XMPT vgp gp tank_p vdd sg13_lv_pmos w=16u l=0.25u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
.ends vco_pair
