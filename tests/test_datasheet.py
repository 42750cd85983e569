"""Datasheets and the spine report (Gethra specification, section 4.6; issue 2's docs/spine.md):
one per cell, each equal to what the committed Liberty files and the cell generators give now,
each naming the run that made its figures."""
import re

import pytest

from gethra import cells, datasheet, paths

pytestmark = pytest.mark.proves("view.datasheet")


def normalise(text: str) -> str:
    """The commit a document was made at is the one before it was committed: compare without it."""
    return re.sub(r"commit (?:[0-9a-f]{7,40}|unknown)", "commit <made at>", text.replace("\r\n", "\n"))


def same(committed: str, regenerated: str) -> bool:
    return normalise(committed) == normalise(regenerated)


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
        assert re.search(r"commit [0-9a-f]{7,}", text), path.name
        assert "python3 -m gethra.charz lib" in text or "`make lib`" in text, path.name
        assert "compare point" in text.lower(), path.name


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
