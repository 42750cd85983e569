"""The power-gating report (docs/power_gating.md, gethra.pgreport) and the switch datasheets' part of
it: the committed report and plots equal a regeneration from the committed bench files; a bench file
missing at a CI corner, or a garbled or stale one, fails the report (a corner outside CI without its
file is reported as not run; no figure is read as zero); the worst corner of a figure
is the greatest or the least as its row says, on unequal inputs in both orders; the report quotes
the verdict's binding limit. No simulation: the bench files are the committed ones, or copies of
them changed here."""
import copy
import json
import shutil

import pytest

from gethra import datasheet, paths, pgdata, pgplot, pgreport, tech
from gethra import rowbench as rb
from gethra.pgdata import ReportError

CI = pgdata.ci_corners()
GATED = rb.data()["roles"]["gated"]


def committed() -> dict:
    return {c: json.loads(pgdata.rowbench_path(c).read_text()) for c in CI}


def folder_with(tmp_path, docs: dict, mismatch=None):
    """A folder holding the given bench files (corner -> document, or text for a garbled file)."""
    for c, d in docs.items():
        text = d if isinstance(d, str) else json.dumps(d)
        pgdata.rowbench_path(c, tmp_path).write_text(text)
    if mismatch is not None:
        (tmp_path / pgdata.data()["mismatch"]["file"]).write_text(
            mismatch if isinstance(mismatch, str) else json.dumps(mismatch))
    return tmp_path


def copy_committed(tmp_path):
    for p in pgdata.folder().glob("*.json"):
        shutil.copy(p, tmp_path / p.name)
    return tmp_path


# ---------------------------------------------------------------- the committed files

def test_committed_report_and_plots_equal_a_regeneration():
    built = pgreport.build()
    assert paths.ROOT / pgdata.data()["files"]["report"] in built
    for p, content in built.items():
        assert p.is_file(), f"{paths.relative(p)} is not committed: run `make report`"
        assert p.read_bytes() == content, f"{paths.relative(p)} is stale: run `make report`"


def test_a_second_run_rewrites_nothing(tmp_path):
    first = pgreport.build()
    second = pgreport.build()
    assert first == second
    for p, content in first.items():
        out = tmp_path / p.name
        assert pgreport.write_if_changed(out, content)
        assert not pgreport.write_if_changed(out, content)


def test_plots_are_small_and_name_their_runs():
    docs = {c: pgdata.rowbench(c) for c in CI}
    for p, content in pgreport.build().items():
        if p.suffix == ".png":
            assert content.startswith(b"\x89PNG") and len(content) < pgdata.data()["plots"]["max_bytes"]
            assert b"Software" not in content
    title = pgplot.run_title(docs)
    for c, d in docs.items():
        assert f"{c}: commit {d['run']['commit']}, {d['run']['date']}" in title


@pytest.mark.parametrize("extra", [0, 1])
def test_plot_size_limit_just_past_each_side(monkeypatch, extra):
    """A plot of max_bytes or more fails the report; one byte under passes."""
    docs = {c: pgdata.rowbench(c) for c in CI}
    size = len(pgplot.draw(docs, "header", "wh"))
    plots = dict(pgdata.data()["plots"], max_bytes=size + extra)
    monkeypatch.setitem(pgdata.data(), "plots", plots)
    if extra == 0:
        with pytest.raises(ReportError, match="max_bytes"):
            pgplot.draw(docs, "header", "wh")
    else:
        assert len(pgplot.draw(docs, "header", "wh")) == size


# ---------------------------------------------------------------- inputs that must fail

@pytest.mark.parametrize("corner", CI)
def test_a_missing_ci_bench_file_fails(tmp_path, corner):
    copy_committed(tmp_path)
    pgdata.rowbench_path(corner, tmp_path).unlink()
    with pytest.raises(ReportError, match="missing"):
        pgreport.build(tmp_path)


@pytest.mark.parametrize("corner", CI)
def test_a_garbled_bench_file_fails(tmp_path, corner):
    copy_committed(tmp_path)
    p = pgdata.rowbench_path(corner, tmp_path)
    p.write_text(p.read_text()[: len(p.read_text()) // 2])
    with pytest.raises(ReportError, match="not JSON"):
        pgreport.build(tmp_path)


@pytest.mark.parametrize("corner", CI)
@pytest.mark.parametrize("path", [("figures", "configs", "footer", "chain", "rise_s"),
                                  ("compare", "hdr_7", "sleep_fraction"),
                                  ("figures", "configs", "header", "sleep", "inrush_A"),
                                  ("figures", "ion_A_per_um"), ("run", "commit"), ("sweep",),
                                  ("verdict", "binds")])
def test_a_missing_figure_fails_one_corner_alone(tmp_path, corner, path):
    docs = committed()
    tree = docs[corner]
    for k in path[:-1]:
        tree = tree[k]
    del tree[path[-1]]
    with pytest.raises(ReportError):
        pgreport.build(copy_committed_then(tmp_path, docs))


def copy_committed_then(tmp_path, docs):
    copy_committed(tmp_path)
    return folder_with(tmp_path, docs)


@pytest.mark.parametrize("corner", CI)
def test_a_figure_that_is_no_number_fails(tmp_path, corner):
    docs = committed()
    docs[corner]["figures"]["configs"]["footer"]["ring"]["period_s"] = "fast"
    with pytest.raises(ReportError):
        pgreport.build(copy_committed_then(tmp_path, docs))


@pytest.mark.parametrize("corner", CI)
def test_a_file_of_another_corner_fails(tmp_path, corner):
    docs = committed()
    other = next(c for c in CI if c != corner)
    docs[corner] = copy.deepcopy(docs[other])
    with pytest.raises(ReportError, match="holds corner"):
        pgreport.build(copy_committed_then(tmp_path, docs))


@pytest.mark.parametrize("rel,fails", [(2e-5, True), (-2e-5, True), (5e-6, False), (-5e-6, False)])
def test_a_verdict_judged_on_other_limits_fails(tmp_path, rel, fails):
    """The verdict's ratios must be today's figures over today's values.toml limits (rel 1e-5);
    one corner changed, the other left as it is."""
    docs = committed()
    r = docs["tt"]["verdict"]["ratios"]
    r["penalty"] *= 1 + rel
    folder = copy_committed_then(tmp_path, docs)
    if fails:
        with pytest.raises(ReportError, match="stale"):
            pgreport.build(folder)
    else:
        pgreport.build(folder)


@pytest.mark.parametrize("corner", CI)
def test_a_verdict_naming_another_binding_limit_fails(tmp_path, corner):
    docs = committed()
    v = docs[corner]["verdict"]
    v["binds"] = next(k for k in v["ratios"] if k != v["binds"])
    with pytest.raises(ReportError, match="binds"):
        pgreport.build(copy_committed_then(tmp_path, docs))


def test_a_corner_outside_ci_not_run_says_so(tmp_path):
    folder = copy_committed_then(tmp_path, committed())
    for c in pgdata.corners():
        if c not in CI:
            p = pgdata.rowbench_path(c, folder)
            if p.exists():
                p.unlink()
    text = pgreport.build(folder)[paths.ROOT / pgdata.data()["files"]["report"]].decode()
    for c in pgdata.corners():
        if c not in CI:
            assert f"- {c}: not run (no `docs/power_gating/rowbench__{c}.json`" in text
            assert f"| {c} | not run | not run | — |" in text


def test_an_unsettled_rail_is_no_reading(tmp_path):
    docs = committed()
    rails = docs["ss"]["figures"]["configs"]["footer"]["sleep"]["rails"]
    next(iter(rails.values()))["settled"] = False
    text = pgreport.build(copy_committed_then(tmp_path, docs))[paths.ROOT / pgdata.data()["files"]["report"]].decode()
    assert "no reading: a sleeping rail did not settle" in text
    assert "The footer's sleep fraction beside the header's: no reading" in text


# ---------------------------------------------------------------- the mismatch file

MISMATCH = pgdata.folder() / pgdata.data()["mismatch"]["file"]


def mismatch_doc() -> dict:
    return json.loads(MISMATCH.read_text())


def test_mismatch_absent_says_not_run(tmp_path):
    folder = copy_committed_then(tmp_path, committed())
    (folder / MISMATCH.name).unlink(missing_ok=True)
    text = pgreport.build(folder)[paths.ROOT / pgdata.data()["files"]["report"]].decode()
    assert "): not run (no `docs/power_gating/mismatch__tt_mm.json`" in text


def drop(doc, *path):
    tree = doc
    for k in path[:-1]:
        tree = tree[k]
    del tree[path[-1]]
    return doc


@pytest.mark.parametrize("bad", [
    "{not json",
    lambda: drop(mismatch_doc(), "figures", "penalty", "worst"),
    lambda: drop(mismatch_doc(), "figures", "sleep_fraction", "spread", "std"),
    lambda: drop(mismatch_doc(), "run"),
    lambda: drop(mismatch_doc(), "samples", 3),
    lambda: drop(mismatch_doc(), "samples", 7, "penalty"),
])
def test_mismatch_garbled_fails(tmp_path, bad):
    folder = copy_committed_then(tmp_path, committed())
    folder_with(folder, {}, bad if isinstance(bad, str) else bad())
    with pytest.raises(ReportError):
        pgreport.build(folder)


def set_sample(doc, fig, k, v):
    """Sample k's figure set to v, with the worst sample and the spread's ends made to agree."""
    next(s for s in doc["samples"] if s["sample"] == k)[fig] = v
    values = {s["sample"]: s[fig] for s in doc["samples"]}
    top = max(values, key=values.get)
    f = doc["figures"][fig]
    f["worst"] = {"sample": top, "value": values[top]}
    f["spread"].update(least=min(values.values()), greatest=max(values.values()))


@pytest.mark.parametrize("fig", ["penalty", "sleep_fraction"])
@pytest.mark.parametrize("end", ["least", "greatest"])
def test_mismatch_worst_or_spread_not_of_its_samples_fails(tmp_path, fig, end):
    """The worst sample must be the one with the greatest value and the spread's ends the samples'
    least and greatest: a file that gives the least as the worst, or swaps the ends, fails."""
    doc = mismatch_doc()
    f = doc["figures"][fig]
    values = {s["sample"]: s[fig] for s in doc["samples"]}
    if end == "least":
        low = min(values, key=values.get)
        f["worst"] = {"sample": low, "value": values[low]}
    else:
        f["spread"]["least"], f["spread"]["greatest"] = f["spread"]["greatest"], f["spread"]["least"]
    folder = copy_committed_then(tmp_path, committed())
    folder_with(folder, {}, doc)
    with pytest.raises(ReportError, match="worst sample or the spread"):
        pgreport.build(folder)


@pytest.mark.parametrize("fig", ["penalty", "sleep_fraction"])
def test_mismatch_sample_outside_a_limit_must_be_listed(tmp_path, fig):
    """One sample pushed just past its limit and left off the list fails; listed, it passes and is
    printed by number. A listed sample within the limit fails too."""
    doc = mismatch_doc()
    lim = doc["figures"][fig]["limit"]
    k = next(s["sample"] for s in doc["samples"] if s["sample"] not in doc["figures"][fig]["outside"])
    set_sample(doc, fig, k, lim * (1 + 1e-6))
    folder = copy_committed_then(tmp_path, committed())
    folder_with(folder, {}, doc)
    with pytest.raises(ReportError, match="outside lists"):
        pgreport.build(folder)
    doc["figures"][fig]["outside"] = sorted(doc["figures"][fig]["outside"] + [k])
    folder_with(folder, {}, doc)
    text = pgreport.build(folder)[paths.ROOT / pgdata.data()["files"]["report"]].decode()
    row = next(l for l in text.splitlines() if l.startswith(f"| {fig} | "))
    assert row.endswith(" | " + ", ".join(str(x) for x in doc["figures"][fig]["outside"]) + " |")
    set_sample(doc, fig, k, lim * (1 - 1e-6))
    folder_with(folder, {}, doc)
    with pytest.raises(ReportError, match="outside lists"):
        pgreport.build(folder)


def test_mismatch_judged_on_another_limit_fails(tmp_path):
    doc = mismatch_doc()
    doc["figures"]["penalty"]["limit"] *= 2
    folder = copy_committed_then(tmp_path, committed())
    folder_with(folder, {}, doc)
    with pytest.raises(ReportError, match="stale"):
        pgreport.build(folder)


def test_mismatch_shown_with_its_spread_worst_and_outside_samples():
    text = report_text()
    doc = mismatch_doc()
    assert f"commit {doc['run']['commit']}, {doc['run']['date']}" in text
    for fig, f in doc["figures"].items():
        s, w = f["spread"], f["worst"]
        row = next(l for l in text.splitlines() if l.startswith(f"| {fig} | "))
        assert f"| {s['least']:.4g} | {s['greatest']:.4g} |" in row
        assert f"sample {w['sample']}: {w['value']:.4g}" in row
        assert row.endswith(" | " + (", ".join(str(x) for x in f["outside"]) or "none") + " |")


# ---------------------------------------------------------------- worst and least

@pytest.mark.parametrize("values", [{"tt": 1.0, "ss": 2.0}, {"ss": 2.0, "tt": 1.0}])
def test_worst_corner_greatest_and_least_in_both_orders(values):
    assert pgdata.worst_corner(values, "greatest") == "ss"
    assert pgdata.worst_corner(values, "least") == "tt"


@pytest.mark.parametrize("bad", ["ff", "sf", "fs", "tt"])
def test_worst_corner_finds_the_one_corner_that_differs(bad):
    values = {c: 1.0 for c in pgdata.corners()}
    values[bad] = 3.0
    assert pgdata.worst_corner(values, "greatest") == bad
    values[bad] = -3.0
    assert pgdata.worst_corner(values, "least") == bad


def test_worst_corner_of_equal_values_is_none_and_a_missing_value_fails():
    assert pgdata.worst_corner({"tt": 1.0, "ss": 1.0}, "greatest") is None
    with pytest.raises(ReportError):
        pgdata.worst_corner({"tt": 1.0, "ss": None}, "greatest")
    with pytest.raises(ReportError):
        pgdata.worst_corner({"tt": 1.0, "ss": 2.0}, "most")


def docs_with(key_path, tt, ss):
    """The committed files with the header's figure at `key_path` set to tt and ss."""
    docs = committed()
    for c, v in (("tt", tt), ("ss", ss)):
        tree = docs[c]
        for k in key_path[:-1]:
            tree = tree[k]
        tree[key_path[-1]] = v
    return docs


def worst_cell(docs, label, config="header"):
    row = next(r for r in pgreport.worst_rows(docs) if r[0] == label and r[1] == config)
    return row[2]


@pytest.mark.parametrize("tt,ss,want", [(2e-9, 1e-9, "tt"), (1e-9, 2e-9, "ss")])
def test_worst_chain_delay_is_the_greatest(tt, ss, want):
    docs = docs_with(("figures", "configs", "header", "chain", "rise_s"), tt, ss)
    assert worst_cell(docs, "chain delay, input rising (ps)") == f"{want} (greatest)"


@pytest.mark.parametrize("tt,ss,want", [(1.2, 1.5, "tt"), (1.5, 1.2, "ss")])
def test_worst_veff_is_the_least(tt, ss, want):
    docs = docs_with(("figures", "configs", "header", "together", "veff_V"), tt, ss)
    assert worst_cell(docs, "Veff: the least VDDV - GNDV while switching (V)") == f"{want} (least)"


@pytest.mark.parametrize("tt,ss,lo,hi", [(1e-5, 2e-4, "tt", "ss"), (2e-4, 1e-5, "ss", "tt")])
def test_spread_names_least_and_greatest_in_both_orders(tt, ss, lo, hi):
    docs = docs_with(("compare", GATED, "sleep_fraction"), tt, ss)
    full = {c: docs.get(c) for c in pgdata.corners()}
    line = next(l for l in pgreport.spread_lines(full) if l.startswith("- sleep fraction:"))
    small, big = sorted((tt, ss))
    assert f"from {small:.3e} ({lo}) to {big:.3e} ({hi})" in line


@pytest.mark.parametrize("n,p,shown", [(1.2, 0.8, "fast nMOS, slow pMOS, as the kit names it"),
                                       (0.8, 1.2, "slow nMOS, fast pMOS, where the kit names it fast nMOS")])
def test_skew_of_sf_read_from_the_on_currents_in_both_directions(n, p, shown):
    docs = committed()
    sf = copy.deepcopy(docs["tt"])
    sf["corner"] = sf["figures"]["corner"] = "sf"
    sf["figures"]["ion_A_per_um"] = {k: v * (n if "nfet" in k else p) for k, v in sf["figures"]["ion_A_per_um"].items()}
    line = next(l for l in pgreport.skew_lines({"tt": docs["tt"], "sf": sf}) if l.startswith("- sf:"))
    assert shown in line


@pytest.mark.parametrize("weak", ["tt", "ss"])
def test_why_names_where_the_switch_is_weakest(weak):
    """A penalty row: the switch-over-logic ratio is least at the weak corner; the reason agrees
    with a worst corner there and disagrees with the other."""
    docs = committed()
    key = pgdata.switch_device("VDDV")
    for c, d in docs.items():
        d["figures"]["ion_A_per_um"][key] = pgdata.ion(d, pgdata.logic_on_rail(d, "VDDV")) * (0.1 if c == weak else 0.5)
    row = next(r for r in pgdata.data()["rows"] if r["key"] == "compare.penalty")
    other = next(c for c in docs if c != weak)
    assert pgreport.why(row, "header", weak, docs).endswith("which agrees.")
    assert f"is least at {weak}" in pgreport.why(row, "header", weak, docs)
    assert "does not agree" in pgreport.why(row, "header", other, docs)


# ---------------------------------------------------------------- what the report says

def report_text() -> str:
    return (paths.ROOT / pgdata.data()["files"]["report"]).read_text()


def test_report_quotes_the_verdicts_binding_limit():
    text = report_text()
    for c in CI:
        v = pgdata.rowbench(c)["verdict"]
        assert v["binds"] in dict(rb.LIMITS)
        assert f"- {c}: binds: {v['binds']} ({v['ratios'][v['binds']]:.3g} of its limit)." in text
        row = next(l for l in text.splitlines() if l.startswith(f"| {c} | ") and "against" in l)
        assert f"| {v['binds']} |" in row
        for fig, key in rb.LIMITS:
            assert f"{rb.limit(key, c):g}: {v['ratios'][fig]:.3g} of it" in row


def test_report_names_every_run_and_every_configuration():
    text = report_text()
    for c in CI:
        r = pgdata.rowbench(c)["run"]
        assert f"{c}: `python3 -m gethra.rowbench --corner {c}`, commit {r['commit']}, {r['date']}" in text
    for config in rb.data()["configs"]:
        assert f"| {config} |" in text
    assert "none is drawn yet" in text and "the row with both is not" in text
    assert "Novel Ultra Low Power Multi-threshold CMOS Technology, section III.A" in text
    assert "WL  the summed gate width" in text and "CV  a capacitor added" in text


def test_report_prints_the_reference_figures_beside_the_sweep():
    text = report_text()
    ref = tech.values()["reference_figures"]
    line = (f"WH/WL {ref['wh_over_wl']:g}, CV/CO {ref['cv_over_co']:g}: delay within "
            f"{100 * ref['delay_degradation_max']:g} %, Veff within {100 * ref['veff_drop_max']:g} % of VDD")
    assert text.count(line) == 2
    for sweep in ("wh", "cv"):
        assert f"](power_gating/sweep_header_{'wh_over_wl' if sweep == 'wh' else 'cv_over_co'}.png)" in text


def test_report_footer_beside_header_at_each_corner():
    text = report_text()
    for c in CI:
        d = pgdata.rowbench(c)
        h, f = (pgdata.value(d, k, "compare.sleep_fraction") for k in ("header", "footer"))
        assert f"Footer beside header (section 1.2) at {c}: sleep fraction {f:.3e} against {h:.3e}" in text


# ---------------------------------------------------------------- the switch datasheets

SWITCHES = [n for n in datasheet.charz.data()["cells"] if datasheet.charz.switch(n)]


@pytest.mark.proves("view.datasheet")
@pytest.mark.parametrize("name", SWITCHES)
def test_switch_datasheet_gives_penalty_and_reduction_per_configuration(name):
    text = (paths.ROOT / "docs" / "datasheets" / f"{name}.md").read_text()
    assert "## In a switched row" in text
    configs = [c for c in rb.data()["configs"] if name in pgdata.rowbench("tt")["figures"]["configs"][c]["ends"]]
    assert configs
    for c in configs:
        for corner in CI:
            d = pgdata.rowbench(corner)
            frac = d["compare"][c]["sleep_fraction"]
            pen = d["compare"][c]["penalty"]
            row = (f"| {c} | {pgreport.ends(d, c)} | {corner} | {pen * 100:.2f} ({d['compare'][c]['penalty_edge']}) | "
                   f"{frac:.3e} | {1 / frac:.4g} | {pgreport.run_name(corner, d)} |")
            assert row in text, row


def test_switch_datasheet_fails_without_a_ci_bench_file(tmp_path, monkeypatch):
    monkeypatch.setattr(pgdata, "folder", lambda: tmp_path)
    with pytest.raises(ReportError, match="missing"):
        datasheet.switched_row_lines(SWITCHES[0])


@pytest.mark.parametrize("edge,other", [("rise", "fall"), ("fall", "rise")])
def test_together_penalty_per_edge_is_against_the_unswitched_row_at_that_edge(edge, other):
    """Each edge's together penalty is read against the unswitched row at the same edge, whichever
    edge is the slower (a swapped edge fails one of the two cases)."""
    doc = committed()["tt"]
    ref = doc["figures"]["configs"][rb.data()["roles"]["unswitched"]]["together"]
    tog = doc["figures"]["configs"]["footer"]["together"]
    tog[f"{edge}_s"] = 2 * ref[f"{edge}_s"]
    tog[f"{other}_s"] = 1.25 * ref[f"{other}_s"]
    assert pgdata.value(doc, "footer", f"derived.together_{edge}") == pytest.approx(1.0)
    assert pgdata.value(doc, "footer", f"derived.together_{other}") == pytest.approx(0.25)
