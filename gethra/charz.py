"""Characterisation of Gethra's cells in ngspice, one session per corner (Gethra specification, 6.6).

`characterise(cell, corner, netlist)` runs the whole 7x7 grid of values.toml in one ngspice process:
per table point one transient in which the input rises and, one window later, falls. It measures
cell_rise/cell_fall (50 % to 50 %), rise/fall_transition (20-80 % of values.toml), the internal energy
of each output edge, the charge drawn through the input source (pin capacitance), then the leakage
of each input state (DC operating points at the gmin of values.toml).

Internal energy of an edge = energy drawn from every supply over its window (sum of V * I) minus
1/2 * C_load * V^2. An STA tool adds 1/2 * C * V^2 per output transition as switching energy, so
rise_power + fall_power is the short-circuit and internal-node energy of a full cycle; a falling
output's entry is negative at large loads (the kit's Liberty shows the same sign).

Command: `python3 -m gethra.charz lib` writes views/lib/gethra_mt__<corner>.lib for every corner
of values.toml that runs in CI (tt, ss); see `--help` for the options.
"""
import argparse
import json
import time
import tomllib
from functools import cache
from pathlib import Path

from gethra import LIBRARY, ngspice, paths, tech

HERE = Path(__file__).resolve().parent
# Where the netlist under test comes from: "pex", the Magic extraction with parasitic capacitance
# at the corner's style, build/pex/<corner>/<cell>.spice (Gethra specification, section 7.3), or
# "schematic", the hand-written schematic.
DEFAULT_SOURCE = "pex"


@cache
def data() -> dict:
    with open(HERE / "charz.toml", "rb") as f:
        return tomllib.load(f)


def netlist_for(cell: str, corner: str, source: str = DEFAULT_SOURCE) -> Path:
    if source == "schematic":
        return paths.SCHEMATICS / f"{cell}.spice"
    if source == "pex":
        netlist = paths.BUILD / "pex" / corner / f"{cell}.spice"
        layout = paths.BUILD / "mag" / f"{cell}.mag"
        if not netlist.exists() or (layout.exists() and layout.stat().st_mtime > netlist.stat().st_mtime):
            from gethra.signoff import pex
            pex.extract_corner(cell, corner)
        return netlist
    raise ValueError(f"unknown netlist source {source!r} (schematic or pex)")


def settings() -> dict:
    return tech.values()["characterisation"]


def ramp_ns(slew_ns: float) -> float:
    """0-100 % time of the linear input ramp whose lower-upper threshold time is slew_ns."""
    s = settings()
    return slew_ns / (s["slew_upper_threshold"] - s["slew_lower_threshold"])


def window_ns(slew_ns: float, load_pf: float) -> float:
    b = data()["bench"]
    return ramp_ns(slew_ns) + b["settle_ns"] + b["settle_ns_per_pf"] * load_pf


def step_ns(slew_ns: float, load_pf: float) -> float:
    b = data()["bench"]
    step = b["step_fraction"] * min(ramp_ns(slew_ns), window_ns(slew_ns, load_pf))
    return min(max(step, b["step_min_ns"]), b["step_max_ns"])


def g(x: float) -> str:
    """A number for the deck, to 9 significant digits."""
    return f"{x:.9g}"


def port_volts(role: str, vdd: float) -> float:
    return {"vdd": vdd, "0": 0.0}[role]


def supplies(ports: list[str]) -> list[str]:
    """The ports driven by a DC source, in netlist order."""
    roles = data()["ports"]
    return [p for p in ports if roles[p] in ("vdd", "0")]


def circuit(cell: str, netlist: Path, vdd: float) -> tuple[list[str], list[str]]:
    """Deck lines of the cell under test with its sources and load; and its port names."""
    ports = ngspice.subckt_ports(netlist, cell)
    roles = data()["ports"]
    unknown = [p for p in ports if p not in roles]
    if unknown:
        raise ngspice.SpiceError(f"{netlist}: ports without a bench role: {unknown}")
    c = data()["cells"][cell]
    lines = [ngspice.netlist_body(netlist), ""]
    lines.append("x_dut " + " ".join(f"n_{p.lower()}" for p in ports) + f" {cell}")
    for p in supplies(ports):
        lines.append(f"v_{p.lower()} n_{p.lower()} 0 {port_volts(roles[p], vdd)}")
    lines.append(f"v_{c['input'].lower()} n_{c['input'].lower()} 0 PULSE(0 0 0 1n 1n 1n 10n)")
    lines.append(f"c_load n_{c['output'].lower()} 0 1f")
    return lines, ports


def point_control(cell: str, i: int, j: int, vdd: float, ports: list[str]) -> tuple[list[str], list[str]]:
    """Control lines and result names of table point (slew i, load j)."""
    s, c = settings(), data()["cells"][cell]
    slew, load = s["slew_index_ns"][i], s["load_index_pf_drive1"][j]
    ramp, win, b = ramp_ns(slew), window_ns(slew, load), data()["bench"]
    t0 = b["t_start_ns"]
    a, y = f"v(n_{c['input'].lower()})", f"v(n_{c['output'].lower()})"
    vin = f"v_{c['input'].lower()}"
    mid, lo, hi = (vdd * s[k] for k in ("delay_threshold", "slew_lower_threshold", "slew_upper_threshold"))
    k = f"{i}_{j}"
    w1, w2 = f"from={g(t0)}n to={g(t0 + win)}n", f"from={g(t0 + win)}n to={g(t0 + 2 * win)}n"
    lines = [
        f"alter c_load = {load}p",
        f"alter @{vin}[pulse] = [ 0 {vdd} {g(t0)}n {g(ramp)}n {g(ramp)}n {g(win - ramp)}n {g(4 * win + 10)}n ]",
        f"tran {g(step_ns(slew, load))}n {g(2 * t0 + 2 * win)}n",
        f"meas tran cf_{k} trig {a} val={mid} rise=1 targ {y} val={mid} fall=1",
        f"meas tran ft_{k} trig {y} val={hi} fall=1 targ {y} val={lo} fall=1",
        f"meas tran cr_{k} trig {a} val={mid} fall=1 targ {y} val={mid} rise=1",
        f"meas tran rt_{k} trig {y} val={lo} rise=1 targ {y} val={hi} rise=1",
        f"meas tran y1_{k} find {y} at={g(t0 + win)}n",
        f"meas tran y2_{k} find {y} at={g(t0 + 2 * win)}n",
        f"meas tran q1_{k} integ i({vin}) {w1}",
        f"meas tran q2_{k} integ i({vin}) {w2}",
    ]
    names = [f"{m}_{k}" for m in ("cf", "ft", "cr", "rt", "y1", "y2", "q1", "q2")]
    for p in supplies(ports):
        for w, span in (("e1", w1), ("e2", w2)):
            lines.append(f"meas tran {w}_{p.lower()}_{k} integ i(v_{p.lower()}) {span}")
            names.append(f"{w}_{p.lower()}_{k}")
    lines += ["print " + " ".join(names), "destroy all"]
    return lines, names


def leakage_control(cell: str, vdd: float, ports: list[str]) -> tuple[list[str], list[str]]:
    c = data()["cells"][cell]
    vin = f"v_{c['input'].lower()}"
    lines = [f"option gmin={settings()['gmin_leakage']}"]
    names = []
    for state, level in ((0, 0.0), (1, vdd)):
        lines += [f"alter @{vin}[pulse] = [ {level} {level} 0 1n 1n 1n 10n ]", "op"]
        for p in supplies(ports):
            name = f"lk{state}_{p.lower()}"
            lines.append(f"let {name} = i(v_{p.lower()})")
            names.append(name)
        lines += ["print " + " ".join(names[-len(supplies(ports)):]), "destroy all"]
    lines.append(f"option gmin={data()['bench']['gmin_transient']}")
    return lines, names


def characterise(cell: str, corner: str, netlist: Path | None = None, run_dir: Path | None = None) -> dict:
    """Characterise one cell at one corner in one ngspice session; returns the figures (ns, pF, pJ, nW)."""
    netlist = Path(netlist) if netlist else netlist_for(cell, corner)
    run_dir = Path(run_dir) if run_dir else paths.build("charz", corner)
    vdd = ngspice.corner(corner)["vdd"]
    lines, ports = circuit(cell, netlist, vdd)
    control, names = [f"set numdgt=10"], []
    s = settings()
    for i in range(len(s["slew_index_ns"])):
        for j in range(len(s["load_index_pf_drive1"])):
            more, got = point_control(cell, i, j, vdd, ports)
            control += more
            names += got
    more, got = leakage_control(cell, vdd, ports)
    control += more
    names += got
    text = ngspice.deck(f"{cell} characterisation at {corner} (gethra.charz)", corner, lines, control)
    start = time.monotonic()
    raw = ngspice.run(text, run_dir, names)
    result = figures(cell, corner, raw, ports, vdd)
    result.update(netlist=str(netlist), seconds=round(time.monotonic() - start, 1))
    (run_dir / f"{cell}.json").write_text(json.dumps(result, indent=1))
    return result


def figures(cell: str, corner: str, raw: dict, ports: list[str], vdd: float) -> dict:
    """Liberty figures from the raw ngspice results (seconds, coulombs, amperes)."""
    s, b, roles = settings(), data()["bench"], data()["ports"]
    slews, loads = s["slew_index_ns"], s["load_index_pf_drive1"]
    volts = {p: port_volts(roles[p], vdd) for p in supplies(ports)}
    out = {"cell": cell, "corner": corner, "vdd": vdd, "slews": slews, "loads": loads}
    tables = {k: [[0.0] * len(loads) for _ in slews] for k in
              ("cell_fall", "fall_transition", "cell_rise", "rise_transition", "fall_power", "rise_power",
               "rise_capacitance", "fall_capacitance")}
    for i in range(len(slews)):
        for j, load in enumerate(loads):
            k = f"{i}_{j}"
            settled(raw[f"y1_{k}"], 0.0, vdd, b["settle_tolerance"], f"{corner} point {k} output fall")
            settled(raw[f"y2_{k}"], vdd, vdd, b["settle_tolerance"], f"{corner} point {k} output rise")
            for name, key in (("cell_fall", "cf"), ("fall_transition", "ft"), ("cell_rise", "cr"),
                              ("rise_transition", "rt")):
                tables[name][i][j] = raw[f"{key}_{k}"] * 1e9
            half_cv2 = 0.5 * load * 1e-12 * vdd ** 2
            for name, w in (("fall_power", "e1"), ("rise_power", "e2")):
                drawn = sum(-v * raw[f"{w}_{p.lower()}_{k}"] for p, v in volts.items())
                tables[name][i][j] = (drawn - half_cv2) * 1e12
            tables["rise_capacitance"][i][j] = -raw[f"q1_{k}"] / vdd * 1e12
            tables["fall_capacitance"][i][j] = raw[f"q2_{k}"] / vdd * 1e12
    out.update(tables)
    out["leakage_nW"] = {}
    out["leakage_currents_A"] = {}
    c = data()["cells"][cell]
    for state, when in ((0, f"!{c['input']}"), (1, c["input"])):
        currents = {p: raw[f"lk{state}_{p.lower()}"] for p in volts}
        out["leakage_currents_A"][when] = currents
        out["leakage_nW"][when] = sum(-volts[p] * i for p, i in currents.items()) * 1e9
    out["cell_leakage_power"] = sum(out["leakage_nW"].values()) / len(out["leakage_nW"])
    ic, jc = compare_point()
    out["compare_point"] = [ic, jc]
    out["rise_capacitance_pf"] = tables["rise_capacitance"][ic][jc]
    out["fall_capacitance_pf"] = tables["fall_capacitance"][ic][jc]
    out["capacitance_pf"] = (out["rise_capacitance_pf"] + out["fall_capacitance_pf"]) / 2
    return out


def settled(value: float, rail: float, vdd: float, tol: float, what: str) -> None:
    if abs(value - rail) > tol * vdd:
        raise ngspice.SpiceError(f"{what}: output at {value:.4g} V at the window end, not settled "
                                 f"within {tol:.1%} of vdd of {rail} V (widen [bench] settle in charz.toml)")


def compare_point() -> tuple[int, int]:
    """Table indices of values.toml's compare point (a point of both indices)."""
    s = settings()
    return (index_of(s["slew_index_ns"], s["compare_slew_ns"], "compare_slew_ns"),
            index_of(s["load_index_pf_drive1"], s["compare_load_pf"], "compare_load_pf"))


def index_of(index: list[float], value: float, what: str) -> int:
    for k, x in enumerate(index):
        if abs(x - value) <= 1e-9 * max(1.0, abs(value)):
            return k
    raise ValueError(f"{what} = {value} is not a point of the index {index}")


def corners_in_ci() -> list[str]:
    return [n for n, c in tech.values()["corners"].items() if c["in_ci"]]


def lib_path(corner: str, out_dir: Path | None = None) -> Path:
    return Path(out_dir or paths.VIEWS / "lib") / f"{LIBRARY}__{corner}.lib"


def make_lib(corner: str, out_dir: Path | None = None, source: str = DEFAULT_SOURCE,
             run_dir: Path | None = None) -> Path:
    """Characterise every cell marked `characterise` at one corner and write its Liberty file."""
    from gethra import liberty
    results = {}
    for cell, c in data()["cells"].items():
        if c.get("characterise"):
            results[cell] = characterise(cell, corner, netlist_for(cell, corner, source), run_dir)
    path = lib_path(corner, out_dir)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.library_text(corner, results))
    return path


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m gethra.charz", description=__doc__.splitlines()[0])
    ap.add_argument("what", choices=["lib"], help="lib: characterise and write the Liberty files")
    ap.add_argument("--corner", action="append", help="corner of values.toml (default: every in_ci corner)")
    ap.add_argument("--source", default=DEFAULT_SOURCE, choices=["schematic", "pex"],
                    help="netlist under test: hand-written schematic or build/pex/<corner>/<cell>.spice")
    ap.add_argument("--out", type=Path, help="folder of the .lib files (default views/lib)")
    args = ap.parse_args(argv)
    for corner in args.corner or corners_in_ci():
        start = time.monotonic()
        path = make_lib(corner, args.out, args.source)
        print(f"{path}: {corner} characterised in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
