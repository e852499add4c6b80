.SUBCKT wevolt_buf_1 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 A_N A VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
MP0 A_N A VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MN1 X A_N VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
MP1 X A_N VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
.ENDS
