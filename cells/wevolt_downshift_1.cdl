.SUBCKT wevolt_downshift_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 A_N A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
MP0 A_N A VDD VDD sg13_hv_pmos w=3.8u l=0.40u ng=4
MN1 Y A_N VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
MP1 Y A_N VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
.ENDS
