* Huskel CML latch for the quadrature stage: tracks d while clk_p is high

.subckt cml_latch d_p d_n clk_p clk_n q_p q_n nbias vdd vss

* tail, 200 uA mirrored 4:1 from the 50 uA reference diode
* The tail stays although the buffer's outputs sit near vdd - 0.24 V: with its
* sources at vss the off clock device would keep 0.4 V of overdrive at ff_cold.
XMT tail nbias vss vss sg13_lv_nmos w=48u l=0.5u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u

* clock pair, the two 4 um gates a side that the buffer was sized against
XCT track clk_p tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XCH hold clk_n tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* tracking pair
XT1 q_n d_p track vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XT2 q_p d_n track vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* holding pair
* 4 um gates held no state at 200 uA with 1.18 kohm loads (both outputs at
* 1.079 V); 12 um holds 1.20 and 0.88 V.
XH1 q_n q_p hold vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
XH2 q_p q_n hold vss sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u

* loads, 1.5 kohm
* The mixer's switches and the next latch put about 100 fF on each output,
* so the load stays low for the 200 ps half cycle at 2.48 GHz.
XRP vdd q_p vss rppd w=1u l=5.6u b=0
XRN vdd q_n vss rppd w=1u l=5.6u b=0
.ends cml_latch
