"""Arrangements of cells for sign-off (Gethra specification, section 7.1): each cell between two
tap slices, and an abutment array of three rows, the middle one mirrored, with taps and rail ties."""
import math

from gethra import cells, pcells, tech
from gethra.geometry import Cell, Instance, Rect, nm


def between_taps(cell: Cell) -> Cell:
    """The cell between two tap slices, in a row capped by rail ties as every row is."""
    tap, tie = cells.tap_cell(), cells.railtie()
    row = [tie, tap, cell, tap, tie]
    top = Cell(f"gethra_drc__{cell.name.split('__')[1]}", sum(c.width for c in row), cell.height)
    x = 0
    for i, c in enumerate(row):
        top.instances.append(Instance(c, f"i{i}", x, 0))
        x += c.width
    _row_ports(top)
    return top


def _row_ports(top: Cell) -> None:
    """Ports of a row: the device-under-test's signal pins, then the true rails at the left end."""
    dut = top.instances[2]
    index = 1
    for lab in dut.cell.ports():
        if lab.port.use == "signal" and lab.text != "SL":
            top.port(lab.text, dut.place(lab.rect), index, "signal", lab.port.direction)
            index += 1
    tie = top.instances[0]
    for lab in tie.cell.ports():
        if lab.text in ("VDD", "GND"):
            top.port(lab.text, tie.place(lab.rect), index, lab.port.use, "inout")
            index += 1


# Rows of the abutment array, left to right; the middle row is mirrored (FS) so that it shares
# its VDD edge with the row below and its GND edge with the row above.
ROWS = (
    ("N", ["railtie", "tap", "inv", "inv", "tap", "railtie"]),
    ("FS", ["railtie", "inv", "tap", "inv", "railtie", "tap"]),
    ("N", ["tap", "railtie", "inv", "tap", "inv", "railtie"]),
)

# Rows of the pairs array (Gethra specification, section 3.4), T tap, I INV, R rail tie: each row
# holds every ordered pair left to right, and the two shared rails (VDD between rows 0 and 1, GND
# between rows 1 and 2) each see every ordered pair one above the other. A test checks this from
# the placed instances.
PAIR_ROWS = (("N", "TIRTRRIITT"), ("FS", "TTIRTRRIIT"), ("N", "TIRTRRIITT"))
PAIR_KEYS = {"T": "tap", "I": "inv", "R": "railtie"}


def rows_array(name: str, rows) -> Cell:
    """Rows of slices abutted left to right and stacked, each row in its orientation."""
    lib = {"tap": cells.tap_cell(), "inv": cells.inv(), "railtie": cells.railtie()}
    h = lib["tap"].height
    width = max(sum(lib[k].width for k in row) for _, row in rows)
    top = Cell(name, width, h * len(rows))
    for j, (orient, row) in enumerate(rows):
        x = 0
        for i, key in enumerate(row):
            top.instances.append(Instance(lib[key], f"r{j}_{i}_{key}", x, j * h, orient))
            x += lib[key].width
    return top


def abutment_array() -> Cell:
    return rows_array("gethra_drc__array", ROWS)


def pairs_array() -> Cell:
    return rows_array("gethra_drc__pairs", [(o, [PAIR_KEYS[k] for k in row]) for o, row in PAIR_ROWS])



def all_arrays() -> list[Cell]:
    return [between_taps(c) for c in cells.all_cells()] + [abutment_array(), pairs_array()]


# A FET PCell sample for sign-off (Gethra specification, section 4.2): the wired FET with its own
# implants, a body tap beside it, and ports D G S B.
def fet_sample(device: str, w_um: float, l_um: float, nf: int) -> Cell:
    tag = f"{device}_w{round(w_um * 1000)}_l{round(l_um * 1000)}_nf{nf}"
    cell = Cell(f"gethra_pcell__{tag}", 0, 0)
    nets = ["S" if i % 2 == 0 else "D" for i in range(nf + 1)]
    gap = nm(1.0)
    f = pcells.fet(cell, device, w_um, l_um, nf, x_um=gap / 1000, y_um=1.0, implants=True,
                   nets=nets, connect=True)
    kind = "n" if device.startswith("pfet") else "p"
    cut = pcells.r("licon.1")
    ty0 = f.y0 + (f.y1 - f.y0) // 2 - 250
    pcells.tap(cell, kind, gap // 2 - cut // 2, ty0, gap // 2 - cut // 2 + cut, ty0 + 500, "B",
               implants=True)
    if kind == "n":
        e = pcells.r("difftap.8")
        cell.add_rect(pcells.at_least(Rect("nwell", gap // 2 - cut // 2 - e, f.y0 - e, f.x1 + e, f.y1 + e),
                                      pcells.r("nwell.1")))
    _sample_ports(cell, f, gap)
    xs = [v for r in cell.rects() for v in (r.x0, r.x1)]
    ys = [v for r in cell.rects() for v in (r.y0, r.y1)]
    cell.width, cell.height = max(xs) + 500, max(ys) + 500
    return cell


def _sample_ports(cell: Cell, f, gap: int) -> None:
    by_net = {}
    for r in cell.rects():
        if r.layer == "locali" and r.net:
            by_net.setdefault(r.net, r)
    top = f.y1 + 130
    gate = Rect("poly", f.gates[0][0], f.y1, f.gates[0][1], top)
    for i, (name, rect) in enumerate((("D", by_net["D"]), ("G", gate), ("S", by_net["S"]), ("B", by_net["B"]))):
        cell.port(name, rect, i + 1, "signal", "inout")


def fet_sample_schematic(device: str, w_um: float, l_um: float, nf: int) -> str:
    """The intended device of a FET sample, written from its parameters, never from the layout:
    nf fingers of W each (netgen adds parallel devices)."""
    name = fet_sample(device, w_um, l_um, nf).name
    lines = [f".subckt {name} D G S B"]
    for i in range(nf):
        d, s = ("D", "S") if i % 2 == 0 else ("S", "D")
        lines.append(f"XM{i} {d} G {s} B sky130_fd_pr__{device} w={w_um} l={l_um}")
    return "\n".join(lines + [".ends", ""])


def contacts_sample() -> Cell:
    """Contact arrays and via stacks for sign-off (Gethra specification, section 2.4): a substrate
    tap under a contact array with an mcon array and met1 over it, and beside it a 3 x 3 array of
    li1-to-met2 via stacks at the smallest pitch their met1 and met2 pads allow."""
    cell = Cell("gethra_sample__contacts", 0, 0)
    area = Rect("psubdiff", 0, 0, nm(1.2), nm(0.9))
    cell.add_rect(area)
    pcells.contact_array(cell, "psubdiffcont", area, pcells.r("licon.7"), "B")
    cell.add_rect(area.on("locali"))
    pcells.contact_array(cell, "viali", area, pcells.r("m1.5"), "B")
    cell.add_rect(area.on("metal1"))
    imp = pcells.r("psd.5a")
    cell.add_rect(area.grown(imp).on("psdm"))
    li_w = pcells.r("ct.1")
    li_len = math.ceil(tech.rule("li.6") * 1e6 / li_w / 10) * 10   # li1 under each stack meets li.6
    pitch = max(pcells.r("via.1a") + 2 * pcells.r("via.5a") + pcells.r("m1.2"), li_len + pcells.r("li.3"))
    x0 = nm(2.0)
    for i in range(3):
        for j in range(3):
            cx, cy = x0 + i * pitch, nm(0.4) + j * pitch
            pcells.via_stack(cell, cx, cy, "metal2", f"n{i}{j}")
            cell.add_rect(Rect("locali", cx - li_w // 2, cy - li_w // 2, cx + li_w // 2, cy - li_w // 2 + li_len))
    xs = [v for r in cell.rects() for v in (r.x0, r.x1)]
    ys = [v for r in cell.rects() for v in (r.y0, r.y1)]
    cell.width, cell.height = max(xs) + 500, max(ys) + 500
    return cell


def tap_sample(kind: str) -> Cell:
    """A lone substrate (kind 'p') or n-well (kind 'n') tap PCell with its implant (and well)."""
    cell = Cell(f"gethra_sample__{kind}tap", 0, 0)
    pcells.tap(cell, kind, nm(1.0), nm(1.0), nm(1.17), nm(1.6), "B", implants=True)
    cell.port("B", next(r for r in cell.rects() if r.layer == "locali"), 1, "signal", "inout")
    cell.width, cell.height = nm(2.5), nm(2.6)
    return cell


def pcell_grid() -> list[tuple]:
    """The PCell grid that sign-off runs: per device, (W per finger, fingers, L above minimum)."""
    return [(0.42, 1, 0.0), (1.0, 2, 0.1), (0.42, 3, 0.0), (2.0, 4, 0.05)]
