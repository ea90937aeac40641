* Huskel CML-to-CMOS converter for the f0/4 clock

.subckt cml_to_cmos in_p in_n out nbias en enb vdd vss

* two amplifiers, one for each polarity
Xtrue in_p in_n swing_p nbias vdd vss cml_to_cmos_amplifier
Xcomp in_n in_p swing_n nbias vdd vss cml_to_cmos_amplifier

* set apart while disabled
* Both low would leave both restorer outputs high and the output stages
* fighting through the aligner, 140 uA at tt.
XOFP swing_p enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOFN swing_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* off copies, so that each side carries the same drains
XDMP swing_p vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDMN swing_n vss vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cross-coupled level restorer
* The amplifiers swing only 0.3 to 0.8 V at 0.69 GHz, which would leave an
* inverter half on. Each NMOS needs only to pass its threshold, and the weak
* PMOS pair pulls the other side to vdd; at 1u/0.5u the PMOS held mid_n at
* 0.47 V at ss_cold and the output stopped.
XDN mid_n swing_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDP mid_n mid_p vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XEN mid_p swing_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XEP mid_p mid_n vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverters, the second for balance
XO1N out mid_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XO1P out mid_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XO2N outb mid_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XO2P outb mid_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* edge aligner
* The restorer falls fast and rises slowly, which alone gives 57% duty. This
* pair, as strong as the output inverters, makes each output edge follow the
* fast fall of one side. Both are small, because their contention at every
* edge cost 85 uA at twice this size.
XY1N out outb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XY1P out outb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XY2N outb out vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XY2P outb out vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cml_to_cmos
