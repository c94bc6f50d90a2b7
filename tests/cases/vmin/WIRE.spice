* a buffer that is only a wire, so it works at any supply
.subckt WIRE A Y VDD VNW VSS
R0 A Y 1k
.ends WIRE
