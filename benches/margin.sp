* delay of a shifter: one rising and one falling input edge of 20 ps, 20 fF on the output
Vlow low 0 {vdd}
Vhigh high 0 {vddh}
Vin in 0 pulse(0 {vdd} {tstart} 20p 20p {twindow} {2*twindow})
Xdut in out low high 0 dut
Cload out 0 20f
