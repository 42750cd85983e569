"""Tests of the unmet-list plugin (gethra/unmet.py, Gethra specification, section 11).

Each test runs an inner pytest in a subprocess (pytester) with the small checklist of
tests/cases/unmet/ and reads the list it prints and writes.
"""
import os
from pathlib import Path

import pytest

from gethra import paths, unmet

CASES = Path(__file__).parent / "cases" / "unmet"


@pytest.fixture
def run(pytester, monkeypatch, tmp_path):
    """Run an inner pytest on the given test source; returns (result, unmet-file text)."""
    monkeypatch.setenv("PYTHONPATH", os.pathsep.join([str(paths.ROOT), os.environ.get("PYTHONPATH", "")]))
    out = tmp_path / "unmet.txt"

    def go(source: str, checklist: Path = CASES / "checklist.toml"):
        pytester.makepyfile(test_inner=source)
        result = pytester.runpytest_subprocess(
            "-p", "gethra.unmet", f"--checklist={checklist}", f"--unmet-file={out}", "-p", "no:cacheprovider")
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
