* supply sequence: each source steps from its first to its second level in tramp, at tswitch, and holds
Vlow low 0 pwl(0 {low_first} {tswitch} {low_first} {tswitch+tramp} {low_second})
Vhigh high 0 pwl(0 {high_first} {tswitch} {high_first} {tswitch+tramp} {high_second})
Vin in 0 pwl(0 {in_first} {tswitch} {in_first} {tswitch+tramp} {in_second})
Xdut in out low high 0 dut
Cload out 0 10f
