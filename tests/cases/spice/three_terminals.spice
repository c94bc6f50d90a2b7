* THREE_TERMINALS: XN0 has lost its body node
.subckt THREE_TERMINALS A Y VDD VNW VSS
XN0 Y A VSS sg13_lv_nmos w=0.25u l=0.13u
.ends THREE_TERMINALS
