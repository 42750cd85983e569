"""Deliberate test bugs of Gethra specification, section 8, kept as patch files (not tests themselves).

A fault is a unified diff under tests/cases/faults/ whose first line says that it is a deliberate
test bug. It is applied with `patch` to a copy, in a folder of build/, of the gethra package and of
each other top folder of the repository that it touches (schematics/), never to the files themselves;
the copy's own generators then draw the damaged cells and arrangements in a separate Python process,
which hands them back pickled (gethra/geometry.py, whose classes they are, is not patched).

A DRC fault writes its one grid step as `nm(tech.grid())` in exactly one added line; read with that
step as 0 (`at_rule=True`) the same patch is the control: the same edit exactly at the rule.
"""
import os
import pickle
import re
import shutil
import subprocess
import sys
from pathlib import Path

from gethra import paths
from gethra.signoff.run import tool

FAULTS = Path(__file__).resolve().parent / "cases" / "faults"
BUG_LINE = "# DELIBERATE TEST BUG"
STEP = "nm(tech.grid())"


def _added(line: str) -> bool:
    return line.startswith("+") and not line.startswith("+++")


def patch_text(patch: Path, at_rule: bool = False) -> str:
    """The text of a fault patch; with at_rule, its one grid step read as 0."""
    text = patch.read_text()
    if not text.startswith(BUG_LINE):
        raise AssertionError(f"{patch.name}: the first line does not say it is a deliberate test bug")
    if not at_rule:
        return text
    lines = text.splitlines(keepends=True)
    steps = sum(line.count(STEP) for line in lines if _added(line))
    if steps != 1:
        raise AssertionError(f"{patch.name}: {steps} grid steps ({STEP}) in added lines, expected one")
    return "".join(line.replace(STEP, "0") if _added(line) else line for line in lines)


def touched(text: str) -> list[str]:
    """The files a patch changes, relative to the repository."""
    return re.findall(r"^\+\+\+ b/(\S+)", text, re.M)


def patched_copy(text: str, dest: Path) -> Path:
    """A copy of the gethra package (and of each other top folder the patch touches) under dest/src
    with the patch text applied (no fuzz: every context line must match); returns dest/src."""
    src = dest / "src"
    shutil.rmtree(src, ignore_errors=True)
    tops = {"gethra"} | {path.split("/")[0] for path in touched(text)}
    for top in sorted(tops):
        shutil.copytree(paths.ROOT / top, src / top, ignore=shutil.ignore_patterns("__pycache__"))
    p = subprocess.run([tool("patch"), "-p1", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                        "-r", "-", "-d", str(src)], input=text, capture_output=True, text=True, timeout=60)
    if p.returncode != 0:
        raise AssertionError(f"the patch did not apply to the copy in {src}:\n{p.stdout}{p.stderr}")
    return src


DRAW = ("import pickle, sys\n"
        "from gethra import arrays, cells\n"
        "drawn = {c.name: c for c in cells.all_cells() + arrays.all_arrays()}\n"
        "pickle.dump(drawn, sys.stdout.buffer)\n")


def draw_cells(src: Path) -> dict:
    """Every cell of all_cells() and every sign-off arrangement of arrays.all_arrays(), as the copy
    under src draws them, by name."""
    env = dict(os.environ, PYTHONPATH=str(src))
    p = subprocess.run([sys.executable, "-c", DRAW], cwd=src, env=env, capture_output=True, timeout=300)
    if p.returncode != 0:
        raise AssertionError(f"the patched copy in {src} did not draw its cells:\n{p.stderr.decode()}")
    return pickle.loads(p.stdout)


def patched_cells(patch: Path, dest: Path, at_rule: bool = False) -> dict:
    """The cells and arrangements drawn by a copy of the package with the fault patch (or its
    control) applied."""
    return draw_cells(patched_copy(patch_text(patch, at_rule), dest))


def patched_file(patch: Path, rel: str, dest: Path) -> Path:
    """A file of the repository (rel, for example schematics/x.spice) in a copy with the patch
    applied; the patch must change it."""
    text = patch_text(patch)
    if rel not in touched(text):
        raise AssertionError(f"{patch.name} does not change {rel}")
    return patched_copy(text, dest) / rel
