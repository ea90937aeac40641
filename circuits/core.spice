* Huskel drawn core: pair, tank and both adaptive bias blocks
.include vco_pair.spice
.include tank.spice
.include bias_n.spice
.include bias_p.spice

.subckt core tank_p tank_n vtune band0 band1 iref en nref vgn vgp vdd vss
Xpair tank_p tank_n gn gp vgn vgp vdd vss vco_pair
Xtank tank_p tank_n vtune band0 band1 vdd vss tank
Xbiasn iref en nref vgn gn vdd vss bias_n
Xbiasp nref en vgp gp tank_p tank_n vdd vss bias_p

.ends core
