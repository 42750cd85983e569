"""The CI time gate (Gethra specification, section 7.8: CI ends within 60 minutes on a 2-core machine).

The limit is values.toml [gates] ci_minutes_max on ci_cores cores, read by `limit()`; a missing or
garbled value raises CiTimeError (the gate then fails). `judge(elapsed_s, limit)` is the verdict:
a run that took the limit or less passes, anything past it fails. `.ci/run` asks this module for
each of its decisions, so that the shell script holds no arithmetic of its own:

    python3 -m gethra.citime cores         values.toml [gates] ci_cores
    python3 -m gethra.citime cpus          the CPUs to pin the test run to (the first ci_cores of
                                           the CPUs this process may use, e.g. "0,1"); exit 1 when
                                           the machine has fewer
    python3 -m gethra.citime timeout       seconds left for `make test`'s pytest run: the limit less
                                           the time since GETHRA_CI_T0 (when .ci/run set it); exit 1
                                           when nothing is left
    python3 -m gethra.citime check SECONDS the verdict on a whole CI run; exit 1 when it fails

`session_verdict()` is the verdict that the unmet list (gethra/unmet.py) gives gate.ci_time at the
end of a pytest session: only a session started by .ci/run (GETHRA_CI_T0 set), pinned to ci_cores
cores and ended within the limit counts; .ci/run judges the end of the whole run again.
"""
from __future__ import annotations

import math
import os
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

VALUES = Path(__file__).resolve().parent / "tech" / "values.toml"
T0_ENV = "GETHRA_CI_T0"     # Unix time at which .ci/run started, exported by .ci/run


class CiTimeError(ValueError):
    """The limit or a time cannot be read: the CI time gate cannot decide, so it fails."""


@dataclass(frozen=True)
class Limit:
    minutes: float
    cores: int

    @property
    def seconds(self) -> float:
        return self.minutes * 60


@dataclass(frozen=True)
class Verdict:
    ok: bool
    text: str


def _number(value, what: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CiTimeError(f"{what} is {value!r}, not a number")
    return value


def limit(path: Path | None = None) -> Limit:
    """values.toml [gates] ci_minutes_max and ci_cores; raises CiTimeError when either is missing,
    not a number, not positive, or (cores) not a whole number."""
    path = Path(path) if path else VALUES
    try:
        with open(path, "rb") as f:
            gates = tomllib.load(f)["gates"]
    except FileNotFoundError:
        raise CiTimeError(f"values file missing: {path}") from None
    except tomllib.TOMLDecodeError as err:
        raise CiTimeError(f"{path} is not TOML: {err}") from None
    except KeyError:
        raise CiTimeError(f"{path} has no [gates] table") from None
    out = {}
    for key in ("ci_minutes_max", "ci_cores"):
        if key not in gates:
            raise CiTimeError(f"{path} [gates] has no {key}")
        value = _number(gates[key], f"{path} [gates] {key}")
        if value <= 0:
            raise CiTimeError(f"{path} [gates] {key} is {value!r}, not above zero")
        out[key] = value
    if not isinstance(out["ci_cores"], int):
        raise CiTimeError(f"{path} [gates] ci_cores is {out['ci_cores']!r}, not a whole number of cores")
    return Limit(out["ci_minutes_max"], out["ci_cores"])


def judge(elapsed_s, lim: Limit) -> Verdict:
    """A run of `elapsed_s` seconds against the limit: the limit itself passes, anything past fails."""
    elapsed = _number(elapsed_s, "the elapsed time")
    if elapsed < 0:
        raise CiTimeError(f"the elapsed time is {elapsed!r} s, below zero")
    where = f"the {lim.minutes:g} minutes ({lim.seconds:g} s) on {lim.cores} cores of section 7.8"
    if elapsed <= lim.seconds:
        return Verdict(True, f"took {elapsed:g} s, within {where}")
    return Verdict(False, f"took {elapsed:g} s, more than {where}")


def cpus(lim: Limit, available: set[int] | None = None) -> list[int]:
    """The first `lim.cores` CPUs of those this process may use; raises CiTimeError when fewer."""
    have = sorted(os.sched_getaffinity(0) if available is None else available)
    if len(have) < lim.cores:
        raise CiTimeError(f"this machine gives {len(have)} CPU(s) ({','.join(map(str, have))}), "
                          f"fewer than the {lim.cores} cores of values.toml [gates] ci_cores")
    return have[: lim.cores]


def start_time(env=os.environ) -> float | None:
    """GETHRA_CI_T0 as a number, None when unset; a garbled value raises CiTimeError."""
    raw = env.get(T0_ENV, "")
    if not raw:
        return None
    try:
        return _number(float(raw), T0_ENV)
    except ValueError:
        raise CiTimeError(f"{T0_ENV} is {raw!r}, not a Unix time") from None


def seconds_left(lim: Limit, env=os.environ, now: float | None = None) -> int:
    """The bound of `make test`'s `timeout`: the limit, less the time already spent when .ci/run
    set GETHRA_CI_T0. Raises CiTimeError when nothing is left."""
    t0 = start_time(env)
    spent = 0.0 if t0 is None else (time.time() if now is None else now) - t0
    left = math.floor(lim.seconds - max(spent, 0.0))
    if left <= 0:
        raise CiTimeError(f"the {lim.seconds:g} s of section 7.8 are spent ({spent:.0f} s since {T0_ENV})")
    return left


def session_verdict(env=os.environ, now: float | None = None, cores_seen: int | None = None,
                    path: Path | None = None) -> Verdict:
    """gate.ci_time at the end of a pytest session (see the module text)."""
    try:
        t0 = start_time(env)
        if t0 is None:
            return Verdict(False, f"judged only in a CI run: .ci/run sets {T0_ENV}, this session had none")
        lim = limit(path)
        seen = len(os.sched_getaffinity(0)) if cores_seen is None else cores_seen
        if seen != lim.cores:
            return Verdict(False, f"the tests ran on {seen} core{'s' * (seen != 1)}, not on the {lim.cores} "
                                  "of values.toml [gates] ci_cores")
        v = judge((time.time() if now is None else now) - t0, lim)
    except CiTimeError as err:
        return Verdict(False, str(err))
    if not v.ok:
        return Verdict(False, f"this CI run {v.text}")
    return Verdict(True, f"this CI run {v.text} when its tests ended")


def main(argv: list[str]) -> int:
    try:
        lim = limit()
        if argv == ["cores"]:
            print(lim.cores)
        elif argv == ["cpus"]:
            print(",".join(map(str, cpus(lim))))
        elif argv == ["timeout"]:
            print(seconds_left(lim))
        elif len(argv) == 2 and argv[0] == "check":
            try:
                elapsed = float(argv[1])
            except ValueError:
                raise CiTimeError(f"elapsed time {argv[1]!r} is not a number") from None
            v = judge(elapsed, lim)
            print(f"CI time (Gethra specification, section 7.8): {'PASS' if v.ok else 'FAIL'}: {v.text}")
            return 0 if v.ok else 1
        else:
            print("usage: python3 -m gethra.citime cores | cpus | timeout | check SECONDS", file=sys.stderr)
            return 2
    except CiTimeError as err:
        print(f"CI time (Gethra specification, section 7.8): FAIL: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
