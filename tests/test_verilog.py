"""Verilog models: regenerate byte for byte, simulate every cell exhaustively in Icarus (with and
without USE_POWER_PINS) against functions read from the spec text, and catch a damaged model."""
import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from belt import LIB_KEY, LIBRARY, SPEC

ROOT = Path(__file__).resolve().parent.parent
LIBV = ROOT / "lib" / f"{LIBRARY}.v"
CASES = ROOT / "tests" / "cases"
LIB = LIBRARY
PHYSICAL = ["tap", "fill_1", "fill_2", "fill_4", "decap_4", "decap_8"]
TIES = {"tiehi": ("HI", 1), "tielo": ("LO", 0)}
DIODES = {"diode_2": "DIODE"}          # input only, no function

pytestmark = pytest.mark.skipif(not (shutil.which("iverilog") and shutil.which("vvp")),
                                reason="iverilog/vvp not on PATH")


def spec_functions(path):
    """{cell: (inputs, {output: [value per vector]})} read from the spec text alone:
    `expr => n-` and `expr -> n-` (with its `~... -> n+` partner) make n = NOT expr.
    Cells with `[attr]` rules (state holding) are left out: see LIB_SEQ."""
    cells = {}
    for raw in Path(path).read_text().splitlines():
        line = raw.split("#")[0].split("//")[0].strip()
        if not line or "[" in line:
            continue
        name, body = (s.strip() for s in line.split(":", 1))
        stages, ups = {}, set()
        for rule in body.split(";"):
            m = re.fullmatch(r"\s*(.+?)\s*(=>|->)\s*(\w+)([+-])(\{\d+\})?\s*", rule)
            expr = re.sub(r"<[^>]*>", "", m.group(1))
            if m.group(4) == "+":
                assert m.group(2) == "->"
                ups.add(m.group(3))
                continue
            stages[m.group(3)] = expr.replace("&", " and ").replace("|", " or ")
        assert ups <= set(stages), f"{name}: pull-up without pull-down"
        names = set(re.findall(r"[A-Za-z_]\w*", " ".join(stages.values()))) - {"and", "or"}
        inputs = sorted(names - set(stages))
        outputs = [n for n in stages if n not in names]
        table = {o: [] for o in outputs}
        for vec in itertools.product((0, 1), repeat=len(inputs)):
            val = dict(zip(inputs, vec))
            while len(val) < len(inputs) + len(stages):
                for n, e in stages.items():
                    try:
                        val[n] = int(not eval(e, {}, dict(val)))
                    except NameError:
                        pass
            for o in outputs:
                table[o].append(val[o])
        cells[name] = (inputs, table)
    return cells


def make_testbench(cells, pp):
    """Exhaustive testbench text; prints `FAIL ...` lines and `CHECKS n ERRORS m`."""
    v = ["`timescale 1ns / 1ps", "module tb;", "integer checks = 0, errors = 0;"]
    if pp:
        v.append("reg VPWR = 1, VGND = 0, VPB = 1, VNB = 0;")
    pwr = ", .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB)" if pp else ""
    run = []

    def check(sig, exp, what):
        run.append(f"checks = checks + 1; if ({sig} !== {exp}) begin errors = errors + 1; "
                   f"$display(\"FAIL {what}: {sig} = %b, expected {exp}\", {sig}); end")

    for k, (cell, (inputs, table)) in enumerate(cells.items()):
        sig = {p: f"c{k}_{p}" for p in inputs + list(table)}
        v += [f"reg {sig[p]};" for p in inputs] + [f"wire {sig[p]};" for p in table]
        conns = ", ".join(f".{p}({s})" for p, s in sig.items())
        v.append(f"{LIB}__{cell} u{k} ({conns}{pwr});")
        for n, vec in enumerate(itertools.product((0, 1), repeat=len(inputs))):
            run += [f"{sig[p]} = {b};" for p, b in zip(inputs, vec)] + ["#1;"]
            for o, vals in table.items():
                check(sig[o], f"1'b{vals[n]}", f"{cell} {''.join(map(str, vec))}")
    for k, p in enumerate(PHYSICAL):
        v.append(f"{LIB}__{p} p{k} ({pwr[2:]});")
    for k, (cell, pin) in enumerate(DIODES.items()):
        v.append(f"reg d{k} = 1'b0; {LIB}__{cell} d{k}_u (.{pin}(d{k}){pwr});")
    for k, (cell, (pin, val)) in enumerate(TIES.items()):
        v.append(f"wire t{k}; {LIB}__{cell} t{k}_u (.{pin}(t{k}){pwr});")
        check(f"t{k}", f"1'b{val}", cell)
    if pp:  # no power: every output is x
        run += ["VPWR = 0;", "#1;"]
        outs = [f"c{k}_{o}" for k, (_, (_, t)) in enumerate(cells.items()) for o in t]
        for s in outs + [f"t{k}" for k in range(len(TIES))]:
            check(s, "1'bx", f"unpowered {s}")
        run += ["VPWR = 1;"]
    v += ["initial begin"] + [f"    {r}" for r in run]
    v += ['    $display("CHECKS %0d ERRORS %0d", checks, errors);', "    $finish;", "end",
          "endmodule", ""]
    return "\n".join(v)


def simulate(vfile, cells, tmp, pp):
    """Compile and run; return (checks, errors, FAIL lines). No verdict line = failure."""
    tmp.mkdir(parents=True, exist_ok=True)
    (tmp / "tb.v").write_text(make_testbench(cells, pp))
    cmd = ["iverilog", "-g2012", "-gspecify", "-Ttyp", "-Wall", "-o", str(tmp / "tb.vvp")]
    cmd += (["-DUSE_POWER_PINS"] if pp else []) + [str(vfile), str(tmp / "tb.v")]
    c = subprocess.run(cmd, capture_output=True, text=True)
    assert c.returncode == 0 and "error" not in c.stderr.lower(), c.stderr
    r = subprocess.run(["vvp", "-n", str(tmp / "tb.vvp")], capture_output=True, text=True,
                       timeout=60)
    m = re.search(r"CHECKS (\d+) ERRORS (\d+)", r.stdout)
    assert m, f"no verdict from vvp:\n{r.stdout}\n{r.stderr}"
    return int(m.group(1)), int(m.group(2)), re.findall(r"^FAIL .*$", r.stdout, re.M)


def belt(*args):
    return subprocess.run([sys.executable, "-m", "belt", *args], cwd=ROOT,
                          capture_output=True, text=True)


def test_regenerates_byte_for_byte(tmp_path):
    out = tmp_path / "lib.v"
    r = belt("verilog", "-o", str(out))
    assert r.returncode == 0, r.stderr
    assert out.read_bytes() == LIBV.read_bytes()


def spec_names(path):
    return [l.split("#")[0].split(":")[0].strip() for l in Path(path).read_text().splitlines()
            if l.split("#")[0].strip()]


def test_module_set_and_specify():
    text = LIBV.read_text()
    spec = spec_functions(SPEC)
    mods = re.findall(rf"^module {LIB}__(\w+)", text, re.M)
    assert mods == spec_names(SPEC) + PHYSICAL + list(TIES) + list(DIODES)
    diode = text.split(f"module {LIB}__diode_2 ")[1].split("endmodule")[0]
    assert re.search(r"^\s*input\s+DIODE;", diode, re.M) and "output" not in diode
    for cell, (inputs, table) in spec.items():
        body = text.split(f"module {LIB}__{cell} ")[1].split("endmodule")[0]
        for o, vals in table.items():
            for k, i in enumerate(inputs):
                bit = 1 << (len(inputs) - 1 - k)
                pairs = [(vals[v], vals[v | bit]) for v in range(len(vals)) if not v & bit]
                pol = "-" if all(a >= b for a, b in pairs) else "+"
                assert f"({i} {pol}=> {o}) = (0:0:0, 0:0:0);" in body, cell
    for cell, (c, d, o, kind) in LIB_SEQ.items():
        body = text.split(f"module {LIB}__{cell} ")[1].split("endmodule")[0]
        path = (f"(posedge {c} => ({o} +: {d}))" if kind == "posedge" else f"({c} +=> {o})")
        assert path + " = (0:0:0, 0:0:0);" in body, cell


@pytest.mark.parametrize("pp", [False, True], ids=["nopower", "USE_POWER_PINS"])
def test_library_function(tmp_path, pp, record):
    cells = spec_functions(SPEC)
    n_lines = sum(1 for l in SPEC.read_text().splitlines()
                  if l.split('#')[0].strip() and "[" not in l)
    assert len(cells) == n_lines >= 19
    checks, errors, fails = simulate(LIBV, cells, tmp_path, pp)
    record(cells=[f"{LIB}__{c}" for c in cells], errors=errors)
    n = sum(2 ** len(i) * len(t) for i, t in cells.values()) + len(TIES)
    assert checks == n + (len(cells) + len(TIES) if pp else 0)
    assert errors == 0, fails


@pytest.mark.parametrize("pp", [False, True], ids=["nopower", "USE_POWER_PINS"])
def test_multi_input_derivation(tmp_path, pp):
    """NAND/NOR/AOI/AND specs: the derived models match the spec expressions."""
    case = CASES / "verilog_logic.prs"
    out = tmp_path / "logic.v"
    r = belt("verilog", str(case), "-o", str(out))
    assert r.returncode == 0, r.stderr
    cells = spec_functions(case)
    assert cells["aoi21"][1]["Y"] == [1, 0, 1, 0, 1, 0, 0, 0]
    checks, errors, fails = simulate(out, cells, tmp_path, pp)
    assert checks > 0 and errors == 0, fails


@pytest.mark.parametrize("cell,old,new", [
    ("inv_1", "not g_Y (f_Y, A);", "buf g_Y (f_Y, A);"),        # inverter written as a buffer
    ("buf_8", "not g_n1 (n1, A);", "buf g_n1 (n1, A);"),        # buffer that inverts
    ("tielo", "? 1'b0 :", "? 1'b1 :"),                          # tie low that ties high
])
def test_drill_damaged_model_is_caught(tmp_path, cell, old, new, record):
    record(drills=1)
    text = LIBV.read_text()
    head, rest = text.split(f"module {LIB}__{cell} ", 1)
    body, tail = rest.split("endmodule", 1)
    assert body.count(old) == 1
    bad = tmp_path / "bad.v"
    bad.write_text(head + f"module {LIB}__{cell} " + body.replace(old, new) + "endmodule" + tail)
    for pp in (False, True):
        checks, errors, fails = simulate(bad, spec_functions(SPEC), tmp_path / str(pp), pp)
        assert errors > 0
        who = {f.split()[1].rstrip(":") for f in fails}
        assert who == {cell}, fails


# ---- sequential cells: the derived model against behaviour written down here --------------------
SEQ = {  # cell of tests/cases/stacks.prs -> (clock, data, output, kind)
    "dff": ("CLK", "D", "Q", "posedge"), "icg": ("CLK", "GATE", "GCLK", "icg"),
    "tglatch": ("CLK", "D", "Q", "latch_high"), "celem": ("a", "b", "out", "c"),
    "celemc": ("a", "b", "out", "c"), "celemd": ("a", "b", "out", "c"),
}
# one input changes per step: (clock, data) after the step
STEPS = [(0, 0), (1, 0), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0), (0, 1), (1, 1), (0, 1), (0, 0),
         (1, 0), (1, 1), (0, 1), (1, 1), (1, 0), (0, 0)]


def seq_expected(kind, steps):
    """Output after each step, from the textbook behaviour (None: not yet known)."""
    q, out, prev = None, [], (0, 0)
    for c, d in steps:
        if kind == "posedge" and prev[0] == 0 and c == 1:
            q = d
        elif kind == "latch_high" and c == 1:
            q = d
        elif kind == "icg" and c == 0:
            q = d
        elif kind == "c" and c == d:
            q = d
        out.append(None if q is None else (c & q if kind == "icg" else q))
        prev = (c, d)
    return out


def seq_testbench(cells, steps):
    v = ["`timescale 1ns / 1ps", "module tb;", "integer checks = 0, errors = 0;"]
    run = []
    for k, (cell, (c, d, o, kind)) in enumerate(cells.items()):
        v += [f"reg k{k}_c, k{k}_d;", f"wire k{k}_o;",
              f"{LIB}__{cell} u{k} (.{c}(k{k}_c), .{d}(k{k}_d), .{o}(k{k}_o));"]
    for n, (c, d) in enumerate(steps):
        for k, (cell, (_, _, _, kind)) in enumerate(cells.items()):
            run.append(f"k{k}_c = {c}; k{k}_d = {d};")
        run.append("#1;")
        for k, (cell, (_, _, _, kind)) in enumerate(cells.items()):
            want = seq_expected(kind, steps)[n]
            if want is not None:
                run.append(f"checks = checks + 1; if (k{k}_o !== 1'b{want}) begin errors = errors"
                           f" + 1; $display(\"FAIL {cell} step {n}: %b, expected {want}\", k{k}_o); end")
    v += ["initial begin"] + run + ['$display("CHECKS %0d ERRORS %0d", checks, errors);',
                                    "$finish;", "end", "endmodule", ""]
    return "\n".join(v)


def run_seq(vfile, cells, tmp):
    tmp.mkdir(parents=True, exist_ok=True)
    (tmp / "tb.v").write_text(seq_testbench(cells, STEPS))
    c = subprocess.run(["iverilog", "-g2012", "-gspecify", "-Ttyp", "-o", str(tmp / "tb.vvp"),
                        str(vfile), str(tmp / "tb.v")], capture_output=True, text=True)
    assert c.returncode == 0, c.stderr
    r = subprocess.run(["vvp", "-n", str(tmp / "tb.vvp")], capture_output=True, text=True,
                       timeout=60)
    m = re.search(r"CHECKS (\d+) ERRORS (\d+)", r.stdout)
    assert m, r.stdout + r.stderr
    return int(m.group(1)), int(m.group(2)), re.findall(r"^FAIL .*$", r.stdout, re.M)


def test_sequential_models_derived(tmp_path):
    """Flip-flop, clock gate, latch and C-elements of tests/cases/stacks.prs: the kinds found by
    switch-level simulation, and their models clocked through a sequence in Icarus."""
    out = tmp_path / "stacks.v"
    r = belt("verilog", str(CASES / "stacks.prs"), "-o", str(out))
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    assert "// dff: positive-edge D flip-flop (clock CLK, data D)" in text
    assert "// icg: integrated clock gate" in text and "(clock CLK, data GATE)" in text
    checks, errors, fails = run_seq(out, SEQ, tmp_path / "sim")
    assert checks > 50 and errors == 0, fails
    # a model made negative-edge is caught by the same sequence
    bad = tmp_path / "bad.v"
    rise, fall = ("@(posedge CLK)", "c_was === 1'b0 && CLK === 1'b1"), \
        ("@(negedge CLK)", "c_was === 1'b1 && CLK === 1'b0")
    assert all(text.count(r) == 1 for r in rise)
    bad.write_text(text.replace(rise[0], fall[0]).replace(rise[1], fall[1]))
    checks, errors, fails = run_seq(bad, SEQ, tmp_path / "bad")
    assert errors > 0 and {f.split()[1] for f in fails} == {"dff"}


def test_unknown_sequential_behaviour_is_an_error(tmp_path):
    r = belt("verilog", str(CASES / "verilog_float.prs"), "-o", str(tmp_path / "x.v"))
    assert r.returncode == 2
    assert re.search(r"verilog_float\.prs:2: error: cell `bad`: no Verilog model: it holds "
                     r"state but behaves as none of", r.stderr)
    assert "Traceback" not in r.stderr and not (tmp_path / "x.v").exists()


LIB_SEQ = {  # the library's state-holding cells and the behaviour they were built for
    "dfxtp_1": ("CLK", "D", "Q", "posedge"), "dfxtp_2": ("CLK", "D", "Q", "posedge"),
    "dlclkp_1": ("CLK", "GATE", "GCLK", "icg"), "dlclkp_2": ("CLK", "GATE", "GCLK", "icg"),
    "dlclkp_4": ("CLK", "GATE", "GCLK", "icg"),
} if LIB_KEY == "16t" else {}         # the 18-track library has no state-holding cell


@pytest.mark.only16t
def test_library_sequential_models(tmp_path, record):
    """Every state-holding cell of the library is listed above and its committed model
    follows the behaviour through the clocked sequence."""
    state = [n for n in spec_names(SPEC) if n not in spec_functions(SPEC)]
    assert sorted(state) == sorted(LIB_SEQ)
    checks, errors, fails = run_seq(LIBV, LIB_SEQ, tmp_path)
    record(cells=[f"{LIB}__{c}" for c in LIB_SEQ], errors=errors)
    assert checks > 50 and errors == 0, fails
