"""Liberty at the corners CI does not run, ff, sf and fs (Gethra specification, section 6.3), made
by `make corners`: the committed files equal a fresh characterisation within the regeneration
limits of section 7.5, OpenSTA reads them, and the corners order the INV's edges as their models
say (the kit's sf is fast nMOS and slow pMOS: checked by simulation, not by name)."""
import re
from pathlib import Path

import pytest

from gethra import charz, datasheet, liberty, paths, tech

pytestmark = pytest.mark.proves("view.liberty.ff_sf_fs")
CORNERS = [c for c, v in tech.values()["corners"].items() if not v["in_ci"]]


def committed(corner: str) -> Path:
    return paths.VIEWS / "lib" / f"gethra_mt__{corner}.lib"


def inv_edges(corner: str) -> tuple[float, float]:
    f = datasheet.figures(liberty.read(committed(corner)).one("cell", "gethra_mt__inv_1"), "Y", "A")
    return f["cell_rise"], f["cell_fall"]


@pytest.fixture(scope="module")
def regenerated():
    out = paths.build("test_corners")
    return {c: charz.make_lib(c, out_dir=out, run_dir=paths.build("test_corners", "run", c)) for c in CORNERS}


def test_the_corners_are_the_ones_ci_does_not_run():
    assert sorted(CORNERS) == ["ff", "fs", "sf"]


def test_make_target_makes_them():
    rule = re.search(r"^corners:.*\n((?:\t.*\n)+)", (paths.ROOT / "Makefile").read_text(), re.M)
    assert rule, "no corners target in the Makefile"
    assert all(f"--corner {c}" in rule.group(1) for c in CORNERS)


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_equals_regenerated(regenerated, corner):
    assert committed(corner).is_file(), f"{committed(corner).name} missing: run `make corners`"
    assert liberty.compare(committed(corner), regenerated[corner]) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads_it(corner):
    r = liberty.sta_check(committed(corner))
    assert r.problems == [], r.problems


def order_problems(rise: dict, fall: dict) -> list[str]:
    """How the corners' INV edges break the order their models give ([] when they keep it)."""
    out = []
    for name, d in (("rise", rise), ("fall", fall)):
        if not d["ff"] < d["tt"] < d["ss"]:
            out.append(f"{name}: not ff < tt < ss: {d}")
    # sf: fast nMOS (the falling output quicker than at tt), slow pMOS (rising slower); fs the reverse
    if not fall["sf"] < fall["tt"] < fall["fs"]:
        out.append(f"fall: not sf < tt < fs: {fall}")
    if not rise["fs"] < rise["tt"] < rise["sf"]:
        out.append(f"rise: not fs < tt < sf: {rise}")
    return out


def test_corners_order_the_edges():
    names = ["ff", "tt", "ss", "sf", "fs"]
    rise = {c: inv_edges(c)[0] for c in names}
    fall = {c: inv_edges(c)[1] for c in names}
    assert order_problems(rise, fall) == []


@pytest.mark.parametrize("a, b", [("sf", "fs"), ("ff", "ss"), ("tt", "sf")])
def test_ordering_fails_when_two_corners_trade_files(a, b):
    names = ["ff", "tt", "ss", "sf", "fs"]
    rise = {c: inv_edges(c)[0] for c in names}
    fall = {c: inv_edges(c)[1] for c in names}
    rise[a], rise[b] = rise[b], rise[a]
    fall[a], fall[b] = fall[b], fall[a]
    assert order_problems(rise, fall) != []
