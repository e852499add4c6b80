* release of an isolating cell: ISO falls from VDDH to 0 V over tedge at tstart, A held at 0 V, 10 fF at the output
Vlow low 0 {vdd}
Vhigh high 0 {vddh}
Vin in 0 0
Viso iso 0 pwl(0 {vddh} {tstart} {vddh} {tstart+tedge} 0)
Xdut in out low high 0 iso dut
Cload out 0 10f
