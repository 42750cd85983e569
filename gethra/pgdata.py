"""The committed bench files of power gating, read for the report and the datasheets (Gethra
specification, sections 6.1 to 6.3.1; what is read is listed in gethra/pgreport.toml).

`rowbench(corner)` reads docs/power_gating/rowbench__<corner>.json (gethra.rowbench) and checks it:
a missing file at a CI corner, a garbled file, a missing figure, or a verdict that gethra.rowbench.judge
does not give again from the file's figures and today's values.toml [switch] limits raises
ReportError. A missing file at a corner outside CI is reported as not run, a wake-up that a row
does not have and the sleep figures of a rail that did not settle as no reading; none is read as zero.
`mismatch()` reads docs/power_gating/mismatch__tt_mm.json (gethra.mismatch), None when it was not
run, and checks its limits, its list of samples outside them, its worst sample and its spread's
ends against its samples. `value(doc, config, key)` gives one figure of a configuration (None where the configuration has none,
as the unswitched row has no penalty); `worst_corner` names the worst corner of a figure.
"""
import json
import math
import tomllib
from functools import cache
from pathlib import Path

from gethra import paths, tech
from gethra import rowbench as rb

HERE = Path(__file__).resolve().parent
RUN_KEYS = ("commit", "date", "ngspice", "magic", "inputs")
DOC_KEYS = ("corner", "run", "figures", "compare", "verdict")
VERDICT_KEYS = ("config", "problems", "misses", "ratios", "binds")
# Sleep figures that are no reading when the sleeping rail did not settle (rowbench.toml [sleep]).
SLEEP_KEYS = ("figures.sleep.i_A", "compare.sleep_fraction", "derived.reduction", "derived.rail_V",
              "derived.rail_settled_ms")


class ReportError(RuntimeError):
    """A bench file is missing, garbled or stale: the report cannot be written."""


@cache
def data() -> dict:
    with open(HERE / "pgreport.toml", "rb") as f:
        return tomllib.load(f)


def folder() -> Path:
    return paths.ROOT / data()["files"]["folder"]


def corners() -> list[str]:
    """Every corner of values.toml, in its order."""
    return list(tech.values()["corners"])


def ci_corners() -> list[str]:
    from gethra import charz
    return charz.corners_in_ci()


def rowbench_path(corner: str, where: Path | None = None) -> Path:
    return Path(where or folder()) / f"rowbench__{corner}.json"


def load_json(p: Path) -> dict:
    try:
        doc = json.loads(p.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise ReportError(f"{paths.relative(p)} is not JSON: {e}") from None
    if not isinstance(doc, dict):
        raise ReportError(f"{paths.relative(p)} holds no JSON object")
    return doc


def need(doc: dict, keys, where: str) -> None:
    if not isinstance(doc, dict):
        raise ReportError(f"{where} is no table")
    missing = [k for k in keys if k not in doc]
    if missing:
        raise ReportError(f"{where} has no {', '.join(missing)}")


def is_number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool) and math.isfinite(x)


def rowbench(corner: str, where: Path | None = None) -> dict | None:
    """The bench file of a corner, checked; None when a corner outside CI was not run."""
    p = rowbench_path(corner, where)
    if not p.is_file():
        if corner in ci_corners():
            raise ReportError(f"{paths.relative(p)} missing: CI corner {corner} (run `make gating`)")
        return None
    doc = load_json(p)
    name = paths.relative(p)
    need(doc, DOC_KEYS, name)
    need(doc["run"], RUN_KEYS, f"{name} run")
    need(doc["figures"], ("corner", "vdd", "configs", "ion_A_per_um"), f"{name} figures")
    need(doc["verdict"], VERDICT_KEYS, f"{name} verdict")
    if doc["corner"] != corner or doc["figures"]["corner"] != corner:
        raise ReportError(f"{name} holds corner {doc['corner']!r}, not {corner!r}")
    check_configs(doc, name)
    check_verdict(doc, name)
    if corner in ci_corners():
        check_sweep(doc, name)
    return doc


# Rows that only a switched configuration has (besides every "compare." row).
SWITCHED_ONLY = ("derived.together_rise", "derived.together_fall", "derived.reduction", "derived.veff_drop", "derived.rail_V", "derived.rail_settled_ms",
                 "derived.overshoot_mV", "figures.sleep.wake_s", "figures.sleep.inrush_A", "figures.area_fraction")


def check_configs(doc: dict, name: str) -> None:
    """Every configuration of rowbench.toml in the file, and every figure of the report's rows a
    number; a switched row may lack its wake-up (its rails never fell) and, when a sleeping rail
    did not settle, its sleep figures (then shown as no reading)."""
    for c in rb.data()["configs"]:
        f = doc["figures"]["configs"].get(c)
        if not isinstance(f, dict):
            raise ReportError(f"{name} has no configuration {c} of rowbench.toml [configs]")
        switched = bool(f.get("switched"))
        if switched and c not in doc["compare"]:
            raise ReportError(f"{name} compares no {c} with the unswitched row")
        for row in data()["rows"]:
            k = row["key"]
            if not switched and (k.startswith("compare.") or k in SWITCHED_ONLY):
                continue
            may_lack = k == "figures.sleep.wake_s" or (k in SLEEP_KEYS and not settled(f))
            if value(doc, c, k) is None and not may_lack:
                raise ReportError(f"{name}: {c} has no number {k}")


def check_verdict(doc: dict, name: str) -> None:
    """The verdict is the one gethra.rowbench.judge gives again from the file's figures and today's
    values.toml [switch] limits: its configuration, its ratios and the limit that binds."""
    v = doc["verdict"]
    if v["config"] != rb.data()["roles"]["gated"]:
        raise ReportError(f"{name}: verdict of {v['config']}, not of the gated configuration "
                          f"{rb.data()['roles']['gated']}")
    try:
        want = rb.judge(doc["figures"]).ratios
    except (KeyError, TypeError, ZeroDivisionError) as e:
        raise ReportError(f"{name}: the gated configuration's figures cannot be judged: {e!r}") from None
    if any(not is_number(x) for x in want.values()):
        raise ReportError(f"{name}: the gated configuration has no number among {want}")
    if set(want) != set(v["ratios"]) or any(not math.isclose(want[k], v["ratios"][k], rel_tol=1e-5)
                                            for k in want):
        raise ReportError(f"{name}: the verdict's ratios {v['ratios']} are not the figures over today's "
                          f"values.toml [switch] limits {want}: the file is stale (run `make gating`)")
    if want and v["binds"] != max(want, key=want.get):
        raise ReportError(f"{name}: the verdict says {v['binds']!r} binds, the ratios say "
                          f"{max(want, key=want.get)!r}")


def check_sweep(doc: dict, name: str) -> None:
    from gethra import gatesweep
    if "sweep" not in doc:
        raise ReportError(f"{name} has no sweep (the paper's sweep runs at every CI corner)")
    for c in gatesweep.data()["configs"]:
        s = doc["sweep"].get(c)
        need(s, ("wl_um", "wh_cells_um", "co_pf", "points"), f"{name} sweep {c}")
        want = len(gatesweep.points())
        if len(s["points"]) != want:
            raise ReportError(f"{name} sweep {c}: {len(s['points'])} points, gatesweep gives {want}")
        for i, p in enumerate(s["points"]):
            for k in ("sweep", "wh_over_wl", "cv_over_co", "wh_um", "cv_pf", "edge", "degradation",
                      "veff_V", "veff_drop"):
                if k not in p or (k not in ("sweep", "edge") and not is_number(p[k])):
                    raise ReportError(f"{name} sweep {c} point {i}: no number {k}")


def every_rowbench(where: Path | None = None) -> dict[str, dict | None]:
    """Every corner's bench file (None for a corner outside CI that was not run)."""
    return {c: rowbench(c, where) for c in corners()}


# ---------------------------------------------------------------- the mismatch file

def mismatch(where: Path | None = None) -> dict | None:
    """The mismatch file of gethra.mismatch, checked; None when it was not run. Its limits must be
    today's values.toml [switch] limits at its corner, and every sample outside a limit must be
    listed by number (and none inside)."""
    m = data()["mismatch"]
    p = Path(where or folder()) / m["file"]
    if not p.is_file():
        return None
    doc = load_json(p)
    name = paths.relative(p)
    need(doc, m["keys"], name)
    need(doc["run"], ("commit", "date"), f"{name} run")
    if doc["configs"].get("gated") != rb.data()["roles"]["gated"]:
        raise ReportError(f"{name}: samples of {doc['configs'].get('gated')!r}, not of the gated configuration")
    if not isinstance(doc["samples"], list) or len(doc["samples"]) != doc["samples_count"]:
        raise ReportError(f"{name}: samples_count {doc['samples_count']} is not the count of its samples")
    for fig in m["figures"]:
        f = doc["figures"].get(fig)
        need(f, m["figure_keys"], f"{name} figures {fig}")
        need(f["spread"], m["stats"], f"{name} {fig} spread")
        need(f["worst"], m["worst_keys"], f"{name} {fig} worst")
        if not all(is_number(f["spread"][k]) for k in m["stats"]) or not is_number(doc["nominal"].get(fig)):
            raise ReportError(f"{name} {fig}: not every figure is a number")
        check_mismatch_limit(doc, fig, name)
    return doc


def check_mismatch_limit(doc: dict, fig: str, name: str) -> None:
    f = doc["figures"][fig]
    lim = rb.limit(f["limit_key"], doc["corner"])
    if lim is None or not math.isclose(lim, f["limit"], rel_tol=1e-9):
        raise ReportError(f"{name} {fig}: limit {f['limit']} is not values.toml [switch] {f['limit_key']} at "
                          f"{doc['corner']} ({lim}): the file is stale (run `python3 -m gethra.mismatch`)")
    values = {}
    for s in doc["samples"]:
        if not isinstance(s, dict) or not is_number(s.get(fig)) or not isinstance(s.get("sample"), int):
            raise ReportError(f"{name}: a sample has no number {fig}")
        values[s["sample"]] = s[fig]
    past = sorted(k for k, v in values.items() if v > lim)
    if sorted(f["outside"]) != past:
        raise ReportError(f"{name} {fig}: outside lists {f['outside']}, the samples past {lim:g} are {past}")
    how = data()["mismatch"]["worst"]
    worst = worst_corner(values, how)
    ends = {"least": min(values.values()), "greatest": max(values.values())}
    if (worst is not None and not math.isclose(f["worst"]["value"], values[worst], rel_tol=1e-6)) \
            or f["worst"]["value"] != values.get(f["worst"]["sample"]) \
            or any(not math.isclose(f["spread"][k], v, rel_tol=1e-6) for k, v in ends.items()):
        raise ReportError(f"{name} {fig}: the worst sample or the spread's ends are not those of its samples")


# ---------------------------------------------------------------- figures

def dig(tree: dict, path: str):
    for part in path.split("."):
        if not isinstance(tree, dict) or part not in tree:
            return None
        tree = tree[part]
    return tree


def settled(f: dict) -> bool:
    """Every sleeping rail of a switched configuration settled at the read."""
    rails = f.get("sleep", {}).get("rails", {})
    return bool(rails) and all(r.get("settled") is True for r in rails.values())


def value(doc: dict, config: str, key: str) -> float | None:
    """One figure of a configuration: key "figures.<path>", "compare.<path>" or "derived.<name>"
    (gethra/pgreport.toml [[rows]]). None where the configuration has no such figure, or where a
    sleep figure comes from a rail that did not settle (no reading)."""
    f = doc["figures"]["configs"][config]
    if key in SLEEP_KEYS and f.get("switched") and not settled(f):
        return None
    kind, _, rest = key.partition(".")
    if kind == "figures":
        v = dig(f, rest)
    elif kind == "compare":
        v = dig(doc["compare"].get(config, {}), rest)
    elif kind == "derived":
        try:
            v = derived(doc, config, rest)
        except (KeyError, TypeError, ZeroDivisionError) as e:
            raise ReportError(f"{doc['corner']}: {config} {key} cannot be made: {e!r}") from None
    else:
        raise ReportError(f"pgreport.toml: row key {key!r} is none of figures., compare., derived.")
    if v is None or isinstance(v, str):
        return v
    if not is_number(v):
        raise ReportError(f"{doc['corner']}: {config} {key} is {v!r}, not a number")
    return float(v)


def derived(doc: dict, config: str, name: str) -> float | None:
    f, vdd = doc["figures"]["configs"][config], doc["figures"]["vdd"]
    cmp_ = doc["compare"].get(config)
    rail = f.get("sleep", {}).get("rails", {}).get(f.get("switched"), {}) if f.get("switched") else {}
    if name in ("together_rise", "together_fall"):
        if not cmp_:
            return None
        ref = doc["figures"]["configs"][rb.data()["roles"]["unswitched"]]["together"]
        edge = name.split("_")[1]
        return f["together"][f"{edge}_s"] / ref[f"{edge}_s"] - 1
    if name == "ring_ghz":
        return 1e-9 / f["ring"]["period_s"]
    if name == "reduction":
        return 1 / cmp_["sleep_fraction"] if cmp_ else None
    if name == "veff_drop":
        return 1 - cmp_["veff_fraction"] if cmp_ else None
    if name == "rail_V":
        return rail.get("final_V")
    if name == "rail_settled_ms":
        return rail["settled_at_s"] * 1e3 if rail.get("settled_at_s") is not None else None
    if name == "overshoot_mV":
        if "peak_V" not in rail:
            return None
        return (rail["peak_V"] - vdd) * 1e3 if f["switched"] == "VDDV" else -rail["peak_V"] * 1e3
    raise ReportError(f"pgreport.toml: no derived figure {name!r}")


def worst_corner(values: dict[str, float], how: str) -> str | None:
    """The corner whose value is the worst: the greatest (how = "greatest") or the least ("least");
    None when every corner gives the same value. Every value must be a number."""
    if how not in ("greatest", "least"):
        raise ReportError(f"pgreport.toml: worst is {how!r}, not greatest or least")
    if not values or any(not is_number(v) for v in values.values()):
        raise ReportError(f"no worst corner of {values}: a corner has no reading")
    if len(set(values.values())) == 1 and len(values) > 1:
        return None
    pick = max if how == "greatest" else min
    return pick(values, key=values.get)


# ---------------------------------------------------------------- devices

def switch_kind(rail: str) -> str:
    """The slice template's switch kind ([switch.<kind>]) that switches `rail`."""
    kinds = [k for k, s in tech.template()["switch"].items() if isinstance(s, dict) and s.get("rail") == rail]
    if len(kinds) != 1:
        raise ReportError(f"slice template: {len(kinds)} switch kinds switch {rail}")
    return kinds[0]


def switch_device(rail: str) -> str:
    """The on-current key (gethra.rowbench.figures ion_A_per_um) of the switch on `rail`."""
    s = tech.template()["switch"][switch_kind(rail)]
    return f"sky130_fd_pr__{s['device']} L {s['l']:g}"


def logic_devices(doc: dict) -> list[str]:
    """The low-Vt devices of the run (the INV slice's), nMOS first."""
    keys = sorted(k for k in doc["figures"]["ion_A_per_um"] if "_lvt" in k)
    if len(keys) != 2:
        raise ReportError(f"{doc['corner']}: {len(keys)} low-Vt devices among the on-currents, not 2")
    return sorted(keys, key=lambda k: "pfet" in k)


def logic_on_rail(doc: dict, rail: str) -> str:
    polarity = "pfet" if "pfet" in switch_device(rail) else "nfet"
    return next(k for k in logic_devices(doc) if polarity in k)


def ion(doc: dict, key: str) -> float:
    v = doc["figures"]["ion_A_per_um"].get(key)
    if not is_number(v):
        raise ReportError(f"{doc['corner']}: no on-current of {key}")
    return float(v)


def measures(docs: dict[str, dict], measure: str, rail: str) -> dict[str, dict[str, float]]:
    """Per measure name, its value at each corner run: the on-currents that a cause names."""
    if measure == "logic":
        any_doc = next(iter(docs.values()))
        return {short(k): {c: ion(d, k) for c, d in docs.items()} for k in logic_devices(any_doc)}
    if measure == "switch":
        k = switch_device(rail)
        return {short(k): {c: ion(d, k) for c, d in docs.items()}}
    if measure == "ratio":
        k = switch_device(rail)
        out = {}
        for c, d in docs.items():
            out[c] = ion(d, k) / ion(d, logic_on_rail(d, rail))
        return {f"{short(k)} / {short(logic_on_rail(next(iter(docs.values())), rail))}": out}
    if measure == "":
        return {}
    raise ReportError(f"pgreport.toml: no measure {measure!r}")


def short(key: str) -> str:
    return key.removeprefix("sky130_fd_pr__")
