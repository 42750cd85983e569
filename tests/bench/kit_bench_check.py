"""Independent bench of the kit bench file (docs/kit_bench/kit_bench__<corner>.json; Gethra
specification, sections 6.4 and 6.4.1): the FO4 delay of every cell of the file, and the delays,
transitions, internal energy and input capacitance at the compare point and the mean leakage of
each kit cell (every figure of the file that the reports show).

Shares no code with gethra.charz / gethra.ngspice / gethra.kitbench: it writes its own deck (PWL
inputs, every circuit in one transient, each on supplies of its own), saves the waveforms with
`wrdata`, and finds crossings and integrals with numpy. One ngspice process per corner.
"""
import os
import re
from pathlib import Path

import numpy as np

from gethra import paths, tech
from bench.inv_bench import BenchError, cross, integrate, limits, load, run_ngspice

LEVELS = {"VDDV": "vdd", "GNDV": "0", "VDD": "vdd", "GND": "0", "SL": "0", "VPB": "vdd", "VNB": "0",
          "VPWR": "vdd", "VGND": "0", "KAPWR": "vdd"}
T_RISE, T_FALL, T_STOP = 0.1, 1.6, 3.1        # ns: input edges and the end of the transient
FANOUT = 4


def ports(netlist: Path, cell: str) -> list[str]:
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        parts = line.split()
        if parts[:2] == [".subckt", cell]:
            return parts[2:]
    raise BenchError(f"no .subckt {cell} in {netlist}")


def ramp_ns() -> float:
    ch = tech.values()["characterisation"]
    return ch["compare_slew_ns"] / (ch["slew_upper_threshold"] - ch["slew_lower_threshold"])


def group(cell: str, pins: list[str], tag: str, vdd: float) -> list[str]:
    """Supplies of one circuit: one source per supply pin, named vs<tag><pin>."""
    return [f"vs{tag}{p.lower()} {tag}{p.lower()} 0 {vdd if LEVELS[p] == 'vdd' else 0}" for p in pins if p in LEVELS]


def inst(name: str, cell: str, pins: list[str], tag: str, a: str, y: str) -> str:
    return f"x{name} " + " ".join(a if p == "A" else y if p == "Y" else f"{tag}{p.lower()}" for p in pins) + f" {cell}"


def pwl(name: str, node: str, vdd: float) -> str:
    r = ramp_ns()
    return (f"{name} {node} 0 PWL(0 0 {T_RISE}n 0 {T_RISE + r:.9g}n {vdd} {T_FALL}n {vdd} "
            f"{T_FALL + r:.9g}n 0)")


def write_deck(corner: str, netlists: dict[str, Path], kit: list[str]) -> tuple[str, list[str]]:
    c = tech.values()["corners"][corner]
    vdd = c["vdd"]
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = [f"* independent kit bench check, corner {corner}", f".lib {lib} {c['models']}", f".temp {c['temperature']}"]
    done = set()
    for cell, netlist in netlists.items():
        if Path(netlist).resolve() not in done:
            lines += [l for l in Path(netlist).read_text().splitlines() if l.strip().lower() != ".end"]
            done.add(Path(netlist).resolve())
    saved = []
    for k, (cell, netlist) in enumerate(netlists.items()):
        pins, f = ports(netlist, cell), f"f{k}"
        lines += group(cell, pins, f, vdd) + [pwl(f"vin{f}", f"{f}in", vdd),
                                              inst(f"{f}d", cell, pins, f, f"{f}in", f"{f}a"),
                                              inst(f"{f}u", cell, pins, f, f"{f}a", f"{f}y")]
        for m in range(FANOUT):
            lines.append(inst(f"{f}l{m}", cell, pins, f, f"{f}y", f"{f}l{m}"))
            lines += [inst(f"{f}t{m}{n}", cell, pins, f, f"{f}l{m}", f"{f}t{m}{n}") for n in range(FANOUT)]
        saved += [f"v({f}a)", f"v({f}y)"]
        if cell in kit:
            p = f"p{k}"
            lines += group(cell, pins, p, vdd) + [pwl(f"vin{p}", f"{p}a", vdd), inst(f"{p}u", cell, pins, p, f"{p}a", f"{p}y"),
                                                  f"c{p} {p}y 0 {tech.values()['characterisation']['compare_load_pf']}p"]
            saved += [f"v({p}a)", f"v({p}y)", f"i(vin{p})"]
            saved += [f"i(vs{p}{q.lower()})" for q in pins if LEVELS.get(q) == "vdd"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {limits()['step_ns']}n {T_STOP}n",
              f"wrdata kit_check.txt {' '.join(saved)}", "destroy all"]
    lines += leakage_lines(netlists, kit, vdd) + [".endc", ".end", ""]
    return "\n".join(lines), saved


def leakage_lines(netlists: dict[str, Path], kit: list[str], vdd: float) -> list[str]:
    """DC operating points of each kit cell's compare-point circuit at A = 0 and A = vdd, at the
    leakage gmin of values.toml, written to op_A0.txt and op_A1.txt."""
    ks = [k for k, cell in enumerate(netlists) if cell in kit]
    currents = [f"i(vsp{k}{q.lower()})" for k in ks for q in ports(netlists[list(netlists)[k]], list(netlists)[k])
                if LEVELS.get(q) == "vdd"]
    lines = [f"option gmin={tech.values()['characterisation']['gmin_leakage']}"]
    for state, level in (("A0", 0), ("A1", vdd)):
        lines += [f"alter @vinp{k}[pwl] = [ 0 {level} 1 {level} ]" for k in ks]
        lines += ["op", f"wrdata op_{state}.txt {' '.join(currents)}", "destroy all"]
    return lines


def run(corner: str, netlists: dict[str, Path], kit: list[str]) -> dict:
    run_dir = paths.build("bench", f"kit_{corner}")
    text, _ = write_deck(corner, netlists, kit)
    run_ngspice(text, run_dir)
    out = figures(load(run_dir / "kit_check.txt"), corner, netlists, kit)
    ops = {state: load(run_dir / f"op_{state}.txt") for state in ("A0", "A1")}
    vdd = tech.values()["corners"][corner]["vdd"]
    for k, cell in enumerate(netlists):
        if cell in kit:
            keys = [f"i(vsp{k}{q.lower()})" for q in ports(netlists[cell], cell) if LEVELS.get(q) == "vdd"]
            states = [sum(-vdd * ops[s][key][0] for key in keys) * 1e9 for s in ("A0", "A1")]
            out[cell]["cell_leakage_power"] = sum(states) / 2
    return out


def settled(v, t, at_ns: float, level: float, vdd: float, what: str) -> None:
    k = int(np.searchsorted(t, at_ns * 1e-9)) - 1
    if abs(v[k] - level) > limits()["settle_fraction"] * vdd:
        raise BenchError(f"{what}: {v[k]:.4g} V at {at_ns} ns, not settled at {level} V")


def figures(w: dict, corner: str, netlists: dict[str, Path], kit: list[str]) -> dict:
    vdd = tech.values()["corners"][corner]["vdd"]
    ch = tech.values()["characterisation"]
    half, load_pf = ch["delay_threshold"] * vdd, ch["compare_load_pf"]
    t = w["time"]
    out = {}
    for k, (cell, netlist) in enumerate(netlists.items()):
        a, y = w[f"v(f{k}a)"], w[f"v(f{k}y)"]
        settled(y, t, T_FALL, vdd, vdd, f"{cell} FO4 rise")
        settled(y, t, T_STOP, 0.0, vdd, f"{cell} FO4 fall")
        rise = cross(t, y, half, True) - cross(t, a, half, False)
        fall = cross(t[t > T_FALL * 1e-9], y[t > T_FALL * 1e-9], half, False) - \
            cross(t[t > T_FALL * 1e-9], a[t > T_FALL * 1e-9], half, True)
        e = {"fo4_rise_ns": rise * 1e9, "fo4_fall_ns": fall * 1e9, "fo4_ns": (rise + fall) / 2 * 1e9}
        if cell in kit:
            e.update(compare_point(w, f"p{k}", ports(netlist, cell), vdd, half, load_pf, cell))
        out[cell] = e
    return out


def compare_point(w: dict, p: str, pins: list[str], vdd: float, half: float, load_pf: float, cell: str) -> dict:
    t, a, y = w["time"], w[f"v({p}a)"], w[f"v({p}y)"]
    settled(y, t, T_FALL, 0.0, vdd, f"{cell} output fall")
    settled(y, t, T_STOP, vdd, vdd, f"{cell} output rise")
    first, second = t <= T_FALL * 1e-9, t >= T_FALL * 1e-9
    fall = cross(t[first], y[first], half, False) - cross(t[first], a[first], half, True)
    rise = cross(t[second], y[second], half, True) - cross(t[second], a[second], half, False)
    drawn = sum(-vdd * w[f"i(vs{p}{q.lower()})"] for q in pins if LEVELS.get(q) == "vdd")
    cv = 0.5 * load_pf * 1e-12 * vdd ** 2
    q_in = w[f"i(vin{p})"]
    ch = tech.values()["characterisation"]
    lo, hi = ch["slew_lower_threshold"] * vdd, ch["slew_upper_threshold"] * vdd
    fall_tr = cross(t[first], y[first], lo, False) - cross(t[first], y[first], hi, False)
    rise_tr = cross(t[second], y[second], hi, True) - cross(t[second], y[second], lo, True)
    return {"cell_fall": fall * 1e9, "cell_rise": rise * 1e9,
            "fall_transition": fall_tr * 1e9, "rise_transition": rise_tr * 1e9,
            "fall_power": (integrate(drawn[first], t[first]) - cv) * 1e12,
            "rise_power": (integrate(drawn[second], t[second]) - cv) * 1e12,
            "capacitance_pf": (abs(integrate(q_in[first], t[first])) + abs(integrate(q_in[second], t[second])))
            / 2 / vdd * 1e12}


def value(entry: dict, key: str) -> float:
    """A figure of the kit bench file: a table's entry at the compare point, or a scalar."""
    v = entry[key]
    if isinstance(v, list):
        i, j = entry["compare_point"]
        return v[i][j]
    return v


def problems(doc: dict, bench: dict) -> list[str]:
    """Every figure of a kit bench file that lies past the bench's limits: delays 5 % or 2 ps
    (values.toml [gates] arc re-simulation, of the file's value), energy and capacitance as
    tests/bench/limits.toml."""
    g, lim = tech.values()["gates"], limits()
    out = []
    for cell, b in bench.items():
        if cell not in doc["cells"]:
            out.append(f"{cell}: not in the file")
            continue
        e = doc["cells"][cell]
        for key, sim in b.items():
            if key not in e:
                out.append(f"{cell}: no {key} in the file")
                continue
            got = value(e, key)
            if key.endswith("_power"):
                limit = max(lim["energy_rel"] * abs(got), lim["energy_abs_pj"])
            elif key == "capacitance_pf":
                limit = lim["capacitance_rel"] * abs(got)
            elif key == "cell_leakage_power":
                limit = lim["leakage_rel"] * abs(got)
            else:
                limit = max(g["arc_resim_rel"] * abs(got), g["arc_resim_abs_ns"])
            if abs(got - sim) > limit:
                out.append(f"{cell} {key}: file {got:.5g}, bench {sim:.5g} (limit {limit:.3g})")
    return out
