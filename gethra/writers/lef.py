"""LEF writer: one MACRO per cell, pins from the shapes of each port's net, obstructions from the
other routing shapes. SITE is the template's (the kit tech LEF's unithd)."""
from pathlib import Path

from gethra import tech
from gethra.geometry import Cell

CLASS = {"tap": "CORE WELLTAP", "railtie": "CORE"}
ROUTING = ("li1", "met1", "met2")


def _f(v_nm: int) -> str:
    return f"{v_nm / 1000:.3f}"


def _rect_line(r) -> str:
    return f"        RECT {_f(r.x0)} {_f(r.y0)} {_f(r.x1)} {_f(r.y1)} ;"


def _lef_layer(magic_type: str) -> str | None:
    return tech.layers()["lef"].get(magic_type)


def pin_shapes(cell: Cell, net: str, label_layer: str) -> dict[str, list]:
    """Shapes of a port: every rectangle of its net on a LEF layer (the label's, for the wells)."""
    out: dict[str, list] = {}
    for r in cell.rects():
        layer = _lef_layer(r.layer)
        if layer and r.net == net and (layer in ROUTING or r.layer == label_layer):
            out.setdefault(layer, []).append(r)
    if not out:
        out[_lef_layer(label_layer)] = [lab.rect for lab in cell.labels if lab.text == net]
    return out


def _pin(cell: Cell, lab) -> list[str]:
    p = lab.port
    direction = {"inout": "INOUT", "input": "INPUT", "output": "OUTPUT"}[p.direction]
    lines = [f"  PIN {lab.text}", f"    DIRECTION {direction} ;", f"    USE {p.use.upper()} ;"]
    if lab.rect.layer in ("nwell", "pwell"):
        shapes = {_lef_layer(lab.rect.layer): [lab.rect]}
    else:
        shapes = pin_shapes(cell, lab.text, lab.rect.layer)
    lines.append("    PORT")
    for layer in sorted(shapes):
        lines.append(f"      LAYER {layer} ;")
        lines.extend(_rect_line(r) for r in sorted(shapes[layer], key=lambda r: r.box))
    lines += ["    END", f"  END {lab.text}"]
    return lines


def _obs(cell: Cell) -> list[str]:
    pins = {lab.text for lab in cell.ports()}
    obs: dict[str, list] = {}
    for r in cell.rects():
        layer = _lef_layer(r.layer)
        if layer in ROUTING and r.net not in pins:
            obs.setdefault(layer, []).append(r)
    if not obs:
        return []
    lines = ["  OBS"]
    for layer in sorted(obs):
        lines.append(f"      LAYER {layer} ;")
        lines.extend(_rect_line(r) for r in sorted(obs[layer], key=lambda r: r.box))
    return lines + ["  END"]


def lef_text(cell: Cell) -> str:
    function = cell.name.split("__")[1].rsplit("_", 1)[0]
    site = tech.template()["site"]["name"]
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", f"  CLASS {CLASS.get(function, 'CORE')} ;",
             "  ORIGIN 0.000 0.000 ;", f"  FOREIGN {cell.name} 0.000 0.000 ;",
             f"  SIZE {_f(cell.width)} BY {_f(cell.height)} ;", "  SYMMETRY X Y ;", f"  SITE {site} ;"]
    for lab in cell.ports():
        lines += _pin(cell, lab)
    lines += _obs(cell)
    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(cell: Cell, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(lef_text(cell))
    return path
