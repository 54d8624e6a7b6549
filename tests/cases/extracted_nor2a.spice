* tumol_nor2a_1, extracted by Magic
.subckt tumol_nor2a_1 A B CLK Y VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Y B VSS VSS sg13_lv_nmos ad=0.1406p pd=1.12u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X2 n1 A VDD VDD sg13_lv_pmos ad=28.5f pd=0.53u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X3 Y B n1 VDD sg13_lv_pmos ad=55.5f pd=0.74u as=28.5f ps=0.53u w=0.15u l=0.13u pre_layout=0
X4 Y CLK VDD VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
Cw0 A VSS 1.0e-16
Cw1 Y VSS 2.0e-16
Cw2 Y n1 5.0e-17
Cw3 n1 VDD 3.0e-18
.ends tumol_nor2a_1
