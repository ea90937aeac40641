* LO switches of a double-balanced passive mixer on one quadrature output

.subckt mixer_switches lo_p lo_n rf vss
* four 8 um x 0.13 um gates a side, channels at the mixer's RF common mode
XSP1 rf lo_p rf vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSP2 rf lo_p rf vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSP3 rf lo_p rf vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSP4 rf lo_p rf vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSN1 rf lo_n rf vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSN2 rf lo_n rf vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSN3 rf lo_n rf vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XSN4 rf lo_n rf vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
* wire to the mixer
CWP lo_p vss 10f
CWN lo_n vss 10f
.ends mixer_switches
