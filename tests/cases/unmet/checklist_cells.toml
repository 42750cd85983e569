# A small checklist with gate and cell items for the tests of the unmet-list plugin
# (tests/test_unmet.py), paired with coverage.toml beside it.

[[item]]
id = "gate.drc"
section = "7.1"
text = "DRC"

[[item]]
id = "gate.lvs"
section = "7.2"
text = "LVS"

[[item]]
id = "gate.arc_resim"
section = "7.5"
text = "Arc re-simulation"

[[item]]
id = "gate.values"
section = "7.7"
text = "Values"

[[item]]
id = "cell.inv"
section = "4.4"
text = "INV through every gate"

[[item]]
id = "cell.tap"
section = "3.5"
text = "Tap through every gate that applies"

[[item]]
id = "cell.hdr"
section = "4.3"
text = "Header switch, at least two sizes"
