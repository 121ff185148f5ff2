"""Magic extraction + netgen LVS: kit cells pass, damaged copies fail, parasitic netlists are usable."""
import math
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
    res, _ = lvs.run_lvs(belt_gds, LIB_CDL, None, tmp_path, verilog=ROOT / "lib" / f"{LIB}.v")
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
    assert by["tap"]["reason"] == "no devices; joins VPWR=VPB, VGND=VNB as the CDL"
    assert by["fill_1"]["reason"] == "no devices"
    # reports/lvs.md is this run, word for word (no run times in it: they go to build/timing)
    assert lvs.report(res, f"{BUILD.relative_to(ROOT)}/gds/{LIB}.gds", f"lib/{LIB}.cdl",
                      f"lib/{LIB}.v") == \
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
    """Drill: inv_hvt_4 with its hvtp (78/44) shapes deleted -> Magic extracts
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


# ---- port order, rail-to-well joins, tolerances just past and just inside, garbled input ----
LIB_V = ROOT / "lib" / f"{LIB}.v"
SWAPS = {"inv_4": ("A", "Y"), "nand2_1": ("B", "A")}     # a one-input and a two-input cell


def swap_ports(block, a, b):
    """The block with ports `a` and `b` exchanged in its .subckt line only."""
    head, _, body = block.partition("\n")
    tok = head.split()
    i, j = tok.index(a), tok.index(b)
    tok[i], tok[j] = tok[j], tok[i]
    return " ".join(tok) + "\n" + body


@pytest.mark.parametrize("short", [s for s in SWAPS if f"{LIB}__{s}" in lvs.split_subckts(
    LIB_CDL.read_text())])
def test_drill_ports_swapped_in_the_subckt_line(belt_gds, tmp_path, short, record):
    """Two ports exchanged in a cell's .subckt line, body unchanged: netgen alone matches
    (it pairs pins by name), `belt lvs` fails on the port order and names both orders."""
    record(drills=1)
    cell = f"{LIB}__{short}"
    block = lvs.split_subckts(LIB_CDL.read_text())[cell]
    bad = tmp_path / "bad.cdl"
    bad.write_text("* a copy of the library CDL with two ports swapped\n" + swap_ports(block, *SWAPS[short]))
    # netgen alone (no library order given) passes the swapped copy
    assert one(lvs.run_lvs(belt_gds, bad, [cell], tmp_path / "n")[0])["ok"]
    r = belt_lvs(tmp_path, belt_gds, cell, cdl=bad)
    got, want = lvs.subckt_ports(swap_ports(block, *SWAPS[short])), lvs.subckt_ports(block)
    assert r.returncode == 2, r.stdout + r.stderr
    assert f"FAIL {cell}: CDL port order {' '.join(got)} is not the library's {' '.join(want)}" \
        in r.stdout, r.stdout
    # the library's order is the Verilog module's, power pins included
    assert lvs.verilog_ports(LIB_V)[cell] == want


TOL = lvs.setup_tolerances()
GRID = 0.005                         # um, the manufacturing grid (Magic extracts W and L on it)


def grid_above(x):
    """The smallest grid value greater than x."""
    return round((math.floor(x / GRID + 1e-9) + 1) * GRID, 6)


def grid_below(x):
    """The greatest grid value less than x."""
    return round((math.ceil(x / GRID - 1e-9) - 1) * GRID, 6)


def cdl_value(short, dev, prop):
    block = lvs.split_subckts(LIB_CDL.read_text())[f"{LIB}__{short}"]
    card = next(c for c in block.splitlines() if c.startswith(dev + " "))
    model = next(t for t in card.split() if t.startswith("sky130_fd_pr__"))
    return float(re.search(rf"\b{prop}=(\S+)", card).group(1)), TOL[model][prop]


@pytest.fixture(scope="module")
def extracted(belt_gds, tmp_path_factory):
    cells = [f"{LIB}__{c}" for c in ("inv_1", "decap_8", "diode_2")]
    return extract.extract_cells(belt_gds, cells, mode="lvs", out_dir=tmp_path_factory.mktemp("x"))


def lvs_with(extracted, tmp_path, short, dev, prop, value):
    """LVS of one cell against a copy of its CDL block with `prop` of `dev` set to `value`."""
    cell = f"{LIB}__{short}"
    block = lvs.split_subckts(LIB_CDL.read_text())[cell]
    bad = re.sub(rf"(?m)^({dev} .*\b{prop}=)\S+", lambda m: m.group(1) + f"{value:.9g}", block)
    assert bad != block
    return lvs.compare_cell(cell, extracted[cell][0], bad, tmp_path, lvs.verilog_ports(LIB_V))


def past(v, tol, step, side, on_grid):
    """One step past the tolerance on `side` (+1 or -1): the first grid value beyond
    v(1 + side tol) for W and L, v(1 + side tol) + side step for the diode."""
    edge = v * (1 + side * tol)
    if on_grid:
        return grid_above(edge) if side > 0 else grid_below(edge)
    return edge + side * step


def inside(v, tol, step, side, on_grid):
    """One step inside the tolerance on `side`: the last grid value before v(1 + side tol)."""
    edge = v * (1 + side * tol)
    if on_grid:
        return grid_below(edge) if side > 0 else grid_above(edge)
    return edge - side * step


def diode_steps():
    """Area (pm^2) and perimeter (pm) change of one 5 nm grid step on one edge of the drawn
    diode: the edge along its shorter side moved, the CDL's units."""
    from belt.cells import DIODES
    _, _, w, h = DIODES["diode_2"]
    return {"area": GRID * min(w, h) * 1e12, "perim": 2 * GRID * 1e6}


def expect_property_error(r, prop, v, new):
    assert not r["ok"], r
    assert r["reason"].startswith("property errors"), r["reason"]
    m = re.search(rf"\b{prop} circuit1: (\S+) +circuit2: (\S+)", r["reason"])
    assert m and math.isclose(float(m.group(1)), v, rel_tol=1e-6) and \
        math.isclose(float(m.group(2)), new, rel_tol=1e-6), r["reason"]


@pytest.mark.parametrize("side", [1, -1], ids=["up", "down"])
def test_drill_w_just_past_tolerance(extracted, tmp_path, side, record):
    """inv_1's nfet W one grid step past the setup's W tolerance -> property error."""
    record(drills=1)
    v, tol = cdl_value("inv_1", "XM0", "w")
    new = past(v, tol, GRID, side, True)
    assert 0 < side * (new - v * (1 + side * tol)) <= GRID + 1e-9
    expect_property_error(lvs_with(extracted, tmp_path, "inv_1", "XM0", "w", new), "w", v, new)


@pytest.mark.parametrize("short,side", [("inv_1", 1), ("inv_1", -1), ("decap_8", 1),
                                        ("decap_8", -1)],
                         ids=["inv_1-up", "inv_1-down", "decap_8-up", "decap_8-down"])
def test_drill_l_just_past_tolerance(extracted, tmp_path, short, side, record):
    """An nfet's L one 5 nm step past the setup's L tolerance -> property error (inv_1 at the
    minimum L; decap_8's long L, where a grid value inside the tolerance also exists)."""
    record(drills=1)
    v, tol = cdl_value(short, "XM0", "l")
    new = past(v, tol, GRID, side, True)
    assert 0 < side * (new - v * (1 + side * tol)) <= GRID + 1e-9
    expect_property_error(lvs_with(extracted, tmp_path, short, "XM0", "l", new), "l", v, new)


@pytest.mark.parametrize("prop,side", [("area", 1), ("area", -1), ("perim", 1), ("perim", -1)],
                         ids=["area-up", "area-down", "perim-up", "perim-down"])
def test_drill_diode_just_past_tolerance(extracted, tmp_path, prop, side, record):
    """diode_2's area or perimeter one grid step past the setup's tolerance -> property error."""
    record(drills=1)
    v, tol = cdl_value("diode_2", "XD0", prop)
    new = past(v, tol, diode_steps()[prop], side, False)
    expect_property_error(lvs_with(extracted, tmp_path, "diode_2", "XD0", prop, new), prop, v, new)


@pytest.mark.parametrize("short,dev,prop,side", [
    ("inv_1", "XM0", "w", 1), ("inv_1", "XM0", "w", -1), ("decap_8", "XM0", "l", 1),
    ("decap_8", "XM0", "l", -1), ("diode_2", "XD0", "area", 1), ("diode_2", "XD0", "area", -1),
    ("diode_2", "XD0", "perim", 1), ("diode_2", "XD0", "perim", -1)])
def test_property_just_inside_tolerance_passes(extracted, tmp_path, short, dev, prop, side):
    """The same values one step inside the tolerance pass, so the drills above sit at the
    tolerance from both sides. inv_1's L = 0.15 um has no grid value within 1 % but itself:
    decap_8's L = 2.48 um stands for L."""
    v, tol = cdl_value(short, dev, prop)
    on_grid = prop in ("w", "l")
    new = inside(v, tol, diode_steps().get(prop, GRID), side, on_grid)
    assert new != v and side * (new - v) > 0
    r = lvs_with(extracted, tmp_path, short, dev, prop, new)
    assert r["ok"] and r["reason"] == "match uniquely", r


def test_setup_tolerances_read_from_the_file(tmp_path):
    """The tolerances come from the setup file LVS runs; a setup whose circuit1 and circuit2
    disagree, a missing file and a file without tolerances are errors."""
    tol = lvs.setup_tolerances()
    assert tol["sky130_fd_pr__nfet_01v8"] == {"w": 0.01, "l": 0.01}
    assert tol["sky130_fd_pr__pfet_01v8_hvt"] == {"w": 0.01, "l": 0.01}
    assert tol["sky130_fd_pr__diode_pw2nd_05v5"] == {"area": 0.02, "perim": 0.02}
    text = lvs.setup_tcl().read_text()
    bent = tmp_path / "bent.tcl"
    bent.write_text(text.replace('property "-circuit2 $dev" tolerance {area 0.02} {perim 0.02}',
                                 'property "-circuit2 $dev" tolerance {area 0.03} {perim 0.02}'))
    with pytest.raises(BeltError, match="circuit1 and circuit2 tolerances of sky130_fd_pr__diode"):
        lvs.setup_tolerances(bent)
    wider = tmp_path / "wider.tcl"
    wider.write_text(text.replace("tolerance {w 0.01} {l 0.01}", "tolerance {w 0.02} {l 0.01}"))
    assert lvs.setup_tolerances(wider)["sky130_fd_pr__nfet_01v8"]["w"] == 0.02
    with pytest.raises(BeltError, match="not found"):
        lvs.setup_tolerances(tmp_path / "none.tcl")
    (tmp_path / "empty.tcl").write_text("permute default\n")
    with pytest.raises(BeltError, match="no `property ... tolerance` line"):
        lvs.setup_tolerances(tmp_path / "empty.tcl")


def test_readme_states_the_tolerances_of_the_setup():
    """The README's LVS section gives the tolerances the setup file sets for the library's
    devices, as `lvs.tolerance_text` reads them."""
    readme = (ROOT / "README.md").read_text()
    section = readme[readme.index("\n## LVS\n"):]
    section = section[:section.index("\n## ", 5)]
    flat = " ".join(section.split())
    for cdl in ROOT.glob("lib/sky130_belt_sc_*.cdl"):
        assert lvs.tolerance_text(cdl.read_text()) in flat, cdl.name
    # the table's W and L values are the ones the drills compute from the setup
    g = lambda x: f"{x:g}"
    v, tol = cdl_value("inv_1", "XM0", "w")
    assert f"| W (inv_1 nfet) | {g(v)} um | {g(past(v, tol, GRID, 1, True))}, " \
           f"{g(past(v, tol, GRID, -1, True))} " in flat
    assert f"| {g(inside(v, tol, GRID, 1, True))}, {g(inside(v, tol, GRID, -1, True))} |" in flat
    v, tol = cdl_value("decap_8", "XM0", "l")
    assert f"| L (decap_8 nfet) | {g(v)} um | {g(past(v, tol, GRID, 1, True))}, " \
           f"{g(past(v, tol, GRID, -1, True))} | {inside(v, tol, GRID, 1, True):.2f}, " \
           f"{g(inside(v, tol, GRID, -1, True))} |" in flat


def test_port_joins_and_their_errors():
    """Joins are read from 0-ohm resistors; a join the CDL has and the layout lacks, and one the
    layout has and the CDL lacks, are each named (the tap, a fill, a decap)."""
    tap = (".subckt t VPWR VGND VPB VNB\nR0 VPWR VPB 0\nR1 VGND VNB 0\n.ends\n")
    assert lvs.port_joins(tap) == [("VPWR", "VPB"), ("VGND", "VNB")]
    assert lvs.device_count(tap) == 0
    lay = ".subckt t VGND VPWR VPB VNB\nR0 VNB VGND 0.000000\n.ends\n"
    assert lvs.join_errors(lay, tap) == ["VPWR and VPB are not one net in the layout (the CDL "
                                         "joins them)"]
    all4 = tap.replace("R1 VGND VNB 0", "R1 VGND VNB 0\nR2 VNB VPB 0")
    assert lvs.join_errors(all4, tap) == [
        f"{a} and {b} are one net in the layout (the CDL keeps them apart)"
        for a, b in (("VPWR", "VGND"), ("VPWR", "VNB"), ("VGND", "VPB"), ("VPB", "VNB"))]
    fill = ".subckt f VPWR VGND VPB VNB\n.ends\n"
    assert lvs.join_errors(".subckt f VGND VPWR VPB VNB\nR0 VGND VPWR 0.0\n.ends\n", fill) == [
        "VPWR and VGND are one net in the layout (the CDL keeps them apart)"]
    decap = (".subckt d VPWR VGND VPB VNB\nXM0 VGND VPWR VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=1\n"
             ".ends\n")
    assert lvs.join_errors(decap.replace(".ends", "R0 VPB VPWR 0\n.ends"), decap) == [
        "VPWR and VPB are one net in the layout (the CDL keeps them apart)"]
    assert lvs.join_errors(decap, decap) == lvs.join_errors(tap, tap) == []
    assert lvs.device_count(decap.replace(".ends", "R0 VPB VPWR 0\n.ends")) == 1
    assert lvs.device_count(".subckt r a b\nR0 a b 10\n.ends\n") == 1      # a resistor, not a join


def fake_bin(tmp_path, name, body):
    """A folder holding an executable `name` that stands in for a tool in one test."""
    d = tmp_path / "fakebin"
    d.mkdir(exist_ok=True)
    f = d / name
    f.write_text(f"#!/bin/sh\n# stand-in for {name} in a test of tests/test_lvs.py\n{body}\n")
    f.chmod(0o755)
    return d


def belt_lvs(tmp_path, gds, cell, path_first=None, cdl=None):
    """`belt lvs` of one cell as CI runs it (a subprocess), with `path_first` ahead on PATH."""
    import os
    import subprocess
    import sys
    e = dict(os.environ)
    if path_first:
        e["PATH"] = f"{path_first}:{e['PATH']}"
    return subprocess.run([sys.executable, "-m", "belt", "lvs", "--gds", str(gds), "--cell", cell,
                           "--work", str(tmp_path / "w")] + (["--cdl", str(cdl)] if cdl else []),
                          cwd=ROOT, capture_output=True, text=True, env=e)


@pytest.fixture(scope="module")
def inv1_report(extracted, tmp_path_factory):
    cell = f"{LIB}__inv_1"
    r = lvs.compare_cell(cell, extracted[cell][0], lvs.split_subckts(LIB_CDL.read_text())[cell],
                         tmp_path_factory.mktemp("rep"))
    assert r["ok"]
    return Path(r["out"]).read_text()


GARBLED = {
    "empty": (lambda t: "", "empty netgen report"),
    "not-written": (None, "empty netgen report"),
    "truncated": (lambda t: t[:len(t) // 2], r"no verdict in netgen output \(no `Final result` line\)"),
    "no-final-line": (lambda t: re.sub(r"(?m)^Final result:.*\n", "", t),
                      r"no verdict in netgen output \(no `Final result` line\)"),
    "head-cut": (lambda t: t[t.index("Subcircuit pins:", t.index("Subcircuit summary:")):],
                 r"netgen report has no comparison of \S+__inv_1 \(truncated or another cell's\)"),
    "another-cell": (lambda t: t.replace("__inv_1", "__inv_2"),
                     r"netgen report has no comparison of \S+__inv_1 \(truncated or another cell's\)"),
    "garbled-tail": (lambda t: t + "\nSegmentation fault\n",
                     r"netgen report goes on after its `Final result` line \(garbled\)"),
}


@pytest.mark.parametrize("kind", list(GARBLED))
def test_garbled_netgen_report_fails_belt_lvs(belt_gds, tmp_path, inv1_report, kind):
    """`belt lvs` with a stand-in netgen that writes an empty, truncated, headless, another
    cell's or garbled report (or none) fails with the reason; the real report passes."""
    cell = f"{LIB}__inv_1"
    edit, why = GARBLED[kind]
    assert lvs.parse_netgen(inv1_report, cell) == (True, "match uniquely")
    rep = tmp_path / "report.out"
    if edit:
        rep.write_text(edit(inv1_report))
        assert edit(inv1_report) != inv1_report
    body = f'cp "{rep}" "$6"' if edit else "exit 0"
    r = belt_lvs(tmp_path, belt_gds, cell, fake_bin(tmp_path, "netgen", body))
    assert r.returncode == 2, r.stdout + r.stderr
    assert re.search(rf"(?m)^FAIL {cell}: {why}$", r.stdout), r.stdout


def test_missing_extracted_netlist_fails_belt_lvs(belt_gds, tmp_path):
    """A stand-in Magic that writes no netlist: `belt lvs` stops with an error (exit 2); a
    layout netlist missing at comparison time fails the cell."""
    cell = f"{LIB}__inv_1"
    r = belt_lvs(tmp_path, belt_gds, cell, fake_bin(tmp_path, "magic", "exit 0"))
    assert r.returncode == 2 and f"Magic produced no lvs netlist for {cell}" in r.stderr, \
        r.stdout + r.stderr
    block = lvs.split_subckts(LIB_CDL.read_text())[cell]
    res = lvs.compare_cell(cell, tmp_path / "none.spice", block, tmp_path)
    assert not res["ok"] and res["reason"].startswith(f"no extracted netlist of {cell}")


def test_port_order_inputs(tmp_path):
    """The library order comes from the Verilog module ports, power pins included; a cell the
    Verilog lacks fails, a missing Verilog or one without a module is an error."""
    order = lvs.verilog_ports(LIB_V)
    blocks = lvs.split_subckts(LIB_CDL.read_text())
    assert set(order) >= set(blocks)
    assert lvs.port_order_errors(blocks, order) == []
    inv = f"{LIB}__inv_4"
    assert order[inv] == ["A", "Y", "VPWR", "VGND", "VPB", "VNB"]
    assert lvs.port_order_errors(blocks, {k: v for k, v in order.items() if k != inv}) == [
        f"{inv}: not in the library Verilog, no port order to compare"]
    # one cell's order wrong, the rest right: only that cell is named
    order2 = dict(order, **{inv: ["Y", "A", "VPWR", "VGND", "VPB", "VNB"]})
    assert lvs.port_order_errors(blocks, order2) == [
        f"{inv}: CDL port order A Y VPWR VGND VPB VNB is not the library's Y A VPWR VGND VPB VNB"]
    with pytest.raises(BeltError, match="Verilog file not found"):
        lvs.verilog_ports(tmp_path / "none.v")
    (tmp_path / "empty.v").write_text("// no module\n")
    with pytest.raises(BeltError, match="no module in Verilog file"):
        lvs.verilog_ports(tmp_path / "empty.v")
