"""The unmet list (Gethra specification, section 11), as a pytest plugin.

Tests name the checklist items they prove with `@pytest.mark.proves("gate.lvs", ...)`. An item of
checklist.toml is proven only when at least one test proves it and every test that proves it passed
(a skip, an error, a failure or a listed miss leaves it unproven). A kept case that fails today is
marked `@pytest.mark.listed_miss("reason")`: it runs, and its failure (or its unexpected pass) is a
row of the list, not a failure of the session. A figure that is not met yet is registered with
`figure_unmet(name, reason)` (or the `unmet_figure` fixture). A marker naming an id that is not in
the checklist fails its test and the session; a missing or garbled checklist stops the session.

At the end of the session the list is printed in pytest's terminal summary and written to
build/unmet.txt (options --checklist and --unmet-file change both paths).

Load it with `-p gethra.unmet` or `pytest_plugins = ["gethra.unmet"]` in the top conftest.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from gethra import paths

HEADER = "Unmet list (Gethra specification, section 11)"
NO_TEST = "no test proves it yet"
_ACTIVE: list["Ledger"] = []   # ledgers of the running sessions, innermost last
LEDGER_KEY = pytest.StashKey["Ledger"]()


class ChecklistError(pytest.UsageError):
    """The checklist is missing or cannot be read: no unmet list can be made."""


def load_checklist(path: Path) -> dict[str, dict]:
    """The items of checklist.toml by id; a missing, garbled or empty file raises ChecklistError."""
    path = Path(path)
    if not path.is_file():
        raise ChecklistError(f"checklist missing: {path} (the unmet list needs it; "
                             "shared/spec/checklist.toml beside the repository)")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as err:
        raise ChecklistError(f"checklist {path} is not TOML: {err}") from None
    items = data.get("item")
    if not isinstance(items, list) or not items:
        raise ChecklistError(f"checklist {path} has no [[item]] entries")
    found: dict[str, dict] = {}
    for n, item in enumerate(items, 1):
        ident = item.get("id") if isinstance(item, dict) else None
        if not isinstance(ident, str) or not ident:
            raise ChecklistError(f"checklist {path}: item {n} has no id")
        if ident in found:
            raise ChecklistError(f"checklist {path}: id {ident!r} appears twice")
        found[ident] = item
    return found


@dataclass
class Outcome:
    """What became of one test: passed, failed, skipped, listed miss failed or passed."""
    state: str = "not run"
    message: str = ""


@dataclass
class Ledger:
    """Every fact the unmet list is made of, gathered during one pytest session."""
    checklist: dict[str, dict]
    proves: dict[str, list[str]] = field(default_factory=dict)      # item id -> test ids
    unknown: dict[str, list[str]] = field(default_factory=dict)     # test id -> unknown ids
    misses: dict[str, str] = field(default_factory=dict)            # test id -> reason
    outcomes: dict[str, Outcome] = field(default_factory=dict)      # test id -> outcome
    figures: list[tuple[str, str, str]] = field(default_factory=list)  # (name, reason, test id)
    current: str = ""
    run: str = ""

    def collect(self, items) -> None:
        for item in items:
            ids = [i for m in item.iter_markers("proves") for i in m.args]
            bad = [i for i in ids if i not in self.checklist]
            if bad:
                self.unknown[item.nodeid] = bad
            for ident in ids:
                if ident in self.checklist:
                    self.proves.setdefault(ident, []).append(item.nodeid)
            miss = item.get_closest_marker("listed_miss")
            if miss is not None:
                self.misses[item.nodeid] = _miss_reason(miss)
            self.outcomes.setdefault(item.nodeid, Outcome())

    def record(self, report) -> None:
        out = self.outcomes.setdefault(report.nodeid, Outcome())
        if out.state in ("failed", "miss failed"):
            return
        if report.nodeid in self.misses and hasattr(report, "wasxfail"):
            if report.skipped:
                out.state, out.message = "miss failed", _crash(report)
            elif report.when == "call":
                out.state = "miss passed"
        elif report.failed:
            out.state, out.message = "failed", f"{report.when}: {_crash(report)}"
        elif report.skipped:
            out.state, out.message = "skipped", _skip_reason(report)
        elif report.when == "call" and out.state == "not run":
            out.state = "passed"

    def proven(self, ident: str) -> bool:
        tests = self.proves.get(ident, [])
        return bool(tests) and all(self.outcomes[t].state == "passed" for t in tests)

    def rows(self) -> list[str]:
        rows = []
        for ident, item in self.checklist.items():
            if not self.proven(ident):
                rows.append(f"item {ident} (section {item.get('section', '?')}): "
                            f"{self._item_reason(ident)}")
        for name, reason, test in self.figures:
            rows.append(f"figure {name}: {reason}" + (f" [{test}]" if test else ""))
        for test, reason in self.misses.items():
            out = self.outcomes.get(test, Outcome())
            if out.state == "miss passed":
                rows.append(f"listed miss {test}: {reason}; it PASSED unexpectedly "
                            "(drop its listed_miss marker)")
            elif out.state == "miss failed":
                rows.append(f"listed miss {test}: {reason}; failed: {out.message}")
            else:
                rows.append(f"listed miss {test}: {reason}; {out.state} {out.message}".rstrip())
        for test, out in self.outcomes.items():
            if out.state == "skipped" and test not in self.misses:
                rows.append(f"skipped {test}: {out.message}")
        return rows

    def _item_reason(self, ident: str) -> str:
        tests = self.proves.get(ident, [])
        if not tests:
            return NO_TEST
        bad = []
        for test in tests:
            out = self.outcomes[test]
            if out.state != "passed":
                state = "listed miss" if test in self.misses else out.state
                bad.append(f"{test} ({state})")
        return "not passed by " + ", ".join(bad)

    def errors(self) -> list[str]:
        """What fails the session besides failed tests: unknown checklist ids, and any skip, since
        nothing but the unmet list may be skipped (Gethra specification, section 11)."""
        out = [f"{test} names checklist id(s) not in the checklist: {', '.join(ids)}"
               for test, ids in self.unknown.items()]
        out += [f"{test} was skipped ({o.message}); a check that cannot run fails"
                for test, o in self.outcomes.items() if o.state == "skipped" and test not in self.misses]
        return out

    def text(self) -> str:
        rows = self.rows()
        proven = sum(self.proven(i) for i in self.checklist)
        lines = [f"{HEADER}: {len(rows)} rows",
                 f"run: pytest {self.run}".rstrip(),
                 f"checklist: {len(self.checklist)} items, {proven} proven by passing tests"]
        lines += [f"- {row}" for row in rows]
        lines += [f"ERROR {err}" for err in self.errors()]
        return "\n".join(lines) + "\n"


def figure_unmet(name: str, reason: str) -> None:
    """Put a figure that is not met yet on the unmet list of the running pytest session."""
    if not _ACTIVE:
        raise RuntimeError(f"figure_unmet({name!r}): no pytest session with the unmet list is running")
    ledger = _ACTIVE[-1]
    ledger.figures.append((name, reason, ledger.current))


def _miss_reason(marker) -> str:
    reason = marker.args[0] if marker.args else marker.kwargs.get("reason", "")
    return str(reason) or "(no reason given)"


def _crash(report) -> str:
    crash = getattr(report.longrepr, "reprcrash", None)
    text = crash.message if crash is not None else str(report.longrepr)
    lines = text.strip().splitlines()
    return lines[0][:200] if lines else "(no message)"


def _skip_reason(report) -> str:
    if isinstance(report.longrepr, tuple):
        return str(report.longrepr[2]).removeprefix("Skipped: ")
    return str(report.longrepr)


# ---- pytest hooks ---------------------------------------------------------------------------

def pytest_addoption(parser) -> None:
    group = parser.getgroup("gethra unmet list")
    group.addoption("--checklist", default=None,
                    help="checklist.toml to read (default: the specification's, via gethra.paths.SPEC)")
    group.addoption("--unmet-file", default=None,
                    help="where to write the unmet list (default: build/unmet.txt)")


def pytest_configure(config) -> None:
    config.addinivalue_line("markers", "proves(*ids): checklist items this test proves when it passes")
    config.addinivalue_line("markers", "listed_miss(reason): a kept case that fails today; listed, not failing")
    if config.option.help or config.option.markers:
        return
    _unmet_file(config).unlink(missing_ok=True)      # no stale list survives a session that fails
    path = config.getoption("checklist") or paths.SPEC / "checklist.toml"
    ledger = Ledger(load_checklist(Path(path)), run=" ".join(config.invocation_params.args))
    config.stash[LEDGER_KEY] = ledger
    _ACTIVE.append(ledger)


def pytest_unconfigure(config) -> None:
    ledger = config.stash.get(LEDGER_KEY, None)
    if ledger is not None and ledger in _ACTIVE:
        _ACTIVE.remove(ledger)


def pytest_collection_finish(session) -> None:
    session.config.stash[LEDGER_KEY].collect(session.items)


@pytest.hookimpl(tryfirst=True)
def pytest_runtest_setup(item) -> None:
    ledger = item.config.stash[LEDGER_KEY]
    ledger.current = item.nodeid
    bad = ledger.unknown.get(item.nodeid)
    if bad:
        pytest.fail(f"checklist id(s) not in the checklist: {', '.join(bad)}", pytrace=False)


@pytest.hookimpl(wrapper=True)
def pytest_runtest_makereport(item, call):
    report = yield
    ledger = item.config.stash[LEDGER_KEY]
    if item.nodeid in ledger.misses and item.nodeid not in ledger.unknown:
        reason = f"listed miss: {ledger.misses[item.nodeid]}"
        if report.failed:
            report.outcome, report.wasxfail = "skipped", reason
        elif report.passed and call.when == "call":
            report.wasxfail = reason
    ledger.record(report)
    return report


@pytest.hookimpl(tryfirst=True)
def pytest_sessionfinish(session) -> None:
    ledger = session.config.stash.get(LEDGER_KEY, None)
    if ledger is None:
        return
    out = _unmet_file(session.config)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(ledger.text())
    if ledger.errors() and session.exitstatus == 0:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


def _unmet_file(config) -> Path:
    return Path(config.getoption("unmet_file") or paths.BUILD / "unmet.txt")


@pytest.hookimpl(wrapper=True, tryfirst=True)
def pytest_terminal_summary(terminalreporter, config):
    """Printed after pytest's own short summary, so the list ends the output before the counts."""
    yield
    ledger = config.stash.get(LEDGER_KEY, None)
    if ledger is None:
        return
    terminalreporter.section("unmet list")
    for line in ledger.text().splitlines():
        terminalreporter.line(line, red=line.startswith("ERROR"))


@pytest.fixture
def unmet_figure():
    """A function (name, reason) that puts a figure not met yet on the unmet list."""
    return figure_unmet
