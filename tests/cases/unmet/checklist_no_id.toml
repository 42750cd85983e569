# Garbled checklist for tests/test_unmet.py: the second item has no id.
[[item]]
id = "a.one"
section = "1"

[[item]]
section = "2"
text = "An item without an id"
