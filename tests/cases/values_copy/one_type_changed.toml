# As base.toml with one number written as a string: corners.tt.temperature.
[corners.tt]
models = "tt"
temperature = "25.0"
vdd = 1.80
in_ci = true

[characterisation]
slew_index_ns = [0.01, 0.0230506, 0.0531329]
