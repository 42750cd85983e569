"""Run identity (Gethra specification, sections 6.4 and 10.3): each Liberty file records the run that
made it (commit of the sources, date, ngspice and Magic versions, a hash of each extracted netlist
and of all inputs); the datasheets name that run; `make` on an unchanged checkout rewrites no
committed file, and a second `make` runs nothing.
"""
import re
import subprocess
import time
from pathlib import Path

import pytest

from gethra import charz, datasheet, kitbench, paths, runid, tech

ALL = list(tech.values()["corners"])

pytestmark = pytest.mark.proves("view.datasheet")


def ident() -> dict:
    return {"commit": "0123456789ab", "date": "2026-12-17 12:00 UTC", "ngspice": "ngspice-45",
            "magic": "Magic 8.3.629", "inputs": "a" * 64,
            "netlists": {"gethra_mt__inv_1": {"path": "build/pex/tt/gethra_mt__inv_1.spice", "sha256": "b" * 64}}}


def text_of(i: dict) -> str:
    return "/* x\n" + "\n".join(runid.lines(i)) + " */\nlibrary (x) { }\n"


def test_identity_reads_back_as_written():
    assert runid.parse(text_of(ident())) == ident()
    dirty = dict(ident(), commit="0123456789ab with uncommitted changes to its sources")
    assert runid.parse(text_of(dirty)) == dirty


@pytest.mark.parametrize("damage", ["no run line", "two run lines", "no inputs line", "no netlist",
                                    "short hash", "no date"])
def test_a_missing_or_garbled_identity_fails(damage):
    text = text_of(ident())
    run = next(l for l in text.splitlines() if "Run:" in l)
    edits = {
        "no run line": text.replace(run + "\n", ""),
        "two run lines": text.replace(run, run + "\n" + run),
        "no inputs line": re.sub(r"^.*Inputs:.*\n", "", text, flags=re.M),
        "no netlist": re.sub(r"^.*Netlist .*\n", "", text, flags=re.M),
        "short hash": text.replace("a" * 64, "a" * 63),
        "no date": text.replace(", 2026-12-17 12:00 UTC", ""),
    }
    assert edits[damage] != text
    with pytest.raises(runid.IdentityError):
        runid.parse(edits[damage])


def test_netlist_hash_ignores_the_order_of_magic_elements_only(tmp_path):
    a = tmp_path / "a.spice"
    a.write_text(".subckt c A Y\nX0 Y A G B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nC0 A Y 0.1f\nC1 Y G 0.2f\n.ends\n")
    b = tmp_path / "b.spice"
    b.write_text(".subckt c A Y\nX0 Y A G B sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nC0 G Y 0.2f\nC1 A Y 0.1f\n.ends\n")
    c = tmp_path / "c.spice"
    c.write_text(b.read_text().replace("0.2f", "0.21f"))
    d = tmp_path / "d.spice"
    d.write_text(b.read_text().replace("w=0.65", "w=0.66"))
    assert runid.netlist_hash(a) == runid.netlist_hash(b)
    assert len({runid.netlist_hash(p) for p in (a, c, d)}) == 3
    with pytest.raises(paths.MissingInput):
        runid.netlist_hash(tmp_path / "absent.spice")


def test_inputs_hash_follows_files_and_tools():
    base = runid.inputs_hash({"x": "1"}, {"ngspice": "ngspice-45"})
    assert runid.inputs_hash({"x": "2"}, {"ngspice": "ngspice-45"}) != base
    assert runid.inputs_hash({"x": "1"}, {"ngspice": "ngspice-46"}) != base
    assert runid.inputs_hash({"x": "1"}, {"ngspice": "ngspice-45"}) == base


def test_a_missing_tool_is_named_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert runid.tool_version("ngspice") == "missing" and runid.tool_version("magic") == "missing"


# ---- the committed views and the datasheets -------------------------------------------------

@pytest.mark.parametrize("corner", ALL)
def test_each_liberty_file_records_its_run(corner):
    i = runid.parse(charz.lib_path(corner).read_text())
    assert "with uncommitted changes" not in i["commit"], "made from sources that were not committed"
    assert i["ngspice"].startswith("ngspice-") and i["magic"].startswith("Magic ")


@pytest.mark.parametrize("corner", ALL)
def test_committed_views_record_todays_inputs(corner):
    """The inputs hash each Liberty file records is that of today's sources, netlists and tools:
    otherwise `make` would characterise again and rewrite the committed files."""
    assert charz.up_to_date(corner), f"views/lib/gethra_mt__{corner}.lib is stale: run `make lib` / `make corners`"


def test_datasheets_name_the_runs_of_their_liberty_files():
    names = [runid.name(runid.parse(charz.lib_path(c).read_text())) for c in datasheet.corners()]
    for doc in (paths.ROOT / "docs" / "spine.md", paths.ROOT / "docs" / "datasheets" / "gethra_mt__inv_1.md"):
        text = doc.read_text()
        assert all(n in text for n in names), doc.name
        assert "at commit" not in text, f"{doc.name} names the commit it was written at, not the run"


def test_another_run_changes_the_datasheet(tmp_path, monkeypatch):
    """A Liberty file of another run (its identity changed) gives another datasheet text."""
    views = tmp_path / "views"
    (views / "lib").mkdir(parents=True)
    for c in datasheet.corners():
        text = charz.lib_path(c).read_text()
        if c == "tt":
            text = re.sub(r"(Run: commit )[0-9a-f]+", r"\g<1>fedcba987654", text)
        (views / "lib" / charz.lib_path(c).name).write_text(text)
    good = datasheet.spine_report()
    monkeypatch.setattr(paths, "VIEWS", views)
    assert datasheet.spine_report() != good and "fedcba987654" in datasheet.spine_report()


# ---- make -------------------------------------------------------------------------------------

def committed_views() -> dict[Path, bytes]:
    out = {}
    for folder in ("views", "docs"):
        for p in sorted((paths.ROOT / folder).rglob("*")):
            if p.is_file():
                out[p] = p.read_bytes()
    return out


def test_make_rewrites_nothing_and_a_second_make_runs_nothing():
    before = committed_views()
    first = subprocess.run(["make", "all"], cwd=paths.ROOT, capture_output=True, text=True, timeout=1800)
    assert first.returncode == 0, first.stdout[-2000:] + first.stderr[-2000:]
    assert "characterised in" not in first.stdout, "make characterised although no input changed"
    after = committed_views()
    changed = [str(p.relative_to(paths.ROOT)) for p in before if after.get(p) != before[p]]
    assert changed == [] and set(after) == set(before), changed
    t = time.monotonic()
    second = subprocess.run(["make", "all"], cwd=paths.ROOT, capture_output=True, text=True, timeout=600)
    assert second.returncode == 0
    assert time.monotonic() - t < 10
    quiet = subprocess.run(["make", "-q", "all"], cwd=paths.ROOT, capture_output=True, text=True, timeout=600)
    assert quiet.returncode == 0, "make -q says a target is out of date after a full make"


def test_make_targets_are_files_made_from_their_sources():
    text = (paths.ROOT / "Makefile").read_text()
    for target, needs in (("views/lib/gethra_mt__%.lib", "$(CHARZ_SRC)"), ("build/.cells", "$(LAYOUT_SRC)"),
                          ("$(VERILOG)", "views/lib/gethra_mt__tt.lib"), ("build/.datasheets", "$(LIBS)")):
        m = re.search(rf"^{re.escape(target)}:(.*)$", text, re.M)
        assert m and needs in m.group(1), target
    phony = re.search(r"^\.PHONY:(.*)$", text, re.M).group(1).split()
    assert "lib" in phony and not any(t.startswith(("views/", "build/")) for t in phony)
    srcs = re.search(r"^CHARZ_SRC :=((?:.*\\\n)*.*)", text, re.M).group(1)
    for src in charz.SOURCES:
        rel = str(src.relative_to(paths.ROOT))
        if rel.startswith("gethra/tech/"):
            continue                 # in $(LAYOUT_SRC), made before the netlists
        assert rel in srcs, f"{rel} is a source of the run but not of the make target"


def test_each_corner_has_its_own_inputs_hash():
    """tt, sf and fs share sources and netlists (one extraction style): the corner is an input."""
    hashes = [runid.parse(charz.lib_path(c).read_text())["inputs"] for c in ALL]
    assert len(set(hashes)) == len(ALL)
