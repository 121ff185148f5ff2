"""Independent re-measurement of every Liberty file (belt.remeasure, no code shared with the
writer): every quantity class of every cell at every corner within its stated tolerance; a copy
with one pin capacitance, one internal-energy table or one leakage value off by 30 % is caught,
and so is a flip-flop's clock-to-Q or setup table off by 30 %, its clock pin's internal energy
x2 or x0.5, a min_pulse_width x2 or a state's leakage at its gmin-1e-12 size (x30); the leakage
floor is below half the smallest value the files write, and the re-measured leakage does not
move when gmin drops 100x; corners are read from the file headers; a run that leaves out a
corner or a cell fails coverage."""
import math
import re
import shutil
from pathlib import Path

import pytest

from belt import LIB_KEY, LIBRARY, remeasure as rm, signoff
from belt.errors import BeltError
from conftest import remeasured

needs_sim = pytest.mark.skipif(not all(shutil.which(t) for t in ("magic", "ngspice")),
                               reason="magic or ngspice missing")
LIBS = rm.lib_files()


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    res = remeasured(tmp_path_factory)
    (rm.ROOT / "build" / "remeasure").mkdir(parents=True, exist_ok=True)
    (rm.ROOT / "build" / "remeasure" / "report_test.txt").write_text(rm.report(res) + "\n")
    return res


@needs_sim
def test_every_quantity_within_tolerance(result, record):
    res = result
    record(cells=sorted({c for v in res.covered.values() for c in v}),
           errors=len(res.failures), check="Liberty re-measurement", covered=res.covered)
    print(rm.report(res))
    assert signoff.coverage_gaps(res.covered, True) == []
    assert all(not u for u in res.uncovered.values()), res.uncovered
    assert len(res.covered) == len(LIBS) >= 3
    # every quantity class was compared at every corner
    for corner in res.covered:
        got = {r.quantity for r in res.rows if r.corner == corner}
        want = set(rm.TOLERANCES) - ({"constraint", "seq_leakage", "clock_power", "pulse_width"}
                                     if LIB_KEY == "18t" else set())
        assert got == want, (corner, got)      # (18 tracks: no sequential cell)
    # every arc is measured at the highest load of its own table, in the slowest-slew row
    # (max_transition) too, and at its max_capacitance with the slowest input
    for corner, (_, insts, *_) in res.raw.items():
        timed = [x for x in insts if not x.bare]         # inputs with a timing arc
        arcs = {(x.arc.cell, x.arc.output, x.arc.related) for x in timed}
        top = {(x.arc.cell, x.arc.output, x.arc.related) for x in timed
               if x.j == len(x.arc.tables["cell_rise"].loads) - 1 and "delay" in x.what}
        slow = {(x.arc.cell, x.arc.output, x.arc.related) for x in timed
                if x.i == len(x.arc.tables["cell_rise"].slews) - 1 and "delay" in x.what}
        limit = {(x.arc.cell, x.arc.output, x.arc.related) for x in timed if x.limit}
        assert top == slow == limit == arcs and len(arcs) >= 16, corner
        sensed = {(r.cell, r.what) for r in res.rows if r.corner == corner
                  and r.quantity == "timing_sense"}
        assert {(c, f"{o}<-{i} timing_sense") for c, o, i in arcs} <= sensed, corner
    # every output with a max_capacitance judged at its binding corner over all the files
    outs = {r.group for r in res.rows if r.quantity == "max_capacitance" and r.corner != "all"}
    binding = {r.group for r in res.rows if r.quantity == "max_capacitance" and r.corner == "all"}
    assert outs == binding and len(binding) >= 16
    assert res.failures == [], "\n".join(r.text() for r in res.failures)


def scale_attr(text, cell, attr, factor, occurrence=0):
    """Text with the `occurrence`-th `attr : value;` of `cell` multiplied by factor."""
    start = text.index(f'cell ("{cell}")')
    end = text.find("\n  cell (", start + 1)
    body = text[start:end]
    ms = list(re.finditer(rf"(\b{attr} : )([-\d.e]+);", body))
    m = ms[occurrence]
    body = body[:m.start(2)] + f"{float(m.group(2)) * factor:.5g}" + body[m.end(2):]
    return text[:start] + body + text[end:]


def scale_table(text, cell, kind, factor):
    start = text.index(f'cell ("{cell}")')
    k = text.index(f"{kind} (", start)
    a = text.index("values (", k)
    b = text.index(");", a)
    vals = re.sub(r"-?[\d.]+(?:e-?\d+)?", lambda m: f"{float(m.group(0)) * factor:.5g}",
                  text[a + 8:b])
    return text[:a + 8] + vals + text[b:]


@needs_sim
@pytest.mark.parametrize("what", ["pin_cap", "energy", "leakage"])
def test_drill_damaged_liberty_is_caught(result, tmp_path, what, record):
    record(drills=1)
    src = next(p for p in LIBS if "tt_" in p.name)
    text = src.read_text()
    cell = f"{LIBRARY}__buf_8"
    if what == "pin_cap":
        bad = scale_attr(text, cell, "rise_capacitance", 1.3)
    elif what == "energy":
        bad = scale_table(text, cell, "rise_power", 1.3)
    else:
        bad = scale_attr(text, cell, "value", 1.3, occurrence=1)      # leakage when A
    assert bad != text
    p = tmp_path / src.name
    p.write_text(bad)
    assert [r for r in rm.recompare(src, result) if not r.ok] == []
    found = [r for r in rm.recompare(p, result) if not r.ok]
    assert found and {r.cell for r in found} == {cell}, [r.text() for r in found]
    assert {r.quantity for r in found} == {what}, [r.text() for r in found]
    assert all(0.2 < abs(r.dev) < 0.4 for r in found if r.what != "A capacitance")


SEQ_DRILLS = {   # what -> (quantity that must fail, re-simulated)
    "clock_to_q": ("delay", False), "setup": ("constraint", True),
    "clock_power_rise": ("clock_power", False), "clock_power_fall": ("clock_power", False),
    "pulse_width": ("pulse_width", True), "seq_leakage": ("seq_leakage", False)}


def damage_sequential(text, cell, what):
    """Text with one of a flip-flop's tables or values damaged (SEQ_DRILLS)."""
    start = text.index(f'cell ("{cell}")')
    clk = text.index('pin ("CLK")', start)
    if what == "clock_to_q":
        return scale_table(text, cell, "cell_rise", 1.3)
    if what == "setup":
        k = text.index('timing_type : "setup_rising"', start)
        return _scale_after(text, k, "rise_constraint", 1.3)
    if what.startswith("clock_power"):           # the clock pin's own energy table
        kind, factor = ("rise_power", 2.0) if what.endswith("rise") else ("fall_power", 0.5)
        assert text.index(f"{kind} (", clk) < text.index("pin (", clk + 1), "no CLK energy"
        return _scale_after(text, clk, kind, factor)
    if what == "pulse_width":                    # the middle value (always checked) x2
        k = text.index('timing_type : "min_pulse_width"', clk)
        assert k < text.index("pin (", clk + 1), "min_pulse_width outside the CLK pin"
        a = text.index("values (", text.index("rise_constraint (", k)) + 8
        b = text.index(");", a)
        vals = [float(x) for x in text[a:b].strip('" ').split(",")]
        vals[len(vals) // 2] *= 2
        return text[:a] + '"' + ", ".join(f"{x:.5g}" for x in vals) + '"' + text[b:]
    return scale_attr(text, cell, "value", 30, occurrence=4)   # the fifth leakage state


@pytest.mark.only16t    # the flip-flop
@needs_sim
@pytest.mark.parametrize("what", list(SEQ_DRILLS))
def test_drill_damaged_sequential_liberty_is_caught(result, tmp_path, what, record):
    """A flip-flop's clock-to-Q table off by 30 % or its clock pin's internal energy x2 / x0.5
    or one leakage state x30 (the size ngspice's default gmin gave it; recompared), its setup
    table 30 % too long (a bench at table - margin must then pass) or a min_pulse_width x2
    (re-simulated) is caught."""
    record(drills=1)
    src = next(p for p in LIBS if "tt_025C" in p.name)
    text = src.read_text()
    cell = f"{LIBRARY}__dfxtp_1"
    bad = damage_sequential(text, cell, what)
    assert bad != text
    p = tmp_path / src.name
    p.write_text(bad)
    want, resim = SEQ_DRILLS[what]
    if resim:
        found = rm.run([p], None, tmp_path / "work", cells={cell}).failures
    else:
        found = [r for r in rm.recompare(p, result) if not r.ok]
    assert found and {r.cell for r in found} == {cell}, [r.text() for r in found]
    if resim:
        assert want in {r.quantity for r in found}, [r.text() for r in found]
    else:
        assert {r.quantity for r in found} == {want}, [r.text() for r in found]


def test_leakage_floor_below_smallest_value():
    """The absolute floors of `leakage` and `seq_leakage` are below half the smallest nonzero
    leakage value (leakage_power and cell_leakage_power, in the file's unit) that any committed
    lib/*.lib of the library writes for a cell of that kind, so every value is compared at the
    relative limit (a value of exactly 0, the antenna diode unbiased, compares exactly)."""
    smallest = {}
    for path in LIBS:
        for cell in rm.parse_liberty(path).find("cell"):
            q = "seq_leakage" if (cell.find("ff") or cell.find("latch") or
                                  cell.find("statetable")) else "leakage"
            vals = [float(g.attrs["value"]) for g in cell.find("leakage_power")]
            vals += [float(cell.attrs["cell_leakage_power"])] if "cell_leakage_power" in \
                cell.attrs else []
            for x in vals:
                if 0 < x < smallest.get(q, (math.inf,))[0]:
                    smallest[q] = (x, path.name, cell.name)
    assert "leakage" in smallest and ("seq_leakage" in smallest or LIB_KEY == "18t"), smallest
    for q, (x, name, cell) in smallest.items():
        assert rm.TOLERANCES[q][1] < x / 2, (f"{q} floor {rm.TOLERANCES[q][1]:g} is not below "
                                             f"half of {x:g} ({name} {cell})")


@needs_sim
def test_leakage_does_not_move_with_gmin(result, tmp_path):
    """Every leakage value of the coldest corner file re-measured at gmin GMIN / 100 is within
    1 % (or the floor) of the GMIN run: the values are the devices', not ngspice's gmin (the
    sequential states also carry rshunt, whose effect remeasure_seq.RSHUNT states). Every
    leakage_power group of the file is among the values compared."""
    src = next(p for p in LIBS if "ss_n40C_1v28" in p.name)
    low = rm.run([src], None, tmp_path / "work", gmin=rm.GMIN / 100, leakage_only=True)
    qs = ("leakage", "seq_leakage")

    def values(rows):
        return {(r.cell, r.what): (r.quantity, r.measured) for r in rows
                if r.corner == "ss_n40C_1v28" and r.quantity in qs and not r.verdict}
    ref, got = values(result.rows), values(low.rows)
    groups = len(re.findall(r"\bleakage_power\s*\(", src.read_text()))
    assert got.keys() == ref.keys() and len(ref) >= groups > 0, (len(ref), len(got), groups)
    off = [f"{cell} {what}: {ref[k][1]:.5g} at gmin {rm.GMIN:g}, {got[k][1]:.5g} at "
           f"{rm.GMIN / 100:g}" for k in ref for cell, what in [k]
           if not abs(got[k][1] - ref[k][1]) <= max(0.01 * abs(ref[k][1]),
                                                    rm.TOLERANCES[ref[k][0]][1])]
    assert off == [], "\n".join(off)


def _scale_after(text, k, kind, factor):
    """Text with the values of the first `kind` table after offset k scaled."""
    a = text.index("values (", text.index(f"{kind} (", k))
    b = text.index(");", a)
    vals = re.sub(r"-?[\d.]+(?:e-?\d+)?", lambda m: f"{float(m.group(0)) * factor:.5g}",
                  text[a + 8:b])
    return text[:a + 8] + vals + text[b:]


@needs_sim
def test_drill_coverage_cut_short_is_caught(result, record):
    record(drills=1)
    # a loop over corners cut short: one corner's results missing
    cov = dict(result.covered)
    dropped = sorted(cov)[-1]
    del cov[dropped]
    assert signoff.coverage_gaps(cov, True) == [f"corner {dropped}: not covered"]
    # a cell left out at one corner
    cov = {k: dict(v) for k, v in result.covered.items()}
    cov[dropped].pop(f"{LIBRARY}__inv_4")
    gaps = signoff.coverage_gaps(cov, True)
    assert len(gaps) == 1 and "inv_4" in gaps[0] and dropped in gaps[0]


def test_corner_read_from_the_header(tmp_path):
    src = next(p for p in LIBS if "ss_100C_1v60" in p.name)
    text = src.read_text()
    c = rm.read_corner(src)
    assert (c.section, c.vdd, c.temp) == ("ss", 1.6, 100.0)
    # another corner name with matching nominal values: read as written, not from a list
    new = text.replace("ss_100C_1v60", "ff_n40C_1v28").replace("nom_voltage : 1.6;",
                                                               "nom_voltage : 1.28;") \
        .replace("nom_temperature : 100;", "nom_temperature : -40;")
    (tmp_path / "a.lib").write_text(new)
    c = rm.read_corner(tmp_path / "a.lib")
    assert (c.section, c.vdd, c.temp, c.suffix) == ("ff", 1.28, -40.0, "ff_n40C_1v28")
    # a header that contradicts its name, or an unknown model section: file:line error
    (tmp_path / "b.lib").write_text(text.replace("nom_voltage : 1.6;", "nom_voltage : 1.8;"))
    with pytest.raises(BeltError) as e:
        rm.read_corner(tmp_path / "b.lib")
    assert re.match(r".*b\.lib:\d+: error: .*1\.6 V.*nom_voltage 1\.8", str(e.value))
    (tmp_path / "c.lib").write_text(text.replace("ss_100C_1v60", "qq_100C_1v60"))
    with pytest.raises(BeltError) as e:
        rm.read_corner(tmp_path / "c.lib")
    assert "model section `qq`" in str(e.value)
    (tmp_path / "d.lib").write_text(text[:text.index("  cell (", 5000)])
    with pytest.raises(BeltError) as e:
        rm.read_corner(tmp_path / "d.lib")
    assert "d.lib" in str(e.value) and "missing }" in str(e.value)


def test_function_evaluator():
    f = "(A&!B) | (C ^ D)"
    for a in (0, 1):
        for b in (0, 1):
            for c in (0, 1):
                for d in (0, 1):
                    v = dict(A=a, B=b, C=c, D=d)
                    assert rm.evaluate(f, v) == int((a and not b) or (c != d))
    assert rm.evaluate("A' B", {"A": 0, "B": 1}) == 1
    assert rm.evaluate("1", {}) == 1 and rm.evaluate("!A", {"A": 1}) == 0


def test_unterminated_string_is_a_clear_error(tmp_path):
    src = next(p for p in LIBS if "ss_100C_1v60" in p.name)
    text = src.read_text()
    i = text.index('cell ("')
    (tmp_path / "e.lib").write_text(text[:i] + 'cell ("x) {\n' + text[i:])
    with pytest.raises(BeltError) as e:
        rm.read_corner(tmp_path / "e.lib")
    assert re.search(r"e\.lib:\d+: error: Liberty: unterminated string", str(e.value))


def test_value_at_uses_each_tables_own_axes():
    t = rm.Table([0.1, 0.2], [1.0, 3.0], [[1.0, 3.0], [2.0, 4.0]], 0)
    assert rm.value_at(t, 0.2, 3.0) == 4.0                 # an entry
    assert rm.value_at(t, 0.15, 2.0) == pytest.approx(2.5)  # between entries


@pytest.mark.only16t    # the flip-flop
def test_clock_pin_tables_are_read(tmp_path):
    """The clock pin's related-pin-less internal_power (one index: the clock transition) and its
    min_pulse_width tables are read: those of the committed tt file, and others written into a
    copy of it without its own; the clock-to-Q arc beside them unchanged; a file without them
    lacks them."""
    from belt import remeasure_seq as rs
    src = next(p for p in LIBS if "tt_025C" in p.name)
    text, cell = src.read_text(), f"{LIBRARY}__dfxtp_1"
    c = rm.read_corner(src)
    mine = rs.read_seq(c, c.cells[cell], 0, rm)
    assert set(mine.cpow) == {"rise_power", "fall_power"}
    assert set(mine.mpw) == {"rise_constraint", "fall_constraint"}
    assert len(mine.cpow["rise_power"].slews) >= 3 and len(mine.mpw["rise_constraint"].slews) == 3
    # the copy without the clock pin's own groups (from its internal_power to the end of its
    # min_pulse_width timing group)
    clk = text.index('pin ("CLK")', text.index(f'cell ("{cell}")'))
    a = text.index("      internal_power () {", clk)
    b = text.index("\n      }\n", text.index('timing_type : "min_pulse_width"', a)) + 9
    assert a < b < text.index('pin ("D")', clk)
    text = text[:a] + text[b:]
    bare = tmp_path / "bare.lib"
    bare.write_text(text)
    src = bare
    idx9, idx3 = "0.01, 0.023, 0.053, 0.122, 0.282, 0.372, 0.493, 0.651, 1.5", "0.01, 0.122, 0.651"
    groups = (f'      internal_power () {{\n        rise_power ("t_pin_9") {{\n          index_1 '
              f'("{idx9}");\n          values ("1, 2, 3, 4, 5, 6, 7, 8, 9");\n        }}\n'
              f'        fall_power ("t_pin_9") {{\n          values ("9, 8, 7, 6, 5, 4, 3, 2, 1");'
              f'\n        }}\n      }}\n      timing () {{\n        related_pin : "CLK";\n'
              f'        timing_type : "min_pulse_width";\n        rise_constraint ("t_pulse_3") '
              f'{{\n          index_1 ("{idx3}");\n          values ("0.2, 0.3, 1.1");\n        }}\n'
              f'        fall_constraint ("t_pulse_3") {{\n          values ("0.4, 0.5, 1.2");\n'
              f'        }}\n      }}\n')
    templates = (f'  power_lut_template ("t_pin_9") {{\n    variable_1 : input_transition_time;\n'
                 f'    index_1 ("{idx9}");\n  }}\n  lu_table_template ("t_pulse_3") {{\n'
                 f'    variable_1 : related_pin_transition;\n    index_1 ("{idx3}");\n  }}\n')
    k = text.index("  cell (")
    text = text[:k] + templates + text[k:]
    clk = text.index('pin ("CLK")', text.index(f'cell ("{cell}")'))
    end = text.index("\n    }\n", clk) + 1
    (tmp_path / "a.lib").write_text(text[:end] + groups + text[end:])
    seqs = {}
    for path in (src, tmp_path / "a.lib"):
        c = rm.read_corner(path)
        seqs[path] = rs.read_seq(c, c.cells[cell], 0, rm)
    old, new = seqs[src], seqs[tmp_path / "a.lib"]
    assert old.cpow == {} and old.mpw == {}
    assert new.cpow["rise_power"].values == [[x] for x in range(1, 10)]
    assert new.cpow["fall_power"].slews == [float(x) for x in idx9.split(",")]
    assert rm.value_at(new.cpow["fall_power"], 0.282, 0.0) == 5
    assert new.mpw["fall_constraint"].values == [[0.4], [0.5], [1.2]]
    assert rs.pulse_checks(new) == [("fall_constraint", 1), ("fall_constraint", 0),
                                    ("rise_constraint", 1), ("rise_constraint", 2)]
    assert {k: (t.slews, t.loads, t.values) for k, t in new.arc.tables.items()} == \
        {k: (t.slews, t.loads, t.values) for k, t in old.arc.tables.items()}


def test_leakage_operating_point_fallbacks_are_caught():
    """ngspice's lines when an operating point is not a converged DC point (seen with ngspice-45
    at gmin 1e-21: stepping failed, then the 'Transient op' fallback) or an alter failed are
    found in a leakage session's log; its ordinary lines are not."""
    bad = ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed",
           "Warning: source stepping failed", "Note: Transient op started",
           "Note: Transient op finished successfully", "Error: no such device or model name"]
    good = ["Note: Starting dynamic gmin stepping", "leak74 = 9.331323667848e-17",
            "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000", "RM_DONE leak_nand2_4",
            "Warning: xl.x0:ndiode: IKR too small - model effect disabled!"]
    assert rm.NOT_CONVERGED.findall("\n".join(good + bad + good)) == bad


def _limit_row(corner, cell, ratio, mt=1.5):
    return rm.Row(corner, cell, "max_capacitance", "Y max_capacitance 0.1 (Y<-A, A at "
                  "max_transition 1.5)", mt, ratio * mt, ratio <= 1.0, group=(cell, "Y"))


@pytest.mark.parametrize("order", [1, -1])
def test_binding_corner_is_the_greatest_transition(order):
    """The binding corner's row judges the GREATEST transition over the corner files (either
    order of the rows): 0.99 at one corner and 0.5 at the other passes; with min in place of
    max the 0.5 would fail. Just past the lower limit (0.969) fails, at it (0.97) passes; one
    output failing among passing ones is named alone; a run without every corner file is not
    judged (a failing row saying so)."""
    corners = ["aa", "bb"]
    rows = [_limit_row("aa", "c1", 0.99), _limit_row("bb", "c1", 0.5)][::order]
    out = rm.corner_limit_rows(rows, corners)
    assert len(out) == 1 and out[0].ok and "greatest at aa: 0.990" in out[0].text()
    for ratio, ok in ((0.969, False), (0.97, True)):
        rows = [_limit_row("aa", "c1", ratio), _limit_row("bb", "c1", 0.3)][::order]
        assert rm.corner_limit_rows(rows, corners)[0].ok is ok, ratio
    rows = [_limit_row(k, c, r) for k, c, r in (("aa", "c1", 0.99), ("bb", "c1", 0.4),
                                                ("aa", "c2", 0.6), ("bb", "c2", 0.9))]
    out = {r.cell: r.ok for r in rm.corner_limit_rows(rows[::order], corners)}
    assert out == {"c1": True, "c2": False}
    part = rm.corner_limit_rows([_limit_row("aa", "c1", 0.99)], corners)
    assert not part[0].ok and "NOT JUDGED" in part[0].text() and "bb" in part[0].text()


def test_limit_upper_side_per_corner():
    """At every corner the slower transition at max_capacitance must not exceed max_transition:
    at it passes, just above it fails (the row of that corner alone)."""
    assert _limit_row("aa", "c1", 1.0).ok and not _limit_row("aa", "c1", 1.0001).ok


def test_sense_from_the_simulated_levels():
    """(input level after an edge, output level after it) pairs: all following is
    positive_unate, all opposing negative_unate, both non_unate; a level between the rails
    (10 %-90 %) is none."""
    assert rm.sense_of([(1, 1), (0, 0)]) == "positive_unate"
    assert rm.sense_of([(1, 0), (0, 1)]) == "negative_unate"
    assert rm.sense_of([(1, 1), (1, 0)]) == "non_unate"
    assert [rm.level_of(x, 1.8) for x in (1.62, 1.61, 0.18, 0.19)] == [1, None, 0, None]


def test_sense_rows_name_the_wrong_arc():
    """Two arcs of a cell, the file says negative_unate for both, the transient shows one
    following its input: that arc alone fails, with both senses in its reason."""
    c = rm.Corner(Path("x.lib"), "lib__tt", "tt", "tt", 1.8, 25, {}, {}, {}, {})
    t = {"cell_rise": rm.Table([0.1], [0.01], [[0.05]], 0)}
    arcs = [rm.Arc("cell", "Y", p, tables=t, sense="negative_unate") for p in ("A", "B")]
    insts = [rm.Inst(k, a, {}, 0, 0, ("delay",), False, 0) for k, a in enumerate(arcs)]
    got = {"l0_1": 0.0, "l0_2": 1.8, "l1_1": 1.8, "l1_2": 0.0}   # A: in 1 -> out 0; B follows
    rows = {r.what: r for r in rm._sense_rows(c, insts, got)}
    assert rows["Y<-A timing_sense"].ok
    assert not rows["Y<-B timing_sense"].ok
    assert "Liberty negative_unate, simulated positive_unate" in rows["Y<-B timing_sense"].text()
    got["l0_2"] = 0.9                                         # no level: fails, says so
    assert "no logic level" in {r.what: r for r in rm._sense_rows(c, insts, got)}[
        "Y<-A timing_sense"].text()


@pytest.mark.parametrize("known", [[(0.11, True), (0.09, False)], [(0.09, False), (0.11, True)]])
def test_deduce_from_saved_transients(known):
    """A check at tau is decided by a saved pass at or below it or a saved fail at or above it
    (either order of the saved runs); between them it is undecided (simulate)."""
    from belt import remeasure_seq as rs
    assert rs.deduce(known, 0.2) == (True, (0.11, True))
    assert rs.deduce(known, 0.11)[0] is True
    assert rs.deduce(known, 0.0) == (False, (0.09, False))
    assert rs.deduce(known, 0.09)[0] is False
    assert rs.deduce(known, 0.1) == (None, None)


def test_reuse_of_a_missing_or_foreign_file_is_an_error(tmp_path):
    """`belt remeasure --reuse` of a missing file or of a pickle that is not a saved run: a
    clear error, exit 2."""
    import subprocess
    import sys
    (tmp_path / "x.pickle").write_bytes(b"not a pickle")
    for f in ("missing.pickle", "x.pickle"):
        r = subprocess.run([sys.executable, "-m", "belt", "remeasure", "--lib", str(LIBS[0]),
                            "--reuse", str(tmp_path / f), "--work", str(tmp_path / "w")],
                           cwd=rm.ROOT, capture_output=True, text=True)
        assert r.returncode == 2 and f"{f}: error: " in r.stderr, r.stderr
