"""Where things are: the repository, its build folder, the specification beside it, the kit."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("GETHRA_BUILD", ROOT / "build"))
VIEWS = ROOT / "views"
SCHEMATICS = ROOT / "schematics"
SPEC = Path(os.environ.get("GETHRA_SPEC", ROOT.parent / "shared" / "spec"))


class MissingInput(RuntimeError):
    """A tool, kit file or input that a check needs is not there: the check fails."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MissingInput("PDK_ROOT is not set")
    return Path(root)


def kit(rel: str) -> Path:
    """A file of the kit named relative to $PDK_ROOT (for example 'sky130A/libs.tech/magic')."""
    path = pdk_root() / rel
    if not path.exists():
        raise MissingInput(f"kit file missing: $PDK_ROOT/{rel}")
    return path


def build(*parts: str) -> Path:
    path = BUILD.joinpath(*parts)
    path.mkdir(parents=True, exist_ok=True)
    return path
