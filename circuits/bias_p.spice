* Huskel PMOS adaptive bias with the tank common-mode loop

.subckt bias_p nref en vgp gp tank_p tank_n vdd vss

* IREF,P sink, 58 uA from the 50 uA reference
XMNP vgp nref vss vss sg13_lv_nmos w=14u l=0.5u ng=7 as=3.08p ad=3.08p ps=18.36u pd=18.36u

* modified mirror
* M3 is four of MP's 4 um fingers, so MP settles at 12 x IREF,P
XM1P vgp vgp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3 vgp gp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XCP vgp vdd cap_cmim w=26u l=26u

* tank common-mode sense, 20 kohm a side
XRSP tank_p cm vss rppd w=0.5u l=38u b=0
XRSN tank_n cm vss rppd w=0.5u l=38u b=0
XCCM cm vss cap_cmim w=12u l=12u

* vdd/2 reference, 40 kohm halves
XRRT vdd cmref vss rppd w=0.5u l=76u b=0
XRRB cmref vss vss rppd w=0.5u l=76u b=0

* common-mode OTA, 25 uA tail
* A high tank common mode makes the output source current into vgp, which raises vgp
* and starves MP until the midpoint comes back to vdd/2.
XOTT tail nref vss vss sg13_lv_nmos w=6u l=0.5u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XOTA diode cm tail vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XOTB vgp cmref tail vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XOLA diode diode vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XOLB vgp diode vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* disabled state
XOFF vgp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_p
