"""Running the sign-off tools: one place that starts Magic, netgen and KLayout and keeps their logs."""
import os
import shutil
import subprocess
from pathlib import Path

from gethra.paths import MissingInput, kit

HERE = Path(__file__).resolve().parent


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise MissingInput(f"tool not found on PATH: {name}")
    return path


def run(cmd: list[str], cwd: Path, log: Path, timeout: int = 900, env: dict | None = None) -> str:
    """Run a tool, write its output to `log`, return the output. A time-out or a crash raises."""
    full_env = dict(os.environ, **(env or {}))
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                           stdin=subprocess.DEVNULL, env=full_env)
    except subprocess.TimeoutExpired as e:
        raise RuntimeError(f"{cmd[0]} timed out after {timeout} s (log {log})") from e
    out = p.stdout + p.stderr
    log.write_text(out)
    if p.returncode < 0:
        raise RuntimeError(f"{cmd[0]} crashed with signal {-p.returncode} (log {log})")
    return out


def magic(script: Path, cwd: Path, log: Path, timeout: int = 900) -> str:
    rc = kit("sky130A/libs.tech/magic/sky130A.magicrc")
    return run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd, log, timeout)


def tcl_script(path: Path, settings: dict, body: str) -> Path:
    """A small Tcl file that sets variables and then sources a committed script `body`."""
    lines = [f"set {k} {{{v}}}" for k, v in settings.items()]
    lines.append(f"source {{{HERE / body}}}")
    path.write_text("\n".join(lines) + "\n")
    return path
