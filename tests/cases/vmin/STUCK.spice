* an inverter whose output is tied to VSS, so it never works
.subckt STUCK A Y VDD VNW VSS
R0 Y VSS 1k
R1 A VSS 1meg
.ends STUCK
