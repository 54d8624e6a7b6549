* ==========================================================================
* tumol_nand4b_1.spice    NAND4, precharge low on CLK high
* ==========================================================================
.subckt tumol_nand4b_1 A B C D CLK Y VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 Y C VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP3 Y D VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN0 Y A n1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN1 n1 B n2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN2 n2 C n3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XN3 n3 D VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XNC Y CLK VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends
