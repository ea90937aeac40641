* Huskel tank inductor, lumped
* 3 nH with the series loss that gives Q = 12 at 2.44 GHz (omega L = 46.0 ohm)

.subckt inductor a b
L1 a mid 3n
R1 mid b 3.833
.ends inductor
