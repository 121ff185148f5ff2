"""The library in a routed block: the committed tree regenerates from the spec and uses every
logic cell; OpenROAD routes it with 0 violations and keeps the netlist; the merged GDS is clean in
Magic and KLayout DRC and matches the netlist in netgen LVS (and a mis-wired netlist does not)."""
import re
import shutil
from collections import Counter
from pathlib import Path

import pytest

from belt import LIB_KEY, REPORTS, block, cell_name
from belt.errors import BeltError

TOOLS = ("openroad", "magic", "netgen", "klayout")
needs_tools = pytest.mark.skipif(not all(shutil.which(t) for t in TOOLS),
                                 reason="openroad, magic, netgen or klayout missing")
VERILOG = block.CASES / f"{block.TOP}.v"


def nets(text):
    """{net: [(instance, pin)]} from named port connections; ports of the module as 'PORT'."""
    out = {}
    for inst, body in re.findall(r"^\s*\S+__\w+\s+(\S+)\s*\((.*)\);", text, re.M):
        for pin, net in re.findall(r"\.(\w+)\(([^)]*)\)", body):
            out.setdefault(net.strip(), []).append((inst, pin))
    return out


def test_tree_regenerates_and_uses_every_logic_cell():
    text = VERILOG.read_text()
    cells = block.logic_cells()
    assert block.block_verilog(cells) == text
    counts = block.verilog_counts(text)
    assert {c.name for c in cells} <= set(counts)
    assert counts[cell_name("tiehi")] == counts[cell_name("tielo")] == 1
    assert 150 <= sum(counts.values()) <= 600      # 32 one-input cells (16 hvt) make the tree
    #                                                (18 tracks: 19, no register)
    # every internal net has one driver (an output pin) and at least one load (an input pin)
    outs = {p for c in cells for p in c.outputs} | {"HI", "LO"}
    nq = len(re.findall(r"\(q\[\d+\]\)", text))
    nout = len(re.findall(r"\(out\[\d+\]\)", text))
    assert nout == len([c for c in cells if len(c.inputs) == 1]) * block.FANOUT
    ports = {"in", "clk"} | {f"out[{k}]" for k in range(nout)} | {f"q[{k}]" for k in range(nq)} \
        | {"spare_hi", "spare_lo"}
    assert nq >= 5 if LIB_KEY == "16t" else nq == 0
    for net, conns in nets(text).items():
        drivers = [c for c in conns if c[1] in outs]
        loads = [c for c in conns if c[1] not in outs]
        if net in ("in", "clk"):
            assert not drivers and loads
        elif net in ports:
            assert len(drivers) == 1 and not loads, net
        else:
            assert len(drivers) == 1 and loads, net
    # both tie cells drive an input of a logic cell
    n = nets(text)
    for pin in ("HI", "LO"):
        net = next(k for k, v in n.items() if any(p == pin for _, p in v))
        assert any(p not in outs for _, p in n[net])


@pytest.mark.only16t    # the 18-track library has no register or clock gate
def test_registers_and_clock_gates_hang_off_the_tree():
    """Each two-input gate feeds a flip-flop's D from two tree nets; the clock gates take clk
    and clock the flip-flops; every flip-flop clock is a clock gate's output."""
    text = VERILOG.read_text()
    n = nets(text)
    for net, conns in n.items():
        if net.startswith("n_gclk_"):
            assert {p for _, p in conns} == {"GCLK", "CLK"}
    assert {p for _, p in n["clk"]} == {"CLK"} and len(n["clk"]) >= 3
    ff = re.findall(r"^\s*\S+__dfxtp_\d \S+ \(\.CLK\((\S+)\), \.D\((\S+)\)", text, re.M)
    assert ff and all(c.startswith("n_gclk_") and d.startswith("n_d_") for c, d in ff)


@pytest.mark.only16t    # tests/cases input, checked once
def test_a_cell_without_a_place_is_a_clear_error():
    cells = block.logic_cells(block.ROOT / "tests/cases/stacks.prs")
    with pytest.raises(BeltError) as e:
        block.block_verilog(cells)
    assert "celem" in str(e.value) and "no place" in str(e.value)


@needs_tools
def test_block_routes_and_signs_off(tmp_path, record):
    r = block.run(out=tmp_path)
    p = r["pnr"]
    record(cells=[c for c, n in r["placed"].items() if n], errors=p["drvs"] + r["magic"]["count"] + r["klayout"]["count"])
    assert p["drvs"] == 0 and p["unrouted"] == [] and p["noap"] and set(p["noap"]) == {"0"}
    assert r["magic"]["count"] == 0, r["magic"]
    assert r["klayout"]["count"] == 0, r["klayout"]
    assert r["lvs"] == {"ok": True, "reason": "match uniquely"}
    # netlist kept as written: the same instances of every logic and tie cell
    assert r["before"] == r["after"] == dict(block.verilog_counts(VERILOG.read_text()))
    # physical cells came from the tools: taps within the latch-up span, fill and decap
    assert r["taps"] > 0 and 0 < r["tap_gap"] <= block.LU_SPAN
    assert all(r["placed"][cell_name(f)] > 0 for f in ("decap_8", "fill_1"))
    assert 0.3 < r["util"] < 0.8 and p["wirelength"] > 0
    assert r["png"].stat().st_size > 10000
    assert block.passed(r)
    # reports/block.md is this run, word for word: no run times or thread count in it, and the
    # placement (fill/decap counts included) is the same from run to run
    assert block.report(r) == (REPORTS / "block.md").read_text(), \
        "reports/block.md differs from a rerun: run `make block`, or it is not deterministic"
    # clock tree synthesis (Liberty read): clock buffers of ours on clk and the gated clocks
    if r["sta"] and LIB_KEY == "16t":     # 18 tracks: no clock port (no register)
        assert r["cts"] and all("clkbuf" in m for m in r["cts"]), r["cts"]
    # the same LVS run catches a netlist with two outputs swapped
    ref = (tmp_path / f"{block.TOP}.pwr.v").read_text()
    bad = ref.replace("(out[0])", "(TMP)").replace("(out[1])", "(out[0])").replace("(TMP)", "(out[1])")
    assert bad != ref
    (tmp_path / "bad.v").write_text(bad)
    ok, why, _ = block.compare(tmp_path / "lvs", tmp_path / "lvs" / f"{block.TOP}.spice",
                               tmp_path / "lib" / f"{block.LIBRARY}.cdl", tmp_path / "bad.v", "bad")
    assert not ok, why
    # ... and a copy of the CDL with inv_4's A and Y swapped in its .subckt line: the netlist
    # connects cells by name, so only the port-order comparison sees it
    cdl = (tmp_path / "lib" / f"{block.LIBRARY}.cdl").read_text()
    inv = f"{block.LIBRARY}__inv_4"
    assert f".subckt {inv} A Y VPWR VGND VPB VNB\n" in cdl
    (tmp_path / "bad.cdl").write_text(cdl.replace(f".subckt {inv} A Y ", f".subckt {inv} Y A "))
    ok, why, _ = block.compare(tmp_path / "lvs", tmp_path / "lvs" / f"{block.TOP}.spice",
                               tmp_path / "bad.cdl", tmp_path / f"{block.TOP}.pwr.v", "badcdl")
    assert not ok and why.startswith(f"{inv}: CDL port order Y A VPWR VGND VPB VNB is not the "
                                     "library's A Y VPWR VGND VPB VNB"), why
    # timing at both corners once the Liberty files exist
    if all(p.is_file() for p in block.CORNERS.values()):
        assert set(r["sta"]) == {"tt", "ss"}
        assert 0 < r["sta"]["tt"]["max_arrival"] < r["sta"]["ss"]["max_arrival"]
    else:
        assert r["sta"] == {}


def test_stream_def_drops_inner_extensions_only():
    """The DEF handed to def2stream: an extension value on an inner path point (the 18-track
    block's met2 notch) is dropped; a path's first and last points keep theirs; nothing else
    changes."""
    text = ("VERSION 5.8 ;\nCOMPONENTS 1 ;\n - u ( 1 2 0 ) N ;\nEND COMPONENTS\nNETS 2 ;\n"
            " - a ( PIN a ) + USE SIGNAL\n"
            "   + ROUTED met2 ( 111550 150620 0 ) ( * 149940 ) M1M2_PR ( * 131100 0 ) ( 90850 * )\n"
            "   ( * 150620 0 ) ;\n"
            " - b + ROUTED li1 ( 10 20 ) L1M1_PR_MR ( 30 * 0 ) M1M2_PR ;\nEND NETS\n")
    out = block.def_for_stream(text)
    assert "( * 131100 ) ( 90850 * )" in out and "( 30 * ) M1M2_PR" in out
    assert "( 111550 150620 0 )" in out and "( * 150620 0 ) ;" in out
    assert "( 1 2 0 ) N" in out        # COMPONENTS are not routing
    assert out.replace("( * 131100 )", "( * 131100 0 )").replace("( 30 * )", "( 30 * 0 )") == text
