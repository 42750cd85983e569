"""The unmet list (Gethra specification, section 11), as a pytest plugin.

Tests name the checklist items they prove with `@pytest.mark.proves("gate.lvs", ...)`. An item of
checklist.toml is proven only when at least one test proves it and every test that proves it passed
(a skip, an error, a failure, a listed miss or an xfail leaves it unproven). A kept case that fails
today is marked `@pytest.mark.listed_miss("reason")`: it runs, and its failure (or its unexpected
pass) is a row of the list, not a failure of the session. A figure that is not met yet is registered
with `figure_unmet(name, reason)` (or the `unmet_figure` fixture). A marker naming an id that is not
in the checklist fails its test and the session; a missing or garbled checklist stops the session.

Cell items (ids cell.*): a gate test names the cells its case covers with
`@pytest.mark.covers("gethra_mt__inv_1", ...)` (gethra.coverage.covers builds it from the gate's
case). A cell item is proven only when each of its cells (gethra/coverage.toml [items], looked up in
gethra.cells.all_cells()) is proven by every gate of section 7 that applies to the cell's kind: the
gate item is proven and, for a per-cell gate, a passing test that proves it covers the cell. A test
that names a cell item itself must pass too. A covers marker naming a cell not in the cell list
fails its test and the session.

gate.ci_time (section 7.8) is no test's to prove: the plugin judges it at the end of the session
(gethra.citime.session_verdict): only a session that .ci/run started, pinned to values.toml [gates]
ci_cores cores, and that ended within the limit proves it.

Nothing but the unmet list may be skipped: a test skipped, a module skipped at collection
(`pytest.skip(allow_module_level=True)`, `pytest.importorskip`) and any use of pytest's own xfail
(which hides a failure, and whose unexpected pass proves nothing) fail the session.

At the end of the session the list is printed in pytest's terminal summary and written to
build/unmet.txt (option --unmet-file changes the path). The options --checklist, --cell-gates and
--cells read another checklist, coverage rules or cell list, for the plugin's own tests; they are
refused in a CI run (CI=true), as the GETHRA_SPEC override is (gethra/paths.py).

Load it with `-p gethra.unmet` or `pytest_plugins = ["gethra.unmet"]` in the top conftest.
"""
from __future__ import annotations

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from gethra import citime, coverage, paths

HEADER = "Unmet list (Gethra specification, section 11)"
NO_TEST = "no test proves it yet"
CELL_PREFIX = "cell."
CI_TIME = "gate.ci_time"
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
    """What became of one test: passed, failed, skipped, xfailed, xpassed, listed miss failed or
    passed."""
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
    covers: dict[str, list[str]] = field(default_factory=dict)      # test id -> cells it covers
    unknown_cells: dict[str, list[str]] = field(default_factory=dict)  # test id -> cells not in the list
    collect_skips: dict[str, str] = field(default_factory=dict)     # collector id -> skip reason
    collect_fails: dict[str, str] = field(default_factory=dict)     # collector id -> error
    judged: dict[str, citime.Verdict] = field(default_factory=dict)  # item id -> the session's verdict
    rules: coverage.Rules | None = None       # coverage rules, when the checklist holds cell items
    cells: list[str] | None = None            # the cell list (None until collection ends)
    cells_error: str = ""
    current: str = ""
    run: str = ""

    def collect(self, items) -> None:
        for item in items:
            ids = list(dict.fromkeys(i for m in item.iter_markers("proves") for i in m.args))
            bad = [i for i in ids if i not in self.checklist]
            if bad:
                self.unknown[item.nodeid] = bad
            for ident in ids:
                if ident in self.checklist:
                    self.proves.setdefault(ident, []).append(item.nodeid)
            miss = item.get_closest_marker("listed_miss")
            if miss is not None:
                self.misses[item.nodeid] = _miss_reason(miss)
            cells = list(dict.fromkeys(c for m in item.iter_markers("covers") for c in m.args))
            if cells:
                self.covers[item.nodeid] = cells
                stray = [c for c in cells if self.cells is not None and c not in self.cells]
                if stray:
                    self.unknown_cells[item.nodeid] = stray
            self.outcomes.setdefault(item.nodeid, Outcome())

    def collected(self, report) -> None:
        """A collector's report: a skip or an error at collection means tests that never ran."""
        if report.skipped:
            self.collect_skips[report.nodeid or "(session)"] = _skip_reason(report)
        elif report.failed:
            self.collect_fails[report.nodeid or "(session)"] = _crash(report)

    def record(self, report) -> None:
        out = self.outcomes.setdefault(report.nodeid, Outcome())
        if out.state in ("failed", "miss failed", "xfailed", "xpassed"):
            return
        if report.nodeid in self.misses and hasattr(report, "wasxfail"):
            if report.skipped:
                out.state, out.message = "miss failed", _crash(report)
            elif report.when == "call":
                out.state = "miss passed"
        elif hasattr(report, "wasxfail"):         # pytest's own xfail marker or pytest.xfail()
            if report.skipped:
                out.state, out.message = "xfailed", report.wasxfail or "(no reason given)"
            elif report.when == "call":
                out.state, out.message = "xpassed", report.wasxfail or "(no reason given)"
        elif report.failed:
            out.state, out.message = "failed", f"{report.when}: {_crash(report)}"
        elif report.skipped:
            out.state, out.message = "skipped", _skip_reason(report)
        elif report.when == "call" and out.state == "not run":
            out.state = "passed"

    def _tests_passed(self, ident: str) -> bool:
        tests = self.proves.get(ident, [])
        return bool(tests) and all(self.outcomes[t].state == "passed" for t in tests)

    def _failed_tests(self, ident: str) -> list[str]:
        return [t for t in self.proves.get(ident, []) if self.outcomes[t].state != "passed"]

    def is_cell_item(self, ident: str) -> bool:
        return ident.startswith(CELL_PREFIX)

    def proven(self, ident: str) -> bool:
        if ident in self.judged:
            return self.judged[ident].ok and not self._failed_tests(ident)
        if self.is_cell_item(ident):
            return not self._cell_problems(ident) and not self._failed_tests(ident)
        return self._tests_passed(ident)

    def _covered_by(self, gate: str, cell: str) -> bool:
        return any(cell in self.covers.get(t, []) and self.outcomes[t].state == "passed"
                   for t in self.proves.get(gate, []))

    def _cell_problems(self, ident: str) -> list[str]:
        if self.rules is None or ident not in self.rules.items:
            return ["the coverage rules (gethra/coverage.toml [items]) do not name its cells"]
        if self.cells is None:
            return [f"no cell list: {self.cells_error or 'the session collected nothing'}"]
        return coverage.item_problems(ident, self.cells, self.rules, self.proven, self._covered_by)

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
            elif out.state in ("xfailed", "xpassed") and test not in self.misses:
                rows.append(f"{out.state} {test}: {out.message}")
        rows += [f"skipped at collection {node}: {why}" for node, why in self.collect_skips.items()]
        return rows

    def _item_reason(self, ident: str) -> str:
        tests = self.proves.get(ident, [])
        reasons = []
        if ident in self.judged:
            reasons.append(self.judged[ident].text)
        elif self.is_cell_item(ident):
            reasons += self._cell_problems(ident)
        elif not tests:
            return NO_TEST
        bad = []
        for test in self._failed_tests(ident):
            out = self.outcomes[test]
            state = "listed miss" if test in self.misses else out.state
            bad.append(f"{test} ({state})")
        if bad:
            reasons.append("not passed by " + ", ".join(bad))
        return "; ".join(reasons)

    def errors(self) -> list[str]:
        """What fails the session besides failed tests: unknown checklist ids or cells, any skip
        (of a test or of a module at collection) and any xfail, since nothing but the unmet list
        may be skipped (Gethra specification, section 11)."""
        out = [f"{test} names checklist id(s) not in the checklist: {', '.join(ids)}"
               for test, ids in self.unknown.items()]
        out += [f"{test} covers cell(s) not in the cell list: {', '.join(cells)}"
                for test, cells in self.unknown_cells.items()]
        out += [f"{test} was skipped ({o.message}); a check that cannot run fails"
                for test, o in self.outcomes.items() if o.state == "skipped" and test not in self.misses]
        out += [f"{test} is marked xfail ({o.state}: {o.message}): an xfail hides a failure and its "
                "pass proves nothing; keep a failing case as a listed_miss"
                for test, o in self.outcomes.items() if o.state in ("xfailed", "xpassed") and test not in self.misses]
        out += [f"{node} was skipped at collection ({why}): none of its tests ran; a check that cannot "
                "run fails" for node, why in self.collect_skips.items()]
        out += [f"{node} could not be collected: {why}" for node, why in self.collect_fails.items()]
        if self.cells_error:
            out.append(f"the cell list could not be made: {self.cells_error}")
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
                    help="checklist.toml to read (default: the specification's, via gethra.paths.SPEC; "
                         "refused in CI)")
    group.addoption("--cell-gates", default=None,
                    help="coverage rules to read (default: gethra/coverage.toml; refused in CI)")
    group.addoption("--cells", default=None,
                    help="the cell list, names joined by commas (default: gethra.cells.all_cells(); "
                         "refused in CI)")
    group.addoption("--unmet-file", default=None,
                    help="where to write the unmet list (default: build/unmet.txt)")


def pytest_configure(config) -> None:
    config.addinivalue_line("markers", "proves(*ids): checklist items this test proves when it passes")
    config.addinivalue_line("markers", "listed_miss(reason): a kept case that fails today; listed, not failing")
    config.addinivalue_line("markers", "covers(*cells): the cells whose gate this test proves "
                                       "(gethra.coverage.covers)")
    if config.option.help or config.option.markers:
        return
    _unmet_file(config).unlink(missing_ok=True)      # no stale list survives a session that fails
    overrides = [f"--{o.replace('_', '-')}" for o in ("checklist", "cell_gates", "cells") if config.getoption(o)]
    if overrides and paths.in_ci():
        raise ChecklistError(f"{', '.join(overrides)} refused in CI: the unmet list reads the "
                             "specification's checklist, gethra/coverage.toml and the cell list")
    path = config.getoption("checklist") or paths.SPEC / "checklist.toml"
    ledger = Ledger(load_checklist(Path(path)), run=" ".join(config.invocation_params.args))
    ledger.rules = _rules(config, ledger.checklist)
    config.stash[LEDGER_KEY] = ledger
    _ACTIVE.append(ledger)


def _rules(config, checklist: dict) -> coverage.Rules | None:
    """The coverage rules when the checklist holds cell items; each id they name must be in it."""
    if not any(i.startswith(CELL_PREFIX) for i in checklist):
        return None
    try:
        rules = coverage.load(config.getoption("cell_gates"))
    except coverage.CoverageError as err:
        raise ChecklistError(str(err)) from None
    stray = [i for i in [*rules.gates, *rules.items] if i not in checklist]
    if stray:
        raise ChecklistError(f"coverage rules name id(s) not in the checklist: {', '.join(stray)}")
    return rules


def _cell_list(config) -> tuple[list[str] | None, str]:
    given = config.getoption("cells")
    if given is not None:
        return [c for c in given.split(",") if c], ""
    try:
        return list(coverage.cell_names()), ""
    except Exception as err:     # a cell generator that fails leaves every cell item unproven
        return None, f"{type(err).__name__}: {err}"


def pytest_unconfigure(config) -> None:
    ledger = config.stash.get(LEDGER_KEY, None)
    if ledger is not None and ledger in _ACTIVE:
        _ACTIVE.remove(ledger)


@pytest.hookimpl(wrapper=True)
def pytest_make_collect_report(collector):
    report = yield
    ledger = collector.config.stash.get(LEDGER_KEY, None)
    if ledger is not None:
        ledger.collected(report)
    return report


def pytest_collection_finish(session) -> None:
    ledger = session.config.stash[LEDGER_KEY]
    needs = ledger.rules is not None or any(i.get_closest_marker("covers") for i in session.items)
    if needs:
        ledger.cells, ledger.cells_error = _cell_list(session.config)
    ledger.collect(session.items)


@pytest.hookimpl(tryfirst=True)
def pytest_runtest_setup(item) -> None:
    ledger = item.config.stash[LEDGER_KEY]
    ledger.current = item.nodeid
    bad = ledger.unknown.get(item.nodeid)
    if bad:
        pytest.fail(f"checklist id(s) not in the checklist: {', '.join(bad)}", pytrace=False)
    stray = ledger.unknown_cells.get(item.nodeid)
    if stray:
        pytest.fail(f"covers cell(s) not in the cell list: {', '.join(stray)}", pytrace=False)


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
    if CI_TIME in ledger.checklist and CI_TIME not in ledger.judged:
        ledger.judged[CI_TIME] = citime.session_verdict()
    out = _unmet_file(session.config)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(ledger.text())
    if ledger.errors() and session.exitstatus in (pytest.ExitCode.OK, pytest.ExitCode.NO_TESTS_COLLECTED):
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
