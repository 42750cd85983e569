"""LEF check (Gethra specification, sections 7.5 and 8): the committed LEF of a cell equals the LEF
regenerated from its generator, every pin RECT lies on drawn geometry of the same layer and net,
and SIZE and SITE are the cell's and the template's.

A missing LEF raises MissingInput and a LEF line that cannot be read raises Garbled: neither is
ever a pass. `check` returns the list of problems found; an empty list is a pass.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from gethra import tech
from gethra.geometry import Cell, Rect
from gethra.paths import MissingInput
from gethra.writers import lef as lef_writer


class Garbled(ValueError):
    """A LEF line that the check cannot read."""


@dataclass
class Macro:
    name: str
    size: tuple[int, int] | None = None                 # nanometres
    site: str | None = None
    pins: dict = field(default_factory=dict)            # pin -> list of (layer, Rect)


# The statements a Gethra cell LEF is made of (gethra/writers/lef.py); any other line is garbled.
KEYWORDS = {"VERSION", "BUSBITCHARS", "DIVIDERCHAR", "MACRO", "CLASS", "ORIGIN", "FOREIGN", "SIZE",
            "SYMMETRY", "SITE", "PIN", "DIRECTION", "USE", "PORT", "LAYER", "RECT", "OBS", "END"}
ENDS_WITH_SEMICOLON = KEYWORDS - {"MACRO", "PIN", "PORT", "OBS", "END"}
_NUM = r"(-?\d+(?:\.\d+)?)"
_RECT = re.compile(rf"^RECT\s+{_NUM}\s+{_NUM}\s+{_NUM}\s+{_NUM}\s*;$")
_SIZE = re.compile(rf"^SIZE\s+{_NUM}\s+BY\s+{_NUM}\s*;$")


def _nm(text: str, line: str) -> int:
    value = float(text) * 1000
    if abs(value - round(value)) > 1e-6:
        raise Garbled(f"value {text} is not a whole nanometre in: {line}")
    return round(value)


def _name(line: str) -> str:
    parts = line.split()
    if len(parts) != 2:
        raise Garbled(f"unreadable line: {line}")
    return parts[1]


def read_lef(path: Path) -> Macro:
    if not Path(path).is_file():
        raise MissingInput(f"LEF missing: {path}")
    return parse_lef(Path(path).read_text())


def parse_lef(text: str) -> Macro:
    """The one MACRO of a cell LEF: SIZE, SITE and the RECTs of each PIN. RECT, SIZE, SITE and
    LAYER lines must be whole and well formed."""
    macro, pin, layer, closed = None, None, None, False
    for raw in text.replace("\r\n", "\n").split("\n"):
        line = raw.strip()
        word = line.split(" ", 1)[0]
        if line and word not in KEYWORDS:
            raise Garbled(f"unknown LEF statement: {line}")
        if word in ENDS_WITH_SEMICOLON and (len(line.split()) < 3 or not line.endswith(" ;")):
            raise Garbled(f"unfinished LEF statement: {line}")
        if word == "END" and macro is not None and line.split()[1:] == [macro.name]:
            closed = True
        if word == "MACRO":
            if macro is not None:
                raise Garbled("more than one MACRO in a cell LEF")
            macro = Macro(_name(line))
        elif macro is None or not line:
            continue
        elif word == "SIZE":
            m = _SIZE.match(line)
            if not m:
                raise Garbled(f"unreadable SIZE line: {line}")
            macro.size = (_nm(m.group(1), line), _nm(m.group(2), line))
        elif word == "SITE":
            parts = line.split()
            if len(parts) != 3 or parts[2] != ";":
                raise Garbled(f"unreadable SITE line: {line}")
            macro.site = parts[1]
        elif word == "PIN":
            pin, layer = _name(line), None
            macro.pins[pin] = []
        elif word == "END" and pin is not None and line.split()[1:] == [pin]:
            pin = None
        elif word == "LAYER":
            m = re.match(r"^LAYER\s+(\S+)\s*;$", line)
            if not m:
                raise Garbled(f"unreadable LAYER line: {line}")
            layer = m.group(1)
        elif word == "RECT":
            m = _RECT.match(line)
            if not m or layer is None:
                raise Garbled(f"unreadable RECT line: {line}")
            x0, y0, x1, y1 = (_nm(g, line) for g in m.groups())
            try:
                rect = Rect(layer, x0, y0, x1, y1, pin or "")
            except ValueError as e:
                raise Garbled(f"empty or inverted RECT: {line}") from e
            if pin is not None:
                macro.pins[pin].append((layer, rect))
    if macro is None:
        raise Garbled("no MACRO in the LEF")
    if not closed:
        raise Garbled(f"the LEF ends before END {macro.name}")
    return macro


def equal_to_regenerated(cell: Cell, path: Path) -> list[str]:
    """The committed LEF text against the writer's text for the cell, line endings normalised."""
    if not Path(path).is_file():
        raise MissingInput(f"LEF missing: {path}")
    committed = Path(path).read_text().replace("\r\n", "\n")
    fresh = lef_writer.lef_text(cell).replace("\r\n", "\n")
    if committed == fresh:
        return []
    a, b = committed.split("\n"), fresh.split("\n")
    for n, (x, y) in enumerate(zip(a, b), 1):
        if x != y:
            return [f"{path}: line {n} is {x.strip()!r}, regenerated {y.strip()!r}"]
    return [f"{path}: {len(a)} lines, regenerated {len(b)} lines"]


def size_and_site(cell: Cell, macro: Macro) -> list[str]:
    out = []
    if macro.name != cell.name:
        out.append(f"MACRO {macro.name} is not {cell.name}")
    if macro.size != (cell.width, cell.height):
        out.append(f"SIZE {macro.size} nm differs from the cell's {(cell.width, cell.height)} nm")
    site = tech.template()["site"]["name"]
    if macro.site != site:
        out.append(f"SITE {macro.site} is not the template's {site}")
    return out


def drawn(cell: Cell, lef_layer: str, net: str) -> list[Rect]:
    """The cell's rectangles on a LEF layer (through the layer map's [lef] table) that belong to
    `net` or to no named net (wells carry no net)."""
    lef_map = tech.layers()["lef"]
    return [r for r in cell.flat_rects() if lef_map.get(r.layer) == lef_layer and r.net in (net, "")]


def uncovered(target: Rect, covers: list[Rect]) -> list[tuple[int, int, int, int]]:
    """The parts of `target` that no rectangle of `covers` covers (exact, in nanometres)."""
    left = [target.box]
    for c in covers:
        nxt = []
        for x0, y0, x1, y1 in left:
            if c.x1 <= x0 or c.x0 >= x1 or c.y1 <= y0 or c.y0 >= y1:
                nxt.append((x0, y0, x1, y1))
                continue
            if c.x0 > x0:
                nxt.append((x0, y0, c.x0, y1))
            if c.x1 < x1:
                nxt.append((c.x1, y0, x1, y1))
            mx0, mx1 = max(x0, c.x0), min(x1, c.x1)
            if c.y0 > y0:
                nxt.append((mx0, y0, mx1, c.y0))
            if c.y1 < y1:
                nxt.append((mx0, c.y1, mx1, y1))
        left = nxt
    return left


def pins_on_shapes(cell: Cell, macro: Macro) -> list[str]:
    out = []
    ports = {lab.text for lab in cell.ports()}
    for pin in sorted(set(macro.pins) | ports):
        if pin not in ports:
            out.append(f"PIN {pin} is not a port of {cell.name}")
            continue
        if not macro.pins.get(pin):
            out.append(f"PIN {pin} missing or without a RECT")
            continue
        for layer, rect in macro.pins[pin]:
            rest = uncovered(rect, drawn(cell, layer, pin))
            if rest:
                x0, y0, x1, y1 = rest[0]
                out.append(f"PIN {pin} RECT {_um(rect.box)} on {layer} is off the drawn {pin} "
                           f"shapes, e.g. at {_um((x0, y0, x1, y1))}")
    return out


def _um(box) -> str:
    return " ".join(f"{v / 1000:.3f}" for v in box)


def check(cell: Cell, path: Path) -> list[str]:
    """Every problem of the committed LEF at `path` for `cell`; [] is a pass."""
    macro = read_lef(path)
    return equal_to_regenerated(cell, path) + size_and_site(cell, macro) + pins_on_shapes(cell, macro)
