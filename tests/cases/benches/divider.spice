.subckt wevolt_clamp_1 A ISO Y VDD VDDH VSS
Rtop VDDH Y 9k
Rbottom Y VSS 1k
.ends wevolt_clamp_1
