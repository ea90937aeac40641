* noground, extracted by Magic
.subckt noground a b vdd gnd
X0 a b gnd rppd l=10u w=0.5u
Cw0 a b 0.4f
.ends noground
