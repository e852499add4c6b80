.subckt wevolt_upshift_1 A Y VDD VDDH VSS
Ra a_n VDD 10k
Rb a_b VSS 10k
Rx x VSS 10k
Rxb xb VDDH 10k
Vy Y VSS 0
.ends wevolt_upshift_1
