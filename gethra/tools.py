"""Presence checks for the reference tools (Gethra specification, section 2.3).

`require("magic", "netgen")` returns their paths or raises MissingTool naming every missing one.
`python3 -m gethra.tools [NAME ...]` checks the named tools (all by default) and the kit under
$PDK_ROOT, prints one line each and exits 1 with a clear message when any is missing.

`run(cmd, cwd)` runs one tool with a time-out: every runner of the project starts its tool through
it. A run past its time-out (tools.toml [timeout_s], or the caller's) is killed with every process
it started and raises ToolTimeout; a tool that dies on a signal raises ToolCrash. Neither leaves
output for a parser to read as a result.
"""
import os
import shutil
import signal
import subprocess
import sys
import tomllib
from functools import cache
from pathlib import Path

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


class ToolFailed(RuntimeError):
    """A reference tool ran but did not finish: the check that needed it fails."""


class ToolTimeout(ToolFailed):
    """The tool ran past its time-out and was killed."""


class ToolCrash(ToolFailed):
    """The tool died on a signal."""


@cache
def timeouts() -> dict[str, float]:
    """The time-out of each tool in seconds (tools.toml [timeout_s]); tests may lower an entry."""
    with open(Path(__file__).with_name("tools.toml"), "rb") as f:
        return tomllib.load(f)["timeout_s"]


def timeout(name: str) -> float:
    try:
        return timeouts()[name]
    except KeyError:
        raise ValueError(f"no time-out for tool {name!r} in tools.toml") from None


# A shell that runs a tool without exec reports the tool's death by signal N as exit status 128 + N.
SHELL_SIGNAL_BASE = 128


def signal_of(returncode: int) -> int:
    """The signal a process died on by its exit status (0 when it exited)."""
    if returncode < 0:
        return -returncode
    if returncode > SHELL_SIGNAL_BASE and returncode - SHELL_SIGNAL_BASE < signal.NSIG:
        return returncode - SHELL_SIGNAL_BASE
    return 0


def signal_name(number: int) -> str:
    try:
        return signal.Signals(number).name
    except ValueError:
        return f"signal {number}"


def run(cmd: list[str], cwd: Path | None, timeout_s: float | None = None, env: dict | None = None,
        log: Path | None = None) -> subprocess.CompletedProcess:
    """Run a tool in cwd in a session of its own; write its output to `log` (also on a time-out).
    Returns the finished process (stdout, stderr, returncode) when it exited by itself."""
    name = Path(cmd[0]).name
    limit = timeout(name) if timeout_s is None else timeout_s
    proc = subprocess.Popen(cmd, cwd=cwd, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                            stderr=subprocess.PIPE, text=True, env=env, start_new_session=True)
    try:
        out, err = proc.communicate(timeout=limit)
    except subprocess.TimeoutExpired:
        out, err = _kill(proc)
        _write(log, out, err)
        raise ToolTimeout(f"{name} ran past its time-out of {limit:g} s and was killed"
                          + (f" (log {log})" if log else "")) from None
    _write(log, out, err)
    sig = signal_of(proc.returncode)
    if sig:
        raise ToolCrash(f"{name} died on {signal_name(sig)} (exit status {proc.returncode})"
                        + (f" (log {log})" if log else ""))
    return subprocess.CompletedProcess(cmd, proc.returncode, out, err)


# After the kill, how long to wait for the pipes to close (a process outside the session may
# still hold them).
KILL_WAIT_S = 10


def _kill(proc: subprocess.Popen) -> tuple[str, str]:
    """Kill the tool's whole session (a wrapper script and what it started); return its output."""
    try:
        os.killpg(proc.pid, signal.SIGKILL)
    except ProcessLookupError:
        pass
    try:
        return proc.communicate(timeout=KILL_WAIT_S)
    except subprocess.TimeoutExpired:
        proc.kill()
        proc.wait()
        return "", ""


def _write(log: Path | None, out: str | None, err: str | None) -> None:
    if log is not None:
        Path(log).write_text((out or "") + (err or ""))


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
