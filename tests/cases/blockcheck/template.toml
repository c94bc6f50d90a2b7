# only the [taps] table of template.toml, which is all that blockcheck reads
[taps]
cell = "TAP_VNW"
distance = 14
row_ends = true
latchup_max = 20.0
