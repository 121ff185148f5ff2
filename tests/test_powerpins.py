"""Verilog models over the power-pin states, in Icarus with -DUSE_POWER_PINS, for every module of
lib/*.v: each of VPWR, VGND, VPB, VNB at 0, 1 and x (81 states) with every input at 0, 1 and x.

Expectation (stated in the README):
- VPWR = 1 and VGND = 0: each output is the cell's function (read from the spec text by
  test_verilog.spec_functions, not from the writer) when every input is 0/1, and x when an input
  the output depends on is x; tiehi/tielo give 1/0;
- any other VPWR/VGND state (0, x, or reversed): every output is x;
- VPB and VNB never change an output: they are the body connections, which set threshold
  voltages in silicon but not the logic function (the kit's models ignore them too).
- flip-flops and clock gates (test_verilog.LIB_SEQ): in each power state, from an old value
  (0, 1 or x, set by a clean rising edge), data / enable at 0, 1 and x and the clock's rising
  edge clean (0->1) or uncertain (0->x, x->1):

      VPWR = 1, VGND = 0, clean edge      the data value (x if the data is x)
      VPWR = 1, VGND = 0, uncertain edge  the old value if the data equals it, else x
      any other VPWR / VGND state         x

  (the kit's UDP behaviour: an edge that may or may not have happened, or a latch that may or
  may not be open, cannot change a known state to a definite other value). The flip-flop's Q is
  read after the edge, the data set before it. The clock gate's GCLK (= CLK AND the enable
  latched while CLK is low) is read with the clock at 1: clean, the enable is set while the
  clock is low, then 0->1; 0->x, the enable is set while the clock is x (latch perhaps open),
  then x->1; x->1, the enable is set while the clock is 1 (latch closed), then 1->x->1.
Cells without outputs (tap, fill, decap, the antenna diode) must elaborate with their four power
ports.
Drills: a model that ignores VGND is caught; X-optimistic flip-flop and clock-gate models
(`always @(posedge CLK) q <= D;`, `if (!CLK) q <= GATE;`) are caught."""
import itertools
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from belt import signoff
from test_verilog import DIODES, LIB, LIB_SEQ, LIBV, PHYSICAL, SPEC, TIES, spec_functions

POWER = ("VPWR", "VGND", "VPB", "VNB")
LEVELS = ("0", "1", "x")

pytestmark = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")),
                                reason="iverilog/vvp not on PATH")


def modules(vfile):
    """{module: (inputs, outputs)} of a Verilog file, power pins left out."""
    text = Path(vfile).read_text()
    out = {}
    for name, body in re.findall(r"^module\s+(\w+)\s*\((.*?)^endmodule", text, re.M | re.S):
        ins = [p for p in re.findall(r"^\s*input\s+(\w+)\s*;", body, re.M) if p not in POWER]
        outs = re.findall(r"^\s*output\s+(\w+)\s*;", body, re.M)
        out[name] = (list(dict.fromkeys(ins)), outs)
    return out


def expectation(cell, ins, outs, functions):
    """expected(power states dict, input levels tuple) -> {output: '0'|'1'|'x'}."""
    short = cell.split("__", 1)[1]
    tie = {TIES[t][0]: str(TIES[t][1]) for t in TIES if t == short}

    def expected(pw, vec):
        if not (pw["VPWR"] == "1" and pw["VGND"] == "0"):
            return {o: "x" for o in outs}
        if tie:
            return dict(tie)
        inputs, table = functions[short]
        res = {}
        for o in outs:
            vals = set()
            for fill in itertools.product("01", repeat=sum(v == "x" for v in vec)):
                it = iter(fill)
                bits = "".join(next(it) if v == "x" else v for v in vec)
                vals.add(str(table[o][int(bits, 2)] if bits else table[o][0]))
            res[o] = vals.pop() if len(vals) == 1 else "x"
        return res
    return expected


EDGES = ("01", "0x", "x1")   # the clock's rising edge: clean, or uncertain
# Steps (role c = clock, d = data / enable; value b = the swept data) after the old value is set
# (d = old, clock 0 then 1): the edge under test, the output read after the last step.
SEQ_STEPS = {
    ("posedge", "01"): [("c", "0"), ("d", "b"), ("c", "1")],
    ("posedge", "0x"): [("c", "0"), ("d", "b"), ("c", "x")],
    ("posedge", "x1"): [("d", "b"), ("c", "x"), ("c", "1")],
    ("icg", "01"): [("c", "0"), ("d", "b"), ("c", "1")],
    ("icg", "0x"): [("c", "0"), ("c", "x"), ("d", "b"), ("c", "1")],
    ("icg", "x1"): [("d", "b"), ("c", "x"), ("c", "1")],
}


def seq_expected(pw, old, data, edge):
    """A flip-flop's or clock gate's output after `edge` (the table of the module text)."""
    if not (pw[0] == "1" and pw[1] == "0"):
        return "x"
    if edge == "01":
        return data
    return old if data == old else "x"


def make_tb(mods, functions, cells=None):
    """Testbench text checking every cell of `mods` (default all) in every power and input
    state; prints FAIL lines and `PP checks N errors M cells K`."""
    v = ["`timescale 1ns / 1ps", "module tb;", "integer checks = 0, errors = 0, cells = 0;"]
    run = []
    for k, (cell, (ins, outs)) in enumerate(mods.items()):
        if cells is not None and cell not in cells:
            continue
        sig = {p: f"c{k}_{p}" for p in ins + list(POWER)}
        v += [f"reg {s};" for s in sig.values()] + [f"wire c{k}_{o};" for o in outs]
        conns = [f".{p}({s})" for p, s in sig.items()] + [f".{o}(c{k}_{o})" for o in outs]
        v.append(f"{cell} u{k} ({', '.join(conns)});")
        run.append("cells = cells + 1;")
        short = cell.split("__", 1)[1]
        if short in LIB_SEQ:
            clk, d, o, kind = LIB_SEQ[short]
            for pw, old, b, edge in itertools.product(itertools.product(LEVELS, repeat=4),
                                                      LEVELS, LEVELS, EDGES):
                run += [f"{sig[p]} = 1'b{x};" for p, x in zip(POWER, pw)]
                steps = [("d", old), ("c", "0"), ("c", "1")] + SEQ_STEPS[kind, edge]
                for role, val in steps:
                    val = b if val == "b" else val
                    run += [f"{sig[clk if role == 'c' else d]} = 1'b{val};", "#1;"]
                e = seq_expected(pw, old, b, edge)
                what = f"{cell} {''.join(pw)} old={old},{edge[0]}->{edge[1]},{d}={b} {o}"
                run.append(f"checks = checks + 1; if (c{k}_{o} !== 1'b{e}) begin "
                           f"errors = errors + 1; $display(\"FAIL {what}: %b, expected {e}\","
                           f" c{k}_{o}); end")
            continue
        exp = expectation(cell, ins, outs, functions) if outs else None
        for pw in itertools.product(LEVELS, repeat=4):
            pwd = dict(zip(POWER, pw))
            for vec in itertools.product(LEVELS, repeat=len(ins)):
                run += [f"{sig[p]} = 1'b{b};" for p, b in zip(POWER + tuple(ins), pw + vec)]
                run.append("#1;")
                if not outs:
                    continue
                for o, e in exp(pwd, vec).items():
                    what = f"{cell} {''.join(pw)} {''.join(vec) or '-'} {o}"
                    run.append(f"checks = checks + 1; if (c{k}_{o} !== 1'b{e}) begin "
                               f"errors = errors + 1; $display(\"FAIL {what}: %b, expected {e}\","
                               f" c{k}_{o}); end")
    v += ["initial begin", *run,
          '$display("PP checks %0d errors %0d cells %0d", checks, errors, cells);', "$finish;",
          "end", "endmodule", ""]
    return "\n".join(v)


def simulate(vfile, work, cells=None):
    """-> (checks, errors, cells simulated, FAIL lines)."""
    work.mkdir(parents=True, exist_ok=True)
    mods = modules(vfile)
    (work / "tb.v").write_text(make_tb(mods, spec_functions(SPEC), cells))
    c = subprocess.run(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", str(work / "tb.vvp"),
                        str(vfile), str(work / "tb.v")], capture_output=True, text=True)
    assert c.returncode == 0, c.stderr
    r = subprocess.run(["vvp", "-n", str(work / "tb.vvp")], capture_output=True, text=True,
                       timeout=300)
    m = re.search(r"PP checks (\d+) errors (\d+) cells (\d+)", r.stdout)
    assert m, f"no verdict from vvp:\n{r.stdout[-2000:]}\n{r.stderr}"
    return int(m.group(1)), int(m.group(2)), int(m.group(3)), re.findall(r"^FAIL .*", r.stdout, re.M)


def test_power_pin_states(tmp_path, record):
    mods = modules(LIBV)
    checks, errors, ncells, fails = simulate(LIBV, tmp_path)
    covered = sorted(mods)
    record(cells=covered, errors=errors, check="Verilog power-pin states", covered=covered)
    assert signoff.coverage_gaps({"-": covered}, corners=None) == []
    assert ncells == len(mods)
    funcs = spec_functions(SPEC)
    seq = [m for m in mods if m.split("__", 1)[1] in LIB_SEQ]
    n_out = sum(3 ** len(i) * len(o) for m, (i, o) in mods.items() if m not in seq)
    n_seq = 81 * len(LEVELS) ** 2 * len(EDGES)      # power x old x data x edge
    assert checks == 81 * n_out + n_seq * len(seq) > 0 and len(seq) == len(LIB_SEQ)
    assert {m.split("__", 1)[1] for m in mods} == set(funcs) | set(PHYSICAL) | set(TIES) | \
        set(DIODES) | set(LIB_SEQ)
    assert errors == 0, fails[:20]


def test_drill_model_ignoring_vgnd_is_caught(tmp_path, record):
    record(drills=1)
    text = LIBV.read_text()
    cell = f"{LIB}__buf_4"
    head, rest = text.split(f"module {cell} ", 1)
    body, tail = rest.split("endmodule", 1)
    old = "(VPWR === 1'b1 && VGND === 1'b0)"
    assert body.count(old) == 1
    bad = tmp_path / "bad.v"
    bad.write_text(head + f"module {cell} " + body.replace(old, "(VPWR === 1'b1)") +
                   "endmodule" + tail)
    checks, errors, _, fails = simulate(bad, tmp_path / "sim")
    assert errors > 0
    assert {f.split()[1] for f in fails} == {cell}
    # only states with VPWR = 1 and VGND != 0 differ
    assert all(f.split()[2][0] == "1" and f.split()[2][1] != "0" for f in fails), fails[:5]


# today's X-accurate statement -> the X-optimistic one it replaced
OPTIMISTIC = {
    "dfxtp_1": ("        q <= ((c_was === 1'b0 && CLK === 1'b1) || D === q) ? D : 1'bx;",
                "        q <= D;"),
    "dlclkp_1": ("        if (CLK !== 1'b1) q <= (CLK === 1'b0 || GATE === q) ? GATE : 1'bx;",
                 "        if (!CLK) q <= GATE;"),
}


@pytest.mark.only16t    # flip-flop and clock gate models
def test_drill_x_optimistic_sequential_models_are_caught(tmp_path, record):
    """A flip-flop that captures D on 0->x and x->1 as on 0->1, and a clock gate whose latch
    holds while the clock is x, pass every clean-edge check but are caught on uncertain edges."""
    record(drills=1)
    text = LIBV.read_text()
    for short, (old, new) in OPTIMISTIC.items():
        cell = f"{LIB}__{short}"
        head, rest = text.split(f"module {cell} ", 1)
        body, tail = rest.split("endmodule", 1)
        assert body.count(old) == 1
        text = head + f"module {cell} " + body.replace(old, new) + "endmodule" + tail
    bad = tmp_path / "bad.v"
    bad.write_text(text)
    checks, errors, _, fails = simulate(bad, tmp_path / "sim")
    assert errors > 0
    assert {f.split()[1] for f in fails} == {f"{LIB}__{c}" for c in OPTIMISTIC}
    # only powered states, uncertain edges, data different from the old value; both edges
    seen = set()
    for f in fails:
        cell, pw, case = f.split()[1:4]
        old, edge, data = re.fullmatch(r"old=(.),(.->.),\w+=(.)", case).groups()
        assert pw[:2] == "10" and edge != "0->1" and data != old, f
        seen.add((cell, edge))
    assert seen == {(f"{LIB}__{c}", e) for c in OPTIMISTIC for e in ("0->x", "x->1")}
