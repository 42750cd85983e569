"""Tests of the tool presence checks (gethra/tools.py)."""
import os
import shutil
import subprocess
import sys

import pytest

from gethra import paths, tools


def path_with(tmp_path, names) -> str:
    """A PATH folder holding links to the named tools only (and to nothing else)."""
    folder = tmp_path / "bin"
    folder.mkdir()
    for name in names:
        (folder / name).symlink_to(shutil.which(name))
    return str(folder)


def run_cli(path: str, *args, pdk_root=None):
    env = dict(os.environ, PATH=path, PYTHONPATH=str(paths.ROOT))
    if pdk_root is not None:
        env["PDK_ROOT"] = pdk_root
    return subprocess.run([sys.executable, "-m", "gethra.tools", *args], env=env, text=True,
                          capture_output=True, stdin=subprocess.DEVNULL, timeout=60)


def test_all_tools_and_kit_present():
    done = run_cli(os.environ["PATH"])
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"all {len(tools.TOOLS)} tools found" in done.stdout


def test_require_returns_paths():
    found = tools.require("magic", "klayout")
    assert set(found) == {"magic", "klayout"} and all(found.values())


def test_stripped_path_fails_naming_the_tool(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tools.MissingTool, match=r"missing tool\(s\) on PATH: magic \(layout, DRC"):
        tools.require("magic")


def test_cli_with_stripped_path_fails_naming_every_tool(tmp_path):
    done = run_cli(str(tmp_path))
    assert done.returncode == 1
    for name in tools.TOOLS:
        assert f"tool {name:9s} MISSING" in done.stdout
    assert "FAILED: tool(s) missing on PATH: magic" in done.stderr


@pytest.mark.parametrize("gone", list(tools.TOOLS))
def test_one_tool_missing_among_present_ones_fails_naming_it_alone(tmp_path, gone):
    done = run_cli(path_with(tmp_path, [n for n in tools.TOOLS if n != gone]))
    assert done.returncode == 1
    assert done.stderr.strip() == f"gethra.tools: FAILED: tool(s) missing on PATH: {gone} ({tools.TOOLS[gone]})"


def test_missing_kit_fails(tmp_path):
    done = run_cli(os.environ["PATH"], pdk_root=str(tmp_path))
    assert done.returncode == 1
    assert "kit: $PDK_ROOT/sky130A is missing" in done.stderr


def test_unknown_tool_name_is_an_error():
    with pytest.raises(ValueError, match="not a Gethra reference tool: notool"):
        tools.require("notool")
    done = run_cli(os.environ["PATH"], "notool")
    assert done.returncode == 2 and "notool" in done.stderr
