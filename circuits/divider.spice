* Huskel divide-by-two quadrature stage, with the f0/4 clock for the band-select logic

.subckt divider clk_p clk_n nref en i_p i_n q_p q_n div4 vdd vss

* enable
XIEN enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIEP enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* The pass device and the tails' gates form a low-pass between nref and
* the tails, against the latches' kick-back at f0/2.
XBP nbias en nref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBD nbias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* quadrature pair: master gives I, slave gives Q
Xmaster q_n q_p clk_p clk_n i_p i_n nbias vdd vss cml_latch
Xslave i_p i_n clk_n clk_p q_p q_n nbias vdd vss cml_latch

* f0/4 divide-by-two, clocked from I
Xfirst s_n s_p i_p i_n f_p f_n nbias vdd vss cml_latch_low
Xsecond f_p f_n i_n i_p s_p s_n nbias vdd vss cml_latch_low

* dummy on Q
* A copy of the f0/4 divide-by-two clocked from Q, its outputs unused, so that
* Q carries the same clock input and wiring as I.
Xdummy1 t_n t_p q_p q_n u_p u_n nbias vdd vss cml_latch_low
Xdummy2 u_p u_n q_n q_p t_p t_n nbias vdd vss cml_latch_low

* rail-to-rail f0/4
Xcmos f_p f_n div4 nbias en enb vdd vss cml_to_cmos
.ends divider
