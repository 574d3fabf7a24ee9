# Configuration of the results table test
include = "tests/cases/results.limits.toml"

[[spec]]
name   = "noise_row"
figure = "noise.density"
max    = 5
unit   = "nV"

[[bench]]
name = "bench"
deck = "benches/bench.sp"

[[bench]]
name    = "noise"
command = "python3 tools/noise.py"
