"""Build entry points of the flow: `python3 -m gethra.build cells` writes every cell's .mag, GDS
and LEF under build/; `views` copies the LEF into views/lef (the committed view, which a test
compares with the generator's); `arrays` writes the sign-off arrangements."""
import sys

from gethra import arrays, cells, paths
from gethra.writers import gds, lef, mag


def build_cells() -> list:
    out = []
    for cell in cells.all_cells():
        mag.write(cell, paths.build("mag"))
        gds.write(cell, paths.build("gds") / f"{cell.name}.gds")
        lef.write(cell, paths.build("lef") / f"{cell.name}.lef")
        out.append(cell)
    return out


def build_views() -> list:
    out = []
    for cell in cells.all_cells():
        lef.write(cell, paths.VIEWS / "lef" / f"{cell.name}.lef")
        out.append(cell)
    return out


def build_arrays() -> list:
    out = []
    for top in arrays.all_arrays():
        mag.write(top, paths.build("mag"))
        gds.write(top, paths.build("gds") / f"{top.name}.gds")
        out.append(top)
    return out


def main(argv: list[str]) -> int:
    targets = {"cells": build_cells, "arrays": build_arrays, "views": build_views}
    for target in argv or ["cells"]:
        if target not in targets:
            print(f"unknown target {target!r}; one of {sorted(targets)}", file=sys.stderr)
            return 2
        for c in targets[target]():
            print(f"{target}: {c.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
