* Huskel drawn core: pair, tank and both adaptive bias blocks
.include vco_pair.spice
.include tank.spice
.include bias_n.spice
.include bias_p.spice

.subckt core tank_p tank_n vtune band0 band1 iref en nref vgn vgp vdd vss
Xpair tank_p tank_n gn gp vgn_inner vgp_inner vdd vss vco_pair
Xtank tank_p tank_n vtune band0 band1 pbias tfast vdd vss tank
Xbiasn iref en nref vgn_inner gn fast fastb tfast pbias vdd vss bias_n
Xbiasp nref en vgp_inner gp tank_p tank_n vdd vss bias_p

* observation pins
* 20 kohm keeps a probe on the pins out of the bias loops.
XROVN vgn_inner vgn vss rppd w=0.5u l=38u b=0
XROVP vgp_inner vgp vss rppd w=0.5u l=38u b=0

.ends core
