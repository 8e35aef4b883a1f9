# rows for the side-by-side table tests
[[spec]]
name = "supply_current"
figure = "supply.idd_ua"
max = 60
unit = "uA"

[[spec]]
name = "f0_ratio"
figure = "ac.f0_ratio"
min = 0.95
max = 1.05

[[spec]]
name = "zout_bp"
figure = "zout.zout_bp_mohm"
min = 1
unit = "MOhm"

[[spec]]
name = "mc_f0_q"
figure = "mc.f0_q_pass"
min = 0.95
samples = 40
statistic = "mean"

[[spec]]
name = "lp_offset"
figure = "offset.lp_offset_na"
max = 100
unit = "nA"
stretch = true
