.SUBCKT wevolt_tiehi L_HI VDD VSS
*.PININFO L_HI:O VDD:B VSS:B
MN0 L_HI_N L_HI_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP0 L_HI L_HI_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
.ENDS
