* inverter_pair, extracted by Magic
.subckt inverter_pair a y vdd vss
X0 vdd a mid vdd sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
X1 vss a mid vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u pre_layout=0
X2 vdd mid y vdd sg13_lv_pmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.5u l=0.13u pre_layout=0
X3 vss mid y vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.3u l=0.13u pre_layout=0
Cw0 a mid 2.5e-17
Cw1 mid vss 1.25e-15
C2 y vss 3f
.ends inverter_pair
