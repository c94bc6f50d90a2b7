* FILL: rails and wells only
.subckt FILL VDD VNW VSS
.ends FILL
