* cell, extracted by Magic
.subckt cell a b g p vdd vss
X0 a g vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=0.6p pd=3.5u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.13u pre_layout=0
X3 a g vss vdd sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X4 a g vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.26u pre_layout=0
X5 b g vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X6 b g vdd vdd sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X7 a m1 vss rppd l=10u w=0.5u
X8 m1 m2 vss rppd l=20u w=0.5u
X9 b m2 vss rppd l=5u w=0.5u
X10 a n1 vss rhigh l=4u w=0.5u
X11 n1 b vss rhigh l=4u w=1u
X12 a n2 vss rppd l=3u w=0.5u
X13 n2 b vss rppd l=3u w=0.5u
X14 n2 vss cap_cmim l=5u w=5u
X15 a p vss rppd l=2u w=0.5u
X16 p b vss rppd l=2u w=0.5u
Cw0 a vss 1e-15
Cw1 vss a 0.5f
Cw2 m1 vss 3.5e-15
Cw3 m2 vss 7e-16
Cw4 m1 a 3.5e-16
Cw5 b g 2e-16
Rfloat0 body 0 1e15
Cw6 body vss 1e-16
.ends cell
