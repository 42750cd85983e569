# A small checklist for the tests of the unmet-list plugin (tests/test_unmet.py); same form as
# the specification's checklist.toml.

[[item]]
id = "a.one"
section = "1"
text = "First item"

[[item]]
id = "a.two"
section = "2"
text = "Second item"

[[item]]
id = "a.three"
section = "3"
text = "Third item"
