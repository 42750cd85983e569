"""The switched-row benches (gethra/rowbench.py; Gethra specification, section 6.3.1) and the paper's
sweep (gethra/gatesweep.py; section 6.1).

The session fixture `rowbench_ci` runs the benches with the sweep once per CI corner (tt and ss, one
ngspice process each, in parallel) on the Magic extractions of the slices. The tests here judge that
run, hold its figures against the committed bench files, and test the judging on made-up figures:
each limit of values.toml [switch] just past on both sides, one corner failing while the other passes,
the worst or least of unequal inputs in both orders. A switch whose gate is tied to its on level
(tests/cases/faults/switch/stuck_on_*.patch, section 8) must fail the sleep bench.
The comparison with an independent simulation is in tests/test_rowbench_bench.py.
"""
import copy
import json
import math

import pytest

from gethra import charz, gatesweep, ngspice, paths, runid, tech
from gethra import rowbench as rb
from tests import faults
from tests.pexsim_run import extract_all
from tests.rowbench_run import CI

PATCHES = faults.FAULTS / "switch"


# ---------------------------------------------------------------- the run itself

@pytest.mark.parametrize("corner", CI)
def test_every_configuration_gives_its_figures(rowbench_ci, corner):
    """Every configuration of rowbench.toml at each CI corner: positive delays and period, the
    sleeping rails settled at the read, a wake-up and an inrush for every switched row; the header
    and footer rows side by side (section 1.2)."""
    fig = rowbench_ci[corner]["fig"]
    assert set(fig["configs"]) == set(rb.configs())
    kinds = {rb.configs()[c].switched for c in fig["configs"]}
    assert kinds == {"VDDV", "GNDV", ""}, kinds
    assert rb.problems(fig) == []
    for name, f in fig["configs"].items():
        assert f["chain"]["rise_s"] > 0 and f["chain"]["fall_s"] > 0, name
        assert f["ring"]["period_s"] > 0, name
        assert f["leak_A"] > 0, name
        if f["switched"]:
            s = f["sleep"]
            assert s["wake_s"] and s["wake_s"] > 0 and s["inrush_A"] > 0, name
            assert all(r["settled"] for r in s["rails"].values()), name
            assert 0 < s["i_A"] < f["leak_A"], name
    print(f"[rowbench test] {corner}: " + "; ".join(
        f"{c} penalty {v['penalty']:.4f} sleep {v['sleep_fraction']:.3g} area {v['area_fraction']:.3g}"
        for c, v in rb.compare(fig).items()))


@pytest.mark.parametrize("corner", CI)
def test_gated_configuration_against_its_limits(rowbench_ci, corner, unmet_figure):
    """The routed block's configuration against values.toml [switch] at each CI corner, all three
    limits at once; a figure past its limit goes on the unmet list with its value and the limit that
    binds. The run must give a reading (no problem)."""
    v = rb.judge(rowbench_ci[corner]["fig"])
    print(f"[rowbench test] {v.line()}")
    assert not v.problems, v.problems
    assert set(v.ratios) == {f for f, _ in rb.LIMITS}
    for miss in v.misses:
        unmet_figure(f"switched row {v.config} at {corner}",
                     f"{miss} (the limit that binds: {v.binds}; run: the session's rowbench at {corner})")


@pytest.mark.parametrize("corner", CI)
def test_sweep_covers_every_ratio(rowbench_ci, corner):
    """The paper's sweep at each CI corner: every ratio of values.toml [switch] with the other at its
    reference; WH and CV as the mapping of gatesweep.toml gives them; more switch width and more rail
    capacitance both raise Veff (section 6.1: the paper's Fig. 4 trend)."""
    sweep = rowbench_ci[corner]["sweep"]
    sw, ref = tech.values()["switch"], tech.values()["reference_figures"]
    for c, s in sweep.items():
        wh = [p for p in s["points"] if p["sweep"] == "wh"]
        cv = [p for p in s["points"] if p["sweep"] == "cv"]
        assert [p["wh_over_wl"] for p in wh] == sw["sweep_wh_over_wl"]
        assert {p["cv_over_co"] for p in wh} == {ref["cv_over_co"]}
        assert [p["cv_over_co"] for p in cv] == sw["sweep_cv_over_co"]
        assert {p["wh_over_wl"] for p in cv} == {ref["wh_over_wl"]}
        for p in s["points"]:
            assert math.isclose(p["wh_um"], p["wh_over_wl"] * s["wl_um"])
            assert math.isclose(p["cv_pf"], p["cv_over_co"] * s["co_pf"])
            assert 0 < p["veff_drop"] < 1 and p["delay_s"] > 0
        for pts in (wh, cv):
            drops = [p["veff_drop"] for p in pts]
            assert drops == sorted(drops, reverse=True), (c, drops)


def test_scaled_switch_has_the_asked_width(rowbench_ci):
    """The sweep's end cells carry WH / WL x WL of switch, in fingers no narrower than the kit's least W."""
    lib = rowbench_ci["tt"]["lib"]
    cfg = rb.configs()[rb.data()["roles"]["gated"]]
    m = gatesweep.mapping(cfg, lib, "tt")
    for r in tech.values()["switch"]["sweep_wh_over_wl"]:
        k = r * m["wl_um"] / m["wh_cells_um"]
        got = sum(gatesweep.width_um(gatesweep.scaled(lib[c], cfg.switched, k, "_t"), cfg.switched) for c in cfg.ends)
        assert math.isclose(got, r * m["wl_um"], rel_tol=1e-4), (r, got)
        for c in cfg.ends:
            assert min(w for _, w in gatesweep.devices_on(gatesweep.scaled(lib[c], cfg.switched, k, "_t"), cfg.switched)) >= 0.42


@pytest.mark.parametrize("corner", CI)
def test_committed_bench_file_is_this_run(rowbench_ci, corner):
    """docs/power_gating/rowbench__<corner>.json was made from today's inputs (its run identity's
    input hash) and its figures lie within 1 % of this session's run (the report and datasheets
    quote them)."""
    path = rb.out_file(corner)
    doc = json.loads(path.read_text())
    nets = {c: charz.netlist_for(c, corner) for c in rb.cells()}
    now = runid.identify(corner, rb.sources() + gatesweep.sources(), nets)
    assert doc["run"]["inputs"] == now["inputs"], \
        f"{path.name} is from other inputs: rerun `python3 -m gethra.rowbench --corner {corner}`"
    fresh = rowbench_ci[corner]["fig"]
    for c, f in fresh["configs"].items():
        old = doc["figures"]["configs"][c]
        for bench, key in (("chain", "rise_s"), ("chain", "fall_s"), ("ring", "period_s"), ("sleep", "i_A")):
            assert math.isclose(old[bench][key], f[bench][key], rel_tol=0.01), (c, bench, key)
    for c, v in rb.compare(fresh).items():
        assert math.isclose(doc["compare"][c]["penalty"], v["penalty"], rel_tol=0.01, abs_tol=1e-4), c


# ---------------------------------------------------------------- judging, on made-up figures

def made_up(corner: str, penalty: float = 0.01, sleep: float = 1e-5, area: float = 0.2,
            rise_fall: tuple = None) -> dict:
    """A run's figures with the gated configuration at the given penalty (rise edge), sleep fraction
    and area fraction against an unswitched row of 100 ps, 1 ns period and 10 nA."""
    gated, ref = rb.data()["roles"]["gated"], rb.data()["roles"]["unswitched"]
    rise, fall = rise_fall or (100e-12 * (1 + penalty), 100e-12)
    base = {"chain": {"rise_s": 100e-12, "fall_s": 100e-12}, "ring": {"period_s": 1e-9},
            "together": {"rise_s": 50e-12, "fall_s": 60e-12, "veff_V": 1.8}, "leak_A": 10e-9,
            "sleep": {"i_A": 10e-9}, "switched": ""}
    sw = copy.deepcopy(base)
    sw.update(switched="VDDV", area_fraction=area, chain={"rise_s": rise, "fall_s": fall})
    sw["sleep"] = {"i_A": sleep * 10e-9, "wake_s": 1e-10, "low_V": 0.1, "rails": {}}
    return {"corner": corner, "vdd": 1.8, "configs": {ref: base, gated: sw}}


LIMIT_CASES = [(fig_key, key) for fig_key, key in rb.LIMITS]


@pytest.mark.parametrize("figure,key", LIMIT_CASES)
@pytest.mark.parametrize("corner", CI)
def test_limit_just_past_fails_and_just_within_passes(figure, key, corner):
    """Each limit of values.toml [switch] at each CI corner: 0.1 % above it fails on that figure
    alone, 0.1 % below it passes."""
    lim = rb.limit(key, corner)
    arg = {"penalty": "penalty", "sleep_fraction": "sleep", "area_fraction": "area"}[figure]
    over = rb.judge(made_up(corner, **{arg: lim * 1.001}))
    under = rb.judge(made_up(corner, **{arg: lim * 0.999}))
    assert not over.ok and len(over.misses) == 1 and over.misses[0].startswith(figure), over.misses
    assert under.ok, under.misses
    assert over.binds == figure


@pytest.mark.parametrize("figure,key", LIMIT_CASES)
@pytest.mark.parametrize("bad", CI)
def test_one_corner_past_its_limit_fails_alone(figure, key, bad):
    """A run in which one CI corner is past a limit and the other within it: the verdict names that
    corner only, for each limit and each corner."""
    arg = {"penalty": "penalty", "sleep_fraction": "sleep", "area_fraction": "area"}[figure]
    verdicts = []
    for c in CI:
        lim = rb.limit(key, c)
        verdicts.append(rb.judge(made_up(c, **{arg: lim * (1.01 if c == bad else 0.99)})))
    lines = rb.verdict(verdicts)
    assert len(lines) == 1 and lines[0].startswith(f"{bad}: {figure}"), lines


def test_a_corner_not_run_fails():
    assert rb.verdict([rb.judge(made_up(CI[0]))]) == [f"switched-row benches: corner {c} was not run" for c in CI[1:]]


def test_penalty_is_that_of_the_slower_switched_edge_in_both_orders():
    """The judged penalty is the penalty at the input edge whose switched delay is the larger, in
    either order of the two edges; taking the quicker edge would change the figure."""
    a = rb.compare(made_up("tt", rise_fall=(130e-12, 110e-12)))[rb.data()["roles"]["gated"]]
    b = rb.compare(made_up("tt", rise_fall=(110e-12, 130e-12)))[rb.data()["roles"]["gated"]]
    assert (a["penalty_edge"], b["penalty_edge"]) == ("rise", "fall")
    assert math.isclose(a["penalty"], 0.30) and math.isclose(b["penalty"], 0.30)


def test_row_that_did_not_sleep_fails():
    fig = made_up("tt")
    fig["configs"][rb.data()["roles"]["gated"]]["sleep"]["wake_s"] = None
    v = rb.judge(fig)
    assert not v.ok and v.misses[0].startswith("did not sleep")


def test_together_takes_the_latest_output_and_least_veff(rowbench_ci):
    """figures() on the real run's results with one output made later (then earlier) than the rest,
    and one Veff made lower (then the other): the latest delay and the least Veff come out, in both
    orders."""
    run = rowbench_ci["tt"]
    cfg = rb.configs()[rb.data()["roles"]["gated"]]
    base = rb.figures("tt", run["raw"], [cfg], run["lib"])["configs"][cfg.name]["together"]
    for k, factor in ((3, 2.0), (6, 2.0), (3, 0.5)):
        raw = dict(run["raw"])
        raw[f"{cfg.name}_together_rise{k}"] *= factor
        got = rb.figures("tt", raw, [cfg], run["lib"])["configs"][cfg.name]["together"]
        want = max(base["rise_s"], run["raw"][f"{cfg.name}_together_rise{k}"] * factor)
        assert math.isclose(got["rise_s"], want), (k, factor)
    for i in (1, 2):
        raw = dict(run["raw"])
        raw[f"{cfg.name}_together_veff{i}"] = 0.5
        assert rb.figures("tt", raw, [cfg], run["lib"])["configs"][cfg.name]["together"]["veff_V"] == 0.5


# ---------------------------------------------------------------- the settling of a sleeping rail

def samples(fn) -> tuple[list, list]:
    tm = rb.sleep_times("tt")
    times = [f * tm["sleep"] * 1e-9 for f in rb.data()["sleep"]["samples"]]
    return times, [fn(t) for t in times]


def test_settle_extrapolates_a_geometric_tail():
    """A rail decaying as 0.2 + 1.6 exp(-t / tau): the final voltage comes out as 0.2 V; settled when
    tau is short against the sleep, not settled when the read is still 5 % away."""
    for tau, ok in ((0.005, True), (0.05, False)):
        times, volts = samples(lambda t: 0.2 + 1.6 * math.exp(-t / tau))
        st = rb.settle(times, volts)
        assert st.final is not None and math.isclose(st.final, 0.2, rel_tol=1e-6), (tau, st)
        assert st.ok is ok, (tau, st)


def test_settle_just_past_the_fraction_fails():
    """A tail whose read lies just outside (then just inside) rail_settle_fraction of its final voltage."""
    frac = tech.values()["switch"]["rail_settle_fraction"]
    tend = samples(lambda t: t)[0][-1]
    for margin, ok in ((1.01, False), (0.99, True)):
        # v(T) - final = margin x frac x final, with r = 1/2 between the three tail samples
        final, r = 0.5, 0.5
        d3 = margin * frac * final
        times, volts = samples(lambda t: final + d3 * (r ** ((t - tend) / (0.25 * tend))))
        st = rb.settle(times, volts)
        assert math.isclose(st.final, final, rel_tol=1e-9) and st.ok is ok, (margin, st)


def test_settle_refuses_a_tail_that_is_neither_flat_nor_geometric():
    times, volts = samples(lambda t: 0.3 + 0.1 * math.sin(40 * t))
    st = rb.settle(times, volts)
    assert not st.ok and st.final is None and "neither flat nor geometric" in st.why


def test_settle_needs_its_tail_samples(monkeypatch):
    d = copy.deepcopy(rb.data())
    d["sleep"]["samples"] = [0.1, 0.2, 1.0]
    monkeypatch.setattr(rb, "data", lambda: d)
    with pytest.raises(rb.BenchError, match="tail samples"):
        rb.settle([0.01, 0.02, 0.1], [1.0, 0.5, 0.4])


# ---------------------------------------------------------------- inputs removed or garbled

def test_missing_netlist_fails():
    with pytest.raises(paths.MissingInput):
        rb.netlists("tt", source=lambda c, k: paths.BUILD / "nowhere" / f"{c}.spice")


def test_netlist_without_its_subckt_fails(tmp_path):
    bad = tmp_path / "x.spice"
    bad.write_text("* a netlist that holds another cell\n.subckt other A Y\n.ends\n")
    with pytest.raises(rb.BenchError, match="no .subckt"):
        rb.slice_netlist("gethra_mt__inv_1", bad)


def test_port_that_no_row_pin_drives_fails(rowbench_ci):
    sl = rowbench_ci["tt"]["lib"][rb.data()["row"]["inv"]]
    odd = rb.Slice(sl.cell, sl.ports + ["ODD"], sl.joins, sl.text)
    with pytest.raises(rb.BenchError, match="ODD"):
        rb.instance("x1", odd, rb.row_nets(rb.configs()["header"], "t"), {"A": "a", "Y": "y"})


def test_result_missing_from_ngspice_output_fails():
    with pytest.raises(ngspice.SpiceError, match="did not print"):
        ngspice.pick("header_chain_rise = 1.0e-10\n", ["header_chain_rise", "header_chain_fall"], "test")


def test_sleep_shorter_than_settle_time_fails(monkeypatch):
    d = copy.deepcopy(rb.data())
    d["sleep"]["sleep_s"]["tt"] = 0.01
    monkeypatch.setattr(rb, "data", lambda: d)
    with pytest.raises(rb.BenchError, match="sleep_settle_s"):
        rb.sleep_times("tt")


def test_no_ngspice_fails(monkeypatch, rowbench_ci):
    monkeypatch.setenv("PATH", "/nonexistent")
    cfgs = [rb.configs()["unswitched"]]
    text, names = rb.deck("tt", rowbench_ci["tt"]["lib"], cfgs)
    with pytest.raises(paths.MissingInput, match="ngspice"):
        ngspice.run(text, paths.BUILD / "rowbench_test" / "no_ngspice", names)


def test_run_that_ends_before_the_rails_settle_is_no_reading(monkeypatch):
    """A sleep of 1 us (with sleep_settle_s lowered to match, in this test only): the header row's
    VDDV is still near VDD, falling at the read, so the run has a problem and no verdict passes. Over
    so short a sleep the rail's tail moves less than the flat band of rowbench.toml [sleep], and the
    check that catches it is the other one: the wake bench's DC sleep state lies far from the rail
    at the read. (A run of 2026-12-17 gave 0.073 V against 1.70 V.)"""
    d, sw = copy.deepcopy(rb.data()), copy.deepcopy(rb.switch())
    d["sleep"]["sleep_s"]["tt"] = 1e-6
    sw["sleep_settle_s"]["tt"] = 1e-6
    monkeypatch.setattr(rb, "data", lambda: d)
    monkeypatch.setattr(rb, "switch", lambda: sw)
    cfgs = [rb.configs()[n] for n in (rb.data()["roles"]["gated"], "unswitched")]
    fig, _ = rb.run_corner("tt", paths.BUILD / "rowbench_test" / "short_sleep", None, cfgs)
    probs = rb.problems(fig)
    print(f"[rowbench test] 1 us sleep: {probs}")
    assert probs and all(p.startswith("header: VDDV ") for p in probs), probs
    assert all("not settled" in p or "starts the wake bench" in p for p in probs), probs
    assert not rb.judge(fig).ok


# ---------------------------------------------------------------- section 8: a switch stuck on

@pytest.fixture(scope="module")
def stuck_on() -> dict:
    """The header and footer rows at tt with the switch of the left end tied to its on level (each
    drawn by a patched copy of the package and extracted), beside the unswitched row."""
    nets = {}
    for patch, name in (("stuck_on_hdr", "gethra_mt__hdr_7"), ("stuck_on_ftr", "gethra_mt__ftr_5")):
        lib = faults.patched_cells(PATCHES / f"{patch}.patch", paths.BUILD / "rowbench_test" / f"fault_{patch}" / "copy")
        nets[name] = extract_all(f"rowbench_fault_{patch}", [lib[name]], [name], ["tt"])["tt"][name]
    source = lambda cell, corner: nets.get(cell) or charz.netlist_for(cell, corner)
    cfgs = [rb.configs()[n] for n in ("header", "footer", "unswitched")]
    fig, _ = rb.run_corner("tt", paths.BUILD / "rowbench_test" / "fault_stuck_on", source, cfgs)
    return fig


@pytest.mark.proves("fault.switch_stuck_on")
@pytest.mark.parametrize("config", ["header", "footer"])
def test_switch_stuck_on_fails_the_sleep_bench(stuck_on, rowbench_ci, config):
    """Section 8: a switch whose gate is tied to its on level fails the sleep bench: its row does
    not sleep (and the header row, which the limits bind, draws far past the sleep fraction); the
    same rows with good switches sleep in the session's run."""
    v = rb.judge(stuck_on, config)
    print(f"[rowbench test] stuck on: {v.line()}")
    assert any(m.startswith("did not sleep") for m in v.misses), v.misses
    if config == rb.data()["roles"]["gated"]:
        assert any(m.startswith("sleep_fraction") for m in v.misses), v.misses
        assert rb.compare(stuck_on)[config]["sleep_fraction"] > 100 * rb.limit("sleep_fraction_max", "tt")
    good = rb.judge(rowbench_ci["tt"]["fig"], config)
    assert not any(m.startswith("did not sleep") for m in good.misses), good.misses


def test_settle_a_slow_fall_over_a_short_sleep_is_not_flat():
    """A rail still falling with a time constant far longer than the sleep moves little between its
    tail samples; read as a geometric tail its final voltage lies far below, so it has not settled."""
    times, volts = samples(lambda t: 0.07 + 1.7 * math.exp(-t / 10.0))
    st = rb.settle(times, volts)
    assert not st.ok and st.final < 1.0, st
