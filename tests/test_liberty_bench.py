"""Independent checks of the committed Liberty files (Gethra specification, section 7.5).

The bench of tests/bench/ (no code shared with gethra.charz, gethra.ngspice or gethra.liberty)
re-simulates gethra_mt__inv_1 at every corner of values.toml, one ngspice session per corner (two
sessions at a time, the ci_cores of values.toml), at the points of tests/bench/limits.toml: the
compare point, two points off the diagonal and the four corners of the 7x7 table.
- the A->Y arc (both edges) at the compare point lies within 5 % of the table value or 2 ps,
  whichever is larger (values.toml [gates] arc_resim_rel, arc_resim_abs_ns);
- every Liberty entry type written for the INV agrees with the bench (tests/bench/limits.toml), at
  tt and ss and at the corners CI does not characterise (ff, sf, fs), and planted copies with a
  factor of 2, a rise/fall swap, a swapped sense or state, a swapped table orientation, the mean
  leakage replaced by the larger or smaller state, or one entry changed at one point each fail;
- the capacitance that the Liberty states for the feedthrough pin SL against the charge that an SL
  source draws on the extracted INV.
"""
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench import inv_bench, libedit  # noqa: E402

from gethra import charz, coverage, tech  # noqa: E402

# The cell items of the checklist (Gethra specification, sections 3.5, 4.3, 4.4) need every gate of
# section 7: each gate's module proves them only when all its cases pass.
pytestmark = pytest.mark.proves("cell.inv")

CORNERS = ["tt", "ss"]
OFF_CI = [c for c, v in tech.values()["corners"].items() if not v["in_ci"]]   # ff, sf, fs
ARC = ("cell_rise", "cell_fall")
TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"]


@pytest.fixture(scope="module")
def bench() -> dict:
    """Bench figures per corner, on the netlist that the characteriser uses by default (extracted
    first, one corner at a time); the ngspice sessions run ci_cores at a time."""
    corners = CORNERS + OFF_CI
    netlists = {c: str(charz.netlist_for(inv_bench.CELL, c)) for c in corners}
    with ThreadPoolExecutor(max_workers=tech.values()["gates"]["ci_cores"]) as pool:
        runs = {c: pool.submit(inv_bench.measure, c, netlists[c]) for c in corners}
        return {c: run.result() for c, run in runs.items()}


def text(corner: str) -> str:
    return charz.lib_path(corner).read_text()


def boundary(sim: float, rel: float, absolute: float, side: int) -> float:
    """How far from the bench value `sim`, on `side` (+1 above, -1 below), a table value T meets
    its limit |T - sim| = max(rel * |T|, absolute): the limit's base is the table value."""
    d_rel = rel * abs(sim) / (1 - side * math.copysign(1, sim) * rel)
    return max(d_rel, absolute)


def branch(sim: float, rel: float, absolute: float, side: int) -> str:
    d_rel = rel * abs(sim) / (1 - side * math.copysign(1, sim) * rel)
    return "rel" if d_rel > absolute else "abs"


def arc_gate(texts: dict, bench: dict) -> dict:
    return {c: inv_bench.arc_problems(texts[c], c, bench[c], ARC) for c in CORNERS}


@pytest.mark.proves("gate.arc_resim", "view.liberty.tt", "view.liberty.ss")
@coverage.covers("gate.arc_resim", inv_bench.CELL)
def test_arc_resimulated_within_limit(bench):
    assert arc_gate({c: text(c) for c in CORNERS}, bench) == {c: [] for c in CORNERS}


@pytest.mark.proves("gate.arc_resim")
@pytest.mark.parametrize("corner", CORNERS)
def test_arc_single_corner_plant(bench, corner):
    i, j = inv_bench.limits()["points"][0]
    texts = {c: text(c) for c in CORNERS}
    texts[corner] = libedit.edit_entry(texts[corner], "cell_rise", i, j, lambda x: x * 1.2)
    result = arc_gate(texts, bench)
    other = [c for c in CORNERS if c != corner][0]
    assert len(result[corner]) == 1 and result[other] == []


ARC_CASES = [("tt", "cell_rise"), ("ss", "cell_rise"), ("ss", "cell_fall"), ("tt", "cell_fall")]


@pytest.mark.proves("gate.arc_resim")
@pytest.mark.parametrize("corner,kind", ARC_CASES)
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("times,fails", [(1.01, True), (0.99, False)])
def test_arc_limit_is_taken_of_the_table_value(bench, corner, kind, side, times, fails):
    """Gethra specification, 7.5: the re-simulated arc lies within 5 % of its TABLE value or 2 ps.
    The table entry is planted `times` its limit away from the bench value, above and below it
    (as 1.0101x and 1.0099x of the base are for the 1 % regeneration limit): 1.01 times fails,
    0.99 times passes. Where the 5 % applies, the same plant judged with the limit taken of the
    bench value instead gives the other verdict for one of the two (the 0.99 plant above the bench
    value, the 1.01 plant below it)."""
    g = tech.values()["gates"]
    rel, absolute = g["arc_resim_rel"], g["arc_resim_abs_ns"]
    i, j = inv_bench.limits()["points"][0]
    sim = bench[corner]["points"][(i, j)][kind]
    if branch(sim, rel, absolute, side) == "rel":
        table = sim / (1 - side * times * rel)          # |table - sim| = times * rel * table
    else:
        table = sim + side * times * absolute
    texts = {c: text(c) for c in CORNERS}
    texts[corner] = libedit.edit_entry(texts[corner], kind, i, j, lambda x: table)
    assert bool(arc_gate(texts, bench)[corner]) == fails
    assert bool(inv_bench.all_problems(texts[corner], corner, bench[corner])) == fails
    other = [c for c in CORNERS if c != corner][0]
    assert arc_gate(texts, bench)[other] == []
    on_bench_value = abs(table - sim) > max(rel * abs(sim), absolute)
    if branch(sim, rel, absolute, side) == "rel" and (side, times) in ((1, 0.99), (-1, 1.01)):
        assert on_bench_value != fails
    assert inv_bench.past(sim, table, rel, absolute) == on_bench_value   # past(base, other)


def test_both_kinds_of_arc_limit_are_exercised(bench):
    g = tech.values()["gates"]
    i, j = inv_bench.limits()["points"][0]
    kinds = {branch(bench[c]["points"][(i, j)][k], g["arc_resim_rel"], g["arc_resim_abs_ns"], side)
             for c, k in ARC_CASES for side in (1, -1)}
    assert kinds == {"rel", "abs"}


@pytest.mark.proves("gate.arc_resim")
def test_bench_fails_without_ngspice(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(inv_bench.BenchError, match="ngspice"):
        inv_bench.measure.__wrapped__("tt")


@pytest.mark.proves("gate.arc_resim")
def test_garbled_or_missing_table_fails_the_arc(bench):
    i, j = inv_bench.limits()["points"][0]
    garbled = libedit.garble_entry(text("tt"), "cell_rise", i, j)
    with pytest.raises(inv_bench.BenchError, match="Liberty number unreadable"):
        inv_bench.arc_problems(garbled, "tt", bench["tt"], ARC)
    with pytest.raises(inv_bench.BenchError, match=r"Liberty group .*cell_fall.* not found"):
        inv_bench.arc_problems(libedit.drop_group(text("tt"), "cell_fall"), "tt", bench["tt"], ARC)


# ---- every entry type -----------------------------------------------------------------------

@pytest.mark.proves("view.liberty.tt", "view.liberty.ss")
@pytest.mark.parametrize("corner", CORNERS)
def test_every_entry_type_agrees_with_bench(bench, corner):
    assert inv_bench.all_problems(text(corner), corner, bench[corner]) == []


A_PIN = r"pin \(A\)"


def double_at_points(t: str, kind: str) -> str:
    for i, j in inv_bench.limits()["points"]:
        t = libedit.edit_entry(t, kind, i, j, lambda x: x * 2)
    return t


def mean_to(pick):
    def edit(t: str) -> str:
        states = [float(libedit.attr(t, "value", r'when : "!A";')), float(libedit.attr(t, "value", r'when : "A";'))]
        return libedit.set_attr(t, "cell_leakage_power", f"{pick(states):.7g}")
    return edit


def swap_states(t: str) -> str:
    a0, a1 = libedit.attr(t, "value", r'when : "!A";'), libedit.attr(t, "value", r'when : "A";')
    t = libedit.set_attr(t, "value", a1, r'when : "!A";')
    return libedit.set_attr(t, "value", a0, r'when : "A";')


def scale_attr(name: str, after: str, factor: float):
    return lambda t: libedit.set_attr(t, name, f"{float(libedit.attr(t, name, after)) * factor:.7g}", after)


PLANTS = {
    **{f"{k}_x2": (lambda k: lambda t: double_at_points(t, k))(k) for k in TABLES},
    "delay_edges_swapped": lambda t: libedit.swap_tables(t, "cell_rise", "cell_fall"),
    "transition_edges_swapped": lambda t: libedit.swap_tables(t, "rise_transition", "fall_transition"),
    "power_edges_swapped": lambda t: libedit.swap_tables(t, "rise_power", "fall_power"),
    **{f"{k}_transposed": (lambda k: lambda t: libedit.transpose(t, k))(k) for k in TABLES},
    "sense_swapped": lambda t: t.replace("negative_unate", "positive_unate"),
    "function_swapped": lambda t: t.replace('function : "!A"', 'function : "A"'),
    "capacitance_x2": scale_attr("capacitance", A_PIN, 2),
    "rise_capacitance_x2": scale_attr("rise_capacitance", A_PIN, 2),
    "fall_capacitance_x2": scale_attr("fall_capacitance", A_PIN, 2),
    "capacitance_half": scale_attr("capacitance", A_PIN, 0.5),
    "leakage_A0_x2": scale_attr("value", r'when : "!A";', 2),
    "leakage_A1_x2": scale_attr("value", r'when : "A";', 2),
    "leakage_states_swapped": swap_states,
    "cell_leakage_is_max": mean_to(max),
    "cell_leakage_is_min": mean_to(min),
    "leakage_state_dropped": lambda t: t.replace('when : "!A";', 'when : "!A&A";'),
    "garbled_table": lambda t: libedit.garble_entry(t, "fall_power", 2, 2),
    "nan_entry": lambda t: libedit.edit_entry(t, "cell_rise", 2, 2, lambda x: math.nan),
    "inf_leakage": lambda t: libedit.set_attr(t, "value", "inf", r'when : "A";'),
    "missing_table": lambda t: libedit.drop_group(t, "rise_transition"),
}


@pytest.mark.proves("view.liberty.tt", "view.liberty.ss")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("plant", sorted(PLANTS))
def test_planted_fault_is_caught(bench, corner, plant):
    planted = PLANTS[plant](text(corner))
    assert planted != text(corner)
    assert inv_bench.all_problems(planted, corner, bench[corner]), plant


@pytest.mark.parametrize("corner", CORNERS)
def test_rise_and_fall_capacitance_are_equal_by_charge(bench, corner):
    """The pin capacitance is the charge of a full swing over vdd: by charge conservation both
    edges move the same charge, so rise and fall values agree (here within 0.5 %) and a swap of
    the two is no fault to catch. The bench measures both edges itself."""
    sim = bench[corner]["points"][tuple(inv_bench.limits()["points"][0])]
    assert sim["rise_capacitance"] == pytest.approx(sim["fall_capacitance"], rel=0.005)


@pytest.mark.parametrize("corner", CORNERS)
def test_edges_and_states_differ_beyond_the_limits(bench, corner):
    """The checks above compare every bench point and fail on any one out of its limit, so they
    catch a swap wherever the two swapped entries differ by more than the limit at some point:
    show that, for each pair, at least one bench point does (the swap tests plant them). On the
    extracted INV at ss, cell_rise and cell_fall come within 5 % of each other at one point."""
    g, lim = tech.values()["gates"], inv_bench.limits()
    points = list(bench[corner]["points"].values())
    for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
        assert any(abs(p[a] - p[b]) > max(g["arc_resim_rel"] * max(abs(p[a]), abs(p[b])), g["arc_resim_abs_ns"])
                   for p in points), (a, b)
    for p in points:
        assert abs(p["rise_power"] - p["fall_power"]) > max(lim["energy_rel"] * abs(p["rise_power"]), lim["energy_abs_pj"])
    leak = bench[corner]["leakage_nW"]
    assert abs(leak["A"] - leak["!A"]) > lim["leakage_rel"] * max(leak.values())


# ---- one point at a time ----------------------------------------------------------------------

def past_value(kind: str, sim: float) -> float:
    """A table value three limits above the bench value (limit of the entry's kind)."""
    g, lim = tech.values()["gates"], inv_bench.limits()
    rel, absolute = ((g["arc_resim_rel"], g["arc_resim_abs_ns"]) if kind in inv_bench.TIMING
                     else (lim["energy_rel"], lim["energy_abs_pj"]))
    return sim + 3 * boundary(sim, rel, absolute, 1)


@pytest.mark.proves("view.liberty.tt", "view.liberty.ss")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("point", [tuple(p) for p in inv_bench.limits()["points"]])
def test_each_point_alone_fails(bench, corner, point):
    """Each bench point's entry of each table changed alone (the other points and tables as
    committed) gives exactly one problem, at that point."""
    i, j = point
    sim = bench[corner]["points"][point]
    for kind in TABLES:
        planted = libedit.edit_entry(text(corner), kind, i, j, lambda x: past_value(kind, sim[kind]))
        problems = inv_bench.all_problems(planted, corner, bench[corner])
        assert len(problems) == 1 and f"{kind}[{i}][{j}]" in problems[0], (kind, problems)


def test_points_hold_the_four_table_corners():
    n = len(tech.values()["characterisation"]["slew_index_ns"]) - 1
    m = len(tech.values()["characterisation"]["load_index_pf_drive1"]) - 1
    points = [tuple(p) for p in inv_bench.limits()["points"]]
    assert {(0, 0), (0, m), (n, 0), (n, m)} <= set(points)
    assert len(points) == len(set(points))


# ---- the bench's own limits, just past and just inside, on each side --------------------------

def energy_cases(bench: dict, corner: str) -> dict:
    """An energy entry whose limit is 5 % of the entry (the largest in size) and one whose limit is
    the 0.5 fJ floor (the smallest), among the bench points."""
    entries = [(abs(p[k]), pt, k) for pt, p in bench[corner]["points"].items() for k in ("rise_power", "fall_power")]
    return {"energy_rel": max(entries)[1:], "energy_abs": min(entries)[1:]}


def own_limit_case(bench: dict, corner: str, figure: str):
    """(bench value, rel, absolute, edit(text, value)) of one figure with a limit of limits.toml."""
    lim, b = inv_bench.limits(), bench[corner]
    cp = tuple(lim["points"][0])
    if figure.startswith("energy"):
        (i, j), kind = energy_cases(bench, corner)[figure]
        return (b["points"][(i, j)][kind], lim["energy_rel"], lim["energy_abs_pj"],
                lambda t, v: libedit.edit_entry(t, kind, i, j, lambda x: v))
    if figure in ("rise_capacitance", "fall_capacitance", "capacitance"):
        p = b["points"][cp]
        sim = (p["rise_capacitance"] + p["fall_capacitance"]) / 2 if figure == "capacitance" else p[figure]
        return sim, lim["capacitance_rel"], 0.0, lambda t, v: libedit.set_attr(t, figure, f"{v:.7g}", A_PIN)
    if figure in ("leakage_!A", "leakage_A"):
        when = figure.split("_")[1]
        return (b["leakage_nW"][when], lim["leakage_rel"], 0.0,
                lambda t, v: libedit.set_attr(t, "value", f"{v:.7g}", f'when : "{when}";'))
    mean = sum(b["leakage_nW"].values()) / len(b["leakage_nW"])
    return mean, lim["leakage_rel"], 0.0, lambda t, v: libedit.set_attr(t, "cell_leakage_power", f"{v:.7g}")


OWN_FIGURES = ["energy_rel", "energy_abs", "rise_capacitance", "fall_capacitance", "capacitance",
               "leakage_!A", "leakage_A", "cell_leakage_power"]


@pytest.mark.proves("view.liberty.tt", "view.liberty.ss")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("figure", OWN_FIGURES)
@pytest.mark.parametrize("side", [1, -1])
def test_own_limits_just_past_and_inside_each_side(bench, corner, figure, side):
    """Each limit of limits.toml (energy: 5 % of the entry or 0.5 fJ; capacitance 2 %; leakage 5 %):
    the entry set 1.01 times its limit away from the bench value fails, 0.99 times passes, above
    and below the bench value."""
    sim, rel, absolute, edit = own_limit_case(bench, corner, figure)
    kind = branch(sim, rel, absolute, side)
    assert kind == ("abs" if figure == "energy_abs" else "rel"), (figure, sim)
    d = boundary(sim, rel, absolute, side)
    for times, fails in ((1.01, True), (0.99, False)):
        planted = edit(text(corner), sim + side * times * d)
        problems = inv_bench.all_problems(planted, corner, bench[corner])
        assert len(problems) == int(fails), (times, problems)


# ---- the feedthrough pin SL -------------------------------------------------------------------

def netlist_capacitance_on(netlist: Path, net: str) -> float:
    """Sum (pF) of the capacitors of an extracted netlist with one terminal on `net`."""
    total = 0.0
    for line in netlist.read_text().splitlines():
        parts = line.split()
        if parts and parts[0][0] in "Cc" and net in parts[1:3] and parts[1] != parts[2]:
            value = parts[3]
            total += float(value[:-1]) * 1e-3 if value.endswith("f") else float(value) * 1e12
    return total


@pytest.mark.parametrize("corner", CORNERS + OFF_CI)
def test_sl_capacitance_is_the_netlist_capacitance_on_sl(bench, corner):
    """The bench's SL figure, both edges, is the charge an SL source draws over vdd: on the
    C-only extraction it equals the sum of the capacitors on SL (within 0.5 %), and it is not 0."""
    netlist = charz.netlist_for(inv_bench.CELL, corner)
    want = netlist_capacitance_on(netlist, "SL")
    got = bench[corner]["feedthrough_pf"]["SL"]
    print(f"[bench] {corner} SL capacitance: rise {got['rise']:.6g} pF, fall {got['fall']:.6g} pF, "
          f"netlist sum {want:.6g} pF")
    assert want > 0
    assert got["rise"] == pytest.approx(want, rel=0.005) and got["fall"] == pytest.approx(want, rel=0.005)


@pytest.mark.proves("view.liberty.tt", "view.liberty.ss")
@pytest.mark.parametrize("corner", CORNERS)
def test_sl_capacitance_stated_agrees_with_bench(bench, corner):
    assert inv_bench.feedthrough_problems(text(corner), corner, bench[corner]) == []


@pytest.mark.proves("view.liberty.ff_sf_fs")
@pytest.mark.parametrize("corner", OFF_CI)
def test_sl_capacitance_stated_agrees_with_bench_off_ci(bench, corner):
    assert inv_bench.feedthrough_problems(text(corner), corner, bench[corner]) == []


def set_sl_capacitance(t: str, value: float) -> str:
    return libedit.set_attr(t, "capacitance", f"{value:.7g}", rf"cell \({inv_bench.CELL}\)[\s\S]*?pin \(SL\)")


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("side", [1, -1])
def test_sl_check_just_past_and_inside_each_side(bench, corner, side):
    """The SL check (2 % of the stated value): a Liberty copy that states the bench value passes;
    1.01 times the limit away fails, 0.99 times passes, above and below; 0 (as the writer once
    stated it) fails."""
    sim = bench[corner]["feedthrough_pf"]["SL"]
    value = (sim["rise"] + sim["fall"]) / 2
    d = boundary(value, inv_bench.limits()["capacitance_rel"], 0.0, side)
    for stated, fails in ((value, False), (value + side * 1.01 * d, True), (value + side * 0.99 * d, False), (0.0, True)):
        planted = set_sl_capacitance(text(corner), stated)
        assert inv_bench.lib_pin_attr(planted, "SL", "capacitance") == f"{stated:.7g}"
        assert bool(inv_bench.feedthrough_problems(planted, corner, bench[corner])) == fails, stated


def test_sl_check_fails_without_a_measurement_or_a_pin(bench):
    no_figure = dict(bench["tt"], feedthrough_pf={})
    assert inv_bench.feedthrough_problems(text("tt"), "tt", no_figure)
    no_pin = text("tt").replace("pin (SL)", "pin (SLX)")
    assert inv_bench.feedthrough_problems(no_pin, "tt", bench["tt"])


# ---- the corners CI does not characterise (ff, sf, fs) ----------------------------------------

@pytest.mark.proves("view.liberty.ff_sf_fs")
@pytest.mark.parametrize("corner", OFF_CI)
def test_off_ci_corner_entries_agree_with_bench(bench, corner):
    """The committed ff, sf and fs files (made by `make corners`) against the bench at their own
    corner: a second catch, beside the regeneration of tests/test_corners.py."""
    assert inv_bench.all_problems(text(corner), corner, bench[corner]) == []


@pytest.mark.proves("view.liberty.ff_sf_fs")
@pytest.mark.parametrize("corner", OFF_CI)
@pytest.mark.parametrize("plant", ["cell_fall_x1.1", "fall_power_x2", "leakage_A_x2", "sf_for_fs"])
def test_off_ci_corner_plant_fails_only_that_corner(bench, corner, plant):
    i, j = inv_bench.limits()["points"][-1]
    edits = {"cell_fall_x1.1": lambda t: libedit.edit_entry(t, "cell_fall", i, j, lambda x: 1.1 * x),
             "fall_power_x2": lambda t: libedit.edit_entry(t, "fall_power", 0, 0, lambda x: 2 * x),
             "leakage_A_x2": scale_attr("value", r'when : "A";', 2),
             "sf_for_fs": lambda t: text({"sf": "fs", "fs": "sf", "ff": "ss"}[corner])}
    texts = {c: text(c) for c in OFF_CI}
    texts[corner] = edits[plant](texts[corner])
    assert texts[corner] != text(corner)
    result = {c: inv_bench.all_problems(texts[c], c, bench[c]) for c in OFF_CI}
    assert result[corner] and all(result[c] == [] for c in OFF_CI if c != corner), result
