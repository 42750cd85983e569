"""Independent bench for gethra_mt__inv_1: re-simulates its Liberty entries and compares them.

Shares no code with gethra.charz / gethra.ngspice / gethra.liberty: it writes its own deck (PWL
input, one transient per edge and table point), saves waveforms with `wrdata`, finds threshold
crossings and integrals with numpy, and reads the Liberty file with its own small reader.
One ngspice process per corner loads the models once (Gethra specification, section 6.6).
"""
import functools
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from gethra import paths, tech

CELL = "gethra_mt__inv_1"
HERE = Path(__file__).resolve().parent
# How the bench connects each port of the INV (the cell interface contract): a level, or a role.
LEVELS = {"VDDV": "vdd", "GNDV": "0", "VDD": "vdd", "GND": "0", "SL": "0", "VPB": "vdd", "VNB": "0"}
# Signal pins that only pass over the slice (the SL track, Gethra specification, sections 3.1 and 4):
# held at their level for every other run, and swung once each way to measure their capacitance.
FEEDTHROUGH = ("SL",)


class BenchError(RuntimeError):
    pass


# A guard against an ngspice run that hangs (a failure, never a reading), in seconds.
BENCH_TIMEOUT_S = 900


@functools.cache
def limits() -> dict:
    with open(HERE / "limits.toml", "rb") as f:
        return tomllib.load(f)


def conditions(corner: str) -> dict:
    return tech.values()["corners"][corner]


def subckt_ports(netlist: Path) -> list[str]:
    for line in Path(netlist).read_text().splitlines():
        parts = line.split()
        if parts[:2] == [".subckt", CELL]:
            return parts[2:]
    raise BenchError(f"no .subckt {CELL} in {netlist}")


def point(i: int, j: int) -> dict:
    ch = tech.values()["characterisation"]
    slew, load = ch["slew_index_ns"][i], ch["load_index_pf_drive1"][j]
    full = slew / (ch["slew_upper_threshold"] - ch["slew_lower_threshold"])
    lim = limits()
    start = 0.1
    stop = start + full + lim["settle_ns"] + lim["settle_ns_per_pf"] * load
    return {"i": i, "j": j, "slew": slew, "load": load, "start": start, "full": full, "stop": stop,
            "step": max(lim["step_ns"], stop / lim["steps_per_run"])}


def write_deck(corner: str, netlist: Path, run_dir: Path) -> tuple[str, list]:
    c = conditions(corner)
    vdd = c["vdd"]
    ports = subckt_ports(netlist)
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    body = [l for l in Path(netlist).read_text().splitlines() if l.strip().lower() != ".end"]
    net = {p: f"b{p.lower()}" for p in ports}
    rails = [p for p in ports if p in LEVELS]
    lines = [f"* independent INV bench, corner {corner}", f".lib {lib} {c['models']}", *body,
             f".temp {c['temperature']}",
             "xcell " + " ".join(net[p] for p in ports) + f" {CELL}"]
    for p in rails:
        level = vdd if LEVELS[p] == "vdd" else 0
        lines.append(f"vr{p.lower()} {net[p]} 0 " + (f"PWL(0 {level} 1 {level})" if p in FEEDTHROUGH else f"{level}"))
    lines += ["vdrive ba 0 PWL(0 0 1 0)", "cout by 0 1f", ".control",
              "set wr_singlescale", "set wr_vecnames"]
    saved = " ".join(["v(ba)", "v(by)", "i(vdrive)"] + [f"i(vr{p.lower()})" for p in rails])
    runs = []
    for i, j in limits()["points"]:
        pt = point(i, j)
        for edge, (v0, v1) in (("in_rise", (0, vdd)), ("in_fall", (vdd, 0))):
            name = f"t_{edge}_{i}_{j}"
            t0, t1 = pt["start"], pt["start"] + pt["full"]
            lines += [f"alter cout = {pt['load']}p",
                      f"alter @vdrive[pwl] = [ 0 {v0} {t0}n {v0} {t1:.9g}n {v1} ]",
                      f"tran {pt['step']:.6g}n {pt['stop']:.9g}n",
                      f"wrdata {name}.txt {saved}", "destroy all"]
            runs.append((name, edge, pt))
    lines += feedthrough_control([p for p in FEEDTHROUGH if p in rails], vdd, saved, runs)
    lines.append(f"option gmin={tech.values()['characterisation']['gmin_leakage']}")
    for state, level in (("A0", 0), ("A1", vdd)):
        lines += [f"alter @vdrive[pwl] = [ 0 {level} 1 {level} ]", "op",
                  f"wrdata op_{state}.txt v(by) " + " ".join(f"i(vr{p.lower()})" for p in rails),
                  "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), runs


def feedthrough_control(pins: list[str], vdd: float, saved: str, runs: list) -> list[str]:
    """Each feedthrough pin's source swung 0 -> vdd and back at the compare point's slew, A held at 0
    and Y loaded as at the compare point: the charge it draws over vdd is the pin's capacitance."""
    pt = point(*limits()["points"][0])
    t0, t1 = pt["start"], pt["start"] + pt["full"]
    stop = t1 + limits()["settle_ns"]
    lines = ["alter @vdrive[pwl] = [ 0 0 1 0 ]", f"alter cout = {pt['load']}p"]
    for p in pins:
        level = vdd if LEVELS[p] == "vdd" else 0
        for edge, (v0, v1) in (("rise", (0, vdd)), ("fall", (vdd, 0))):
            name = f"f_{p}_{edge}"
            lines += [f"alter @vr{p.lower()}[pwl] = [ 0 {v0} {t0}n {v0} {t1:.9g}n {v1} ]",
                      f"tran {limits()['step_ns']}n {stop:.9g}n", f"wrdata {name}.txt {saved}", "destroy all"]
            runs.append((name, f"{p}_{edge}", pt))
        lines.append(f"alter @vr{p.lower()}[pwl] = [ 0 {level} 1 {level} ]")
    return lines


def run_ngspice(text: str, run_dir: Path) -> None:
    exe = shutil.which("ngspice")
    if not exe:
        raise BenchError("ngspice is not on PATH: the bench cannot run")
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(f"set num_threads={tech.values()['characterisation']['ngspice_threads']}\n")
    (run_dir / "bench.sp").write_text(text)
    for old in run_dir.glob("*.txt"):
        old.unlink()
    try:
        p = subprocess.run([exe, "-b", "bench.sp"], cwd=run_dir, capture_output=True, text=True,
                           timeout=BENCH_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"bench ngspice run in {run_dir} passed its time-out of {BENCH_TIMEOUT_S} s") from None
    (run_dir / "bench.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or re.search(r"error|fatal", p.stdout + p.stderr, re.I):
        raise BenchError(f"bench ngspice run failed in {run_dir} (see bench.log)")


def load(path: Path) -> dict:
    if not path.is_file():
        raise BenchError(f"bench output missing: {path}")
    lines = path.read_text().split("\n")
    head = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(head):
        raise BenchError(f"{path}: {len(head)} names, {data.shape[1]} columns")
    return {h: data[:, k] for k, h in enumerate(head)}


def cross(t, v, level: float, rising: bool) -> float:
    """Time of the first crossing of level in the given direction (linear interpolation)."""
    above = v >= level
    idx = np.nonzero(above[1:] & ~above[:-1])[0] if rising else np.nonzero(~above[1:] & above[:-1])[0]
    if len(idx) == 0:
        raise BenchError(f"no {'rising' if rising else 'falling'} crossing of {level:.3g} V")
    k = idx[0]
    return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])


def integrate(y, t) -> float:
    """Trapezoid rule, written out (numpy's own name for it changed across versions)."""
    return float(np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2)


def edge_figures(w: dict, edge: str, pt: dict, corner: str) -> dict:
    ch, vdd = tech.values()["characterisation"], conditions(corner)["vdd"]
    t, a, y = w["time"], w["v(ba)"], w["v(by)"]
    out_rises = edge == "in_fall"
    final = vdd if out_rises else 0.0
    if abs(y[-1] - final) > limits()["settle_fraction"] * vdd:
        raise BenchError(f"{corner} {edge} {pt['i']},{pt['j']}: output ends at {y[-1]:.4g} V, not settled")
    half, lo, hi = (ch[k] * vdd for k in ("delay_threshold", "slew_lower_threshold", "slew_upper_threshold"))
    delay = cross(t, y, half, out_rises) - cross(t, a, half, not out_rises)
    t_lo, t_hi = cross(t, y, lo, out_rises), cross(t, y, hi, out_rises)
    transition = abs(t_hi - t_lo)
    power = np.zeros_like(t)
    for p, role in LEVELS.items():
        key = f"i(vr{p.lower()})"
        if key in w and role == "vdd":
            power -= vdd * w[key]
    energy = integrate(power, t) - 0.5 * pt["load"] * 1e-12 * vdd ** 2
    charge = integrate(w["i(vdrive)"], t)
    kind = "rise" if out_rises else "fall"
    return {f"cell_{kind}": delay * 1e9, f"{kind}_transition": transition * 1e9,
            f"{kind}_power": energy * 1e12,
            ("fall_capacitance" if out_rises else "rise_capacitance"): abs(charge) / vdd * 1e12,
            "charge_sign_ok": (charge > 0) == out_rises}


def feedthrough_figure(w: dict, pin: str, way: str, corner: str) -> float:
    """Capacitance (pF) of a feedthrough pin: the charge through its source over vdd. The charge
    must have the sign of the edge (drawn out of the source on a rise) and the current must have
    died away by the end of the run, else the run is no measurement."""
    vdd = conditions(corner)["vdd"]
    t, i = w["time"], w[f"i(vr{pin.lower()})"]
    charge = integrate(i, t)
    if (charge < 0) != (way == "rise"):
        raise BenchError(f"{corner} {pin} {way}: charge {charge:.4g} C has the wrong sign")
    if abs(i[-1]) * (t[-1] - t[0]) > 1e-3 * abs(charge):
        raise BenchError(f"{corner} {pin} {way}: current {i[-1]:.3g} A still flows at the end of the run")
    return abs(charge) / vdd * 1e12


@functools.cache
def measure(corner: str, netlist: str | None = None) -> dict:
    """Bench figures at the points of limits.toml, and leakage by state, for one corner."""
    netlist = Path(netlist) if netlist else paths.SCHEMATICS / f"{CELL}.spice"
    run_dir = paths.build("bench", corner)
    text, runs = write_deck(corner, netlist, run_dir)
    run_ngspice(text, run_dir)
    vdd = conditions(corner)["vdd"]
    result = {"points": {}, "leakage_nW": {}, "dc_out": {}}
    result["feedthrough_pf"] = {}
    for name, edge, pt in runs:
        if name.startswith("f_"):
            pin, way = edge.rsplit("_", 1)
            result["feedthrough_pf"].setdefault(pin, {})[way] = feedthrough_figure(
                load(run_dir / f"{name}.txt"), pin, way, corner)
            continue
        figs = edge_figures(load(run_dir / f"{name}.txt"), edge, pt, corner)
        result["points"].setdefault((pt["i"], pt["j"]), {}).update(figs)
    for state, when in (("A0", "!A"), ("A1", "A")):
        w = load(run_dir / f"op_{state}.txt")
        p = sum(-vdd * w[f"i(vr{q.lower()})"][0] for q, role in LEVELS.items()
                if role == "vdd" and f"i(vr{q.lower()})" in w)
        result["leakage_nW"][when] = p * 1e9
        result["dc_out"][when] = float(w["v(by)"][0])
    return result


# ---- the bench's own Liberty reader --------------------------------------------------------

def block(text: str, head: str) -> str:
    """Body of the first group whose header matches the regex `head` (braces counted)."""
    m = re.search(head + r"\s*\{", text)
    if not m:
        raise BenchError(f"Liberty group {head!r} not found")
    depth = 1
    for brace in re.finditer(r"[{}]", text[m.end():]):
        depth += 1 if brace.group() == "{" else -1
        if depth == 0:
            return text[m.end():m.end() + brace.start()]
    raise BenchError(f"Liberty group {head!r} not closed")


def floats(s: str) -> list[float]:
    try:
        return [float(x) for x in s.replace("\\", " ").replace('"', " ").replace(",", " ").split()]
    except ValueError as e:
        raise BenchError(f"Liberty number unreadable: {e}") from None


def attr(body: str, name: str) -> str:
    found = re.findall(rf"(?m)^\s*{name}\s*:\s*([^;]+);", body)
    if len(found) != 1:
        raise BenchError(f"{len(found)} '{name}' attributes where one is expected")
    return found[0].strip().strip('"')


@functools.lru_cache(maxsize=64)
def lib_table(text: str, kind: str) -> tuple[list, list, list]:
    """Indices and rows of the INV's table `kind` (read once per text; callers do not change them)."""
    cell = block(text, rf"cell\s*\(\s*\"?{CELL}\"?\s*\)")
    pin = block(cell, r"pin\s*\(\s*\"?Y\"?\s*\)")
    tbl = block(pin, rf"\b{kind}\s*\(\s*\w*\s*\)")
    i1 = floats(re.search(r"index_1\s*\(([^)]*)\)", tbl).group(1))
    i2 = floats(re.search(r"index_2\s*\(([^)]*)\)", tbl).group(1))
    vals = floats(re.search(r"values\s*\(([^)]*)\)", tbl, re.S).group(1))
    if len(vals) != len(i1) * len(i2):
        raise BenchError(f"{kind}: {len(vals)} values for a {len(i1)} x {len(i2)} table")
    return i1, i2, [vals[r * len(i2):(r + 1) * len(i2)] for r in range(len(i1))]


def lib_entry(text: str, kind: str, i: int, j: int) -> float:
    ch = tech.values()["characterisation"]
    i1, i2, rows = lib_table(text, kind)
    want1, want2 = ch["slew_index_ns"][i], ch["load_index_pf_drive1"][j]
    if not (math.isclose(i1[i], want1, rel_tol=1e-6) and math.isclose(i2[j], want2, rel_tol=1e-6)):
        raise BenchError(f"{kind}: index ({i1[i]}, {i2[j]}) is not the values.toml point ({want1}, {want2})")
    return rows[i][j]


def lib_leakage(text: str) -> tuple[dict, float]:
    cell = block(text, rf"cell\s*\(\s*\"?{CELL}\"?\s*\)")
    states = {}
    for m in re.finditer(r"leakage_power\s*\(\s*\)\s*\{([^}]*)\}", cell):
        states[attr(m.group(1), "when")] = floats(attr(m.group(1), "value"))[0]
    return states, floats(attr(cell, "cell_leakage_power"))[0]


def lib_pin_attr(text: str, pin: str, name: str) -> str:
    cell = block(text, rf"cell\s*\(\s*\"?{CELL}\"?\s*\)")
    return attr(block(cell, rf"pin\s*\(\s*\"?{pin}\"?\s*\)"), name)


def timing_attr(text: str, name: str) -> str:
    cell = block(text, rf"cell\s*\(\s*\"?{CELL}\"?\s*\)")
    return attr(block(block(cell, r"pin\s*\(\s*\"?Y\"?\s*\)"), r"timing\s*\(\s*\)"), name)


# ---- comparison ----------------------------------------------------------------------------

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def past(table: float, sim: float, rel: float, absolute: float = 0.0) -> bool:
    """True when a Liberty entry lies past its limit from the bench value: rel of the TABLE value
    (the Liberty entry), or `absolute`, whichever is larger (Gethra specification, section 7.5:
    "within 5 % or 2 ps of its table"; the bench's own limits of limits.toml take the same base).
    A figure that is not a finite number is always past."""
    if not (math.isfinite(table) and math.isfinite(sim)):
        return True
    return abs(table - sim) > max(rel * abs(table), absolute)


def arc_problems(lib_text: str, corner: str, bench: dict, kinds=("cell_rise", "cell_fall")) -> list[str]:
    """The A->Y arc at the compare point against the table: 5 % of the table value or 2 ps,
    whichever is larger."""
    g = tech.values()["gates"]
    i, j = limits()["points"][0]
    out = []
    for kind in kinds:
        table, sim = lib_entry(lib_text, kind, i, j), bench["points"][(i, j)][kind]
        if past(table, sim, g["arc_resim_rel"], g["arc_resim_abs_ns"]):
            out.append(f"{corner} {kind}[{i}][{j}]: table {table:.5g} ns, bench {sim:.5g} ns")
    return out


def all_problems(lib_text: str, corner: str, bench: dict) -> list[str]:
    """Every Liberty entry type of the INV against the bench."""
    lim, g = limits(), tech.values()["gates"]
    out = []
    try:
        for (i, j), sim in bench["points"].items():
            for kind in TIMING:
                table = lib_entry(lib_text, kind, i, j)
                if past(table, sim[kind], g["arc_resim_rel"], g["arc_resim_abs_ns"]):
                    out.append(f"{corner} {kind}[{i}][{j}]: table {table:.5g}, bench {sim[kind]:.5g}")
            for kind in ("rise_power", "fall_power"):
                table = lib_entry(lib_text, kind, i, j)
                if past(table, sim[kind], lim["energy_rel"], lim["energy_abs_pj"]):
                    out.append(f"{corner} {kind}[{i}][{j}]: table {table:.5g} pJ, bench {sim[kind]:.5g} pJ")
        ic, jc = lim["points"][0]
        sim = bench["points"][(ic, jc)]
        caps = {"rise_capacitance": sim["rise_capacitance"], "fall_capacitance": sim["fall_capacitance"],
                "capacitance": (sim["rise_capacitance"] + sim["fall_capacitance"]) / 2}
        for name, value in caps.items():
            table = floats(lib_pin_attr(lib_text, "A", name))[0]
            if past(table, value, lim["capacitance_rel"]):
                out.append(f"{corner} A {name}: Liberty {table:.5g} pF, bench {value:.5g} pF")
        states, mean = lib_leakage(lib_text)
        if set(states) != set(bench["leakage_nW"]):
            out.append(f"{corner} leakage states {sorted(states)}, bench {sorted(bench['leakage_nW'])}")
        for when, value in bench["leakage_nW"].items():
            if when not in states or past(states[when], value, lim["leakage_rel"]):
                out.append(f"{corner} leakage when {when}: Liberty {states.get(when)}, bench {value:.5g} nW")
        bench_mean = sum(bench["leakage_nW"].values()) / len(bench["leakage_nW"])
        if past(mean, bench_mean, lim["leakage_rel"]):
            out.append(f"{corner} cell_leakage_power {mean:.5g} nW, bench mean of states {bench_mean:.5g} nW")
        out += sense_problems(lib_text, corner, bench)
    except BenchError as e:
        out.append(f"{corner}: {e}")
    return out


def feedthrough_problems(lib_text: str, corner: str, bench: dict) -> list[str]:
    """The capacitance that the Liberty states for each feedthrough pin (SL) against the bench's
    (the mean of its rise and fall), within capacitance_rel of limits.toml, as for pin A."""
    lim, out = limits(), []
    try:
        for pin, sim in bench["feedthrough_pf"].items():
            value = (sim["rise"] + sim["fall"]) / 2
            table = floats(lib_pin_attr(lib_text, pin, "capacitance"))[0]
            if past(table, value, lim["capacitance_rel"]):
                out.append(f"{corner} {pin} capacitance: Liberty {table:.5g} pF, bench {value:.5g} pF")
    except BenchError as e:
        out.append(f"{corner}: {e}")
    if set(bench["feedthrough_pf"]) != set(FEEDTHROUGH):
        out.append(f"{corner}: feedthrough pins measured {sorted(bench['feedthrough_pf'])}, expected {list(FEEDTHROUGH)}")
    return out


def sense_problems(lib_text: str, corner: str, bench: dict) -> list[str]:
    """Timing sense and function against the bench's DC levels (A=0 gives Y high, A=1 gives Y low)."""
    vdd, out = conditions(corner)["vdd"], []
    y_low_a, y_high_a = bench["dc_out"]["!A"], bench["dc_out"]["A"]
    inverting = y_low_a > 0.9 * vdd and y_high_a < 0.1 * vdd
    if not inverting:
        out.append(f"{corner}: bench DC levels Y={y_low_a:.3g} V at A=0, Y={y_high_a:.3g} V at A=1 are not an inverter")
    sense = timing_attr(lib_text, "timing_sense")
    if sense != ("negative_unate" if inverting else "positive_unate"):
        out.append(f"{corner}: timing_sense {sense} against the bench")
    function = lib_pin_attr(lib_text, "Y", "function").replace(" ", "").replace("(", "").replace(")", "")
    if function not in ("!A", "A'"):
        out.append(f"{corner}: function {function} against the bench")
    if not all(p["charge_sign_ok"] for p in bench["points"].values()):
        out.append(f"{corner}: input charge of the wrong sign")
    return out
