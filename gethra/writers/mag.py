"""Magic .mag writer (magscale 1 2: one unit is 5 nm).

Paint is written per Magic type; implant layers go out as MASKHINTS_<layer> properties, so that
Magic's own GDS of the .mag carries exactly the implants that Gethra drew.
"""
from pathlib import Path

from gethra import tech
from gethra.geometry import Cell, Instance

UNIT_NM = 5
# Any fixed value: Magic compares a use's timestamp with the child file's, so all files share one.
TIMESTAMP = 1765929600

_TRANSFORM = {"N": (1, 0, 0, 1), "FS": (1, 0, 0, -1), "FN": (-1, 0, 0, 1), "S": (-1, 0, 0, -1)}


def units(v_nm: int) -> int:
    if v_nm % UNIT_NM:
        raise ValueError(f"{v_nm} nm is not a whole Magic unit of {UNIT_NM} nm")
    return v_nm // UNIT_NM


def _box(r) -> str:
    return " ".join(str(units(v)) for v in r.box)


def _paint(cell: Cell) -> list[str]:
    hints = tech.layers()["hints"]
    by_type: dict[str, list] = {}
    for r in cell.rects():
        if r.layer not in hints:
            by_type.setdefault(r.layer, []).append(r)
    lines = []
    for layer in sorted(by_type):
        if layer not in tech.layers()["types"]:
            raise ValueError(f"{cell.name}: layer {layer!r} is not in the layer map")
        lines.append(f"<< {layer} >>")
        lines.extend(f"rect {_box(r)}" for r in sorted(by_type[layer], key=lambda r: r.box))
    return lines


def _use(inst: Instance) -> list[str]:
    a, b, d, e = _TRANSFORM[inst.orient]
    w, h = inst.cell.width, inst.cell.height
    c = inst.x + (w if a < 0 else 0)
    f = inst.y + (h if e < 0 else 0)
    return [f"use {inst.cell.name}  {inst.name}", f"timestamp {TIMESTAMP}",
            f"transform {a} {b} {units(c)} {d} {e} {units(f)}",
            f"box 0 0 {units(w)} {units(h)}"]


def _labels(cell: Cell) -> list[str]:
    lines = []
    for lab in cell.labels:
        lines.append(f"flabel {lab.rect.layer} s {_box(lab.rect)} 0 FreeSans 100 0 0 0 {lab.text}")
        if lab.port:
            p = lab.port
            direction = "bidirectional" if p.direction == "inout" else p.direction
            lines.append(f"port {p.index} nsew {p.use} {direction}")
    return ["<< labels >>"] + lines if lines else []


def _properties(cell: Cell) -> list[str]:
    lines = [f"string FIXED_BBOX 0 0 {units(cell.width)} {units(cell.height)}"]
    hints = tech.layers()["hints"]
    for layer, name in hints.items():
        rects = sorted((r for r in cell.rects() if r.layer == layer), key=lambda r: r.box)
        if rects:
            lines.append(f"string MASKHINTS_{name} " + " ".join(_box(r) for r in rects))
    for key, value in sorted(cell.props.items()):
        lines.append(f"string {key} {value}")
    return ["<< properties >>"] + lines


def mag_text(cell: Cell) -> str:
    lines = ["magic", "tech sky130A", "magscale 1 2", f"timestamp {TIMESTAMP}"]
    lines += _paint(cell)
    for inst in cell.instances:
        lines += _use(inst)
    lines += _labels(cell) + _properties(cell) + ["<< end >>"]
    return "\n".join(lines) + "\n"


def write(cell: Cell, folder: Path) -> list[Path]:
    """Write the cell and every cell below it, one .mag file each."""
    folder.mkdir(parents=True, exist_ok=True)
    out = []
    for c in cell.subcells() + [cell]:
        path = folder / f"{c.name}.mag"
        path.write_text(mag_text(c))
        out.append(path)
    return out
