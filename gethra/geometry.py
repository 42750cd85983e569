"""Geometry core: rectangles and Manhattan polygons on named layers, cells, instances and ports.

Coordinates are integers in nanometres; the public functions take micrometres and refuse any value
off the manufacturing grid of the rule table. Layer names are Magic types of the sky130A tech
(`ndiff`, `nmoslvt`, `locali`, `metal1`, ...) or implant hint layers (`nsdm`, `lvtn`, ...), as the
layer map (gethra/tech/layers.toml) lists them.
"""
from dataclasses import dataclass, field, replace

from gethra import tech

ORIENTS = ("N", "FS", "FN", "S")


class OffGrid(ValueError):
    pass


def nm(um: float) -> int:
    """Micrometres to integer nanometres, on the manufacturing grid."""
    value = round(um * 1000)
    step = round(tech.grid() * 1000)
    if abs(value - um * 1000) > 1e-6 or value % step:
        raise OffGrid(f"{um} um is off the {tech.grid()} um grid")
    return value


def um(value_nm: int) -> float:
    return value_nm / 1000


@dataclass(frozen=True)
class Rect:
    layer: str
    x0: int
    y0: int
    x1: int
    y1: int
    net: str = ""  # the net a routing-layer shape belongs to, where the cell generator knows it

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise ValueError(f"empty or inverted rectangle on {self.layer}: {self}")

    @classmethod
    def um(cls, layer: str, x0: float, y0: float, x1: float, y1: float, net: str = "") -> "Rect":
        return cls(layer, nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)), net)

    def moved(self, dx: int, dy: int) -> "Rect":
        return replace(self, x0=self.x0 + dx, y0=self.y0 + dy, x1=self.x1 + dx, y1=self.y1 + dy)

    def on(self, layer: str) -> "Rect":
        return replace(self, layer=layer)

    def grown(self, d: int) -> "Rect":
        return replace(self, x0=self.x0 - d, y0=self.y0 - d, x1=self.x1 + d, y1=self.y1 + d)

    @property
    def box(self) -> tuple[int, int, int, int]:
        return (self.x0, self.y0, self.x1, self.y1)


@dataclass(frozen=True)
class Polygon:
    """A Manhattan polygon; points in nanometres, counter-clockwise or clockwise."""
    layer: str
    points: tuple[tuple[int, int], ...]

    def rects(self) -> list[Rect]:
        """Split into rectangles by horizontal slabs (for writers that take rectangles only)."""
        ys = sorted({y for _, y in self.points})
        out = []
        for y0, y1 in zip(ys, ys[1:]):
            ym = (y0 + y1) / 2
            xs = sorted(_crossings(self.points, ym))
            for xa, xb in zip(xs[::2], xs[1::2]):
                out.append(Rect(self.layer, xa, y0, xb, y1))
        return out


def _crossings(points, y):
    xs = []
    n = len(points)
    for i in range(n):
        (xa, ya), (xb, yb) = points[i], points[(i + 1) % n]
        if xa == xb and min(ya, yb) < y < max(ya, yb):
            xs.append(xa)
    return xs


@dataclass(frozen=True)
class Port:
    index: int
    use: str = "signal"          # signal | power | ground
    direction: str = "inout"     # input | output | inout


@dataclass(frozen=True)
class Label:
    text: str
    rect: Rect
    port: Port | None = None


@dataclass
class Instance:
    cell: "Cell"
    name: str
    x: int = 0
    y: int = 0
    orient: str = "N"

    def __post_init__(self):
        if self.orient not in ORIENTS:
            raise ValueError(f"orientation {self.orient!r} is not one of {ORIENTS}")

    def place(self, r: Rect) -> Rect:
        """Map a rectangle of the child cell into the parent (DEF convention: the placed
        bounding box has its lower-left corner at (x, y))."""
        w, h = self.cell.width, self.cell.height
        xs = (r.x0, r.x1) if self.orient in ("N", "FS") else (w - r.x1, w - r.x0)
        ys = (r.y0, r.y1) if self.orient in ("N", "FN") else (h - r.y1, h - r.y0)
        return replace(r, x0=xs[0] + self.x, y0=ys[0] + self.y, x1=xs[1] + self.x, y1=ys[1] + self.y)


@dataclass
class Cell:
    name: str
    width: int
    height: int
    shapes: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    props: dict = field(default_factory=dict)

    def add(self, layer: str, x0: float, y0: float, x1: float, y1: float, net: str = "") -> Rect:
        r = Rect.um(layer, x0, y0, x1, y1, net)
        self.shapes.append(r)
        return r

    def add_rect(self, r: Rect) -> Rect:
        self.shapes.append(r)
        return r

    def add_polygon(self, layer: str, points_um) -> Polygon:
        p = Polygon(layer, tuple((nm(x), nm(y)) for x, y in points_um))
        self.shapes.append(p)
        return p

    def port(self, text: str, rect: Rect, index: int, use="signal", direction="inout") -> Label:
        lab = Label(text, rect, Port(index, use, direction))
        self.labels.append(lab)
        return lab

    def place(self, cell: "Cell", name: str, x: float = 0, y: float = 0, orient="N") -> Instance:
        inst = Instance(cell, name, nm(x), nm(y), orient)
        self.instances.append(inst)
        return inst

    def rects(self) -> list[Rect]:
        """Own shapes as rectangles (polygons split)."""
        out = []
        for s in self.shapes:
            out.extend(s.rects() if isinstance(s, Polygon) else [s])
        return out

    def flat_rects(self) -> list[Rect]:
        """All rectangles of this cell and its instances, in this cell's coordinates."""
        out = self.rects()
        for inst in self.instances:
            out.extend(inst.place(r) for r in inst.cell.flat_rects())
        return out

    def ports(self) -> list[Label]:
        return sorted((lab for lab in self.labels if lab.port), key=lambda lab: lab.port.index)

    def subcells(self) -> list["Cell"]:
        """Every cell used below this one, children before parents, each once."""
        seen, order = set(), []
        for inst in self.instances:
            for c in inst.cell.subcells() + [inst.cell]:
                if c.name not in seen:
                    seen.add(c.name)
                    order.append(c)
        return order
