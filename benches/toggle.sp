* toggle rate of a cell: a square wave of period tperiod from 0 to in_high at the input, 10 fF at the output
Vlow low 0 {vdd}
Vhigh high 0 {vddh}
Vin in 0 pulse(0 {in_high} 0 {tedge} {tedge} {tperiod/2-tedge} {tperiod})
Xdut in out low high 0 dut
Cload out 0 10f
