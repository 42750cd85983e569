# As base.toml with one key removed: corners.tt.in_ci.
[corners.tt]
models = "tt"
temperature = 25.0
vdd = 1.80

[characterisation]
slew_index_ns = [0.01, 0.0230506, 0.0531329]
