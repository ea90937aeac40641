* feed, extracted by Magic
.subckt feed tap gate vt vss
X0 tap n1 vss rhigh l=10u w=0.5u
X1 n2 n1 vss rhigh l=10u w=0.5u
X2 n2 n3 vss rhigh l=10u w=0.5u
X3 n4 n3 vss rhigh l=10u w=0.5u
X4 n4 n5 vss rhigh l=10u w=0.5u
X5 n6 n5 vss rhigh l=10u w=0.5u
X6 n6 n7 vss rhigh l=10u w=0.5u
X7 n8 n7 vss rhigh l=10u w=0.5u
X8 n8 gate vss rhigh l=10u w=0.5u
X9 vt gate vt vt sg13_lv_pmos ad=0.4p pd=2.4u as=0.4p ps=2.4u w=2u l=0.35u pre_layout=0
X10 vt gate vt vt sg13_lv_pmos ad=0.4p pd=2.4u as=0.22p ps=0.44u w=2u l=0.35u pre_layout=0
X11 vt gate vt vt sg13_lv_pmos ad=0.22p pd=0.44u as=0.4p ps=2.4u w=2u l=0.35u pre_layout=0
Cw0 n4 vss 8e-16
Cw1 gate vss 1e-16
.ends feed
