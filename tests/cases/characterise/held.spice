.subckt wevolt_inv_1 A Y VDD VSS
Xp Y VSS VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
Xn Y VSS VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
.ends wevolt_inv_1
