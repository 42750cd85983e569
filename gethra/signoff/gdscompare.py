"""The two GDS writers must agree (Gethra specification, section 2.3): Magic's GDS of each written
.mag is compared with Gethra's gdstk GDS by a KLayout XOR of every layer, and by their labels."""
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from gethra.signoff.run import HERE, magic, run, tcl_script, tool


class Undecided(RuntimeError):
    pass


@dataclass
class XorResult:
    cell: str
    layers: dict = field(default_factory=dict)      # "L/D" -> xor area in dbu^2
    shapes: dict = field(default_factory=dict)      # "L/D" -> (merged shapes in Magic's, in Gethra's)
    only_magic: list = field(default_factory=list)  # labels
    only_gethra: list = field(default_factory=list)

    @property
    def equal(self) -> bool:
        return not any(self.layers.values()) and not self.only_magic and not self.only_gethra


def magic_gds(cells: list[str], mag_dir: Path, run_dir: Path) -> Path:
    """Magic writes GDS of each cell from its .mag into run_dir."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for f in mag_dir.glob("*.mag"):
        shutil.copy(f, run_dir / f.name)
    script = tcl_script(run_dir / "gds.tcl", {"cells": " ".join(cells), "outdir": str(run_dir)},
                        "magic_gds.tcl")
    log = magic(script, run_dir, run_dir / "magic_gds.log")
    missing = [c for c in cells if f"GETHRA_GDS_WRITTEN {c}" not in log]
    if missing:
        raise Undecided(f"Magic wrote no GDS for {missing}")
    return run_dir


def xor(cell: str, magic_gds_file: Path, gethra_gds_file: Path, run_dir: Path) -> XorResult:
    out = run([tool("klayout"), "-b", "-r", str(HERE / "xor_gds.py"), "-rd", f"a={magic_gds_file.resolve()}",
               "-rd", f"b={gethra_gds_file.resolve()}", "-rd", f"cell={cell}"],
              run_dir, run_dir / f"xor_{cell}.log")
    return parse_xor(cell, out)


def parse_xor(cell: str, out: str) -> XorResult:
    if "GETHRA_XOR_DONE" not in out or "GETHRA_XOR_ERROR" in out:
        raise Undecided(f"KLayout XOR of {cell} did not finish: {out[-400:]}")
    r = XorResult(cell)
    for layer, area, na, nb in re.findall(
            r"^GETHRA_XOR (\d+/\d+) xor_dbu2=(\d+) a_shapes=(\d+) b_shapes=(\d+)", out, re.M):
        r.layers[layer] = int(area)
        r.shapes[layer] = (int(na), int(nb))
    if not r.layers:
        raise Undecided(f"KLayout XOR of {cell} compared no layer")
    r.only_magic = re.findall(r"^GETHRA_XOR_LABEL only_a (.*)$", out, re.M)
    r.only_gethra = re.findall(r"^GETHRA_XOR_LABEL only_b (.*)$", out, re.M)
    return r
