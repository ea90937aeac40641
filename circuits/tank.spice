* Huskel tank capacitance: fixed MIM, AC-coupled MOS varactors, two-bit switched MIM bank
* band0 and band1 high switch their pairs in, so code 0 is the highest sub-band.

.subckt tank tank_p tank_n vtune band0 band1 vdd vss

* fixed MIM, split unequally
* tank_n carries MP's larger gate through its coupling cap, so it gets less.
XCFP1 tank_p vss cap_cmim w=17u l=17u
XCFP2 tank_p vss cap_cmim w=17u l=17u
XCFP3 tank_p vss cap_cmim w=17u l=17u
XCFP4 tank_p vss cap_cmim w=17u l=17u
XCFN1 tank_n vss cap_cmim w=15.75u l=15.75u
XCFN2 tank_n vss cap_cmim w=15.75u l=15.75u
XCFN3 tank_n vss cap_cmim w=15.75u l=15.75u
XCFN4 tank_n vss cap_cmim w=15.75u l=15.75u

* varactors
* Gates sit at vdd through rppd and S/D follow vtune, so capacitance falls as vtune rises.
* 240 um x 0.35 um swings 1.0 to 0.27 pF, about 0.45 pF at the node behind 2.4 pF.
XCVP1 tank_p varp cap_cmim w=20u l=20u
XCVP2 tank_p varp cap_cmim w=20u l=20u
XCVP3 tank_p varp cap_cmim w=20u l=20u
XCVP4 tank_p varp cap_cmim w=20u l=20u
XCVN1 tank_n varn cap_cmim w=20u l=20u
XCVN2 tank_n varn cap_cmim w=20u l=20u
XCVN3 tank_n varn cap_cmim w=20u l=20u
XCVN4 tank_n varn cap_cmim w=20u l=20u
XVARP vtune varp vtune vss sg13_lv_nmos w=240u l=0.35u ng=120 as=46.2p ad=45.6p ps=290.2u pd=285.6u
XVARN vtune varn vtune vss sg13_lv_nmos w=240u l=0.35u ng=120 as=46.2p ad=45.6p ps=290.2u pd=285.6u
* 2.5 kohm: 20 kohm put 17 nV/rtHz on each gate at 1 MHz, -115 dBc/Hz of FM alone;
* 2.5 kohm costs about 4% of the tank's Rp through the coupling divider (loaded Q 9.89 to 9.49)
XRVP vdd varp vss rppd w=1u l=9.5u b=0
XRVN vdd varn vss rppd w=1u l=9.5u b=0

* bank bit 0, 0.22 pF a side
XCB0P tank_p sw0p cap_cmim w=12u l=12u
XCB0N tank_n sw0n cap_cmim w=12u l=12u
* 24 um keeps the switched pair's Q near 40
XSW0 sw0p band0 sw0n vss sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
XR0P sw0p band0_b vss rppd w=0.5u l=19u b=0
XR0N sw0n band0_b vss rppd w=0.5u l=19u b=0

* bank bit 1, 0.44 pF a side
XCB1P tank_p sw1p cap_cmim w=17u l=17u
XCB1N tank_n sw1n cap_cmim w=17u l=17u
XSW1 sw1p band1 sw1n vss sg13_lv_nmos w=48u l=0.13u ng=24 as=9.72p ad=9.12p ps=61.72u pd=57.12u
XR1P sw1p band1_b vss rppd w=0.5u l=19u b=0
XR1N sw1n band1_b vss rppd w=0.5u l=19u b=0

* bit inverters
* The off switch's plates are pulled to vdd, so its junctions stay reverse biased at full swing.
XI0N band0_b band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI0P band0_b band0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI1N band1_b band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1P band1_b band1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends tank
