* Huskel PMOS adaptive bias with the tank common-mode loop

.subckt bias_p nref en enb vgp gp tank_p tank_n vdd vss

* IREF,P fixed sink, 58 uA from the 50 uA reference; the common-mode loop adds the rest
XMNP vgp nref vss vss sg13_lv_nmos w=14u l=0.5u ng=7 as=2.96p ad=2.96p ps=18.96u pd=18.96u

* modified mirror
* M3 is four of MP's 4 um fingers, so MP settles at 12 x IREF,P
XM1P vgp vgp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3 vgp gp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
XCP vgp vdd cap_cmim w=18u l=18u

* tank common-mode sense, 20 kohm a side
XRSP tank_p cm vss rppd w=0.5u l=38u b=0
XRSN tank_n cm vss rppd w=0.5u l=38u b=0
XCCM cm vss cap_cmim w=12u l=12u

* vdd/2 reference, 40 kohm halves
XRRT vdd cmref vss rppd w=0.5u l=76u b=0
XRRB cmref vss vss rppd w=0.5u l=76u b=0

* common-mode OTA, 25 uA tail, integrating on CINT
* A high tank common mode pulls steer down, so XSTEER sinks less from vgp, vgp rises
* and MP is starved until the midpoint is back at vdd/2. The integrator removes the
* steady error that a plain 5T output into vgp left (28 mV at tt).
XOTT tail nref vss vss sg13_lv_nmos w=6u l=0.5u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XOTA steer cm tail vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XOTB diode cmref tail vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XOLA steer diode vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XOLB diode diode vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XCINT steer vss cap_cmim w=26u l=26u
* steering sink, up to about 50 uA beside the fixed 58 uA
XSTEER vgp steer vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* disabled state
XOFF vgp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOFFS steer enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_p
