* Huskel PMOS adaptive bias with the tank common-mode loop

.subckt bias_p nref en vgp gp tank_p tank_n vdd vss

* IREF,P sink, 83 uA; the common-mode loop sources back about 25 uA of it
XMNP vgp nref vss vss sg13_lv_nmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u

* modified mirror
* M3 is four of MP's fingers, so MP settles at 12 x IREF,P
XM1P vgp vgp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3 vgp gp vdd vdd sg13_lv_pmos w=32u l=0.13u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
XRDP vgp dampp vss rppd w=1u l=23u b=0
XCP dampp vdd cap_cmim w=18u l=18u
XCSP vgp vdd cap_cmim w=8u l=8u

* tank common-mode sense, 20 kohm a side
XRSP tank_p cm vss rppd w=0.5u l=38u b=0
XRSN tank_n cm vss rppd w=0.5u l=38u b=0
XCCM cm vss cap_cmim w=12u l=12u

* vdd/2 reference, 40 kohm halves, off while en is low
* The switch's 60 ohm or so raises cmref by under 0.5 mV.
XRRT vdd cmref vss rppd w=0.5u l=76u b=0
XRRB cmref refsw vss rppd w=0.5u l=76u b=0
XRSW refsw en vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* common-mode OTA, 25 uA tail, integrating on CINT
* A high tank common mode pulls steer down, so XSTEER sources more into vgp, vgp rises
* and MP is starved until the midpoint is back at vdd/2. Steer idles near the mirror
* diode's voltage, which keeps the OTA's systematic offset under 1 mV. The 6 kohm
* source resistors cut the OTA's gm to about 0.1 mS, which puts the estimated crossover
* near 7 MHz, well below the tank common-mode pole.
XOTT tail nref vss vss sg13_lv_nmos w=6u l=0.5u ng=3 as=1.44p ad=1.44p ps=9.44u pd=9.44u
XRDA tail_a tail vss rppd w=0.5u l=11u b=0
XRDB tail_b tail vss rppd w=0.5u l=11u b=0
XOTA steer cm tail_a vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XOTB diode cmref tail_b vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XOLA steer diode vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XOLB diode diode vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XCINT1 steer vdd cap_cmim w=22.5u l=22.5u
XCINT2 steer vdd cap_cmim w=22.5u l=22.5u
XCINT3 steer vdd cap_cmim w=22.5u l=22.5u
XCINT4 steer vdd cap_cmim w=22.5u l=22.5u
* steering source, twice the OTA load, 0 to about 60 uA
XSTEER vgp steer vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u

* disabled state
XOFF vgp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOFFS steer en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias_p
