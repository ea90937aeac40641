* Huskel drawn core: pair, tank and both adaptive bias blocks
.include vco_pair.spice
.include tank.spice
.include bias_n.spice
.include bias_p.spice

.subckt core tank_p tank_n vtune band0 band1 iref en nref vgn vgp vdd vss
Xpair tank_p tank_n gn gp vgn vgp vdd vss vco_pair
Xtank tank_p tank_n vtune band0 band1 pbias tfast vdd vss tank
Xbiasn iref en nref vgn gn fast fastb tfast pbias vdd vss bias_n
Xbiasp nref en vgp gp tank_p tank_n vdd vss bias_p

* estimated wire loads
* Plain capacitors, because the PDK's cparasitic needs a parameter that no corner file sets.
* Estimates for the schematic only, removed once the core is drawn and extracted.
CWTP tank_p vss 20f
CWTN tank_n vss 20f
CWGN gn vss 5f
CWGP gp vss 5f
CWVN vgn vss 5f
CWVP vgp vss 5f
CWNR nref vss 10f
CWVT vtune vss 10f
.ends core
