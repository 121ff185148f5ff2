"""Magic extraction + netgen LVS: kit cells pass, damaged copies fail, parasitic netlists are usable."""
import re
import shutil
from pathlib import Path

import pytest

from belt import BUILD, LIB_KEY, LIBRARY, REPORTS, extract, lvs
from belt.errors import BeltError

ROOT = Path(__file__).resolve().parent.parent
KIT = "sky130_fd_sc_hd"

pytestmark = pytest.mark.skipif(not (shutil.which("magic") and shutil.which("netgen")),
                                reason="magic/netgen not on PATH")


@pytest.fixture(scope="module")
def kit(tmp_path_factory):
    gds, cdl = lvs.kit_paths()
    return gds, lvs.kit_cdl(cdl, tmp_path_factory.mktemp("kit") / f"{KIT}.cdl")


def cell_copy(gds, cell, out, drop=None):
    """Write `cell` alone from `gds` to `out`, deleting shapes on `drop=(layer, dt)` whose box
    lies inside `box=(x1, y1, x2, y2)` um; returns how many were deleted."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    n = 0
    if drop:
        (layer, dt), box = drop
        region = db.DBox(*box)
        shapes = c.shapes(ly.layer(layer, dt))
        for s in list(shapes.each()):
            if s.dbbox().inside(region):
                shapes.erase(s)
                n += 1
    opt = db.SaveLayoutOptions()
    opt.add_cell(c.cell_index())
    ly.write(str(out), opt)
    return n


def one(results):
    assert len(results) == 1
    return results[0]


def test_kit_cells_pass(kit, tmp_path):
    cells = [f"{KIT}__{c}" for c in ("inv_1", "inv_16", "buf_8", "clkinv_8", "decap_4",
                                       "fill_1", "tapvpwrvgnd_1")]
    res, _ = lvs.run_lvs(kit[0], kit[1], cells, tmp_path)
    by = {r["cell"]: r for r in res}
    assert all(r["ok"] for r in res), [(r["cell"], r["reason"]) for r in res if not r["ok"]]
    assert by[f"{KIT}__buf_8"]["layout_devices"] == by[f"{KIT}__buf_8"]["ref_devices"] == 22
    assert by[f"{KIT}__fill_1"]["reason"] == "no devices"
    assert by[f"{KIT}__inv_16"]["reason"] == "match uniquely"


def test_drill_missing_contact_fails(kit, tmp_path):
    """Drill (a): the single licon on buf_8's NMOS X drain removed -> LVS fails."""
    cell = f"{KIT}__buf_8"
    gds = tmp_path / "buf_8_cut.gds"
    assert cell_copy(kit[0], cell, gds, ((66, 44), (1.85, 0.47, 2.03, 0.65))) == 1
    r = one(lvs.run_lvs(gds, kit[1], [cell], tmp_path / "w")[0])
    assert not r["ok"]
    assert r["layout_devices"] == 22            # devices still there, a net is cut
    # the intact copy written the same way passes: the failure is the cut, not the copy
    cell_copy(kit[0], cell, tmp_path / "buf_8.gds")
    assert one(lvs.run_lvs(tmp_path / "buf_8.gds", kit[1], [cell], tmp_path / "w2")[0])["ok"]


def test_drill_finger_count_property_error(kit, tmp_path):
    """Drill (b): reference says m=7 for the 8-finger output nfet -> W property error caught,
    although netgen still prints 'Circuits match uniquely'."""
    cell = f"{KIT}__buf_8"
    block = lvs.split_subckts(Path(kit[1]).read_text())[cell]
    bad = re.sub(r"(XMMIN2 .*?)m=8", r"\1m=7", block)
    assert bad != block
    cdl = tmp_path / "bad.cdl"
    cdl.write_text("* damaged reference\n" + bad)
    r = one(lvs.run_lvs(kit[0], cdl, [cell], tmp_path)[0])
    out = Path(r["out"]).read_text()
    assert "Circuits match uniquely" in out
    assert not r["ok"] and r["reason"].startswith("property errors")
    assert "5.2" in r["reason"] and "4.55" in r["reason"]


def test_parse_netgen_needs_a_verdict(kit, tmp_path):
    cell = f"{KIT}__inv_1"
    r = one(lvs.run_lvs(kit[0], kit[1], [cell], tmp_path)[0])
    text = Path(r["out"]).read_text()
    assert lvs.parse_netgen(text) == (True, "match uniquely")
    assert lvs.parse_netgen(text[:text.index("Final result")])[0] is False
    assert lvs.parse_netgen("")[0] is False


def test_parasitic_extraction(tmp_path):
    gds = lvs.kit_paths()[0]
    cells = [f"{KIT}__buf_16", f"{KIT}__inv_1"]
    res = extract.extract_cells(gds, cells, out_dir=tmp_path, modes=["c", "rc"])
    for m in ("c", "rc"):
        for c in cells:
            path, name, ports = res[m][c]
            assert name == c
            assert set(ports) >= {"A", "VPWR", "VGND", "VPB", "VNB"}
            assert ("X" if "buf" in c else "Y") in ports
            text = path.read_text()
            caps = [float(x) for x in re.findall(r"(?m)^C\S* \S+ \S+ ([\d.]+)f", text)]
            assert caps and sum(caps) > 0.5                     # fF, to VNB and coupling
            assert re.search(r"(?m)^C\S* A VNB ", text)
            n_res = len(re.findall(r"(?m)^R\S* ", text))
            assert (n_res > 0) == (m == "rc")
    # the RC netlist of the big buffer keeps all 44 devices
    rc = res["rc"][f"{KIT}__buf_16"][0].read_text()
    assert len(re.findall(r"(?m)^X\d+ ", rc)) == 44


def test_bad_inputs(tmp_path, kit):
    with pytest.raises(BeltError, match="not found"):
        extract.extract_cells(tmp_path / "none.gds", ["x"], out_dir=tmp_path)
    with pytest.raises(BeltError, match="not in GDS"):
        extract.extract_cells(kit[0], ["no_such_cell"], out_dir=tmp_path)
    with pytest.raises(BeltError, match="unknown extraction mode"):
        extract.extract_cells(kit[0], ["x"], mode="r", out_dir=tmp_path)
    with pytest.raises(BeltError, match="not in GDS"):
        lvs.run_lvs(kit[0], kit[1], ["no_such_cell"], tmp_path)
    with pytest.raises(BeltError, match="CDL file not found"):
        lvs.run_lvs(kit[0], tmp_path / "none.cdl", ["x"], tmp_path)


# ---- our cells (belt/cells.py layout vs lib/sky130_belt_sc_16t.cdl) ----
LIB = LIBRARY
LIB_CDL = ROOT / "lib" / f"{LIB}.cdl"


@pytest.fixture(scope="module")
def belt_gds(tmp_path_factory):
    from belt import cells
    out = tmp_path_factory.mktemp("gds")
    cells.build_library(out)
    return out / f"{LIB}.gds"


def test_belt_cells_pass(belt_gds, tmp_path, record):
    res, _ = lvs.run_lvs(belt_gds, LIB_CDL, None, tmp_path)
    bad = [(r["cell"], r["reason"]) for r in res if not r["ok"]]
    record(cells=[r["cell"] for r in res], errors=len(bad), check="LVS (netgen)",
           covered=[r["cell"] for r in res if r["ok"]])
    assert not bad
    by = {r["cell"].split("__")[1]: r for r in res}
    big = "buf_16" if LIB_KEY == "16t" else "buf_32"
    assert {"inv_1", big, "tiehi", "tielo", "decap_4", "fill_1", "tap", "diode_2"} <= set(by)
    assert by["diode_2"]["reason"] == "match uniquely" and by["diode_2"]["ref_devices"] == 1
    for r in res:   # every CDL finger drawn as one extracted device
        assert r["layout_devices"] == r["ref_devices"], r
    assert by[big]["ref_devices"] == cdl_devices(big) >= 10
    assert by["tap"]["reason"].startswith("no devices")
    # reports/lvs.md is this run, word for word (no run times in it: they go to build/timing)
    assert lvs.report(res, f"{BUILD.relative_to(ROOT)}/gds/{LIB}.gds", f"lib/{LIB}.cdl") == \
        (REPORTS / "lvs.md").read_text(), "reports/lvs.md is stale: run `make lvs`"


def test_drill_diode_area_property(belt_gds, tmp_path, record):
    """The diode's area in the CDL 10 % short of the drawn one -> netgen property error (the
    kit's setup compares diode area and perim within 2 %)."""
    record(drills=1)
    cell = f"{LIB}__diode_2"
    block = lvs.split_subckts(LIB_CDL.read_text())[cell]
    area = re.search(r"\barea=(\S+)", block).group(1)
    bad = tmp_path / "bad.cdl"
    bad.write_text(block.replace(f"area={area}", f"area={float(area) * 0.9:g}"))
    r = one(lvs.run_lvs(belt_gds, bad, [cell], tmp_path / "w")[0])
    assert not r["ok"] and r["reason"].startswith("property errors") and "area" in r["reason"]


@pytest.mark.only16t
def test_drill_hvt_cell_without_hvtp(belt_gds, tmp_path, record):
    """Issue 13 drill: inv_hvt_4 with its hvtp (78/44) shapes deleted -> Magic extracts
    pfet_01v8 where the CDL has pfet_01v8_hvt -> LVS fails; the undamaged cell passes."""
    record(drills=1)
    cell = f"{LIB}__inv_hvt_4"
    gds = tmp_path / "no_hvtp.gds"
    assert cell_copy(belt_gds, cell, gds, ((78, 44), (-50, -50, 50, 50))) >= 1
    r = one(lvs.run_lvs(gds, LIB_CDL, [cell], tmp_path / "w")[0])
    assert not r["ok"], r
    good = one(lvs.run_lvs(belt_gds, LIB_CDL, [cell], tmp_path / "g")[0])
    assert good["ok"] and good["reason"] == "match uniquely"


def cdl_devices(short):
    """Fingers of a cell in the library CDL (the spec's sizes)."""
    return lvs.device_count(lvs.split_subckts(LIB_CDL.read_text())[f"{LIB}__{short}"])


def inter_stage_contacts(gds, cell):
    """Poly licons of `cell` not under the li1 of pin A: the gate contacts of internal nodes."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    reg = lambda l, d: db.Region(c.begin_shapes_rec(ly.layer(l, d)))
    li1 = reg(67, 20).merged()
    a_pin = [t for t in c.shapes(ly.layer(67, 5)).each() if t.is_text() and t.text_string == "A"]
    a_li = li1.interacting(db.Region(db.Box(a_pin[0].text_pos - db.Vector(1, 1),
                                            a_pin[0].text_pos + db.Vector(1, 1))))
    pcon = reg(66, 44).inside(reg(66, 20)).not_interacting(reg(65, 20))
    return [p.bbox().to_dtype(ly.dbu) for p in pcon.not_interacting(a_li).each()]


def test_drill_belt_buf8_inter_stage_contact(belt_gds, tmp_path, record):
    record(drills=1)
    """Drill (a) on our buf_8: its only inter-stage gate contact removed -> LVS fails."""
    cell = f"{LIB}__buf_8"
    found = inter_stage_contacts(belt_gds, cell)
    assert len(found) == 1
    b = found[0]
    gds = tmp_path / "cut.gds"
    assert cell_copy(belt_gds, cell, gds, ((66, 44), (b.left, b.bottom, b.right, b.top))) == 1
    r = one(lvs.run_lvs(gds, LIB_CDL, [cell], tmp_path / "w")[0])
    assert not r["ok"] and r["reason"] == "Netlists do not match"
    assert r["layout_devices"] == r["ref_devices"] == cdl_devices("buf_8")
