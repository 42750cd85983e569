"""The power-gating report (Gethra specification, sections 6.1, 6.2, 6.3 and 6.3.1).

`python3 -m gethra.pgreport` writes docs/power_gating.md and the PNG plots of the paper's sweep in
docs/power_gating/ from the committed bench files only (gethra.pgdata reads and checks them; no
simulation): every configuration of rowbench.toml side by side per corner, the gated configuration
against values.toml [switch] with the limit that binds, the worst corner of each figure and what the
simulated on-currents say of it, the paper's sweep, process spread and mismatch. Every figure names
the run that made it. A file whose text or bytes are unchanged is not written again, so a second run
rewrites nothing. What the report reads and how it lays the rows out is in gethra/pgreport.toml.
"""
import re
import sys
from pathlib import Path

from gethra import paths, tech
from gethra import pgdata as pd
from gethra import rowbench as rb
from gethra.pgdata import ReportError, data

PAPER = "Novel Ultra Low Power Multi-threshold CMOS Technology, section III.A"


# ---------------------------------------------------------------- runs

def command(corner: str) -> str:
    return data()["commands"]["rowbench"].format(corner=corner)


def run_name(corner: str, doc: dict) -> str:
    """The run of a corner's figures: command, corner, commit, date."""
    r = doc["run"]
    return f"{corner}: `{command(corner)}`, commit {r['commit']}, {r['date']}"


def runs_of(docs: dict[str, dict]) -> str:
    return "Runs: " + "; ".join(run_name(c, d) for c, d in docs.items()) + "."


def run_lines(docs: dict[str, dict | None], mm: dict | None) -> list[str]:
    lines = []
    for c, d in docs.items():
        rel = paths.relative(pd.rowbench_path(c))
        if d is None:
            lines.append(f"- {c}: not run (no `{rel}`; `make corners` runs it).")
            continue
        r = d["run"]
        lines.append(f"- {c}: `{rel}`, from the run of `{command(c)}`: commit {r['commit']}, {r['date']}, "
                     f"{r['ngspice']}, {r['magic']}, inputs sha256 {r['inputs'][:12]}.")
    rel = paths.relative(pd.folder() / data()["mismatch"]["file"])
    if mm is None:
        lines.append(f"- mismatch ({tech.values()['monte_carlo']['models']}): not run (no `{rel}`).")
    else:
        r = mm["run"]
        lines.append(f"- mismatch ({tech.values()['monte_carlo']['models']}): `{rel}`, from the run of "
                     f"`{data()['commands']['mismatch']}`: commit {r['commit']}, {r['date']}.")
    return lines


# ---------------------------------------------------------------- text helpers

def fmt(v, form: str) -> str:
    return f"{v:{form}}"


def table(head: list[str], rows: list[list[str]]) -> list[str]:
    return (["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
            + ["| " + " | ".join(r) + " |" for r in rows] + [""])


def cell_text(doc: dict, config: str, row: dict) -> str:
    """One figure of a configuration as the table prints it: "—" where the configuration has no such
    figure (the unswitched row), "no reading" where its sleeping rail did not settle."""
    f = doc["figures"]["configs"][config]
    key = row["key"]
    if not f.get("switched") and (key.startswith("compare.") or key in pd.SWITCHED_ONLY):
        return "—"
    v = pd.value(doc, config, key)
    if v is None:
        if key == "figures.sleep.wake_s" and pd.settled(f):
            return "none: the rails did not fall below the wake level"
        return "no reading: a sleeping rail did not settle"
    text = fmt(v * row["scale"], row["format"])
    if "note" in row:
        text += f" ({pd.value(doc, config, row['note'])})"
    return text


def config_names() -> list[str]:
    return list(rb.data()["configs"])


def ends(doc: dict, config: str) -> str:
    return " + ".join(e.removeprefix("gethra_mt__") for e in doc["figures"]["configs"][config]["ends"])


def corner_title(corner: str) -> str:
    c = tech.values()["corners"][corner]
    return f"{corner} (models {c['models']}, {c['temperature']:g} C, VDD {c['vdd']:.2f} V)"


# ---------------------------------------------------------------- configurations

def both_reason() -> str:
    """Why the row with both a header and a footer is not built: the slice template's [switch]
    comment, quoted."""
    text = (paths.ROOT / "gethra" / "tech" / "template.toml").read_text()
    block = " ".join(l.lstrip("#").strip() for l in text.splitlines() if l.startswith("#"))
    m = re.search(r"A row that holds both a header and a footer.*?none is drawn yet\.", block)
    if not m:
        raise ReportError("gethra/tech/template.toml: the [switch] comment on the row with both a header "
                          "and a footer is not there")
    return m.group(0)


def config_lines(docs: dict[str, dict]) -> list[str]:
    from gethra import pnr
    any_doc = next(iter(docs.values()))
    rows = []
    for c, cfg in rb.data()["configs"].items():
        how = f"block `{cfg['block']}`" if "block" in cfg else f"like `{cfg['like']}`, other row ends"
        role = [r for r, name in rb.data()["roles"].items() if name == c]
        f = any_doc["figures"]["configs"][c]
        rows.append([c, ends(any_doc, c), f["switched"] or "none (rail ties)", how, ", ".join(role) or "—"])
    timed = [b for b, v in pnr.blocks().items() if getattr(v, "timed", False)]
    lines = ["## The configurations", "",
             f"Each a row of {rb.switch()['row_slices']} INV slices with tap slices (rowbench.toml [row]) and "
             "its row-end cells, built from the Magic extractions with parasitic capacitance at the corner's "
             "style (gethra/rowbench.toml [configs]):", ""]
    lines += table(["configuration", "row ends", "switched rail", "from", "role (rowbench.toml [roles])"], rows)
    lines += [f"The limits of values.toml [switch] apply to the gated configuration, the one the routed "
              f"block uses ({', '.join(f'`{b}`' for b in timed) or 'none timed'}; section 6.3.1). Header only and "
              "footer only are built; the row with both is not, because (slice template, gethra/tech/template.toml "
              f"[switch]): \"{both_reason()}\"", ""]
    return lines


# ---------------------------------------------------------------- side by side

def side_by_side(corner: str, doc: dict) -> list[str]:
    names = config_names()
    head = ["figure"] + [f"{c} ({ends(doc, c)})" for c in names]
    rows = [[r["label"]] + [cell_text(doc, c, r) for c in names] for r in data()["rows"]]
    lines = [f"### {corner_title(corner)}", "", runs_of({corner: doc}), ""]
    lines += table(head, rows)
    lines += footer_beside_header(corner, doc)
    return lines


def footer_beside_header(corner: str, doc: dict) -> list[str]:
    """The footer's sleep figures beside the header's (section 1.2)."""
    h = pd.value(doc, "header", "compare.sleep_fraction")
    f = pd.value(doc, "footer", "compare.sleep_fraction")
    if h is None or f is None:
        return ["The footer's sleep fraction beside the header's: no reading (a sleeping rail did not settle).", ""]
    return [f"Footer beside header (section 1.2) at {corner}: sleep fraction {f:.3e} against {h:.3e}, "
            f"{f / h:.3g} times the header's; sleep current {pd.value(doc, 'footer', 'figures.sleep.i_A') * 1e12:.4g} "
            f"pA against {pd.value(doc, 'header', 'figures.sleep.i_A') * 1e12:.4g} pA.", ""]


def side_lines(docs: dict[str, dict]) -> list[str]:
    sw = tech.values()["switch"]
    lines = ["## Every configuration side by side", "",
             "Figures of gethra/rowbench.py (section 6.3.1). Chain: the delay from the first input to the last "
             "output of the INV chain, per input edge, and its penalty against the unswitched row; the judged "
             "penalty is at the edge whose switched delay is the slower. Ring: the period of a ring of "
             f"{sw['ring_stages']} INV slices. Together: the latest of {sw['row_slices']} outputs whose inputs "
             "switch at once, and Veff. Sleep: the current from VDD at the end of the sleep (rowbench.toml "
             "[sleep] sleep_s of the corner; read only once both sleeping rails are within values.toml "
             f"rail_settle_fraction {sw['rail_settle_fraction']:g} of their final voltage), over the unswitched "
             "row's DC leakage; the settled rail and from when it stayed within that fraction; the overshoot of "
             "the rail beyond its true rail at SL's rising edge; the wake-up time from SL's fall until VDDV - "
             f"GNDV reaches wake_fraction {sw['wake_fraction']:g} of VDD, and the peak current from VDD after "
             "it. \"—\": the unswitched row, the reference, has no such figure.", ""]
    for c, d in docs.items():
        lines += side_by_side(c, d)
    return lines


# ---------------------------------------------------------------- limits

LIMIT_LABEL = {"penalty": "chain speed penalty", "sleep_fraction": "sleep fraction",
               "area_fraction": "area fraction"}


def limit_rows(docs: dict[str, dict]) -> list[list[str]]:
    rows = []
    for c, d in docs.items():
        v = d["verdict"]
        row = [c]
        for fig, key in rb.LIMITS:
            lim = rb.limit(key, c)
            got = d["compare"][v["config"]][fig]
            row.append("no limit" if lim is None else f"{got:.4g} against {lim:g}: {v['ratios'][fig]:.3g} of it")
        state = "PASS" if not v["problems"] and not v["misses"] else "FAIL: " + "; ".join(v["problems"] + v["misses"])
        rows.append(row + [v["binds"] or "—", state])
    return rows


def limit_lines(docs: dict[str, dict]) -> list[str]:
    ci = {c: docs[c] for c in pd.ci_corners()}
    gated = rb.data()["roles"]["gated"]
    head = ["corner"] + [f"{LIMIT_LABEL[f]} (values.toml [switch] {k})" for f, k in rb.LIMITS] + ["binds", "verdict"]
    lines = ["## The gated configuration against the limits", "",
             f"The gated configuration `{gated}` against the three limits of values.toml [switch] at once, at "
             "each corner that gives them (section 6.3.1): each figure, its limit and the ratio of the two. "
             "The limit that binds is the one with the greatest ratio, as the bench file's verdict names it "
             "(gethra.rowbench.judge).", "", runs_of(ci), ""]
    lines += table(head, limit_rows(ci))
    for c, d in ci.items():
        v = d["verdict"]
        lines.append(f"- {c}: binds: {v['binds']} ({v['ratios'][v['binds']]:.3g} of its limit).")
    return lines + [""]


# ---------------------------------------------------------------- wake-up per size

def switch_width(cell: str) -> float:
    from gethra import datasheet
    return datasheet.switch_size(cell)["w"]


def wake_lines(docs: dict[str, dict]) -> list[str]:
    rows = []
    switched = [c for c in config_names() if next(iter(docs.values()))["figures"]["configs"][c]["switched"]]
    wake = next(r for r in data()["rows"] if r["key"] == "figures.sleep.wake_s")
    inrush = next(r for r in data()["rows"] if r["key"] == "figures.sleep.inrush_A")
    any_doc = next(iter(docs.values()))
    for c in switched:
        width = sum(switch_width(e) for e in any_doc["figures"]["configs"][c]["ends"])
        rows.append([c, ends(any_doc, c), f"{width:g}"] + [cell_text(d, c, wake) for d in docs.values()]
                    + [cell_text(d, c, inrush) for d in docs.values()])
    head = (["configuration", "row ends", "switch W, both ends (um)"] + [f"wake-up {c} (ps)" for c in docs]
            + [f"peak inrush {c} (mA)" for c in docs])
    return (["## Wake-up and inrush per switch size", "", runs_of(docs), ""] + table(head, rows))


# ---------------------------------------------------------------- worst corner

def ion_lines(docs: dict[str, dict]) -> list[str]:
    keys = sorted(next(iter(docs.values()))["figures"]["ion_A_per_um"])
    base = docs.get("tt")
    rows = []
    for k in keys:
        row = [pd.short(k)]
        for c, d in docs.items():
            v = pd.ion(d, k)
            row.append(f"{v * 1e6:.1f}" + (f" ({v / pd.ion(base, k):.2f}x tt)" if base and c != "tt" else ""))
        rows.append(row)
    lines = ["### The devices' on-currents", "",
             "On-current per um of width of each device type of the benches at the corner's VDD and temperature "
             "(|Vgs| = |Vds| = VDD, W = 1 um; gethra.rowbench.device_lines), from the same runs:", "",
             runs_of(docs), ""]
    lines += table(["device"] + [f"{c} (uA/um)" for c in docs], rows)
    return lines + skew_lines(docs)


def skew_lines(docs: dict[str, dict]) -> list[str]:
    """What the on-currents show of the skewed corners: the kit's sf is fast nMOS, slow pMOS."""
    lines = []
    base = docs.get("tt")
    for c, said in (("sf", "fast nMOS, slow pMOS"), ("fs", "slow nMOS, fast pMOS")):
        if c not in docs or base is None:
            lines.append(f"- {c}: not run; the kit names it {said}.")
            continue
        r = {k: pd.ion(docs[c], k) / pd.ion(base, k) for k in docs[c]["figures"]["ion_A_per_um"]}
        n = {k: v for k, v in r.items() if "nfet" in k}
        p = {k: v for k, v in r.items() if "pfet" in k}
        fast_n = all(v > 1 for v in n.values()) and all(v < 1 for v in p.values())
        slow_n = all(v < 1 for v in n.values()) and all(v > 1 for v in p.values())
        shown = "fast nMOS, slow pMOS" if fast_n else "slow nMOS, fast pMOS" if slow_n else "no one-sided skew"
        agree = "as the kit names it" if shown == said else f"where the kit names it {said}"
        lines.append(f"- {c}: the simulated on-currents against tt show {shown}, {agree}: "
                     + ", ".join(f"{pd.short(k)} {v:.2f}x" for k, v in sorted(r.items())) + ".")
    return lines + [""]


def why(row: dict, config: str, worst: str, docs: dict[str, dict]) -> str:
    """What sets the figure, and whether the on-currents put their worst at the figure's worst corner."""
    cause = data()["causes"][row["cause"]]
    rail = next(iter(docs.values()))["figures"]["configs"][config]["switched"]
    parts = [cause["text"]]
    ms = pd.measures(docs, cause["measure"], rail)
    if not ms:
        c = tech.values()["corners"][worst]
        return f"{cause['text']}; {worst} runs models {c['models']} at {c['temperature']:g} C and {c['vdd']:.2f} V."
    found = []
    for name, vals in ms.items():
        at = pd.worst_corner(vals, cause["expect"])
        found.append(at)
        shown = f"{vals[at]:.3g}" if "/" in name else f"{vals[at] * 1e6:.1f} uA/um" if at else ""
        parts.append(f"{name} is the same at every corner" if at is None else
                     f"{name} is {cause['expect']} at {at} ({shown})")
    verdict = ("which agrees" if all(f == worst for f in found) else
               "which agrees in part" if worst in found else
               "which does not agree: the on-currents alone do not explain it")
    return "; ".join(parts) + f", {verdict}."


def worst_rows(docs: dict[str, dict]) -> list[list[str]]:
    rows = []
    for row in data()["rows"]:
        for config in data()["worst"]["configs"]:
            vals = {c: pd.value(d, config, row["key"]) for c, d in docs.items()}
            spread = ", ".join("—" if v is None else f"{c} {fmt(v * row['scale'], row['format'])}" for c, v in vals.items())
            if not row["worst"]:
                rows.append([row["label"], config, "none judged", spread, data()["causes"][row["cause"]]["text"] + "."])
                continue
            if any(v is None for v in vals.values()):
                missing = [c for c, v in vals.items() if v is None]
                rows.append([row["label"], config, "undecided: no reading at " + ", ".join(missing), spread, "—"])
                continue
            at = pd.worst_corner(vals, row["worst"])
            if at is None:
                rows.append([row["label"], config, "the same at every corner", spread,
                             data()["causes"][row["cause"]]["text"] + "."])
                continue
            rows.append([row["label"], config, f"{at} ({row['worst']})", spread, why(row, config, at, docs)])
    return rows


def worst_lines(docs: dict[str, dict]) -> list[str]:
    not_run = [c for c in pd.corners() if c not in docs]
    lines = ["## The worst corner of each figure, and why", "",
             "Over the corners run (" + ", ".join(docs) + (f"; not run: {', '.join(not_run)}" if not_run else "")
             + "). The worst is the greatest or the least value, as each row of gethra/pgreport.toml says. "
             "Why: what sets the figure (gethra/pgreport.toml [causes]), and where the simulated on-currents "
             "that would set it are least (or greatest): where that is the figure's worst corner, the "
             "on-currents agree with it.", ""]
    lines += ion_lines(docs)
    lines += ["### Worst corners", "", runs_of(docs), ""]
    lines += table(["figure", "configuration", "worst corner", "at each corner", "why"], worst_rows(docs))
    return lines


# ---------------------------------------------------------------- the paper's sweep

def mapping_quote() -> list[str]:
    """The mapping of WH, WL, CV and CO onto the slices, quoted from gethra/gatesweep.toml."""
    lines = (paths.ROOT / "gethra" / "gatesweep.toml").read_text().splitlines()
    start = next((i for i, l in enumerate(lines) if "How the paper's quantities map" in l), None)
    if start is None:
        raise ReportError("gethra/gatesweep.toml: the mapping of WH, WL, CV and CO is not there")
    out = ["```text"]
    for l in lines[start:]:
        if not l.startswith("#"):
            break
        out.append(l[2:].rstrip() if l.startswith("# ") else l[1:].rstrip())
    return out + ["```", ""]


def sweep_table(docs: dict[str, dict], config: str, sweep: str) -> list[str]:
    from gethra.pgplot import AXES, points
    key, xlabel, _ = AXES[sweep]
    ref = tech.values()["reference_figures"]
    per = {c: points(d, config, sweep) for c, d in docs.items()}
    n = {len(p) for p in per.values()}
    if len(n) != 1:
        raise ReportError(f"the {sweep} sweep has a different count of points at each corner")
    head = [xlabel] + [h for c in docs for h in (f"WH {c} (um)" if sweep == "wh" else f"CV {c} (pF)",
                                                  f"degradation {c} (%)", f"Veff {c} (V)", f"Veff drop {c} (%)")]
    rows = []
    for i in range(n.pop()):
        x = {per[c][i][key] for c in docs}
        if len(x) != 1:
            raise ReportError(f"the {sweep} sweep's point {i} is not at one {xlabel} at every corner")
        row = [f"{x.pop():g}"]
        for c in docs:
            p = per[c][i]
            row += [f"{p['wh_um'] if sweep == 'wh' else p['cv_pf']:.4g}",
                    f"{100 * p['degradation']:.2f} ({p['edge']})", f"{p['veff_V']:.4f}", f"{100 * p['veff_drop']:.2f}"]
        rows.append(row)
    paper = (f"paper ({PAPER}), WH/WL {ref['wh_over_wl']:g}, CV/CO {ref['cv_over_co']:g}: delay within "
             f"{100 * ref['delay_degradation_max']:g} %, Veff within {100 * ref['veff_drop_max']:g} % of VDD")
    return table(head, rows) + [f"Beside it, for comparison only (values.toml [reference_figures]; not limits): {paper}.", ""]


def sweep_lines(docs: dict[str, dict], written: dict[str, str]) -> list[str]:
    from gethra import gatesweep
    lines = ["## The paper's sweep", "",
             f"Section 6.1: the together bench's delay and Veff against WH/WL and against CV/CO ({PAPER}), on "
             "extracted slices, over values.toml [switch] sweep_wh_over_wl and sweep_cv_over_co, each with the "
             "other at values.toml [reference_figures]. How the paper's quantities map onto the slices, quoted "
             "from gethra/gatesweep.toml:", ""]
    lines += mapping_quote()
    for config in gatesweep.data()["configs"]:
        rows = [[c, f"{d['sweep'][config]['wl_um']:.4g}", f"{d['sweep'][config]['wh_cells_um']:.4g}",
                 f"{d['sweep'][config]['wh_cells_um'] / d['sweep'][config]['wl_um']:.3g}",
                 f"{d['sweep'][config]['co_pf']:.4g}"] for c, d in docs.items()]
        lines += [f"The `{config}` row at each CI corner: WL, the drawn switch width of its end cells, and CO "
                  "(CV at each point is CV/CO times CO):", ""]
        lines += table(["corner", "WL (um)", "WH of the drawn end cells (um)", "drawn WH / WL", "CO (pF)"], rows)
        for sweep, title in (("wh", "WH/WL"), ("cv", "CV/CO")):
            lines += [f"### Against {title} (`{config}` row)", "",
                      f"![delay degradation and Veff drop against {title}]({written[config, sweep]})", "",
                      f"Plot and table: {runs_of(docs)[len('Runs: '):]} Degradation at the slower input edge "
                      "(rise or fall, in brackets) against the unswitched row at that edge.", ""]
            lines += sweep_table(docs, config, sweep)
    return lines


# ---------------------------------------------------------------- spread and mismatch

def spread_lines(docs: dict[str, dict | None]) -> list[str]:
    gated = rb.data()["roles"]["gated"]
    figs = [("compare.penalty", "chain speed penalty (%)", 100.0, ".2f"),
            ("compare.sleep_fraction", "sleep fraction", 1.0, ".3e")]
    rows = []
    for c, d in docs.items():
        if d is None:
            rows.append([c, "not run", "not run", "—"])
            continue
        rows.append([c] + [fmt(pd.value(d, gated, k) * s, f) if pd.value(d, gated, k) is not None else "no reading"
                           for k, _, s, f in figs] + [run_name(c, d)])
    run = {c: d for c, d in docs.items() if d is not None}
    lines = ["## Process spread and mismatch", "", "### Process spread", "",
             f"Section 6.2. The gated configuration `{gated}` at the five corners of values.toml (a corner not run "
             "says so):", ""]
    lines += table(["corner"] + [label for _, label, _, _ in figs] + ["run"], rows)
    for k, label, s, f in figs:
        vals = {c: pd.value(d, gated, k) for c, d in run.items()}
        if any(v is None for v in vals.values()):
            lines.append(f"- {label}: no spread (no reading at a corner).")
            continue
        lo, hi = pd.worst_corner(vals, "least"), pd.worst_corner(vals, "greatest")
        if lo is None:
            lines.append(f"- {label}: the same at every corner run.")
            continue
        lines.append(f"- {label}: from {fmt(vals[lo] * s, f)} ({lo}) to {fmt(vals[hi] * s, f)} ({hi}) over the "
                     f"{len(vals)} corners run.")
    return lines + [""]


def mismatch_lines(mm: dict | None) -> list[str]:
    mc = tech.values()["monte_carlo"]
    m = data()["mismatch"]
    rel = paths.relative(pd.folder() / m["file"])
    head = "### Mismatch"
    if mm is None:
        return [head, "", f"Mismatch ({tech.values()['switch']['mc_samples']} samples at models {mc['models']}, "
                f"seed {mc['seed']}): not run (no `{rel}`; `{data()['commands']['mismatch']}`).", ""]
    rows = []
    for fig in m["figures"]:
        f = mm["figures"][fig]
        s, w = f["spread"], f["worst"]
        outside = ", ".join(str(k) for k in f["outside"]) or "none"
        rows.append([fig, f"{mm['nominal'][fig]:.4g}"] + [f"{s[k]:.4g}" for k in m["stats"]]
                    + [f"sample {w['sample']}: {w['value']:.4g}", f"{f['limit']:g} ({f['limit_key']})", outside])
    return ([head, "",
             f"The gated configuration `{rb.data()['roles']['gated']}` over "
             f"{mm['samples_count']} mismatch samples at models {mm['models']}, seed {mm['seed']}, at the {mm['corner']} "
             f"corner's temperature, VDD and extraction: `{rel}`, from the run of `{data()['commands']['mismatch']}`, commit "
             f"{mm['run']['commit']}, {mm['run']['date']}. How it was run (the file's account): {mm['how']}.", ""]
            + table(["figure", "nominal"] + m["stats"] + ["worst sample", f"limit at {mm['corner']} (values.toml [switch])",
                                                           "samples outside the limit, by number"], rows)
            + ["Samples are numbered from 0 (sample k ran `setseed <seed + k>`); a sample outside a limit is listed, "
               "never dropped.", ""])


# ---------------------------------------------------------------- the report

def report(docs: dict[str, dict | None], mm: dict | None, written: dict[str, str]) -> str:
    run = {c: d for c, d in docs.items() if d is not None}
    ci = {c: run[c] for c in pd.ci_corners()}
    lines = ["# Power gating: switched rows, the paper's sweep, spread and mismatch", "",
             f"Written by `{data()['commands']['report']}` from the committed bench files in "
             f"`{data()['files']['folder']}/` (no simulation; gethra/pgreport.toml). Gethra specification, "
             "sections 6.1, 6.2, 6.3 and 6.3.1; limits in values.toml [switch]. `make gating` runs the benches "
             "at the CI corners and the mismatch samples, `make corners` the benches at the other corners. "
             "The runs:", ""]
    lines += run_lines(docs, mm) + [""]
    lines += config_lines(run)
    lines += side_lines(run)
    lines += limit_lines(run)
    lines += wake_lines(run)
    lines += worst_lines(run)
    lines += sweep_lines(ci, written)
    lines += spread_lines(docs)
    lines += mismatch_lines(mm)
    return "\n".join(lines)


def write_if_changed(p: Path, content: bytes) -> bool:
    if p.is_file() and p.read_bytes() == content:
        return False
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_bytes(content)
    return True


def build(where: Path | None = None) -> dict[Path, bytes]:
    """Every file of the report, by path: the Markdown and the plots."""
    from gethra import gatesweep, pgplot
    docs = pd.every_rowbench(where)
    mm = pd.mismatch(where)
    ci = {c: docs[c] for c in pd.ci_corners()}
    f = data()["files"]
    folder = paths.ROOT / f["folder"]
    report_path = paths.ROOT / f["report"]
    out, written = {}, {}
    for config in gatesweep.data()["configs"]:
        for sweep in ("wh", "cv"):
            p = folder / f[f"plot_{sweep}"].format(config=config)
            out[p] = pgplot.draw(ci, config, sweep)
            written[config, sweep] = p.relative_to(report_path.parent).as_posix()
    out[report_path] = (report(docs, mm, written) + "\n").encode()
    return out


def main(argv: list[str]) -> int:
    for p, content in build().items():
        state = "written" if write_if_changed(p, content) else "unchanged"
        print(f"pgreport: {paths.relative(p)} {state}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ReportError, OSError, KeyError) as err:
        print(f"gethra.pgreport: FAILED: {err}", file=sys.stderr)
        sys.exit(1)
