# Garbled checklist for tests/test_unmet.py: not TOML.
[[item]
id = a.one
