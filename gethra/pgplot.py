"""The plots of the paper's sweep (Gethra specification, section 6.1) for docs/power_gating.md: delay
degradation and Veff drop against WH/WL, and against CV/CO, one line per CI corner, drawn with
matplotlib's Agg canvas from the committed bench files. The PNG carries no software or date stamp
(metadata Software None), so drawing it again from the same files gives the same bytes on the same
matplotlib; each plot's title names the runs (corner, commit, date) and the command.
"""
import io

from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from gethra import tech
from gethra.pgdata import ReportError, data

AXES = {"wh": ("wh_over_wl", "WH / WL", "CV / CO"), "cv": ("cv_over_co", "CV / CO", "WH / WL")}
MARKERS = ("o", "s", "^", "v", "D")


def points(doc: dict, config: str, sweep: str) -> list[dict]:
    return [p for p in doc["sweep"][config]["points"] if p["sweep"] == sweep]


def run_title(docs: dict[str, dict]) -> str:
    return "; ".join(f"{c}: commit {d['run']['commit']}, {d['run']['date']}" for c, d in docs.items())


def draw(docs: dict[str, dict], config: str, sweep: str) -> bytes:
    """The PNG of one sweep: two panels (delay degradation, Veff drop), one line per corner, the
    reference figure of values.toml [reference_figures] as a dashed line (comparison only)."""
    key, xlabel, other = AXES[sweep]
    ref = tech.values()["reference_figures"]
    p = data()["plots"]
    fig = Figure(figsize=(p["width_in"], p["height_in"]), dpi=p["dpi"])
    FigureCanvasAgg(fig)
    axes = fig.subplots(1, 2)
    panels = (("degradation", "delay degradation (%)", ref["delay_degradation_max"]),
              ("veff_drop", "Veff drop, 1 - Veff / VDD (%)", ref["veff_drop_max"]))
    for ax, (fig_key, ylabel, paper) in zip(axes, panels):
        for i, (corner, doc) in enumerate(docs.items()):
            pts = points(doc, config, sweep)
            ax.plot([q[key] for q in pts], [100 * q[fig_key] for q in pts], marker=MARKERS[i % len(MARKERS)],
                    label=corner)
        ax.axhline(100 * paper, linestyle="--", color="grey",
                   label=f"paper at WH/WL {ref['wh_over_wl']:g}, CV/CO {ref['cv_over_co']:g}")
        ax.axvline(ref[key], linestyle=":", color="grey")
        ax.set_xscale("symlog", linthresh=1.0) if sweep == "cv" else ax.set_xscale("log")
        ax.set_xlabel(f"{xlabel} ({other} = {ref['cv_over_co' if sweep == 'wh' else 'wh_over_wl']:g})")
        ax.set_ylabel(ylabel)
        ax.grid(True, which="both", linewidth=0.3)
        ax.legend(fontsize=7)
    cmd = data()["commands"]["rowbench"].format(corner="<corner>")
    fig.suptitle(f"The paper's sweep against {xlabel}, {config} row, extracted slices\n"
                 f"{cmd}: {run_title(docs)}", fontsize=8)
    fig.tight_layout()
    out = io.BytesIO()
    fig.savefig(out, format="png", metadata={"Software": None})
    png = out.getvalue()
    if len(png) >= p["max_bytes"]:
        raise ReportError(f"the {sweep} plot is {len(png)} bytes, pgreport.toml [plots] max_bytes {p['max_bytes']}")
    return png
