.SUBCKT wevolt_clamp_1 A ISO Y VDD VDDH VSS
*.PININFO A:I ISO:I Y:O VDD:B VDDH:B VSS:B
MN4 ISO_N ISO VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=2
MP4 ISO_N ISO VDDH VDDH sg13_hv_pmos w=0.95u l=0.40u ng=1
MN0 A_N A N_S VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
MN3 N_S ISO_N VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
MP0 A_N A VDDH VDDH sg13_hv_pmos w=0.95u l=0.40u ng=1
MP3 A_N ISO_N VDDH VDDH sg13_hv_pmos w=0.95u l=0.40u ng=1
MN1 Y A_N VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
MN2 Y ISO VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
MP1 Y_S ISO VDDH VDDH sg13_hv_pmos w=1.9u l=0.40u ng=2
MP2 Y A_N Y_S VDDH sg13_hv_pmos w=1.9u l=0.45u ng=2
.ENDS
