"""The paper's sweep (Gethra specification, section 6.1): the together bench's delay and Veff against
WH/WL and against CV/CO on extracted slices, at the CI corners; how the paper's quantities map onto
the slices is written in gethra/gatesweep.toml. The sweep's rows run in the short transient of the
switched-row benches (gethra.rowbench.measure), one ngspice session per corner.
"""
import re
import tomllib
from dataclasses import replace
from functools import cache
from pathlib import Path

from gethra import paths, tech
from gethra import rowbench as rb

HERE = Path(__file__).resolve().parent
DEVICE = re.compile(r"^(X\S*\s+)(.*sky130_fd_pr__\S+)(.*)$", re.M | re.I)
PARAM = re.compile(r"\b(w|ad|as|pd|ps)=([0-9.eE+-]+)")


@cache
def data() -> dict:
    with open(HERE / "gatesweep.toml", "rb") as f:
        return tomllib.load(f)


def corners() -> list[str]:
    """The corners swept: those of values.toml with in_ci = true."""
    from gethra import charz
    return charz.corners_in_ci()


def sources() -> list[Path]:
    return [Path(__file__), HERE / "gatesweep.toml"] + [paths.ROOT / "views" / "lib" / f"gethra_mt__{c}.lib" for c in corners()]


def devices_on(sl: rb.Slice, rail: str) -> list[tuple[int, float]]:
    """(index of the line in the subcircuit text, W in um) of every device with a drain or source on
    the port `rail`."""
    out = []
    lines = sl.text.splitlines()
    for i, line in enumerate(lines):
        m = DEVICE.match(line)
        if m:
            nodes = m.group(2).split()[:4]
            w = re.search(r"\bw=([0-9.eE+-]+)", line)
            if w and rail in (nodes[0], nodes[2]):
                out.append((i, float(w.group(1))))
    return out


def width_um(sl: rb.Slice, rail: str) -> float:
    return sum(w for _, w in devices_on(sl, rail))


def scaled(sl: rb.Slice, rail: str, k: float, suffix: str) -> rb.Slice:
    """The slice renamed cell<suffix>, its devices on `rail` re-made with k times their summed W: as
    many fingers as k times their count (at least one), all of one W, each with the junction areas
    and perimeters of the first one scaled to its W. (A finger keeps at least the kit's least W of
    the device: its models have no bin below it.)"""
    devs = devices_on(sl, rail)
    total = k * sum(w for _, w in devs)
    count = max(1, round(k * len(devs)))
    w_min = min(tech.values()["process"]["min_w_um"].values())
    if total / count < w_min:
        raise rb.BenchError(f"{sl.cell}: {total:.3g} um of switch in {count} fingers is below {w_min} um a finger")
    lines = sl.text.splitlines()
    first_i, first_w = devs[0]
    finger = PARAM.sub(lambda m: f"{m.group(1)}={float(m.group(2)) * total / count / first_w:.6g}", lines[first_i])
    name0 = finger.split()[0]
    copies = [finger.replace(name0, f"{name0}_{j}", 1) for j in range(count)]
    drop = {i for i, _ in devs}
    body = [l for i, l in enumerate(lines) if i not in drop]
    at = min(drop)
    text = "\n".join(body[:at] + copies + body[at:])
    name = sl.cell + suffix
    text = re.sub(rf"^(\.subckt\s+){re.escape(sl.cell)}\b", rf"\g<1>{name}", text, count=1, flags=re.M | re.I)
    return replace(sl, cell=name, text=text)


def input_pf(corner: str) -> float:
    """The INV's input capacitance in the corner's Liberty file."""
    from gethra import liberty
    lib = liberty.read(paths.ROOT / "views" / "lib" / f"gethra_mt__{corner}.lib")
    cell = lib.one("cell", rb.data()["row"]["inv"])
    return float(cell.one("pin", "A").attr("capacitance")[0])


def mapping(cfg: rb.Config, lib: dict, corner: str) -> dict:
    """WL and WH (um) and CO (pF) of a configuration (gatesweep.toml)."""
    n, rail = rb.switch()["row_slices"], cfg.switched
    wl = n * width_um(lib[rb.data()["row"]["inv"]], rail)
    wh = sum(width_um(lib[c], rail) for c in cfg.ends)
    if wl <= 0 or wh <= 0:
        raise rb.BenchError(f"{cfg.name}: no device on {rail} in the INV slice or the end cells")
    co = n * (rb.load_pf() + input_pf(corner))
    return {"wl_um": wl, "wh_cells_um": wh, "co_pf": co}


def points() -> list[dict]:
    """Every point: the WH/WL sweep at the reference CV/CO, then the CV/CO sweep at the reference WH/WL."""
    sw, ref = rb.switch(), tech.values()["reference_figures"]
    return ([{"sweep": "wh", "wh_over_wl": r, "cv_over_co": ref["cv_over_co"]} for r in sw["sweep_wh_over_wl"]]
            + [{"sweep": "cv", "wh_over_wl": ref["wh_over_wl"], "cv_over_co": r} for r in sw["sweep_cv_over_co"]])


def point_piece(cfg: rb.Config, lib: dict, vdd: float, m: dict, i: int, p: dict) -> rb.Piece:
    """The together bench of one point: the end cells scaled, CV between VDDV and GNDV."""
    k = p["wh_over_wl"] * m["wl_um"] / m["wh_cells_um"]
    suffix = f"__sweep{i}"
    mine = dict(lib)
    texts = []
    for c in dict.fromkeys(cfg.ends):
        mine[c] = scaled(lib[c], cfg.switched, k, suffix)
        texts.append(mine[c].text)
    tag = f"sweep_{cfg.name}_{i}"
    nets = rb.row_nets(cfg, tag)
    cap = [f"c_{tag}_cv {nets['VDDV']} {nets['GNDV']} {rb.g(p['cv_over_co'] * m['co_pf'])}p"] if p["cv_over_co"] else []
    piece = rb.together(cfg, mine, vdd, extra=cap, tag=tag)
    piece.circuit = texts + piece.circuit
    return piece


def pieces(corner: str, lib: dict) -> tuple[list, object]:
    """The sweep's benches at a corner and the function that reads them: ([], None) at a corner
    that the sweep does not run."""
    if corner not in corners():
        return [], None
    vdd, cfgs = tech.values()["corners"][corner]["vdd"], rb.configs()
    maps = {c: mapping(cfgs[c], lib, corner) for c in data()["configs"]}
    out = [point_piece(cfgs[c], lib, vdd, maps[c], i, p) for c in data()["configs"] for i, p in enumerate(points())]

    def read(raw: dict, fig: dict) -> dict:
        return {c: dict(maps[c], points=[figures(c, i, p, maps[c], raw, fig) for i, p in enumerate(points())])
                for c in data()["configs"]}
    return out, read


def figures(c: str, i: int, p: dict, m: dict, raw: dict, fig: dict) -> dict:
    """One point's WH, CV, delay degradation (slower edge) and Veff."""
    n, tag, vdd = rb.switch()["row_slices"], f"sweep_{c}_{i}", fig["vdd"]
    ref = fig["configs"][rb.data()["roles"]["unswitched"]]["together"]
    delay = {e: max(raw[f"{tag}_{e}{k}"] for k in range(1, n + 1)) for e in ("rise", "fall")}
    edge = rb.slower_edge({"rise_s": delay["rise"], "fall_s": delay["fall"]})
    veff = min(raw[f"{tag}_veff1"], raw[f"{tag}_veff2"])
    return dict(p, wh_um=p["wh_over_wl"] * m["wl_um"], cv_pf=p["cv_over_co"] * m["co_pf"], edge=edge,
                delay_s=delay[edge], degradation=delay[edge] / ref[f"{edge}_s"] - 1,
                veff_V=veff, veff_drop=1 - veff / vdd)
