* coupling, extracted by Magic
.subckt coupling a b c vdd vss
X0 a b vss rppd l=10u w=0.5u
Cw0 a b 0.4f
Cw1 a c 2f
Cw2 b c 0.3f
Cw3 c b 0.5f
Cw4 a vss 0.2f
Cw5 vdd c 0.1f
Cw6 c a 0.5f
Cw7 b vdd 1f
.ends coupling
