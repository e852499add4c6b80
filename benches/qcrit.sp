* critical charge of a node: input held at vin, 10 fF on the output, the strike current is added per node
Vlow low 0 {vdd}
Vhigh high 0 {vddh}
Vin in 0 {vin}
Xdut in out low high 0 dut
Cload out 0 10f
