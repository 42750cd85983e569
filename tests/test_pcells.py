"""PCells (Gethra specification, sections 2.2, 2.4, 4.2): the fingered FET over a grid of W, fingers
and L for each of the four devices, taps, contact arrays and via stacks. Each sample is written by
both writers and must be clean in Magic drc(full), the kit KLayout deck and the core's own check;
each FET sample must match, in netgen, the device its parameters describe."""
import pytest

from gethra import arrays, paths, pcells, rulecheck, tech
from gethra.geometry import Cell
from gethra.signoff import drc, lvs
from gethra.writers import gds, mag

DEVICES = tech.values()["process"]["devices"]


def _write(cell: Cell, folder):
    mag.write(cell, folder)
    gds.write(cell, folder / f"{cell.name}.gds")


def _drc(cell: Cell, tag: str):
    folder = paths.build("test_pcells", tag)
    _write(cell, folder)
    m = drc.magic_drc(cell.name, folder, folder / "magic")
    k = drc.klayout_drc(cell.name, folder / f"{cell.name}.gds", folder / "klayout")
    return m, k


def _min_l(device: str) -> float:
    return tech.values()["process"]["min_l_um"][device]


def _per_device():
    """Each device's cases prove that device's checklist item."""
    return [pytest.param(d, marks=pytest.mark.proves(f"pcell.fet.{d}"), id=d) for d in DEVICES]


@pytest.mark.parametrize("device", _per_device())
def test_fet_grid_is_drc_and_lvs_clean(device):
    samples = [(w, round(_min_l(device) + dl, 3), nf) for w, nf, dl in arrays.pcell_grid()]
    cells = [arrays.fet_sample(device, w, l, nf) for w, l, nf in samples]
    top = Cell(f"gethra_sample__grid_{device}", 0, 0)
    x = 0
    for s in cells:
        top.place(s, s.name, x / 1000, 0)
        x += s.width + 1000
    top.width, top.height = x, max(s.height for s in cells)
    m, k = _drc(top, f"grid_{device}")
    assert m.clean and k.clean, (m.rules, k.rules)
    assert k.categories_run > 0
    assert rulecheck.check(top) == []
    folder = paths.build("test_pcells", f"grid_{device}")
    for (w, l, nf), cell in zip(samples, cells):
        sch = folder / f"{cell.name}.schematic.spice"
        sch.write_text(arrays.fet_sample_schematic(device, w, l, nf))
        r = lvs.lvs(cell.name, folder, sch, folder / "lvs" / cell.name)
        assert r.clean, (cell.name, r.errors)


@pytest.mark.parametrize("device", _per_device())
def test_below_minimum_l_or_w_is_a_clear_error_and_writes_no_file(device, tmp_path):
    proc = tech.values()["process"]
    min_l, min_w = proc["min_l_um"][device], proc["min_w_um"][device]
    for w, l, what, limit in ((min_w, round(min_l - 0.005, 3), "L", min_l),
                              (round(min_w - 0.005, 3), min_l, "W", min_w)):
        with pytest.raises(pcells.BelowMinimum) as e:
            arrays.fet_sample(device, w, l, 1)
        assert f"{what} = " in str(e.value) and f"{limit} um" in str(e.value), str(e.value)
        cell = Cell("x", 1000, 1000)
        with pytest.raises(pcells.BelowMinimum):
            pcells.fet(cell, device, w, l, 1)
        assert cell.shapes == [], "the PCell drew shapes before refusing"
        folder = tmp_path / what
        with pytest.raises(pcells.BelowMinimum):
            _write(arrays.fet_sample(device, w, l, 1), folder)
        assert not folder.exists() or not any(folder.iterdir())
    arrays.fet_sample(device, min_w, min_l, 1)  # at the minimum itself the PCell draws


@pytest.mark.proves("pcell.tap")
@pytest.mark.parametrize("kind", ["n", "p"])
def test_tap_pcell_is_drc_clean(kind):
    cell = arrays.tap_sample(kind)
    m, k = _drc(cell, f"tap_{kind}")
    assert m.clean and k.clean and k.categories_run > 0, (m.rules, k.rules)
    assert rulecheck.check(cell) == []


@pytest.mark.proves("core.contacts_vias")
def test_contact_arrays_and_via_stacks_are_drc_clean():
    cell = arrays.contacts_sample()
    m, k = _drc(cell, "contacts")
    assert m.clean and k.clean and k.categories_run > 0, (m.rules, k.rules)
    assert rulecheck.check(cell) == []
    kinds = {r.layer for r in cell.rects()}
    assert {"psubdiffcont", "viali", "via1", "metal2"} <= kinds


@pytest.mark.proves("core.contacts_vias")
def test_via_stack_spacing_cut_is_caught():
    """Two via stacks one grid step closer than their met1 pads allow: every check sees it."""
    cell = Cell("gethra_sample__stack_cut", 3000, 2000)
    pitch = pcells.r("via.1a") + 2 * pcells.r("via.5a") + pcells.r("m1.2") - 5
    for i in range(2):
        pcells.via_stack(cell, 1000 + i * pitch, 1000, "metal2", f"n{i}")
    assert any(v.rule == "m1.2" for v in rulecheck.check(cell))
    m, k = _drc(cell, "stack_cut")
    assert not m.clean and "m1.2" in k.rules, (m.rules, k.rules)
