"""Presence checks for the reference tools (Gethra specification, section 2.3).

`require("magic", "netgen")` returns their paths or raises MissingTool naming every missing one.
`python3 -m gethra.tools [NAME ...]` checks the named tools (all by default) and the kit under
$PDK_ROOT, prints one line each and exits 1 with a clear message when any is missing.
"""
import os
import shutil
import sys

from gethra.paths import MissingInput

TOOLS = {
    "magic": "layout, DRC, extraction",
    "netgen": "LVS",
    "klayout": "kit DRC deck, XOR",
    "ngspice": "simulation, characterisation",
    "sta": "OpenSTA, timing",
    "openroad": "place and route",
    "iverilog": "Icarus Verilog, Verilog model checks",
}
KIT = "sky130A"


class MissingTool(MissingInput):
    """A reference tool is not on PATH: every check that needs it fails."""


def require(*names: str) -> dict[str, str]:
    """The path of each named tool on PATH; raises MissingTool naming all that are missing."""
    unknown = [n for n in names if n not in TOOLS]
    if unknown:
        raise ValueError(f"not a Gethra reference tool: {', '.join(unknown)} (known: {', '.join(TOOLS)})")
    found = {n: shutil.which(n) for n in names}
    missing = [n for n, path in found.items() if path is None]
    if missing:
        raise MissingTool("missing tool(s) on PATH: "
                          + ", ".join(f"{n} ({TOOLS[n]})" for n in missing))
    return found


def kit_problem() -> str:
    """Why the kit cannot be used, or '' when $PDK_ROOT/sky130A is there."""
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        return "PDK_ROOT is not set"
    if not os.path.isdir(os.path.join(root, KIT)):
        return f"$PDK_ROOT/{KIT} is missing (PDK_ROOT={root})"
    return ""


def main(argv: list[str]) -> int:
    names = argv or list(TOOLS)
    missing = []
    for name in names:
        try:
            path = require(name)[name]
        except MissingTool:
            missing.append(name)
            path = "MISSING"
        print(f"tool {name:9s} {path}")
    problem = kit_problem()
    print(f"kit  {KIT:9s} {problem or 'PDK_ROOT=' + os.environ['PDK_ROOT']}")
    if missing or problem:
        what = [f"tool(s) missing on PATH: {', '.join(f'{n} ({TOOLS[n]})' for n in missing)}"] if missing else []
        what += [f"kit: {problem}"] if problem else []
        print("gethra.tools: FAILED: " + "; ".join(what), file=sys.stderr)
        return 1
    print(f"gethra.tools: all {len(names)} tools found, kit {KIT} present")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ValueError as err:
        print(f"gethra.tools: FAILED: {err}", file=sys.stderr)
        sys.exit(2)
