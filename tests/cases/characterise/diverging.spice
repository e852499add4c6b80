.subckt wevolt_inv_1 A Y VDD VSS
Xp Y A VDD VDD sg13_lv_pmos w=1.3u l=0.13u ng=1
Xn Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
By Y VSS I = time > 8.1n ? (v(Y) > 0.6 ? 1m : -1m) : 0
.ends wevolt_inv_1
