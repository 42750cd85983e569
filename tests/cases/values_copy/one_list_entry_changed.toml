# As base.toml with one list entry changed: characterisation.slew_index_ns[1].
[corners.tt]
models = "tt"
temperature = 25.0
vdd = 1.80
in_ci = true

[characterisation]
slew_index_ns = [0.01, 0.0230507, 0.0531329]
