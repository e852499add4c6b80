.subckt wevolt_downshift_1 A Y VDD VSS
Cin A VSS 10f
Ry Y VSS 1k
.ends wevolt_downshift_1
.subckt wevolt_upshift_1 A Y VDD VDDH VSS
Cin A VSS 10f
Ry Y VSS 1k
.ends wevolt_upshift_1
