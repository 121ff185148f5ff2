"""Cell LEF: regenerates byte for byte from a fresh GDS build, every pin rectangle sits on a
labelled GDS pin shape of its net (with a damaged-copy drill), OpenROAD reads it cleanly, and a
design with every cell places and routes with full pin access and 0 DRT violations."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from belt import LIBRARY, PHYS_CDL, SPEC, cells, lvs, views
from belt.rules import TEMPLATE as T

ROOT = Path(__file__).resolve().parent.parent
LIB = LIBRARY
LEF = ROOT / "lib" / f"{LIB}.lef"
CDL = ROOT / "lib" / f"{LIB}.cdl"
TLEF = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"
TRACKS = TLEF.parent.parent / "make_tracks.tcl"
# LEF layer -> (GDS pin layer, GDS label layer); written here, not taken from belt.views.
PIN_LAYERS = {"li1": ((67, 16), (67, 5)), "met1": ((68, 16), (68, 5)),
              "nwell": ((64, 16), (64, 5)), "pwell": ((122, 16), (64, 59))}

needs_openroad = pytest.mark.skipif(not (shutil.which("openroad") and TLEF.exists()),
                                    reason="openroad or the sky130hd tech LEF missing")


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds")
    cells.build_library(out)
    return out / f"{LIB}.gds"

def _n_cells():
    """Spec cells (one per non-comment line) plus the physical cells of cells/physical.cdl."""
    spec = SPEC
    n_spec = sum(1 for l in spec.read_text().splitlines() if l.split("#")[0].strip())
    n_cdl_extra = len(re.findall(r"(?m)^\.subckt ", PHYS_CDL.read_text()))
    return n_spec + n_cdl_extra


N_CELLS = _n_cells()


def lef_pins(text):
    """[(macro, pin, layer, (x0, y0, x1, y1))] for every PIN rectangle of a LEF text."""
    out, macro, pin, layer = [], None, None, None
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro = w[1]
        elif w[0] == "PIN":
            pin = w[1]
        elif w[0] == "OBS" or (w[0] == "END" and len(w) > 1 and w[1] == pin):
            pin = None
        elif w[0] == "LAYER":
            layer = w[1]
        elif w[0] == "RECT" and pin:
            out.append((macro, pin, layer, tuple(float(v) for v in w[1:5])))
    return out


def pin_problems(lef_text, gds_path):
    """Each LEF pin rectangle must lie inside one GDS pin shape that carries its net's label."""
    ly = db.Layout()
    ly.read(str(gds_path))
    bad = []
    for macro, pin, layer, r in lef_pins(lef_text):
        cell = ly.cell(macro)
        if cell is None or layer not in PIN_LAYERS:
            bad.append(f"{macro}/{pin}: no GDS cell or unknown layer {layer}")
            continue
        pin_l, lab_l = PIN_LAYERS[layer]
        rect = db.Region(db.DBox(*r).to_itype(ly.dbu))
        labels = [t.text for t in cell.shapes(ly.layer(*lab_l)).each(db.Shapes.STexts)]
        ok = False
        for poly in db.Region(cell.shapes(ly.layer(*pin_l))).merged().each():
            if (rect - db.Region(poly)).is_empty() and any(
                    t.string == pin and poly.inside(t.trans.disp.to_p()) for t in labels):
                ok = True
        if not ok:
            bad.append(f"{macro}/{pin}: {layer} RECT {r} is not on a `{pin}` pin shape")
    return bad


def test_lef_regenerates_byte_for_byte(gds):
    assert views.library_lef(gds, CDL) == LEF.read_text()


def test_every_pin_on_its_gds_shape_and_every_cdl_pin_present(gds):
    text = LEF.read_text()
    assert pin_problems(text, gds) == []
    have = {(m, p) for m, p, _, _ in lef_pins(text)}
    want = {(c, p) for c, pins in views.pininfo(CDL).items() for p in pins}
    assert want <= have
    macros = re.findall(r"^MACRO (\S+)", text, re.M)
    assert len(macros) == N_CELLS
    # the CDL has every cell of the LEF, each with the LEF's pins
    subckts = dict(re.findall(r"(?m)^\.subckt (\S+) (.*)$", CDL.read_text()))
    assert sorted(subckts) == sorted(macros)
    for m in macros:
        assert set(subckts[m].split()) == {p for c, p in have if c == m}, m
    blocks = lvs.split_subckts(CDL.read_text())
    for name in ("tap", "fill_1", "fill_2", "fill_4"):      # power pins only, no device
        assert {p for m, p in have if m == f"{LIB}__{name}"} == {"VPWR", "VGND", "VPB", "VNB"}
        b = blocks[f"{LIB}__{name}"]
        assert lvs.subckt_ports(b) == ["VPWR", "VGND", "VPB", "VNB"] and lvs.device_count(b) == 0
        # the tap states its rail-to-well joins, a fill joins nothing
        assert lvs.port_joins(b) == ([("VPWR", "VPB"), ("VGND", "VNB")] if name == "tap" else [])


def test_drill_moved_or_swapped_pin_is_caught(gds, record):
    record(drills=1)
    text = LEF.read_text()
    inv = f"MACRO {LIB}__inv_1"
    head, body = text.split(inv, 1)
    a = re.search(r"PIN A\n(?:.*\n)*?\s+RECT (\S+) (\S+) (\S+) (\S+)", body)
    x0, y0, x1, y1 = (float(v) for v in a.groups())
    # Pin A shifted by one site to the right (off its shape).
    moved = body[:a.start(1)] + f"{x0 + 0.46:.3f} {y0:.3f} {x1 + 0.46:.3f} {y1:.3f}" + body[a.end(4):]
    assert pin_problems(head + inv + moved, gds) == [
        f"{LIB}__inv_1/A: li1 RECT {(x0 + 0.46, y0, x1 + 0.46, y1)} is not on a `A` pin shape"]
    # Pin Y given A's rectangle (on a pin shape, but of the wrong net).
    y = re.search(r"PIN Y\n(?:.*\n)*?\s+RECT (\S+ \S+ \S+ \S+)", body)
    swapped = body[:y.start(1)] + " ".join(a.groups()) + body[y.end(1):]
    bad = pin_problems(head + inv + swapped, gds)
    assert len(bad) == 1 and bad[0].startswith(f"{LIB}__inv_1/Y: li1 RECT"), bad


def openroad(tmp_path, script):
    (tmp_path / "run.tcl").write_text(script)
    env = dict(os.environ, OMP_WAIT_POLICY="PASSIVE")
    r = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", "run.tcl"],
                       cwd=tmp_path, capture_output=True, text=True, timeout=300, env=env)
    return r.stdout + r.stderr


@needs_openroad
def test_openroad_reads_lef_without_warnings(tmp_path):
    out = openroad(tmp_path, f"read_lef {TLEF}\nputs BELT_TECH_DONE\nread_lef {LEF}\n"
                             f"puts \"BELT_MASTERS [llength [[[ord::get_db] findLib {LIB}] getMasters]]\"\n")
    ours = out.split("BELT_TECH_DONE", 1)[1]
    assert "[WARNING" not in ours and "[ERROR" not in ours, ours
    assert f"BELT_MASTERS {N_CELLS}" in ours


@needs_openroad
def test_openroad_routes_every_cell_with_pin_access(tmp_path, record):
    """One instance of each logic and tie cell in a chain; tap cells by tapcell, decap and fill
    by filler_placement; detailed route must end with 0 violations and no pin without access."""
    text = LEF.read_text()
    pins = {}
    for m, p, _, _ in lef_pins(text):
        pins.setdefault(m, []).append(p)
    logic = [m for m in pins if set(pins[m]) - {"VPWR", "VGND", "VPB", "VNB", "HI", "LO", "DIODE"}]
    record(cells=logic + [f"{LIB}__tiehi", f"{LIB}__tielo", f"{LIB}__diode_2"])
    from belt.views import pininfo
    dirs = pininfo(ROOT / "lib" / f"{LIB}.cdl")
    v = ["module top (a, y, hi, lo);", "input a; output y, hi, lo;"]
    net = "a"
    for k, m in enumerate(logic):        # every input of a cell on the chain net
        sig = [p for p in pins[m] if p not in ("VPWR", "VGND", "VPB", "VNB")]
        (o,) = [p for p in sig if dirs[m][p] == "O"]
        nxt = "y" if k == len(logic) - 1 else f"n{k}"
        conns = ", ".join(f".{p}({net})" for p in sig if p != o)
        v += [f"wire {nxt};"] * (nxt != "y") + [f"{m} u{k} ({conns}, .{o}({nxt}));"]
        net = nxt
    v += [f"{LIB}__tiehi th (.HI(hi));", f"{LIB}__tielo tl (.LO(lo));",
          f"{LIB}__diode_2 dd (.DIODE(a));", "endmodule", ""]
    (tmp_path / "top.v").write_text("\n".join(v))
    fillers = " ".join(f"{LIB}__{c}" for c in ("decap_8", "decap_4", "fill_4", "fill_2", "fill_1"))
    out = openroad(tmp_path, f"""
read_lef {TLEF}
read_lef {LEF}
read_verilog top.v
link_design top
initialize_floorplan -site {T.SITE_NAME} -utilization 40 -aspect_ratio 1 -core_space 2
source {TRACKS}
tapcell -distance 14 -tapcell_master {LIB}__tap
place_pins -hor_layers met3 -ver_layers met2
global_placement -density 0.6
detailed_placement
check_placement
filler_placement {{{fillers}}}
check_placement
set_routing_layers -signal met1-met5
global_route
detailed_route -output_drc drc.rpt -droute_end_iter 64
puts "BELT_DRVS [detailed_route_num_drvs]"
set unrouted 0 ; set nets 0
foreach n [[ord::get_db_block] getNets] {{
  if {{[$n getSigType] ne "SIGNAL"}} continue
  incr nets
  if {{[$n getWire] eq "NULL"}} {{ incr unrouted }} }}
puts "BELT_NETS $nets unrouted $unrouted"
foreach m {{tap decap_8 decap_4 fill_4 fill_2 fill_1}} {{
  set n 0
  foreach i [[ord::get_db_block] getInsts] {{
    if {{[[$i getMaster] getName] eq "{LIB}__$m"}} {{ incr n }} }}
  puts "BELT_COUNT $m $n" }}
""")
    assert "[ERROR" not in out, out[-3000:]
    assert re.search(r"^BELT_DRVS 0$", out, re.M), out[-3000:]
    noap = re.search(r"#stdCellPinNoAp\s*=\s*(\d+)", out)
    cnt = re.search(r"#stdCellPinCnt\s*=\s*(\d+)", out)
    assert noap and cnt and noap.group(1) == "0" and int(cnt.group(1)) > 0, out
    # a, n0..n11, y, hi, lo: every signal net got routed wires.
    assert re.search(rf"^BELT_NETS {len(logic) + 3} unrouted 0$", out, re.M), out[-3000:]
    counts = dict(re.findall(r"^BELT_COUNT (\S+) (\d+)$", out, re.M))
    assert int(counts["tap"]) > 0 and sum(int(n) for n in counts.values()) > int(counts["tap"])
