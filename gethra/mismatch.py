"""The mismatch spread of the switched row (Gethra specification, section 6.2; data in
gethra/rowbench.toml [mismatch], counts and limits in values.toml [switch] and [monte_carlo]).

One ngspice session loads values.toml [monte_carlo] models (the kit's tt_mm section) at the
temperature and VDD of the [mismatch] corner, on the Magic extractions at that corner's style, and
runs:

1. the nominal runs, the models' mismatch switched off (`alterparam MC_MM_SWITCH=0`, `mc_source`:
   the tt_mm section then gives the tt section's currents). The first starts its sleep bench awake
   (.ic of VDDV at VDD, GNDV at 0) with SL high from t = 0; its rail voltage at the read becomes
   the .ic of every later run. The second ("nominal") starts from that .ic as the samples do, so
   that the samples are compared with a run of the same time steps;
2. mc_samples samples, the mismatch switched on again: sample k (from 0) runs `setseed <seed + k>`,
   then `mc_source`; its sleep bench starts from the .ic, SL high from t = 0.

Each run is the DC operating point at values.toml gmin_leakage (the unswitched row's leakage, its
sleep bench's row awake), then one transient that holds the chain bench of the gated configuration
and of the unswitched row (gethra.rowbench.chain) and the gated row's sleep bench. Its figures: the
speed penalty as gethra.rowbench.compare defines it (at the input edge whose switched delay is the
slower) and the sleep fraction (the gated row's current at the end of the sleep over the unswitched
row's leakage). Each run's sleeping rails must settle by the read (gethra.rowbench.settle on its own
rail samples); a run whose rails do not settle, or whose result is missing or garbled, fails the
whole run: it is never a reading and never dropped. A sample outside a limit of values.toml [switch]
at the corner is listed by number.

The rows and the penalty are gethra.rowbench's (sleep_row, chain, penalty); `sleep_bench` here
holds the sleep row asleep from t = 0, its rails from a .ic.

Time per sample, from the time stamps that the session prints between its runs (`shell date`), after
the models' load: 2.0 s on average, 2.9 s at most; each nominal run 2.2-2.3 s; 105 s for the runs and
110 s for the whole session of 50 samples (`python3 -m gethra.mismatch`, tt_mm at tt, commit
e096f5642b55, 2026-12-17 21:14 UTC, one ngspice thread on a machine busy with other runs). Most of a
run is the chains' transient at the bounded step of rowbench.toml [timeline] (an earlier version at
ngspice's own steps took 0.26-0.53 s a sample, with chain delays 3 % long); the sleep of 0.1 s at
the long steps of [timeline] max_step costs few steps, so starting it from a .ic saves little.
"""
import statistics
import sys
import time
from pathlib import Path

from gethra import ngspice, tech
from gethra import rowbench as rb
from gethra.rowbench import BenchError, g

NOMINAL = "nom"
AWAKE = "nom_awake"
RAILS = ("VDDV", "GNDV")
END = "mm_end"


def data() -> dict:
    return rb.data()["mismatch"]


def corner() -> str:
    return data()["corner"]


def count() -> int:
    return rb.switch()["mc_samples"]


def seed(k: int) -> int:
    """The seed of sample k (from 0)."""
    return tech.values()["monte_carlo"]["seed"] + k


def roles() -> tuple[rb.Config, rb.Config]:
    """(the gated configuration, the unswitched row) of rowbench.toml [roles]."""
    cfgs, r = rb.configs(), rb.data()["roles"]
    return cfgs[r["gated"]], cfgs[r["unswitched"]]


# ---------------------------------------------------------------- benches

def sleep_tag(cfg: rb.Config) -> str:
    return f"{cfg.name}_sleep"


def sleeping(cfg: rb.Config) -> dict[str, str]:
    """The rails of a row that sleep, each with its node in the sleep bench: the switched rails
    that no row-end cell ties to a true rail."""
    nets = rb.row_nets(cfg, sleep_tag(cfg))
    return {r: nets[r] for r in RAILS if nets[r] not in (nets["VDD"], "0")}


def awake(rail: str, vdd: float) -> float:
    return vdd if rail == "VDDV" else 0.0


def ic_param(rail: str) -> str:
    return f"mm_ic_{rail.lower()}"


def sleep_ns() -> float:
    """The sleep of rowbench.toml [sleep] at the corner (checked against sleep_settle_s)."""
    return rb.sleep_times(corner())["sleep"]


def sample_times() -> list[float]:
    """(s) The rail samples of rowbench.toml [sleep], from t = 0 (SL is high from the start)."""
    return [f * sleep_ns() * 1e-9 for f in rb.data()["sleep"]["samples"]]


def sleep_bench(cfg: rb.Config, lib: dict, vdd: float) -> tuple[list[str], list[str], list[str]]:
    """(circuit, meas, names): the row asleep from t = 0, each sleeping rail starting at the .ic of
    its parameter; the current from VDD at the end of the sleep and the rails at the samples."""
    tag, rails, t = sleep_tag(cfg), sleeping(cfg), sleep_ns()
    if not rails:
        raise BenchError(f"{cfg.name}: no sleeping rail to start from a .ic")
    lines = rb.sleep_row(cfg, lib, vdd, f"DC {g(vdd)}")
    lines += [f".param {ic_param(r)}={g(awake(r, vdd))}" for r in rails]
    lines.append(".ic " + " ".join(f"v({node})={{{ic_param(r)}}}" for r, node in rails.items()))
    meas = [f"let {tag}_idd = -i(v_{tag}_vdd)", f"meas tran {tag}_i find {tag}_idd at={g(t)}n"]
    names = [f"{tag}_i"]
    for r, node in rails.items():
        for j, f in enumerate(rb.data()["sleep"]["samples"]):
            name = f"{tag}_{r.lower()}_s{j}"
            meas.append(f"meas tran {name} find v({node}) at={g(f * t)}n")
            names.append(name)
    return lines, meas, names


def one_run(prefix: str, leak: str, short: tuple[list, list, list], asleep: tuple[list, list]) -> list[str]:
    """The control lines of one run: a time stamp, the operating point, the short transient of the
    chains (at rowbench.toml [timeline] step), the chains switched off, the sleep transient; every
    result printed as <prefix>_<name>. `short` is (meas, names, alter lines that switch the chains
    off), `asleep` (meas, names)."""
    s, t = tech.values()["characterisation"], rb.data()["timeline"]
    step = f"{g(t['step'])}n"
    out = [f"shell date +{prefix}_start=%s.%N",
           f"option gmin={g(s['gmin_leakage'])}", "op", f"let {prefix}_leak = {leak}", f"print {prefix}_leak"]
    # The chains' second edge settles within one edge spacing: their transient ends there.
    chain_end = 2 * t["second_edge"] - t["first_edge"]
    for meas, names, trans in ((short[0], short[1], [f"tran {step} {g(chain_end)}n 0 {step}"]),
                               (asleep[0], asleep[1], short[2] + [
                                   f"option abstol={g(rb.data()['sleep']['abstol'])} method={t['method']}",
                                   f"tran 0.01n {g(sleep_ns())}n 0 {g(t['max_step'])}n"])):
        out += [*trans, *meas, *[f"let {prefix}_{n} = {n}" for n in names],
                "print " + " ".join(f"{prefix}_{n}" for n in names)]
    return out


def prefixes(n: int) -> list[str]:
    return [AWAKE, NOMINAL] + [f"s{k}" for k in range(n)]


def deck(lib: dict, n: int) -> tuple[str, list[str]]:
    """The session's deck and every name it prints."""
    vdd, (gated, ref) = ngspice.corner(corner())["vdd"], roles()
    circuit = list(dict.fromkeys(s.text for s in lib.values())) + [f"v_drv drv 0 DC {g(vdd)}"]
    chains = [rb.chain(gated, lib, vdd), rb.chain(ref, lib, vdd)]
    short = ([m for c in chains for m in c.meas["short"]], [n for c in chains for n in c.names["short"]],
             [a for c in chains for a in c.alters["sleep"]] + ["alter v_drv dc=0"])
    circuit += [line for c in chains for line in c.circuit]
    lines, meas, names = sleep_bench(gated, lib, vdd)
    circuit += lines + rb.sleep_row(ref, lib, vdd, "DC 0")
    asleep = (meas, names)
    leak = f"-i(v_{sleep_tag(ref)}_vdd)"
    param, last = data()["switch_param"], len(rb.data()["sleep"]["samples"]) - 1
    # mc_source reads the circuit again before each run: the chains' supplies, which one_run
    # switches off for the sleep, are back on at the start of the next.
    control = ["set numdgt=10", f"alterparam {param}=0", "mc_source", *one_run(AWAKE, leak, short, asleep)]
    control += [f"alterparam {ic_param(r)}=$&{AWAKE}_{sleep_tag(gated)}_{r.lower()}_s{last}" for r in sleeping(gated)]
    control += ["mc_source", *one_run(NOMINAL, leak, short, asleep), f"alterparam {param}=1"]
    for k in range(n):
        control += [f"setseed {seed(k)}", "mc_source", *one_run(f"s{k}", leak, short, asleep)]
    control.append(f"shell date +{END}=%s.%N")
    mc = tech.values()["monte_carlo"]
    text = ngspice.deck(f"mismatch spread of the switched row, {n} samples at {mc['models']} (gethra.mismatch)",
                        corner(), circuit, control)
    nominal = ngspice.models_line(corner())
    if nominal not in text:
        raise BenchError(f"the deck has no line {nominal!r} to put the mismatch models in")
    text = text.replace(nominal, models_line(), 1)
    every = [f"{p}_{x}" for p in prefixes(n) for x in ["leak", "start", *short[1], *names]] + [END]
    return text, every


def models_line() -> str:
    """The .lib line of values.toml [monte_carlo] models (the corner's temperature and VDD stay)."""
    return f".lib {tech_lib()} {tech.values()['monte_carlo']['models']}"


def tech_lib() -> Path:
    from gethra import paths
    return paths.kit(ngspice.MODELS)


# ---------------------------------------------------------------- figures

def chain_of(raw: dict, p: str, cfg: rb.Config) -> dict:
    return {f"{e}_s": raw[f"{p}_{cfg.name}_chain_{e}"] for e in ("rise", "fall")}


def run_figures(p: str, raw: dict) -> dict:
    """The figures of one run (prefix `p`) from the printed results."""
    gated, ref = roles()
    tag, times = sleep_tag(gated), sample_times()
    chains = {gated.name: chain_of(raw, p, gated), ref.name: chain_of(raw, p, ref)}
    leak, i = raw[f"{p}_leak"], raw[f"{p}_{tag}_i"]
    rails = {}
    for r in sleeping(gated):
        volts = [raw[f"{p}_{tag}_{r.lower()}_s{j}"] for j in range(len(times))]
        st = rb.settle(times, volts)
        rails[r] = {"samples_V": volts, "final_V": st.final, "settled": st.ok, "settled_at_s": st.settled_at,
                    "why": st.why}
    out = rb.penalty(chains[gated.name], chains[ref.name])
    out.update(sleep_fraction=i / leak if leak > 0 else float("nan"), sleep_i_A=i, leak_A=leak,
               chain=chains, rails=rails)
    return out


def run_problems(name: str, f: dict) -> list[str]:
    """Why a run gives no reading: a rail not settled at the read, a result that is no positive
    finite number."""
    out = [f"{name}: {r} not settled at the read: {v['why']}" for r, v in f["rails"].items() if not v["settled"]]
    checked = {"leak_A": f["leak_A"], "sleep_i_A": f["sleep_i_A"],
               **{f"{c} chain {e}": v for c, ch in f["chain"].items() for e, v in ch.items()}}
    out += [f"{name}: {k} = {v!r} is no positive finite number" for k, v in checked.items()
            if not (isinstance(v, float) and 0 < v < float("inf"))]
    return out


def spread(values: list[float]) -> dict:
    """The least, greatest, mean, median and sample standard deviation (n - 1) of the values."""
    if len(values) < 2:
        raise BenchError(f"a spread needs at least two samples, {len(values)} given")
    return {"least": min(values), "greatest": max(values), "mean": statistics.fmean(values),
            "median": statistics.median(values), "std": statistics.stdev(values)}


def worst(values: dict[int, float]) -> int:
    """The number of the sample with the greatest value (the lowest number among equals)."""
    return max(sorted(values), key=lambda k: values[k])


def outside(values: dict[int, float], lim: float) -> list[int]:
    """The numbers of the samples above the limit (a value that is no number is above it)."""
    return [k for k in sorted(values) if not values[k] <= lim]


def summary(samples: list[dict]) -> dict:
    """For each figure of rowbench.toml [mismatch] limits: its spread, its worst sample, its limit
    at the corner and the samples outside it, by number."""
    out = {}
    for figure, key in data()["limits"].items():
        lim = rb.limit(key, corner())
        if lim is None:
            raise BenchError(f"values.toml [switch] {key} gives no limit at {corner()}")
        values = {s["sample"]: s[figure] for s in samples}
        w = worst(values)
        out[figure] = {"spread": spread(list(values.values())), "worst": {"sample": w, "value": values[w]},
                       "limit": lim, "limit_key": key, "outside": outside(values, lim)}
    return out


def timing(raw: dict, n: int) -> dict:
    """(s) Each run's time from the session's stamps, after the models' load."""
    stamps = [raw[f"{p}_start"] for p in prefixes(n)] + [raw[END]]
    each = [b - a for a, b in zip(stamps, stamps[1:])]
    if any(not x > 0 for x in each):
        raise BenchError("the session's time stamps are not increasing")
    return {"nominal_from_awake_s": each[0], "nominal_s": each[1],
            "per_sample_s": statistics.fmean(each[2:]) if n else None,
            "per_sample_max_s": max(each[2:]) if n else None, "runs_s": stamps[-1] - stamps[0]}


def read(raw: dict, n: int) -> dict:
    """Every run's figures, the spread and the samples outside a limit; BenchError when any run
    gives no reading (every such run named)."""
    missing = [k for k in [f"{p}_{x}" for p in prefixes(n) for x in ("leak", "start")] + [END] if k not in raw]
    if missing:
        raise BenchError(f"the session did not print {len(missing)} results: {missing[:5]}")
    try:
        start, nominal = run_figures(AWAKE, raw), run_figures(NOMINAL, raw)
        samples = [dict(sample=k, seed=seed(k), **run_figures(f"s{k}", raw)) for k in range(n)]
    except KeyError as err:
        raise BenchError(f"the session did not print {err}") from None
    bad = (run_problems("nominal run from awake", start) + run_problems("nominal run", nominal)
           + [p for s in samples for p in run_problems(f"sample {s['sample']}", s)])
    if bad:
        raise BenchError("mismatch run gives no reading: " + "; ".join(bad))
    ic = {r: v["samples_V"][-1] for r, v in start["rails"].items()}
    return {"nominal_from_awake": start, "nominal": nominal, "ic_V": ic, "samples": samples,
            "figures": summary(samples), "timing": timing(raw, n)}


# ---------------------------------------------------------------- running

def cells() -> list[str]:
    gated, ref = roles()
    row = rb.data()["row"]
    return list(dict.fromkeys([row["inv"], row["tap"], *gated.ends, *ref.ends]))


def session(run_dir: Path, n: int | None = None, source=None) -> tuple[dict, float]:
    """One ngspice session of n samples (values.toml mc_samples by default): (every printed
    result, the session's wall time in s)."""
    n = count() if n is None else n
    lib = {c: s for c, s in rb.netlists(corner(), source).items() if c in cells()}
    text, names = deck(lib, n)
    t0 = time.monotonic()
    raw = ngspice.run(text, Path(run_dir), names)
    return raw, time.monotonic() - t0


def run(run_dir: Path, n: int | None = None, source=None) -> dict:
    """The figures of read() from one session, with its wall time."""
    n = count() if n is None else n
    raw, seconds = session(run_dir, n, source)
    out = read(raw, n)
    out["timing"]["session_s"] = seconds
    return out


def sources() -> list[Path]:
    """The files a run reads besides the netlists (its identity, gethra.runid)."""
    return [Path(__file__)] + rb.sources()


def out_file(out_dir: Path | None = None) -> Path:
    from gethra import paths
    mc = tech.values()["monte_carlo"]["models"]
    return (Path(out_dir) if out_dir else paths.ROOT / "docs" / "power_gating") / f"mismatch__{mc}.json"


def document(res: dict, ident: dict, n: int) -> dict:
    gated, ref = roles()
    mc = tech.values()["monte_carlo"]
    return {"corner": corner(), "models": mc["models"], "seed": mc["seed"], "samples_count": n,
            "configs": {"gated": gated.name, "unswitched": ref.name}, "run": ident,
            "how": (f"one ngspice session: two nominal runs ({data()['switch_param']}=0), the first "
                    "asleep from awake rails, its rail voltage at the read the .ic of every later run; "
                    f"then sample k (from 0) by `setseed {mc['seed']} + k` and `mc_source`; every sleep "
                    "bench with SL high from t = 0"),
            "sample_times_s": sample_times(), **res}


def measure(out_dir: Path | None = None, n: int | None = None) -> tuple[dict, Path]:
    """Run the session (build/mismatch) and write its bench file."""
    from gethra import benchfile, charz, paths, runid
    n = count() if n is None else n
    mc = tech.values()["monte_carlo"]
    nets = {c: charz.netlist_for(c, corner()) for c in cells()}
    ident = runid.identify(corner(), sources(), nets, {"monte_carlo": f"{mc['models']} seed {mc['seed']} samples {n}"})
    doc = document(run(paths.build("mismatch"), n), ident, n)
    return doc, benchfile.dump(doc, out_file(out_dir))


def lines(doc: dict) -> list[str]:
    t = doc["timing"]
    out = [f"mismatch at {doc['models']} ({doc['corner']}), {doc['samples_count']} samples, seed {doc['seed']}: "
           f"{t['per_sample_s']:.3g} s per sample (at most {t['per_sample_max_s']:.3g} s), nominal run "
           f"{t['nominal_s']:.3g} s, session {t['session_s']:.3g} s"]
    for figure, f in doc["figures"].items():
        s = f["spread"]
        out.append(f"{figure}: nominal {doc['nominal'][figure]:.4g}; least {s['least']:.4g}, greatest {s['greatest']:.4g}, "
                   f"mean {s['mean']:.4g}, median {s['median']:.4g}, std {s['std']:.3g}; worst sample "
                   f"{f['worst']['sample']} ({f['worst']['value']:.4g}); limit {f['limit']:g} "
                   f"({f['limit_key']}): outside {f['outside'] or 'none'}")
    return out


def main(argv: list[str]) -> int:
    import argparse
    ap = argparse.ArgumentParser(prog="python3 -m gethra.mismatch", description=__doc__.split("\n\n")[0])
    ap.add_argument("--out", type=Path, help="folder of the bench file (default docs/power_gating)")
    args = ap.parse_args(argv)
    doc, path = measure(args.out)
    for line in lines(doc):
        print(line)
    print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, ngspice.SpiceError, KeyError, OSError) as err:
        print(f"gethra.mismatch: FAILED: {err}", file=sys.stderr)
        sys.exit(1)
