"""Kit XOR gate (Gethra specification, section 7.6; checklist id gate.xor_kit).

Each Gethra cell GDS (build/gds/gethra_mt__*.gds) is compared by KLayout with every cell of the
kit's sky130_fd_sc_hd GDS on diffusion, poly and met1 (layers.toml [gds] diff, poly, met1), after
moving both to the origin of the bounding box of those three layers, in orientations r0, r180, m0
and m90 (gethra/xor_kit_klayout.py). Cells whose boxes differ in size are unequal (their XOR cannot
be empty), so only same-size pairs are XORed. Equal = XOR empty on all three layers.

The gate fails when any Gethra cell equals a kit cell, when the kit file holds no sky130_fd_sc_hd
cell, when a Gethra file has no shape on the three layers, and when the control fails: a kit cell
(sky130_fd_sc_hd__inv_1) copied at run time into build/xor_kit/control/ must be reported equal to
itself in the same KLayout run.

Run: python3 -m gethra.xor_kit [GDS ...]   (default: build/gds/gethra_mt__*.gds)
"""
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from gethra import LIBRARY, paths, tools
from gethra.tech import layers

KIT_GDS = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
KIT_PREFIX = "sky130_fd_sc_hd__"
CONTROL = "sky130_fd_sc_hd__inv_1"
LAYERS = ("diff", "poly", "met1")
GDS_GLOB = f"{LIBRARY}__*.gds"     # the Gethra cell GDS the gate compares, under build/gds
SCRIPT = Path(__file__).with_name("xor_kit_klayout.py")


class XorError(RuntimeError):
    """KLayout did not give a complete answer: the gate cannot decide, so it fails."""


def gds_layers() -> list[list[int]]:
    return [list(layers()["gds"][name]) for name in LAYERS]


def compare(files: list[Path], kit_gds: Path, run_dir: Path) -> dict:
    """Run KLayout on the files against the kit GDS; returns its parsed result."""
    tools.require("klayout")
    for path in [kit_gds, *files]:
        if not Path(path).is_file():
            raise paths.MissingInput(f"GDS missing: {path}")
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / "xor_kit.json"
    out.unlink(missing_ok=True)
    request = {"kit": str(Path(kit_gds).resolve()), "files": [str(Path(f).resolve()) for f in files],
               "layers": gds_layers(), "out": str(out.resolve())}
    req = run_dir / "request.json"
    req.write_text(json.dumps(request, indent=1))
    cmd = ["klayout", "-b", "-r", str(SCRIPT), "-rd", f"request={req.resolve()}"]
    done = tools.run(cmd, run_dir, log=run_dir / "klayout.log")
    if done.returncode != 0 or not out.is_file():
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise XorError(f"KLayout XOR failed (exit {done.returncode}): " + " | ".join(tail))
    result = json.loads(out.read_text())
    if len(result.get("files", [])) != len(files) or "kit_cells" not in result:
        raise XorError(f"KLayout XOR result incomplete: {out}")
    return result


def copy_kit_cell(kit_gds: Path, name: str, dest: Path) -> Path:
    """Copy one kit cell (with its subcells) byte for byte into a GDS file of its own."""
    import gdstk
    cells = gdstk.read_rawcells(kit_gds)
    if name not in cells:
        raise paths.MissingInput(f"kit cell {name} not in {kit_gds}")
    unit, precision = gdstk.gds_units(kit_gds)
    lib = gdstk.Library(name=name, unit=unit, precision=precision)
    lib.add(cells[name], *cells[name].dependencies(True))
    dest.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(dest)
    return dest


@dataclass
class Verdict:
    problems: list[str] = field(default_factory=list)
    lines: list[str] = field(default_factory=list)

    @property
    def passed(self) -> bool:
        return not self.problems

    @property
    def text(self) -> str:
        status = "PASS" if self.passed else "FAIL"
        return "\n".join(self.lines + [f"- problem: {p}" for p in self.problems]
                         + [f"kit XOR gate: {status}"]) + "\n"


def _describe(cell: dict) -> str:
    equal = ", ".join(f"{e['kit_cell']} ({e['orientation']})" for e in cell["equal"]) or "none"
    text = (f"{cell['cell']}: {cell['size_um'][0]:.3f} x {cell['size_um'][1]:.3f} um, "
            f"shapes {'/'.join(map(str, cell['shapes']))}, "
            f"{len(cell['same_size'])} same-size kit cells XORed, equal to: {equal}")
    if cell["same_size"]:
        near = min(cell["same_size"], key=lambda p: sum(p["xor_area_um2_r0"]))
        areas = "/".join(f"{a:.4f}" for a in near["xor_area_um2_r0"])
        text += f"; least XOR (r0) {near['kit_cell']}: {areas} um2"
    return text


def judge(result: dict, files: list[Path]) -> Verdict:
    """The gate's verdict on a KLayout result holding the control file first, then the files.
    Per cell, 'shapes' counts merged polygons on diff/poly/met1 and 'least XOR' names the
    same-size kit cell with the smallest XOR area in orientation r0 (um2 per layer)."""
    v = Verdict()
    names = result["kit_cell_names"]
    n_kit = sum(n.startswith(KIT_PREFIX) for n in names)
    v.lines.append(f"kit cells compared: {result['kit_cells']} ({n_kit} named {KIT_PREFIX}*, "
                   f"{result['kit_cells_with_shapes']} with shapes on {'/'.join(LAYERS)})")
    if n_kit == 0:
        v.problems.append(f"the kit file holds no {KIT_PREFIX}* cell: nothing was compared")
    elif result["kit_cells_with_shapes"] == 0:
        v.problems.append(f"no kit cell has a shape on {'/'.join(LAYERS)}: nothing was compared")
    control, *rest = result["files"]
    ok = any(e["kit_cell"] == CONTROL and e["orientation"] == "r0"
             for c in control["cells"] for e in c["equal"])
    v.lines += [f"control (copy of {CONTROL}): {_describe(c)}" for c in control["cells"]]
    if not ok:
        v.problems.append(f"control: the copy of {CONTROL} was not reported equal to itself")
    for path, entry in zip(files, rest):
        if not entry["cells"]:
            v.problems.append(f"{path.name}: no top cell")
        for cell in entry["cells"]:
            v.lines.append(_describe(cell))
            if not any(cell["shapes"]):
                v.problems.append(f"{cell['cell']}: no shape on {'/'.join(LAYERS)}: nothing to compare")
            for e in cell["equal"]:
                v.problems.append(f"{cell['cell']} equals kit cell {e['kit_cell']} ({e['orientation']})")
    return v


def gethra_gds() -> list[Path]:
    return sorted(paths.BUILD.joinpath("gds").glob(GDS_GLOB))


def gate(files: list[Path] | None = None, kit_gds: Path | None = None,
         run_dir: Path | None = None) -> Verdict:
    """Run the gate on the files (default: every Gethra cell GDS under build/gds)."""
    files = [Path(f) for f in (gethra_gds() if files is None else files)]
    if not files:
        raise paths.MissingInput(f"no Gethra cell GDS under {paths.BUILD / 'gds'} (make cells first)")
    kit_gds = Path(kit_gds) if kit_gds else paths.kit(KIT_GDS)
    run_dir = run_dir or paths.build("xor_kit")
    control = copy_kit_cell(kit_gds, CONTROL, run_dir / "control" / f"{CONTROL}.gds")
    result = compare([control, *files], kit_gds, run_dir)
    verdict = judge(result, files)
    (run_dir / "report.txt").write_text(verdict.text)
    return verdict


def main(argv: list[str]) -> int:
    try:
        verdict = gate([Path(a) for a in argv] or None)
    except (paths.MissingInput, XorError, tools.ToolFailed) as err:
        print(f"kit XOR gate: FAIL: {err}", file=sys.stderr)
        return 1
    print(verdict.text, end="")
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
