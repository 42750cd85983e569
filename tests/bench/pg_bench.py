"""Independent power-gating bench: the switched-row benches of Gethra specification, section 6.3.1
(chain, ring, together, sleep, wake), each on a row switched by its headers and on the same row with
rail ties at both ends, re-simulated from the extracted cells for the comparison tests of
gethra.rowbench.

What it runs: one ngspice process per corner (`ngspice -b`, one thread through a `.spiceinit` in the
run folder) loads the corner's models once; one deck holds every row, and its `.control` block runs
(1) one transient of the chain, ring and together rows, (2) a DC operating point of the sleep rows
(SL at vdd, gmin of values.toml), (3) a transient of the wake that starts from that operating point,
(4) a transient of sleep_settle_s (values.toml [switch]; abstol 1e-15, gear) in which SL rises
and the row settles asleep. From (2) on, the chain, ring and together rows and their drivers have
their supplies at 0 V. The wake is not taken from the end of (4): one transient cannot resolve a
0.09 ns edge at 0.1 s (ngspice merges its breakpoints); (4) shows instead that the operating point
is the settled state (both readings are reported).

How it differs in method from a `meas`-based bench: no `meas` statement is used; every analysis
writes its vectors with `wrdata`, and the figures are read from the waveforms with numpy: threshold
crossings by linear interpolation between the simulator's own time points, the least rail voltage
and the largest supply current as the extreme sample in a window, the ring's period as the mean
spacing of its rising crossings (each checked against the mean), the sleep current both from an
operating point and from the end of a transient (checked for settling). Cells are its own copies of
the extracted subcircuits: a net that only capacitors touch (the substrate VSUBS, a rail tie's
n-well w_...#) becomes a port joined to GND or VDD. It imports no project bench code: only
gethra.tech (values), gethra.paths and gethra.charz.netlist_for (the extracted netlists); the sweep
reads the committed Liberty file as text.

What it takes from the brief where the specification leaves a choice: a driver's output (a row
input) carries no added capacitor; the ring's ninth INV sits in the second group (the C-only
extraction has no rail resistance, so a slice's place in the row does not change the circuit);
Veff's window starts where the drivers' ramp starts; an edge is named by the row input's (A) edge.

The paper's sweep (section 6.1; `sweep`, for the comparison with gethra.gatesweep, whose code it
does not read): a second deck per corner, in its own ngspice process, holds the unswitched together
row and one switched together row per (WH/WL, CV/CO) point of pg_bench.toml [sweep], and runs one
transient of [fast]. WL is row_slices x the summed W of the extracted INV's devices with drain or
source on VDDV. Each point's end cells are copies of the extracted headers whose devices on VDDV are
replaced, with one factor k = WH / (their summed W over both cells), by max(1, round(k x count))
fingers of equal W summing to k x the cell's W, each the first such device's line with W, ad, as,
pd, ps scaled by the ratio of W (its nets, model and L kept; the cells' extracted capacitors kept as
they are). CO is row_slices x (compare_load_pf + the INV's input `capacitance` in the corner's
Liberty file); CV / CO x CO is one capacitor from the row's VDDV to GNDV (ground). Per point: the
edge whose switched delay (the largest A_k -> Y_k over the row) is larger, the degradation against
the unswitched row at that edge, and Veff, the least VDDV in the windows of both edges.

Run: `PYTHONPATH=$PWD python3 tests/bench/pg_bench.py [corner ...]` (default tt ss) prints the
figures as JSON (SI units: s, Hz, V, A), with the corner, commit, date and run time of each;
`... pg_bench.py --sweep [corner ...]` prints the sweep's points instead (W in um, C in pF).
"""
import functools
import json
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from gethra import charz, paths, tech

HERE = Path(__file__).resolve().parent
SIDES = {"s": "switched", "u": "unswitched"}
EDGES = ("A_fall", "A_rise")   # the drivers' ramp rises first, so the row inputs fall first
# A line of ngspice's output that fails the run (case-insensitive).
BAD = re.compile(r"\berror\b|singular matrix|failed|transient op started|aborted|no such vector|"
                 r"timestep too small|non-increasing", re.I)


class BenchError(RuntimeError):
    pass


@functools.cache
def settings() -> dict:
    with open(HERE / "pg_bench.toml", "rb") as f:
        return tomllib.load(f)


def row_groups(kind: str) -> list[int]:
    """The INV groups between taps of a row ("groups") or of the ring row ("ring_groups"); their sum
    must be values.toml [switch] row_slices or ring_stages."""
    sw, got = tech.values()["switch"], settings()["row"][kind]
    want = sw["ring_stages"] if kind == "ring_groups" else sw["row_slices"]
    if sum(got) != want:
        raise BenchError(f"pg_bench.toml [row] {kind} {got} holds {sum(got)} INVs, values.toml {want}")
    return got


def sleep_s(corner: str) -> float:
    times = tech.values()["switch"]["sleep_settle_s"]
    if corner not in times:
        raise BenchError(f"values.toml [switch] sleep_settle_s has no time for corner {corner}")
    return times[corner]


def g(x: float) -> str:
    return f"{x:.12g}"


# ---- the cells: the bench's own copies of the extracted subcircuits ---------------------------------

@dataclass
class Cell:
    name: str
    ports: list[str]        # the copy's ports: the extracted ones, then the inner nets made ports
    roles: dict[str, str]   # port -> the row net it joins (its own name for an extracted port)
    lines: list[str]


def element_nets(tokens: list[str]) -> list[str]:
    kind = tokens[0][0].lower()
    if kind in "cr":
        return tokens[1:3]
    if kind == "x":
        plain = [t for t in tokens[1:] if "=" not in t]
        return plain[:-1]
    raise BenchError(f"element {tokens[0]!r}: the bench reads only C, R and X lines")


def copy_cell(cell: str, corner: str) -> Cell:
    s = settings()
    path = charz.netlist_for(cell, corner)
    lines = re.sub(r"\n\+", " ", Path(path).read_text()).splitlines()
    start = next((k for k, l in enumerate(lines) if l.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise BenchError(f"no .subckt {cell} in {paths.relative(path)}")
    end = next((k for k in range(start, len(lines)) if lines[k].strip().lower().startswith(".ends")), None)
    if end is None:
        raise BenchError(f"no .ends after .subckt {cell} in {paths.relative(path)}")
    ports = lines[start].split()[2:]
    if ports != s["ports"][cell]:
        raise BenchError(f"{cell} at {corner}: ports {ports}, the bench wires {s['ports'][cell]}")
    body = [l.split("$")[0].split() for l in lines[start + 1:end]]
    body = [t for t in body if t and not t[0].startswith("*")]
    devices, caps = set(), set()
    for t in body:
        (caps if t[0][0].lower() == "c" else devices).update(element_nets(t))
    roles = {p: p for p in ports}
    rename = {}
    for net in sorted(caps - devices - set(ports)):
        roles[inner_name(net, len(rename))] = inner_role(net, cell)
        rename[net] = inner_name(net, len(rename))
    text = [" ".join(rename.get(w, w) for w in t) for t in body]
    return Cell(cell, list(roles), roles, [f".subckt {cell} " + " ".join(roles)] + text + [".ends"])


def inner_name(net: str, k: int) -> str:
    return net if net == settings()["inner"]["substrate"] else f"INNER_{k}"


def inner_role(net: str, cell: str) -> str:
    i = settings()["inner"]
    if net == i["substrate"]:
        return i["substrate_net"]
    if re.match(i["well_pattern"], net):
        return i["well_net"]
    raise BenchError(f"{cell}: inner net {net!r} is touched only by capacitors and is neither the "
                     f"substrate nor an n-well")


# ---- the deck ------------------------------------------------------------------------------------

class Deck:
    def __init__(self, corner: str):
        self.corner = corner
        c = tech.values()["corners"][corner]
        self.vdd = c["vdd"]
        ch = tech.values()["characterisation"]
        self.ramp = ch["compare_slew_ns"] / (ch["slew_upper_threshold"] - ch["slew_lower_threshold"])
        self.load = ch["compare_load_pf"]
        lib = paths.kit("sky130A/libs.tech/combined/sky130.lib.spice")
        self.cells = {n: copy_cell(n, corner) for n in settings()["cells"].values()}
        self.lines = [f"* independent power-gating bench, corner {corner}", f".lib {lib} {c['models']}",
                      f".temp {c['temperature']}"]
        for cell in self.cells.values():
            self.lines += cell.lines
        self.count = 0
        self.supplies = {}   # bench -> its DC supply sources

    def add_cell(self, cell: Cell) -> None:
        if cell.name in self.cells:
            raise BenchError(f"the deck holds a subcircuit {cell.name} already")
        self.cells[cell.name] = cell
        self.lines += cell.lines

    def inst(self, cell: str, nets: dict[str, str]) -> None:
        c = self.cells[cell]
        self.count += 1
        self.lines.append(f"x{self.count} " + " ".join(nets[c.roles[p]] for p in c.ports) + f" {cell}")

    def cap(self, node: str) -> None:
        self.count += 1
        self.lines.append(f"c{self.count} {node} 0 {g(self.load)}p")

    def source(self, bench: str, name: str, node: str, level: float) -> None:
        self.lines.append(f"v{name} {node} 0 {g(level)}")
        self.supplies.setdefault(bench, []).append(name)

    def true_rail(self, supply: str) -> dict[str, str]:
        return {"VDDV": supply, "VDD": supply, "VPB": supply, "GNDV": "0", "GND": "0", "SL": "0", "VNB": "0"}

    def inv(self, nets: dict, a: str, y: str) -> None:
        self.inst(settings()["cells"]["inv"], {**nets, "A": a, "Y": y})

    def row(self, bench: str, name: str, switched: bool, pins: list[tuple[str, str]], groups: list[int],
            ends: tuple[str, str] | None = None) -> dict:
        """A row of slices: left end, tap, group, tap, group, ..., tap, right end; its own VDD source
        (and SL source when switched). pins: (A, Y) of each INV, left to right. ends: the end cells
        of a switched row in place of the headers of pg_bench.toml [cells]."""
        if sum(groups) != len(pins):
            raise BenchError(f"row {name}: {len(pins)} INVs for groups {groups}")
        cells, vdd = settings()["cells"], f"{name}_vdd"
        nets = {"VDD": vdd, "VPB": vdd, "GND": "0", "VNB": "0", "GNDV": "0",
                "VDDV": f"{name}_vddv" if switched else vdd, "SL": f"{name}_sl" if switched else "0"}
        self.source(bench, name + "_vdd", vdd, self.vdd)
        if switched:
            self.lines.append(f"v{name}_sl {name}_sl 0 PWL(0 0 1 0)")
        if not switched:
            ends = (cells["railtie"],) * 2
        elif ends is None:
            ends = (cells["header_left"], cells["header_right"])
        self.inst(ends[0], nets)
        k = 0
        for n in groups:
            self.inst(cells["tap"], nets)
            for a, y in pins[k:k + n]:
                self.inv(nets, a, y)
            k += n
        self.inst(cells["tap"], nets)
        self.inst(ends[1], nets)
        return nets


def chain(deck: Deck, side: str, drv: dict) -> None:
    r = f"c{side}"
    nodes = [f"{r}_n{k}" for k in range(9)]
    deck.inv(drv, "vin", nodes[0])
    deck.row("fast", r, side == "s", list(zip(nodes[:-1], nodes[1:])), row_groups("groups"))
    for n in nodes[1:]:
        deck.cap(n)
    deck.inv(drv, nodes[-1], f"{r}_ld")
    deck.cap(f"{r}_ld")


def ring(deck: Deck, side: str) -> None:
    r = f"r{side}"
    groups = row_groups("ring_groups")
    nodes = [f"{r}_n{k}" for k in range(1, sum(groups) + 1)]
    deck.row("fast", r, side == "s", list(zip([nodes[-1]] + nodes[:-1], nodes)), groups)
    for n in nodes:
        deck.cap(n)
    deck.lines.append(f"i{r}_kick 0 {nodes[0]} PWL(0 0 1 0)")


def together(deck: Deck, side: str, drv: dict) -> None:
    together_row(deck, f"t{side}", side == "s", drv)


def together_row(deck: Deck, r: str, switched: bool, drv: dict, ends: tuple[str, str] | None = None) -> dict:
    """The together bench's row r: every INV's input from its own driver INV fed by vin, every output
    loaded by compare_load_pf and a load INV whose output carries compare_load_pf. Returns its nets."""
    n = sum(row_groups("groups"))
    pins = [(f"{r}_a{k}", f"{r}_y{k}") for k in range(1, n + 1)]
    nets = deck.row("fast", r, switched, pins, row_groups("groups"), ends)
    for k, (a, y) in enumerate(pins, 1):
        deck.inv(drv, "vin", a)
        deck.cap(y)
        deck.inv(drv, y, f"{r}_l{k}")
        deck.cap(f"{r}_l{k}")
    return nets


def sleep_row(deck: Deck, side: str) -> None:
    r = f"z{side}"
    n = sum(row_groups("groups"))
    deck.source("sleep", r + "_hi", f"{r}_hi", deck.vdd)
    pins = [("0" if k % 2 else f"{r}_hi", f"{r}_y{k}") for k in range(1, n + 1)]
    deck.row("sleep", r, side == "s", pins, row_groups("groups"))


def build(deck: Deck) -> None:
    deck.source("fast", "drv", "drv", deck.vdd)
    drv = deck.true_rail("drv")
    deck.lines.append("vvin vin 0 PWL(0 0 1 0)")
    for side in SIDES:
        chain(deck, side, drv)
        ring(deck, side)
        together(deck, side, drv)
        sleep_row(deck, side)


# ---- the analyses --------------------------------------------------------------------------------

def fast_times(deck: Deck) -> dict:
    f = settings()["fast"]
    t1 = f["first_edge_ns"]
    t2 = t1 + f["window_ns"] + f["gap_ns"]
    return {"A_fall": t1, "A_rise": t2, "stop": t2 + f["window_ns"] + f["tail_ns"]}


def pwl(points: list[tuple[float, float]]) -> str:
    return "[ " + " ".join(f"{g(t)}n {g(v)}" for t, v in points) + " ]"


def vin_edges(deck: Deck) -> str:
    """The drivers' ramp: up at the first edge (the row inputs fall), down at the second."""
    ft, v, ramp = fast_times(deck), deck.vdd, deck.ramp
    t1, t2 = ft["A_fall"], ft["A_rise"]
    return f"alter @vvin[pwl] = {pwl([(0, 0), (t1, 0), (t1 + ramp, v), (t2, v), (t2 + ramp, 0)])}"


def fast_tran(deck: Deck) -> str:
    f = settings()["fast"]
    return f"tran {g(f['step_ns'])}n {g(fast_times(deck)['stop'])}n 0 {g(f['max_step_ns'])}n"


def control(deck: Deck) -> list[str]:
    s, v, ramp = settings(), deck.vdd, deck.ramp
    w, z, r = s["wake"], s["sleep"], s["ring"]
    lines = [".control", "set wr_singlescale", "set wr_vecnames", vin_edges(deck)]
    for side in SIDES:
        k0, k1, edge = r["kick_start_ns"], r["kick_start_ns"] + r["kick_ns"], r["kick_edge_ns"]
        kick = [(0, 0), (k0, 0), (k0 + edge, r["kick_a"]), (k1, r["kick_a"]), (k1 + edge, 0)]
        lines.append(f"alter @ir{side}_kick[pwl] = {pwl(kick)}")
    lines += [fast_tran(deck), "wrdata fast.txt " + " ".join(fast_vectors()), "destroy all"]
    # every fast row dead from here on: supplies, ramp and kicks at 0
    lines += [f"alter v{n} dc = 0" for n in deck.supplies["fast"]]
    lines += ["alter @vvin[pwl] = [ 0 0 1 0 ]"] + [f"alter @ir{side}_kick[pwl] = [ 0 0 1 0 ]" for side in SIDES]
    lines += [f"option gmin={g(tech.values()['characterisation']['gmin_leakage'])}",
              f"alter @vzs_sl[pwl] = [ 0 {g(v)} 1 {g(v)} ]", "op",
              "wrdata sleep_op.txt v(zs_vddv) i(vzs_vdd) i(vzu_vdd)", "destroy all"]
    w0 = w["start_ns"]
    lines += [f"alter @vzs_sl[pwl] = {pwl([(0, v), (w0, v), (w0 + ramp, 0)])}",
              f"tran {g(w['step_ns'])}n {g(w0 + ramp + w['window_ns'])}n 0 {g(w['max_step_ns'])}n",
              "wrdata wake.txt v(zs_vddv) v(zs_sl) i(vzs_vdd)", "destroy all"]
    z0, stop_s = z["start_ns"], sleep_s(deck.corner)
    lines += [f"option abstol={g(z['abstol'])}", f"option method={z['method']}",
              f"alter @vzs_sl[pwl] = {pwl([(0, 0), (z0, 0), (z0 + ramp, v)])}",
              f"tran {g(stop_s * z['step_fraction'])} {g(stop_s)} 0 {g(stop_s * z['max_step_fraction'])}",
              "wrdata sleep_tran.txt v(zs_vddv) v(zs_sl) i(vzs_vdd)", "destroy all"]
    return lines + [".endc", ".end", ""]


def fast_vectors() -> list[str]:
    n = sum(row_groups("groups"))
    out = ["v(vin)"]
    for side in SIDES:
        out += [f"v(c{side}_n0)", f"v(c{side}_n{n})", f"v(r{side}_n1)", f"v(t{side}_vdd)"]
        out += [f"v(t{side}_vddv)"] if side == "s" else []
        out += [f"v(t{side}_a{k})" for k in range(1, n + 1)] + [f"v(t{side}_y{k})" for k in range(1, n + 1)]
    return out


# ---- the runner ----------------------------------------------------------------------------------

OUTPUTS = ("fast.txt", "sleep_op.txt", "wake.txt", "sleep_tran.txt")


def run_ngspice(text: str, run_dir: Path, outputs: tuple[str, ...] = OUTPUTS) -> float:
    exe = shutil.which("ngspice")
    if not exe:
        raise BenchError("ngspice is not on PATH: the bench cannot run")
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(f"set num_threads={tech.values()['characterisation']['ngspice_threads']}\n")
    (run_dir / "pg.cir").write_text(text)
    for name in outputs:
        (run_dir / name).unlink(missing_ok=True)
    start = time.monotonic()
    try:
        p = subprocess.run([exe, "-b", "pg.cir"], cwd=run_dir, capture_output=True, text=True,
                           timeout=settings()["run"]["timeout_s"])
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice in {paths.relative(run_dir)} passed its time-out") from None
    seconds = time.monotonic() - start
    log = p.stdout + p.stderr
    (run_dir / "pg.log").write_text(log)
    bad = [l for l in log.splitlines() if BAD.search(l)]
    if p.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {paths.relative(run_dir)} (exit {p.returncode}): {bad[:5]}")
    return seconds


def load(path: Path) -> dict[str, np.ndarray]:
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise BenchError(f"{path.name} holds no data")
    head = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as e:
        raise BenchError(f"{path.name}: unreadable data ({e})") from None
    if data.shape[1] != len(head) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path.name}: {len(head)} names, {data.shape[1]} columns, or a value not finite")
    return {h.lower(): data[:, k] for k, h in enumerate(head)}


def vec(w: dict, name: str) -> np.ndarray:
    if name.lower() not in w:
        raise BenchError(f"vector {name} missing from the waveforms")
    return w[name.lower()]


# ---- reading the waveforms -----------------------------------------------------------------------

def crossings(t: np.ndarray, v: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Times at which v passes `level` in the given direction, by linear interpolation."""
    a, b = (v[:-1], v[1:]) if rising else (-v[:-1], -v[1:])
    lv = level if rising else -level
    k = np.nonzero((a < lv) & (b >= lv))[0]
    return t[k] + (lv - a[k]) * (t[k + 1] - t[k]) / (b[k] - a[k])


def first_cross(t, v, level: float, rising: bool, after: float, before: float, what: str) -> float:
    c = crossings(t, v, level, rising)
    c = c[(c > after) & (c <= before)]
    if not len(c):
        raise BenchError(f"{what}: no {'rising' if rising else 'falling'} crossing of {level:.4g} V "
                         f"between {after:.4g} s and {before:.4g} s")
    return float(c[0])


def window(t, v, t0: float, t1: float) -> np.ndarray:
    sel = (t >= t0) & (t <= t1)
    if sel.sum() < 2:
        raise BenchError(f"fewer than 2 points between {t0:.4g} s and {t1:.4g} s")
    return v[sel]


def edge_windows(deck: Deck) -> dict[str, tuple[float, float]]:
    ft, span = fast_times(deck), settings()["fast"]["window_ns"]
    return {e: (ft[e] * 1e-9, (ft[e] + span) * 1e-9) for e in EDGES}


def delay(t, a, y, edge: str, span: tuple, half: float, stages: int, what: str) -> float:
    """A 50 % -> Y 50 % over `stages` INVs, A's edge as named (Y's edge follows from the count)."""
    rising = edge == "A_rise"
    ta = first_cross(t, a, half, rising, span[0], span[1], f"{what} A")
    ty = first_cross(t, y, half, rising == (stages % 2 == 0), ta, span[1], f"{what} Y")
    return ty - ta


def chain_figures(w: dict, deck: Deck) -> dict:
    t, half, n = w["time"], deck.vdd / 2, sum(row_groups("groups"))
    out = {}
    for side, name in SIDES.items():
        a, y = vec(w, f"v(c{side}_n0)"), vec(w, f"v(c{side}_n{n})")
        out[name] = {"delay_s": {e: delay(t, a, y, e, span, half, n, f"chain {name} {e}")
                                 for e, span in edge_windows(deck).items()}}
    sw, un = out["switched"]["delay_s"], out["unswitched"]["delay_s"]
    out["penalty"] = {e: sw[e] / un[e] - 1 for e in EDGES}
    judged = max(EDGES, key=lambda e: sw[e])
    out["judged_edge"], out["judged_penalty"] = judged, out["penalty"][judged]
    return out


def ring_period(t, v, half: float, what: str) -> float:
    r = settings()["ring"]
    c = crossings(t, v, half, True)
    c = c[c > r["skip_ns"] * 1e-9]
    if len(c) < r["min_periods"] + 1:
        raise BenchError(f"{what}: {max(len(c) - 1, 0)} periods after {r['skip_ns']} ns, "
                         f"fewer than {r['min_periods']}")
    mean = (c[-1] - c[0]) / (len(c) - 1)
    worst = float(np.max(np.abs(np.diff(c) - mean)) / mean)
    if worst > r["spread"]:
        raise BenchError(f"{what}: a period lies {worst:.3g} of the mean from it (limit {r['spread']})")
    return float(mean)


def ring_figures(w: dict, deck: Deck) -> dict:
    out = {}
    for side, name in SIDES.items():
        p = ring_period(w["time"], vec(w, f"v(r{side}_n1)"), deck.vdd / 2, f"ring {name}")
        out[name] = {"period_s": p, "frequency_Hz": 1 / p}
    out["frequency_drop"] = 1 - out["switched"]["frequency_Hz"] / out["unswitched"]["frequency_Hz"]
    return out


def row_figures(w: dict, deck: Deck, r: str, rail: str | None, what: str) -> dict:
    """The together row r: per input edge, the largest A_k 50 % -> Y_k 50 % over its INVs (and which
    INV), and with a rail vector the least of it in the edge's window (GNDV is ground)."""
    t, half, n = w["time"], deck.vdd / 2, sum(row_groups("groups"))
    d, worst, veff = {}, {}, {}
    for e, span in edge_windows(deck).items():
        each = [delay(t, vec(w, f"v({r}_a{k})"), vec(w, f"v({r}_y{k})"), e, span, half, 1,
                      f"{what} {e} INV {k}") for k in range(1, n + 1)]
        d[e], worst[e] = max(each), 1 + int(np.argmax(each))
        if rail:
            veff[e] = float(np.min(window(t, vec(w, rail), *span)))
    return {"delay_s": d, "worst_inv": worst, "veff_V": veff}


def together_figures(w: dict, deck: Deck) -> dict:
    out = {}
    for side, name in SIDES.items():
        rail = f"v(t{side}_vddv)" if side == "s" else f"v(t{side}_vdd)"
        f = row_figures(w, deck, f"t{side}", rail, f"together {name}")
        least = min(f["veff_V"].values())
        out[name] = {**f, "veff_least_V": least, "veff_fraction": least / deck.vdd}
    out["penalty"] = {e: out["switched"]["delay_s"][e] / out["unswitched"]["delay_s"][e] - 1 for e in EDGES}
    return out


def wake_figures(w: dict, deck: Deck, start_s: float, what: str) -> dict:
    """Wake-up time from SL's 50 % fall to VDDV - GNDV (GNDV is ground) first at the wake fraction of
    vdd, and the largest current drawn from the row's VDD in the window after SL starts to fall."""
    s = settings()["wake"]
    t, vddv, sl, i = w["time"], vec(w, "v(zs_vddv)"), vec(w, "v(zs_sl)"), -vec(w, "i(vzs_vdd)")
    end = start_s + s["window_ns"] * 1e-9
    if t[-1] < end * (1 - 1e-9):
        raise BenchError(f"{what}: the run ends at {t[-1]:.6g} s, before {end:.6g} s")
    t_sl = first_cross(t, sl, deck.vdd / 2, False, start_s, end, f"{what} SL")
    level = tech.values()["switch"]["wake_fraction"] * deck.vdd
    at_sl = float(np.interp(t_sl, t, vddv))
    if at_sl >= level:
        raise BenchError(f"{what}: VDDV is {at_sl:.4g} V when SL falls, already at {level:.4g} V")
    t_up = first_cross(t, vddv, level, True, t_sl, end, f"{what} VDDV")
    return {"time_s": t_up - t_sl, "inrush_A": float(np.max(window(t, i, start_s, end))),
            "vddv_at_sl_V": at_sl}


def sleep_figures(op: dict, tr: dict, deck: Deck) -> dict:
    """Leakage of the unswitched row and the switched row's current and VDDV asleep: at the DC
    operating point, and at the end of the sleep transient, which must have settled (its reading at
    settle_check_fraction of the run within settle_rel of the end's)."""
    z = settings()["sleep"]
    leak, sleep_dc = -float(vec(op, "i(vzu_vdd)")[0]), -float(vec(op, "i(vzs_vdd)")[0])
    t, t_end = tr["time"], sleep_s(deck.corner)
    if t[-1] < t_end * (1 - 1e-9):
        raise BenchError(f"the sleep transient ends at {t[-1]:.6g} s, before {t_end:.6g} s")
    t_chk = z["settle_check_fraction"] * t_end
    at = {}
    for key, name, sign in (("current_A", "i(vzs_vdd)", -1), ("vddv_V", "v(zs_vddv)", 1)):
        v = sign * vec(tr, name)
        end, chk = float(v[-1]), float(np.interp(t_chk, t, v))
        if abs(end - chk) > z["settle_rel"] * abs(end):
            raise BenchError(f"sleep transient: {key} {chk:.4g} at {t_chk:.4g} s and {end:.4g} at {t_end:.4g} s "
                             f"differ by more than {z['settle_rel']} of the end's (not settled)")
        at[key] = end
    if not leak > 0:
        raise BenchError(f"the unswitched row draws {leak:.4g} A at DC: no leakage to compare with")
    return {"leakage_A": leak, "current_dc_A": sleep_dc, "current_tran_A": at["current_A"],
            "fraction_dc": sleep_dc / leak, "fraction_tran": at["current_A"] / leak,
            "vddv_dc_V": float(vec(op, "v(zs_vddv)")[0]), "vddv_tran_V": at["vddv_V"]}


# ---- the bench -----------------------------------------------------------------------------------

def commit() -> str:
    try:
        p = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=HERE, capture_output=True, text=True)
    except OSError:
        return "unknown"
    return p.stdout.strip() or "unknown"


def run_info(command: str) -> dict:
    return {"command": command, "commit": commit(), "date": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}


def measure(corner: str, run_dir: Path) -> dict:
    """The figures of every bench at `corner` (SI units), from one ngspice process in run_dir."""
    deck = Deck(corner)
    build(deck)
    seconds = run_ngspice("\n".join(deck.lines + control(deck)), Path(run_dir))
    w = {n: load(Path(run_dir) / n) for n in OUTPUTS}
    fast = w["fast.txt"]
    sleep = sleep_figures(w["sleep_op.txt"], w["sleep_tran.txt"], deck)
    wake = wake_figures(w["wake.txt"], deck, settings()["wake"]["start_ns"] * 1e-9, "wake")
    return {"corner": corner, "vdd_V": deck.vdd, "chain": chain_figures(fast, deck), "ring": ring_figures(fast, deck),
            "together": together_figures(fast, deck), "sleep": sleep, "wake": wake,
            "run": {**run_info("python3 tests/bench/pg_bench.py " + corner), "ngspice_s": round(seconds, 1)}}


# ---- the paper's sweep (Gethra specification, section 6.1) ----------------------------------------

def device_params(tokens: list[str]) -> tuple[list[str], str, dict[str, str]]:
    """An X line of a device: its nets (drain, gate, source, body), model and parameters."""
    plain = [t for t in tokens[1:] if "=" not in t]
    if len(plain) != 5:
        raise BenchError(f"device {tokens[0]}: {len(plain) - 1} nets, the bench reads drain gate source body")
    return plain[:4], plain[4], dict(t.split("=", 1) for t in tokens[1:] if "=" in t)


def number(params: dict[str, str], key: str, what: str) -> float:
    try:
        return float(params[key])
    except (KeyError, ValueError):
        raise BenchError(f"{what}: no readable {key}= ({params.get(key)!r})") from None


def rail_devices(cell: Cell) -> list[int]:
    """Indices in cell.lines of the devices with drain or source on the switched rail."""
    rail = settings()["sweep"]["rail"]
    out = [k for k, l in enumerate(cell.lines[1:-1], 1)
           if l[0] in "xX" and rail in device_params(l.split())[0][0::2]]
    if not out:
        raise BenchError(f"{cell.name}: no device with drain or source on {rail}")
    return out


def rail_width(cell: Cell) -> float:
    """The summed W (um) of the cell's devices with drain or source on the switched rail."""
    return sum(number(device_params(cell.lines[k].split())[2], "w", cell.name) for k in rail_devices(cell))


def remake_switch(cell: Cell, k: float, name: str) -> Cell:
    """The end cell `cell` as subcircuit `name` with its switch devices (drain or source on the rail)
    replaced by max(1, round(k x their count)) fingers of equal W summing to k x their summed W, each
    a copy of the first switch device's line (its nets, model, L) with W, ad, as, pd, ps scaled by
    the ratio of W."""
    sw = rail_devices(cell)
    nets, model, first = device_params(cell.lines[sw[0]].split())
    w0 = number(first, "w", cell.name)
    count = max(1, round(k * len(sw)))
    w = k * rail_width(cell) / count
    least = tech.values()["process"]["min_w_um"].get(model.split("__")[-1])
    if least is None:
        raise BenchError(f"{cell.name}: model {model} has no values.toml [process.min_w_um]")
    if w < least:
        raise BenchError(f"{cell.name} at k = {k:.4g}: a finger of {w:.4g} um, narrower than {least} um")
    scaled = {**first, "w": g(w)}
    scaled.update({p: g(number(first, p, cell.name) * w / w0) for p in ("ad", "as", "pd", "ps")})
    finger = " ".join(nets + [model] + [f"{p}={v}" for p, v in scaled.items()])
    fingers = [f"XSW{j} {finger}" for j in range(count)]
    body = [l for j, l in enumerate(cell.lines[1:-1], 1) if j not in sw]
    return Cell(name, cell.ports, cell.roles, [f".subckt {name} " + " ".join(cell.ports)] + fingers + body + [".ends"])


def liberty_group(text: str, kind: str, name: str, what: str) -> str:
    """The body of the one group `kind (name) { ... }` in text."""
    found = list(re.finditer(rf'\b{kind}\s*\(\s*"?{re.escape(name)}"?\s*\)\s*\{{', text))
    if len(found) != 1:
        raise BenchError(f"{what}: {len(found)} groups {kind} ({name}), the bench reads one")
    depth, k = 1, found[0].end()
    while depth:
        if k >= len(text):
            raise BenchError(f"{what}: group {kind} ({name}) is not closed")
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        k += 1
    return text[found[0].end():k - 1]


def input_cap_pf(corner: str) -> float:
    """`capacitance` of the INV's input pin in the corner's Liberty file, in pF."""
    sw = settings()["sweep"]
    path = paths.VIEWS / sw["liberty"].format(corner=corner)
    if not path.is_file():
        raise BenchError(f"no Liberty file {paths.relative(path)}")
    text, what = path.read_text(), paths.relative(path)
    unit = re.findall(r"\bcapacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*(\w+)\s*\)", text)
    scale = {"pf": 1.0, "ff": 1e-3}
    if len(unit) != 1 or unit[0][1].lower() not in scale:
        raise BenchError(f"{what}: capacitive_load_unit {unit}, the bench reads one in pf or ff")
    pin = liberty_group(liberty_group(text, "cell", settings()["cells"]["inv"], what), "pin", sw["input_pin"], what)
    cap = re.findall(r"\bcapacitance\s*:\s*([^;]+);", pin)
    try:
        value = float(cap[0]) if len(cap) == 1 else None
    except ValueError:
        value = None
    if value is None or not value > 0:
        raise BenchError(f"{what}: pin {sw['input_pin']} has capacitance {cap}, the bench reads one above 0")
    return value * float(unit[0][0]) * scale[unit[0][1].lower()]


def sweep_rows(deck: Deck, points) -> list[dict]:
    """WL, CO and, per point, the re-made end cells (added to the deck) and CV."""
    cells, n = settings()["cells"], sum(row_groups("groups"))
    wl = n * rail_width(deck.cells[cells["inv"]])
    co = n * (deck.load + input_cap_pf(deck.corner))
    ends = (deck.cells[cells["header_left"]], deck.cells[cells["header_right"]])
    have = sum(rail_width(c) for c in ends)
    rows = []
    for p, (wh_wl, cv_co) in enumerate(points):
        if not (wh_wl > 0 and cv_co >= 0):
            raise BenchError(f"sweep point {p}: WH/WL {wh_wl} must be above 0 and CV/CO {cv_co} not below")
        made = [remake_switch(c, wh_wl * wl / have, f"{c.name}__p{p}") for c in ends]
        for c in made:
            deck.add_cell(c)
        wh = sum(rail_width(c) for c in made)
        if abs(wh - wh_wl * wl) > 1e-9 * wh_wl * wl:
            raise BenchError(f"sweep point {p}: the re-made switches hold {wh} um, not {wh_wl * wl} um")
        rows.append({"row": f"w{p}", "ends": tuple(c.name for c in made), "wh_over_wl": wh_wl,
                     "cv_over_co": cv_co, "wh_um": wh, "cv_pf": cv_co * co, "wl_um": wl, "co_pf": co,
                     "fingers": [len(rail_devices(c)) for c in made]})
    return rows


def build_sweep(deck: Deck, points) -> list[dict]:
    """The unswitched together row (wu) and one switched together row per point, all driven by vin."""
    deck.source("fast", "drv", "drv", deck.vdd)
    drv = deck.true_rail("drv")
    deck.lines.append("vvin vin 0 PWL(0 0 1 0)")
    rows = sweep_rows(deck, points)
    together_row(deck, "wu", False, drv)
    for r in rows:
        nets = together_row(deck, r["row"], True, drv, r["ends"])
        if r["cv_pf"] > 0:
            deck.lines.append(f"c{r['row']}_cv {nets['VDDV']} {nets['GNDV']} {g(r['cv_pf'])}p")
    return rows


def row_vectors(r: str, switched: bool) -> list[str]:
    n = sum(row_groups("groups"))
    out = [f"v({r}_a{k})" for k in range(1, n + 1)] + [f"v({r}_y{k})" for k in range(1, n + 1)]
    return out + ([f"v({r}_vddv)"] if switched else [])


def sweep_control(deck: Deck, rows: list[dict]) -> list[str]:
    lines = [".control", "set wr_singlescale", "set wr_vecnames", vin_edges(deck), fast_tran(deck),
             "wrdata sweep_wu.txt " + " ".join(row_vectors("wu", False))]
    lines += [f"wrdata sweep_{r['row']}.txt " + " ".join(row_vectors(r["row"], True)) for r in rows]
    return lines + [".endc", ".end", ""]


def sweep(corner: str, run_dir: Path, points=None) -> list[dict]:
    """Delay and Veff of the together row at each (WH/WL, CV/CO) point (default pg_bench.toml [sweep]
    points) against the unswitched row, from one ngspice process (one transient) in run_dir."""
    points = settings()["sweep"]["points"] if points is None else points
    deck = Deck(corner)
    rows = build_sweep(deck, points)
    files = ("sweep_wu.txt",) + tuple(f"sweep_{r['row']}.txt" for r in rows)
    run_ngspice("\n".join(deck.lines + sweep_control(deck, rows)), Path(run_dir), files)
    un = row_figures(load(Path(run_dir) / files[0]), deck, "wu", None, "sweep unswitched")["delay_s"]
    out = []
    for r, name in zip(rows, files[1:]):
        f = row_figures(load(Path(run_dir) / name), deck, r["row"], f"v({r['row']}_vddv)",
                        f"sweep WH/WL {r['wh_over_wl']} CV/CO {r['cv_over_co']}")
        edge = max(EDGES, key=lambda e: f["delay_s"][e])
        veff = min(f["veff_V"].values())
        point = {k: v for k, v in r.items() if k not in ("row", "ends")}
        out.append({**point, "edge": edge, "delay_s": f["delay_s"][edge], "unswitched_delay_s": un[edge],
                    "degradation": f["delay_s"][edge] / un[edge] - 1, "veff_V": veff,
                    "veff_drop": 1 - veff / deck.vdd, "delay_by_edge_s": f["delay_s"], "veff_by_edge_V": f["veff_V"],
                    "unswitched_delay_by_edge_s": un})
    return out


def main(argv: list[str]) -> int:
    do_sweep = "--sweep" in argv
    corners = [a for a in argv if a != "--sweep"] or ["tt", "ss"]
    out = {}
    for corner in corners:
        start = time.monotonic()
        if do_sweep:
            out[corner] = {"points": sweep(corner, paths.build("bench", f"sweep_{corner}")),
                           "run": run_info(f"python3 tests/bench/pg_bench.py --sweep {corner}")}
        else:
            out[corner] = measure(corner, paths.build("bench", f"pg_{corner}"))
        out[corner]["run"]["total_s"] = round(time.monotonic() - start, 1)
    print(json.dumps(out, indent=1))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
