"""Test set-up shared by every Gethra test.

The unmet-list plugin (gethra/unmet.py, Gethra specification, section 11) reads the checklist,
collects the `proves` and `listed_miss` markers, and prints the unmet list at the end of the run
(also written to build/unmet.txt). pytester runs pytest inside tests of that plugin.
"""
import sys
from pathlib import Path

import pytest

ROOT = str(Path(__file__).resolve().parent.parent)
if ROOT not in sys.path:            # so that `pytest tests` finds the package without PYTHONPATH
    sys.path.insert(0, ROOT)

pytest_plugins = ["pytester", "gethra.unmet"]


# Time per gate: the tests of one module check one gate (or one part of the flow); CI prints the
# time each took, before the unmet list.
_MODULE_TIME: dict[str, float] = {}


def pytest_runtest_logreport(report) -> None:
    module = report.nodeid.split("::")[0]
    _MODULE_TIME[module] = _MODULE_TIME.get(module, 0.0) + report.duration


def pytest_terminal_summary(terminalreporter) -> None:
    terminalreporter.section("time per gate (test module, setup + call + teardown)")
    for module, seconds in sorted(_MODULE_TIME.items(), key=lambda kv: -kv[1]):
        terminalreporter.line(f"{seconds:8.1f} s  {module}")


@pytest.fixture(scope="session")
def regenerated() -> dict[str, Path]:
    """One fresh characterisation run per CI corner (gethra.charz.make_lib: Gethra's cells and the
    kit cells in one ngspice session, then the FO4 session), shared by every test that compares
    committed views with it: the Liberty file and the kit bench file of each corner, in
    build/charz/<corner>/."""
    from gethra import charz, paths
    return {c: charz.make_lib(c, out_dir=paths.build("charz", c)) for c in ("tt", "ss")}


@pytest.fixture(scope="session")
def pexsim_expected() -> list[int]:
    """The Verilog model's Y for pexsim.toml's input sequence (tests/pexsim_run.py)."""
    from tests import pexsim_run
    return pexsim_run.expected()


@pytest.fixture(scope="session")
def pexsim_good(pexsim_expected) -> dict:
    """The gate run of gethra.signoff.pexsim on cells written from source, one ngspice process per
    CI corner, shared by tests/test_pexsim.py and tests/test_switchdc.py (tests/pexsim_run.py)."""
    from tests import pexsim_run
    return pexsim_run.good(pexsim_expected)


@pytest.fixture(scope="session")
def rowbench_ci() -> dict:
    """The switched-row benches and the paper's sweep at every CI corner, one ngspice process per
    corner (tests/rowbench_run.py), shared by tests/test_rowbench.py and tests/test_rowbench_bench.py."""
    from tests import rowbench_run
    return rowbench_run.run_ci()
