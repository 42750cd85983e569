# Garbled checklist for tests/test_unmet.py: one id appears twice.
[[item]]
id = "a.one"

[[item]]
id = "a.one"
