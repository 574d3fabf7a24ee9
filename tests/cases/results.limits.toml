# Limits of the results table test
kind = "models"
kit  = "ihp-sg13g2"

[[spec]]
name   = "gain_row"
figure = "bench.gain"
min    = 9
unit   = "dB"

[[spec]]
name    = "spread_row"
figure  = "bench.gain"
samples = 3
min     = 9
unit    = "dB"
