"""Independent checks of the committed Liberty files (Gethra specification, section 7.5).

The bench of tests/bench/ (no code shared with gethra.charz, gethra.ngspice or gethra.liberty)
re-simulates gethra_mt__inv_1 at tt and ss, one ngspice session per corner:
- the A->Y arc (both edges) at the compare point lies within 5 % or 2 ps, whichever is larger
  (values.toml [gates] arc_resim_rel, arc_resim_abs_ns);
- every Liberty entry type written for the INV agrees with the bench (tests/bench/limits.toml), and
  planted copies with a factor of 2, a rise/fall swap, a swapped sense or state, a swapped table
  orientation, or the mean leakage replaced by the larger or smaller state each fail.
"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
from bench import inv_bench, libedit  # noqa: E402

from gethra import charz, tech  # noqa: E402

# The cell items of the checklist (Gethra specification, sections 3.5, 4.3, 4.4) need every gate of
# section 7: each gate's module proves them only when all its cases pass.
pytestmark = pytest.mark.proves("cell.inv")

CORNERS = ["tt", "ss"]
ARC = ("cell_rise", "cell_fall")


@pytest.fixture(scope="module")
def bench() -> dict:
    """Bench figures per corner, on the netlist that the characteriser uses by default."""
    return {c: inv_bench.measure(c, str(charz.netlist_for(inv_bench.CELL, c))) for c in CORNERS}


def text(corner: str) -> str:
    return charz.lib_path(corner).read_text()


def arc_gate(texts: dict, bench: dict) -> dict:
    return {c: inv_bench.arc_problems(texts[c], c, bench[c], ARC) for c in CORNERS}


@pytest.mark.proves("gate.arc_resim", "view.liberty.tt", "view.liberty.ss")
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


def limit_of(kind: str, corner: str, bench: dict) -> tuple[float, str]:
    g = tech.values()["gates"]
    i, j = inv_bench.limits()["points"][0]
    sim = bench[corner]["points"][(i, j)][kind]
    rel, absolute = g["arc_resim_rel"] * abs(sim), g["arc_resim_abs_ns"]
    return sim, ("rel" if rel > absolute else "abs")


@pytest.mark.proves("gate.arc_resim")
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("kind", ARC)
@pytest.mark.parametrize("side", [1, -1])
def test_arc_just_past_and_inside_each_side(bench, corner, kind, side):
    """An entry set 10 % of the limit past it fails; 10 % inside it passes (on the bench value)."""
    g = tech.values()["gates"]
    sim, which = limit_of(kind, corner, bench)
    limit = max(g["arc_resim_rel"] * abs(sim), g["arc_resim_abs_ns"])
    i, j = inv_bench.limits()["points"][0]
    for scale, fails in ((1.1, True), (0.9, False)):
        texts = {c: text(c) for c in CORNERS}
        texts[corner] = libedit.edit_entry(texts[corner], kind, i, j, lambda x: sim + side * scale * limit)
        assert bool(arc_gate(texts, bench)[corner]) == fails, (which, scale)


def test_both_kinds_of_arc_limit_are_exercised(bench):
    kinds = {limit_of(k, c, bench)[1] for k in ARC for c in CORNERS}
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


TABLES = ["cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power"]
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
