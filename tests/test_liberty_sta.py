"""OpenSTA reads each committed Liberty file (Gethra specification, section 7.4) and times one
gethra_mt__inv_1 (tests/cases/sta_inv.v, with a tap slice and a rail tie) at the compare point of
values.toml; its arrival times must be the table entries there. Garbled, truncated or missing
input, a missing cell and a missing `sta` each fail the check."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench import inv_bench, libedit  # noqa: E402

from gethra import charz, coverage, liberty, tech  # noqa: E402

# The cell items of the checklist (Gethra specification, sections 3.5, 4.3, 4.4) need every gate of
# section 7: each gate's module proves them only when all its cases pass.
pytestmark = [pytest.mark.proves("cell.inv"), coverage.covers("gate.sta", *charz.data()["cells"])]

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "sta_inv.v"


def check(lib: Path) -> liberty.StaResult:
    s = tech.values()["characterisation"]
    return liberty.sta_check(lib, NETLIST, "sta_inv", s["compare_slew_ns"], s["compare_load_pf"])


@pytest.mark.proves("gate.sta")
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sta_reads_and_times_liberty(corner):
    lib = charz.lib_path(corner)
    result = check(lib)
    assert result.problems == [], result.log
    text = lib.read_text()
    i, j = inv_bench.limits()["points"][0]
    # input rise -> Y falls: cell_fall; input fall -> Y rises: cell_rise (read by the bench's reader)
    assert result.arrival_ns["in_rise"] == pytest.approx(inv_bench.lib_entry(text, "cell_fall", i, j), abs=2e-6)
    assert result.arrival_ns["in_fall"] == pytest.approx(inv_bench.lib_entry(text, "cell_rise", i, j), abs=2e-6)


@pytest.mark.proves("view.liberty.tt")
def test_sta_reads_tt():
    assert check(charz.lib_path("tt")).problems == []


@pytest.mark.proves("view.liberty.ss")
def test_sta_reads_ss():
    assert check(charz.lib_path("ss")).problems == []


def plant(tmp_path: Path, edit) -> Path:
    copy = tmp_path / "gethra_mt__tt.lib"
    copy.write_text(edit(charz.lib_path("tt").read_text()))
    return copy


@pytest.mark.proves("gate.sta")
def test_garbled_number_fails_sta(tmp_path):
    """OpenSTA only warns (exit 0) on a number that does not read: the warning fails the check."""
    result = check(plant(tmp_path, lambda t: libedit.garble_entry(t, "cell_rise", 2, 2)))
    assert any("not a float" in p for p in result.problems)


@pytest.mark.proves("gate.sta")
def test_truncated_liberty_fails_sta(tmp_path):
    assert check(plant(tmp_path, lambda t: t[: len(t) // 2])).problems


@pytest.mark.proves("gate.sta")
def test_unknown_pg_type_fails_sta(tmp_path):
    assert check(plant(tmp_path, lambda t: t.replace("backup_power", "nokit_power", 1))).problems


@pytest.mark.proves("gate.sta")
def test_missing_cell_fails_sta(tmp_path):
    result = check(plant(tmp_path, lambda t: libedit.drop_group(t, "cell")))
    assert any("gethra_mt__inv_1" in p for p in result.problems)


@pytest.mark.proves("gate.sta")
def test_missing_liberty_fails_sta(tmp_path):
    assert check(tmp_path / "absent.lib").problems


@pytest.mark.proves("gate.sta")
def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert check(charz.lib_path("tt")).problems == ["OpenSTA (sta) is not on PATH"]
