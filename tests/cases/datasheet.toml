# Datasheet test configuration
include = "tests/cases/datasheet.limits.toml"

[[bench]]
name = "loop"
deck = "bench/loop.sp"
cell = ["ota", "bias"]

[[spec]]
name = "margin"
figure = "loop.pm_rec_deg"
min = 60.0
unit = "deg"
at = {temp = [-40, 85]}
about = "phase margin of the recursion loop, with a # inside the text"

[[spec]]
name = "offset"
figure = "settle.offset_mv"
min = -10.0
max = 10.0
unit = "mV"
samples = 3
about = "zero-input output, mismatch samples"
