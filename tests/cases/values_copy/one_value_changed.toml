# As base.toml with one value changed: corners.tt.vdd 1.80 -> 1.81.
[corners.tt]
models = "tt"
temperature = 25.0
vdd = 1.81
in_ci = true

[characterisation]
slew_index_ns = [0.01, 0.0230506, 0.0531329]
