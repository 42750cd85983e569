"""PCells of Gethra (Gethra specification, sections 2.4 and 4.2): contacts, contact arrays, via
stacks up to met2, the fingered FET for the four devices, and substrate and n-well taps.

Every dimension comes from the rule table (gethra/tech/rules.toml) or, for the device minimums of
section 2.2, from the [process] values. Coordinates are nanometres (see gethra.geometry).
"""
from dataclasses import dataclass, field

from gethra import tech
from gethra.geometry import Cell, Rect, nm


def r(name: str) -> int:
    """A rule of the table, in nanometres."""
    return nm(tech.rule(name))


def square(cell: Cell, layer: str, cx2: int, cy2: int, size: int, net: str = "") -> Rect:
    """A square of `size` centred at (cx2/2, cy2/2); doubled centres keep odd sizes on grid."""
    x0, y0 = (cx2 - size) // 2, (cy2 - size) // 2
    return cell.add_rect(Rect(layer, x0, y0, x0 + size, y0 + size, net))


def contact(cell: Cell, ctype: str, x0: int, y0: int, net: str = "") -> Rect:
    """One licon or mcon contact type of cut size, lower-left at (x0, y0)."""
    size = r("ct.1") if ctype == "viali" else r("licon.1")
    return cell.add_rect(Rect(ctype, x0, y0, x0 + size, y0 + size, net))


def via1(cell: Cell, cx: int, cy: int, net: str = "") -> Rect:
    """A via1 type square: Magic draws it as the cut plus the border that met1 and met2 need."""
    size = r("via.1a") + 2 * max(r("via.4a"), r("m2.4"))
    return square(cell, "via1", 2 * cx, 2 * cy, size, net)


def fit(length: int, cut: int, space: int, margin: int) -> tuple[int, int]:
    """How many cuts fit in `length` with `margin` at both ends, and the first cut's offset."""
    n = max(1, (length - 2 * margin + space) // (cut + space))
    span = n * cut + (n - 1) * space
    first = (length - span) // 2
    step = 5
    return n, first - first % step


def contact_column(cell: Cell, ctype: str, x0: int, y0: int, y1: int, margin: int, net="") -> list[Rect]:
    """A column of licon contacts of x-origin x0 between y0 and y1, centred, at licon.2 spacing."""
    cut, space = r("licon.1"), r("licon.2")
    n, first = fit(y1 - y0, cut, space, margin)
    return [contact(cell, ctype, x0, y0 + first + i * (cut + space), net) for i in range(n)]


def contact_array(cell: Cell, ctype: str, area: Rect, margin: int, net="") -> list[Rect]:
    """Contacts filling `area` in rows and columns at minimum spacing, `margin` from its edges."""
    cut = r("ct.1") if ctype == "viali" else r("licon.1")
    space = r("ct.2") if ctype == "viali" else r("licon.2")
    nx, fx = fit(area.x1 - area.x0, cut, space, margin)
    ny, fy = fit(area.y1 - area.y0, cut, space, margin)
    return [contact(cell, ctype, area.x0 + fx + i * (cut + space), area.y0 + fy + j * (cut + space), net)
            for i in range(nx) for j in range(ny)]


def via_stack(cell: Cell, cx: int, cy: int, top: str = "metal2", net: str = "") -> list[Rect]:
    """li1 to met1 (mcon) and, for top = metal2, met1 to met2 (via1), centred at (cx, cy).
    met1 encloses the mcon by m1.4/m1.5 and the via by via.4a/via.5a (long side along x)."""
    c = r("ct.1")
    out = [contact(cell, "viali", cx - c // 2 - (c % 10) // 2, cy - c // 2 - (c % 10) // 2, net)]
    if top == "metal1":
        pad_x, pad_y = c // 2 + r("m1.5"), c // 2 + r("m1.4")
        out.append(cell.add_rect(Rect("metal1", cx - pad_x, cy - pad_y, cx + pad_x, cy + pad_y, net)))
        return out
    v = r("via.1a")
    pad_x = max(v // 2 + r("via.5a"), c // 2 + r("m1.5"))
    pad_y = max(v // 2 + r("via.4a"), c // 2 + r("m1.4"))
    out.append(cell.add_rect(Rect("metal1", cx - pad_x, cy - pad_y, cx + pad_x, cy + pad_y, net)))
    out.append(via1(cell, cx, cy, net))
    m2x, m2y = v // 2 + r("m2.4"), v // 2 + r("m2.5")
    out.append(cell.add_rect(Rect("metal2", cx - m2x, cy - m2y, cx + m2x, cy + m2y, net)))
    return out


class BelowMinimum(ValueError):
    pass


@dataclass
class Fet:
    """Where a drawn FET's terminals are: gate x-ranges, source/drain regions and their contacts."""
    device: str
    w: int
    l: int
    nf: int
    y0: int
    y1: int
    gates: list = field(default_factory=list)     # (x0, x1) of each finger's gate
    sd: list = field(default_factory=list)        # (x0, x1) of each source/drain region
    contacts: list = field(default_factory=list)  # contact rectangles of each region

    @property
    def x0(self) -> int:
        return self.sd[0][0]

    @property
    def x1(self) -> int:
        return self.sd[-1][1]


def check_size(device: str, w_um: float, l_um: float, nf: int) -> None:
    """Refuse a device below the minimums of Gethra specification, section 2.2 (values.toml)."""
    proc = tech.values()["process"]
    if device not in proc["devices"]:
        raise ValueError(f"device {device!r} is not one of {proc['devices']}")
    min_l, min_w = proc["min_l_um"][device], proc["min_w_um"][device]
    if l_um < min_l - 1e-9:
        raise BelowMinimum(f"{device}: L = {l_um} um is below the minimum gate length {min_l} um "
                           "(Gethra specification, section 2.2)")
    if w_um < min_w - 1e-9:
        raise BelowMinimum(f"{device}: W = {w_um} um per finger is below the minimum width {min_w} um "
                           "(Gethra specification, section 2.2)")
    if nf < 1:
        raise ValueError(f"{device}: fingers = {nf}; at least 1")


def sd_widths(nf: int) -> list[int]:
    """Widths of the nf + 1 source/drain regions: ends hold a contact with licon.5a to the diffusion
    edge, inner ones a contact with licon.11 to both gates; none below poly.7."""
    end = max(r("licon.5a") + r("licon.1") + r("licon.11"), r("poly.7"))
    inner = max(2 * r("licon.11") + r("licon.1"), r("poly.2"))
    return [end] + [inner] * (nf - 1) + [end]


def fet(cell: Cell, device: str, w_um: float, l_um: float, nf: int = 1, x_um: float = 0,
        y_um: float = 0, implants: bool = False, nets=None, connect: bool = False) -> Fet:
    """Draw a fingered FET with its lower-left diffusion corner at (x, y). `nets` names the net of
    each source/drain region (for the contacts). With implants=True the PCell also draws its own
    implant, threshold implant and (for a pFET) n-well, so that it stands alone. With connect=True
    it also wires itself: li1 on every contact column, the gates joined by a poly bar over their top
    end caps, and (for two or more fingers) the sources joined by an li1 bar below the diffusion and
    the drains by one above it."""
    check_size(device, w_um, l_um, nf)
    kinds = tech.layers()["fet"][device]
    w, l, x, y = nm(w_um), nm(l_um), nm(x_um), nm(y_um)
    f = Fet(device, w, l, nf, y, y + w)
    nets = nets or [""] * (nf + 1)
    for i, width in enumerate(sd_widths(nf)):
        f.sd.append((x, x + width))
        cell.add_rect(Rect(kinds["diff"], x, y, x + width, y + w))
        cx = _contact_x(i, nf, x, width)
        f.contacts.append(contact_column(cell, kinds["contact"], cx, y, y + w, r("licon.5c"), nets[i]))
        x += width
        if i < nf:
            f.gates.append((x, x + l))
            cell.add_rect(Rect(kinds["gate"], x, y, x + l, y + w))
            cell.add_rect(Rect("poly", x, y - r("poly.8"), x + l, y))
            cell.add_rect(Rect("poly", x, y + w, x + l, y + w + r("poly.8")))
            x += l
    if implants:
        _fet_implants(cell, f, kinds)
    if connect:
        _fet_connect(cell, f, nets)
    return f


def _fet_connect(cell: Cell, f: Fet, nets) -> None:
    li_e, li_s = r("li.5"), r("li.3")
    cols = [(c[0].x0, c[0].x1, c[0].y0, c[-1].y1) for c in f.contacts]
    reach = li_e + li_s + r("li.1")  # strap end, a gap, a bar
    for i, (x0, x1, y0, y1) in enumerate(cols):
        lo = y0 - li_e - (reach if f.nf > 1 and i % 2 == 0 else 0)
        hi = y1 + li_e + (reach if f.nf > 1 and i % 2 == 1 else 0)
        cell.add_rect(Rect("locali", x0, lo, x1, hi, nets[i]))
    if f.nf > 1:
        y0, y1 = cols[0][2] - reach - li_e, cols[0][3] + reach + li_e
        last_s = f.nf if f.nf % 2 == 0 else f.nf - 1
        last_d = f.nf if f.nf % 2 == 1 else f.nf - 1
        cell.add_rect(Rect("locali", cols[0][0], y0, cols[last_s][1], y0 + r("li.1"), nets[0]))
        cell.add_rect(Rect("locali", cols[1][0], y1 - r("li.1"), cols[last_d][1], y1, nets[1]))
        top = f.y1 + r("poly.8")
        cell.add_rect(Rect("poly", f.gates[0][0], top, f.gates[-1][1], top + r("poly.1a")))


def _contact_x(i: int, nf: int, x: int, width: int) -> int:
    cut = r("licon.1")
    if i == 0:
        return x + r("licon.5a")
    if i == nf:
        return x + width - r("licon.5a") - cut
    return x + (width - cut) // 2


def _fet_implants(cell: Cell, f: Fet, kinds: dict) -> None:
    imp = r("nsd.5a")
    cell.add_rect(Rect(kinds["implant"], f.x0 - imp, f.y0 - imp, f.x1 + imp, f.y1 + imp))
    if kinds["vt"]:
        g = r("lvtn.4b")
        gx0, gx1 = f.gates[0][0], f.gates[-1][1]
        cell.add_rect(Rect(kinds["vt"], gx0 - g, f.y0 - g, gx1 + g, f.y1 + g))
    if kinds["diff"] == "pdiff":
        e = r("difftap.8")
        cell.add_rect(at_least(Rect("nwell", f.x0 - e, f.y0 - e, f.x1 + e, f.y1 + e), r("nwell.1")))


def at_least(rect: Rect, width: int) -> Rect:
    """The rectangle grown about its centre (on grid) until both sides reach `width`."""
    def widen(a: int, b: int) -> tuple[int, int]:
        extra = max(0, width - (b - a))
        lo = (extra // 2) // 5 * 5
        return a - lo, b + (extra - lo)
    x0, x1 = widen(rect.x0, rect.x1)
    y0, y1 = widen(rect.y0, rect.y1)
    return Rect(rect.layer, x0, y0, x1, y1, rect.net)


def tap(cell: Cell, kind: str, x0: int, y0: int, x1: int, y1: int, net: str = "",
        implants: bool = False) -> list[Rect]:
    """A substrate (kind 'p') or n-well (kind 'n') tap: tap diffusion with a column of contacts
    (licon.7 end enclosure) under li1. With implants=True it carries its implant (and n-well)."""
    diff = "nsubdiff" if kind == "n" else "psubdiff"
    cont = "nsubdiffcont" if kind == "n" else "psubdiffcont"
    cell.add_rect(Rect(diff, x0, y0, x1, y1))
    cuts = contact_column(cell, cont, x0 + ((x1 - x0) - r("licon.1")) // 2, y0, y1, r("licon.7"), net)
    cell.add_rect(Rect("locali", x0, y0, x1, y1, net))
    if implants:
        imp = r("nsd.5a")
        cell.add_rect(Rect("nsdm" if kind == "n" else "psdm", x0 - imp, y0 - imp, x1 + imp, y1 + imp))
        if kind == "n":
            e = r("difftap.10")
            cell.add_rect(at_least(Rect("nwell", x0 - e, y0 - e, x1 + e, y1 + e), r("nwell.1")))
    return cuts
