"""Arrangements of cells for sign-off (Gethra specification, section 7.1): each cell between two
tap slices, and an abutment array of three rows, the middle one mirrored, with taps and rail ties."""
from gethra import cells
from gethra.geometry import Cell


def between_taps(cell: Cell) -> Cell:
    """The cell between two tap slices, in a row capped by rail ties as every row is."""
    tap, tie = cells.tap_cell(), cells.railtie()
    row = [tie, tap, cell, tap, tie]
    top = Cell(f"gethra_drc__{cell.name.split('__')[1]}", sum(c.width for c in row), cell.height)
    x = 0
    for i, c in enumerate(row):
        top.instances.append(_inst(c, f"i{i}", x, 0))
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


def abutment_array() -> Cell:
    lib = {"tap": cells.tap_cell(), "inv": cells.inv(), "railtie": cells.railtie()}
    h = lib["tap"].height
    width = max(sum(lib[k].width for k in row) for _, row in ROWS)
    top = Cell("gethra_drc__array", width, h * len(ROWS))
    for j, (orient, row) in enumerate(ROWS):
        x = 0
        for i, key in enumerate(row):
            top.instances.append(_inst(lib[key], f"r{j}_{i}_{key}", x, j * h, orient))
            x += lib[key].width
    return top


def _inst(cell: Cell, name: str, x: int, y: int, orient: str = "N"):
    from gethra.geometry import Instance
    return Instance(cell, name, x, y, orient)


def all_arrays() -> list[Cell]:
    return [between_taps(c) for c in cells.all_cells()] + [abutment_array()]
