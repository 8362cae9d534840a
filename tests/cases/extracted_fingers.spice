* two-finger pair, extracted by hand-written test input
.subckt pair VDD VSS A B OUT
X0 VDD VDD VDD VDD sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=1u pre_layout=0
X1 tail A OUT VSS sg13_lv_nmos ad=2p pd=6u as=1p ps=3u w=3u l=2u pre_layout=0
X2 OUT A tail VSS sg13_lv_nmos ad=4p pd=8u as=5p ps=9u w=1u l=2u pre_layout=0
X3 OUT B tail VSS sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=3u l=2u pre_layout=0
X4 tail A OUT VSS sg13_lv_nmos ad=1p pd=3u as=1p ps=3u w=3u l=4u pre_layout=0
X5 VSS VSS cap_cmim l=10u w=10u
X6 A OUT cap_cmim l=10u w=10u
Cw0 A B 1.5e-15
.ends pair
