* Huskel CML output buffer into the divider's clock inputs

.subckt cml_buffer in_p in_n nref en out_p out_n vdd vss

* input coupling and bias
* AC coupling frees the buffer's headroom from the tank common mode.
XCIP in_p gate_p cap_cmim w=11.5u l=11.5u
XCIN in_n gate_n cap_cmim w=11.5u l=11.5u
XRIP vbias gate_p vss rppd w=0.5u l=19u b=0
XRIN vbias gate_n vss rppd w=0.5u l=19u b=0
* vbias near 0.75 vdd leaves the tail 0.3 V; the divider is off while en is low
XRBT vdd vbias vss rppd w=0.5u l=19u b=0
XRBB vbias biassw vss rppd w=0.5u l=57u b=0
XRBS biassw en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* pair and tail, 0.8 mA mirrored 16:1 from nref
XM1 out_n gate_p tail vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XM2 out_p gate_n tail vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u
XMT tail nref vss vss sg13_lv_nmos w=192u l=0.5u ng=96 as=37.08p ad=36.48p ps=233.1u pd=228.5u

* loads, 600 ohm
XRLP vdd out_p vss rppd w=2u l=4.4u b=0
XRLN vdd out_n vss rppd w=2u l=4.4u b=0
.ends cml_buffer
