"""The CI time gate (gethra/citime.py; Gethra specification, section 7.8) and its use in .ci/run and
`make test`.

The limit is values.toml [gates] ci_minutes_max on ci_cores cores: a run of exactly the limit passes,
one second past fails, and a limit that is missing or garbled fails. .ci/run is run here with a
stand-in `make` (and stand-in taskset where a case needs one) in a PATH of its own, so that its own
logic is tested without running the suite inside the suite.
"""
import os
import re
import shutil
import subprocess
import sys
import time

import pytest

from gethra import citime, paths
from gethra.tech import HERE as TECH

LIMIT = citime.limit()


def values_with(tmp_path, old: str, new: str | None):
    """A copy of values.toml with one [gates] line replaced (new None: the line removed)."""
    text = (TECH / "values.toml").read_text()
    assert text.count(old) == 1, f"{old!r} is not one line of values.toml"
    path = tmp_path / "values.toml"
    path.write_text(text.replace(old + "\n", "" if new is None else new + "\n"))
    return path


def test_limit_is_the_specification_value():
    assert (LIMIT.minutes, LIMIT.cores, LIMIT.seconds) == (60, 2, 3600)


@pytest.mark.parametrize("elapsed, ok", [(0, True), (3599, True), (3600, True), (3600.0, True),
                                         (3600.001, False), (3601, False), (7200, False)])
def test_at_the_limit_passes_and_past_it_fails(elapsed, ok):
    v = citime.judge(elapsed, LIMIT)
    assert v.ok is ok
    assert ("within" if ok else "more than") in v.text


def test_limit_read_from_the_file_moves_the_verdict(tmp_path):
    """A limit of 30 minutes: 1800 s passes, 1801 s fails (the limit is read, not written here)."""
    lim = citime.limit(values_with(tmp_path, "ci_minutes_max = 60", "ci_minutes_max = 30"))
    assert lim.seconds == 1800
    assert citime.judge(1800, lim).ok and not citime.judge(1801, lim).ok


@pytest.mark.parametrize("old, new, message", [
    ("ci_minutes_max = 60", None, "has no ci_minutes_max"),
    ("ci_cores = 2", None, "has no ci_cores"),
    ("ci_minutes_max = 60", 'ci_minutes_max = "60"', "not a number"),
    ("ci_minutes_max = 60", "ci_minutes_max = true", "not a number"),
    ("ci_minutes_max = 60", "ci_minutes_max = nan", "not a number"),
    ("ci_minutes_max = 60", "ci_minutes_max = inf", "not a number"),
    ("ci_minutes_max = 60", "ci_minutes_max = 0", "not above zero"),
    ("ci_minutes_max = 60", "ci_minutes_max = -60", "not above zero"),
    ("ci_cores = 2", "ci_cores = 0", "not above zero"),
    ("ci_cores = 2", "ci_cores = 2.5", "not a whole number"),
    ("ci_cores = 2", "ci_cores = [2]", "not a number"),
    ("ci_minutes_max = 60", "ci_minutes_max = ", "not TOML"),
    ("[gates]", "[gate]", "has no [gates] table"),
])
def test_missing_or_garbled_limit_fails(tmp_path, old, new, message):
    with pytest.raises(citime.CiTimeError, match=re.escape(message)):
        citime.limit(values_with(tmp_path, old, new))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(citime.CiTimeError, match="values file missing"):
        citime.limit(tmp_path / "values.toml")


@pytest.mark.parametrize("elapsed", ["3600", None, float("nan"), float("inf"), -1, True])
def test_garbled_elapsed_time_fails(elapsed):
    with pytest.raises(citime.CiTimeError):
        citime.judge(elapsed, LIMIT)


@pytest.mark.parametrize("available, want", [({0, 1, 2, 3, 4, 5, 6, 7}, [0, 1]), ({5, 3}, [3, 5]),
                                             ({1, 6, 2}, [1, 2])])
def test_cpus_are_the_first_ci_cores_available(available, want):
    assert citime.cpus(LIMIT, available) == want


def test_fewer_cpus_than_ci_cores_fails():
    with pytest.raises(citime.CiTimeError, match="fewer than the 2 cores"):
        citime.cpus(LIMIT, {4})


@pytest.mark.parametrize("spent, left", [(None, 3600), (0, 3600), (100, 3500), (3599, 1), (3599.5, 0),
                                         (3600, 0), (4000, 0)])
def test_seconds_left_for_make_test(spent, left):
    now = 1_000_000.0
    env = {} if spent is None else {citime.T0_ENV: str(now - spent)}
    if left:
        assert citime.seconds_left(LIMIT, env, now) == left
    else:
        with pytest.raises(citime.CiTimeError, match="are spent"):
            citime.seconds_left(LIMIT, env, now)


@pytest.mark.parametrize("raw", ["soon", "nan", "inf"])
def test_garbled_start_time_fails(raw):
    with pytest.raises(citime.CiTimeError, match=citime.T0_ENV):
        citime.seconds_left(LIMIT, {citime.T0_ENV: raw})


@pytest.mark.parametrize("spent, cores, ok", [(3600, 2, True), (3601, 2, False), (10, 8, False),
                                              (10, 1, False), (None, 2, False)])
def test_session_verdict(spent, cores, ok):
    now = 1_000_000.0
    env = {} if spent is None else {citime.T0_ENV: str(now - spent)}
    assert citime.session_verdict(env, now, cores).ok is ok


# --- the command line, as .ci/run and the Makefile call it ----------------------------------------

def cli(*args, env=None):
    return subprocess.run([sys.executable, "-m", "gethra.citime", *args], capture_output=True, text=True,
                          cwd=paths.ROOT, env=dict(os.environ, **(env or {})), timeout=60)


@pytest.mark.parametrize("seconds, rc", [("3600", 0), ("3601", 1), ("3600.5", 1), ("sixty", 1), ("", 1)])
def test_cli_check(seconds, rc):
    done = cli("check", seconds)
    assert done.returncode == rc, done.stdout + done.stderr
    assert ("PASS" if rc == 0 else "FAIL") in done.stdout + done.stderr


def test_cli_cores_cpus_timeout():
    assert cli("cores").stdout.strip() == "2"
    assert cli("cpus").stdout.strip() == ",".join(map(str, citime.cpus(LIMIT)))
    assert cli("timeout", env={citime.T0_ENV: ""}).stdout.strip() == "3600"
    spent = cli("timeout", env={citime.T0_ENV: str(time.time() - 3600)})
    assert spent.returncode == 1 and "are spent" in spent.stderr
    assert cli("nothing").returncode == 2


# --- .ci/run with stand-in tools ------------------------------------------------------------------

MAKE_STUB = """#!/usr/bin/env bash
# Stand-in make for the tests of .ci/run: records its CPUs and its arguments, prints a pytest
# summary and writes an unmet list, as `make test` does.
python3 -c 'import os; print(len(os.sched_getaffinity(0)))' > "$STUB_OUT/cores"
echo "$*" > "$STUB_OUT/args"
echo "$CI $GETHRA_CI_T0" > "$STUB_OUT/env"
mkdir -p build
echo "Unmet list (stand-in)" > build/unmet.txt
echo "===== 3 passed in 1.00s ====="
"""


@pytest.fixture
def ci_clone(tmp_path):
    """A copy of the files .ci/run reads, and a PATH of links to the commands it runs."""
    root = tmp_path / "clone"
    for rel in (".ci", "gethra"):
        shutil.copytree(paths.ROOT / rel, root / rel, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(paths.ROOT / "pyproject.toml", root)
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for name in ("bash", "python3", "date", "tee", "grep", "cat", "rm", "mkdir", "dirname", "nproc",
                 "tail", "sleep", "taskset", "timeout"):
        (bin_dir / name).symlink_to(shutil.which(name))
    stubs = {"make": MAKE_STUB,     # never the real apt-get: a command found missing fails the run here
             "apt-get": "#!/bin/sh\necho stand-in apt-get refuses \"$@\" >&2\nexit 100\n"}
    for name, text in stubs.items():
        (bin_dir / name).write_text(text)
        (bin_dir / name).chmod(0o755)
    tools = tmp_path / "tools"       # stand-ins for the reference tools: `python3 -m gethra.tools` checks presence
    tools.mkdir()
    for name in ("magic", "netgen", "klayout", "ngspice", "sta", "openroad", "iverilog"):
        (tools / name).write_text("#!/bin/sh\nexit 0\n")
        (tools / name).chmod(0o755)
    out = tmp_path / "out"
    out.mkdir()
    return root, bin_dir, tools, out


def run_ci(ci_clone, env_more=None, path_first=None):
    root, bin_dir, tools, out = ci_clone
    env = {"PATH": os.pathsep.join([*(path_first or []), str(bin_dir), str(tools)]),
           "HOME": str(out / "empty_home"), "STUB_OUT": str(out), "PDK_ROOT": os.environ.get("PDK_ROOT", ""),
           "PIP_NO_INDEX": "1"}
    env.update(env_more or {})
    return subprocess.run(["bash", str(root / ".ci" / "run")], capture_output=True, text=True, cwd=root,
                          env=env, timeout=300)


def test_ci_run_pins_make_test_to_ci_cores(ci_clone):
    done = run_ci(ci_clone)
    out = ci_clone[3]
    assert done.returncode == 0, done.stdout + done.stderr
    assert (out / "cores").read_text().strip() == "2"
    assert (out / "args").read_text().strip() == "test"
    ci, t0 = (out / "env").read_text().split()
    assert ci == "true" and abs(float(t0) - time.time()) < 300
    assert re.search(r"^ci: test run pinned to 2 cores \(CPUs [0-9,]+\)", done.stdout, re.M)
    assert "CI time (Gethra specification, section 7.8): PASS" in done.stdout
    assert "ci: PASSED" in done.stdout


def test_ci_run_fails_without_taskset(ci_clone):
    """No taskset on PATH and apt cannot install it (a stand-in apt-get that fails)."""
    root, bin_dir, tools, out = ci_clone
    (bin_dir / "taskset").unlink()
    done = run_ci(ci_clone)
    assert done.returncode != 0
    assert "ci: apt packages: util-linux" in done.stdout
    assert not (out / "args").exists(), "make test ran unpinned"


def test_ci_run_fails_when_the_machine_has_fewer_cores(ci_clone):
    root, bin_dir, tools, out = ci_clone
    done = subprocess.run(["taskset", "-c", str(min(os.sched_getaffinity(0))), "bash", str(root / ".ci" / "run")],
                          capture_output=True, text=True, cwd=root, timeout=300,
                          env={"PATH": os.pathsep.join([str(bin_dir), str(tools)]), "HOME": str(out / "h"),
                               "STUB_OUT": str(out), "PDK_ROOT": os.environ.get("PDK_ROOT", ""), "PIP_NO_INDEX": "1"})
    assert done.returncode != 0
    assert "fewer than the 2 cores of values.toml [gates] ci_cores" in done.stdout + done.stderr
    assert not (out / "args").exists()


def test_ci_run_fails_past_the_limit(ci_clone):
    """A values.toml whose limit is already spent when the run ends (a limit of 0.001 minutes and a
    stand-in make that takes a second)."""
    root, bin_dir, tools, out = ci_clone
    values = root / "gethra" / "tech" / "values.toml"
    values.write_text(values.read_text().replace("ci_minutes_max = 60\n", "ci_minutes_max = 0.001\n"))
    make = bin_dir / "make"
    make.write_text(make.read_text() + "sleep 1\n")
    done = run_ci(ci_clone)
    assert done.returncode == 1, done.stdout + done.stderr
    assert "CI time (Gethra specification, section 7.8): FAIL" in done.stdout
    assert "ci: FAILED" in done.stdout


def test_ci_run_fails_on_a_garbled_limit(ci_clone):
    root = ci_clone[0]
    values = root / "gethra" / "tech" / "values.toml"
    values.write_text(values.read_text().replace("ci_cores = 2\n", 'ci_cores = "two"\n'))
    done = run_ci(ci_clone)
    assert done.returncode != 0
    assert "ci_cores is 'two', not a number" in done.stdout + done.stderr
    assert not (ci_clone[3] / "args").exists()


def test_make_test_runs_pytest_under_timeout():
    """The Makefile's test target: pytest under coreutils timeout with the bound of citime."""
    done = subprocess.run(["make", "-n", "test"], capture_output=True, text=True, cwd=paths.ROOT, timeout=60)
    recipe = done.stdout
    assert "-m gethra.citime timeout" in recipe
    assert re.search(r'timeout --kill-after=\d+ "\$bound" python3 -m pytest', recipe), recipe
