* Divider-load fixture: clock inputs of a CML divide-by-two on clk_p and clk_n

.subckt divider_load clk_p clk_n vdd vss
* two 4 um x 0.13 um gates on each clock, sources on a common tail
XLP1 vdd clk_p tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XLP2 vdd clk_p tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XLN1 vdd clk_n tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XLN2 vdd clk_n tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* the divider's own tail
ITAIL tail vss 200u
* wire to the divider
CWP clk_p vss 10f
CWN clk_n vss 10f
.ends divider_load
