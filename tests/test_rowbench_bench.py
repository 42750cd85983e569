"""The figures of the switched-row benches (gethra/rowbench.py) against an independent simulation
(tests/bench/pg_bench.py: its own copies of the extracted slices, its own deck and runner, figures
read from waveforms with numpy instead of ngspice's `meas`), at every CI corner.

The tolerances are set to catch a factor of 2, a swapped input edge and the least taken for the
greatest: the two benches simulate the same circuit at a 5 ps step (the independent one has no
`meas`, so it interpolates its own crossings), and the first comparison (tt and ss, 2026-12-17) found
delays within 0.05 %, penalties within 0.02 percentage points, while the two input edges' penalties
differ by 0.14 (ss) to 0.26 (tt) percentage points.
"""
import math
from concurrent.futures import ThreadPoolExecutor

import pytest

from gethra import paths, tech
from gethra import rowbench as rb
from tests.bench import pg_bench
from tests.rowbench_run import CI

# Largest differences allowed (see the module docstring).
DELAY_REL = 0.005          # delays, periods, the ring's frequency
PENALTY_ABS = 0.0006       # penalties and frequency drop, as fractions (0.06 percentage points)
VEFF_REL = 0.005
SLEEP_REL = 0.05           # the sleep current and fraction (pA through a 0.1 s transient)
WAKE_REL = 0.03            # wake-up time and inrush
EDGES = {"rise": "A_rise", "fall": "A_fall"}


@pytest.fixture(scope="module")
def independent() -> dict:
    """The independent bench at every CI corner, one ngspice process each, in parallel."""
    with ThreadPoolExecutor(max_workers=tech.values()["gates"]["ci_cores"]) as pool:
        got = pool.map(lambda c: pg_bench.measure(c, paths.build("bench", f"pg_{c}")), CI)
        return dict(zip(CI, got))


def gated(rowbench_ci, corner: str) -> tuple[dict, dict, dict]:
    """(the gated configuration's figures, the unswitched row's, the comparison of the gated one)."""
    fig = rowbench_ci[corner]["fig"]
    roles = rb.data()["roles"]
    return fig["configs"][roles["gated"]], fig["configs"][roles["unswitched"]], rb.compare(fig)[roles["gated"]]


def test_the_independent_bench_rows_are_the_gated_configuration():
    """pg_bench builds the header row of the routed block: the same row ends as rowbench's gated one."""
    cfg = rb.configs()[rb.data()["roles"]["gated"]]
    cells = pg_bench.settings()["cells"]
    assert cfg.ends == [cells["header_left"], cells["header_right"]]


@pytest.mark.proves("measure.speed_penalty")
@pytest.mark.parametrize("corner", CI)
def test_speed_penalty_against_the_independent_bench(rowbench_ci, independent, corner):
    """The chain's delays per input edge, the penalty of each edge and the judged one (the edge whose
    switched delay is the slower), and the ring's frequency drop."""
    sw, un, cmp = gated(rowbench_ci, corner)
    ind = independent[corner]["chain"]
    for edge, e in EDGES.items():
        assert math.isclose(sw["chain"][f"{edge}_s"], ind["switched"]["delay_s"][e], rel_tol=DELAY_REL), edge
        assert math.isclose(un["chain"][f"{edge}_s"], ind["unswitched"]["delay_s"][e], rel_tol=DELAY_REL), edge
        assert abs(cmp[f"penalty_{edge}"] - ind["penalty"][e]) <= PENALTY_ABS, (edge, cmp, ind["penalty"])
    assert EDGES[cmp["penalty_edge"]] == ind["judged_edge"]
    assert abs(cmp["penalty"] - ind["judged_penalty"]) <= PENALTY_ABS
    ring = independent[corner]["ring"]
    assert math.isclose(sw["ring"]["period_s"], ring["switched"]["period_s"], rel_tol=DELAY_REL)
    assert abs(cmp["ring_drop"] - ring["frequency_drop"]) <= PENALTY_ABS
    print(f"[rowbench bench] {corner}: penalty {cmp['penalty']:.5f} ({cmp['penalty_edge']}) against "
          f"{ind['judged_penalty']:.5f} ({ind['judged_edge']})")


@pytest.mark.parametrize("corner", CI)
def test_together_and_veff_against_the_independent_bench(rowbench_ci, independent, corner):
    """The together bench's latest output per edge and the least VDDV - GNDV."""
    sw, un, cmp = gated(rowbench_ci, corner)
    ind = independent[corner]["together"]
    for edge, e in EDGES.items():
        assert math.isclose(sw["together"][f"{edge}_s"], ind["switched"]["delay_s"][e], rel_tol=DELAY_REL), edge
        assert math.isclose(un["together"][f"{edge}_s"], ind["unswitched"]["delay_s"][e], rel_tol=DELAY_REL), edge
    assert math.isclose(sw["together"]["veff_V"], ind["switched"]["veff_least_V"], rel_tol=VEFF_REL)
    assert math.isclose(cmp["veff_fraction"], ind["switched"]["veff_fraction"], rel_tol=VEFF_REL)


@pytest.mark.proves("measure.sleep_current")
@pytest.mark.parametrize("corner", CI)
def test_sleep_current_against_the_independent_bench(rowbench_ci, independent, corner):
    """The unswitched row's leakage, the switched row's current after the settled sleep, the sleep
    fraction and the settled VDDV, against the independent bench's transient and DC readings."""
    sw, un, cmp = gated(rowbench_ci, corner)
    ind = independent[corner]["sleep"]
    assert math.isclose(un["leak_A"], ind["leakage_A"], rel_tol=0.01)
    for key in ("current_tran_A", "current_dc_A"):
        assert math.isclose(sw["sleep"]["i_A"], ind[key], rel_tol=SLEEP_REL), (key, sw["sleep"]["i_A"], ind[key])
    for key in ("fraction_tran", "fraction_dc"):
        assert math.isclose(cmp["sleep_fraction"], ind[key], rel_tol=SLEEP_REL), key
    vddv = sw["sleep"]["rails"]["VDDV"]
    assert math.isclose(vddv["final_V"], ind["vddv_tran_V"], rel_tol=0.02)
    assert math.isclose(vddv["wake_start_V"], ind["vddv_dc_V"], rel_tol=0.02)


@pytest.mark.proves("measure.wakeup")
@pytest.mark.parametrize("corner", CI)
def test_wakeup_and_inrush_against_the_independent_bench(rowbench_ci, independent, corner):
    sw, _, _ = gated(rowbench_ci, corner)
    ind = independent[corner]["wake"]
    assert math.isclose(sw["sleep"]["wake_s"], ind["time_s"], rel_tol=WAKE_REL), (sw["sleep"]["wake_s"], ind["time_s"])
    assert math.isclose(sw["sleep"]["inrush_A"], ind["inrush_A"], rel_tol=WAKE_REL)


# ---------------------------------------------------------------- the paper's sweep (section 6.1)

@pytest.fixture(scope="module")
def independent_sweep() -> dict:
    """The independent bench's sweep points (tests/bench/pg_bench.toml [sweep]) at every CI corner."""
    with ThreadPoolExecutor(max_workers=tech.values()["gates"]["ci_cores"]) as pool:
        got = pool.map(lambda c: pg_bench.sweep(c, paths.build("bench", f"pg_sweep_{c}")), CI)
        return dict(zip(CI, got))


def sweep_pairs(rowbench_ci, independent_sweep, corner: str, kind: str) -> list[tuple[dict, dict]]:
    """(gethra.gatesweep's point, the independent bench's) for every independent point on the sweep
    of `kind` ("wh": CV/CO at its reference; "cv": WH/WL at its reference)."""
    ref = tech.values()["reference_figures"]
    cfg = rb.data()["roles"]["gated"]
    mine = rowbench_ci[corner]["sweep"][cfg]["points"]
    pairs = []
    for q in independent_sweep[corner]:
        on = q["cv_over_co"] == ref["cv_over_co"] if kind == "wh" else q["wh_over_wl"] == ref["wh_over_wl"]
        if on:
            p = [p for p in mine if p["sweep"] == kind and p["wh_over_wl"] == q["wh_over_wl"]
                 and p["cv_over_co"] == q["cv_over_co"]]
            assert len(p) == 1, (kind, q["wh_over_wl"], q["cv_over_co"])
            pairs.append((p[0], q))
    assert len(pairs) >= 3, f"fewer than three independent points on the {kind} sweep"
    return pairs


def check_sweep_pair(p: dict, q: dict):
    assert math.isclose(p["wh_um"], q["wh_um"], rel_tol=1e-6) and math.isclose(p["cv_pf"], q["cv_pf"], rel_tol=1e-6)
    assert EDGES[p["edge"]] == q["edge"], (p["edge"], q["edge"])
    assert math.isclose(p["delay_s"], q["delay_s"], rel_tol=DELAY_REL), (p, q)
    assert abs(p["degradation"] - q["degradation"]) <= 10 * PENALTY_ABS, (p["degradation"], q["degradation"])
    assert math.isclose(p["veff_V"], q["veff_V"], rel_tol=VEFF_REL)
    assert abs(p["veff_drop"] - q["veff_drop"]) <= VEFF_REL


@pytest.mark.proves("measure.veff_vs_wh")
@pytest.mark.parametrize("corner", CI)
def test_sweep_against_wh_over_wl_against_the_independent_bench(rowbench_ci, independent_sweep, corner):
    """Delay degradation and Veff against WH/WL (CV/CO at the reference): the same WH and CV, the
    same slower edge, delays and Veff within the bench tolerances."""
    for p, q in sweep_pairs(rowbench_ci, independent_sweep, corner, "wh"):
        check_sweep_pair(p, q)


@pytest.mark.proves("measure.veff_vs_cv")
@pytest.mark.parametrize("corner", CI)
def test_sweep_against_cv_over_co_against_the_independent_bench(rowbench_ci, independent_sweep, corner):
    """Delay degradation and Veff against CV/CO (WH/WL at the reference)."""
    for p, q in sweep_pairs(rowbench_ci, independent_sweep, corner, "cv"):
        check_sweep_pair(p, q)
