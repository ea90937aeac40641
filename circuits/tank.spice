* Huskel tank capacitance: fixed MIM, AC-coupled MOS varactors, two-bit switched MIM bank
* band0 and band1 high switch their pairs in, so code 0 is the highest sub-band.

.subckt tank tank_p tank_n vtune band0 band1 pbias tfast vdd vss

* fixed MIM, split for equal swings
* Sized for the extracted core, whose wiring adds about 0.17 pF a node, 37 fF
* more on tank_p than on tank_n.
XCFP1 tank_p vss cap_cmim w=14.3u l=14.3u
XCFP2 tank_p vss cap_cmim w=14.3u l=14.3u
XCFP3 tank_p vss cap_cmim w=14.3u l=14.3u
XCFP4 tank_p vss cap_cmim w=14.3u l=14.3u
XCFN1 tank_n vss cap_cmim w=13.5u l=13.5u
XCFN2 tank_n vss cap_cmim w=13.5u l=13.5u
XCFN3 tank_n vss cap_cmim w=13.5u l=13.5u
XCFN4 tank_n vss cap_cmim w=13.5u l=13.5u

* varactors
* Three PMOS units a side, gates AC coupled from the tank and biased from a
* resistor string at staggered taps, so their C-V steps sit at different vtune
* and the tuning gain is spread over the whole range. Source, drain and well sit
* on vtune, so capacitance rises with vtune and the frequency falls.
* 70 um x 0.35 um behind 21.5 um squares swing about 0.12 pF each at the node.
XCV0P tank_p var0p cap_cmim w=21.5u l=21.5u
XCV1P tank_p var1p cap_cmim w=21.5u l=21.5u
XCV2P tank_p var2p cap_cmim w=21.5u l=21.5u
XCV0N tank_n var0n cap_cmim w=21.5u l=21.5u
XCV1N tank_n var1n cap_cmim w=21.5u l=21.5u
XCV2N tank_n var2n cap_cmim w=21.5u l=21.5u
XVAR0P vtune var0p vtune vtune sg13_lv_pmos w=70u l=0.35u ng=35 as=13.6p ad=13.3p ps=89.2u pd=87.7u
XVAR1P vtune var1p vtune vtune sg13_lv_pmos w=70u l=0.35u ng=35 as=13.6p ad=13.3p ps=89.2u pd=87.7u
XVAR2P vtune var2p vtune vtune sg13_lv_pmos w=70u l=0.35u ng=35 as=13.6p ad=13.3p ps=89.2u pd=87.7u
XVAR0N vtune var0n vtune vtune sg13_lv_pmos w=70u l=0.35u ng=35 as=13.6p ad=13.3p ps=89.2u pd=87.7u
XVAR1N vtune var1n vtune vtune sg13_lv_pmos w=70u l=0.35u ng=35 as=13.6p ad=13.3p ps=89.2u pd=87.7u
XVAR2N vtune var2n vtune vtune sg13_lv_pmos w=70u l=0.35u ng=35 as=13.6p ad=13.3p ps=89.2u pd=87.7u

* gate feeds, 5 Mohm of rhigh
* The rhigh's own body puts about 80 fF on the gate, which the tuning range
* and the band centre count on, so the feed stays on the gate and the hold
* hangs beside it.
XRV0P tap0 var0p vss rhigh w=0.5u l=1700u b=0
XRV1P tap1 var1p vss rhigh w=0.5u l=1700u b=0
XRV2P tap2 var2p vss rhigh w=0.5u l=1700u b=0
XRV0N tap0 var0n vss rhigh w=0.5u l=1700u b=0
XRV1N tap1 var1n vss rhigh w=0.5u l=1700u b=0
XRV2N tap2 var2n vss rhigh w=0.5u l=1700u b=0

* gate holds
* 7.5 kohm onto 5.4 pF, so the gates do not follow the tank's common mode at
* offsets near 1 MHz. On the feeds alone they did, and the bias currents then
* moved the frequency by 215 to 230 MHz/mA at 1 MHz at the slow corners, against
* about 16 MHz/mA with the hold at ss_hot. The 7.5 kohm now sets the gate's
* noise at 1 MHz (11 nV/rtHz at ss_hot) and lowers the swing by about 3%;
* 5 kohm was quieter but cost twice the swing, and 10 kohm was noisier.
XRH0P var0p hold0p vss rppd w=0.5u l=14.3u b=0
XRH1P var1p hold1p vss rppd w=0.5u l=14.3u b=0
XRH2P var2p hold2p vss rppd w=0.5u l=14.3u b=0
XRH0N var0n hold0n vss rppd w=0.5u l=14.3u b=0
XRH1N var1n hold1n vss rppd w=0.5u l=14.3u b=0
XRH2N var2n hold2n vss rppd w=0.5u l=14.3u b=0
XCH0P1 hold0p vss cap_cmim w=30u l=30u
XCH0P2 hold0p vss cap_cmim w=30u l=30u
XCH0P3 hold0p vss cap_cmim w=30u l=30u
XCH0P4 hold0p vss cap_cmim w=30u l=30u
XCH1P1 hold1p vss cap_cmim w=30u l=30u
XCH1P2 hold1p vss cap_cmim w=30u l=30u
XCH1P3 hold1p vss cap_cmim w=30u l=30u
XCH1P4 hold1p vss cap_cmim w=30u l=30u
XCH2P1 hold2p vss cap_cmim w=30u l=30u
XCH2P2 hold2p vss cap_cmim w=30u l=30u
XCH2P3 hold2p vss cap_cmim w=30u l=30u
XCH2P4 hold2p vss cap_cmim w=30u l=30u
XCH0N1 hold0n vss cap_cmim w=30u l=30u
XCH0N2 hold0n vss cap_cmim w=30u l=30u
XCH0N3 hold0n vss cap_cmim w=30u l=30u
XCH0N4 hold0n vss cap_cmim w=30u l=30u
XCH1N1 hold1n vss cap_cmim w=30u l=30u
XCH1N2 hold1n vss cap_cmim w=30u l=30u
XCH1N3 hold1n vss cap_cmim w=30u l=30u
XCH1N4 hold1n vss cap_cmim w=30u l=30u
XCH2N1 hold2n vss cap_cmim w=30u l=30u
XCH2N2 hold2n vss cap_cmim w=30u l=30u
XCH2N3 hold2n vss cap_cmim w=30u l=30u
XCH2N4 hold2n vss cap_cmim w=30u l=30u

* feed bypass during the start-up window
* The holds would otherwise take some 30 us to follow the tank's common-mode
* step at enable. The switches sit on the holds, which carry almost none of
* the gate swing, so they rectify none of it, and each gate follows its hold
* within 10 ns.
XSV0P tap0 tfast hold0p vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSV1P tap1 tfast hold1p vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSV2P tap2 tfast hold2p vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSV0N tap0 tfast hold0n vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSV1N tap1 tfast hold1n vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSV2N tap2 tfast hold2n vss sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* tap string
* Three times IREF,N from the mirror gate into rppd gives taps that follow
* the reference, not vdd: 0.06, 0.29 and 0.51 V at 276 uA. The current is
* large, so that the taps charge the six holds inside the start-up window:
* at 46 uA the string's time constant with the holds was about 200 ns, and
* the holds were left up to 150 mV short when the window closed, which the
* feeds then took some 100 us to make up.
XRLS vdd lsrc vss rppd w=6u l=18.2u b=0
XMLS tap2 pbias lsrc lsrc sg13_lv_pmos w=60u l=0.5u ng=30 as=12.2p ad=11.9p ps=76.2u pd=71.9u
XRT2 tap2 tap1 vss rppd w=6u l=17.2u b=0
XRT1 tap1 tap0 vss rppd w=6u l=17.2u b=0
XRT0 tap0 vss vss rppd w=6u l=4.6u b=0
XCT2 tap2 vss cap_cmim w=18u l=18u
XCT1 tap1 vss cap_cmim w=18u l=18u
XCT0 tap0 vss cap_cmim w=18u l=18u

* bank bit 0, 0.22 pF a side
XCB0P tank_p sw0p cap_cmim w=12u l=12u
XCB0N tank_n sw0n cap_cmim w=12u l=12u
* 48 um, so that the bank's loss leaves the lowest band enough start-up gain at ss_hot
XSW0 sw0p band0 sw0n vss sg13_lv_nmos w=48u l=0.13u ng=12 as=9.72p ad=9.12p ps=56.86u pd=52.56u
XR0P sw0p band0_b vss rppd w=0.5u l=19u b=0
XR0N sw0n band0_b vss rppd w=0.5u l=19u b=0

* bank bit 1, 0.44 pF a side
XCB1P tank_p sw1p cap_cmim w=17u l=17u
XCB1N tank_n sw1n cap_cmim w=17u l=17u
XSW1 sw1p band1 sw1n vss sg13_lv_nmos w=96u l=0.13u ng=24 as=19.44p ad=18.24p ps=113.7u pd=105.1u
XR1P sw1p band1_b vss rppd w=0.5u l=19u b=0
XR1N sw1n band1_b vss rppd w=0.5u l=19u b=0

* bit inverters
* The off switch's plates are pulled to vdd, so its junctions stay reverse biased at full swing.
XI0N band0_b band0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI0P band0_b band0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI1N band1_b band1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1P band1_b band1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends tank
