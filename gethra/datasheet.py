"""Datasheets (Gethra specification, section 4.6) and the spine report (docs/spine.md).

`python3 -m gethra.datasheet` writes docs/datasheets/<cell>.md for every cell and docs/spine.md,
reading the committed Liberty files, the cells' geometry and the kit's Liberty of the same
conditions. Every figure names the file and run it comes from.
"""
import re
import subprocess
import sys
from pathlib import Path

from gethra import cells, liberty, paths, tech

DOCS = paths.ROOT / "docs"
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


def kit_cell(lib_path: Path, cell: str) -> liberty.Group:
    """The cell group of a kit Liberty file, parsed alone (the file is large)."""
    text = lib_path.read_text()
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


def commit() -> str:
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=paths.ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def corners() -> list[str]:
    return [c for c, v in tech.values()["corners"].items() if v["in_ci"]]


def kit_lib(corner: str) -> Path:
    name = tech.values()["corners"][corner]["kit_liberty"]
    return paths.kit(f"sky130A/libs.ref/sky130_fd_sc_hd/lib/{name}.lib")


def _fmt(x: float) -> str:
    return f"{x:.5g}"


def comparison_table(kit_name: str) -> list[str]:
    """Gethra's INV beside the kit cell at the compare point, per CI corner."""
    v = tech.values()["characterisation"]
    lines = [f"| figure | " + " | ".join(f"Gethra {c} | {kit_name} {c}" for c in corners()) + " |",
             "|---|" + "---|---|" * len(corners())]
    cols = []
    for c in corners():
        ours = figures(liberty.read(paths.VIEWS / "lib" / f"gethra_mt__{c}.lib").one("cell", "gethra_mt__inv_1"), "Y", "A")
        theirs = figures(kit_cell(kit_lib(c), kit_name), "Y", "A")
        cols.append((ours, theirs))
    rows = [("area (um^2)", "area")] + [(f"{k} ({UNITS[k]})", k) for k in FIGURES] + \
           [("input capacitance A (pF)", "capacitance"), ("cell_leakage_power (nW)", "cell_leakage_power")]
    for label, key in rows:
        lines.append(f"| {label} | " + " | ".join(f"{_fmt(o[key])} | {_fmt(t[key])}" for o, t in cols) + " |")
    lines.append("")
    lines.append(f"Compare point: input slew {v['compare_slew_ns']} ns, load {v['compare_load_pf']} pF "
                 "(values.toml [characterisation]); kit values are read from the kit Liberty of the same "
                 "conditions and interpolated bilinearly where the point is not on the kit's table indices "
                 "(the kit ss tables use other indices).")
    return lines


def spine_report() -> str:
    kit_names = [c for c in corners()]
    lib_names = ", ".join(f"`views/lib/gethra_mt__{c}.lib`" for c in corners())
    kits = ", ".join(f"`{tech.values()['corners'][c]['kit_liberty']}.lib`" for c in kit_names)
    lines = [
        "# Spine report: gethra_mt__inv_1 beside sky130_fd_sc_hd__inv_1",
        "",
        f"Made by `python3 -m gethra.datasheet` at commit {commit()}, from {lib_names} (written by "
        "`make lib`: `python3 -m gethra.charz lib`, ngspice on the Magic extraction with parasitic "
        "capacitance at each corner's style, tt `ngspice()` and ss `ngspice(hrhc)`) and from the kit "
        f"Liberty files {kits} under `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/`.",
        "",
    ]
    lines += comparison_table("sky130_fd_sc_hd__inv_1")
    lines += [
        "",
        "Energy: Liberty internal energy per output edge (the kit's convention: supply energy less the",
        "energy of the load's charge). Leakage: mean of the two input states, the states themselves are",
        "in the Liberty file. Both cells are 3 sites (1.38 x 2.72 um).",
        "",
        "The two columns come from different benches: Gethra's from its own ngspice runs on an",
        "extraction with capacitance only (no wire resistance), the kit's from the kit's own",
        "characterisation. An ngspice bench of this kind was seen 12 to 33 % off the kit Liberty on kit",
        "cells (the tool facts measured on this kind of machine), so a smaller difference says little.",
        "",
        "Not measured here: the kit cell on Gethra's own bench from a Magic extraction of its layout",
        "(Gethra specification, section 6.4, second column), the speed penalty against an unswitched row",
        "and sleep current; these stay on the unmet list. The Gethra pFET is pfet_01v8_lvt at its",
        "0.35 um minimum length, where the kit cell uses pfet_01v8_hvt at 0.15 um.",
        "",
    ]
    return "\n".join(lines)


def datasheet(cell) -> str:
    lines = [f"# {cell.name}", "", DESCRIPTION[cell.name], "",
             f"Size {cell.width / 1000:.2f} x {cell.height / 1000:.2f} um "
             f"({cell.width // round(tech.template()['site']['pitch'] * 1000)} sites of "
             f"`{tech.template()['site']['name']}`), area {cell.width * cell.height / 1e6:.4f} um^2.", "",
             "| pin | use | direction | layer |", "|---|---|---|---|"]
    for lab in cell.ports():
        lines.append(f"| {lab.text} | {lab.port.use} | {lab.port.direction} | {lab.rect.layer} |")
    lines.append("")
    if cell.name == "gethra_mt__inv_1":
        lines += [f"Figures at the compare point, read from the committed Liberty files (made by "
                  f"`make lib` from the extracted netlist; datasheet written by `python3 -m gethra.datasheet` "
                  f"at commit {commit()}):", ""]
        lines += comparison_table("sky130_fd_sc_hd__inv_1")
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
