"""Datasheets (Gethra specification, section 4.6) and the spine report (docs/spine.md).

`python3 -m gethra.datasheet` writes docs/datasheets/<cell>.md for every cell and docs/spine.md,
reading the committed Liberty files, the kit bench files (docs/kit_bench: the kit cells on Gethra's
bench and the FO4 delays, written by the same run), the cells' geometry and the kit's Liberty of the
same conditions. Three columns per corner: Gethra, the kit cell on Gethra's bench, the kit Liberty
(Gethra specification, section 6.4). A switch cell's datasheet (section 4.3.1) gives its devices from
the slice template, its switch width per um^2, its gate length and why (section 4.3.2), and per
corner its Liberty figures beside the switch bench file of the same run (docs/switch_bench: Ron,
Ioff), with every switch's sleep leakage side by side, and, from the switched-row bench files
(docs/power_gating, gethra.rowbench), the speed penalty and the sleep-current reduction of each row
with the cell at its end. Every figure names the run that made it, as its Liberty file or bench
file records it (gethra.runid), so writing the documents again changes nothing.
"""
import re
import sys
from functools import cache
from pathlib import Path

from gethra import cells, charz, kitbench, liberty, paths, runid, switchbench, tech

DOCS = paths.ROOT / "docs"
KIT_LEF = "sky130A/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
FIGURES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
UNITS = {"cell_rise": "ns", "cell_fall": "ns", "rise_transition": "ns", "fall_transition": "ns",
         "rise_power": "pJ", "fall_power": "pJ"}
DESCRIPTION = {
    "gethra_mt__inv_1": "Low-Vt inverter slice (nfet_01v8_lvt W 0.65 L 0.15, pfet_01v8_lvt W 0.97 L 0.35) "
                        "on the virtual rails VDDV and GNDV; true rails VDD and GND pass over on met2, "
                        "the sleep track SL passes through on met1 (Gethra specification, section 4.4).",
    "gethra_mt__tap_1": "Tap slice: the n-well tap ties the n-well to VDD, the substrate tap ties the "
                        "substrate to GND; VDDV, GNDV and SL pass through (Gethra specification, section 3.5).",
    "gethra_mt__railtie_1": "Rail-tie end cell: ties VDDV to VDD and GNDV to GND so that its row runs "
                            "unswitched, and ties SL to GND (Gethra specification, section 4.3).",
}


def interpolate(tbl: liberty.Group, slew: float, load: float) -> float:
    """Bilinear value of a 2-D table at (slew, load); exact on index points."""
    i1, i2 = liberty.numbers(tbl.attr("index_1")), liberty.numbers(tbl.attr("index_2"))
    rows = liberty.table_values(tbl)

    def bracket(index, x):
        k = max(0, min(len(index) - 2, sum(v <= x for v in index) - 1))
        t = (x - index[k]) / (index[k + 1] - index[k])
        return k, t

    i, ti = bracket(i1, slew)
    j, tj = bracket(i2, load)
    top = rows[i][j] * (1 - tj) + rows[i][j + 1] * tj
    bot = rows[i + 1][j] * (1 - tj) + rows[i + 1][j + 1] * tj
    return top * (1 - ti) + bot * ti


@cache
def kit_text(path: Path) -> str:
    """A kit file's text, read once per process (a kit Liberty file is about 13 MB)."""
    return Path(path).read_text()


@cache
def kit_cell(lib_path: Path, cell: str) -> liberty.Group:
    """The cell group of a kit Liberty file, parsed alone (the file is large)."""
    text = kit_text(lib_path)
    m = re.search(rf'cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', text)
    if not m:
        raise liberty.LibertyError(f"{cell} is not in {lib_path.name}")
    depth, k = 0, m.end() - 1
    for k in range(m.end() - 1, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            break
    return liberty.parse(f"library (x) {{ {text[m.start():k + 1]} }}").one("cell")


def figures(cell: liberty.Group, out_pin: str, in_pin: str) -> dict:
    v = tech.values()["characterisation"]
    slew, load = v["compare_slew_ns"], v["compare_load_pf"]
    pin = cell.one("pin", out_pin)
    timing = [t for t in pin.find("timing") if t.attr("related_pin") in ([in_pin], [f'"{in_pin}"'])][0]
    power = [p for p in pin.find("internal_power") if p.attr("related_pin") in ([in_pin], [f'"{in_pin}"'])][0]
    out = {k: interpolate(timing.one(k), slew, load) for k in FIGURES[:4]}
    out.update({k: interpolate(power.one(k), slew, load) for k in FIGURES[4:]})
    out["capacitance"] = liberty.numbers(cell.one("pin", in_pin).attr("capacitance"))[0]
    out["area"] = liberty.numbers(cell.attr("area"))[0]
    out["cell_leakage_power"] = liberty.numbers(cell.attr("cell_leakage_power"))[0]
    return out


def leakage_units(lib: liberty.Group) -> str:
    return " ".join(lib.attr("leakage_power_unit")).strip('"')


def corners() -> list[str]:
    """Every corner of values.toml whose Liberty file is committed (tt and ss always)."""
    return [c for c, v in tech.values()["corners"].items()
            if v["in_ci"] or (paths.VIEWS / "lib" / f"gethra_mt__{c}.lib").is_file()]


def kit_lib(corner: str) -> Path | None:
    name = tech.values()["corners"][corner]["kit_liberty"]
    return paths.kit(f"sky130A/libs.ref/sky130_fd_sc_hd/lib/{name}.lib") if name else None


def kit_cells() -> list[str]:
    return list(charz.data()["kit_cells"])


def kit_area(cell: str) -> float:
    """The kit cell's area from its SIZE in the kit LEF (um^2)."""
    text = kit_text(paths.kit(KIT_LEF))
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", text, re.M | re.S)
    if not m:
        raise liberty.LibertyError(f"{cell} has no SIZE in the kit LEF")
    return float(m.group(1)) * float(m.group(2))


def energy_per_cycle(f: dict) -> float:
    """Energy drawn from the supplies per input cycle at the compare point (pJ): the internal energy
    of both edges plus the load's C V^2 (the energy an STA tool adds as switching energy)."""
    s = tech.values()["characterisation"]
    return f["rise_power"] + f["fall_power"] + s["compare_load_pf"] * f["vdd"] ** 2


def with_totals(f: dict, vdd: float) -> dict:
    out = dict(f, vdd=vdd)
    out["internal_per_cycle"] = f["rise_power"] + f["fall_power"]
    out["energy_per_cycle"] = energy_per_cycle(out)
    return out


def gethra_column(corner: str, cell: str = "gethra_mt__inv_1") -> dict:
    """Gethra's cell: the committed Liberty file, and its FO4 from the kit bench file of the same run."""
    lib = liberty.read(paths.VIEWS / "lib" / f"gethra_mt__{corner}.lib")
    f = figures(lib.one("cell", cell), "Y", "A")
    f.update({k: v for k, v in kitbench.cell(kitbench.read(corner), cell).items() if k.startswith("fo4")})
    return with_totals(f, tech.values()["corners"][corner]["vdd"])


def bench_column(corner: str, cell: str) -> dict:
    """A kit cell characterised on Gethra's bench (docs/kit_bench), at the compare point."""
    e = kitbench.cell(kitbench.read(corner), cell)
    f = {k: kitbench.at_compare(e, k) for k in FIGURES}
    f.update(capacitance=e["capacitance_pf"], area=kit_area(cell), cell_leakage_power=e["cell_leakage_power"])
    f.update({k: v for k, v in e.items() if k.startswith("fo4")})
    return with_totals(f, tech.values()["corners"][corner]["vdd"])


def kit_column(corner: str, cell: str) -> dict | None:
    """A kit cell's own Liberty figures at the compare point (None where the kit has no Liberty)."""
    path = kit_lib(corner)
    if path is None:
        return None
    return with_totals(figures(kit_cell(path, cell), "Y", "A"), tech.values()["corners"][corner]["vdd"])


ROWS = [("area (um^2)", "area")] + [(f"{k} ({UNITS[k]})", k) for k in FIGURES] + [
    ("internal energy per cycle, rise + fall (pJ)", "internal_per_cycle"),
    ("supply energy per cycle, with the load's C V^2 (pJ)", "energy_per_cycle"),
    ("input capacitance A (pF)", "capacitance"),
    ("cell_leakage_power (nW)", "cell_leakage_power"),
    ("FO4 delay, output rising (ns)", "fo4_rise_ns"),
    ("FO4 delay, output falling (ns)", "fo4_fall_ns"),
    ("FO4 delay, mean of the edges (ns)", "fo4_ns"),
]


def _fmt(x) -> str:
    return "—" if x is None else f"{x:.4g}"


def corner_table(corner: str) -> list[str]:
    """Gethra's INV beside each kit cell, on Gethra's bench and in the kit Liberty, at one corner."""
    c = tech.values()["corners"][corner]
    cond = liberty.conditions_name(corner)
    cols = [("Gethra gethra_mt__inv_1", gethra_column(corner))]
    for cell in kit_cells():
        short = cell.removeprefix("sky130_fd_sc_hd__")
        cols.append((f"{short} on Gethra's bench", bench_column(corner, cell)))
        cols.append((f"{short}, kit Liberty", kit_column(corner, cell)))
    lines = [f"Corner {corner} ({cond}: models {c['models']}, {c['temperature']:g} C, {c['vdd']:.2f} V):", "",
             "| figure | " + " | ".join(name for name, _ in cols) + " |",
             "|---|" + "---|" * len(cols)]
    for label, key in ROWS:
        lines.append(f"| {label} | " + " | ".join(_fmt(f.get(key) if f else None) for _, f in cols) + " |")
    return lines + [""]


def comparison_tables() -> list[str]:
    v = tech.values()["characterisation"]
    lines = []
    for corner in corners():
        lines += corner_table(corner)
    lines += [f"Compare point: input slew {v['compare_slew_ns']} ns, load {v['compare_load_pf']} pF "
              "(values.toml [characterisation]). Gethra's column is read from its committed Liberty file; "
              "the kit cells on Gethra's bench from `docs/kit_bench/kit_bench__<corner>.json`, written by the "
              "same run; the kit Liberty columns from the kit's files of the same conditions, interpolated "
              "bilinearly where the point is not on the kit's table indices (the kit ss tables use other "
              "indices). FO4 is not a Liberty figure: `—`. sf and fs have no kit Liberty.", ""]
    return lines


def run_lines() -> list[str]:
    """The run that made each corner's figures, as its Liberty file records it."""
    lines = []
    for corner in corners():
        ident = runid.parse((paths.VIEWS / "lib" / f"gethra_mt__{corner}.lib").read_text())
        lines.append(f"- {corner}: `views/lib/gethra_mt__{corner}.lib` and "
                     f"`docs/kit_bench/kit_bench__{corner}.json`, run of {runid.name(ident)}.")
    return lines


RATIOS = [("cell_rise at the compare point", "cell_rise"), ("cell_fall at the compare point", "cell_fall"),
          ("FO4 delay, mean of the edges", "fo4_ns"), ("input capacitance A", "capacitance"),
          ("supply energy per cycle (with the load's C V^2)", "energy_per_cycle"),
          ("internal energy per cycle (rise_power + fall_power)", "internal_per_cycle")]


def ratio_table() -> list[str]:
    """Gethra / the kit cell on the same bench, per CI corner, beside the independent bench's ratios."""
    ref = charz.data()["kit_bench_reference"]
    ci = [c for c, v in tech.values()["corners"].items() if v["in_ci"]]
    lines = [f"| Gethra / {ref['kit_cell'].removeprefix('sky130_fd_sc_hd__')}, same bench | "
             + " | ".join(ci) + f" | independent bench, {ref['corner']} | off by |",
             "|---|" + "---|" * (len(ci) + 2)]
    cols = {c: (gethra_column(c), bench_column(c, ref["kit_cell"])) for c in ci}
    for label, key in RATIOS:
        ours = {c: g[key] / k[key] for c, (g, k) in cols.items()}
        if key in ref:
            off = ours[ref["corner"]] / ref[key] - 1
            flag = " (more than {:.0%}: see below)".format(ref["explain_above"]) if abs(off) > ref["explain_above"] else ""
            tail = f"{ref[key]:.2f} | {off:+.1%}{flag}"
        else:
            tail = "— | —"
        lines.append(f"| {label} | " + " | ".join(f"{ours[c]:.3f}" for c in ci) + f" | {tail} |")
    return lines + [""]


def liberty_vs_bench(corner: str, cell: str, kind: str) -> tuple[float, float] | None:
    """Least and greatest ratio kit Liberty / kit cell on Gethra's bench of one table over the
    points of Gethra's grid that lie inside the kit table's indices (None without a kit Liberty)."""
    path = kit_lib(corner)
    if path is None:
        return None
    pin = kit_cell(path, cell).one("pin", "Y")
    timing = [t for t in pin.find("timing") if t.attr("related_pin") in (["A"], ['"A"'])][0]
    tbl = timing.one(kind)
    i1, i2 = liberty.numbers(tbl.attr("index_1")), liberty.numbers(tbl.attr("index_2"))
    doc = kitbench.read(corner)
    e = kitbench.cell(doc, cell)
    least = charz.data()["kit_bench_reference"]["spread_min_delay_ns"]
    ratios = [interpolate(tbl, s, c) / e[kind][i][j]
              for i, s in enumerate(doc["slew_index_ns"]) for j, c in enumerate(doc["load_index_pf"])
              if i1[0] <= s <= i1[-1] and i2[0] <= c <= i2[-1] and e[kind][i][j] >= least]
    return spread(ratios)


def spread(ratios: list[float]) -> tuple[float, float]:
    """The least and the greatest of the ratios."""
    if not ratios:
        raise ValueError("no table point to compare")
    return min(ratios), max(ratios)


def spread_lines() -> list[str]:
    lines = ["| kit Liberty / kit cell on Gethra's bench, over the table | "
             + " | ".join(corners()) + " |", "|---|" + "---|" * len(corners())]
    for cell in kit_cells():
        for kind in ("cell_rise", "cell_fall"):
            cells_ = []
            for corner in corners():
                r = liberty_vs_bench(corner, cell, kind)
                cells_.append("—" if r is None else f"{r[0]:.2f} to {r[1]:.2f}")
            lines.append(f"| {cell.removeprefix('sky130_fd_sc_hd__')} {kind} | " + " | ".join(cells_) + " |")
    return lines + [""]


def spine_report() -> str:
    lines = [
        "# Spine report: gethra_mt__inv_1 beside the kit's inverters",
        "",
        "Made by `python3 -m gethra.datasheet` from the committed Liberty files `views/lib/gethra_mt__<corner>.lib` "
        "and kit bench files `docs/kit_bench/kit_bench__<corner>.json`, both written by `make lib` (tt, ss) "
        "and `make corners` (ff, sf, fs): `python3 -m gethra.charz lib`, one ngspice session per corner on "
        "the Magic extraction with parasitic capacitance at the corner's style, in which Gethra's INV and "
        "the kit cells `sky130_fd_sc_hd__inv_1` and `sky130_fd_sc_hd__lpflow_clkinvkapwr_1` (extracted from "
        "the kit GDS at run time, their devices checked against the kit's netlist, never committed) are "
        "characterised by the same code; the FO4 delays (Gethra specification, section 6.4.1) in a second "
        "session of the same run. The kit Liberty columns come from the kit's files under "
        "`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/`. The runs:",
        "",
    ]
    lines += run_lines() + [""]
    lines += comparison_tables()
    lines += ["## Gethra beside the kit inverter on one bench", ""]
    lines += ratio_table()
    lines += [
        "The independent bench's \"energy per cycle\" is the energy drawn from the supply per input cycle",
        "with the load's C V^2 included (the supply energy row); Gethra's internal energy alone (the Liberty",
        "convention, rise_power + fall_power) leaves out the equal C V^2 of both cells and so shows a",
        "larger ratio. Its FO4 bench loads each of the four copies with four more copies here (section",
        "6.4.1, \"each loaded as in a chain\"); a bench that loads them otherwise gives another FO4 ratio.",
        "Gethra's INV is faster into the compare load but slower in FO4: its input capacitance is about",
        "1.5 times the kit cell's, because `pfet_01v8_lvt` needs L = 0.35 um where the kit cell's",
        "`pfet_01v8_hvt` has 0.15 um (Gethra specification, section 4.4.1).",
        "",
        "## The kit Liberty against the kit cell on Gethra's bench",
        "",
        "Least and greatest ratio of the kit Liberty's delay to the same kit cell's delay on Gethra's",
        "bench, over the points of Gethra's 7 x 7 grid inside the kit table's indices where the bench",
        f"delay is at least {charz.data()['kit_bench_reference']['spread_min_delay_ns']} ns (gethra/charz.toml "
        "[kit_bench_reference]):",
        "",
    ]
    lines += spread_lines()
    lines += [
        "Section 6.4.1 quotes an independent bench that found the kit Liberty 1.5 to 4.7 times off at ss",
        "across its table; the points and the figure (delay or transition) of that bench are not known",
        "here, so a range of this run that differs from it was not traced further.",
        "",
    ]
    lines += [
        "Energy: Liberty internal energy per output edge (the kit's convention: supply energy less the",
        "energy of the load's charge). Leakage: mean of the two input states; the states themselves are",
        "in the Liberty file. All three cells are 3 sites (1.38 x 2.72 um). Gethra's bench extracts",
        "capacitance only (no wire resistance) and no LOD parameters.",
        "",
        "Not measured here: the speed penalty against an unswitched row and sleep current (Gethra",
        "specification, section 6.3): the switched-row benches give them in `docs/power_gating.md`.",
        "",
    ]
    return "\n".join(lines)


# ---- switch cells (Gethra specification, sections 1.2, 4.3, 4.3.1, 4.3.2) -----------------------

SWITCH_TEXT = {
    "header": ("Header switch Q1: `{device}` fingers from the true rail VDD (source, met2) to the virtual rail "
               "VDDV (drain, met1), gates on the sleep track SL, body the n-well VPB. SL = 1 turns it off "
               "(Gethra specification, section 1.4). The cell ties the row's GNDV rail to GND itself, so a "
               "header-only row needs no other GNDV tie; it has no GNDV port (slice template, [switch])."),
    "footer": ("Footer switch Q2: `{device}` fingers from the virtual rail GNDV (drain, met1) to the true rail "
               "GND (source, met2), body the substrate VNB. Their gates take SLB, the complement of SL, made in "
               "the cell by an inverter on the true rails (`pfet_01v8_hvt` {inv_p}/{inv_l} um and `nfet_01v8` "
               "{inv_n}/{inv_l} um); SL = 1 turns it off (Gethra specification, section 1.4). The cell ties the "
               "row's VDDV rail to VDD itself; it has no VDDV port (slice template, [switch])."),
}
def switch_size(name: str) -> dict:
    """A switch cell's devices from the slice template ([switch.<kind>], gethra.switches): fingers,
    W per finger, total W, L; and its switch width per um^2 of cell area."""
    from gethra import switches
    kind = charz.spec(name)["switch"]
    s = switches.spec(kind)
    n = int(name.rsplit("_", 1)[1])
    fingers = [f for f in s["fingers"] if switches.width_um(kind, f) == n]
    if len(fingers) != 1:
        raise ValueError(f"{name}: {len(fingers)} sizes of [switch.{kind}] make {n} um")
    w = fingers[0] * s["w_finger"]
    return {"kind": kind, "device": s["device"], "fingers": fingers[0], "w_finger": s["w_finger"], "w": w,
            "l": s["l"], "w_per_area": w / liberty.area(name), "inverter": s.get("inverter"),
            "l_reason": s["l_reason"]}


def switch_figures(corner: str, name: str) -> dict:
    """One corner's figures of a switch cell: Liberty (leakage by state of SL, SL's capacitance)
    and the switch bench file of the same run (Ron, Ioff)."""
    lib = liberty.read(paths.VIEWS / "lib" / f"gethra_mt__{corner}.lib").one("cell", name)
    states = {g.attr("when")[0]: liberty.numbers(g.attr("value"))[0] for g in lib.find("leakage_power")}
    e = switchbench.cell(switchbench.read(corner), name)
    return {"on_nW": states["!SL"], "off_nW": states["SL"],
            "cell_leakage_power": liberty.numbers(lib.attr("cell_leakage_power"))[0],
            "sl_pf": liberty.numbers(lib.one("pin", "SL").attr("capacitance"))[0],
            "ron_ohm": e["ron_ohm"], "ioff_A": e["ioff_A"]}


def switch_run_lines() -> list[str]:
    """The run that made each corner's switch figures: its Liberty file and switch bench file."""
    lines = []
    for corner in corners():
        ident = runid.parse((paths.VIEWS / "lib" / f"gethra_mt__{corner}.lib").read_text())
        if switchbench.read(corner)["run"] != ident:
            raise switchbench.SwitchBenchError(f"{corner}: the switch bench file and the Liberty file "
                                               "name different runs")
        lines.append(f"- {corner}: `views/lib/gethra_mt__{corner}.lib` and "
                     f"`docs/switch_bench/switch_bench__{corner}.json`, run of {runid.name(ident)}.")
    return lines


def switch_table(name: str) -> list[str]:
    """The cell's figures at every corner whose files are committed."""
    size, cs = switch_size(name), corners()
    f = {c: switch_figures(c, name) for c in cs}
    drop = charz.ron_drop_v()
    rows = [(f"on-resistance Ron, switch on, Vds of {drop * 1000:g} mV (ohm)", lambda x: x["ron_ohm"]),
            ("Ron x W (ohm um)", lambda x: x["ron_ohm"] * size["w"]),
            ("off-current Ioff, switch off, Vds of VDD (pA)", lambda x: x["ioff_A"] * 1e12),
            ("Ioff per um of W (pA/um)", lambda x: x["ioff_A"] * 1e12 / size["w"]),
            ("leakage, switch on: SL = 0, rail at its true rail (nW)", lambda x: x["on_nW"]),
            ("leakage, switch off: SL = 1, rail collapsed (nW)", lambda x: x["off_nW"]),
            ("cell_leakage_power, mean of the two (nW)", lambda x: x["cell_leakage_power"]),
            ("SL capacitance (pF)", lambda x: x["sl_pf"])]
    lines = ["| figure | " + " | ".join(cs) + " |", "|---|" + "---|" * len(cs)]
    lines += [f"| {label} | " + " | ".join(_fmt(get(f[c])) for c in cs) + " |" for label, get in rows]
    return lines + [""]


def sleep_leakage_table() -> list[str]:
    """Every switch cell's leakage with the switch off, headers and footers side by side."""
    cs = corners()
    lines = ["| cell | switch | W (um) | " + " | ".join(f"off leakage {c} (nW)" for c in cs) + " | "
             + " | ".join(f"Ioff per um {c} (pA/um)" for c in cs) + " |",
             "|---|---|---|" + "---|" * (2 * len(cs))]
    for name in (n for n in charz.data()["cells"] if charz.switch(n)):
        size = switch_size(name)
        f = {c: switch_figures(c, name) for c in cs}
        lines.append(f"| {name} | {size['kind']} | {size['w']:g} | " + " | ".join(_fmt(f[c]["off_nW"]) for c in cs)
                     + " | " + " | ".join(_fmt(f[c]["ioff_A"] * 1e12 / size["w"]) for c in cs) + " |")
    return lines + [""]


def dc_test_lines(name: str) -> list[str]:
    """The stated DC test of the switch (gate.pex_sim; gethra/signoff/pexsim.toml [switch_dc]): its
    limits at each corner it runs, and where they come from."""
    from gethra.signoff import pex, switchdc
    s = charz.switch(name)
    lines = ["## Stated DC test", "",
             "Gethra specification, section 7.3 (cells with no logic): `make pexsim` and CI run it on the "
             "extracted cell at the CI corners (gethra/signoff/switchdc.py). Awake, SL = 0 and "
             f"{s['rail']} held {charz.ron_drop_v() * 1000:g} mV from {s['true_rail']}: the switch passes at "
             f"least the stated current. Asleep, SL = 1 and {s['rail']} at the other rail's level: it leaks "
             "at most the stated current. The limits are the measured on-resistance x W plus 10 % and the "
             "measured off-current per um times 1.5, per um of width (gethra/signoff/pexsim.toml "
             "[switch_dc], which names the run they come from).", "",
             "| corner | least on-current (uA) | greatest on-resistance (ohm) | greatest off-current (pA) |",
             "|---|---|---|---|"]
    for corner in pex.ci_corners():
        lim = switchdc.limits(name, corner)
        lines.append(f"| {corner} | {_fmt(lim['i_on_min'] * 1e6)} | {_fmt(lim['r_on_max'])} | "
                     f"{_fmt(lim['i_off_max'] * 1e12)} |")
    return lines + [""]


def switch_datasheet(cell) -> list[str]:
    """The switch-cell part of a datasheet: size, width per area, gate length and its reason, the
    figures at every corner with their runs, and every switch's sleep leakage side by side."""
    size = switch_size(cell.name)
    s = charz.switch(cell.name)
    lines = ["## Switch", "",
             "| device | fingers | W per finger (um) | total W (um) | L (um) |", "|---|---|---|---|---|",
             f"| `{size['device']}` | {size['fingers']} | {size['w_finger']:g} | {size['w']:g} | {size['l']:g} |", "",
             f"Switch width per cell area: {size['w_per_area']:.3f} um per um^2 ({size['w']:g} um over "
             f"{liberty.area(cell.name):.4f} um^2). Sizes from the slice template (gethra/tech/template.toml "
             f"[switch.{size['kind']}]).", "",
             f"Gate length (slice template, [switch.{size['kind']}]): " + size["l_reason"], "",
             *dc_test_lines(cell.name),
             "## Figures", "",
             f"From `make lib` (tt, ss) and `make corners` (ff, sf, fs): `python3 -m gethra.charz lib` on the "
             f"extracted netlist, the switch cells in an ngspice session of their own per corner. Each state is "
             f"a DC operating point with {s['rail']} held by a source (gethra/charz.toml [switches]): on, "
             f"SL = 0 and {s['rail']} at {s['true_rail']}'s level; off, SL = 1 and {s['rail']} collapsed to "
             f"the other rail's level (|Vds| = VDD, the most the switch leaks into a sleeping row). Ron: "
             f"SL = 0 and {s['rail']} held {charz.ron_drop_v() * 1000:g} mV from "
             f"{s['true_rail']}. Leakage below {charz.data()['bench']['leakage_floor_nW']:g} nW is written as "
             "0 (the operating point's round-off). SL capacitance: the mean of the charge that SL draws as it "
             "rises and gives back as it falls, at the input slew of the compare point (values.toml "
             "[characterisation]), over VDD, with the rails held at the on levels. The runs:", ""]
    lines += switch_run_lines() + [""] + switch_table(cell.name)
    lines += ["## Sleep leakage of the switch cells", "",
              "Every header and footer with its switch off, from the same runs (the footer, `nfet_01v8` with "
              "no high-threshold nMOS in the kit, beside the header; Gethra specification, section 1.2):", ""]
    lines += sleep_leakage_table()
    lines += switched_row_lines(cell.name)
    return lines


def switched_row_lines(name: str) -> list[str]:
    """The cell in a switched row (Gethra specification, section 6.3.1): for each configuration of
    gethra/rowbench.toml with the cell at a row end, per corner whose bench file is committed, the
    speed penalty and the sleep current against the unswitched row, naming the run."""
    from gethra import pgdata, pgreport
    docs = {c: d for c, d in pgdata.every_rowbench().items() if d is not None}
    rows = []
    for config in pgreport.config_names():
        for corner, doc in docs.items():
            f = doc["figures"]["configs"][config]
            if name not in f["ends"]:
                continue
            pen, frac = (pgdata.value(doc, config, k) for k in ("compare.penalty", "compare.sleep_fraction"))
            edge = pgdata.value(doc, config, "compare.penalty_edge")
            rows.append([config, pgreport.ends(doc, config), corner, f"{pen * 100:.2f} ({edge})",
                         "no reading" if frac is None else f"{frac:.3e}",
                         "no reading" if frac is None else f"{1 / frac:.4g}",
                         pgreport.run_name(corner, doc)])
    if not rows:
        raise pgdata.ReportError(f"{name}: no configuration of gethra/rowbench.toml has it at a row end")
    lines = ["## In a switched row", "",
             "From the switched-row benches (Gethra specification, section 6.3.1; gethra/rowbench.py): a row of "
             f"{pgreport.rb.switch()['row_slices']} INV slices with this cell at a row end, against the same row "
             "between rail ties. Speed penalty: the chain's delay over the unswitched row's, less one, at the input "
             "edge whose switched delay is the slower. Sleep fraction: the sleeping row's current over the "
             "unswitched row's leakage; the sleep-current reduction is its inverse. Every configuration of "
             "gethra/rowbench.toml [configs] with this cell at a row end, at every corner whose bench file "
             "`docs/power_gating/rowbench__<corner>.json` is committed; more in `docs/power_gating.md`.", ""]
    lines += pgreport.table(["configuration", "row ends", "corner", "speed penalty (%)", "sleep fraction",
                             "sleep-current reduction", "run"], rows)
    return lines


def description(cell) -> str:
    if charz.switch(cell.name):
        size = switch_size(cell.name)
        inv = size["inverter"] or {}
        return SWITCH_TEXT[size["kind"]].format(device=size["device"], inv_n=inv.get("n_w"), inv_p=inv.get("p_w"),
                                                inv_l=inv.get("l"))
    return DESCRIPTION[cell.name]


def datasheet(cell) -> str:
    lines = [f"# {cell.name}", "", description(cell), "",
             f"Size {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um "
             f"({cell.width // round(tech.template()['site']['pitch'] * 1000)} sites of "
             f"`{tech.template()['site']['name']}`), area {cell.width * cell.height / 1e6:.4f} um^2.", "",
             "| pin | use | direction | layer |", "|---|---|---|---|"]
    for lab in cell.ports():
        lines.append(f"| {lab.text} | {lab.port.use} | {lab.port.direction} | {lab.rect.layer} |")
    lines.append("")
    if charz.switch(cell.name):
        lines += switch_datasheet(cell)
    elif cell.name in charz.lib_cells():
        lines += ["Figures at the compare point, from `make lib` (tt, ss) and `make corners` (ff, sf, fs): "
                  "`python3 -m gethra.charz lib` on the extracted netlists, Gethra's cell and the kit cells on "
                  "the same bench in the same run. The runs:", ""]
        lines += run_lines() + [""]
        lines += comparison_tables()
    else:
        lines += ["No logic: the Liberty files carry its area and power pins only. Its ties are checked by "
                  "the LVS of the row `gethra_drc__inv_1` (rail tie, tap, INV, tap, rail tie) and by the "
                  "stated DC test of that row on its extracted netlist (gethra/signoff/pexsim.toml)."]
    return "\n".join(lines) + "\n"


def main(argv: list[str]) -> int:
    (DOCS / "datasheets").mkdir(parents=True, exist_ok=True)
    for cell in cells.all_cells():
        (DOCS / "datasheets" / f"{cell.name}.md").write_text(datasheet(cell))
        print(f"datasheet: docs/datasheets/{cell.name}.md")
    (DOCS / "spine.md").write_text(spine_report())
    print("report: docs/spine.md")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
