* cell, extracted by Magic
.subckt cell a g vss
X0 a g vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=0.13u
X1 a g vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.5p ps=3u w=4u l=0.13u
Cw0 a vss 1e-15
