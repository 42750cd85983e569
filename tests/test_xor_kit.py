"""Tests of the kit XOR gate (gethra/xor_kit.py; Gethra specification, section 7.6).

Plants are GDS files written here with gdstk, each from a copy of a kit cell made at run time in
a temporary folder (never committed). One KLayout run compares them all (fixture `result`).
"""
import subprocess
import sys

import gdstk
import numpy as np
import pytest

from gethra import LIBRARY, cells, coverage, paths, tech, xor_kit
from gethra.tech import layers

pytestmark = pytest.mark.proves("gate.xor_kit")

CELLS = [c.name for c in cells.all_cells()]    # the cell list: the gate runs on every cell's GDS
GRID = tech.grid()    # um, values.toml [process] grid_um
OTHER = "sky130_fd_sc_hd__nand2_1"


def gds(name):
    return tuple(layers()["gds"][name])


def write(cell, path):
    lib = gdstk.Library()
    lib.add(cell, *cell.dependencies(True))
    lib.write_gds(path)
    return path


def read_cell(path):
    return gdstk.read_gds(path).top_level()[0]


def free_square(cell, layer):
    """A GRID-sized square inside the box of the compared layers where `layer` has no shape."""
    boxes = [p.bounding_box() for name in xor_kit.LAYERS
             for p in cell.get_polygons(layer=gds(name)[0], datatype=gds(name)[1])]
    (x0, y0), (x1, y1) = np.min([b[0] for b in boxes], axis=0), np.max([b[1] for b in boxes], axis=0)
    xs = x0 + GRID / 2 + GRID * np.arange(round((x1 - x0) / GRID))
    ys = y0 + GRID / 2 + GRID * np.arange(round((y1 - y0) / GRID))
    pts = np.stack(np.meshgrid(xs, ys), axis=-1).reshape(-1, 2)
    pts = pts[np.argsort(np.hypot(*(pts - [(x0 + x1) / 2, (y0 + y1) / 2]).T))]
    polys = cell.get_polygons(layer=gds(layer)[0], datatype=gds(layer)[1])
    inside = np.array(gdstk.inside(pts, polys) if polys else [False] * len(pts))
    assert not inside.all(), f"no free {GRID} um square on {layer} in {cell.name}"
    x, y = pts[int(np.argmin(inside))]
    return gdstk.rectangle((x - GRID / 2, y - GRID / 2), (x + GRID / 2, y + GRID / 2),
                           layer=gds(layer)[0], datatype=gds(layer)[1])


def own_cell(name="own_cell"):
    """A cell drawn here, 1.38 x 3.2 um on the compared layers like the kit's inv_1, unlike any kit cell."""
    cell = gdstk.Cell(name)
    for layer, (a, b) in [("met1", ((0, -0.24), (1.38, 0.24))), ("met1", ((0, 2.48), (1.38, 2.96))),
                          ("diff", ((0.2, 0.4), (1.2, 0.9))), ("diff", ((0.2, 1.6), (1.2, 2.3))),
                          ("poly", ((0.6, 0.2), (0.75, 2.5)))]:
        cell.add(gdstk.rectangle(a, b, layer=gds(layer)[0], datatype=gds(layer)[1]))
    return cell


@pytest.fixture(scope="module")
def kit_gds():
    return paths.kit(xor_kit.KIT_GDS)


@pytest.fixture(scope="module")
def plants(tmp_path_factory, kit_gds):
    folder = tmp_path_factory.mktemp("xor_plants")
    control = xor_kit.copy_kit_cell(kit_gds, xor_kit.CONTROL, folder / "control.gds")
    made = {"control": control}
    for layer in xor_kit.LAYERS:
        cell = read_cell(control)
        cell.name = f"plant_{layer}_5nm"
        cell.add(free_square(cell, layer))
        made[f"{layer}_5nm"] = write(cell, folder / f"{layer}_5nm.gds")
    for name, ref in [("shifted", dict(origin=(10.005, -3.2))),
                      ("mirrored", dict(origin=(0, 0), x_reflection=True)),
                      ("turned", dict(origin=(0, 0), rotation=np.pi))]:
        top = gdstk.Cell(f"plant_{name}")
        top.add(gdstk.Reference(read_cell(control), **ref))
        made[name] = write(top, folder / f"{name}.gds")
    extra = read_cell(control)
    extra.name = "plant_extra_li1"
    extra.add(gdstk.rectangle((0, 0), (1.38, 2.72), layer=gds("li1")[0], datatype=gds("li1")[1]))
    made["extra_li1"] = write(extra, folder / "extra_li1.gds")
    renamed = read_cell(xor_kit.copy_kit_cell(kit_gds, OTHER, folder / "other.gds"))
    renamed.name = f"{LIBRARY}__fake_1"
    made["renamed"] = write(renamed, folder / "renamed.gds")
    made["own"] = write(own_cell(), folder / "own.gds")
    li1_only = gdstk.Cell("plant_li1_only")
    li1_only.add(gdstk.rectangle((0, 0), (1, 1), layer=gds("li1")[0], datatype=gds("li1")[1]))
    made["li1_only"] = write(li1_only, folder / "li1_only.gds")
    made["folder"] = folder
    return made


NAMES = ["control", "diff_5nm", "poly_5nm", "met1_5nm", "shifted", "mirrored", "turned",
         "extra_li1", "renamed", "own", "li1_only"]


@pytest.fixture(scope="module")
def result(plants, kit_gds):
    got = xor_kit.compare([plants[n] for n in NAMES], kit_gds, plants["folder"] / "run")
    return {name: entry["cells"] for name, entry in zip(NAMES, got["files"])} | {"_all": got}


def equal_to(cells):
    return {(e["kit_cell"], e["orientation"]) for c in cells for e in c["equal"]}


def test_kit_cells_are_counted(result):
    got = result["_all"]
    assert got["kit_cells"] > 400 and got["kit_cells"] == len(got["kit_cell_names"])
    assert xor_kit.CONTROL in got["kit_cell_names"]


def test_kit_cell_copy_is_equal_to_itself(result):
    assert (xor_kit.CONTROL, "r0") in equal_to(result["control"])


@pytest.mark.parametrize("layer", xor_kit.LAYERS)
def test_one_5nm_shape_on_one_layer_makes_cells_unequal(result, layer):
    [cell] = result[f"{layer}_5nm"]
    assert equal_to([cell]) == set()
    [pair] = [p for p in cell["same_size"] if p["kit_cell"] == xor_kit.CONTROL]
    want = [GRID * GRID if name == layer else 0.0 for name in xor_kit.LAYERS]
    assert pair["xor_area_um2_r0"] == pytest.approx(want, abs=1e-9)


@pytest.mark.parametrize("name, orientation", [("shifted", "r0"), ("mirrored", "m0"), ("turned", "r180"),
                                               ("extra_li1", "r0")])
def test_moved_turned_or_extended_copy_is_still_equal(result, name, orientation):
    assert (xor_kit.CONTROL, orientation) in equal_to(result[name])


def test_own_cell_of_the_same_size_is_xored_and_unequal(result):
    [cell] = result["own"]
    assert cell["size_um"] == pytest.approx([1.38, 3.2])
    assert xor_kit.CONTROL in [p["kit_cell"] for p in cell["same_size"]]
    assert equal_to([cell]) == set()


def test_verdict_fails_on_a_renamed_kit_cell_among_unequal_cells(result, plants):
    names = ["own", "renamed", "diff_5nm"]
    verdict = xor_kit.judge(subset(result, *names), [plants[n] for n in names])
    assert verdict.problems == [f"{LIBRARY}__fake_1 equals kit cell {OTHER} (r0)"]


def test_verdict_passes_on_own_cell(result, plants):
    verdict = xor_kit.judge(subset(result, "own"), [plants["own"]])
    assert verdict.passed, verdict.text


def test_verdict_fails_when_the_control_is_not_equal(result, plants):
    bad = subset(result, "own")
    bad["files"][0] = bad["files"][1]          # the control row replaced by a cell that is no copy
    verdict = xor_kit.judge(bad, [plants["own"]])
    assert verdict.problems == [f"control: the copy of {xor_kit.CONTROL} was not reported equal to itself"]


def test_verdict_fails_on_a_file_with_no_compared_shape(result, plants):
    verdict = xor_kit.judge(subset(result, "li1_only"), [plants["li1_only"]])
    assert verdict.problems == ["plant_li1_only: no shape on diff/poly/met1: nothing to compare"]


def subset(result, *names):
    """The KLayout result cut down to the control and the named plants, in that order."""
    got = result["_all"]
    return got | {"files": [got["files"][NAMES.index(n)] for n in ("control", *names)]}


def test_gate_end_to_end_passes_on_own_cell(plants, tmp_path):
    verdict = xor_kit.gate([plants["own"]], run_dir=tmp_path)
    assert verdict.passed, verdict.text
    assert (tmp_path / "control" / f"{xor_kit.CONTROL}.gds").is_file()
    assert "kit XOR gate: PASS" in (tmp_path / "report.txt").read_text()


def test_kit_file_without_kit_cells_fails(plants, tmp_path):
    got = xor_kit.compare([plants["control"], plants["own"]], plants["own"], tmp_path)
    verdict = xor_kit.judge(got, [plants["own"]])
    assert f"the kit file holds no {xor_kit.KIT_PREFIX}* cell: nothing was compared" in verdict.problems
    assert any(p.startswith("control:") for p in verdict.problems)


def test_garbled_kit_file_fails(plants, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a GDS file\n" * 20)
    with pytest.raises(xor_kit.XorError, match="KLayout XOR failed"):
        xor_kit.compare([plants["own"]], garbled, tmp_path / "run")


def test_missing_inputs_fail(plants, tmp_path):
    with pytest.raises(paths.MissingInput, match="GDS missing"):
        xor_kit.compare([tmp_path / "none.gds"], plants["control"], tmp_path)
    with pytest.raises(paths.MissingInput, match="GDS missing"):
        xor_kit.compare([plants["own"]], tmp_path / "none.gds", tmp_path)
    with pytest.raises(paths.MissingInput, match="kit cell nokit__inv_1"):
        xor_kit.copy_kit_cell(plants["own"], "nokit__inv_1", tmp_path / "x.gds")
    with pytest.raises(paths.MissingInput, match="no Gethra cell GDS"):
        xor_kit.gate([], run_dir=tmp_path)


def test_missing_klayout_fails(plants, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(xor_kit.tools.MissingTool, match="klayout"):
        xor_kit.compare([plants["own"]], plants["control"], tmp_path)


@coverage.covers("gate.xor_kit", *CELLS)
def test_gethra_cells_equal_no_kit_cell():
    """The gate itself, on the cells of `make cells` (built here when build/gds lacks one)."""
    wanted = [paths.BUILD / "gds" / f"{c}.gds" for c in CELLS]
    if not all(p.is_file() for p in wanted):
        done = subprocess.run([sys.executable, "-m", "gethra.build", "cells"], capture_output=True,
                              text=True, stdin=subprocess.DEVNULL, cwd=paths.ROOT, timeout=1200)
        assert done.returncode == 0, f"`python3 -m gethra.build cells` failed:\n{done.stdout}{done.stderr}"
    missing = [p.name for p in wanted if not p.is_file()]
    assert not missing, f"cell GDS missing under build/gds: {missing}"
    verdict = xor_kit.gate()
    print(verdict.text)
    assert {p.stem for p in xor_kit.gethra_gds()} >= set(CELLS)
    assert verdict.passed, verdict.text
