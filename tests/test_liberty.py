"""Liberty per corner: committed files equal a regeneration from the layouts (cached on the
extracted netlists), re-simulated arcs land within 10 % of the tables at a table point and at an
interpolated point, a halved table is caught, LEF and Liberty agree, and OpenSTA reads every
file without warnings and times a chain of our cells exactly as the tables say. `--cell` writes
the named cells alone with the numbers of the whole library."""
import re
import shutil
import subprocess
import sys

import pytest

from belt import LIB_KEY, LIBRARY, cell_name, height_file, liberty as ds, views
from belt.config import load
from belt.errors import BeltError
from belt.spec import parse_file

CASES = ds.ROOT / "tests" / "cases" / "liberty"
needs_sim = pytest.mark.skipif(not all(shutil.which(t) for t in ("magic", "ngspice")),
                               reason="magic or ngspice missing")
needs_sta = pytest.mark.skipif(not shutil.which("sta"), reason="OpenSTA missing")


def spec_cells():
    """The one-input cells (belt/seqchar.py's cells: tests/test_seqchar.py)."""
    from belt import seqchar
    return [c for c in parse_file(str(ds.SPEC), load(str(ds.CONFIG))) if not seqchar.handles(c)]


def lib(corner):
    p = ds.lib_path(corner)
    return ds.read_liberty(p.read_text(), str(p))


@needs_sim
def test_committed_liberty_equals_regenerated(record):
    """Every table, limit, leakage and setup/hold table of every corner regenerated from the
    layouts (uncached on a clean clone) and compared with the committed files."""
    scells, sim, data, stats = ds.characterize_library()
    covered, stale = {}, []
    for c in ds.DEFAULT_CORNERS:
        text = ds.liberty_text(c, scells, sim, data)
        if text != ds.lib_path(c).read_text():
            stale.append(ds.lib_path(c).name)
        covered[c] = re.findall(r'(?m)^  cell \("([^"]+)"\)', text)
    record(cells=covered[ds.DEFAULT_CORNERS[0]], errors=len(stale),
           check="Liberty regeneration", covered=covered)
    assert not stale, f"{', '.join(stale)} stale: run `make liberty`"
    families = {ds.family(sim[c.name]) for c in scells}
    assert stats["sessions"] == len(families) * len(ds.CORNER_NAMES) == len(families) * 16
    assert sorted(p.name for p in ds.ROOT.glob(f"lib/{LIBRARY}__*.lib")) == \
        sorted(ds.lib_path(c).name for c in ds.CORNER_NAMES)      # every kit corner, no other


def cell_group(text, name):
    """The text of one cell group of a Liberty file."""
    i = text.index(f'  cell ("{name}")')
    j = text.find("\n  cell (", i + 1)
    return text[i:j if j >= 0 else text.rindex("\n}")]


@needs_sim
def test_cell_option_writes_the_named_cells_with_the_library_numbers(tmp_path):
    """`belt liberty --cell`: a file holding only the named cells, whose groups equal the
    committed (whole-library) file's: the families and sessions they share run as in a full
    run (with the cache: the full run's own sessions, so this costs seconds after it)."""
    paths, _ = ds.write_liberty(["tt"], tmp_path, cells=["inv_1", "tiehi"])
    text = paths["tt"].read_text()
    assert re.findall(r'(?m)^  cell \("([^"]+)"\)', text) == [cell_name("inv_1"),
                                                               cell_name("tiehi")]
    assert "Cells: inv_1, tiehi only (`belt liberty --cell`)" in text
    full = ds.lib_path("tt").read_text()
    for c in ("inv_1", "tiehi"):
        assert cell_group(text, cell_name(c)) == cell_group(full, cell_name(c)), \
            f"{c}: --cell differs from lib/ (run `make liberty` if lib/ is stale)"
    assert sorted(p.name for p in tmp_path.iterdir()) == [ds.lib_path("tt").name]


def test_cell_option_unknown_name_or_lib_folder_is_an_error(tmp_path, monkeypatch):
    """An unknown --cell is a clear error before anything is simulated (exit 2, nothing
    written); a file of a few cells is never written into lib/."""
    out = tmp_path / "out"
    r = subprocess.run([sys.executable, "-m", "belt", "liberty", "--corner", "tt", "--cell",
                        "inv_1", "--cell", "no_such_9", "--out-dir", str(out)], cwd=ds.ROOT,
                       capture_output=True, text=True, timeout=120)
    assert r.returncode == 2, r.stdout + r.stderr
    assert re.search(rf"{re.escape(ds.SPEC.name)}: error: --cell no_such_9: no such cell in "
                     rf"{LIBRARY} \(spec cells: inv_1, ", r.stderr), r.stderr
    assert "Traceback" not in r.stderr and not out.exists()

    def never(*a, **k):
        raise AssertionError("characterized although the output folder is lib/")
    monkeypatch.setattr(ds, "characterize_library", never)
    with pytest.raises(BeltError, match=r"--cell .* give an --out-dir other than lib/"):
        ds.write_liberty(["tt"], ds.ROOT / "lib", cells=["inv_1"])


def test_every_cell_and_arc_is_there():
    from belt import seqchar         # the two-input and sequential cells: tests/test_seqchar.py
    names = [c.name for c in spec_cells() if not seqchar.handles(c)]
    macros = views.lef_macros(ds.LEF)
    limits = {}
    for corner, eng in ds.CORNERS.items():
        lb = lib(corner)
        assert lb.args == [f"{LIBRARY}__{corner}"]
        assert float(lb.attrs["nom_voltage"]) == eng.vdd
        assert float(lb.attrs["nom_temperature"]) == eng.temp
        assert lb.attrs["slew_lower_threshold_pct_rise"] == "20.0"
        assert lb.attrs["slew_upper_threshold_pct_fall"] == "80.0"
        cells = {g.args[0]: g for g in lb.find("cell")}
        assert set(cells) == set(macros)                   # every LEF macro, nothing else
        arcs = ds.lib_arcs(lb)
        for n in names:
            c = cells[n]
            pins = {p.args[0] for p in c.find("pin")} | {p.args[0] for p in c.find("pg_pin")}
            assert pins == set(macros[n]["pins"]), n
            w, h = macros[n]["size"]
            assert float(c.attrs["area"]) == pytest.approx(w * h, rel=1e-4)
            (arc,) = [a for (cell, _, rel), a in arcs.items() if cell == n and rel == "A"]
            assert set(arc) == set(ds.TABLE_KINDS) | {"rise_power", "fall_power"}
            out = next(p for p in c.find("pin") if p.attrs["direction"] == "output")
            cmax = float(out.attrs["max_capacitance"])
            limits.setdefault(n, set()).add(cmax)
            assert float(out.attrs["max_transition"]) == ds.MAX_TRANSITION
            for k in list(ds.TABLE_KINDS) + ["rise_power", "fall_power"]:
                i1, i2, v = arc[k]
                # the cell's own load axis: C_MIN .. its max_capacitance
                assert (i1, i2) == (list(ds.LIB_SLEWS), list(ds.table_loads(cmax))), (n, k)
                if k in ds.TABLE_KINDS:     # delay and transition grow with the load
                    assert all(r[-1] > r[0] for r in v), (n, k)
            tr = arc["rise_transition"][2]
            assert all(x > 0 for r in tr for x in r)
            leak = {g.attrs["when"]: float(g.attrs["value"]) for g in c.find("leakage_power")}
            assert set(leak) == {"!A", "A"} and all(x > 0 for x in leak.values())
            assert float(c.attrs["cell_leakage_power"]) == pytest.approx(
                sum(leak.values()) / 2, rel=1e-3)
            a = next(p for p in c.find("pin") if p.args[0] == "A")
            assert 0.0005 < float(a.attrs["capacitance"]) < 0.2        # pF (inv_32: 0.114)
        for short in ("tap", "fill_1", "decap_8"):
            assert cells[cell_name(short)].attrs.get("dont_use") == "true"
        for short, pin, f in (("tiehi", "HI", "1"), ("tielo", "LO", "0")):
            c = cells[cell_name(short)]
            assert "dont_use" not in c.attrs
            out = next(p for p in c.find("pin") if p.args[0] == pin)
            limits.setdefault(cell_name(short), set()).add(float(out.attrs["max_capacitance"]))
            assert next(p for p in c.find("pin") if p.args[0] == pin).attrs["function"] == f
    # one max_capacitance per output, the same in every corner file
    assert all(len(v) == 1 for v in limits.values()), {k: v for k, v in limits.items() if len(v) > 1}
    # the corners are ordered as the models say: ss slower than tt slower than ff
    d = {c: ds.lib_arcs(lib(c))[(cell_name("inv_4"), "Y", "A")]["cell_fall"][2][3][3]
         for c in ("ss", "tt", "ff")}
    assert d["ss"] > d["tt"] > d["ff"]


def test_max_capacitance_rule_holds_in_every_corner():
    """No legal load breaks max_transition at any corner (the transition tables at the slowest
    input and the cell's max_capacitance, every corner), and the limit is tight: at the corner
    that binds it, that transition is within 2 % of max_transition."""
    worst = {}
    for corner in ds.CORNER_NAMES:
        for (cell, _, _), a in ds.lib_arcs(lib(corner)).items():
            if "rise_transition" not in a:
                continue
            t = max(a["rise_transition"][2][-1][-1], a["fall_transition"][2][-1][-1])
            assert t <= ds.MAX_TRANSITION, (corner, cell, t)
            worst[cell] = max(worst.get(cell, 0), t)
    logic = [c for c in parse_file(str(ds.SPEC), load(str(ds.CONFIG))) if c.inputs]
    assert len(worst) == len(logic)             # every cell with an input, gates and flops too
    for cell, t in worst.items():
        assert t >= 0.98 * ds.MAX_TRANSITION, (cell, t)


# re-simulated: typical, the ss corner of the datasheets, and the corner that sets the limits


def halve(text, cell, kind="cell_rise"):
    """A copy of Liberty text with one table of one cell halved."""
    start = text.index(f'cell ("{cell}")')
    k = text.index(f"{kind} (", start)
    a = text.index("values (", k)
    b = text.index(");", a)
    vals = re.sub(r"-?[\d.]+(?:e-?\d+)?", lambda m: f"{float(m.group(0)) / 2:.5g}", text[a + 8:b])
    return text[:a + 8] + vals + text[b:]


@pytest.fixture(scope="module")
def resim(tmp_path_factory):
    """Fresh ngspice runs (no cache) of every arc of every cell in every corner file, at a table
    point and a mid-square point (belt resim, computed once per test run and shared with
    test_committed_resim_report_regenerates below, which compares it with reports/resim.*)."""
    from conftest import shared
    from belt import resim as rs
    rows = shared(tmp_path_factory, "resim", lambda work: rs.run(work=work))
    return {(c, interp): rs.points_of(rows, c, "interpolated" if interp else "table")
            for c in ds.DEFAULT_CORNERS for interp in (False, True)}


@needs_sim
@pytest.mark.parametrize("corner", ds.DEFAULT_CORNERS)
@pytest.mark.parametrize("interp", [False, True], ids=["table", "interpolated"])
def test_resimulated_arc_within_10_percent(resim, corner, interp):
    """Delays and transitions of every arc (the power tables: the resim-10pct target row)."""
    pts, meas = resim[(corner, interp)]
    scells = parse_file(str(ds.SPEC), load(str(ds.CONFIG)))
    assert len(pts) == sum(len(ds.arc_pins(c)) for c in scells)     # every arc
    loads = ds.lib_loads(ds.lib_path(corner))
    if interp:   # really between table points in both directions
        for (n, _), ((s, l),) in pts.items():
            assert s not in ds.LIB_SLEWS and l not in loads[n]
    else:        # the highest load of every arc is covered, the largest drives included
        assert all((ds.LIB_SLEWS[3], loads[n][-1]) in pl for (n, _), pl in pts.items())
    timing = {n: [{k: v for k, v in m.items() if k in ds.TABLE_KINDS} for m in ml]
              for n, ml in meas.items()}
    assert ds.compare(ds.lib_path(corner), pts, timing) == []


@needs_sim
def test_committed_resim_report_regenerates(tmp_path_factory):
    """Every corner file re-simulated (once per test run, shared with tests/test_liberty.py)."""
    from belt import REPORTS, resim as rs
    from conftest import shared
    md, text = rs.report(shared(tmp_path_factory, "resim", lambda work: rs.run(work=work)))
    assert (REPORTS / "resim.csv").read_text() == text, "run `make resim`"
    assert (REPORTS / "resim.md").read_text() == md


@needs_sim
def test_drill_halved_delay_table_is_caught(resim, tmp_path):
    victim = cell_name("buf_8")
    bad = tmp_path / "damaged.lib"
    corner = ds.corner_of("tt")
    bad.write_text(halve(ds.lib_path(corner).read_text(), victim))
    for interp in (False, True):
        pts, meas = resim[(corner, interp)]
        timing = {n: [{k: v for k, v in m.items() if k in ds.TABLE_KINDS} for m in ml]
                  for n, ml in meas.items()}
        found = ds.compare(bad, pts, timing)
        assert len(found) == len(pts[(victim, "A")]), found  # each checked point of the victim
        for f in found:
            assert f.startswith(f"{victim} A cell_rise"), found
            assert -56 <= int(re.search(r"\(([-+]\d+)%\)", f).group(1)) <= -44, found


CHAIN_V = height_file("sta_chain.v")


def sta(tmp_path, libs, extra=""):
    tcl = tmp_path / "sta.tcl"
    tcl.write_text("".join(f"read_liberty {{{p}}}\n" for p in libs) +
                   f"read_verilog {{{CASES / CHAIN_V}}}\nlink_design belt_chain\n"
                   f"read_sdc {{{CASES / 'sta_chain.sdc'}}}\n" + extra)
    r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                       text=True, timeout=120)
    return r.stdout + r.stderr


def warnings(log):
    return [ln for ln in log.splitlines() if re.match(r"\s*(\[?WARNING|Warning|Error|\[?ERROR)", ln)]


@needs_sta
def test_sta_reads_every_liberty_without_warnings(tmp_path):
    for c in ds.CORNERS:
        log = sta(tmp_path, [ds.lib_path(c)], "report_checks\n")
        assert warnings(log) == [], log
        assert "data arrival time" in log
    # the warning parser is not blind: a Liberty whose pin was renamed warns
    text = ds.lib_path("tt").read_text()
    i = text.index(f'cell ("{cell_name("inv_1")}")')
    j = text.index('pin ("A")', i)
    (tmp_path / "bad.lib").write_text(text[:j] + 'pin ("B")' + text[j + 9:])
    assert warnings(sta(tmp_path, [tmp_path / "bad.lib"]))


def stage_delays(lb, chain, slew_in, load_out, first_edge):
    """The chain's arrival by hand: per stage, the table at (input slew, output load) with the
    load = the next input's rise/fall capacitance (or the port load), slews propagated."""
    cells = {g.args[0]: g for g in lb.find("cell")}
    arcs = ds.lib_arcs(lb)
    t, slew, edge = 0.0, slew_in, first_edge
    for k, (cell, out) in enumerate(chain):
        a = arcs[(cell, out, "A")]
        inv = "negative" in next(p for p in cells[cell].find("pin") if p.args[0] == out) \
            .find("timing")[0].attrs["timing_sense"]
        edge = ("fall" if edge == "rise" else "rise") if inv else edge
        if k + 1 < len(chain):
            pin = next(p for p in cells[chain[k + 1][0]].find("pin") if p.args[0] == "A")
            load = float(pin.attrs[f"{edge}_capacitance"])
        else:
            load = load_out
        t += ds.interpolate(a[f"cell_{edge}"], slew, load)
        slew = ds.interpolate(a[f"{edge}_transition"], slew, load)
    return t


@needs_sta
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sta_path_equals_the_tables(tmp_path, corner):
    log = sta(tmp_path, [ds.lib_path(corner)],
              "report_checks -rise_from [get_ports in] -digits 6\n"
              "report_checks -fall_from [get_ports in] -digits 6\n")
    assert warnings(log) == []
    arrivals = [float(x) for x in re.findall(r"^\s*([\d.]+)\s+data arrival time", log, re.M)]
    assert len(arrivals) == 2, log
    big = ("clkinv_4", "inv_16") if LIB_KEY == "16t" else ("clkinv_20", "inv_32")
    chain = [(cell_name(c), o) for c, o in (("inv_1", "Y"), ("buf_4", "X"), (big[0], "Y"),
                                            ("clkbuf_8", "X"), (big[1], "Y"))]
    for c, _ in chain:
        assert c in log
    sdc = (CASES / "sta_chain.sdc").read_text()
    slew = float(re.search(r"set_input_transition ([\d.]+)", sdc).group(1))
    cap = float(re.search(r"set_load ([\d.]+)", sdc).group(1))
    lb = lib(corner)
    for got, edge in zip(arrivals, ("rise", "fall")):
        assert got == pytest.approx(stage_delays(lb, chain, slew, cap, edge), rel=2e-3)
    assert arrivals[0] > 0.1     # five stages, ns


def test_twin_cells_are_those_with_equal_circuits(tmp_path):
    """liberty.twin_cells: cells whose extracted netlists differ only in the subcircuit's name
    are twins of the first (spec order); one device's width, a port's name or order, or the
    function's sense apart, they are not."""
    from types import SimpleNamespace
    from belt import characterize as ch
    body = ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w={w} l=0.15\n"
            "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15\n")
    cells = [("inv_24", ("A", "Y"), 0.84, True), ("clkinv_24", ("A", "Y"), 0.84, True),
             ("inv_hvt_24", ("A", "Y"), 0.86, True), ("buf_x", ("A", "Y"), 0.84, False),
             ("clkinv_x", ("Y", "A"), 0.84, True)]
    scells, sim = [], {}
    for name, order, w, inv in cells:
        net = tmp_path / f"{name}.spice"
        net.write_text(f".subckt {name} {' '.join(order)} VPWR VGND VPB VNB\n"
                       + body.format(w=w) + ".ends\n")
        sim[name] = ch.Cell(name, net, name, (*order, "VPWR", "VGND", "VPB", "VNB"), ("A",),
                            ("Y",), inv)
        scells.append(SimpleNamespace(name=name))
    assert ds.twin_cells(scells, sim) == {"clkinv_24": "inv_24"}
    assert ds.twin_cells(scells[::-1], sim) == {"inv_24": "clkinv_24"}


@pytest.mark.parametrize("order", [1, -1])
def test_limits_take_the_binding_corner(order):
    """max_capacitance from the probes: a logic cell's the SMALLEST load over its arcs and the
    corners, a tie's from its LARGEST output resistance (either order of the corners and
    arcs): with max and min changing places the values below differ."""
    per = lambda a, b: dict([("aa", a), ("bb", b)][::order])   # noqa: E731
    found = {"cmax": {"inv_1": {"inv_1:A": per(0.2e-12, 0.1e-12)},
                      "nand2_1": {"nand2_1:A": per(0.3e-12, 0.4e-12),
                                  "nand2_1:B": per(0.5e-12, 0.25e-12)}},
             "tie_r": {"tiehi": per(1000.0, 4000.0)}}
    lim = ds.reduce_limits(found)
    assert lim["inv_1"] == ds.round_down(0.1 * ds.LIMIT_MARGIN)
    assert lim["nand2_1"] == ds.round_down(0.25 * ds.LIMIT_MARGIN)
    assert lim["tiehi"] == ds.round_down(ds.MAX_TRANSITION * ds.NS / (ds.TIE_RC * 4000.0) *
                                         ds.LIMIT_MARGIN / ds.PF)


def test_from_a_bad_saved_characterization_is_an_error(tmp_path):
    """`belt liberty --from` of a missing file, of a file that is not a saved characterization
    or of one of another spec text: a clear error, exit 2, no file written."""
    import pickle
    (tmp_path / "junk.pickle").write_bytes(b"junk")
    (tmp_path / "other.pickle").write_bytes(pickle.dumps(
        {"spec": "# another spec\n", "scells": [], "sim": {}, "data": {}}))
    for f, why in (("missing.pickle", "cannot read a saved characterization"),
                   ("junk.pickle", "cannot read a saved characterization"),
                   ("other.pickle", "the saved characterization belongs to another text of")):
        out = tmp_path / "out"
        r = subprocess.run([sys.executable, "-m", "belt", "liberty", "--from",
                            str(tmp_path / f), "--out-dir", str(out)], cwd=ds.ROOT,
                           capture_output=True, text=True)
        assert r.returncode == 2 and f"{f}: error: {why}" in r.stderr, r.stderr
        assert not out.exists() or not list(out.iterdir())
