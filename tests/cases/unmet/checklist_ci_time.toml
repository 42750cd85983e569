# A small checklist holding gate.ci_time, for the tests of the unmet-list plugin (tests/test_unmet.py).

[[item]]
id = "a.one"
section = "1"
text = "First item"

[[item]]
id = "gate.ci_time"
section = "7.8"
text = "CI ends within 60 minutes on a 2-core machine"
