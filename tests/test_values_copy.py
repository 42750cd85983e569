"""The project's copy gethra/tech/values.toml equals the specification's values.toml
(Gethra specification, section 7.7 and 9), compared as parsed TOML.

The comparison is strict on kinds: a number never equals a string or a boolean, and a list must
hold the same entries in the same order. An integer and a float of the same value are equal (TOML
parses both as numbers). gate.values is proven by this test together with the routed block's
comparison of its SDC, derates and corner-RC pairs (the lead wires the ids).
"""
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from gethra import paths
from gethra.tech import HERE as TECH

# The project's copy of values.toml is one of the files that 7.7 compares with the specification.
pytestmark = pytest.mark.proves("gate.values")

CASES = Path(__file__).parent / "cases" / "values_copy"
SPEC_VALUES = paths.SPEC / "values.toml"


def load(path: Path) -> dict:
    """Parsed TOML; a missing file raises FileNotFoundError (the comparison then fails)."""
    with open(path, "rb") as f:
        return tomllib.load(f)


def _kind(value):
    if isinstance(value, bool):
        return bool
    if isinstance(value, (int, float)):
        return float
    return type(value)


def differences(a, b, where: str = "") -> list[str]:
    """Every place where two parsed TOML values differ, as 'key.path: a != b' (empty when equal)."""
    if _kind(a) is not _kind(b):
        return [f"{where or '(top)'}: {a!r} != {b!r} (kinds differ)"]
    if isinstance(a, dict):
        out = []
        for key in sorted(set(a) | set(b)):
            at = f"{where}.{key}" if where else key
            if key not in b:
                out.append(f"{at}: only in the first file")
            elif key not in a:
                out.append(f"{at}: only in the second file")
            else:
                out += differences(a[key], b[key], at)
        return out
    if isinstance(a, list):
        if len(a) != len(b):
            return [f"{where}: {len(a)} entries != {len(b)} entries"]
        return [d for i, (x, y) in enumerate(zip(a, b)) for d in differences(x, y, f"{where}[{i}]")]
    return [] if a == b else [f"{where}: {a!r} != {b!r}"]


def test_project_values_equal_the_specification():
    assert SPEC_VALUES.is_file(), f"specification values missing: {SPEC_VALUES} (the comparison cannot run)"
    assert differences(load(TECH / "values.toml"), load(SPEC_VALUES)) == []


@pytest.mark.parametrize("case, where", [
    ("one_value_changed.toml", "corners.tt.vdd: 1.8 != 1.81"),
    ("one_key_missing.toml", "corners.tt.in_ci: only in the"),
    ("one_list_entry_changed.toml", "characterisation.slew_index_ns[1]: 0.0230506 != 0.0230507"),
    ("one_type_changed.toml", "corners.tt.temperature: 25.0 != '25.0' (kinds differ)"),
])
def test_a_copy_differing_in_one_place_fails_in_both_directions(case, where):
    base, other = load(CASES / "base.toml"), load(CASES / case)
    forward, backward = differences(base, other), differences(other, base)
    assert len(forward) == 1 and forward[0].startswith(where)
    assert len(backward) == 1 and backward[0].split(":")[0] == where.split(":")[0]


def test_identical_case_files_are_equal():
    assert differences(load(CASES / "base.toml"), load(CASES / "base.toml")) == []


def test_full_copy_with_one_value_changed_fails(tmp_path):
    text = (TECH / "values.toml").read_text()
    changed, count = re.subn(r"(?m)^vdd = 1\.80$", "vdd = 1.79", text, count=1)
    assert count == 1, "the plant found no 'vdd = 1.80' line in values.toml"
    (tmp_path / "values.toml").write_text(changed)
    for a, b in [(TECH / "values.toml", tmp_path / "values.toml"), (tmp_path / "values.toml", TECH / "values.toml")]:
        found = differences(load(a), load(b))
        assert len(found) == 1 and found[0].startswith("corners.") and ".vdd: " in found[0]


def test_missing_specification_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        differences(load(TECH / "values.toml"), load(tmp_path / "values.toml"))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "values.toml").write_text("[corners.tt\nvdd = \n")
    with pytest.raises(tomllib.TOMLDecodeError):
        load(tmp_path / "values.toml")


# --- the specification folder cannot be redirected in CI (issue 5, item 12) -----------------------

def doctored_spec(tmp_path) -> Path:
    """A copy of the specification folder with one value of values.toml changed."""
    folder = tmp_path / "spec"
    shutil.copytree(paths.DEFAULT_SPEC, folder)
    text = (folder / "values.toml").read_text()
    changed, count = re.subn(r"(?m)^vdd = 1\.80$", "vdd = 1.79", text, count=1)
    assert count == 1
    (folder / "values.toml").write_text(changed)
    return folder


@pytest.mark.parametrize("ci", ["true", "1", "TRUE", "yes"])
def test_override_is_refused_in_ci(tmp_path, ci):
    with pytest.raises(paths.SpecOverrideRefused, match="GETHRA_SPEC=.* is refused in CI"):
        paths.spec_dir({"CI": ci, "GETHRA_SPEC": str(tmp_path)})


@pytest.mark.parametrize("env", [{}, {"CI": ""}, {"CI": "false"}, {"CI": "0"}])
def test_override_is_read_outside_ci(tmp_path, env):
    assert paths.spec_dir(env | {"GETHRA_SPEC": str(tmp_path)}) == tmp_path
    assert paths.spec_dir(env) == paths.DEFAULT_SPEC


def test_override_naming_the_specification_itself_is_accepted_in_ci():
    assert paths.spec_dir({"CI": "true", "GETHRA_SPEC": str(paths.DEFAULT_SPEC)}) == paths.DEFAULT_SPEC


def inner_pytest(tmp_path, env: dict):
    """The values comparison in a pytest of its own, with `env` over the current environment."""
    full = {k: v for k, v in os.environ.items() if k not in ("CI", "GETHRA_SPEC")} | env
    return subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", f"--unmet-file={tmp_path / 'unmet.txt'}",
         "tests/test_values_copy.py::test_project_values_equal_the_specification"],
        capture_output=True, text=True, cwd=paths.ROOT, env=full, timeout=300, stdin=subprocess.DEVNULL)


def test_doctored_specification_in_ci_stops_the_session(tmp_path):
    """CI=true and GETHRA_SPEC naming a doctored copy: the session stops on the refusal; outside CI
    the same override is read, and the comparison fails on the doctored value (so the refusal, not
    the copy, is what stops the CI run)."""
    spec = doctored_spec(tmp_path)
    in_ci = inner_pytest(tmp_path, {"CI": "true", "GETHRA_SPEC": str(spec)})
    assert in_ci.returncode != 0
    assert "SpecOverrideRefused" in in_ci.stdout + in_ci.stderr
    outside = inner_pytest(tmp_path, {"GETHRA_SPEC": str(spec)})
    assert outside.returncode == 1
    assert "corners.tt.vdd: 1.8 != 1.79" in outside.stdout
