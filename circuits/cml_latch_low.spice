* Huskel low-current CML latch for the f0/4 divide-by-two

.subckt cml_latch_low d_p d_n clk_p clk_n q_p q_n nbias vdd vss

* tail, 10 uA mirrored 1:5 from the 50 uA reference diode
XMT tail nbias vss vss sg13_lv_nmos w=2.4u l=0.5u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u

* clock pair
* 1 um gates keep this stage's load on I small beside the mixer's.
XCT track clk_p tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCH hold clk_n tail vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tracking pair
XT1 q_n d_p track vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2 q_p d_n track vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* holding pair
XH1 q_n q_p hold vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XH2 q_p q_n hold vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* loads, 27 kohm for 0.27 V at 10 uA
XRP vdd q_p vss rppd w=0.5u l=52.9u b=0
XRN vdd q_n vss rppd w=0.5u l=52.9u b=0
.ends cml_latch_low
