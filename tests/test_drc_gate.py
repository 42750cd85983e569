"""DRC gate (Gethra specification, section 7.1): Magic drc(full) and the kit's KLayout deck (feol,
beol, offgrid and floating_met on) report zero on each cell between tap slices in a row capped by
rail ties, on the abutment array of gethra/arrays.py, and on an array in which every ordered pair of
slices abuts left-right and across each shared rail of a mirrored row (gethra_drc__pairs of
gethra/arrays.py: every ordered pair sits one above the other at a shared VDD rail and at a shared
GND rail, which a test here checks from the placed instances).

Layouts are rebuilt from the generators into build/t_drc/layout; each tool run has its own folder
under build/t_drc. A report that is missing, garbled or shows no rule category is never a pass.
"""
import itertools
import re
import shutil
import time

import pytest

from gethra import arrays, cells, paths
from gethra.geometry import Cell, Instance
from gethra.paths import MissingInput
from gethra.signoff import drc
from gethra.signoff.drc import TOOLS, DrcResult, Undecided, gate_failures
from gethra.writers import gds, mag
from tests.helpers import path_without, show_times

# The cell items of the checklist (Gethra specification, sections 3.5, 4.3, 4.4) need every gate of
# section 7: each gate's module proves them only when all its cases pass.
pytestmark = pytest.mark.proves("cell.inv", "cell.tap", "cell.railtie")

ARRANGEMENTS = [a.name for a in arrays.all_arrays()]


# --- the pairs array (arrays.pairs_array) -------------------------------------------------------

def abutting_pairs(top: Cell) -> dict[str, set]:
    """Ordered pairs of cell names that abut: left-right in N rows and in FS rows, and one above
    the other across each shared rail (keyed by the orientations below and above)."""
    out: dict[str, set] = {}
    for a, b in itertools.permutations(top.instances, 2):
        ax1, ay1 = a.x + a.cell.width, a.y + a.cell.height
        if a.y == b.y and ax1 == b.x:
            out.setdefault(f"row {a.orient}", set()).add((a.cell.name, b.cell.name))
        elif ay1 == b.y and min(ax1, b.x + b.cell.width) > max(a.x, b.x):
            out.setdefault(f"{a.orient} below {b.orient}", set()).add((a.cell.name, b.cell.name))
    return out


# --- building and running, cached for the module -------------------------------------------------

class Runs:
    """DRC results of the rebuilt arrangements, each tool run once per arrangement."""

    def __init__(self, layout, tops):
        self.layout, self.tops, self.cache, self.times = layout, tops, {}, []

    def result(self, tool: str, name: str) -> DrcResult:
        if (tool, name) not in self.cache:
            folder = paths.BUILD / "t_drc" / f"{tool}_{name}"
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            t = time.monotonic()
            if tool == "magic":
                res = drc.magic_drc(name, self.layout / "mag", folder)
            else:
                res = drc.klayout_drc(name, self.layout / "gds" / f"{name}.gds", folder)
            self.times.append(f"{tool} drc {name}: {time.monotonic() - t:.1f} s")
            self.cache[(tool, name)] = res
        return self.cache[(tool, name)]

    def folder(self, tool: str, name: str):
        self.result(tool, name)
        return paths.BUILD / "t_drc" / f"{tool}_{name}"


def write_layout(top: Cell, folder) -> None:
    mag.write(top, folder / "mag")
    gds.write(top, folder / "gds" / f"{top.name}.gds")


@pytest.fixture(scope="module")
def runs(request):
    layout = paths.BUILD / "t_drc" / "layout"
    shutil.rmtree(layout, ignore_errors=True)
    tops = {t.name: t for t in arrays.all_arrays()}
    t = time.monotonic()
    for top in tops.values():
        write_layout(top, layout)
    r = Runs(layout, tops)
    r.times.append(f"layout of {len(tops)} arrangements: {time.monotonic() - t:.1f} s")
    yield r
    (paths.build("t_drc") / "timings.txt").write_text("\n".join(r.times) + "\n")
    show_times(request, r.times)


# --- the gate on the rebuilt arrangements -------------------------------------------------------

@pytest.mark.proves("gate.drc")
@pytest.mark.parametrize("name", ARRANGEMENTS)
def test_magic_reports_zero(runs, name):
    res = runs.result("magic", name)
    assert res.total == 0 and res.rules == {}, res.rules


@pytest.mark.proves("gate.drc")
@pytest.mark.parametrize("name", ARRANGEMENTS)
def test_klayout_reports_zero_with_rules_run(runs, name):
    res = runs.result("klayout", name)
    assert res.categories_run > 0
    assert res.total == 0 and res.rules == {}, res.rules


@pytest.mark.proves("gate.drc")
def test_gate_passes_every_arrangement(runs):
    results = [runs.result(t, n) for n in ARRANGEMENTS for t in TOOLS]
    assert gate_failures(results) == []


@pytest.mark.proves("gate.drc", "core.template")
def test_arrangements_are_the_specified_ones(runs):
    """Each cell between two taps in a row capped by rail ties; the array has a mirrored row."""
    for c in cells.all_cells():
        row = runs.tops[f"gethra_drc__{c.name.split('__')[1]}"]
        names = [i.cell.name for i in row.instances]
        assert names[2] == c.name and names[1] == names[3] == "gethra_mt__tap_1"
        assert names[0] == names[4] == "gethra_mt__railtie_1"
    orients = {i.orient for i in runs.tops["gethra_drc__array"].instances}
    assert orients == {"N", "FS"}


@pytest.mark.proves("core.template")
def test_pairs_array_holds_every_pair(runs):
    names = [c.name for c in cells.all_cells()]
    every = set(itertools.product(names, repeat=2))
    found = abutting_pairs(runs.tops["gethra_drc__pairs"])
    for key in ("row N", "row FS", "N below FS", "FS below N"):
        assert found.get(key) == every, f"{key}: missing {sorted(every - found.get(key, set()))}"


@pytest.mark.proves("core.template")
def test_every_pair_abuts_clean(runs):
    assert gate_failures([runs.result(t, "gethra_drc__pairs") for t in TOOLS]) == []


# --- the verdict: each tool judged on its own -------------------------------------------------

def _res(tool, total, cell="c", cats=None):
    cats = cats if cats is not None else (241 if tool == "klayout" else -1)
    return DrcResult(tool, cell, total, {"li.3": total} if total else {}, cats)


@pytest.mark.proves("gate.drc")
def test_verdict_clean_both_passes():
    assert gate_failures([_res("magic", 0), _res("klayout", 0)]) == []


@pytest.mark.proves("gate.drc")
@pytest.mark.parametrize("dirty", TOOLS)
@pytest.mark.parametrize("order", ["magic first", "klayout first"])
def test_verdict_one_tool_dirty_fails(dirty, order):
    results = [_res(t, 1 if t == dirty else 0) for t in TOOLS]
    if order == "klayout first":
        results.reverse()
    found = gate_failures(results)
    assert len(found) == 1 and found[0].startswith(f"{dirty} counts 1")


@pytest.mark.proves("gate.drc")
def test_verdict_one_cell_of_several_dirty_fails():
    results = [_res(t, 0, cell=f"c{k}") for k in range(4) for t in TOOLS]
    results[5] = _res(results[5].tool, 2, cell=results[5].cell)
    found = gate_failures(results)
    assert found == [f"{results[5].tool} counts 2 error(s) on c2: {{'li.3': 2}}"]


@pytest.mark.proves("gate.drc")
@pytest.mark.parametrize("missing", TOOLS)
def test_verdict_missing_tool_result_fails(missing):
    found = gate_failures([_res(t, 0) for t in TOOLS if t != missing])
    assert found == [f"no {missing} result for c"]
    assert gate_failures([]) == ["no DRC result at all"]


@pytest.mark.proves("gate.drc")
def test_verdict_klayout_without_categories_fails():
    found = gate_failures([_res("magic", 0), _res("klayout", 0, cats=0)])
    assert found == ["klayout ran no rule category on c"]


# --- garbled or missing input fails ---------------------------------------------------------------

@pytest.mark.proves("gate.drc")
def test_magic_log_without_total_line_is_undecided(runs):
    log = (runs.folder("magic", "gethra_drc__inv_1") / "magic_drc.log").read_text()
    assert drc.parse_magic_drc("gethra_drc__inv_1", log).total == 0
    cut = re.sub(r"^GETHRA_DRC_TOTAL.*\n", "", log, flags=re.M)
    assert cut != log
    with pytest.raises(Undecided, match="no total line"):
        drc.parse_magic_drc("gethra_drc__inv_1", cut)


@pytest.mark.proves("gate.drc")
def test_magic_log_counting_errors_without_rules_is_undecided(runs):
    log = (runs.folder("magic", "gethra_drc__inv_1") / "magic_drc.log").read_text()
    with pytest.raises(Undecided, match="lists none"):
        drc.parse_magic_drc("gethra_drc__inv_1", log.replace("GETHRA_DRC_TOTAL 0", "GETHRA_DRC_TOTAL 3"))


@pytest.mark.proves("gate.drc")
def test_verdict_rules_listed_with_zero_count_fails():
    found = gate_failures([DrcResult("magic", "c", 0, {"LU.2": 2}), _res("klayout", 0)])
    assert found == ["magic counts 0 error(s) on c: {'LU.2': 2}"]


@pytest.mark.proves("gate.drc")
def test_magic_log_listing_errors_with_zero_count_is_not_clean(runs):
    """Magic once listed two LU.2 boxes under a total count of 0 (a row whose tap .mag was
    missing): such a log must not read as clean."""
    log = (runs.folder("magic", "gethra_drc__inv_1") / "magic_drc.log").read_text()
    rule = "GETHRA_DRC_RULE 2 N-diff distance to P-tap must be < 15.0um (LU.2)\n"
    damaged = log.replace("GETHRA_DRC_TOTAL 0", rule + "GETHRA_DRC_TOTAL 0")
    assert damaged != log
    try:
        res = drc.parse_magic_drc("gethra_drc__inv_1", damaged)
    except Undecided:
        return
    assert not res.clean, res


@pytest.mark.proves("gate.drc")
def test_magic_on_a_missing_cell_fails(runs):
    """No .mag for the cell: Magic makes a new empty cell, which must not pass."""
    folder = paths.BUILD / "t_drc" / "magic_missing_cell"
    shutil.rmtree(folder, ignore_errors=True)
    with pytest.raises(Undecided, match="Magic did not read cell gethra_drc__nothing"):
        drc.magic_drc("gethra_drc__nothing", runs.layout / "mag", paths.build("t_drc", folder.name))


@pytest.mark.proves("gate.drc")
def test_magic_on_a_truncated_subcell_fails(runs):
    """The INV's .mag cut in half: Magic reads a part of the row and must not pass it."""
    src = paths.BUILD / "t_drc" / "truncated_mag"
    shutil.rmtree(src, ignore_errors=True)
    shutil.copytree(runs.layout / "mag", src / "mag")
    inv = src / "mag" / "gethra_mt__inv_1.mag"
    inv.write_text(inv.read_text()[: len(inv.read_text()) // 2])
    with pytest.raises(Undecided, match="Magic could not read all of gethra_drc__inv_1"):
        drc.magic_drc("gethra_drc__inv_1", src / "mag", src / "run")


@pytest.mark.proves("gate.drc")
def test_magic_with_a_subcell_missing_fails(runs):
    """The tap's .mag missing: the row must not pass with two holes in it."""
    src = paths.BUILD / "t_drc" / "subcell_missing"
    shutil.rmtree(src, ignore_errors=True)
    shutil.copytree(runs.layout / "mag", src / "mag")
    (src / "mag" / "gethra_mt__tap_1.mag").unlink()
    with pytest.raises(Undecided, match="Magic could not read all of gethra_drc__inv_1"):
        drc.magic_drc("gethra_drc__inv_1", src / "mag", src / "run")


@pytest.mark.proves("gate.drc")
def test_klayout_missing_gds_raises(runs):
    with pytest.raises(MissingInput, match="GDS missing"):
        drc.klayout_drc("gethra_drc__inv_1", runs.layout / "gds" / "nothing.gds",
                        paths.build("t_drc", "klayout_missing_gds"))


@pytest.mark.proves("gate.drc")
def test_klayout_truncated_gds_fails(runs):
    folder = paths.BUILD / "t_drc" / "klayout_truncated_gds"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    data = (runs.layout / "gds" / "gethra_drc__inv_1.gds").read_bytes()
    (folder / "cut.gds").write_bytes(data[: len(data) // 2])
    with pytest.raises(Undecided):
        drc.klayout_drc("gethra_drc__inv_1", folder / "cut.gds", folder)


@pytest.mark.proves("gate.drc")
def test_truncated_lyrdb_is_undecided(runs):
    text = (runs.folder("klayout", "gethra_drc__inv_1") / "gethra_drc__inv_1.lyrdb").read_text()
    assert drc.parse_lyrdb("gethra_drc__inv_1", text).categories_run > 0
    with pytest.raises(Undecided):
        drc.parse_lyrdb("gethra_drc__inv_1", text[: len(text) // 2])


@pytest.mark.proves("gate.drc")
def test_lyrdb_without_categories_is_undecided(runs):
    text = (runs.folder("klayout", "gethra_drc__inv_1") / "gethra_drc__inv_1.lyrdb").read_text()
    empty = re.sub(r"<categories>.*</categories>\s*(?=<cells>)", "<categories>\n </categories>\n ",
                   text, count=1, flags=re.S)
    assert "<category>" not in empty and "<cells>" in empty
    with pytest.raises(Undecided, match="no rule category"):
        drc.parse_lyrdb("gethra_drc__inv_1", empty)


@pytest.mark.proves("gate.drc")
def test_lyrdb_without_items_section_is_undecided(runs):
    text = (runs.folder("klayout", "gethra_drc__inv_1") / "gethra_drc__inv_1.lyrdb").read_text()
    with pytest.raises(Undecided, match="lacks"):
        drc.parse_lyrdb("gethra_drc__inv_1", re.sub(r"<items>.*</items>", "", text, flags=re.S))


@pytest.mark.proves("gate.drc")
def test_klayout_deck_with_no_group_switched_on_is_undecided(runs):
    """The kit deck run as it comes (every rule group off) checks nothing: not a pass."""
    from gethra.signoff.run import run, tool
    folder = paths.BUILD / "t_drc" / "klayout_no_groups"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    report = folder / "r.lyrdb"
    deck = paths.kit("sky130A/libs.tech/klayout/drc/sky130A_mr.drc")
    gds_file = (runs.layout / "gds" / "gethra_drc__inv_1.gds").resolve()
    run([tool("klayout"), "-b", "-r", str(deck), "-rd", f"input={gds_file}", "-rd", "top_cell=gethra_drc__inv_1",
         "-rd", f"report={report}"], folder, folder / "klayout.log")
    assert report.exists(), "the deck wrote no report"
    with pytest.raises(Undecided, match="no rule category"):
        drc.parse_lyrdb("gethra_drc__inv_1", report.read_text())


@pytest.mark.proves("gate.drc")
@pytest.mark.parametrize("gone", TOOLS)
def test_missing_tool_fails(runs, monkeypatch, tmp_path, gone):
    monkeypatch.setenv("PATH", path_without(tmp_path, gone))
    folder = paths.build("t_drc", f"missing_{gone}")
    with pytest.raises(MissingInput, match=f"tool not found on PATH: {gone}"):
        if gone == "magic":
            drc.magic_drc("gethra_drc__inv_1", runs.layout / "mag", folder)
        else:
            drc.klayout_drc("gethra_drc__inv_1", runs.layout / "gds" / "gethra_drc__inv_1.gds", folder)
