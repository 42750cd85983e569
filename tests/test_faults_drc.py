"""Fault of Gethra specification, section 8: a spacing cut one grid step below its rule, caught by
Magic drc(full) and by the kit's KLayout deck, each on its own; the same edit exactly at the rule
passes both.

Each case edits a copy of a cell (a fresh cell from its generator, renamed) and places it between
taps in a row capped by rail ties, as the DRC gate places every cell; the copy and its row are
written under build/faults/<case>/. A single-item plant puts the cut copy in one slot of the
abutment array, the mirrored middle row, with every other slot clean.
"""
import dataclasses
import re
import shutil
import time

import pytest

from gethra import arrays, cells, paths, tech
from gethra.geometry import Cell
from gethra.signoff import drc
from gethra.writers import gds, mag
from tests.helpers import show_times

GRID = round(tech.grid() * 1000)


TIMES: list[str] = []


@pytest.fixture(scope="module", autouse=True)
def timings(request):
    yield
    show_times(request, TIMES)


def nm_rule(name: str) -> int:
    return round(tech.rule(name) * 1000)


def _one(cell: Cell, layer: str, net: str, pick=lambda r: True):
    found = [k for k, r in enumerate(cell.shapes) if getattr(r, "layer", "") == layer
             and getattr(r, "net", None) == net and pick(r)]
    assert len(found) == 1, f"{cell.name}: {len(found)} {layer} shapes of net {net}"
    return found[0]


def li_a_to_y(cell: Cell, gap: int) -> tuple[int, int]:
    """The li1 pad of A widened to the right until it is `gap` from the Y strap beside it (li.3).
    Returns the gap before and after the edit."""
    k = _one(cell, "locali", "A")
    a = cell.shapes[k]
    ys = [r for r in cell.rects() if r.layer == "locali" and r.net == "Y" and r.y0 < a.y1 and r.y1 > a.y0]
    x_y = min(r.x0 for r in ys)
    cell.shapes[k] = dataclasses.replace(a, x1=x_y - gap)
    return x_y - a.x1, x_y - cell.shapes[k].x1


def m1_sl_to_gndv(cell: Cell, gap: int) -> tuple[int, int]:
    """The met1 SL track (the full-width SL shape) widened downwards until it is `gap` from the
    GNDV rail (m1.2)."""
    k = _one(cell, "metal1", "SL", lambda r: r.x0 == 0 and r.x1 == cell.width)
    sl = cell.shapes[k]
    rail = cell.shapes[_one(cell, "metal1", "GNDV")]
    cell.shapes[k] = dataclasses.replace(sl, y0=rail.y1 + gap)
    return sl.y0 - rail.y1, cell.shapes[k].y0 - rail.y1


# case -> (edit, rule of the rule table, which is also the KLayout deck's category, the name that
# Magic's why text gives the same rule, the cells the edit fits)
GENERATORS = {"inv": cells.inv, "tap": cells.tap_cell, "railtie": cells.railtie}
CASES = {"li1_A_to_Y": (li_a_to_y, "li.3", "li.3", ["inv"]),
         "met1_SL_to_GNDV": (m1_sl_to_gndv, "m1.2", "met1.2", ["inv", "tap", "railtie"])}
CASE_CELLS = [(case, c) for case, v in sorted(CASES.items()) for c in v[3]]


def cut_copy(case: str, offset: int, function: str = "inv") -> Cell:
    """A copy of the cell with the case's gap set to its rule plus `offset` (nm), renamed."""
    edit, rule, _, _ = CASES[case]
    cell = GENERATORS[function]()
    cell.name = f"{cell.name}_{case}_{'m' if offset < 0 else 'p'}{abs(offset)}"
    before, after = edit(cell, nm_rule(rule) + offset)
    assert after == nm_rule(rule) + offset and before != after, (before, after)
    return cell


def run_both(top: Cell, case_dir) -> dict:
    shutil.rmtree(case_dir, ignore_errors=True)
    mag.write(top, case_dir / "mag")
    gds.write(top, case_dir / "gds" / f"{top.name}.gds")
    out = {}
    for tool in ("magic", "klayout"):
        t = time.monotonic()
        if tool == "magic":
            out[tool] = drc.magic_drc(top.name, case_dir / "mag", case_dir / "magic")
        else:
            out[tool] = drc.klayout_drc(top.name, case_dir / "gds" / f"{top.name}.gds", case_dir / "klayout")
        TIMES.append(f"{tool} drc {top.name}: {time.monotonic() - t:.1f} s")
    return out


def magic_names_rule(res, rule: str) -> bool:
    return bool(res.rules) and all(f"({rule})" in why for why in res.rules)


@pytest.mark.proves("fault.spacing_cut")
@pytest.mark.parametrize("case,function", CASE_CELLS)
def test_cut_one_grid_step_below_rule_fails_both_tools(case, function):
    _, rule, magic_rule, _ = CASES[case]
    row = arrays.between_taps(cut_copy(case, -GRID, function))
    res = run_both(row, paths.BUILD / "faults" / f"drc_{function}_{case}_below")
    assert res["magic"].total > 0 and magic_names_rule(res["magic"], magic_rule), res["magic"].rules
    assert res["klayout"].categories_run > 0
    assert res["klayout"].total > 0 and set(res["klayout"].rules) == {rule}, res["klayout"].rules


@pytest.mark.proves("fault.spacing_cut")
@pytest.mark.parametrize("case,function", CASE_CELLS)
def test_same_edit_exactly_at_rule_passes_both_tools(case, function):
    row = arrays.between_taps(cut_copy(case, 0, function))
    res = run_both(row, paths.BUILD / "faults" / f"drc_{function}_{case}_at")
    assert res["magic"].total == 0 and not res["magic"].rules, res["magic"].rules
    assert res["klayout"].categories_run > 0
    assert res["klayout"].total == 0, res["klayout"].rules


# --- single-item plant: one slot of the array carries the cut ---------------------------------------

PLANT_SLOT = "r1_3_inv"        # middle row (mirrored, FS)


def planted_array(offset: int) -> tuple[Cell, tuple]:
    top = arrays.abutment_array()
    insts = [i for i in top.instances if i.name == PLANT_SLOT]
    assert len(insts) == 1 and insts[0].orient == "FS"
    insts[0].cell = cut_copy("li1_A_to_Y", offset)
    assert sum(i.cell.name.startswith("gethra_mt__inv_1_") for i in top.instances) == 1
    i = insts[0]
    return top, (i.x, i.y, i.x + i.cell.width, i.y + i.cell.height)


def klayout_item_cells(report) -> list[str]:
    """The cell that each item of a .lyrdb was found in."""
    items = re.search(r"<items>(.*)</items>", report.read_text(), re.S).group(1)
    return re.findall(r"<item>.*?<cell>(.*?)</cell>", items, re.S)


def magic_boxes_nm(log) -> list[tuple[int, ...]]:
    """Magic's error boxes (GETHRA_DRC_BOX, in .mag units of 5 nm, top-cell coordinates)."""
    return [tuple(int(v) * 5 for v in b) for b in re.findall(r"^GETHRA_DRC_BOX (\S+) (\S+) (\S+) (\S+)$",
                                                             log.read_text(), re.M)]


@pytest.mark.proves("gate.drc", "fault.spacing_cut")
def test_single_cut_slot_in_the_array_fails_both_tools():
    top, box = planted_array(-GRID)
    case_dir = paths.BUILD / "faults" / "drc_array_plant_below"
    res = run_both(top, case_dir)
    assert res["magic"].total > 0 and magic_names_rule(res["magic"], "li.3"), res["magic"].rules
    assert res["klayout"].total > 0 and set(res["klayout"].rules) == {"li.3"}, res["klayout"].rules
    copy = [i.cell.name for i in top.instances if i.name == PLANT_SLOT][0]
    found_in = klayout_item_cells(case_dir / "klayout" / f"{top.name}.lyrdb")
    assert found_in and set(found_in) == {copy}, found_in
    boxes = magic_boxes_nm(case_dir / "magic" / "magic_drc.log")
    assert boxes and all(box[0] <= b[0] and box[1] <= b[1] and b[2] <= box[2] and b[3] <= box[3]
                         for b in boxes), (box, boxes)


@pytest.mark.proves("gate.drc", "fault.spacing_cut")
def test_same_slot_at_rule_leaves_the_array_clean():
    top, _ = planted_array(0)
    res = run_both(top, paths.BUILD / "faults" / "drc_array_plant_at")
    assert res["magic"].total == 0 and not res["magic"].rules, res["magic"].rules
    assert res["klayout"].total == 0 and res["klayout"].categories_run > 0, res["klayout"].rules


# --- the core's own rule check -------------------------------------------------------------------

@pytest.mark.proves("core.rules")
@pytest.mark.parametrize("case,function", CASE_CELLS)
def test_core_rule_check_sees_the_cut(case, function):
    from gethra import rulecheck
    rule = CASES[case][1]
    below = rulecheck.check(cut_copy(case, -GRID, function))
    assert below and all(v.rule == rule for v in below), below
    assert rulecheck.check(cut_copy(case, 0, function)) == []
