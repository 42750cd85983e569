"""The geometry core, the rule table and the two writers (Gethra specification, sections 2.3, 3, 4.1)."""
import re
import shutil
import subprocess

import gdstk
import pytest

from gethra import arrays, cells, paths, rulecheck, tech
from gethra.geometry import Cell, Instance, OffGrid, Rect, nm
from gethra.signoff import gdscompare, run
from gethra.writers import gds, mag

HINT_MESSAGE = "Mask-hint property number of values is not divisible by four.  Truncated."


@pytest.fixture(scope="session")
def built():
    """Every cell and arrangement written by both writers, and Magic's GDS of every .mag."""
    tops = cells.all_cells() + arrays.all_arrays()
    mag_dir = paths.build("test_core", "mag")
    for top in tops:
        mag.write(top, mag_dir)
        gds.write(top, paths.build("test_core", "gds") / f"{top.name}.gds")
    magic_dir = gdscompare.magic_gds([t.name for t in tops], mag_dir, paths.build("test_core", "magic_gds"))
    return tops, mag_dir, magic_dir


# ---- geometry ---------------------------------------------------------------------------------

@pytest.mark.proves("core.geometry")
@pytest.mark.parametrize("orient, expect", [
    ("N", (1100, 2200, 1200, 2500)),
    ("FS", (1100, 4500, 1200, 4800)),   # mirrored about x: y -> y0 + h - y
    ("FN", (2800, 2200, 2900, 2500)),   # mirrored about y: x -> x0 + w - x
    ("S", (2800, 4500, 2900, 4800)),
])
def test_instance_orientations(orient, expect):
    child = Cell("c", 2000, 3000)
    r = child.add_rect(Rect("metal1", 100, 200, 200, 500))
    inst = Instance(child, "i", 1000, 2000, orient)
    assert inst.place(r).box == expect


@pytest.mark.proves("core.geometry")
def test_abutted_row_has_no_gap_and_no_overlap():
    row = arrays.between_taps(cells.inv())
    xs = [(i.x, i.x + i.cell.width) for i in row.instances]
    assert xs[0][0] == 0 and all(a[1] == b[0] for a, b in zip(xs, xs[1:]))
    assert xs[-1][1] == row.width


@pytest.mark.proves("core.geometry")
def test_off_grid_and_empty_shapes_are_refused():
    with pytest.raises(OffGrid):
        nm(0.1234)
    with pytest.raises(ValueError):
        Rect("metal1", 0, 0, 0, 100)
    with pytest.raises(ValueError):
        Instance(Cell("c", 10, 10), "i", 0, 0, "R90")


@pytest.mark.proves("core.geometry")
def test_polygon_splits_into_rects_of_equal_area():
    c = Cell("p", 2000, 2000)
    p = c.add_polygon("metal1", [(0, 0), (1, 0), (1, 1), (0.5, 1), (0.5, 2), (0, 2)])
    assert sum((r.x1 - r.x0) * (r.y1 - r.y0) for r in p.rects()) == 1000 * 1000 + 500 * 1000


@pytest.mark.proves("core.geometry")
def test_ports_follow_the_schematic_port_order():
    for cell in cells.all_cells():
        sch = (paths.SCHEMATICS / f"{cell.name}.spice").read_text()
        order = re.search(rf"^\.subckt {cell.name} (.*)$", sch, re.M).group(1).split()
        assert [lab.text for lab in cell.ports()] == order


# ---- rule table and the core's own check ------------------------------------------------------

def _kit_rule_texts() -> str:
    magic_tech = paths.kit("sky130A/libs.tech/magic/sky130A.tech").read_text()
    deck = paths.kit("sky130A/libs.tech/klayout/drc/sky130A_mr.drc").read_text()
    return magic_tech + deck


@pytest.mark.proves("core.rules")
def test_grid_is_the_specification_value_held_once():
    """The manufacturing grid is values.toml [process] grid_um; the rule table holds no copy."""
    import tomllib
    assert tech.grid() == tech.values()["process"]["grid_um"]
    with open(tech.HERE / "rules.toml", "rb") as f:
        assert "grid" not in tomllib.load(f)


@pytest.mark.proves("core.rules")
def test_every_rule_is_named_as_the_kit_decks_name_it():
    text = _kit_rule_texts()
    missing = []
    for name in tech.rules():
        # Magic writes diff/tap.N where the KLayout deck writes difftap.N; nsd/psd likewise.
        variants = {name, name.replace("difftap.", "diff/tap."), name.replace("nsd.", "nsdm."),
                    name.replace("psd.", "psdm.")}
        if not any(re.search(rf"\b{re.escape(v)}\b", text) for v in variants):
            missing.append(name)
    assert not missing, f"rule names not found in the kit's decks: {missing}"


def _checked_rules():
    return [(n, r, layer) for n, r in tech.rules().items() if r.get("check")
            for layer in r["layers"]]


def _type_for(mask: str) -> tuple[str, int]:
    """A Magic type (or hint layer) drawing `mask`, the fewest masks first, and how much its cut
    is shrunk from the drawn shape on each side."""
    if mask in tech.layers()["hints"]:
        return mask, 0
    types = sorted(tech.layers()["types"].items(), key=lambda kv: len(kv[1]["gds"]))
    for t, spec in types:
        if mask in spec["gds"]:
            shrink = nm(spec["cut_shrink"]) if spec.get("cut") == mask else 0
            return t, shrink
    raise AssertionError(f"no type draws {mask}")


def _pair(layer_type: str, size: int, gap: int) -> Cell:
    c = Cell("pair", 10000, 10000)
    c.add_rect(Rect(layer_type, 0, 0, size, size))
    c.add_rect(Rect(layer_type, size + gap, 0, 2 * size + gap, size))
    return c


@pytest.mark.proves("core.rules", "fault.spacing_cut")
@pytest.mark.parametrize("name, rule, layer", _checked_rules(), ids=lambda v: str(v) if isinstance(v, str) else "")
def test_core_check_at_and_just_past_each_rule(name, rule, layer):
    value, step = nm(rule["value"]), nm(tech.grid())
    t, shrink = _type_for(layer)
    big = max(4 * value, 2000)
    if rule["kind"] == "space":
        gap = value - 2 * shrink  # the drawn gap that leaves exactly the rule between the cuts
        assert not [v for v in rulecheck.check(_pair(t, big, gap)) if v.rule == name]
        found = [v for v in rulecheck.check(_pair(t, big, gap - step)) if v.rule == name]
        assert found, f"{name}: a gap one grid step below the rule is not reported"
    else:
        ok = Cell("w", 10000, 10000)
        ok.add_rect(Rect(t, 0, 0, value + 2 * shrink, big))
        assert not [v for v in rulecheck.check(ok) if v.rule == name]
        bad = Cell("w", 10000, 10000)
        bad.add_rect(Rect(t, 0, 0, value + 2 * shrink - step, big))
        assert [v for v in rulecheck.check(bad) if v.rule == name]


@pytest.mark.proves("core.rules")
def test_core_check_diagonal_and_notch():
    value = nm(tech.rule("m1.2"))
    d = int(value / 2 ** 0.5) - 5         # corner to corner, just under the rule
    c = Cell("d", 10000, 10000)
    c.add_rect(Rect("metal1", 0, 0, 500, 500))
    c.add_rect(Rect("metal1", 500 + d, 500 + d, 1000 + d, 1000 + d))
    assert any(v.rule == "m1.2" for v in rulecheck.check(c))
    u = Cell("u", 10000, 10000)          # a U whose slot is one step narrower than the rule
    u.add_rect(Rect("metal1", 0, 0, 1000, 300))
    u.add_rect(Rect("metal1", 0, 300, 300, 900))
    u.add_rect(Rect("metal1", 300 + value - 5, 300, 1000, 900))
    assert any(v.rule == "m1.2" for v in rulecheck.check(u))


@pytest.mark.proves("core.rules", "core.template")
def test_core_check_finds_nothing_in_the_cells_and_arrangements():
    for top in cells.all_cells() + arrays.all_arrays():
        assert rulecheck.check(top) == [], top.name


# ---- .mag writer ------------------------------------------------------------------------------

def _magic_load(mag_dir, cell: str, run_dir) -> str:
    """What Magic prints on stdout between the load markers, and all it prints on stderr (where
    its warnings go)."""
    run_dir.mkdir(parents=True, exist_ok=True)
    for f in mag_dir.glob("*.mag"):
        shutil.copy(f, run_dir / f.name)
    script = run_dir / "load.tcl"
    script.write_text(f'puts "GETHRA_LOAD_BEGIN"\nload {cell}\nselect top cell\n'
                      f'puts "GETHRA_LOAD_END"\nquit -noprompt\n')
    rc = paths.kit("sky130A/libs.tech/magic/sky130A.magicrc")
    p = subprocess.run([run.tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
                       cwd=run_dir, capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    if "GETHRA_LOAD_END" not in p.stdout:
        raise AssertionError(f"Magic did not finish loading {cell}")
    between = p.stdout.split("GETHRA_LOAD_BEGIN", 1)[1].split("GETHRA_LOAD_END", 1)[0]
    stderr = [ln for ln in p.stderr.splitlines() if not ln.startswith("WARNING: RLIMIT_NOFILE")]
    return between + "\n" + "\n".join(stderr)


def _unexpected(loaded: str, hint_lines: int) -> list[str]:
    """Lines Magic printed while loading, other than 'read from' notes and the mask-hint message,
    which Magic 8.3.629 prints once per rectangle of a MASKHINTS property whatever its values (the
    kit's own cells too: see the control test); any other count of them is a fault."""
    lines = [ln.strip() for ln in loaded.splitlines() if ln.strip()]
    other = [ln for ln in lines if ln != HINT_MESSAGE and not re.match(r"^Cell \S+ read from ", ln)]
    if sum(ln == HINT_MESSAGE for ln in lines) != hint_lines:
        other.append(f"{sum(ln == HINT_MESSAGE for ln in lines)} mask-hint messages for {hint_lines} hint rectangles")
    return other


def _hint_rects(text: str) -> int:
    lines = re.findall(r"^string MASKHINTS_\S+ (.*)$", text, re.M)
    return sum(len(ln.split()) // 4 for ln in lines)


def _hint_lines(mag_dir, top: Cell) -> int:
    """Magic prints the mask-hint message for the cell it loads by name, not for subcells read
    along with it (seen with Magic 8.3.629); every leaf cell is loaded by name in its own run."""
    return _hint_rects((mag_dir / f"{top.name}.mag").read_text())


@pytest.mark.proves("core.mag_writer")
def test_magic_loads_every_mag_without_warnings(built):
    tops, mag_dir, _ = built
    for top in tops:
        loaded = _magic_load(mag_dir, top.name, paths.build("test_core", "load", top.name))
        assert _unexpected(loaded, _hint_lines(mag_dir, top)) == [], top.name


@pytest.mark.proves("core.mag_writer")
def test_control_the_kit_tap_cell_prints_the_same_hint_message():
    kit_mag = paths.kit("sky130A/libs.ref/sky130_fd_sc_hd/mag/sky130_fd_sc_hd__tapvpwrvgnd_1.mag")
    d = paths.build("test_core", "kit_control")
    text = "\n".join(ln for ln in kit_mag.read_text().splitlines() if not ln.startswith("string GDS_"))
    (d / "sky130_fd_sc_hd__tapvpwrvgnd_1.mag").write_text(text + "\n")
    loaded = _magic_load(d, "sky130_fd_sc_hd__tapvpwrvgnd_1", d / "run")
    assert loaded.count(HINT_MESSAGE) == _hint_rects(text) > 0


@pytest.mark.proves("core.mag_writer")
def test_a_broken_mag_is_reported(built):
    _, mag_dir, _ = built
    d = paths.build("test_core", "broken_mag")
    text = (mag_dir / "gethra_mt__inv_1.mag").read_text().replace("<< metal1 >>", "<< metall >>")
    (d / "gethra_mt__inv_1.mag").write_text(text)
    loaded = _magic_load(d, "gethra_mt__inv_1", d / "run")
    assert _unexpected(loaded, _hint_rects(text)) != []


# ---- GDS writer: the two writers agree ---------------------------------------------------------

@pytest.mark.proves("core.gds_writer")
def test_magic_gds_equals_gdstk_gds_on_every_layer(built):
    tops, _, magic_dir = built
    for top in tops:
        r = gdscompare.xor(top.name, magic_dir / f"{top.name}.gds",
                           paths.BUILD / "test_core" / "gds" / f"{top.name}.gds", magic_dir)
        assert len(r.layers) >= 10, f"{top.name}: only {sorted(r.layers)} compared"
        drawn = {k: v for k, v in r.shapes.items() if not k.endswith(("/5", "/59"))}
        assert all(a > 0 and b > 0 for a, b in drawn.values()), f"{top.name}: empty layer {drawn}"
        assert r.equal, f"{top.name}: {r}"


@pytest.mark.proves("core.gds_writer")
@pytest.mark.parametrize("layer", [(66, 20), (68, 20), (93, 44), (67, 16)])
def test_xor_catches_one_shape_moved_one_grid_step(built, layer):
    _, _, magic_dir = built
    src = paths.BUILD / "test_core" / "gds" / "gethra_mt__inv_1.gds"
    lib = gdstk.read_gds(str(src))
    cell = next(c for c in lib.cells if c.name == "gethra_mt__inv_1")
    poly = next(p for p in cell.polygons if (p.layer, p.datatype) == layer)
    poly.translate(0.005, 0)
    moved = paths.build("test_core", "moved") / f"inv_{layer[0]}_{layer[1]}.gds"
    lib.write_gds(str(moved))
    r = gdscompare.xor("gethra_mt__inv_1", magic_dir / "gethra_mt__inv_1.gds", moved, moved.parent)
    assert not r.equal and r.layers[f"{layer[0]}/{layer[1]}"] > 0
    assert [k for k, v in r.layers.items() if v] == [f"{layer[0]}/{layer[1]}"]


@pytest.mark.proves("core.gds_writer")
def test_xor_of_a_garbled_gds_is_undecided(built):
    _, _, magic_dir = built
    bad = paths.build("test_core", "garbled") / "gethra_mt__inv_1.gds"
    bad.write_bytes(b"not a gds file")
    with pytest.raises(gdscompare.Undecided, match="KLayout XOR of gethra_mt__inv_1 did not finish"):
        gdscompare.xor("gethra_mt__inv_1", magic_dir / "gethra_mt__inv_1.gds", bad, bad.parent)


@pytest.mark.proves("core.gds_writer")
def test_xor_parser_needs_every_section():
    with pytest.raises(gdscompare.Undecided):
        gdscompare.parse_xor("c", "GETHRA_XOR 68/20 xor_dbu2=0 a_shapes=1 b_shapes=1\n")
    with pytest.raises(gdscompare.Undecided):
        gdscompare.parse_xor("c", "GETHRA_XOR_DONE\n")
