"""The switched-row benches (Gethra specification, section 6.3.1; numbers in values.toml [switch],
bench data in gethra/rowbench.toml).

Every row is built in the deck from the Magic extractions with parasitic capacitance at the corner's
style of the INV slice, the tap slice and the row-end cells (switch cells or rail ties), joined by
port name as abutment joins them. Each configuration of rowbench.toml [configs] (a header row, a
footer row, one per switch size, and the unswitched row between rail ties) gets one row per bench:

- chain: row_slices INV slices in series, the first driven by an INV on the true rails from a
  linear ramp of values.toml compare_slew_ns, each output carrying compare_load_pf and the next
  stage (the last one an INV on the true rails); delay from the first input to the last output at
  values.toml delay_threshold, for each input edge;
- ring: a ring of ring_stages INV slices, each output with compare_load_pf, its loop closed by a
  switch for a stated time; its period;
- together: row_slices INV slices whose inputs switch at once, each driven by its own INV on the
  true rails from one ramp and loaded as in the chain; the latest output's delay for each input
  edge, and Veff, the least VDDV - GNDV while they switch;
- sleep and wake: row_slices INV slices, half of the inputs at 0 and half at VDD, SL rising, a sleep
  of rowbench.toml [sleep] sleep_s: the current drawn from VDD at the end of the sleep and the
  virtual rails along it (read only once they have settled); then, from the sleep state, SL falling:
  the wake-up time from SL's fall (at delay_threshold) until VDDV - GNDV reaches values.toml
  wake_fraction of VDD, and the peak current from VDD after it.

One ngspice session per corner loads the models once and runs one DC operating point (the leakage of
every sleep row awake at values.toml gmin_leakage, and the on-current of each device type) and three
transients (see "the benches" below): the short benches at a bounded step, the sleep, the wake.
"""
import re
import sys
import tomllib
from dataclasses import dataclass, field
from functools import cache
from pathlib import Path

from gethra import ngspice, tech

HERE = Path(__file__).resolve().parent


class BenchError(RuntimeError):
    """A bench cannot be built, or its run cannot be read: never a pass."""


@cache
def data() -> dict:
    with open(HERE / "rowbench.toml", "rb") as f:
        return tomllib.load(f)


def switch() -> dict:
    return tech.values()["switch"]


def g(x: float) -> str:
    return f"{x:.12g}"


# ---------------------------------------------------------------- configurations

@dataclass(frozen=True)
class Config:
    name: str
    left: str
    right: str
    switched: str      # "VDDV", "GNDV" or "" (the unswitched row)
    ties: dict         # row pin -> true rail it is tied to by the row-end cells

    @property
    def ends(self) -> list[str]:
        return [self.left, self.right]


def configs() -> dict[str, Config]:
    """Every configuration of rowbench.toml [configs], with the rails and ties of its block."""
    from gethra import pnr
    blocks, out = pnr.blocks(), {}
    for name, c in data()["configs"].items():
        top = c.get("block") or c.get("like")
        if top not in blocks:
            raise BenchError(f"rowbench.toml [configs.{name}]: no block {top!r} in gethra/pnr/block.toml")
        b = blocks[top]
        left, right = c["ends"] if "like" in c else (b.left_end, b.right_end)
        out[name] = Config(name, left, right, b.switched, dict(b.ties))
    for role in ("gated", "unswitched"):
        if data()["roles"][role] not in out:
            raise BenchError(f"rowbench.toml [roles] {role} names no configuration")
    return out


def switched_configs() -> list[str]:
    return [n for n, c in configs().items() if c.switched]


def cells() -> list[str]:
    """Every slice whose extraction the benches read."""
    row = data()["row"]
    return list(dict.fromkeys([row["inv"], row["tap"]] + [e for c in configs().values() for e in c.ends]))


# ---------------------------------------------------------------- netlists

@dataclass(frozen=True)
class Slice:
    cell: str
    ports: list        # the .subckt ports, then the inner nets that the row joins
    joins: dict        # inner net -> row pin (GND or VDD)
    text: str          # the subcircuit as the deck holds it


def slice_netlist(cell: str, netlist: Path) -> Slice:
    """The extracted subcircuit with the inner nets that abutment joins (rowbench.toml [row] inner,
    inner_well_prefix) added to its ports."""
    row = data()["row"]
    text = re.sub(r"\n\+", " ", ngspice.netlist_body(netlist))
    head = re.search(rf"^\.subckt\s+{re.escape(cell)}(\s[^\n]*)?$", text, re.M | re.I)
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not head or not body:
        raise BenchError(f"{netlist}: no .subckt {cell} ... .ends")
    ports = [w for w in (head.group(1) or "").split() if "=" not in w]
    nets = set()
    for line in body.group(0).splitlines()[1:]:
        words = line.split()
        if words and words[0][:1] in "XxCcRr":
            nets.update(w for w in words[1:] if "=" not in w)
    joins = {}
    for net in sorted(nets - set(ports)):
        if net in row["inner"]:
            joins[net] = row["inner"][net]
        elif net.startswith(row["inner_well_prefix"]):
            joins[net] = "VDD"
    new_head = f".subckt {cell} {' '.join(ports + list(joins))}"
    return Slice(cell, ports + list(joins), joins, text.replace(head.group(0), new_head, 1))


def netlists(corner: str, source=None) -> dict[str, Slice]:
    """The extracted subcircuit of every slice at a corner (extracting it where it is missing or
    older than its layout); `source(cell, corner)` may give another netlist path."""
    from gethra import charz
    source = source or charz.netlist_for
    return {c: slice_netlist(c, Path(source(c, corner))) for c in cells()}


# ---------------------------------------------------------------- rows

def row_nets(cfg: Config, tag: str) -> dict[str, str]:
    """The deck node of each row pin: the row's own VDD, GND (0), SL, VDDV and GNDV, with the ties of
    its row-end cells; the wells are tied by the tap slices (VPB to VDD, VNB to GND)."""
    nets = {"VDD": f"{tag}_vdd", "GND": "0", "SL": f"{tag}_sl", "VDDV": f"{tag}_vddv", "GNDV": f"{tag}_gndv"}
    for pin, rail in cfg.ties.items():
        nets[pin] = nets[rail]
    nets["VPB"], nets["VNB"] = nets["VDD"], "0"
    return nets


def instance(name: str, sl: Slice, nets: dict[str, str], extra: dict[str, str] | None = None) -> str:
    """An X line of a slice: each port on the node of its row pin (or of `extra`, by port name)."""
    extra = extra or {}
    pins = []
    for p in sl.ports:
        pin = sl.joins.get(p, p)
        if p in extra:
            pins.append(extra[p])
        elif pin in nets:
            pins.append(nets[pin])
        else:
            raise BenchError(f"{sl.cell}: port {p} is no row pin and the bench does not drive it")
    return f"{name} {' '.join(pins)} {sl.cell}"


def row_order(cfg: Config, n: int) -> list[str]:
    """The slices of a row, left to right: end, tap, INVs with a tap after every tap_every, end."""
    row = data()["row"]
    out = [cfg.left, row["tap"]]
    for k in range(1, n + 1):
        out.append(row["inv"])
        if k % row["tap_every"] == 0 or k == n:
            out.append(row["tap"])
    return out + [cfg.right]


def row_lines(cfg: Config, tag: str, n: int, pins: list[tuple[str, str]], lib: dict[str, Slice]) -> list[str]:
    """The row's slices; the k-th INV's A and Y on pins[k-1]."""
    nets, inv, lines, k = row_nets(cfg, tag), data()["row"]["inv"], [], 0
    for i, cell in enumerate(row_order(cfg, n)):
        if cell == inv:
            a, y = pins[k]
            k += 1
            lines.append(instance(f"x_{tag}_{i}", lib[cell], nets, {"A": a, "Y": y}))
        else:
            lines.append(instance(f"x_{tag}_{i}", lib[cell], nets))
    return lines


def true_inv(name: str, a: str, y: str, lib: dict[str, Slice]) -> str:
    """An INV slice on the true rails of the bench's drivers and loads (node drv)."""
    nets = {"VDD": "drv", "GND": "0", "SL": "0", "VDDV": "drv", "GNDV": "0", "VPB": "drv", "VNB": "0"}
    return instance(name, lib[data()["row"]["inv"]], nets, {"A": a, "Y": y})


# ---------------------------------------------------------------- the benches
#
# The session runs, after the operating point, three transients (rowbench.toml [timeline]):
#   short  the chain, ring and together benches (and the sweep), at a bounded time step;
#   sleep  every sleep row from SL's rise to the read, the other benches' sources held still;
#   wake   from the sleep state (the transient's own operating point with SL high), SL falling.
# A bench is a Piece: its circuit, and per phase its measurements, result names and the alter
# lines that set its sources before that phase.

PHASES = ("short", "sleep", "wake")


@dataclass
class Piece:
    circuit: list
    meas: dict = field(default_factory=lambda: {p: [] for p in PHASES})
    names: dict = field(default_factory=lambda: {p: [] for p in PHASES})
    alters: dict = field(default_factory=lambda: {p: [] for p in PHASES})


def ramp_ns() -> float:
    c = tech.values()["characterisation"]
    return c["compare_slew_ns"] / (c["slew_upper_threshold"] - c["slew_lower_threshold"])


def load_pf() -> float:
    return tech.values()["characterisation"]["compare_load_pf"]


def pulse(v1: float, v2: float, at: float, width: float) -> str:
    """PULSE from v1 to v2 at `at` (ns, a ramp of ramp_ns) and back after `width`, once."""
    r = ramp_ns()
    return f"PULSE({g(v1)} {g(v2)} {g(at)}n {g(r)}n {g(r)}n {g(width)}n 1e3)"


def held(src: str, v: float) -> str:
    """An alter line that holds a PULSE source at v."""
    return f"alter @{src}[pulse] = [ {g(v)} {g(v)} 0 1n 1n 1n 1e3 ]"


def off(tag: str, src: str | None = None) -> list[str]:
    """The alter lines that switch a short bench off for the sleep and wake transients: its row's
    supply and its input source at 0 V. (With them on, the sleep transient at its abstol did not
    start: ngspice found its time step too small at a sweep row's source.)"""
    return [f"alter v_{tag}_vdd dc=0"] + ([held(src, 0.0)] if src else [])


def inputs(tag: str, vdd: float) -> tuple[str, list[str]]:
    """The input source of a short bench: high, falling at first_edge and rising again at
    second_edge (so that the row inputs, behind a driver INV, rise first); switched off after."""
    t = data()["timeline"]
    src = f"v_{tag}_in"
    line = f"{src} {tag}_in 0 {pulse(vdd, 0.0, t['first_edge'], t['second_edge'] - t['first_edge'] - ramp_ns())}"
    return line, off(tag, src)


def supply(tag: str, nets: dict, vdd: float, sl: str | None = None) -> list[str]:
    lines = [f"v_{tag}_vdd {nets['VDD']} 0 DC {g(vdd)}"]
    if nets["SL"] != "0":
        lines.append(f"v_{tag}_sl {nets['SL']} 0 {sl or 'DC 0'}")
    return lines


def mid(vdd: float) -> float:
    return tech.values()["characterisation"]["delay_threshold"] * vdd


def chain(cfg: Config, lib: dict, vdd: float) -> Piece:
    """Delay from the first input to the last output for each input edge."""
    tag, n = f"{cfg.name}_chain", switch()["row_slices"]
    node = [f"{tag}_n{k}" for k in range(n + 1)]
    src, quiet = inputs(tag, vdd)
    lines = [src, true_inv(f"x_{tag}_drv", f"{tag}_in", node[0], lib)]
    lines += supply(tag, row_nets(cfg, tag), vdd)
    lines += row_lines(cfg, tag, n, [(node[k], node[k + 1]) for k in range(n)], lib)
    lines += [f"c_{tag}_{k} {node[k]} 0 {g(load_pf())}p" for k in range(1, n + 1)]
    lines += [true_inv(f"x_{tag}_load", node[n], f"{tag}_ld", lib), f"c_{tag}_ld {tag}_ld 0 {g(load_pf())}p"]
    out = Piece(lines)
    out.alters["sleep"] = quiet
    for edge in ("rise", "fall"):
        sense = edge if n % 2 == 0 else ("fall" if edge == "rise" else "rise")
        name = f"{tag}_{edge}"
        out.meas["short"].append(f"meas tran {name} trig v({node[0]}) val={g(mid(vdd))} {edge}=1 "
                                 f"targ v({node[n]}) val={g(mid(vdd))} {sense}=1")
        out.names["short"].append(name)
    return out


def ring(cfg: Config, lib: dict, vdd: float) -> Piece:
    """The ring's period from its ring_from-th to ring_to-th rising edge after its loop closes."""
    t = data()["timeline"]
    tag, n = f"{cfg.name}_ring", switch()["ring_stages"]
    node = [f"{tag}_n{k}" for k in range(n + 1)]
    lines = supply(tag, row_nets(cfg, tag), vdd)
    lines += row_lines(cfg, tag, n, [(node[k], node[k + 1]) for k in range(n)], lib)
    lines += [f"c_{tag}_{k} {node[k]} 0 {g(load_pf())}p" for k in range(1, n + 1)]
    lines += [f"s_{tag}_loop {node[n]} {node[0]} ring_ctl 0 sw_close",
              f"s_{tag}_hold {node[0]} 0 0 ring_ctl sw_open"]
    out = Piece(lines)
    out.alters["sleep"] = off(tag)
    for k in (t["ring_from"], t["ring_to"]):
        name = f"{tag}_t{k}"
        out.meas["short"].append(f"meas tran {name} when v({node[n]})={g(mid(vdd))} rise={k} td={g(t['ring_on'])}n")
        out.names["short"].append(name)
    return out


def common(vdd: float) -> Piece:
    """What the benches share: the supply of the drivers and loads on the true rails (node drv), and
    the control of every ring's loop, closed from ring_on to ring_off with the hold open meanwhile;
    both off in the sleep and wake phases."""
    t = data()["timeline"]
    lines = [f"v_drv drv 0 DC {g(vdd)}",
             f"v_ring_ctl ring_ctl 0 PULSE(0 1 {g(t['ring_on'])}n 10p 10p {g(t['ring_off'] - t['ring_on'])}n 1e3)",
             ".model sw_close sw vt=0.5 vh=0 ron=1 roff=1e12",
             ".model sw_open sw vt=-0.5 vh=0 ron=1 roff=1e12"]
    out = Piece(lines)
    out.alters["sleep"] = ["alter v_drv dc=0", held("v_ring_ctl", 0.0)]
    return out


def rails_expr(nets: dict) -> str:
    """VDDV - GNDV of a row, as an ngspice expression."""
    v = lambda node: "0" if node == "0" else f"v({node})"
    return f"{v(nets['VDDV'])}-{v(nets['GNDV'])}"


def together(cfg: Config, lib: dict, vdd: float, extra: list[str] | None = None, tag: str | None = None) -> Piece:
    """Each output's delay per input edge, and the least VDDV - GNDV after each edge. `extra` lines
    go into the circuit (the sweep's added capacitance)."""
    t = data()["timeline"]
    tag, n = tag or f"{cfg.name}_together", switch()["row_slices"]
    nets = row_nets(cfg, tag)
    a = [f"{tag}_a{k}" for k in range(1, n + 1)]
    y = [f"{tag}_y{k}" for k in range(1, n + 1)]
    src, quiet = inputs(tag, vdd)
    lines = [src] + supply(tag, nets, vdd)
    lines += [true_inv(f"x_{tag}_drv{k}", f"{tag}_in", a[k], lib) for k in range(n)]
    lines += row_lines(cfg, tag, n, list(zip(a, y)), lib)
    for k in range(n):
        lines += [f"c_{tag}_y{k} {y[k]} 0 {g(load_pf())}p", true_inv(f"x_{tag}_ld{k}", y[k], f"{tag}_l{k}", lib),
                  f"c_{tag}_l{k} {tag}_l{k} 0 {g(load_pf())}p"]
    out = Piece(lines + (extra or []))
    out.alters["sleep"] = quiet
    meas, names = out.meas["short"], out.names["short"]
    meas.append(f"let {tag}_veff = {rails_expr(nets)}")
    for edge, sense in (("rise", "fall"), ("fall", "rise")):
        for k in range(n):
            name = f"{tag}_{edge}{k + 1}"
            meas.append(f"meas tran {name} trig v({a[k]}) val={g(mid(vdd))} {edge}=1 "
                        f"targ v({y[k]}) val={g(mid(vdd))} {sense}=1")
            names.append(name)
    for i, start in enumerate((t["first_edge"], t["second_edge"])):
        name = f"{tag}_veff{i + 1}"
        meas.append(f"meas tran {name} min {tag}_veff from={g(start)}n to={g(start + t['second_edge'] - t['first_edge'])}n")
        names.append(name)
    return out


def sleep_times(corner: str) -> dict[str, float]:
    """(ns) SL's rise and the read at the end of the sleep transient; SL's fall and the end of the
    wake transient."""
    t = data()["timeline"]
    sleep_ns = data()["sleep"]["sleep_s"][corner] * 1e9
    settle = switch()["sleep_settle_s"].get(corner)
    if settle is not None and sleep_ns < settle * 1e9:
        raise BenchError(f"rowbench.toml [sleep] sleep_s at {corner} is shorter than values.toml sleep_settle_s")
    read = t["sleep_at"] + ramp_ns() + sleep_ns
    return {"sl_rise": t["sleep_at"], "read": read, "sleep": sleep_ns,
            "sl_fall": t["wake_at"], "end": t["wake_at"] + ramp_ns() + t["wake_window"]}


def sleep_level(k: int, vdd: float) -> float:
    """The held input of the k-th INV (from 1): half of the inputs at 0, half at VDD."""
    return vdd * (k % 2 == 0)


def sleep_row(cfg: Config, lib: dict, vdd: float, sl: str) -> list[str]:
    """The sleep bench's row (tag <config>_sleep): its supply, SL driven by the source `sl`, the
    inputs held at sleep_level, the outputs unloaded (gethra.mismatch builds the same row)."""
    tag, n = f"{cfg.name}_sleep", switch()["row_slices"]
    a = [f"{tag}_a{k}" for k in range(1, n + 1)]
    lines = supply(tag, row_nets(cfg, tag), vdd, sl)
    lines += [f"v_{tag}_a{k} {a[k - 1]} 0 DC {g(sleep_level(k, vdd))}" for k in range(1, n + 1)]
    return lines + row_lines(cfg, tag, n, [(a[k], f"{tag}_y{k + 1}") for k in range(n)], lib)


def sleep(cfg: Config, lib: dict, vdd: float, corner: str) -> Piece:
    """The sleep bench and, for a switched row, the wake bench."""
    tag, r = f"{cfg.name}_sleep", ramp_ns()
    tm, sl = sleep_times(corner), data()["sleep"]
    nets = row_nets(cfg, tag)
    out = Piece(sleep_row(cfg, lib, vdd, "PULSE(0 0 0 1n 1n 1n 1e3)"))
    idd = [f"let {tag}_idd = -i(v_{tag}_vdd)"]
    out.meas["sleep"] = idd + [f"meas tran {tag}_i find {tag}_idd at={g(tm['read'])}n"]
    out.names["sleep"] = [f"{tag}_i"]
    if not cfg.switched:
        return out
    sl_src = f"v_{tag}_sl"
    out.alters["sleep"] = [f"alter @{sl_src}[pulse] = [ 0 {g(vdd)} {g(tm['sl_rise'])}n {g(r)}n {g(r)}n 1e3 1e3 ]"]
    out.alters["wake"] = [f"alter @{sl_src}[pulse] = [ {g(vdd)} 0 {g(tm['sl_fall'])}n {g(r)}n {g(r)}n 1e3 1e3 ]"]
    meas, names = out.meas["sleep"], out.names["sleep"]
    meas.append(f"let {tag}_veff = {rails_expr(nets)}")
    for rail in ("VDDV", "GNDV"):
        if nets[rail] in (nets["VDD"], "0"):
            continue
        for j, f in enumerate(sl["samples"]):
            name = f"{tag}_{rail.lower()}_s{j}"
            meas.append(f"meas tran {name} find v({nets[rail]}) at={g(tm['sl_rise'] + r + f * tm['sleep'])}n")
            names.append(name)
        name = f"{tag}_{rail.lower()}_peak"
        op = "max" if rail == "VDDV" else "min"
        meas.append(f"meas tran {name} {op} v({nets[rail]}) from={g(tm['sl_rise'])}n to={g(tm['sl_rise'] + 100)}n")
        names.append(name)
        start = f"{tag}_{rail.lower()}_start"
        out.meas["wake"].append(f"meas tran {start} find v({nets[rail]}) at=0")
        out.names["wake"].append(start)
    wake = switch()["wake_fraction"] * vdd
    meas.append(f"meas tran {tag}_low min {tag}_veff from={g(tm['sl_rise'])}n to={g(tm['read'])}n")
    names.append(f"{tag}_low")
    # A row whose rails never fell below the wake level (a switch that stays on) has no wake-up: its
    # wake stays -1, which gethra.rowbench.figures reads as such, instead of a failed measurement.
    out.meas["wake"] += idd + [
        f"let {tag}_veff = {rails_expr(nets)}",
        f"meas tran {tag}_first find {tag}_veff at=0",
        f"let {tag}_wake = -1",
        f"if {tag}_first < {g(wake)}",
        f"meas tran {tag}_wake trig v({nets['SL']}) val={g(mid(vdd))} fall=1 "
        f"targ {tag}_veff val={g(wake)} rise=1",
        "end",
        f"meas tran {tag}_inrush max {tag}_idd from={g(tm['sl_fall'])}n to={g(tm['end'])}n"]
    out.names["wake"] += [f"{tag}_first", f"{tag}_wake", f"{tag}_inrush"]
    return out


def devices(lib: dict[str, Slice]) -> list[tuple[str, float]]:
    """(model, L in um) of every device type in the slices of the benches."""
    found = set()
    for sl in lib.values():
        for m in re.finditer(r"^X\S*\s+(?:\S+\s+){4}(sky130_fd_pr__\S+)\s.*?\bl=([0-9.]+)", sl.text, re.M):
            found.add((m.group(1), float(m.group(2))))
    return sorted(found)


def device_lines(lib: dict[str, Slice], vdd: float) -> tuple[list[str], list[str], list[str], list[str]]:
    """(circuit, op lines, names, alters): the on-current per um of width of each device type at the
    corner, |Vgs| = |Vds| = VDD (W = 1 um) on a supply of their own (node dev), so that the report
    can say which of nMOS and pMOS a corner slows; then every one of their sources at 0 V for the
    transients (a device carrying its on-current through them kept the sleep transient at its
    abstol from starting)."""
    circuit, lines, names = [f"v_devs dev 0 DC {g(vdd)}"], [], []
    alters = ["alter v_devs dc=0"]
    for i, (model, l_um) in enumerate(devices(lib)):
        p = "pfet" in model
        gate, src, body = ("0", "dev", "dev") if p else ("dev", "0", "0")
        circuit += [f"v_dev{i} dev{i}_d 0 DC {g(0 if p else vdd)}",
                    f"x_dev{i} dev{i}_d {gate} {src} {body} {model} w=1 l={g(l_um)}"]
        names.append(f"dev{i}_ion")
        lines.append(f"let dev{i}_ion = abs(i(v_dev{i}))")
        alters.append(f"alter v_dev{i} dc=0")
    return circuit, lines, names, alters


def pieces(cfg: Config, lib: dict, vdd: float, corner: str) -> list[Piece]:
    """Every bench of one configuration."""
    return [chain(cfg, lib, vdd), ring(cfg, lib, vdd), together(cfg, lib, vdd), sleep(cfg, lib, vdd, corner)]


def deck(corner: str, lib: dict[str, Slice], configs_: list[Config] | None = None,
         extra: list[Piece] = ()) -> tuple[str, list[str]]:
    """The deck of one corner: (text, every result name). `extra` adds benches of other modules (the
    sweep of gethra.gatesweep) to the short transient."""
    vdd = ngspice.corner(corner)["vdd"]
    configs_ = configs_ if configs_ is not None else list(configs().values())
    every = [common(vdd)] + [p for cfg in configs_ for p in pieces(cfg, lib, vdd, corner)] + list(extra)
    dev_circuit, dev_lines, dev_names, dev_alters = device_lines(lib, vdd)
    circuit = list(dict.fromkeys(s.text for s in lib.values())) + dev_circuit
    for p in every:
        circuit += p.circuit
    op_names = [f"{cfg.name}_leak" for cfg in configs_] + dev_names
    op_lines = [f"let {cfg.name}_leak = -i(v_{cfg.name}_sleep_vdd)" for cfg in configs_] + dev_lines
    t, tm = data()["timeline"], sleep_times(corner)
    s = tech.values()["characterisation"]
    step = f"{g(t['step'])}n"
    trans = {"short": [f"tran {step} {g(t['short_end'])}n 0 {step}"],
             "sleep": [f"option abstol={g(data()['sleep']['abstol'])} method={t['method']}",
                       f"tran 0.01n {g(tm['read'])}n 0 {g(t['max_step'])}n"],
             "wake": ["option method=trap", f"tran {step} {g(tm['end'])}n 0 {step}"]}
    control = ["set numdgt=10", f"option gmin={g(s['gmin_leakage'])}", "op", *op_lines,
               "print " + " ".join(op_names), *dev_alters]
    names = list(op_names)
    for phase in PHASES:
        control += [a for p in every for a in p.alters[phase]] + trans[phase]
        control += [m for p in every for m in p.meas[phase]]
        got = [n for p in every for n in p.names[phase]]
        control.append("print " + " ".join(got))
        names += got
    text = ngspice.deck(f"switched-row benches at {corner} (gethra.rowbench)", corner, circuit, control)
    return text, names


# ---------------------------------------------------------------- figures

@dataclass
class Settle:
    final: float | None     # the extrapolated final voltage, V (None: cannot be told)
    ok: bool                # within rail_settle_fraction of it at the read
    settled_at: float | None  # first sample time (s after SL rose) from which every sample is within
    why: str = ""


def settle(times: list[float], volts: list[float]) -> Settle:
    """The final voltage of a sleeping rail and whether it is within values.toml rail_settle_fraction
    of it at the read (the last sample), from samples at `times` (s after SL rose)."""
    sl, frac = data()["sleep"], switch()["rail_settle_fraction"]
    end = times[-1]
    want = [end * (1 - 2 * sl["settle_spacing"]), end * (1 - sl["settle_spacing"]), end]
    idx = [min(range(len(times)), key=lambda i: abs(times[i] - w)) for w in want]
    if any(abs(times[i] - w) > 1e-9 * end for i, w in zip(idx, want)):
        raise BenchError("rowbench.toml [sleep] samples lack the three tail samples of settle_spacing")
    v1, v2, v3 = (volts[i] for i in idx)
    d1, d2 = v2 - v1, v3 - v2
    flat = sl["flat_fraction"] * frac * abs(v3)
    # A geometric tail first, however small its steps: a rail that falls slowly looks flat over a
    # short sleep (a 1 us sleep read as flat a VDDV still at 1.7 V on its way to 0.07 V).
    if d1 != 0 and 0 <= d2 / d1 < 1:
        r = d2 / d1
        final = v3 + d2 * r / (1 - r)
    elif abs(d1) <= flat and abs(d2) <= flat:
        final = v3
    else:
        return Settle(None, False, None, f"the tail {v1:.6g}, {v2:.6g}, {v3:.6g} V is neither flat nor geometric")
    band = frac * abs(final)
    inside = [abs(v - final) <= band for v in volts]
    at = next((times[i] for i in range(len(times)) if all(inside[i:])), None)
    why = "" if inside[-1] else f"{v3:.6g} V at the read, not within {frac:g} of its final {final:.6g} V"
    return Settle(final, inside[-1], at, why)


def lef_width(cell: str) -> float:
    from gethra import paths
    lef = paths.ROOT / "views" / "lef" / f"{cell}.lef"
    if not lef.is_file():
        raise BenchError(f"no LEF view of {cell} ({lef.relative_to(paths.ROOT)})")
    m = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", lef.read_text(), re.M)
    if not m:
        raise BenchError(f"{lef.name}: no SIZE")
    return float(m.group(1))


def area_fraction(cfg: Config) -> float:
    """The row-end cells' area over the area of the row's row_slices INV slices (one height)."""
    return sum(lef_width(c) for c in cfg.ends) / (switch()["row_slices"] * lef_width(data()["row"]["inv"]))


def figures(corner: str, raw: dict[str, float], configs_: list[Config], lib: dict[str, Slice] | None = None) -> dict:
    """The figures of every configuration from the printed results of one corner's run."""
    vdd, t, n = ngspice.corner(corner)["vdd"], data()["timeline"], switch()["row_slices"]
    tm = sleep_times(corner)
    times = [f * tm["sleep"] * 1e-9 for f in data()["sleep"]["samples"]]
    out = {}
    for cfg in configs_:
        c = cfg.name
        f = {"ends": cfg.ends, "switched": cfg.switched, "leak_A": raw[f"{c}_leak"],
             "chain": {"rise_s": raw[f"{c}_chain_rise"], "fall_s": raw[f"{c}_chain_fall"]},
             "ring": {"period_s": (raw[f"{c}_ring_t{t['ring_to']}"] - raw[f"{c}_ring_t{t['ring_from']}"])
                      / (t["ring_to"] - t["ring_from"])},
             "together": {e + "_s": max(raw[f"{c}_together_{e}{k}"] for k in range(1, n + 1)) for e in ("rise", "fall")},
             "sleep": {"i_A": raw[f"{c}_sleep_i"]}}
        f["together"]["veff_V"] = min(raw[f"{c}_together_veff1"], raw[f"{c}_together_veff2"]) if cfg.switched else vdd
        if cfg.switched:
            f["area_fraction"] = area_fraction(cfg)
            f["sleep"].update(sleep_figures(c, raw, times, vdd))
        out[c] = f
    ion = {f"{m} L {l_um:g}": raw[f"dev{i}_ion"] for i, (m, l_um) in enumerate(devices(lib))} if lib else {}
    return {"corner": corner, "vdd": vdd, "configs": out, "ion_A_per_um": ion}


def sleep_figures(c: str, raw: dict, times: list[float], vdd: float) -> dict:
    rails = {}
    for rail in ("vddv", "gndv"):
        if f"{c}_sleep_{rail}_s0" not in raw:
            continue
        volts = [raw[f"{c}_sleep_{rail}_s{j}"] for j in range(len(times))]
        st = settle(times, volts)
        rails[rail.upper()] = {"samples_V": volts, "final_V": st.final, "settled": st.ok,
                               "settled_at_s": st.settled_at, "why": st.why,
                               "peak_V": raw[f"{c}_sleep_{rail}_peak"], "wake_start_V": raw[f"{c}_sleep_{rail}_start"]}
    wake = raw[f"{c}_sleep_wake"]
    return {"rails": rails, "sample_times_s": times, "low_V": raw[f"{c}_sleep_low"],
            "wake_s": wake if wake >= 0 else None, "inrush_A": raw[f"{c}_sleep_inrush"]}


def slower_edge(chain_: dict) -> str:
    """The input edge whose delay is the larger."""
    return "rise" if chain_["rise_s"] >= chain_["fall_s"] else "fall"


def penalty(chain_: dict, ref: dict) -> dict:
    """The chain's speed penalty against the unswitched row's chain, per input edge and at the edge
    whose switched delay is the slower (the judged one)."""
    per = {e: chain_[f"{e}_s"] / ref[f"{e}_s"] - 1 for e in ("rise", "fall")}
    edge = slower_edge(chain_)
    return {"penalty": per[edge], "penalty_edge": edge, "penalty_rise": per["rise"], "penalty_fall": per["fall"]}


def compare(fig: dict) -> dict:
    """Each switched configuration against the unswitched row: the chain's speed penalty (per edge,
    and at the edge whose switched delay is the slower), the ring's frequency drop, the together
    bench's delay penalty and Veff as a fraction of VDD, the sleep fraction."""
    ref = fig["configs"][data()["roles"]["unswitched"]]
    out = {}
    for c, f in fig["configs"].items():
        if not f["switched"]:
            continue
        tog = {e: f["together"][f"{e}_s"] / ref["together"][f"{e}_s"] - 1 for e in ("rise", "fall")}
        out[c] = {**penalty(f["chain"], ref["chain"]),
                  "ring_drop": 1 - ref["ring"]["period_s"] / f["ring"]["period_s"],
                  "together_penalty": tog[slower_edge(f["together"])],
                  "veff_fraction": f["together"]["veff_V"] / fig["vdd"],
                  "sleep_fraction": f["sleep"]["i_A"] / ref["leak_A"],
                  "area_fraction": f["area_fraction"]}
    return out


# ---------------------------------------------------------------- judging

LIMITS = (("penalty", "speed_penalty_max"), ("sleep_fraction", "sleep_fraction_max"),
          ("area_fraction", "switch_area_fraction_max"))


@dataclass
class Verdict:
    corner: str
    config: str
    problems: list = field(default_factory=list)   # the bench could not give a reading
    misses: list = field(default_factory=list)     # a figure past its limit of values.toml [switch]
    ratios: dict = field(default_factory=dict)     # figure / limit, for the limits that apply here
    binds: str = ""

    @property
    def ok(self) -> bool:
        return not self.problems and not self.misses

    def line(self) -> str:
        state = "PASS" if self.ok else "FAIL: " + "; ".join(self.problems + self.misses)
        ratios = ", ".join(f"{k} {v:.3g} of its limit" for k, v in self.ratios.items())
        return f"switched-row benches {self.config} {self.corner} ({ratios}; binds: {self.binds}): {state}"


def limit(key: str, corner: str) -> float | None:
    """The limit of values.toml [switch] at a corner (None where the table gives none)."""
    v = switch()[key]
    return v.get(corner) if isinstance(v, dict) else v


def problems(fig: dict) -> list[str]:
    """What makes a run give no reading, in any configuration: a sleeping rail not settled at the
    read, or a wake bench that starts (from the DC operating point with SL high) away from the
    settled sleep."""
    out, frac = [], switch()["rail_settle_fraction"]
    for c, f in fig["configs"].items():
        for rail, r in f["sleep"].get("rails", {}).items():
            if not r["settled"]:
                out.append(f"{c}: {rail} not settled at the read: {r['why']}")
            elif not abs(r["wake_start_V"] - r["final_V"]) <= frac * abs(r["final_V"]):
                out.append(f"{c}: {rail} starts the wake bench (its DC sleep state) at {r['wake_start_V']:.6g} V, "
                           f"not within {frac:g} of the settled sleep's {r['final_V']:.6g} V")
    return out


def judge(fig: dict, config: str | None = None) -> Verdict:
    """One switched configuration (the gated one by default) at the run's corner: its row must sleep
    (VDDV - GNDV falls below values.toml wake_fraction of VDD while SL is high), and its figures must
    be within the limits of values.toml [switch] (a limit that the table gives for other corners only
    does not apply). The limits bind the gated configuration; the others are judged when asked."""
    config = config or data()["roles"]["gated"]
    corner = fig["corner"]
    out = Verdict(corner, config, problems(fig))
    got, f = compare(fig).get(config), fig["configs"].get(config, {})
    if got is None:
        out.problems.append(f"no switched configuration {config} in the run")
        return out
    if f["sleep"]["wake_s"] is None:
        out.misses.append(f"did not sleep: VDDV - GNDV stayed at or above {f['sleep']['low_V']:.4g} V, "
                          f"not below values.toml [switch] wake_fraction of VDD")
    for figure, key in LIMITS:
        lim = limit(key, corner)
        if lim is None:
            continue
        out.ratios[figure] = got[figure] / lim
        if not got[figure] <= lim:
            out.misses.append(f"{figure} {got[figure]:.4g} above values.toml [switch] {key} {lim:g}")
    if out.ratios:
        out.binds = max(out.ratios, key=out.ratios.get)
    return out


def verdict(verdicts: list[Verdict]) -> list[str]:
    """Every CI corner judged; the problems and misses of each."""
    from gethra import charz
    corners = charz.corners_in_ci()
    seen = {v.corner for v in verdicts}
    return ([f"switched-row benches: corner {c} was not run" for c in corners if c not in seen]
            + [f"{v.corner}: {p}" for v in verdicts for p in v.problems + v.misses])


# ---------------------------------------------------------------- running

def run_corner(corner: str, run_dir: Path, source=None, configs_: list[Config] | None = None,
               extra: list[Piece] = (), lib: dict[str, Slice] | None = None) -> tuple[dict, dict]:
    """One ngspice session at `corner`: (figures, every printed result). `lib`: the slices' netlists
    when the caller has read them already (else read through `source`)."""
    configs_ = configs_ if configs_ is not None else list(configs().values())
    lib = lib or netlists(corner, source)
    text, names = deck(corner, lib, configs_, extra)
    raw = ngspice.run(text, Path(run_dir), names)
    return figures(corner, raw, configs_, lib), raw


def sources() -> list[Path]:
    """The files a run reads besides the netlists (its identity, gethra.runid)."""
    from gethra import paths
    lefs = [paths.ROOT / "views" / "lef" / f"{c}.lef" for c in cells()]
    return [Path(__file__), HERE / "rowbench.toml", HERE / "ngspice.py", HERE / "tech" / "values.toml",
            HERE / "pnr" / "block.toml", *lefs]


def out_file(corner: str, out_dir: Path | None = None) -> Path:
    from gethra import paths
    return (Path(out_dir) if out_dir else paths.ROOT / "docs" / "power_gating") / f"rowbench__{corner}.json"


def write(corner: str, fig: dict, run: dict, out_dir: Path | None = None, more: dict | None = None) -> Path:
    """The committed bench file of one corner: the run's identity, the figures, the comparison with
    the unswitched row and the verdict of the gated configuration."""
    from gethra import benchfile
    v = judge(fig)
    doc = {"corner": corner, "run": run, "figures": fig, "compare": compare(fig),
           "verdict": {"config": v.config, "problems": v.problems, "misses": v.misses, "ratios": v.ratios,
                       "binds": v.binds}, **(more or {})}
    return benchfile.dump(doc, out_file(corner, out_dir))


def measure(corner: str, run_root: Path, out_dir: Path | None = None) -> Verdict:
    """Run one corner (with the paper's sweep where gethra.gatesweep runs it) and write its file."""
    from gethra import charz, gatesweep, runid
    nets = {c: charz.netlist_for(c, corner) for c in cells()}
    lib = netlists(corner, lambda cell, _: nets[cell])
    run = runid.identify(corner, sources() + gatesweep.sources(), nets)
    extra, sweep_read = gatesweep.pieces(corner, lib)
    fig, raw = run_corner(corner, Path(run_root) / corner, None, None, extra, lib)
    more = {"sweep": sweep_read(raw, fig)} if extra else {}
    write(corner, fig, run, out_dir, more)
    return judge(fig)


def main(argv: list[str]) -> int:
    import argparse
    from concurrent.futures import ThreadPoolExecutor
    from gethra import charz, paths
    ap = argparse.ArgumentParser(prog="python3 -m gethra.rowbench", description=__doc__.split("\n\n")[0])
    ap.add_argument("--corner", action="append", help="corner of values.toml (default: those with in_ci)")
    ap.add_argument("--out", type=Path, help="folder of the bench files (default docs/power_gating)")
    args = ap.parse_args(argv)
    corners = args.corner or charz.corners_in_ci()
    workers = min(len(corners), tech.values()["gates"]["ci_cores"])
    with ThreadPoolExecutor(max_workers=workers) as pool:
        verdicts = list(pool.map(lambda c: measure(c, paths.BUILD / "rowbench", args.out), corners))
    for v in verdicts:
        print(v.line())
    bad = [p for v in verdicts for p in v.problems]
    if bad:
        print("gethra.rowbench: FAILED (no reading): " + "; ".join(bad), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, ngspice.SpiceError, KeyError, OSError) as err:
        print(f"gethra.rowbench: FAILED: {err}", file=sys.stderr)
        sys.exit(1)
