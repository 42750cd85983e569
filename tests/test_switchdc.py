"""Stated DC tests of the switch cells and the switched rows (gethra/signoff/switchdc.py, run in the
session of gethra/signoff/pexsim.py; Gethra specification, sections 4.3, 7.3 and 8).

The gate's results come from the session fixture `pexsim_good` (conftest.py, tests/pexsim_run.py):
one ngspice process per CI corner for every bench. The damaged copies of section 8 (the patch files
of tests/cases/faults/switch/, applied by tests/faults.py to a copy of the package) are extracted
at tt and simulated together in one more ngspice process, beside two good switch cells:
- a switch whose gate is tied to its on level (stuck_on_hdr, stuck_on_ftr): the asleep DC test
  fails. The checklist's fault.switch_stuck_on names the sleep bench of section 6.3.1: that case is
  tests/test_rowbench.py::test_switch_stuck_on_fails_the_sleep_bench;
- a switched row with its one switch cell left out (missing_hdr, missing_ftr), which leaves the
  virtual rail no other path: the row's DC test fails (fault.switch_missing).
"""
import shutil

import pytest

from gethra import coverage, ngspice, paths
from gethra.signoff import pexsim, switchdc
from gethra.signoff.simbase import data
from tests import faults
from tests.pexsim_run import CORNERS, extract_all, timed

SWITCHES = data()["switch_dc"]["cells"]
ROWS = list(data()["switch_rows"]["row"])
HEADER, FOOTER = data()["switch_dc"]["header"], data()["switch_dc"]["footer"]
PATCHES = faults.FAULTS / "switch"


def item(cell: str) -> str:
    """The checklist item of a switch cell, or of the switch cells a row holds."""
    spec = data()["switch_rows"]["row"].get(cell)
    first = spec["switches"][0] if spec else cell
    return "cell.hdr" if first.startswith(HEADER["prefix"]) else "cell.ftr"


def cases(names: list[str]):
    return [pytest.param(c, n, marks=[pytest.mark.proves("gate.pex_sim", item(n)),
                                      coverage.covers("gate.pex_sim", n)], id=f"{c}-{n}")
            for c in CORNERS for n in names]


def verdict_of(good, corner: str, what: str):
    found = [v for v in good[corner][0] if v.what == what]
    assert len(found) == 1, f"{len(found)} verdicts '{what}' at {corner}"
    return found[0]


# ---------------------------------------------------------------- the gate on the good cells

@pytest.mark.parametrize("corner, cell", cases(SWITCHES))
def test_switch_dc(pexsim_good, corner, cell):
    """Awake the current at the stated drop is at least the stated one; asleep the leakage at full
    |Vds| at most the stated one (pexsim.toml [switch_dc])."""
    v = verdict_of(pexsim_good, corner, f"switch DC {cell}")
    assert v.ok, v.line()
    on, r_on, off = v.levels
    lim = switchdc.limits(cell, corner)
    print(f"[switchdc test] {cell} {corner}: {on:.5g} A at {lim['drop'] * 1e3:g} mV (on-resistance "
          f"{r_on:.5g} ohm, at most {lim['r_on_max']:.5g}); asleep {off:.5g} A (at most {lim['i_off_max']:.4g})")
    assert on > 0 and off >= 0


@pytest.mark.parametrize("corner, row", cases(ROWS))
def test_switched_row_dc_and_structure(pexsim_good, corner, row):
    """Awake: VDDV and GNDV within the stated drop at every INV, Y the complement of A at both input
    patterns; asleep: the virtual supply falls, the VDD current drops; the structure as stated."""
    dc = verdict_of(pexsim_good, corner, f"switched row DC {row}")
    structure = verdict_of(pexsim_good, corner, f"switched row structure {row}")
    assert dc.ok, dc.line()
    assert structure.ok, structure.line()
    assert len(dc.levels) == 2 * data()["switch_rows"]["inv_count"] + data()["switch_rows"]["inv_count"] + 1


@pytest.mark.proves("gate.pex_sim")
def test_every_switch_cell_and_switched_row_is_simulated(pexsim_good):
    for c in CORNERS:
        whats = [v.what for v in pexsim_good[c][0]]
        assert [w for w in whats if w.startswith("switch DC ")] == [f"switch DC {s}" for s in SWITCHES]
        assert [w for w in whats if w.startswith("switched row DC ")] == [f"switched row DC {r}" for r in ROWS]


def test_switch_limits_come_from_the_data():
    """hdr_7 at tt: 50 mV, 6800 ohm um / 7 um, 2.0 pA/um x 7 um (pexsim.toml)."""
    lim = switchdc.limits("gethra_mt__hdr_7", "tt")
    assert lim["drop"] == pytest.approx(0.05)
    assert lim["r_on_max"] == pytest.approx(HEADER["ron_w_max_ohm_um"]["tt"] / 7)
    assert lim["i_on_min"] == pytest.approx(0.05 * 7 / HEADER["ron_w_max_ohm_um"]["tt"])
    assert lim["i_off_max"] == pytest.approx(HEADER["ioff_max_pA_per_um"]["tt"] * 7e-12)
    assert switchdc.limits("gethra_mt__ftr_10", "ss")["r_on_max"] == pytest.approx(FOOTER["ron_w_max_ohm_um"]["ss"] / 10)
    with pytest.raises(KeyError, match="neither a header nor a footer"):
        switchdc.limits("gethra_mt__inv_1", "tt")
    with pytest.raises(KeyError, match="nokit"):
        switchdc.limits("gethra_mt__hdr_7", "nokit")


# ---------------------------------------------------------------- judging: each limit on both sides

def raw_switch(cell: str, on: float, off: float) -> dict:
    t = switchdc.tag(cell)
    return {f"sw_{t}_on": on, f"sw_{t}_off": off}


@pytest.mark.proves("gate.pex_sim")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("cell", ["gethra_mt__hdr_7", "gethra_mt__ftr_10"])
def test_switch_limits_each_side(corner, cell):
    """An on-current one permille above its least value and an off-current one permille below its
    greatest pass; one permille past either fails; a leak of either sign counts."""
    lim = switchdc.limits(cell, corner)
    on, off = lim["i_on_min"], lim["i_off_max"]
    judge = lambda a, b: switchdc.judge_switch(corner, cell, raw_switch(cell, a, b)).ok
    assert judge(1.001 * on, 0.999 * off)
    assert not judge(0.999 * on, 0.999 * off)
    assert not judge(1.001 * on, 1.001 * off)
    assert not judge(1.001 * on, -1.001 * off)
    assert not judge(-1.001 * on, 0.999 * off)          # current the wrong way through the switch
    assert not judge(float("nan"), 0.999 * off)
    assert not judge(1.001 * on, float("nan"))
    for gone in raw_switch(cell, on, off):
        short = {k: v for k, v in raw_switch(cell, 1.001 * on, 0.999 * off).items() if k != gone}
        assert not switchdc.judge_switch(corner, cell, short).ok


def raw_row(row: str, vdd: float, **change) -> dict:
    """A good operating-point set of a switched row: Y at its levels, rails on their true rails,
    asleep the virtual supply at half VDD and the VDD current at a thousandth."""
    t, n = switchdc.tag(row), data()["switch_rows"]["inv_count"]
    raw = {f"{t}_s1_idd": 1e-9, f"{t}_sleep_idd": 1e-9 * 1e-3 * 0.5}
    for s in (0, 1):
        for k in range(1, n + 1):
            raw.update({f"{t}_s{s}_y{k}": vdd * (1 - switchdc.pattern(k, s)), f"{t}_s{s}_vddv{k}": vdd,
                        f"{t}_s{s}_gndv{k}": 0.0})
    for k in range(1, n + 1):
        raw.update({f"{t}_sleep_vddv{k}": 0.75 * vdd, f"{t}_sleep_gndv{k}": 0.25 * vdd})
    raw.update({f"{t}_{k}": v for k, v in change.items()})
    return raw


@pytest.mark.proves("gate.pex_sim")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("row", ["gethra_drc__hdr_row", "gethra_drc__ftr_row"])
def test_row_limits_each_side(corner, row):
    """Each limit of the row DC test one permille inside passes and one permille past fails, at a
    single INV while the other passes."""
    vdd = ngspice.corner(corner)["vdd"]
    rows, spec = data()["switch_rows"], data()["switch_rows"]["row"][row]
    drop, sw = rows["rail_drop_max"] * vdd, data()["swing"]
    fall, frac = spec["asleep_fall_min"] * vdd, spec["asleep_idd_fraction_max"]
    judge = lambda **c: switchdc.judge_row(corner, row, raw_row(row, vdd, **c), vdd)
    assert judge().ok
    pairs = [  # (inside, past) for one quantity of INV 2 (pattern 0: A2 = 0, Y2 high; Y1 low)
        ({"s0_vddv2": vdd - 0.999 * drop}, {"s0_vddv2": vdd - 1.001 * drop}),
        ({"s1_vddv2": vdd + 0.999 * drop}, {"s1_vddv2": vdd + 1.001 * drop}),
        ({"s0_gndv2": 0.999 * drop}, {"s0_gndv2": 1.001 * drop}),
        ({"s1_gndv2": -0.999 * drop}, {"s1_gndv2": -1.001 * drop}),
        ({"s0_y2": sw["high_min"] * vdd * 1.001}, {"s0_y2": sw["high_min"] * vdd * 0.999}),
        ({"s0_y1": sw["low_max"] * vdd * 0.999}, {"s0_y1": sw["low_max"] * vdd * 1.001}),
        ({"sleep_vddv2": vdd - 1.001 * fall, "sleep_gndv2": 0.0}, {"sleep_vddv2": vdd - 0.999 * fall, "sleep_gndv2": 0.0}),
        ({"sleep_idd": 0.999 * frac * 1e-9}, {"sleep_idd": 1.001 * frac * 1e-9}),
    ]
    for inside, past in pairs:
        ok, bad = judge(**inside), judge(**past)
        assert ok.ok, (inside, ok.line())
        assert not bad.ok, past
        assert len(bad.problems) == 1, bad.problems
    assert not judge(s0_y2=float("nan")).ok
    assert not judge(sleep_idd=-1.001 * frac * 1e-9).ok
    t = switchdc.tag(row)
    for gone in ("s0_y1", "s1_vddv2", "sleep_gndv1", "s1_idd"):
        short = {k: v for k, v in raw_row(row, vdd).items() if k != f"{t}_{gone}"}
        assert not switchdc.judge_row(corner, row, short, vdd).ok, gone


@pytest.mark.proves("gate.pex_sim")
@pytest.mark.parametrize("planted", [(c, s) for c in CORNERS for s in SWITCHES])
def test_single_cell_and_corner_plant_fails_only_there(pexsim_good, planted):
    """The good results with one cell's off-current at one corner set just past its limit: that
    verdict alone fails, and so does the gate."""
    corner, cell = planted
    verdicts = []
    for c in CORNERS:
        raw = dict(pexsim_good[c][1])
        if c == corner:
            raw[f"sw_{switchdc.tag(cell)}_off"] = 1.001 * switchdc.limits(cell, c)["i_off_max"]
        verdicts += [switchdc.judge_switch(c, s, raw) for s in SWITCHES]
    failed = [(v.corner, v.what) for v in verdicts if not v.ok]
    assert failed == [(corner, f"switch DC {cell}")]
    assert not pexsim.verdict(verdicts)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_switch_in_both_orders(order):
    """Greatest on-resistance x W and greatest off-current per um, whichever order the cells come in:
    hdr_7 has the greater R x W (0.05 / 5e-5 x 7 = 7000), ftr_10 the greater leak (30 pA / 10 um)."""
    figures = [("gethra_mt__hdr_7", 5e-5, 7e-12), ("gethra_mt__ftr_10", 5e-4, 3e-11)]
    if order:
        figures = figures[::-1]
    ron_w, ioff = switchdc.worst_switch(figures)
    assert ron_w == pytest.approx(7000.0)
    assert ioff == pytest.approx(3e-12)
    with pytest.raises(ValueError):
        switchdc.worst_switch([])


def test_worst_switch_line_reads_the_verdicts(pexsim_good):
    line = pexsim.worst_switch_line(pexsim_good["tt"][0])
    assert line.startswith("greatest on-resistance x W ")


# ---------------------------------------------------------------- garbled or missing input

def garbled(src, name: str, text: str):
    out = paths.build("pex_test", "switch_garbled") / name
    out.write_text(text)
    return out


@pytest.mark.proves("gate.pex_sim")
def test_switch_netlist_with_other_port_order_fails(pexsim_good):
    cell = "gethra_mt__hdr_7"
    src = pexsim_good["tt"][2][cell]
    bad = garbled(src, "swapped.spice", src.read_text().replace(f".subckt {cell} VDDV VDD ", f".subckt {cell} VDD VDDV "))
    with pytest.raises(pexsim.Undecided, match="ports"):
        switchdc.switch_circuit(cell, bad, 1.8)


@pytest.mark.proves("gate.pex_sim")
def test_truncated_switch_netlist_fails(pexsim_good):
    cell = "gethra_mt__ftr_5"
    src = pexsim_good["tt"][2][cell]
    lines = src.read_text().splitlines()
    bad = garbled(src, f"{cell}.spice", "\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(ngspice.SpiceError, match=r"Mismatch of \.subckt \.\.\. \.ends"):
        timed("ngspice tt (truncated switch netlist)", pexsim.simulate, "tt", {cell: bad},
              paths.BUILD / "pex_test" / "switch_garbled" / "sim")


@pytest.mark.proves("gate.pex_sim")
def test_missing_switch_netlist_fails(pexsim_good, tmp_path):
    with pytest.raises(paths.MissingInput, match="netlist missing"):
        switchdc.switch_circuit("gethra_mt__hdr_7", tmp_path / "gethra_mt__hdr_7.spice", 1.8)


@pytest.mark.proves("gate.pex_sim")
def test_garbled_row_netlist_fails(pexsim_good):
    row = "gethra_drc__hdr_row"
    src = pexsim_good["tt"][2][row]
    lines = src.read_text().splitlines()
    cut = garbled(src, "row_truncated.spice", "\n".join(lines[: len(lines) // 3]) + "\n")
    assert switchdc.row_structure(cut, row)
    with pytest.raises((pexsim.Undecided, ngspice.SpiceError)):
        switchdc.row_circuit(row, cut, 1.8)
    # The first INV's A moved off the row's A<k> onto a stray net: the INVs cannot be told apart.
    text = src.read_text()
    first_inv = next(l for l in text.splitlines()
                     if l.startswith("X") and l.split()[-1] == data()["switch_rows"]["inv_cell"])
    words = first_inv.split()
    words[1] = "stray_net"
    renamed = garbled(src, "row_renamed.spice", text.replace(first_inv, " ".join(words)))
    assert switchdc.row_structure(renamed, row)
    with pytest.raises(pexsim.Undecided, match="cannot be told apart"):
        switchdc.row_circuit(row, renamed, 1.8)


@pytest.mark.proves("gate.pex_sim")
def test_row_whose_rail_lands_on_vdd_fails_structure(pexsim_good):
    """The header row's INV VDDV on the row's VDD (as if a rail tie stood in the row): the row is no
    longer switched, and the structure check says so."""
    row = "gethra_drc__hdr_row"
    src = pexsim_good["tt"][2][row]
    invs, switches, _ = switchdc.row_pins(src, row)
    virtual = switches[0]["VDDV"]
    text = src.read_text()
    inv_line = next(l for l in text.splitlines() if l.startswith("X") and l.split()[-1] == data()["switch_rows"]["inv_cell"])
    words = inv_line.split()
    words[3] = "VDD"            # the INV's VDDV pin (ports A Y VDDV ...)
    assert inv_line.split()[3] == virtual
    bad = garbled(src, "row_vddv_on_vdd.spice", text.replace(inv_line, " ".join(words)))
    problems = switchdc.row_structure(bad, row)
    assert any(p.startswith("INV port VDDV lands on VDD") for p in problems), problems


@pytest.mark.proves("gate.pex_sim")
def test_header_with_floating_substrate_fails(pexsim_good, monkeypatch):
    """Without the bench's tie of the header's substrate, ngspice finds no DC operating point but by
    its transient fallback, which the session refuses (gethra.ngspice.run refuses the singular
    matrix that comes first)."""
    monkeypatch.setitem(data()["switch_dc"], "substrate", "NO_SUCH_NET")
    cell = "gethra_mt__hdr_7"
    run_dir = paths.BUILD / "pex_test" / "switch_garbled" / "floating_substrate"
    shutil.rmtree(run_dir, ignore_errors=True)
    with pytest.raises(ngspice.SpiceError, match="last resort|singular matrix"):
        timed("ngspice tt (header with floating substrate)", pexsim.simulate, "tt",
              {cell: pexsim_good["tt"][2][cell]}, run_dir)


def test_unknown_cell_has_no_bench(pexsim_good):
    with pytest.raises(ValueError, match="no bench"):
        pexsim.simulate("tt", {"gethra_mt__hdr_99": pexsim_good["tt"][2]["gethra_mt__hdr_7"]})


# ---------------------------------------------------------------- the faults of section 8

@pytest.fixture(scope="module")
def damaged(pexsim_good):
    """The stuck-on switches and the rows without their switch cell, each drawn by a patched copy
    of the package, extracted at tt and simulated in one ngspice process beside the good hdr_14 and
    ftr_10 (which the patches damage too, in their own copies: the good ones are the gate's)."""
    nets = dict((n, pexsim_good["tt"][2][n]) for n in ("gethra_mt__hdr_14", "gethra_mt__ftr_10"))
    for patch, name in (("stuck_on_hdr", "gethra_mt__hdr_7"), ("stuck_on_ftr", "gethra_mt__ftr_5"),
                        ("missing_hdr", "gethra_drc__hdr_end"), ("missing_ftr", "gethra_drc__ftr_end")):
        lib = timed(f"draw {patch}", faults.patched_cells, PATCHES / f"{patch}.patch",
                    paths.BUILD / "pex_test" / f"fault_{patch}" / "copy")
        nets[name] = extract_all(f"fault_{patch}/run", [lib[name]], [name], ["tt"])["tt"][name]
    raw = timed("ngspice tt (damaged switches and rows)", pexsim.simulate, "tt", nets,
                paths.BUILD / "pex_test" / "fault_switch_sim_tt")
    return nets, raw


@pytest.mark.parametrize("cell", ["gethra_mt__hdr_7", "gethra_mt__ftr_5"])
def test_switch_stuck_on_fails_asleep(damaged, cell):
    """The gate tied to its on level: awake still passes, asleep the switch conducts and the DC test
    fails; the good switch of the other size in the same process passes."""
    nets, raw = damaged
    v = switchdc.judge_switch("tt", cell, raw)
    print(f"[switchdc test] stuck on: {v.line()}")
    assert not v.ok
    assert all(p.startswith("asleep: leaks") for p in v.problems), v.problems
    assert abs(raw[f"sw_{switchdc.tag(cell)}_off"]) > 1e3 * switchdc.limits(cell, "tt")["i_off_max"]
    other = {"gethra_mt__hdr_7": "gethra_mt__hdr_14", "gethra_mt__ftr_5": "gethra_mt__ftr_10"}[cell]
    assert switchdc.judge_switch("tt", other, raw).ok


@pytest.mark.proves("fault.switch_missing", "gate.pex_sim")
@pytest.mark.parametrize("row", ["gethra_drc__hdr_end", "gethra_drc__ftr_end"])
def test_switch_missing_fails_row_dc(damaged, pexsim_good, row):
    """The one-switch row with its switch cell left out: the virtual rail has no path to its true
    rail and the row's DC test fails on the rail and on Y; the same row with its switch passes in
    the gate's run."""
    nets, raw = damaged
    v = switchdc.judge_row("tt", row, raw, ngspice.corner("tt")["vdd"])
    print(f"[switchdc test] switch missing: {v.line()}")
    assert not v.ok
    rail = data()["switch_rows"]["row"][row]["virtual"]
    assert any(p.startswith("awake") and f"{rail} at INV" in p for p in v.problems), v.problems
    assert switchdc.row_structure(nets[row], row)
    assert verdict_of(pexsim_good, "tt", f"switched row DC {row}").ok


def test_fault_patches_say_they_are_deliberate():
    for patch in sorted(PATCHES.glob("*.patch")):
        assert faults.patch_text(patch).startswith(faults.BUG_LINE)
    assert {p.stem for p in PATCHES.glob("*.patch")} == {"stuck_on_hdr", "stuck_on_ftr", "missing_hdr", "missing_ftr"}
