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


SWITCHED = rb.switched_configs()


def pair(rowbench_ci, independent, corner: str, config: str) -> tuple[dict, dict, dict, dict]:
    """(rowbench's figures of the configuration, of the unswitched row, its comparison, the
    independent bench's figures of the same configuration)."""
    fig = rowbench_ci[corner]["fig"]
    ind = independent[corner]["configs"][config]
    return (fig["configs"][config], fig["configs"][rb.data()["roles"]["unswitched"]], rb.compare(fig)[config], ind)


def test_the_independent_bench_has_every_switched_configuration():
    """pg_bench builds every switched configuration of rowbench.toml with the same row ends."""
    s = pg_bench.settings()["configs"]
    assert sorted(s) == sorted(SWITCHED)
    for name in SWITCHED:
        assert rb.configs()[name].ends == s[name]["ends"], name


@pytest.mark.proves("measure.speed_penalty")
@pytest.mark.parametrize("config", SWITCHED)
@pytest.mark.parametrize("corner", CI)
def test_speed_penalty_against_the_independent_bench(rowbench_ci, independent, corner, config):
    """The chain's delays per input edge, the penalty of each edge and the judged one (the edge whose
    switched delay is the slower), and the ring's frequency drop."""
    sw, un, cmp, ind = pair(rowbench_ci, independent, corner, config)
    chain = ind["chain"]
    for edge, e in EDGES.items():
        assert math.isclose(sw["chain"][f"{edge}_s"], chain["switched"]["delay_s"][e], rel_tol=DELAY_REL), edge
        assert math.isclose(un["chain"][f"{edge}_s"], chain["unswitched"]["delay_s"][e], rel_tol=DELAY_REL), edge
        assert abs(cmp[f"penalty_{edge}"] - chain["penalty"][e]) <= PENALTY_ABS, (edge, cmp, chain["penalty"])
    assert EDGES[cmp["penalty_edge"]] == chain["judged_edge"]
    assert abs(cmp["penalty"] - chain["judged_penalty"]) <= PENALTY_ABS
    ring = ind["ring"]
    assert math.isclose(sw["ring"]["period_s"], ring["switched"]["period_s"], rel_tol=DELAY_REL)
    assert abs(cmp["ring_drop"] - ring["frequency_drop"]) <= PENALTY_ABS
    print(f"[rowbench bench] {corner} {config}: penalty {cmp['penalty']:.5f} ({cmp['penalty_edge']}) against "
          f"{chain['judged_penalty']:.5f} ({chain['judged_edge']})")


@pytest.mark.parametrize("config", SWITCHED)
@pytest.mark.parametrize("corner", CI)
def test_together_and_veff_against_the_independent_bench(rowbench_ci, independent, corner, config):
    """The together bench's latest output per edge and the least VDDV - GNDV."""
    sw, un, cmp, ind = pair(rowbench_ci, independent, corner, config)
    tog = ind["together"]
    for edge, e in EDGES.items():
        assert math.isclose(sw["together"][f"{edge}_s"], tog["switched"]["delay_s"][e], rel_tol=DELAY_REL), edge
        assert math.isclose(un["together"][f"{edge}_s"], tog["unswitched"]["delay_s"][e], rel_tol=DELAY_REL), edge
    assert math.isclose(sw["together"]["veff_V"], tog["switched"]["veff_least_V"], rel_tol=VEFF_REL)
    assert math.isclose(cmp["veff_fraction"], tog["switched"]["veff_fraction"], rel_tol=VEFF_REL)


@pytest.mark.proves("measure.sleep_current")
@pytest.mark.parametrize("config", SWITCHED)
@pytest.mark.parametrize("corner", CI)
def test_sleep_current_against_the_independent_bench(rowbench_ci, independent, corner, config):
    """The unswitched row's leakage, the switched row's current after the settled sleep, the sleep
    fraction and the settled virtual rail, against the independent bench's transient and DC
    readings: the header rows and the footer rows side by side (section 1.2)."""
    sw, un, cmp, ind = pair(rowbench_ci, independent, corner, config)
    sleep = ind["sleep"]
    assert math.isclose(un["leak_A"], sleep["leakage_A"], rel_tol=0.01)
    for key in ("current_tran_A", "current_dc_A"):
        assert math.isclose(sw["sleep"]["i_A"], sleep[key], rel_tol=SLEEP_REL), (key, sw["sleep"]["i_A"], sleep[key])
    for key in ("fraction_tran", "fraction_dc"):
        assert math.isclose(cmp["sleep_fraction"], sleep[key], rel_tol=SLEEP_REL), key
    rail = rb.configs()[config].switched
    mine = sw["sleep"]["rails"][rail]
    assert math.isclose(mine["final_V"], sleep[f"{rail.lower()}_tran_V"], rel_tol=0.02)
    assert math.isclose(mine["wake_start_V"], sleep[f"{rail.lower()}_dc_V"], rel_tol=0.02)


@pytest.mark.proves("measure.wakeup")
@pytest.mark.parametrize("config", SWITCHED)
@pytest.mark.parametrize("corner", CI)
def test_wakeup_and_inrush_against_the_independent_bench(rowbench_ci, independent, corner, config):
    """Wake-up time and peak inrush per switch size and configuration."""
    sw, _, _, ind = pair(rowbench_ci, independent, corner, config)
    wake = ind["wake"]
    assert math.isclose(sw["sleep"]["wake_s"], wake["time_s"], rel_tol=WAKE_REL), (sw["sleep"]["wake_s"], wake["time_s"])
    assert math.isclose(sw["sleep"]["inrush_A"], wake["inrush_A"], rel_tol=WAKE_REL)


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
