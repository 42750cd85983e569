"""The mismatch spread of the switched row (Gethra specification, section 6.2; gethra/mismatch.py).

- The spread, the worst sample and the speed penalty's edge on unequal inputs in both orders; the
  samples outside a limit of values.toml [switch] listed by number on each side of the limit, a
  single sample past it among samples within it, never dropped.
- The real run: one session of values.toml [switch] mc_samples samples at [monte_carlo] models
  (module fixture `real`), beside rowbench's nominal run of the gated and unswitched rows at the
  same corner (fixture `nominal`), each within the bands of tests/cases/mismatch/sanity.toml. In
  the run of the committed bench file (commit e096f5642b55, 2026-12-17) the session's nominal run
  lay within 0.002 % of rowbench's chain delays at tt and its penalty 2.4503 % against rowbench's
  2.4515 %.
- A missing, garbled or unsettled sample fails the run (planted in one sample while the others
  read); a rail just inside its settling band reads, one just outside fails.
- The committed bench file equals a fresh run within the Liberty regeneration tolerance.
- The item measure.spread_mismatch stays on the unmet list: the latch is not measured.
"""
import json
import re
import tomllib
from pathlib import Path

import pytest

from gethra import mismatch as mm
from gethra import ngspice, paths, tech
from gethra import rowbench as rb

HERE = Path(__file__).resolve().parent
BANDS = tomllib.loads((HERE / "cases" / "mismatch" / "sanity.toml").read_text())
FIGURES = ("penalty", "sleep_fraction")


@pytest.fixture(scope="module")
def real() -> dict:
    """One session of mc_samples samples: its printed results, its figures and its log."""
    n = mm.count()
    run_dir = paths.build("mismatch_test", "full")
    raw, _ = mm.session(run_dir, n)
    return {"raw": raw, "n": n, "doc": mm.read(raw, n), "log": (run_dir / "ngspice.out").read_text()}


@pytest.fixture(scope="module")
def nominal(rowbench_ci) -> dict:
    """rowbench's run at the same corner (the session's run of every configuration)."""
    gated, _ = mm.roles()
    fig = rowbench_ci[mm.corner()]["fig"]
    return {"fig": fig, "compare": rb.compare(fig)[gated.name]}


# ---- the functions, on unequal inputs in both orders ---------------------------------------------

@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [2.0, 3.0, 1.0], [3.0, 1.0, 2.0]])
def test_spread_in_every_order(values):
    s = mm.spread(values)
    assert (s["least"], s["greatest"]) == (1.0, 3.0)
    assert s["mean"] == pytest.approx(2.0) and s["median"] == 2.0 and s["std"] == pytest.approx(1.0)


def test_spread_of_one_sample_fails():
    with pytest.raises(rb.BenchError, match="two samples"):
        mm.spread([1.0])


@pytest.mark.parametrize("values,want", [({0: 0.01, 1: 0.03}, 1), ({0: 0.03, 1: 0.01}, 0),
                                         ({0: 0.02, 1: 0.05, 2: 0.05}, 1), ({3: 0.05, 1: 0.05, 0: 0.02}, 1)])
def test_worst_is_the_greatest_in_both_orders(values, want):
    assert mm.worst(values) == want


@pytest.mark.parametrize("rise,fall,edge", [(2.0, 1.0, "rise"), (1.0, 2.0, "fall")])
def test_penalty_takes_the_slower_switched_edge_in_both_orders(rise, fall, edge):
    ref = {"rise_s": 1.8, "fall_s": 0.9}
    p = rb.penalty({"rise_s": rise, "fall_s": fall}, ref)
    assert p["penalty_edge"] == edge
    assert p["penalty"] == pytest.approx({"rise": rise / 1.8 - 1, "fall": fall / 0.9 - 1}[edge])


@pytest.mark.parametrize("figure,key", [("penalty", "speed_penalty_max"), ("sleep_fraction", "sleep_fraction_max")])
def test_outside_on_each_side_of_the_limit(figure, key):
    lim = rb.limit(key, mm.corner())
    values = {0: lim * (1 - 1e-9), 1: lim, 2: lim * (1 + 1e-9), 3: float("nan")}
    assert mm.outside(values, lim) == [2, 3]


def test_a_single_sample_past_a_limit_is_listed_by_number_and_kept():
    lims = {f: rb.limit(k, mm.corner()) for f, k in mm.data()["limits"].items()}
    samples = [{"sample": k, "penalty": lims["penalty"] * 0.5, "sleep_fraction": lims["sleep_fraction"] * 0.5}
               for k in range(mm.count())]
    samples[37]["penalty"] = lims["penalty"] * (1 + 1e-6)
    samples[12]["sleep_fraction"] = lims["sleep_fraction"] * (1 + 1e-6)
    s = mm.summary(samples)
    assert s["penalty"]["outside"] == [37] and s["sleep_fraction"]["outside"] == [12]
    assert s["penalty"]["worst"] == {"sample": 37, "value": samples[37]["penalty"]}
    assert s["sleep_fraction"]["spread"]["greatest"] == samples[12]["sleep_fraction"]


# ---- the real run ----------------------------------------------------------------------------------

def test_every_sample_is_read_and_settled(real):
    doc, n = real["doc"], real["n"]
    assert [s["sample"] for s in doc["samples"]] == list(range(n))
    assert [s["seed"] for s in doc["samples"]] == [tech.values()["monte_carlo"]["seed"] + k for k in range(n)]
    runs = [doc["nominal_from_awake"], doc["nominal"], *doc["samples"]]
    assert all(r["settled"] for run in runs for r in run["rails"].values())
    assert doc["timing"]["per_sample_s"] > 0


def test_samples_outside_a_limit_are_the_ones_past_it(real):
    doc = real["doc"]
    for figure, f in doc["figures"].items():
        assert f["outside"] == [s["sample"] for s in doc["samples"] if s[figure] > f["limit"]]
        assert f["worst"]["value"] == max(s[figure] for s in doc["samples"]) == f["spread"]["greatest"]


def test_samples_past_a_limit_go_on_the_unmet_list(real, unmet_figure):
    """A limit of values.toml [switch] that some samples miss is a figure not met (section 6.2: the
    main target is tolerance of process spread and mismatch): its samples go on the unmet list."""
    doc = real["doc"]
    for figure, f in doc["figures"].items():
        if f["outside"]:
            unmet_figure(f"switched row {mm.roles()[0].name} {figure} under mismatch at {mm.corner()}",
                         f"samples {f['outside']} of {real['n']} above values.toml [switch] {f['limit_key']} "
                         f"{f['limit']:g}; worst sample {f['worst']['sample']} at {f['worst']['value']:.4g}")


def test_nominal_run_equals_rowbench_within_bands(real, nominal):
    b, gated, ref = BANDS["nominal"], *mm.roles()
    mine, fig = real["doc"]["nominal"], nominal["fig"]["configs"]
    for cfg in (gated, ref):
        for e in ("rise_s", "fall_s"):
            assert mine["chain"][cfg.name][e] == pytest.approx(fig[cfg.name]["chain"][e], rel=b["delay_rel"])
    assert mine["leak_A"] == pytest.approx(fig[ref.name]["leak_A"], rel=b["leak_rel"])
    assert mine["penalty"] == pytest.approx(nominal["compare"]["penalty"], abs=b["penalty_abs"])
    assert mine["sleep_fraction"] == pytest.approx(nominal["compare"]["sleep_fraction"], rel=b["sleep_rel"])
    start = real["doc"]["nominal_from_awake"]
    assert start["sleep_fraction"] == pytest.approx(nominal["compare"]["sleep_fraction"], rel=b["sleep_rel"])


def test_median_sample_within_band_of_rowbench_nominal(real, nominal):
    b, f = BANDS["median"], real["doc"]["figures"]
    assert f["penalty"]["spread"]["median"] == pytest.approx(nominal["compare"]["penalty"], abs=b["penalty_abs"])
    assert f["sleep_fraction"]["spread"]["median"] == pytest.approx(nominal["compare"]["sleep_fraction"],
                                                                    rel=b["sleep_rel"])


def test_samples_differ_and_repeat_by_seed(real):
    """The mismatch is on (no two samples alike, none equal to the nominal run), and sample k is
    the same in a session of 3 samples (setseed <seed + k>)."""
    doc = real["doc"]
    for figure in FIGURES:
        values = [s[figure] for s in doc["samples"]]
        assert len(set(values)) == len(values) and doc["nominal"][figure] not in values
        assert doc["figures"][figure]["spread"]["std"] > 0
    short = mm.read(mm.session(paths.build("mismatch_test", "short"), 3)[0], 3)
    for k in range(3):
        for figure in FIGURES:
            assert short["samples"][k][figure] == pytest.approx(doc["samples"][k][figure], rel=1e-6)


# ---- what fails the run ------------------------------------------------------------------------------

def sample_keys(raw: dict, k: int) -> list[str]:
    return sorted(key for key in raw if key.startswith(f"s{k}_"))


@pytest.mark.parametrize("k", [0, 17])
def test_a_missing_sample_result_fails(real, k):
    for key in sample_keys(real["raw"], k):
        raw = dict(real["raw"])
        del raw[key]
        with pytest.raises(rb.BenchError, match=re.escape(key)):
            mm.read(raw, real["n"])


@pytest.mark.parametrize("value", [float("nan"), -1e-13, 0.0, float("inf")])
def test_a_garbled_sample_figure_fails(real, value):
    gated = mm.roles()[0]
    raw = dict(real["raw"], **{f"s9_{mm.sleep_tag(gated)}_i": value})
    with pytest.raises(rb.BenchError, match=r"sample 9: sleep_i_A") as err:
        mm.read(raw, real["n"])
    assert "sample 8" not in str(err.value) and "sample 10" not in str(err.value)


@pytest.mark.parametrize("garble", ["nan", "5.7e-13x", ""])
def test_a_garbled_printed_line_fails(real, garble):
    gated = mm.roles()[0]
    name = f"s9_{mm.sleep_tag(gated)}_i"
    log, n = real["log"], real["n"]
    line = re.compile(rf"^({re.escape(name)}\s*=\s*)\S+\s*$", re.M)
    assert line.search(log), f"{name} not printed in the real run"
    _, names = mm.deck({c: s for c, s in rb.netlists(mm.corner()).items() if c in mm.cells()}, n)
    assert ngspice.pick(log, names, "real run") == {k: real["raw"][k] for k in names}
    with pytest.raises(ngspice.SpiceError, match="did not print"):
        ngspice.pick(line.sub(rf"\g<1>{garble}", log), names, "garbled copy")


def planted_tail(raw: dict, k: int, over: float) -> dict:
    """Sample k's sleeping rail set to a geometric tail whose voltage at the read lies `over` times
    the settling band (values.toml rail_settle_fraction) from its final voltage."""
    gated = mm.roles()[0]
    times, frac, final, r = mm.sample_times(), rb.switch()["rail_settle_fraction"], 0.07, 0.5
    spacing, end = rb.data()["sleep"]["settle_spacing"], times[-1]
    a = over * frac * final / r ** 2
    out = dict(raw)
    for rail in mm.sleeping(gated):
        for j, t in enumerate(times):
            out[f"s{k}_{mm.sleep_tag(gated)}_{rail.lower()}_s{j}"] = final + a * r ** ((t / end - 1) / spacing + 2)
    return out


def test_a_rail_just_inside_its_band_reads(real):
    doc = mm.read(planted_tail(real["raw"], 23, 1 - 1e-6), real["n"])
    assert all(r["settled"] for r in doc["samples"][23]["rails"].values())


def test_a_single_unsettled_sample_fails_the_run(real):
    with pytest.raises(rb.BenchError, match="not settled") as err:
        mm.read(planted_tail(real["raw"], 23, 1 + 1e-6), real["n"])
    assert re.findall(r"sample \d+", str(err.value)) == ["sample 23"]


def test_a_rail_that_still_falls_fails_the_run(real):
    gated, raw = mm.roles()[0], dict(real["raw"])
    for rail in mm.sleeping(gated):
        for j, t in enumerate(mm.sample_times()):
            raw[f"s4_{mm.sleep_tag(gated)}_{rail.lower()}_s{j}"] = 1.0 - t
    with pytest.raises(rb.BenchError, match="sample 4: VDDV not settled"):
        mm.read(raw, real["n"])


# ---- the committed file ------------------------------------------------------------------------------

def test_committed_file_equals_a_fresh_run(real):
    rel = tech.values()["gates"]["liberty_regen_rel"]
    path = mm.out_file()
    assert path.is_file(), f"no bench file {path.relative_to(paths.ROOT)} (run python3 -m gethra.mismatch)"
    doc = json.loads(path.read_text())
    assert doc["samples_count"] == mm.count() and doc["models"] == tech.values()["monte_carlo"]["models"]
    assert doc["run"]["commit"] and doc["run"]["netlists"]
    fresh = real["doc"]
    for mine, new in zip(doc["samples"], fresh["samples"], strict=True):
        for figure in FIGURES:
            assert mine[figure] == pytest.approx(new[figure], rel=rel), (mine["sample"], figure)
    for figure in FIGURES:
        assert doc["figures"][figure]["outside"] == fresh["figures"][figure]["outside"]
        assert doc["figures"][figure]["worst"]["sample"] == fresh["figures"][figure]["worst"]["sample"]


# ---- what is not measured yet --------------------------------------------------------------------------

@pytest.mark.proves("measure.spread_mismatch")
@pytest.mark.listed_miss("the mismatch spread of the switched row is measured (gethra.mismatch); that of the "
                         "retention latch is not: the latch (section 4.5) is not built yet")
def test_mismatch_spread_of_the_row_and_the_latch():
    doc = json.loads(mm.out_file().read_text())
    assert set(FIGURES) <= set(doc["figures"])
    assert "latch" in doc["figures"], "no mismatch figure of the retention latch (section 4.5)"
