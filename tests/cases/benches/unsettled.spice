* loads 1.2 times of the second drive, written by netlist() of benches/variants.py with the wiring of build/extracted/wevolt_upshift_1.spice scaled by 1.2
.subckt wevolt_upshift_2 A Y VDD VDDH VSS
Xn0 a_n A VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
Xp0 a_n A VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=2
Xn6 a_b a_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
Xp6 a_b a_n VDD VDD sg13_lv_pmos w=1.0u l=0.13u ng=1
Xn1 xb a_n VSS VSS sg13_hv_nmos w=5.5u l=0.45u ng=5
Xn2 x A VSS VSS sg13_hv_nmos w=5.5u l=0.45u ng=5
Xp1 x xb VDDH VDDH sg13_hv_pmos w=0.97u l=0.40u ng=1
Xp2 xb x VDDH VDDH sg13_hv_pmos w=0.87u l=0.40u ng=1
Xn3 Y x VSS VSS sg13_hv_nmos w=2.2u l=0.45u ng=2
Xp3 Y x VDDH VDDH sg13_hv_pmos w=3.88u l=0.40u ng=4
Xn4 x xb a_n VSS sg13_hv_nmos w=0.36u l=1.5u ng=1
Xn5 xb x a_b VSS sg13_hv_nmos w=0.36u l=1.5u ng=1
Cw0 A VDD 4.764720e-16
Cw1 A VDDH 2.085396e-15
Cw2 A VSS 2.237268e-15
Cw3 A Y 2.044800e-17
Cw4 A a_b 3.872400e-17
Cw5 A a_n 1.023528e-15
Cw6 A x 3.124092e-15
Cw7 A xb 6.242400e-17
Cw8 VDD VDDH 7.850400e-17
Cw9 VDD VSS 5.267112e-15
Cw10 VDD a_b 3.563160e-16
Cw11 VDD a_n 5.692560e-16
Cw12 VDD x 5.328000e-18
Cw13 VDD xb 3.612000e-18
Cw14 VDDH VSS 2.160372e-15
Cw15 VDDH Y 2.634480e-16
Cw16 VDDH a_b 6.120000e-17
Cw17 VDDH a_n 1.724760e-16
Cw18 VDDH x 1.795860e-15
Cw19 VDDH xb 7.423560e-16
Cw20 VSS Y 2.066760e-16
Cw21 VSS a_b 7.122000e-16
Cw22 VSS a_n 2.587956e-15
Cw23 VSS x 2.451084e-15
Cw24 VSS xb 1.910988e-15
Cw25 Y a_n 6.631440e-16
Cw26 Y x 8.700840e-16
Cw27 Y xb 9.427200e-17
Cw28 a_b a_n 9.479520e-16
Cw29 a_b x 2.418840e-16
Cw30 a_b xb 3.578400e-17
Cw31 a_n x 5.601000e-16
Cw32 a_n xb 2.437836e-15
Cw33 x xb 1.350072e-15
.ends wevolt_upshift_2
