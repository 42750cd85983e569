"""Test set-up shared by every Gethra test.

The unmet-list plugin (gethra/unmet.py, Gethra specification, section 11) reads the checklist,
collects the `proves` and `listed_miss` markers, and prints the unmet list at the end of the run
(also written to build/unmet.txt). pytester runs pytest inside tests of that plugin.
"""
import sys
from pathlib import Path

ROOT = str(Path(__file__).resolve().parent.parent)
if ROOT not in sys.path:            # so that `pytest tests` finds the package without PYTHONPATH
    sys.path.insert(0, ROOT)

pytest_plugins = ["pytester", "gethra.unmet"]
