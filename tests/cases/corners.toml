include = "tests/cases/corners.limits.toml"

# BENCHES
[[bench]]
name = "detector"
deck = "tests/cases/corners_bench.sp"
minutes = 8

[[bench]]
name = "bias"
deck = "tests/cases/corners_bench.sp"
minutes = 3

[[bench]]
name = "mismatch"
deck = "tests/cases/corners_bench.sp"
minutes = 2

[[bench]]
name = "delay"
deck = "tests/cases/corners_bench.sp"
minutes = 2

# ROWS
[[spec]]
name = "detector_balance"
figure = "detector.balance_ns"
min = 2
max = 15
unit = "ns"
at = {iload = [0.1, 0.6]}

[[spec]]
name = "detector_off_state"
figure = "detector.m10_off_pct"
max = 1
unit = "%"
at = {iload = [0.1, 0.6]}

[[spec]]
name = "detector_mirror_matching"
figure = "mismatch.m9_na"
max = 0.05
samples = 40
statistic = "sigma/mean"

[[spec]]
name = "bias_reference"
figure = "bias.reference_na"
min = 800
max = 1300
unit = "nA"

[[spec]]
name = "bias_off_level"
figure = "bias.voff_v"
min = 1.0
unit = "V"

[[spec]]
name = "delay_shortest"
figure = "delay.delay_1_ns"
max = 2
unit = "ns"
corners = ["ff_cold"]
reason = "the shortest delay is asked at ff_cold"
