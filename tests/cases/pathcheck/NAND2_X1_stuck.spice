* A NAND2_X1 whose output is held low, so the path's output never crosses
.subckt NAND2_X1 A B Y VDD VNW VSS
R1 Y VSS 1k
C1 A VSS 1f
C2 B VSS 1f
.ends NAND2_X1
