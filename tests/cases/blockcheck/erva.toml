# library of the blockcheck cases; LSUP is a macro and never sits in a row
[library]
cells = ["INV_X1", "NAND2_X1", "BUF_X2", "TAP_VNW", "FILL", "LSUP"]
tap = "TAP_VNW"

[[cell]]
name = "LSUP"
row = false
