"""DRC runners: Magic drc(full) and the kit's KLayout deck (Gethra specification, section 7.1)."""
import re
import shutil
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from gethra.paths import MissingInput, kit
from gethra.signoff.run import HERE, magic, run, tcl_script, tool


class Undecided(RuntimeError):
    """The tool ran but its report could not be read: never a pass."""


@dataclass
class DrcResult:
    tool: str
    cell: str
    total: int
    rules: dict = field(default_factory=dict)   # rule text -> count
    categories_run: int = -1                    # KLayout only: rule categories in the report
    groups_run: tuple = ()                      # KLayout only: rule groups whose categories all show

    @property
    def clean(self) -> bool:
        return self.total == 0


# The Magic DRC style of Gethra specification, section 7.1; the run's log must show that Magic used it.
MAGIC_STYLE = "drc(full)"


def magic_drc(cell: str, mag_dir: Path, run_dir: Path) -> DrcResult:
    """Magic drc(full) of `cell` whose .mag files are in mag_dir; work happens in run_dir."""
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    for f in mag_dir.glob("*.mag"):
        shutil.copy(f, run_dir / f.name)
    script = tcl_script(run_dir / "drc.tcl", {"cell": cell, "style": MAGIC_STYLE}, "magic_drc.tcl")
    out = magic(script, run_dir, run_dir / "magic_drc.log")
    return parse_magic_drc(cell, out)


# What Magic prints when a .mag is missing or cannot be read whole: it then checks an empty or a
# partial cell, which must never pass.
READ_FAILURES = ("couldn't be read", "contained format error", "Failure to read", "Creating new cell")


def parse_magic_drc(cell: str, out: str) -> DrcResult:
    if not re.search(rf"^Cell {re.escape(cell)} read from", out, re.M):
        raise Undecided(f"Magic did not read cell {cell}")
    bad = [m for m in READ_FAILURES if m in out]
    if bad:
        raise Undecided(f"Magic could not read all of {cell}: {bad[0]!r}")
    styles = re.findall(r"^GETHRA_DRC_STYLE (.*?)\s*$", out, re.M)
    if len(styles) != 1:
        raise Undecided(f"Magic DRC log of {cell} does not show the one DRC style it used")
    if styles[0] != MAGIC_STYLE:
        raise Undecided(f"Magic checked {cell} in DRC style {styles[0]!r}, not {MAGIC_STYLE}")
    totals = re.findall(r"^GETHRA_DRC_TOTAL (\d+)\s*$", out, re.M)
    if len(totals) != 1:
        raise Undecided(f"Magic DRC report of {cell} has no total line")
    rules = {}
    for count, why in re.findall(r"^GETHRA_DRC_RULE (\d+) (.*)$", out, re.M):
        rules[why] = rules.get(why, 0) + int(count)
    total = int(totals[0])
    if total and not rules:
        raise Undecided(f"Magic DRC of {cell} counts {total} errors but lists none")
    if rules and not total:
        raise Undecided(f"Magic DRC of {cell} lists {sum(rules.values())} error boxes but counts none")
    return DrcResult("magic", cell, total, rules)


def _groups_table() -> dict:
    with open(HERE / "klayout_groups.toml", "rb") as f:
        return tomllib.load(f)


# The rule groups of the kit deck that Gethra switches on (all that apply; Gethra specification,
# section 7.1), each with the rule categories it writes into the report (klayout_groups.toml).
_TABLE = _groups_table()
GROUP_CATEGORIES: dict[str, list[str]] = _TABLE["groups"]
KLAYOUT_GROUPS = tuple(GROUP_CATEGORIES)
DECK = _TABLE["deck"]


def klayout_command(cell: str, gds: Path, report: Path) -> list[str]:
    """The kit deck on `cell` of `gds` with every rule group of KLAYOUT_GROUPS switched on."""
    cmd = [tool("klayout"), "-b", "-r", str(kit(DECK)), "-rd", f"input={gds.resolve()}",
           "-rd", f"top_cell={cell}", "-rd", f"report={report}", "-rd", "thr=1"]
    for g in KLAYOUT_GROUPS:
        cmd += ["-rd", f"{g}=1"]
    return cmd


def klayout_drc(cell: str, gds: Path, run_dir: Path) -> DrcResult:
    """The kit KLayout deck with every rule group that applies switched on; the report must show
    every category of every group (klayout_groups.toml)."""
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    if not gds.exists():
        raise MissingInput(f"GDS missing: {gds}")
    report = run_dir / f"{cell}.lyrdb"
    if report.exists():
        report.unlink()
    run(klayout_command(cell, gds, report), run_dir, run_dir / "klayout_drc.log")
    if not report.exists():
        raise Undecided(f"KLayout wrote no report for {cell}")
    return parse_lyrdb(cell, report.read_text())


def groups_shown(cell: str, names: list[str]) -> tuple:
    """The rule groups whose categories all appear among the report's category names. A category
    that no group lists, or a group shown in part, makes the report Undecided."""
    listed = {c for cats in GROUP_CATEGORIES.values() for c in cats}
    unknown = sorted(set(names) - listed)
    if unknown:
        raise Undecided(f"KLayout report of {cell} has categories that no rule group of "
                        f"klayout_groups.toml lists (has the deck changed?): {unknown[:5]}")
    shown = []
    for group, cats in GROUP_CATEGORIES.items():
        missing = [c for c in cats if c not in names]
        if len(missing) == len(cats):
            continue
        if missing:
            raise Undecided(f"KLayout report of {cell} shows rule group {group} in part: "
                            f"{len(missing)} of its {len(cats)} categories missing, {missing[:5]}")
        shown.append(group)
    return tuple(shown)


def parse_lyrdb(cell: str, text: str) -> DrcResult:
    import xml.etree.ElementTree as ET
    try:
        root = ET.fromstring(text)
    except ET.ParseError as e:
        raise Undecided(f"KLayout report of {cell} is not readable: {e}") from e
    cats = root.find("categories")
    items = root.find("items")
    if cats is None or items is None:
        raise Undecided(f"KLayout report of {cell} lacks its categories or items section")
    rules: dict = {}
    for item in items.findall("item"):
        cat = (item.findtext("category") or "").strip().strip("'")
        rules[cat] = rules.get(cat, 0) + 1
    names = [(c.findtext("name") or "").strip().strip("'") for c in cats.findall("category")]
    if not names:
        raise Undecided(f"KLayout ran no rule category on {cell}: the rule groups were not switched on")
    groups = groups_shown(cell, names)
    off = [g for g in KLAYOUT_GROUPS if g not in groups]
    if off:
        raise Undecided(f"KLayout rule group(s) {', '.join(off)} did not run on {cell}: none of "
                        f"their categories is in the report")
    return DrcResult("klayout", cell, sum(rules.values()), rules, len(names), groups)


TOOLS = ("magic", "klayout")


def gate_failures(results: list[DrcResult]) -> list[str]:
    """The DRC gate's verdict on a set of results: [] only when every cell has a result of each
    tool, every count is within values.toml [gates] drc_errors_max (zero) with no rule listed
    beyond it (Magic's count and its list of error boxes were seen to disagree) and every KLayout
    run shows that rule categories ran. Each tool is judged on its own: a cell clean in one tool
    and dirty in the other fails."""
    from gethra import tech
    limit = tech.values()["gates"]["drc_errors_max"]
    out = []
    seen = {(r.cell, r.tool) for r in results}
    for cell in sorted({r.cell for r in results}):
        out += [f"no {t} result for {cell}" for t in TOOLS if (cell, t) not in seen]
    for r in results:
        if r.tool not in TOOLS:
            out.append(f"result of an unknown tool {r.tool!r} for {r.cell}")
        if r.total > limit or sum(r.rules.values()) > limit:
            out.append(f"{r.tool} counts {r.total} error(s) on {r.cell}: {r.rules}")
        if r.tool == "klayout" and r.categories_run <= 0:
            out.append(f"klayout ran no rule category on {r.cell}")
        elif r.tool == "klayout":
            off = [g for g in KLAYOUT_GROUPS if g not in r.groups_run]
            if off:
                out.append(f"klayout rule group(s) {', '.join(off)} did not run on {r.cell}")
    if not results:
        out.append("no DRC result at all")
    return out
