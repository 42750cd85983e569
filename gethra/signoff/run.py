"""Running the sign-off tools: one place that starts Magic, netgen and KLayout and keeps their logs."""
import os
import shutil
from pathlib import Path

from gethra import tools
from gethra.paths import MissingInput, kit

HERE = Path(__file__).resolve().parent


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise MissingInput(f"tool not found on PATH: {name}")
    return path


def run(cmd: list[str], cwd: Path, log: Path, timeout: float | None = None, env: dict | None = None) -> str:
    """Run a tool, write its output to `log`, return the output. A time-out (default: the tool's in
    gethra/tools.toml) raises ToolTimeout, a death by a signal ToolCrash (gethra/tools.py)."""
    full_env = dict(os.environ, **(env or {}))
    done = tools.run(cmd, cwd, timeout, full_env, log)
    return done.stdout + done.stderr


def magic(script: Path, cwd: Path, log: Path, timeout: float | None = None) -> str:
    rc = kit("sky130A/libs.tech/magic/sky130A.magicrc")
    return run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd, log, timeout)


def tcl_script(path: Path, settings: dict, body: str) -> Path:
    """A small Tcl file that sets variables and then sources a committed script `body`."""
    lines = [f"set {k} {{{v}}}" for k, v in settings.items()]
    lines.append(f"source {{{HERE / body}}}")
    path.write_text("\n".join(lines) + "\n")
    return path
