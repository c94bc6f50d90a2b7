# the characteriser's trial flip-flop, described as DFF_PG is, with made-up study figures
kind = "flipflop"
kit = "sg13g2_dfrbpq_1"

[ff]
state = "IQ"
next_state = "D"
clocked_on = "CK"

[function]
Q = "IQ"

[kit_pins]
CK = "CLK"

[datasheet]
study = "doc/study/dff_pg.md"
run = "a test run"
form = "transmission gates and local clock inverters"
standby_clock = "low"
standby_vnw = 1.20
standby_leakage_pw = [3.0, 3.1]
retention_corners = ["slow_0p36V_m40C", "tt_0p40V_85C"]
all_sample_clock_khz = 10.14
block_clock_khz = 8.192
