# Small coverage rules for the tests of the unmet-list plugin (tests/test_unmet.py); same form as
# gethra/coverage.toml, paired with checklist_cells.toml.

[gates]
"gate.drc" = { per_cell = true }
"gate.lvs" = { per_cell = true }
"gate.arc_resim" = { per_cell = true }
"gate.values" = { per_cell = false }

[functions]
inv = "logic"
tap = "no_logic"
hdr = "switch"

[kinds.logic]
skip = {}
in_row = ["gate.drc"]

[kinds.no_logic]
skip = { "gate.arc_resim" = "no timing arc" }
in_row = ["gate.drc", "gate.lvs"]

[kinds.switch]
skip = { "gate.arc_resim" = "no timing arc" }
in_row = ["gate.drc"]

[items]
"cell.inv" = { cells = ["gethra_mt__inv_1"] }
"cell.tap" = { cells = ["gethra_mt__tap_1"] }
"cell.hdr" = { pattern = "gethra_mt__hdr_*", at_least = 2 }
