"""Datasheets and the spine report (Gethra specification, sections 4.6 and 6.4): one per cell, each
equal to what the committed Liberty files, kit bench files and cell generators give now (byte for
byte: the run they name is the one their Liberty files record, so writing them again changes
nothing), with three columns per corner and the FO4 delays."""
import re

import pytest

from gethra import cells, datasheet, paths

pytestmark = pytest.mark.proves("view.datasheet")


def same(committed: str, regenerated: str) -> bool:
    return committed.replace("\r\n", "\n") == regenerated


@pytest.mark.parametrize("cell", cells.all_cells(), ids=lambda c: c.name)
def test_each_cell_has_its_datasheet_as_regenerated(cell):
    path = paths.ROOT / "docs" / "datasheets" / f"{cell.name}.md"
    assert path.is_file(), f"no datasheet for {cell.name}"
    assert same(path.read_text(), datasheet.datasheet(cell)), f"{path.name} is stale: run `make datasheets`"


def test_spine_report_as_regenerated():
    path = paths.ROOT / "docs" / "spine.md"
    assert path.is_file()
    assert same(path.read_text(), datasheet.spine_report()), "docs/spine.md is stale: run `make datasheets`"


def test_figures_name_their_run():
    for path in [paths.ROOT / "docs" / "spine.md", paths.ROOT / "docs" / "datasheets" / "gethra_mt__inv_1.md"]:
        text = path.read_text()
        assert re.search(r"run of commit [0-9a-f]{12}, \d{4}-\d\d-\d\d", text), path.name
        assert "python3 -m gethra.charz lib" in text or "`make lib`" in text, path.name
        assert "compare point" in text.lower(), path.name


def test_three_columns_per_corner_and_fo4():
    text = (paths.ROOT / "docs" / "spine.md").read_text()
    for corner in datasheet.corners():
        assert f"Corner {corner} (" in text, corner
    head = next(l for l in text.splitlines() if l.startswith("| figure | Gethra"))
    for kit in ("inv_1", "lpflow_clkinvkapwr_1"):
        assert f"{kit} on Gethra's bench" in head and f"{kit}, kit Liberty" in head
    assert "| FO4 delay, mean of the edges (ns) |" in text
    assert "seen 12 to 33" not in text


@pytest.mark.parametrize("a,b", [(0.1, 0.3), (0.3, 0.1)])
def test_fo4_mean_and_energy_totals_in_both_orders(a, b):
    f = datasheet.with_totals({"rise_power": a, "fall_power": -b}, 1.5)
    load = datasheet.tech.values()["characterisation"]["compare_load_pf"]
    assert f["internal_per_cycle"] == pytest.approx(a - b)
    assert f["energy_per_cycle"] == pytest.approx(a - b + load * 1.5 ** 2)


def test_a_changed_figure_or_a_missing_row_is_caught():
    good = datasheet.spine_report()
    row = next(ln for ln in good.splitlines() if ln.startswith("| cell_rise"))
    numbers = re.findall(r"\d+\.\d+", row)
    changed = good.replace(row, row.replace(numbers[0], str(float(numbers[0]) * 2), 1))
    assert not same(changed, good)
    assert not same(good.replace(row + "\n", ""), good)


def test_interpolation_is_exact_on_points_and_linear_between():
    from gethra import liberty
    tbl = liberty.parse('library (x) { t (y) { index_1 ("1, 2"); index_2 ("10, 20"); '
                        'values ("1, 3", "5, 7"); } }').one("t")
    assert datasheet.interpolate(tbl, 1, 10) == 1 and datasheet.interpolate(tbl, 2, 20) == 7
    assert datasheet.interpolate(tbl, 1.5, 15) == pytest.approx(4.0)
    assert datasheet.interpolate(tbl, 2, 10) == 5 and datasheet.interpolate(tbl, 1, 20) == 3


@pytest.mark.parametrize("ratios", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 3.0, 1.0]])
def test_spread_is_least_and_greatest_in_any_order(ratios):
    assert datasheet.spread(ratios) == (1.0, 3.0)


def test_the_reports_claims_hold():
    """docs/spine.md says Gethra's INV is faster into the compare load, slower in FO4, with about
    1.5 times the input capacitance of the kit inverter on the same bench, at tt and ss."""
    for corner in ("tt", "ss"):
        g, k = datasheet.gethra_column(corner), datasheet.bench_column(corner, "sky130_fd_sc_hd__inv_1")
        assert g["cell_rise"] < k["cell_rise"] and g["cell_fall"] < k["cell_fall"], corner
        assert g["fo4_ns"] > k["fo4_ns"], corner
        assert 1.35 < g["capacitance"] / k["capacitance"] < 1.65, corner
