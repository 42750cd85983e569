"""Which cells each sign-off gate covers (Gethra specification, section 7), from gethra/coverage.toml.

Two users:
- the unmet list (gethra/unmet.py): a cell item (cell.*) is proven only when every gate of section 7
  that applies to each of its cells is proven for that cell (`item_problems`);
- the coverage test (tests/test_coverage.py): every cell of `gethra.cells.all_cells()` must be in
  the case list of every per-cell gate that applies to it (`missing`).

A case of a gate runs on one top cell: a cell on its own, or an arrangement (gethra.arrays) that holds
cells. `covered(gate, top)` names the cells that such a case covers: the top itself, unless its kind
needs the gate run on an arrangement (coverage.toml [kinds.*] in_row), and each cell held in the top
whose kind takes the gate through an arrangement. Gate tests name the cells they cover with the
marker `@pytest.mark.covers(*cells)`, built with `covers(gate, top)`.
"""
from __future__ import annotations

import fnmatch
import re
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

import pytest

from gethra import LIBRARY

DATA = Path(__file__).resolve().parent / "coverage.toml"
NAME = re.compile(rf"^{LIBRARY}__(?P<function>[a-z0-9]+?)_(?P<drive>\d+)$")


class CoverageError(ValueError):
    """coverage.toml is missing or garbled."""


@dataclass(frozen=True)
class Rules:
    gates: dict        # gate id -> {"per_cell": bool}, in the order of section 7
    functions: dict    # cell function -> kind
    kinds: dict        # kind -> {"skip": {gate: reason}, "in_row": [gate, ...]}
    items: dict        # cell item id -> {"cells": [...]} or {"pattern": str, "at_least": int}

    def kind(self, cell: str) -> str | None:
        m = NAME.match(cell)
        return self.functions.get(m.group("function")) if m else None

    def gates_for(self, cell: str) -> list[str]:
        """The gates of section 7 that apply to `cell` (empty when its kind is not stated)."""
        kind = self.kind(cell)
        if kind is None:
            return []
        return [g for g in self.gates if g not in self.kinds[kind]["skip"]]

    def in_row(self, cell: str, gate: str) -> bool:
        kind = self.kind(cell)
        return kind is not None and gate in self.kinds[kind]["in_row"]


def load(path: Path | None = None) -> Rules:
    path = Path(path) if path else DATA
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CoverageError(f"coverage rules missing: {path}") from None
    except tomllib.TOMLDecodeError as err:
        raise CoverageError(f"coverage rules {path} are not TOML: {err}") from None
    try:
        gates = {g: {"per_cell": bool(v["per_cell"])} for g, v in data["gates"].items()}
        functions = dict(data["functions"])
        kinds = {k: {"skip": dict(v.get("skip", {})), "in_row": list(v.get("in_row", []))}
                 for k, v in data["kinds"].items()}
        items = dict(data["items"])
    except (KeyError, TypeError, AttributeError) as err:
        raise CoverageError(f"coverage rules {path} lack {err}") from None
    problems = [f"function {f}: kind {k!r} is not under [kinds]" for f, k in functions.items() if k not in kinds]
    for k, v in kinds.items():
        problems += [f"kind {k}: {g!r} is not under [gates]" for g in [*v["skip"], *v["in_row"]] if g not in gates]
    for ident, spec in items.items():
        if not (isinstance(spec.get("cells"), list) and spec["cells"]) and not (
                isinstance(spec.get("pattern"), str) and isinstance(spec.get("at_least"), int)):
            problems.append(f"item {ident}: neither a list of cells nor a pattern with at_least")
    if problems:
        raise CoverageError(f"coverage rules {path}: " + "; ".join(problems))
    return Rules(gates, functions, kinds, items)


@cache
def rules() -> Rules:
    return load()


@cache
def cell_names() -> tuple[str, ...]:
    """The names of gethra.cells.all_cells(), the cell list."""
    from gethra import cells
    return tuple(c.name for c in cells.all_cells())


def held_in(cell) -> set[str]:
    """The names of every cell held in `cell`, at any depth."""
    out = set()
    for inst in cell.instances:
        out.add(inst.cell.name)
        out |= held_in(inst.cell)
    return out


@cache
def members(top: str) -> frozenset[str]:
    """The cells held in the arrangement `top` (gethra.arrays.all_arrays()); empty for any other name."""
    from gethra import arrays
    for arr in arrays.all_arrays():
        if arr.name == top:
            return frozenset(held_in(arr))
    return frozenset()


def covered(gate: str, top: str, r: Rules | None = None, held=members) -> list[str]:
    """The cells that a case of `gate` run on `top` covers (see the module text)."""
    r = r or rules()
    out = [top] if r.kind(top) is not None and not r.in_row(top, gate) else []
    return out + sorted(c for c in held(top) if r.in_row(c, gate))


def covers(gate: str, *tops: str):
    """The marker `covers(...)` for a test that runs `gate` on each of `tops` (it names no cell
    when the tops cover none, e.g. a bare tap for LVS or a sample that is no cell)."""
    return pytest.mark.covers(*sorted({c for top in tops for c in covered(gate, top)}))


def missing(cells: list[str], cases: dict[str, list[str]], r: Rules | None = None,
            held=members) -> list[str]:
    """Every cell of `cells` that a per-cell gate applying to it does not cover, as
    '<cell>: <gate> ...'; `cases` holds each gate's own case list (top cells)."""
    r = r or rules()
    out = []
    for cell in cells:
        if r.kind(cell) is None:
            out.append(f"{cell}: no kind stated for its function in coverage.toml [functions]")
            continue
        for gate in r.gates_for(cell):
            if not r.gates[gate]["per_cell"]:
                continue
            if gate not in cases:
                out.append(f"{cell}: {gate} has no case list")
            elif not any(cell in covered(gate, top, r, held) for top in cases[gate]):
                how = "an arrangement holding it" if r.in_row(cell, gate) else "the cell itself"
                out.append(f"{cell}: {gate} has no case on {how}")
    return out


def item_cells(ident: str, cells: list[str], r: Rules) -> tuple[list[str], list[str]]:
    """The cells of a cell item found in the cell list, and the problems (a named cell not in the
    list, too few cells matching a pattern)."""
    spec = r.items[ident]
    if "cells" in spec:
        found = [c for c in spec["cells"] if c in cells]
        absent = [c for c in spec["cells"] if c not in cells]
        return found, [f"not in the cell list: {', '.join(absent)}"] if absent else []
    found = sorted(fnmatch.filter(cells, spec["pattern"]))
    if len(found) < spec["at_least"]:
        return found, [f"{len(found)} cell(s) named {spec['pattern']} in the cell list, "
                       f"at least {spec['at_least']} needed"]
    return found, []


def item_problems(ident: str, cells: list[str], r: Rules, gate_proven, covered_by) -> list[str]:
    """Why the cell item `ident` is not proven ([] when it is). gate_proven(gate) -> bool tells
    whether the gate item is proven; covered_by(gate, cell) -> bool whether a passing test that
    proves the gate covers the cell."""
    found, out = item_cells(ident, cells, r)
    unproven = set()
    for cell in found:
        if r.kind(cell) is None:
            out.append(f"{cell}: no kind stated for its function in coverage.toml [functions]")
            continue
        uncovered = []
        for gate in r.gates_for(cell):
            if not gate_proven(gate):
                unproven.add(gate)
            elif r.gates[gate]["per_cell"] and not covered_by(gate, cell):
                uncovered.append(gate)
        if uncovered:
            out.append(f"{cell}: no passing test covers it for {', '.join(uncovered)}")
    if unproven:
        out.append("not proven: " + ", ".join(g for g in r.gates if g in unproven))
    return out
