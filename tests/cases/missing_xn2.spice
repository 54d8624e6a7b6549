* AOI21 Type A with the device line of XN2 left out
* ==========================================================================
* missing_xn2.spice       AOI21 missing one pull-down
* ==========================================================================
.subckt tumol_aoi21a_1 A1 A2 B1 CLK Y VDD VSS
XP0 n2 A1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP1 n2 A2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XP2 Y B1 n2 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XPC Y CLK VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XN0 Y A1 n1 VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 n1 A2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends
