"""KLayout script of the kit XOR gate (Gethra specification, section 7.6); gethra/xor_kit.py runs it.

Run: klayout -b -r xor_kit_klayout.py -rd request=ABS/request.json
The request (JSON) names the kit GDS, the GDS files to compare, the GDS layers and the output file.
Each top cell of each file is compared with every cell of the kit file, on the named layers only,
each cell flattened and merged and moved so that the bounding box of those layers starts at (0, 0).
Two cells are equal when the XOR is empty on every layer, in one of the orientations r0, r180, m0
(mirror at the x axis) and m90 (mirror at the y axis). Cells whose bounding boxes of those layers
differ in width or height cannot be equal, so only same-size pairs are XORed.
The result (JSON) lists, per compared cell, the same-size kit cells with the XOR area per layer in
orientation r0 and the equal pairs.
"""
import json
import sys

try:
    import pya as db                      # inside the klayout binary
except ImportError:                       # plain Python with the klayout module
    import klayout.db as db

ORIENTATIONS = {"r0": db.Trans.R0, "r180": db.Trans.R180, "m0": db.Trans.M0, "m90": db.Trans.M90}


def layer_indexes(layout, layers):
    return [layout.find_layer(l, d) for l, d in layers]


def regions(layout, cell, indexes, mag):
    """Merged, flattened regions of the cell per layer, in kit database units."""
    out = []
    for li in indexes:
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        if mag != 1.0:
            r = r.transformed(db.ICplxTrans(mag))
        out.append(r.merged())
    return out


def union_box(regs):
    box = db.Box()
    for r in regs:
        box += r.bbox()
    return box


def normalised(regs, trans):
    """The regions turned by trans, then moved so that their common box starts at (0, 0)."""
    turned = [r.transformed(db.Trans(trans)) for r in regs]
    p1 = union_box(turned).p1
    move = db.Trans(-p1.x, -p1.y)
    return [r.transformed(move) for r in turned]


def kit_table(layout, layers):
    indexes = layer_indexes(layout, layers)
    table = {}
    for cell in layout.each_cell():
        box = db.Box()
        for li in indexes:
            if li is not None:
                box += cell.bbox_per_layer(li)
        table[cell.name] = (cell, box)
    return table, indexes


def compare_cell(layout, cell, mag, layers, kit, kit_table_, kit_indexes, dbu):
    regs = regions(layout, cell, layer_indexes(layout, layers), mag)
    box = union_box(regs)
    row = {"cell": cell.name, "shapes": [r.count() for r in regs],
           "size_um": [box.width() * dbu, box.height() * dbu], "same_size": [], "equal": []}
    if box.empty():
        return row
    mine = {name: normalised(regs, t) for name, t in ORIENTATIONS.items()}
    for name, (kcell, kbox) in sorted(kit_table_.items()):
        if kbox.empty() or (kbox.width(), kbox.height()) != (box.width(), box.height()):
            continue
        theirs = normalised(regions(kit, kcell, kit_indexes, 1.0), db.Trans.R0)
        xor_r0 = [(a ^ b).area() * dbu * dbu for a, b in zip(mine["r0"], theirs)]
        row["same_size"].append({"kit_cell": name, "xor_area_um2_r0": xor_r0})
        for oname, regs_o in mine.items():
            if all((a ^ b).is_empty() for a, b in zip(regs_o, theirs)):
                row["equal"].append({"kit_cell": name, "orientation": oname})
    return row


def run(request_path):
    with open(request_path) as f:
        req = json.load(f)
    layers = [tuple(pair) for pair in req["layers"]]
    kit = db.Layout()
    kit.read(req["kit"])
    table, kit_indexes = kit_table(kit, layers)
    result = {"kit": req["kit"], "layers": req["layers"], "dbu": kit.dbu,
              "kit_cells": len(table), "kit_cells_with_shapes": sum(not b.empty() for _, b in table.values()),
              "kit_cell_names": sorted(table), "files": []}
    for path in req["files"]:
        layout = db.Layout()
        layout.read(path)
        mag = layout.dbu / kit.dbu
        cells = [compare_cell(layout, top, mag, layers, kit, table, kit_indexes, kit.dbu)
                 for top in layout.top_cells()]
        result["files"].append({"file": path, "cells": cells})
    with open(req["out"], "w") as f:
        json.dump(result, f, indent=1)


run(globals().get("request") or sys.argv[1])   # request: set by klayout -rd request=...
