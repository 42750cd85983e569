"""The kit cells on Gethra's bench (Gethra specification, section 6.4, second column).

`extract(corner)` runs Magic on the kit GDS at the corner's extraction style of values.toml and
writes build/pex/<corner>/kit/<cell>.spice for every kit cell of gethra/charz.toml [kit_cells]
(never committed). `device_problems(extracted, cell)` compares the extracted devices with the kit's
own netlist ($PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice): the same
models with the same W and L, device for device (as multisets; parallel devices are not merged).
An extraction whose devices differ from the kit netlist is not characterised.
"""
import re
from collections import Counter
from pathlib import Path

from gethra import paths, tech
from gethra.signoff import lvs
from gethra.signoff.run import magic, tcl_script

KIT_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$", re.I)


class KitDeviceError(RuntimeError):
    """The extracted kit cell does not hold the devices of the kit's own netlist."""


def kit_cells() -> list[str]:
    from gethra import charz
    return list(charz.data()["kit_cells"])


def out_dir(corner: str, root: Path | None = None) -> Path:
    return (Path(root) if root else paths.BUILD / "pex") / corner / "kit"


def netlists(corner: str, root: Path | None = None) -> dict[str, Path]:
    """The kit cells' netlists at a corner, extracted again when one is missing or older than the
    script or module that extracts it."""
    cells = kit_cells()
    found = {cell: out_dir(corner, root) / f"{cell}.spice" for cell in cells}
    made_by = max(f.stat().st_mtime for f in (Path(__file__), Path(__file__).with_name("kit_extract.tcl")))
    if all(p.is_file() and p.stat().st_mtime >= made_by for p in found.values()):
        return found
    return extract(corner, cells, root)


def extract(corner: str, cells: list[str] | None = None, root: Path | None = None,
            timeout: int = 300) -> dict[str, Path]:
    """Extract the kit cells at the corner's style; returns cell -> netlist (devices checked)."""
    cells = cells or kit_cells()
    style = tech.values()["corners"][corner]["extract"]
    run_dir = out_dir(corner, root)
    run_dir.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        (run_dir / f"{cell}.spice").unlink(missing_ok=True)
    script = tcl_script(run_dir / "kit_extract.tcl",
                        {"gds": paths.kit(KIT_GDS), "cells": " ".join(cells), "style": style},
                        "kit_extract.tcl")
    log = magic(script, run_dir, run_dir / "kit_extract.log", timeout)
    out = {}
    for cell in cells:
        netlist = run_dir / f"{cell}.spice"
        if f"GETHRA_KIT_EXTRACTED {cell}" not in log or not netlist.is_file():
            raise lvs.Undecided(f"Magic extraction of kit cell {cell} did not finish "
                                f"(log {run_dir / 'kit_extract.log'})")
        problems = device_problems(netlist.read_text(), cell)
        if problems:
            raise KitDeviceError(f"{netlist}: " + "; ".join(problems))
        out[cell] = netlist
    return out


def spice_number(text: str) -> float:
    m = NUMBER.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get((m.group(2) or "").lower(), 1.0)


def devices(netlist: str, cell: str) -> Counter:
    """(model, W um, L um) of every device line of `.subckt cell`, counted."""
    text = re.sub(r"\n\+", " ", netlist)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise lvs.Undecided(f"no .subckt {cell} in the netlist")
    found = Counter()
    for line in m.group(0).splitlines()[1:-1]:
        words = line.split()
        if not words or words[0][0].upper() not in "XM":
            continue
        model = next((w for w in words if w.startswith("sky130_fd_pr__")), None)
        params = dict(w.split("=", 1) for w in words if "=" in w)
        if model is None or "w" not in params or "l" not in params:
            raise lvs.Undecided(f"{cell}: device line not understood: {line.strip()}")
        found[(model, _um(params["w"]), _um(params["l"]))] += 1
    return found


def _um(text: str) -> float:
    """A width or length in um: the kit netlist writes 650000u (650000e-6), Magic 0.65."""
    return round(spice_number(text), 4)


def device_problems(extracted: str, cell: str, reference: str | None = None) -> list[str]:
    """Differences between the extracted devices and the kit netlist's (empty when equal)."""
    reference = reference if reference is not None else paths.kit(KIT_SPICE).read_text()
    got, want = devices(extracted, cell), devices(reference, cell)
    if not want:
        return [f"the kit netlist holds no device of {cell}"]
    out = [f"{n} x {d} in the kit netlist, {got.get(d, 0)} extracted" for d, n in want.items() if got.get(d, 0) != n]
    out += [f"{n} x {d} extracted, not in the kit netlist" for d, n in got.items() if d not in want]
    return out
