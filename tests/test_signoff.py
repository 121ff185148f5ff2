"""Sign-off gate: the netlist check catches a keeper-less flip-flop CDL (a data drill), and the
summary table (an uncaught or missing drill turns the verdict). The inner-node cut, nand2_1 with
its inputs swapped and dfxtp_1 without its keeper are patch drills (tests/drills/layout-*.patch)."""
from pathlib import Path
from types import SimpleNamespace

import pytest

from belt import LIBRARY, SPEC, lvs, signoff
from conftest import DRILLS, drill_nodeid, summary

ROOT = Path(__file__).resolve().parent.parent
CDL = ROOT / "lib" / f"{LIBRARY}.cdl"


@pytest.mark.only16t
def test_drill_keeperless_cdl_fails_the_netlist_check(tmp_path, record):
    """The library CDL's dfxtp_1 without its master latch's feedback (the 4 devices of the
    clocked inverter from mb into m, deleted from a copy of the CDL): the netlist check of the
    spec against it says the node m no longer keeps its state, and names only dfxtp_1."""
    from belt import netcheck
    cell = f"{LIBRARY}__dfxtp_1"
    text = CDL.read_text()
    block = lvs.split_subckts(text)[cell]
    devs = [ln.split() for ln in block.splitlines() if ln.startswith("X")]
    # the feedback: a clock-gated device on m in series with an mb-gated one at the supply
    mid = {d[3] for d in devs if d[1] == "m" and d[2] in ("ck", "ckb")
           and any(e[1] == d[3] and e[2] == "mb" for e in devs)}
    keep = [ln for ln in block.splitlines()
            if not (ln.startswith("X") and {ln.split()[1], ln.split()[3]} & mid)]
    assert len(block.splitlines()) - len(keep) == 4
    bad = tmp_path / "bad.cdl"
    bad.write_text(text.replace(block, "\n".join(keep) + "\n"))
    _, good = netcheck.check(SPEC, CDL, ROOT / "configs" / "sky130.conf")
    _, mism = netcheck.check(SPEC, bad, ROOT / "configs" / "sky130.conf")
    record(drills=1, cells=[cell])
    assert good == []
    assert any("`m` does not keep" in m for m in mism), mism
    assert all(m.startswith("dfxtp_1:") for m in mism), mism


def fake(nodeid, when="call", outcome="passed", duration=1.0, props=()):
    return SimpleNamespace(nodeid=nodeid, when=when, outcome=outcome, duration=duration,
                           passed=outcome == "passed", failed=outcome == "failed",
                           skipped=outcome == "skipped", user_properties=list(props))


def all_drills_pass():
    return [fake(drill_nodeid(d)) for d in DRILLS.values()]


def drill_row(d, items, verdict):
    """The drill table's row of list entry `d`."""
    return f"| {d.name} | {'patch' if d.patch else 'data'} | {d.catches} | {items} | {verdict} |"


def full_coverage(drop_cell=None, drop_corner=None):
    """One passing record per COVERAGE check, covering the library's full set (less what is
    dropped)."""
    from conftest import COVERAGE
    cells, corners = signoff.library_set(ROOT)
    cells = sorted(cells - {drop_cell})
    out = []
    for check, per_corner in COVERAGE.items():
        cov = {c: cells for c in sorted(corners - {drop_corner})} if per_corner else {"-": cells}
        p = ("belt_record", {"stage": "x", "cells": 0, "errors": 0, "drills": 0, "check": check,
                             "covered": cov})
        out.append(fake("tests/test_x.py::test_cov", props=[p]))
    return out


def test_summary_verdict():
    from conftest import STAGES
    drills = list(DRILLS.values())
    assert drills, "no drill of this library in tests/drills/drills.toml"
    base = all_drills_pass() + [fake(f"tests/{files[0]}::test_x") for files in STAGES.values()]
    base += full_coverage()
    listed = [d for d in drills if d.miss]          # listed misses: their items pass
    n = len(drills) - len(listed)
    text, verdict = summary(base, 12.0, 2)
    assert verdict == "PASS" and f"caught **{n}/{len(drills)}**" in text
    for d in listed:
        assert drill_row(d, 1, "listed miss") in text
        assert f"{len(listed)} listed misses (`make unmet`)" in text
    # one drill not caught (its test failed): FAIL, and the table names it
    hit = next(d for d in drills[min(3, len(drills) - 1):] + drills if not d.miss)
    bad = [fake(r.nodeid, outcome="failed") if r.nodeid == drill_nodeid(hit) else r for r in base]
    text, verdict = summary(bad, 12.0, 2)
    assert verdict == "FAIL" and drill_row(hit, 1, "NOT CAUGHT") in text
    assert f"caught **{n - 1}/{len(drills)}**" in text
    # a listed miss that is caught (its item fails): FAIL, the row says so
    for d in listed[:1]:
        bad = [fake(r.nodeid, outcome="failed") if r.nodeid == drill_nodeid(d) else r
               for r in base]
        text, verdict = summary(bad, 12.0, 2)
        assert verdict == "FAIL" and drill_row(d, 1, "CAUGHT, BUT LISTED AS A MISS") in text
    # a drill that did not run at all: INCOMPLETE, never PASS
    text, verdict = summary(base[1:], 12.0, 2)
    assert verdict == "INCOMPLETE" and drill_row(drills[0], 0, "NOT RUN") in text
    # a caught patch drill's row shows what its check printed (| escaped, one line)
    from conftest import DRILL_SAID
    pd = next(d for d in drills if d.patch)
    said = [fake(drill_nodeid(pd), props=[(DRILL_SAID, (pd.name, "`belt x`: FAIL a|b\nnext"))])
            if r.nodeid == drill_nodeid(pd) else r for r in base]
    text, verdict = summary(said, 12.0, 2)
    assert verdict == "PASS" and drill_row(pd, 1, "caught") + " `belt x`: FAIL a\\|b<br>next |" in text
    # a coverage check that recorded nothing: INCOMPLETE
    text, verdict = summary(base[:-1], 12.0, 2)
    assert verdict == "INCOMPLETE" and "| NOT RUN |" in text.split("Coverage")[1]


def test_summary_counts_from_record_and_durations():
    p = ("belt_record", {"stage": "LVS", "cells": ["a", "b"], "errors": 3, "drills": 0})
    reps = [fake("tests/test_lvs.py::test_a", props=[p], duration=2.0),
            fake("tests/test_lvs.py::test_a", when="setup", duration=5.0),
            fake("tests/test_lvs.py::test_b", props=[p], duration=1.5)]
    text, _ = summary(reps, 9.0, 8)
    row = next(l for l in text.splitlines() if l.startswith("| LVS |"))
    assert row == "| LVS | PASS | 2/0/0 | 2 | 6 | - | 8.5 |"
    assert "**9.0 s** wall clock on 8 CPUs" in text
