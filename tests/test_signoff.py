"""Sign-off gate: the inner-node-cut LVS drill, the swapped-inputs and keeper-removed drills, and
the summary table (an uncaught or missing drill turns the verdict)."""
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from belt import LIBRARY, SPEC, cells, lvs, signoff, views
from conftest import DRILLS, summary

ROOT = Path(__file__).resolve().parent.parent
CDL = ROOT / "lib" / f"{LIBRARY}.cdl"
CELL = f"{LIBRARY}__buf_8"
LIBV = ROOT / "lib" / f"{LIBRARY}.v"


@pytest.mark.skipif(not (shutil.which("magic") and shutil.which("netgen")),
                    reason="magic/netgen not on PATH")
def test_drill_inner_node_cut_fails_lvs(tmp_path, record):
    """buf_8's inter-stage li1 cut just above the N diffusion: stage 1's nfet drain is split from
    its pfet drain and the stage-2 gates -> LVS fails; the uncut copy passes."""
    cells.build_library(tmp_path / "gds")
    gds = tmp_path / "gds" / f"{LIBRARY}.gds"
    assert signoff.cut_inner_node(gds, CELL, tmp_path / "cut.gds") == 2
    assert signoff.cut_inner_node(gds, CELL, tmp_path / "whole.gds", gap=0) == 1
    cut = lvs.run_lvs(tmp_path / "cut.gds", CDL, [CELL], tmp_path / "w1")[0][0]
    whole = lvs.run_lvs(tmp_path / "whole.gds", CDL, [CELL], tmp_path / "w2")[0][0]
    record(drills=1)
    assert whole["ok"], whole
    assert not cut["ok"] and cut["reason"] == "Netlists do not match"
    fingers = lvs.device_count(lvs.split_subckts(CDL.read_text())[CELL])
    assert cut["layout_devices"] == cut["ref_devices"] == fingers   # devices intact, a net split
    # the extracted netlist has one more net than the intact one
    nets = lambda d: len({t for ln in (d / "lvs" / f"{CELL}.spice").read_text().splitlines()
                          if ln.startswith("X") for t in ln.split()[1:5]})
    assert nets(tmp_path / "w1") == nets(tmp_path / "w2") + 1


def _swap_block(cdl_text, drill_cdl_text, cell):
    """The library CDL with `cell`'s subckt replaced by the drill's."""
    blocks = lvs.split_subckts(drill_cdl_text)
    lib = lvs.split_subckts(cdl_text)
    return cdl_text.replace(lib[cell], blocks[cell])


def _drill(tmp_path, case, short):
    """(library CDL with the drill cell's block, drill GDS) built from tests/cases/<case>."""
    from belt import config, netlist, spec
    cfg = config.load(ROOT / "configs" / "sky130.conf")
    dcells = spec.parse_file(ROOT / "tests" / "cases" / case, cfg)
    bad_cdl = tmp_path / "bad.cdl"
    bad_cdl.write_text(_swap_block(CDL.read_text(), netlist.library_cdl(dcells, case, "conf"),
                                   f"{LIBRARY}__{short}"))
    cells.build_library(tmp_path / "gds", ROOT / "tests" / "cases" / case)
    return bad_cdl, tmp_path / "gds" / f"{LIBRARY}.gds"


@pytest.mark.skipif(bool(signoff.tools_missing("magic", "netgen")), reason="magic/netgen missing")
@pytest.mark.only16t
def test_drill_nand2_inputs_swapped(tmp_path, record):
    """nand2_1 with A (next to Y) and B (next to VGND) swapped in the series stack: the netlist
    check reports the gate order, and LVS of the swapped layout against the library CDL fails
    (the transistor graphs are the same with A and B exchanged, so the pins do not match); the
    unswapped layout passes."""
    from belt import netcheck
    cell = f"{LIBRARY}__nand2_1"
    bad_cdl, bad_gds = _drill(tmp_path, "drill_nand2_swapped.prs", "nand2_1")
    _, mism = netcheck.check(SPEC, bad_cdl, ROOT / "configs" / "sky130.conf")
    swapped = lvs.run_lvs(bad_gds, CDL, [cell], tmp_path / "w1")[0][0]
    cells.build_library(tmp_path / "good", SPEC)
    good = lvs.run_lvs(tmp_path / "good" / f"{LIBRARY}.gds", CDL, [cell], tmp_path / "w2")[0][0]
    record(drills=1, cells=[cell])
    assert "nand2_1: gate order B & A from VGND to Y: no nfet on `B` at node VGND" in mism
    assert all(m.startswith("nand2_1:") for m in mism)   # (and the port order A B follows)
    assert good["ok"], good
    # the graphs are isomorphic with A and B exchanged: netgen matches them, then the pins fail
    assert not swapped["ok"] and swapped["reason"] == "failed pin matching", swapped
    assert swapped["layout_devices"] == swapped["ref_devices"] == 4


@pytest.mark.skipif(bool(signoff.tools_missing("magic", "netgen", "ngspice", "iverilog")),
                    reason="magic/netgen/ngspice/iverilog missing")
@pytest.mark.only16t
def test_drill_flip_flop_keeper_removed(tmp_path, record):
    """dfxtp_1 without its master latch's feedback: the netlist check says the node no longer
    keeps its state, LVS against the library CDL fails on the 4 missing devices, and the
    extracted cell loses its state in the 1 ms retention bench at tt and ss (the library's
    dfxtp_1 keeps it: tests/test_function.py)."""
    from belt import characterize as ch, extract, netcheck
    cell = f"{LIBRARY}__dfxtp_1"
    bad_cdl, bad_gds = _drill(tmp_path, "drill_dff_no_keeper.prs", "dfxtp_1")
    _, mism = netcheck.check(SPEC, bad_cdl, ROOT / "configs" / "sky130.conf")
    res = lvs.run_lvs(bad_gds, CDL, [cell], tmp_path / "lvs")[0][0]
    ext = extract.extract_cells(bad_gds, [cell], mode="c", out_dir=tmp_path / "ext")
    pins = signoff.cell_pins(CDL)
    lost = {c: signoff.retention({cell: ext[cell][0]}, pins, ch.CORNERS[c], tmp_path / c, LIBV)
            for c in ("tt", "ss")}
    record(drills=1, cells=[cell])
    assert any("`m` does not keep" in m for m in mism) and all(m.startswith("dfxtp_1:") for m in mism)
    assert not res["ok"] and res["layout_devices"] == res["ref_devices"] - 4
    for c, bad in lost.items():
        assert bad, f"corner {c}: the keeper-less flip-flop kept its state"
        assert {b[0] for b in bad} == {cell}


def fake(nodeid, when="call", outcome="passed", duration=1.0, props=()):
    return SimpleNamespace(nodeid=nodeid, when=when, outcome=outcome, duration=duration,
                           passed=outcome == "passed", failed=outcome == "failed",
                           skipped=outcome == "skipped", user_properties=list(props))


def all_drills_pass():
    return [fake(f"tests/{d.replace('*', '')}") for d in DRILLS]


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
    base = all_drills_pass() + [fake(f"tests/{files[0]}::test_x") for files in STAGES.values()]
    base += full_coverage()
    text, verdict = summary(base, 12.0, 2)
    assert verdict == "PASS" and f"caught **{len(DRILLS)}/{len(DRILLS)}**" in text
    # one drill not caught (its test failed): FAIL, and the table names it
    bad = [fake(r.nodeid, outcome="failed") if r.nodeid.endswith(DRILLS[3]) else r for r in base]
    text, verdict = summary(bad, 12.0, 2)
    assert verdict == "FAIL" and f"| {DRILLS[3]} | 1 | NOT CAUGHT |" in text
    assert f"caught **{len(DRILLS) - 1}/{len(DRILLS)}**" in text
    # a drill that did not run at all: INCOMPLETE, never PASS
    text, verdict = summary(base[1:], 12.0, 2)
    assert verdict == "INCOMPLETE" and f"| {DRILLS[0]} | 0 | NOT RUN |" in text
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
