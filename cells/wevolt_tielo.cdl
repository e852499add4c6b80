.SUBCKT wevolt_tielo L_LO VDD VSS
*.PININFO L_LO:O VDD:B VSS:B
MN0 L_LO L_LO_N VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
MP0 L_LO_N L_LO_N VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ENDS
