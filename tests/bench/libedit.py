"""Text edits on copies of a Liberty file, for the tests' planted faults (no gethra code used).

Each function takes the Liberty text and returns the changed text; the first group of the named
kind is the one edited (the library's only logic cell, gethra_mt__inv_1, holds every table).
"""
import re


def _values_span(text: str, kind: str) -> tuple[int, int]:
    m = re.search(rf"\b{kind}\s*\(\s*\w+\s*\)\s*\{{", text)
    if not m:
        raise ValueError(f"no {kind} table")
    v = re.compile(r"values\s*\(").search(text, m.end())
    end = text.index(");", v.end())
    return v.end(), end


def rows(text: str, kind: str) -> list[list[float]]:
    a, b = _values_span(text, kind)
    return [[float(x) for x in r.split(",")] for r in re.findall(r'"([^"]*)"', text[a:b])]


def _put_rows(text: str, kind: str, table: list[list[str]]) -> str:
    a, b = _values_span(text, kind)
    body = ", \\\n".join('"' + ", ".join(r) + '"' for r in table)
    return text[:a] + " \\\n" + body + text[b:]


def edit_entry(text: str, kind: str, i: int, j: int, fn) -> str:
    a, b = _values_span(text, kind)
    table = [[x.strip() for x in r.split(",")] for r in re.findall(r'"([^"]*)"', text[a:b])]
    table[i][j] = f"{fn(float(table[i][j])):.7g}"
    return _put_rows(text, kind, table)


def garble_entry(text: str, kind: str, i: int, j: int) -> str:
    a, b = _values_span(text, kind)
    table = [[x.strip() for x in r.split(",")] for r in re.findall(r'"([^"]*)"', text[a:b])]
    table[i][j] = table[i][j][:3] + "x" + table[i][j][3:]
    return _put_rows(text, kind, table)


def swap_tables(text: str, kind_a: str, kind_b: str) -> str:
    ra = [[f"{x:.7g}" for x in r] for r in rows(text, kind_a)]
    rb = [[f"{x:.7g}" for x in r] for r in rows(text, kind_b)]
    return _put_rows(_put_rows(text, kind_a, rb), kind_b, ra)


def transpose(text: str, kind: str) -> str:
    r = rows(text, kind)
    return _put_rows(text, kind, [[f"{r[i][j]:.7g}" for i in range(len(r))] for j in range(len(r[0]))])


def drop_group(text: str, kind: str) -> str:
    m = re.search(rf"\n[ \t]*\b{kind}\s*\(\s*\w*\s*\)\s*\{{", text)
    if not m:
        raise ValueError(f"no {kind} group")
    depth, k = 1, m.end()
    while depth:
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        k += 1
    return text[:m.start()] + text[k:]


def _attr_match(text: str, name: str, after: str, occurrence: int):
    start = re.search(after, text).end() if after else 0
    return list(re.compile(rf"(\b{name}\s*:\s*)([^;]+)(;)").finditer(text, start))[occurrence]


def set_attr(text: str, name: str, value: str, after: str = "", occurrence: int = 0) -> str:
    """Set the value of the first (or occurrence-th) attribute `name` after the regex `after`."""
    m = _attr_match(text, name, after, occurrence)
    return text[:m.start(2)] + value + text[m.end(2):]


def attr(text: str, name: str, after: str = "", occurrence: int = 0) -> str:
    return _attr_match(text, name, after, occurrence).group(2).strip().strip('"')
