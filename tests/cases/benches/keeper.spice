.subckt wevolt_upshift_1 A Y VDD VDDH VSS
Xn0 a_n A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
Xp0 a_n A VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
Xn6 a_b a_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xp6 a_b a_n VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
Xn1 xb a_n VSS VSS sg13_hv_nmos w=5.5u l=0.45u ng=5
Xn2 x A VSS VSS sg13_hv_nmos w=5.5u l=0.45u ng=5
Xn4 x xb a_n VSS sg13_hv_nmos w=0.3u l=1.5u ng=1
Xn5 xb x a_b VSS sg13_hv_nmos w=0.3u l=1.5u ng=1
Xp1 x xb VDDH VDDH sg13_hv_pmos w=0.8u l=0.40u ng=1
Xp2 xb x VDDH VDDH sg13_hv_pmos w=0.72u l=0.40u ng=1
Xn3 Y x VSS VSS sg13_hv_nmos w=1.1u l=0.45u ng=1
Xp3 Y x VDDH VDDH sg13_hv_pmos w=1.94u l=0.40u ng=2
.ends wevolt_upshift_1
