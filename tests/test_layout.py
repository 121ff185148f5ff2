"""Layout generator: determinism, bad input, template invariants measured on the written GDS."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from belt import LIBRARY, PHYS_CDL, SPEC, cells, config, spec
from belt.errors import BeltError
from belt.rules import TEMPLATE as T

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONF = ROOT / "configs" / "sky130.conf"


@pytest.fixture(scope="module")
def lib(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    return out, cells.build_library(out)


def _um(v):
    return round(v * 0.001, 3)


def _load(path):
    ly = db.Layout()
    ly.read(str(path))
    return ly


def _region(ly, cell, layer):
    return db.Region(cell.begin_shapes_rec(ly.layer(*layer)))


def test_deterministic(lib, tmp_path):
    out, paths = lib
    again = cells.build_library(tmp_path)
    assert sorted(again) == sorted(paths)
    for name, p in paths.items():
        assert p.read_bytes() == again[name].read_bytes(), name
    assert (out / f"{LIBRARY}.gds").read_bytes() == (tmp_path / f"{LIBRARY}.gds").read_bytes()


def test_every_cell_written(lib, record):
    out, paths = lib
    record(cells=paths)
    cfg = config.load(CONF)
    want = [c.name for c in spec.parse_file(SPEC, cfg)]
    want += [f"{LIBRARY}__{s}" for s in ("tap", "tiehi", "tielo", "fill_1", "fill_2", "fill_4",
                                         "decap_4", "decap_8", "diode_2")]
    assert sorted(paths) == sorted(want)
    libly = _load(out / f"{LIBRARY}.gds")
    assert sorted(c.name for c in libly.top_cells()) == sorted(want)
    for name, p in paths.items():
        ly = _load(p)
        assert [c.name for c in ly.top_cells()] == [name] and ly.cells() == 1


def _cdl_ports():
    text = (ROOT / "lib" / f"{LIBRARY}.cdl").read_text()
    return {m.group(1): m.group(2).split() for m in re.finditer(r"^\.subckt (\S+) (.*)$", text, re.M)}


def _cdl_devices():
    """{cell: {(type, l): total w}} from the committed CDL."""
    out, cur = {}, None
    for line in (ROOT / "lib" / f"{LIBRARY}.cdl").read_text().splitlines():
        if line.startswith(".subckt"):
            cur = out.setdefault(line.split()[1], {})
        m = re.match(r"^X\S+ \S+ \S+ \S+ \S+ sky130_fd_pr__(?:special_)?([np])fet\S* w=(\S+) l=(\S+)",
                     line)
        if m and cur is not None:
            key = (m.group(1), float(m.group(3)))
            cur[key] = round(cur.get(key, 0) + float(m.group(2)), 4)
    return out


def test_template_invariants(lib):
    _, paths = lib
    ports = _cdl_ports()
    for name, p in paths.items():
        ly = _load(p)
        c = ly.top_cell()
        pr = _region(ly, c, (236, 0))
        assert pr.count() == 1, name
        b = pr.bbox()
        w = _um(b.width())
        assert (b.left, b.bottom, _um(b.top)) == (0, 0, T.ROW_H), name
        assert abs(w / T.SITE - round(w / T.SITE)) < 1e-9, f"{name}: width {w} not whole sites"
        assert (_region(ly, c, (81, 4)) ^ pr).is_empty(), f"{name}: areaid.sc != cell box"
        met1 = _region(ly, c, (68, 20))
        for y in (0.0, T.ROW_H):
            rail = db.Region(db.DBox(0, y - T.RAIL_W / 2, w, y + T.RAIL_W / 2).to_itype(0.001))
            assert (rail - met1).is_empty(), f"{name}: rail at y={y} incomplete"
        nw = _region(ly, c, (64, 20)).merged()
        assert nw.count() == 1 and nw.bbox() == db.DBox(-T.NWELL_EXT, T.NWELL_Y, w + T.NWELL_EXT, T.ROW_H).to_itype(0.001), name
        nsdm_top = _um(_region(ly, c, (93, 44)).bbox().top)
        if not name.endswith("__tap"):
            assert nsdm_top == T.IMP_Y, name
        # Signal pins: li1 pin boxes on the site grid, mcon-sized, on li1, labelled.
        pins = {}
        for s in c.shapes(ly.layer(67, 16)).each():
            pb = s.bbox()
            xc = _um(pb.center().x)
            assert abs((xc - T.SITE / 2) / T.SITE - round((xc - T.SITE / 2) / T.SITE)) < 1e-9, \
                f"{name}: pin at x={xc} off the site grid"
            assert pb.width() >= 170 and pb.height() >= 170, name
            assert (db.Region(pb) - _region(ly, c, (67, 20))).is_empty(), f"{name}: pin not on li1"
            texts = [t.text.string for t in c.shapes(ly.layer(67, 5)).each()
                     if pb.contains(t.text.trans.disp.to_p())]
            assert len(texts) == 1, name
            pins[texts[0]] = pb
        sig = [p for p in ports.get(name, []) if p not in ("VPWR", "VGND", "VPB", "VNB")]
        assert sorted(pins) == sorted(sig), name
        labels = {t.text.string for t in c.shapes(ly.layer(68, 5)).each()}
        assert labels == {"VPWR", "VGND"}, name


def test_devices_match_cdl(lib):
    """Gates measured on the GDS (poly AND diff, type from psdm) sum to the CDL W per (type, L)."""
    _, paths = lib
    ref = _cdl_devices()
    for name, p in paths.items():
        ly = _load(p)
        c = ly.top_cell()
        gates = _region(ly, c, (66, 20)) & _region(ly, c, (65, 20))
        psdm = _region(ly, c, (94, 20))
        got = {}
        for g in gates.each():
            gb = g.bbox()
            typ = "p" if not (db.Region(gb) & psdm).is_empty() else "n"
            key = (typ, _um(gb.width()))
            got[key] = round(got.get(key, 0) + _um(gb.height()), 4)
        assert got == ref.get(name, {}), name


def test_abut_edges(lib):
    """Nothing but rails, wells, implants, areaid and boundary reaches the half-spacing margin."""
    _, paths = lib
    margins = {(65, 20): T.EDGE_DIFF, (65, 44): T.EDGE_DIFF, (66, 20): T.EDGE_POLY}
    for name, p in paths.items():
        ly = _load(p)
        c = ly.top_cell()
        w = _um(c.bbox().width())
        for layer, m in margins.items():
            r = _region(ly, c, layer)
            if r.is_empty():
                continue
            assert _um(r.bbox().left) >= m and round(w - _um(r.bbox().right), 3) >= m, (name, layer)
        li = _region(ly, c, (67, 20)).merged()
        inner = li.interacting(db.Region(db.DBox(0, 0.3, w, T.ROW_H - 0.3).to_itype(0.001)))
        for poly in inner.each():
            bb = poly.bbox()
            if _um(bb.bottom) <= 0.085 or _um(bb.top) >= T.ROW_H - 0.085:
                continue   # rail li1 and what is joined to it
            assert _um(bb.left) >= T.EDGE_LI and round(w - _um(bb.right), 3) >= T.EDGE_LI, name


def test_physical_cdl_is_current():
    assert PHYS_CDL.read_text() == cells.physical_cdl()


@pytest.mark.parametrize("case, words", [
    ("layout_too_wide.prs", ["inv_wide", "exceeds the N region", "fold"]),
    ("layout_nf_mismatch.prs", ["clk_odd", "nf=3", "nf=2"]),
    ("layout_nand.prs", ["nand2", "exceeds the N region of the stack template", "fold"]),
])
def test_bad_spec_stops_without_gds(tmp_path, case, words):
    out = tmp_path / "gds"
    with pytest.raises(BeltError) as e:
        cells.build_library(out, CASES / case, CONF)
    for w in words:
        assert w in str(e.value)
    assert not out.exists() or not list(out.glob("*.gds"))


def test_cli_layout_error(tmp_path):
    r = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", "belt", "layout",
                        str(CASES / "layout_too_wide.prs"), "-o", str(tmp_path / "g")],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 2 and "Traceback" not in r.stderr and "inv_wide" in r.stderr
    assert not list(tmp_path.rglob("*.gds"))


@pytest.mark.skipif(not shutil.which("magic") or not os.environ.get("PDK_ROOT"),
                    reason="magic / PDK_ROOT not available")
def test_magic_drc_tapped_buf_2(lib, tmp_path):
    """tap | buf_2 | tap, one row as is and one flipped: Magic drc(full) count is 0."""
    _, paths = lib
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOPT")
    x = 0.0
    for n in (f"{LIBRARY}__tap", f"{LIBRARY}__buf_2", f"{LIBRARY}__tap"):
        src = _load(paths[n])
        c = ly.create_cell(n)
        c.copy_tree(src.top_cell())
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(x, 0)))
        top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(db.DTrans.M0, x, 2 * T.ROW_H)))
        x += _um(src.top_cell().bbox().width())
    gds = tmp_path / "t.gds"
    ly.write(str(gds))
    tcl = tmp_path / "drc.tcl"
    tcl.write_text(f"drc off\ngds read {gds}\nload TOPT\nselect top cell\ndrc style drc(full)\n"
                   "drc check\ndrc catchup\nputs \"DRCCOUNT [drc list count total]\"\n"
                   "foreach {m b} [drc listall why] { puts \"DRCWHY $m\" }\nquit -noprompt\n")
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(tcl)],
                       capture_output=True, text=True, cwd=tmp_path, timeout=120)
    m = re.search(r"^DRCCOUNT (\d+)$", r.stdout, re.M)
    assert m, r.stdout[-2000:] + r.stderr[-2000:]
    assert int(m.group(1)) == 0, re.findall(r"^DRCWHY .*$", r.stdout, re.M)


@pytest.mark.skipif(not (shutil.which("magic") and shutil.which("klayout") and shutil.which("netgen")),
                    reason="magic/klayout/netgen not on PATH")
@pytest.mark.only16t    # the stack template is the 16-track one; the 18-track library has no stacks
def test_stack_cells_drc_and_lvs(tmp_path, record):
    """tests/cases/stacks.prs (NAND, NOR, AOI, C-elements with keeper / comb feedback / none, a
    flip-flop, a clock gate, a transmission-gate latch): every cell tapped, and all ordered pairs
    abutted as drawn and flipped, is clean in Magic drc(full) and the KLayout deck; each passes
    LVS (with properties) against its CDL."""
    from belt import lvs, netlist, verify
    case = CASES / "stacks.prs"
    cfg = config.load(CONF)
    scells = spec.parse_file(case, cfg)
    paths = cells.build_library(tmp_path / "gds", case, CONF)
    gds = tmp_path / "gds" / f"{LIBRARY}.gds"
    names = [c.name for c in scells]
    tops = verify.test_layouts(gds, names, f"{LIBRARY}__tap", T.ROW_H, tmp_path / "tests.gds")
    res = verify.run_drc(tmp_path / "tests.gds", tops, tmp_path / "drc", jobs=4,
                         magic_only=names)
    counts = {t: (res[t]["magic"]["count"], res[t]["klayout"]["count"]) for t in tops}
    alone = {n: {k: v for k, v in res[n]["magic"]["why"].items()
                 if not any(f"({r})" in k for r in verify.TAP_RULES)} for n in names}
    cdl = tmp_path / "stacks.cdl"
    cdl.write_text(netlist.library_cdl(scells, "stacks.prs", "sky130.conf"))
    lres, _ = lvs.run_lvs(gds, cdl, names, tmp_path / "lvs")
    bad = [(r["cell"], r["reason"]) for r in lres if not r["ok"]]
    record(cells=names, errors=sum(a + b for a, b in counts.values()) + len(bad))
    from belt import views
    assert len(paths) == len(names) + len(views.PHYSICAL) and any(t.startswith("ARRAY_") for t in tops)
    assert all(v == (0, 0) for v in counts.values()), counts
    assert all(not v for v in alone.values()), alone
    assert not bad
    assert all(r["layout_devices"] == r["ref_devices"] for r in lres)
