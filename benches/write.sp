* least VDD that writes: VDD and the input at vwrite, a rising and a falling input edge twindow apart, 20 fF on the output
Vlow low 0 {vwrite}
Vhigh high 0 {vddh}
Vin in 0 pulse(0 {vwrite} {tstart} 20p 20p {twindow} {2*twindow})
Xdut in out low high 0 dut
Cload out 0 20f
