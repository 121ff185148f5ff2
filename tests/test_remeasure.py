"""Independent re-measurement of every Liberty file (belt.remeasure, no code shared with the
writer): every quantity class of every cell at every corner within its stated tolerance; a copy
with one pin capacitance, one internal-energy table or one leakage value off by 30 % is caught;
corners are read from the file headers; a run that leaves out a corner or a cell fails coverage."""
import re
import shutil

import pytest

from belt import LIB_KEY, LIBRARY, remeasure as rm, signoff
from belt.errors import BeltError
from conftest import shared

needs_sim = pytest.mark.skipif(not all(shutil.which(t) for t in ("magic", "ngspice")),
                               reason="magic or ngspice missing")
LIBS = rm.lib_files()


@pytest.fixture(scope="module")
def result(tmp_path_factory):
    res = shared(tmp_path_factory, "remeasure", lambda work: rm.run(LIBS, None, work))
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
        want = set(rm.TOLERANCES) - ({"constraint", "seq_leakage"} if LIB_KEY == "18t" else set())
        assert got == want, (corner, got)      # (18 tracks: no sequential cell)
    # every arc is measured at the highest load of its own table
    for corner, (_, insts, *_) in res.raw.items():
        timed = [x for x in insts if not x.bare]         # inputs with a timing arc
        arcs = {(x.arc.cell, x.arc.output, x.arc.related) for x in timed}
        top = {(x.arc.cell, x.arc.output, x.arc.related) for x in timed
               if x.j == len(x.arc.tables["cell_rise"].loads) - 1 and "delay" in x.what}
        assert top == arcs and len(arcs) >= 16, corner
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


@pytest.mark.only16t    # the flip-flop
@needs_sim
@pytest.mark.parametrize("what", ["clock_to_q", "setup"])
def test_drill_damaged_sequential_liberty_is_caught(result, tmp_path, what, record):
    """A flip-flop's clock-to-Q table (recompared) or its setup table (re-simulated: a set-up
    time 30 % too long must make the bench at table - margin pass) off by 30 % is caught."""
    record(drills=1)
    src = next(p for p in LIBS if "tt_025C" in p.name)
    text = src.read_text()
    cell = f"{LIBRARY}__dfxtp_1"
    if what == "clock_to_q":
        bad = scale_table(text, cell, "cell_rise", 1.3)
    else:
        k = text.index('timing_type : "setup_rising"', text.index(f'cell ("{cell}")'))
        bad = _scale_after(text, k, "rise_constraint", 1.3)
    assert bad != text
    p = tmp_path / src.name
    p.write_text(bad)
    if what == "clock_to_q":
        found = [r for r in rm.recompare(p, result) if not r.ok]
    else:
        res = rm.run([p], None, tmp_path / "work", cells={cell})
        found = res.failures
    assert found and {r.cell for r in found} == {cell}, [r.text() for r in found]
    want = "delay" if what == "clock_to_q" else "constraint"
    assert want in {r.quantity for r in found}, [r.text() for r in found]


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
