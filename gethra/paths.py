"""Where things are: the repository, its build folder, the specification beside it, the kit."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BUILD = Path(os.environ.get("GETHRA_BUILD", ROOT / "build"))
VIEWS = ROOT / "views"
SCHEMATICS = ROOT / "schematics"
DEFAULT_SPEC = ROOT.parent / "shared" / "spec"


class MissingInput(RuntimeError):
    """A tool, kit file or input that a check needs is not there: the check fails."""


class SpecOverrideRefused(RuntimeError):
    """GETHRA_SPEC names another specification folder in a CI run: the comparisons of section 7.7
    and the unmet list would read a copy, so the run stops."""


def in_ci(env=os.environ) -> bool:
    """CI is set to anything but '', '0' or 'false' (.ci/run sets CI=true)."""
    return env.get("CI", "").strip().lower() not in ("", "0", "false")


def spec_dir(env=os.environ) -> Path:
    """The specification folder: ../shared/spec beside the repository, or GETHRA_SPEC outside CI.
    In CI an override that names another folder raises SpecOverrideRefused."""
    override = env.get("GETHRA_SPEC", "")
    if not override:
        return DEFAULT_SPEC
    if in_ci(env) and Path(override).resolve() != DEFAULT_SPEC.resolve():
        raise SpecOverrideRefused(f"GETHRA_SPEC={override} is refused in CI (CI={env.get('CI')}): "
                                  f"the values comparison and the unmet list read {DEFAULT_SPEC}")
    return Path(override)


SPEC = spec_dir()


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


def relative(path) -> str:
    """A path for a file or a report: under the build folder as build/..., in the repository
    relative to its root, elsewhere its name (no machine path goes into a committed file)."""
    path = Path(path).resolve()
    for base, prefix in ((BUILD.resolve(), "build/"), (ROOT, "")):
        try:
            return prefix + str(path.relative_to(base))
        except ValueError:
            continue
    return path.name
