.subckt wevolt_clamp_1 A ISO Y VDD VDDH VSS
Xn4 iso_n ISO VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=2
Xp4 iso_n ISO VDDH VDDH sg13_hv_pmos w=0.95u l=0.40u ng=1
Xn0 a_n A n_s VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
Xn3 n_s iso_n VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
Xp0 a_n A VDDH VDDH sg13_hv_pmos w=0.95u l=0.40u ng=1
Xp3 a_n iso_n VDDH VDDH sg13_hv_pmos w=0.95u l=0.40u ng=1
Xn1 Y a_n VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
Xn2 Y ISO VSS VSS sg13_hv_nmos w=1.0u l=0.45u ng=1
Xp1 y_s ISO VDDH VDDH sg13_hv_pmos w=1.9u l=0.40u ng=2
Xp2 Y a_n y_s VDDH sg13_hv_pmos w=1.9u l=0.45u ng=2
.ends wevolt_clamp_1
