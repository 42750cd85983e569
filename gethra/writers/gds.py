"""GDS writer: maps each Magic type to its mask layers (gethra/tech/layers.toml) and streams the
result through gdstk, which is used only to write the file."""
from pathlib import Path

import gdstk

from gethra import tech
from gethra.geometry import Cell, Rect

UM = 1e-3  # nm to um


def mask_rects(r: Rect) -> list[tuple[str, Rect]]:
    """The mask-layer rectangles that one drawn rectangle stands for."""
    lm = tech.layers()
    if r.layer in lm["hints"]:
        return [(r.layer, r)]
    t = lm["types"][r.layer]
    out = []
    for mask in t["gds"]:
        if mask == t.get("cut"):
            out.append((mask, r.grown(-round(t["cut_shrink"] * 1000))))
        else:
            out.append((mask, r))
    return out


def _rect(mask: str, r: Rect) -> gdstk.Polygon:
    layer, datatype = tech.layers()["gds"][mask]
    return gdstk.rectangle((r.x0 * UM, r.y0 * UM), (r.x1 * UM, r.y1 * UM), layer=layer, datatype=datatype)


def _labels(gcell: gdstk.Cell, cell: Cell) -> None:
    lab_map = tech.layers()["labels"]
    for lab in cell.labels:
        text_ld, pin_ld = lab_map[lab.rect.layer]["text"], lab_map[lab.rect.layer]["pin"]
        r = lab.rect
        centre = ((r.x0 + r.x1) / 2 * UM, (r.y0 + r.y1) / 2 * UM)
        gcell.add(gdstk.Label(lab.text, centre, layer=text_ld[0], texttype=text_ld[1]))
        if lab.port:
            gcell.add(gdstk.rectangle((r.x0 * UM, r.y0 * UM), (r.x1 * UM, r.y1 * UM),
                                      layer=pin_ld[0], datatype=pin_ld[1]))


_REF = {"N": (0, False), "FS": (0, True), "FN": (180, True), "S": (180, False)}


def _reference(gcells: dict, inst) -> gdstk.Reference:
    rotation, reflect = _REF[inst.orient]
    w, h = inst.cell.width, inst.cell.height
    ox = inst.x + (w if inst.orient in ("FN", "S") else 0)
    oy = inst.y + (h if inst.orient in ("FS", "S") else 0)
    return gdstk.Reference(gcells[inst.cell.name], (ox * UM, oy * UM),
                           rotation=rotation * 3.141592653589793 / 180, x_reflection=reflect)


def gds_cell(cell: Cell, gcells: dict) -> gdstk.Cell:
    g = gdstk.Cell(cell.name)
    for r in cell.rects():
        for mask, mr in mask_rects(r):
            g.add(_rect(mask, mr))
    g.add(_rect("boundary", Rect("boundary", 0, 0, cell.width, cell.height)))
    _labels(g, cell)
    for inst in cell.instances:
        g.add(_reference(gcells, inst))
    return g


def write(cell: Cell, path: Path) -> Path:
    """Write the cell and its hierarchy to one GDS file."""
    lib = gdstk.Library("gethra_mt", unit=1e-6, precision=1e-9)
    gcells: dict = {}
    for c in cell.subcells() + [cell]:
        gcells[c.name] = gds_cell(c, gcells)
        lib.add(gcells[c.name])
    path.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(path))
    return path
