.subckt wevolt_downshift_1 A Y VDD VSS
Xn0 a_n A VSS VSS sg13_hv_nmos w=0.8u l=0.45u ng=1
Xp00 a_n A VDD VDD sg13_hv_pmos w=0.95u l=0.40u ng=1
Xp01 a_n A VDD VDD sg13_hv_pmos w=0.95u l=0.40u ng=1
Xp02 a_n A VDD VDD sg13_hv_pmos w=0.95u l=0.40u ng=1
Xp03 a_n A VDD VDD sg13_hv_pmos w=0.95u l=0.40u ng=1
Xn1 Y a_n VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
Xp1 Y a_n VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
.ends wevolt_downshift_1
