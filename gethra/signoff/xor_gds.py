# KLayout script (klayout -b -r xor_gds.py -rd a=A.gds -rd b=B.gds -rd cell=TOP):
# flattens TOP in both files and prints, per layer/datatype, the XOR area in um^2 and the shape
# counts, then the labels that one file has and the other lacks. Ends with GETHRA_XOR_DONE.
import pya


KEEP = []  # the layouts stay alive while their regions are in use


def flat_regions(path, cell):
    layout = pya.Layout()
    layout.read(path)
    KEEP.append(layout)
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"GETHRA_XOR_ERROR no cell {cell} in {path}")
    out, labels = {}, set()
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        region = pya.Region(top.begin_shapes_rec(li))
        region.merge()
        out[(info.layer, info.datatype)] = region
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            shape = it.shape()
            if shape.is_text():
                t = shape.text.transformed(it.trans())
                x = round(t.x * layout.dbu, 4)
                y = round(t.y * layout.dbu, 4)
                labels.add((info.layer, info.datatype, t.string, x, y))
            it.next()
    return out, labels, layout.dbu


a, la, dbu_a = flat_regions(globals()["a"], cell)
b, lb, dbu_b = flat_regions(globals()["b"], cell)
if abs(dbu_a - dbu_b) > 1e-12:
    raise SystemExit(f"GETHRA_XOR_ERROR database units differ: {dbu_a} and {dbu_b}")
for key in sorted(set(a) | set(b)):
    ra = a.get(key, pya.Region())
    rb = b.get(key, pya.Region())
    x = ra ^ rb
    print(f"GETHRA_XOR {key[0]}/{key[1]} xor_dbu2={x.area()} a_shapes={ra.count()} b_shapes={rb.count()}")
for lab in sorted(la - lb):
    print(f"GETHRA_XOR_LABEL only_a {lab}")
for lab in sorted(lb - la):
    print(f"GETHRA_XOR_LABEL only_b {lab}")
print("GETHRA_XOR_DONE")
