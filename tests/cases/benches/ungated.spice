.subckt wevolt_clamp_1 A ISO Y VDD VDDH VSS
Xn0 a_n A VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
Xp0 a_n A VDDH VDDH sg13_hv_pmos w=0.95u l=0.40u ng=1
Xn1 Y a_n VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
Xn2 Y ISO VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
Xp1 y_s ISO VDDH VDDH sg13_hv_pmos w=0.95u l=0.40u ng=1
Xp2 Y a_n y_s VDDH sg13_hv_pmos w=0.95u l=0.45u ng=1
.ends wevolt_clamp_1
