* ==========================================================================
* tumol_nor4a_1.spice    NOR4, precharge high on CLK low
* ==========================================================================
.subckt tumol_nor4a_1 A B C D CLK Y VDD VSS
XP0 n1 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP1 n2 B n1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP2 n3 C n2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP3 Y D n3 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPC Y CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 Y B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 Y C VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3 Y D VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends
