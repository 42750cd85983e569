"""Tests of the unmet-list plugin (gethra/unmet.py, Gethra specification, section 11).

Each test runs an inner pytest in a subprocess (pytester) with the small checklist of
tests/cases/unmet/ and reads the list it prints and writes.
"""
import os
import re
import sys
import time
from pathlib import Path

import pytest

from gethra import citime, coverage, paths, unmet

CASES = Path(__file__).parent / "cases" / "unmet"
CELLS = "gethra_mt__inv_1,gethra_mt__tap_1"     # the cell list of the inner sessions


@pytest.fixture
def run(pytester, monkeypatch, tmp_path):
    """Run an inner pytest on the given test source (and `more` modules by name); returns (result,
    unmet-file text). The inner session is not a CI run (CI unset), so that it may name its own
    checklist; `cells` is its cell list and `gates` its coverage rules (default: the small ones of
    tests/cases/unmet/)."""
    monkeypatch.setenv("PYTHONPATH", os.pathsep.join([str(paths.ROOT), os.environ.get("PYTHONPATH", "")]))
    for name in ("CI", citime.T0_ENV):
        monkeypatch.delenv(name, raising=False)
    out = tmp_path / "unmet.txt"

    def go(source: str, checklist: Path = CASES / "checklist.toml", more: dict | None = None,
           cells: str = CELLS, gates: Path = CASES / "coverage.toml", args=()):
        pytester.makepyfile(test_inner=source, **(more or {}))
        result = pytester.runpytest_subprocess(
            "-p", "gethra.unmet", f"--checklist={checklist}", f"--unmet-file={out}", "-p", "no:cacheprovider",
            f"--cells={cells}", f"--cell-gates={gates}", *args)
        return result, (out.read_text() if out.exists() else "")
    return go


def rows(text: str, kind: str) -> list[str]:
    return [line for line in text.splitlines() if line.startswith(f"- {kind} ")]


def test_item_proven_by_a_passing_test_leaves_the_list(run):
    result, text = run("""
import pytest
@pytest.mark.proves("a.one")
def test_ok(): pass
""")
    assert result.ret == 0
    assert not any("a.one" in r for r in rows(text, "item"))
    assert "- item a.two (section 2): no test proves it yet" in text
    assert "- item a.three (section 3): no test proves it yet" in text
    assert "1 proven by passing tests" in text
    assert text.startswith(unmet.HEADER + ": 2 rows")


def test_item_with_one_failing_test_stays(run):
    result, text = run("""
import pytest
@pytest.mark.proves("a.one", "a.two")
def test_ok(): pass
@pytest.mark.proves("a.one")
def test_bad(): assert 1 == 2
""")
    assert result.ret == 1
    [row] = [r for r in rows(text, "item") if "a.one" in r]
    assert "test_inner.py::test_bad (failed)" in row and "test_ok" not in row
    assert not any("a.two" in r for r in rows(text, "item"))


def test_skipped_test_leaves_its_item_unproven_and_is_listed(run):
    result, text = run("""
import pytest
@pytest.mark.proves("a.one")
def test_ok(): pass
@pytest.mark.proves("a.one")
def test_skip(): pytest.skip("tool missing")
""")
    [row] = [r for r in rows(text, "item") if "a.one" in r]
    assert "test_skip (skipped)" in row
    assert rows(text, "skipped") == ["- skipped test_inner.py::test_skip: tool missing"]
    assert result.ret == 1, "a skip must fail the session"
    assert "ERROR test_inner.py::test_skip was skipped" in text


def test_error_in_a_fixture_leaves_its_item_unproven(run):
    result, text = run("""
import pytest
@pytest.fixture
def broken(): raise RuntimeError("no input")
@pytest.mark.proves("a.one")
def test_uses(broken): pass
""")
    assert result.ret == 1
    [row] = [r for r in rows(text, "item") if "a.one" in r]
    assert "test_uses (failed)" in row


def test_unknown_id_fails_the_session(run):
    result, text = run("""
import pytest
@pytest.mark.proves("a.one", "a.nope")
def test_ok(): pass
""")
    assert result.ret == 1
    result.stdout.fnmatch_lines(["*a.nope*"])
    assert "ERROR test_inner.py::test_ok names checklist id(s) not in the checklist: a.nope" in text
    assert any("a.one" in r for r in rows(text, "item"))   # its test did not pass


def test_unknown_id_fails_even_on_a_listed_miss(run):
    result, text = run("""
import pytest
@pytest.mark.proves("a.nope")
@pytest.mark.listed_miss("kept case")
def test_miss(): assert False
""")
    assert result.ret == 1
    assert "ERROR" in text and "a.nope" in text


@pytest.mark.parametrize("checklist, message", [
    ("missing.toml", "checklist missing"),
    ("checklist_not_toml.toml", "is not TOML"),
    ("checklist_no_id.toml", "item 2 has no id"),
    ("checklist_twice.toml", "'a.one' appears twice"),
])
def test_missing_or_garbled_checklist_fails_the_session(run, checklist, message, tmp_path):
    (tmp_path / "unmet.txt").write_text("a stale list of an earlier session\n")
    result, text = run("def test_ok(): pass\n", checklist=CASES / checklist)
    assert result.ret == pytest.ExitCode.USAGE_ERROR
    assert message in result.stderr.str()
    assert text == ""                      # the stale list is gone, no new one was written


def test_listed_miss_that_fails_is_listed_and_does_not_fail_the_session(run):
    result, text = run("""
import pytest
@pytest.mark.proves("a.one")
@pytest.mark.listed_miss("INV too slow at ss")
def test_slow(): assert 3 < 2, "delay 3 ns over 2 ns"
def test_ok(): pass
""")
    assert result.ret == 0
    [row] = rows(text, "listed miss")
    assert row.startswith("- listed miss test_inner.py::test_slow: INV too slow at ss; failed: ")
    assert "delay 3 ns over 2 ns" in row
    [item] = [r for r in rows(text, "item") if "a.one" in r]
    assert "test_slow (listed miss)" in item
    result.stdout.fnmatch_lines(["*1 passed, 1 xfailed*"])


def test_listed_miss_that_passes_is_listed_as_unexpected(run):
    result, text = run("""
import pytest
@pytest.mark.proves("a.one")
@pytest.mark.listed_miss("INV too slow at ss")
def test_slow(): pass
""")
    assert result.ret == 0
    [row] = rows(text, "listed miss")
    assert "PASSED unexpectedly" in row
    assert any("a.one" in r for r in rows(text, "item"))    # a listed miss proves nothing


def test_figures_not_met_are_listed(run):
    result, text = run("""
from gethra.unmet import figure_unmet
def test_api(): figure_unmet("veff_at_wh5", "Veff 0.80 VDD, target 0.90 VDD")
def test_fixture(unmet_figure): unmet_figure("mc200_hold", "96 % hold, target 98 %")
""")
    assert result.ret == 0
    assert rows(text, "figure") == [
        "- figure veff_at_wh5: Veff 0.80 VDD, target 0.90 VDD [test_inner.py::test_api]",
        "- figure mc200_hold: 96 % hold, target 98 % [test_inner.py::test_fixture]",
    ]


def test_list_is_printed_in_the_terminal_summary(run):
    result, text = run("""
import pytest
@pytest.mark.proves("a.one")
def test_ok(): pass
""")
    result.stdout.fnmatch_lines(["*unmet list*", unmet.HEADER + ": 2 rows",
                                 "- item a.two (section 2): no test proves it yet", "*1 passed*"])


def test_no_session_means_figure_unmet_raises(monkeypatch):
    monkeypatch.setattr(unmet, "_ACTIVE", [])
    with pytest.raises(RuntimeError, match="no pytest session"):
        unmet.figure_unmet("x", "y")


def test_specification_checklist_loads():
    items = unmet.load_checklist(paths.SPEC / "checklist.toml")
    assert len(items) > 0 and "gate.xor_kit" in items


# --- skips at collection and pytest's xfail (issue 5, item 4) -----------------------------------

def test_module_level_skip_fails_the_session(run):
    result, text = run("""
import pytest
pytest.skip("tool missing", allow_module_level=True)
@pytest.mark.proves("a.one")
def test_ok(): pass
""", more={"test_other": "def test_other(): pass\n"})
    assert result.ret == 1, "a module skipped at collection must fail the session"
    assert "- skipped at collection test_inner.py: tool missing" in text
    assert "ERROR test_inner.py was skipped at collection (tool missing)" in text


def test_importorskip_at_collection_fails_the_session(run):
    result, text = run("""
import pytest
pytest.importorskip("gethra_no_such_module")
def test_ok(): pass
""")
    assert result.ret == 1
    assert "ERROR test_inner.py was skipped at collection" in text


@pytest.mark.parametrize("strict", [False, True])
def test_xfail_that_passes_proves_nothing(run, strict):
    result, text = run(f"""
import pytest
@pytest.mark.proves("a.one")
@pytest.mark.xfail(reason="slow at ss", strict={strict})
def test_xpass(): pass
""")
    assert result.ret == 1
    [row] = [r for r in rows(text, "item") if "a.one" in r]
    assert "test_xpass" in row
    assert "1 proven by passing tests" not in text and "0 proven by passing tests" in text


def test_xfail_that_fails_is_listed_and_fails_the_session(run):
    result, text = run("""
import pytest
@pytest.mark.proves("a.one")
@pytest.mark.xfail(reason="slow at ss")
def test_xfail(): assert False
""")
    assert result.ret == 1
    assert any("a.one" in r for r in rows(text, "item"))
    assert "ERROR test_inner.py::test_xfail is marked xfail" in text


# --- cell items: proven only through every gate that applies, per cell (issue 5, item 4) ----------

CELL_CHECKLIST = CASES / "checklist_cells.toml"
INV, TAP = "gethra_mt__inv_1", "gethra_mt__tap_1"

# Every gate of the small rules proven for both cells: arc_resim covers the INV only (the tap has
# no arc), gate.values is a gate of the whole project (no covers).
ALL_GATES = f"""
import pytest
@pytest.mark.proves("gate.drc")
@pytest.mark.covers("{INV}", "{TAP}")
def test_drc_row(): pass
@pytest.mark.proves("gate.lvs")
@pytest.mark.covers("{INV}")
def test_lvs_inv(): pass
@pytest.mark.proves("gate.lvs")
@pytest.mark.covers("{TAP}")
def test_lvs_row(): pass
@pytest.mark.proves("gate.arc_resim")
@pytest.mark.covers("{INV}")
def test_arc_inv(): pass
@pytest.mark.proves("gate.values")
def test_values(): pass
"""


def item_row(text: str, ident: str) -> str:
    found = [r for r in rows(text, "item") if r.startswith(f"- item {ident} ")]
    return found[0] if found else ""


def test_cell_items_proven_through_every_gate_that_applies(run):
    result, text = run(ALL_GATES, checklist=CELL_CHECKLIST)
    assert result.ret == 0, text
    assert item_row(text, "cell.inv") == "" and item_row(text, "cell.tap") == ""
    assert "0 cell(s) named gethra_mt__hdr_* in the cell list, at least 2 needed" in item_row(text, "cell.hdr")


@pytest.mark.parametrize("test, gate, cell", [("test_arc_inv", "gate.arc_resim", INV),
                                             ("test_lvs_row", "gate.lvs", TAP),
                                             ("test_drc_row", "gate.drc", None)])
def test_a_gate_case_that_covers_no_cell_leaves_the_cell_unproven(run, test, gate, cell):
    """The same gate tests with one covers marker dropped: the gate item stays proven (its tests
    pass), the cell it covered is unproven (None: both), any other cell stays proven."""
    source = re.sub(rf'@pytest.mark.covers\([^)]*\)\ndef {test}\b', f"def {test}", ALL_GATES)
    assert source != ALL_GATES
    result, text = run(source, checklist=CELL_CHECKLIST)
    assert result.ret == 0
    assert item_row(text, gate) == "" and gate in text
    reason = f"no passing test covers it for {gate}"
    for ident, name in (("cell.inv", INV), ("cell.tap", TAP)):
        if cell in (None, name):
            assert reason in item_row(text, ident) and name in item_row(text, ident)
        else:
            assert item_row(text, ident) == "", f"{ident} should stay proven"


def test_tap_needs_no_arc(run):
    """Only the arc test removed: the INV is unproven, the tap (no arc, coverage.toml) is not."""
    source = ALL_GATES.replace(f'@pytest.mark.proves("gate.arc_resim")\n@pytest.mark.covers("{INV}")\n'
                               'def test_arc_inv(): pass\n', "")
    result, text = run(source, checklist=CELL_CHECKLIST)
    assert "not proven: gate.arc_resim" in item_row(text, "cell.inv")
    assert item_row(text, "cell.tap") == ""


@pytest.mark.parametrize("how", ["failed", "listed_miss", "skipped", "xpassed"])
def test_a_gate_test_that_does_not_pass_covers_nothing(run, how):
    body = {"failed": "def test_lvs_row(): assert False",
            "listed_miss": '@pytest.mark.listed_miss("kept")\ndef test_lvs_row(): assert False',
            "skipped": 'def test_lvs_row(): pytest.skip("no netgen")',
            "xpassed": '@pytest.mark.xfail(reason="x")\ndef test_lvs_row(): pass'}[how]
    source = ALL_GATES.replace("def test_lvs_row(): pass", body)
    result, text = run(source, checklist=CELL_CHECKLIST)
    assert "not proven: gate.lvs" in item_row(text, "cell.tap")
    assert "not proven: gate.lvs" in item_row(text, "cell.inv")     # the gate as a whole is not proven


def test_a_project_gate_unproven_leaves_every_cell_unproven(run):
    result, text = run(ALL_GATES.replace("def test_values(): pass", "def test_values(): assert False"),
                       checklist=CELL_CHECKLIST)
    for ident in ("cell.inv", "cell.tap"):
        assert "not proven: gate.values" in item_row(text, ident)


def test_a_failing_test_naming_the_cell_item_keeps_it_unproven(run):
    result, text = run(ALL_GATES + '@pytest.mark.proves("cell.inv")\ndef test_inv_dc(): assert False\n',
                       checklist=CELL_CHECKLIST)
    assert "not passed by test_inner.py::test_inv_dc (failed)" in item_row(text, "cell.inv")
    assert item_row(text, "cell.tap") == ""


def test_cell_missing_from_the_cell_list_is_unproven(run):
    result, text = run(ALL_GATES.replace(f', "{TAP}"', "").replace(f'.covers("{TAP}")', f'.covers("{INV}")'),
                       checklist=CELL_CHECKLIST, cells=INV)
    assert f"not in the cell list: {TAP}" in item_row(text, "cell.tap")
    assert item_row(text, "cell.inv") == ""


def test_covers_naming_a_cell_not_in_the_list_fails(run):
    result, text = run(ALL_GATES + '@pytest.mark.proves("gate.drc")\n@pytest.mark.covers("gethra_mt__nand9_1")\n'
                       'def test_typo(): pass\n', checklist=CELL_CHECKLIST)
    assert result.ret == 1
    assert "ERROR test_inner.py::test_typo covers cell(s) not in the cell list: gethra_mt__nand9_1" in text
    assert "not proven: gate.drc" in item_row(text, "cell.inv")


@pytest.mark.parametrize("sizes, proven", [(["gethra_mt__hdr_8", "gethra_mt__hdr_16"], True),
                                           (["gethra_mt__hdr_8"], False)])
def test_pattern_item_needs_its_least_number_of_cells(run, sizes, proven):
    hdr = "".join(f'@pytest.mark.proves("gate.drc", "gate.lvs")\n@pytest.mark.covers("{h}")\n'
                  f"def test_{h[-5:]}(): pass\n" for h in sizes)
    result, text = run(ALL_GATES + hdr, checklist=CELL_CHECKLIST, cells=",".join([INV, TAP, *sizes]))
    assert result.ret == 0
    assert (item_row(text, "cell.hdr") == "") is proven
    if not proven:
        assert "1 cell(s) named gethra_mt__hdr_* in the cell list, at least 2 needed" in item_row(text, "cell.hdr")


def test_cell_of_a_function_without_a_kind_is_unproven(run, tmp_path):
    rules = (CASES / "coverage.toml").read_text().replace('tap = "no_logic"\n', "")
    (tmp_path / "rules.toml").write_text(rules)
    result, text = run(ALL_GATES, checklist=CELL_CHECKLIST, gates=tmp_path / "rules.toml")
    assert f"{TAP}: no kind stated for its function" in item_row(text, "cell.tap")


def test_rules_naming_an_id_not_in_the_checklist_stop_the_session(run, tmp_path):
    rules = (CASES / "coverage.toml").read_text().replace('"gate.values" = { per_cell = false }',
                                                         '"gate.values" = { per_cell = false }\n"gate.nope" = { per_cell = true }')
    (tmp_path / "rules.toml").write_text(rules)
    result, text = run(ALL_GATES, checklist=CELL_CHECKLIST, gates=tmp_path / "rules.toml")
    assert result.ret == pytest.ExitCode.USAGE_ERROR
    assert "gate.nope" in result.stderr.str()


def test_specification_checklist_and_rules_agree():
    rules, items = coverage.rules(), unmet.load_checklist(paths.SPEC / "checklist.toml")
    assert [i for i in [*rules.gates, *rules.items] if i not in items] == []
    assert sorted(i for i in items if i.startswith("cell.")) == sorted(rules.items)
    assert sorted(i for i in items if i.startswith("gate.")) == sorted(rules.gates)


# --- overrides refused in CI (issue 5, item 12) -----------------------------------------------

@pytest.mark.parametrize("option", ["--checklist", "--cell-gates", "--cells"])
def test_overrides_are_refused_in_ci(pytester, monkeypatch, option):
    monkeypatch.setenv("PYTHONPATH", os.pathsep.join([str(paths.ROOT), os.environ.get("PYTHONPATH", "")]))
    monkeypatch.setenv("CI", "true")
    pytester.makepyfile(test_inner="def test_ok(): pass\n")
    value = {"--checklist": CASES / "checklist.toml", "--cell-gates": CASES / "coverage.toml",
             "--cells": INV}[option]
    result = pytester.runpytest_subprocess("-p", "gethra.unmet", f"{option}={value}", "-p", "no:cacheprovider",
                                           f"--unmet-file={pytester.path / 'unmet.txt'}")
    assert result.ret == pytest.ExitCode.USAGE_ERROR
    assert f"{option} refused in CI" in result.stderr.str()


# --- gate.ci_time: judged by the plugin at the end of a CI session (issue 5, items 3 and 4) --------

@pytest.mark.parametrize("start, pinned, proven, reason", [
    (None, True, False, "judged only in a CI run"),
    (0, True, True, "within the 60 minutes"),
    (3601, True, False, "more than the 60 minutes"),
    (0, False, False, "the tests ran on 1 core, not on the 2 of values.toml"),
    ("garbled", True, False, "GETHRA_CI_T0 is 'garbled'"),
])
def test_ci_time_is_judged_at_the_end_of_a_ci_session(pytester, monkeypatch, start, pinned, proven, reason):
    """start: seconds before now at which .ci/run started (None: not a CI run); pinned: the inner
    session runs on ci_cores CPUs (taskset), or on one CPU fewer."""
    monkeypatch.setenv("PYTHONPATH", os.pathsep.join([str(paths.ROOT), os.environ.get("PYTHONPATH", "")]))
    monkeypatch.delenv("CI", raising=False)
    monkeypatch.delenv(citime.T0_ENV, raising=False)
    if start is not None:
        monkeypatch.setenv(citime.T0_ENV, start if isinstance(start, str) else f"{time.time() - start:.3f}")
    lim = citime.limit()
    assert lim.cores > 1, "the case of too few cores needs ci_cores above 1"
    chosen = citime.cpus(lim)
    cpus = ",".join(map(str, chosen if pinned else chosen[:-1]))
    pytester.makepyfile(test_inner='import pytest\n@pytest.mark.proves("a.one")\ndef test_ok(): pass\n')
    out = pytester.path / "unmet.txt"
    result = pytester.run("taskset", "-c", cpus, sys.executable, "-m", "pytest", "-p", "gethra.unmet",
                          f"--checklist={CASES / 'checklist_ci_time.toml'}", f"--unmet-file={out}",
                          "-p", "no:cacheprovider", str(pytester.path))
    assert result.ret == 0
    text = out.read_text()
    row = [r for r in rows(text, "item") if "gate.ci_time" in r]
    assert (row == []) is proven, text
    if row:
        assert reason in row[0]
