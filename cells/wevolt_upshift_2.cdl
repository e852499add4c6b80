.SUBCKT wevolt_upshift_2 A Y VDD VDDH VSS
*.PININFO A:I Y:O VDD:B VDDH:B VSS:B
MN0 A_N A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
MP0 A_N A VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
MN6 A_B A_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
MP6 A_B A_N VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
MN1 XB A_N VSS VSS sg13_hv_nmos w=7.7u l=0.45u ng=7
MN2 X A VSS VSS sg13_hv_nmos w=7.7u l=0.45u ng=7
MN4 X XB A_N VSS sg13_hv_nmos w=0.42u l=1.5u ng=1
MN5 XB X A_B VSS sg13_hv_nmos w=0.42u l=1.5u ng=1
MP1 X XB VDDH VDDH sg13_hv_pmos w=1.12u l=0.40u ng=2
MP2 XB X VDDH VDDH sg13_hv_pmos w=1.0u l=0.40u ng=2
MN3 Y X VSS VSS sg13_hv_nmos w=2.2u l=0.45u ng=2
MP3 Y X VDDH VDDH sg13_hv_pmos w=3.88u l=0.40u ng=4
.ENDS
