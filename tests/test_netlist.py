"""The CDL release: every device against the spec text, regeneration, netgen, ngspice, and the
independent netlist check: edits of a CDL copy are caught here (data drills); the lvt -> svt and
hvt -> svt faults of belt/spec.py are patch drills (tests/drills/spec-*-dropped-to-svt.patch)."""
import os
import re
import shutil
import subprocess
import sys
import time
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import pytest

from belt import LIB_KEY, LIBRARY, SPEC, characterize as ch, config, netcheck, netlist, spec

ROOT = Path(__file__).resolve().parent.parent
CONF = ROOT / "configs" / "sky130.conf"
LIB = ROOT / "lib" / f"{LIBRARY}.cdl"
CASES = ROOT / "tests" / "cases"
PREFIX = f"{LIBRARY}__"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"


def belt(*args, cwd=ROOT, env=None):
    return subprocess.run([sys.executable, "-m", "belt", *args], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=120)


# ---- expected values, from the spec and config text alone -------------------------------------
RULE = re.compile(r"^(?:\[[^\]]*\]\s*)?(.+?)\s*(->|=>)\s*(\w+)([+-])(?:\{(\d+)\})?$")
LIT = re.compile(r"^(~?)(\w+)(?:<(\d+)(?:,(svt|hvt))?>)?$")


def conf_values():
    return {k: Decimal(v) for k, v in
            re.findall(r"^(?:int|real)\s+(\w+)\s+(\S+)", CONF.read_text(), re.M)}


def spec_cells():
    """{short: (rules text, [(name, d, g, s, b, model, w, l, nf)], ports, state)} from
    cells/belt.prs: flat `a & b` (series, the first literal at the supply) or `a | b` (parallel)
    rules, `=>` adding the other operator's network; a size stays in force for later literals.
    state: the cell has `[attr]` rules, whose keepers follow the listed rule devices."""
    c = conf_values()
    lam = c["lambda"] * 10 ** 6
    grid = Decimal("0.005")
    cells = {}
    for line in SPEC.read_text().splitlines():
        line = line.split("#")[0].strip()
        if not line:
            continue
        short, body = (x.strip() for x in line.split(":", 1))
        devs, gates, driven, n_int = [], [], [], 0
        for rule in body.split(";"):
            m = RULE.match(rule.strip())
            assert m, f"test cannot read rule `{rule}` of {short}"
            expr, arrow, out, sign, nf = m.groups()
            nf = int(nf or 1)
            op = "&" if "&" in expr else "|"
            lits, w, fl = [], None, "svt"
            for t in [x.strip() for x in expr.split(op)]:
                lm = LIT.match(t)
                assert lm, f"test cannot read literal `{t}` of {short}"
                if lm.group(3):
                    w, fl = Decimal(lm.group(3)), lm.group(4) or "svt"
                lits.append((lm.group(1) == "~", lm.group(2), w))
            prim = "n" if sign == "-" else "p"
            assert all(neg == (prim == "p") for neg, _, _ in lits)
            sides = [(prim, op, lambda w: w)]
            if arrow == "=>":
                other = "p" if prim == "n" else "n"
                sides.append((other, "|" if op == "&" else "&",
                              (lambda w: w * c["p_n_ratio"]) if other == "p"
                              else (lambda w: w / c["p_n_ratio"])))
            for t, o, scale in sides:
                sup, bulk = ("VGND", "VNB") if t == "n" else ("VPWR", "VPB")
                nodes = [sup] + [f"{short}_n{n_int + i}" for i in range(len(lits) - 1)] + [out] \
                    if o == "&" and len(lits) > 1 else None
                if nodes:
                    n_int += len(lits) - 1
                for i, (_, gate, w) in enumerate(lits):
                    wl = scale(w) if w is not None else c[f"std_{t}_width"]
                    finger = (wl * lam / nf / grid).quantize(1, ROUND_HALF_UP) * grid
                    model = f"sky130_fd_pr__{t}fet_01v8" + ("_hvt" if fl == "hvt" else "")
                    assert not (t == "n" and fl == "hvt")
                    if finger < Decimal("0.42") and model in (
                            "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"):
                        model = model.replace("sky130_fd_pr__", "sky130_fd_pr__special_")
                    d, s_ = (nodes[i + 1], nodes[i]) if nodes else (out, sup)
                    devs.append((f"XM{len(devs)}", d, gate, s_, bulk, model, finger * nf,
                                 c[f"std_{t}_length"] * lam, nf))
                    gates.append(gate)
            driven.append(out)
        ports = ([g for g in dict.fromkeys(gates) if g not in driven]
                 + [o for o in dict.fromkeys(driven) if o not in gates]
                 + ["VPWR", "VGND", "VPB", "VNB"])
        cells[short] = (body, devs, ports, "[" in body)
    return cells


def cdl_cells(text):
    """{subckt: (ports, [(name, d, g, s, b, model, w, l, nf)])}, numbers as Decimal."""
    out, cur = {}, None
    for line in text.splitlines():
        f = line.split()
        if f and f[0] == ".subckt":
            cur = out[f[1]] = (f[2:], [])
        elif f and f[0] == ".ends":
            cur = None
        elif cur is not None and f and f[0].startswith("X") and "diode" not in f[3]:
            p = dict(x.split("=") for x in f[6:])
            cur[1].append((*f[:6], Decimal(p["w"]), Decimal(p["l"]), int(p["nf"])))
    return out


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    out = tmp_path_factory.mktemp("cdl") / "lib.cdl"
    r = belt("netlist", str(SPEC), "-c", "configs/sky130.conf", "-o", str(out))
    assert r.returncode == 0, r.stderr
    return out


def test_spec_covers_the_library():
    names = set(spec_cells())
    if LIB_KEY == "18t":     # drives beyond 16, and the small drives a block needs to feed them
        for base, drives in (("inv", (1, 4, 20, 24, 32)), ("buf", (2, 4, 8, 20, 24, 32)),
                             ("clkinv", (20, 24, 32)), ("clkbuf", (4, 8, 20, 24, 32))):
            assert {f"{base}_{d}" for d in drives} <= names
        return
    for base, drives in (("inv", (1, 2, 4, 8, 12, 16)), ("buf", (2, 4, 8, 12, 16)),
                         ("clkinv", (4, 8)), ("clkbuf", (4, 8, 16))):
        assert {f"{base}_{d}" for d in drives} <= names
        assert {f"{base}_hvt_{d}" for d in drives} <= names     # the low-leakage variants


@pytest.mark.parametrize("which", ["committed", "fresh"])
def test_devices_match_spec(which, fresh):
    got = cdl_cells((LIB if which == "committed" else fresh).read_text())
    for short, (body, devs, ports, state) in spec_cells().items():
        ports_got, devs_got = got[PREFIX + short]
        if state:     # keepers follow the rule devices; an inverter feeding one is no port
            assert devs_got[:len(devs)] == devs and len(devs_got) > len(devs), short
            assert [p for p in ports_got if p in ports] == ports_got, short
        else:
            assert ports_got == ports, short
            assert devs_got == devs, f"{short}: {body}"


def test_regenerates_byte_for_byte(fresh):
    assert fresh.read_bytes() == LIB.read_bytes()


def test_netlisting_is_fast():
    cfg = config.load(CONF)
    best = min(_timed(lambda: netlist.library_cdl(spec.parse_file(SPEC, cfg), "s", "c"))
               for _ in range(3))
    n = len(spec_cells())
    print(f"netlisting {n} cells: {best * 1e3:.2f} ms")
    assert best < 1.0


def _timed(fn):
    t = time.perf_counter()
    fn()
    return time.perf_counter() - t


# ---- netgen -----------------------------------------------------------------------------------
def _need(tool):
    assert shutil.which(tool), f"{tool} not on PATH"


def test_netgen_reads_cdl_with_kit_setup(tmp_path):
    """LVS of the CDL against itself: match, no property errors; a damaged copy is caught."""
    _need("netgen")
    setup = PDK / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    assert setup.exists()
    text = LIB.read_text()
    (tmp_path / "a.cdl").write_text(text)
    (tmp_path / "b.cdl").write_text(text)
    bad = text.replace("XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=2",   # inv_4
                       "XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.63 l=0.15 nf=2", 1)
    bad = re.sub(r"XM1 Y A VPWR VPB (sky130_fd_pr__pfet_01v8 w=[\d.]+ l=0.15 nf=1)",  # inv_1
                 r"XM1 A Y VPWR VPB \1", bad, count=1)
    assert bad.count("w=2.63") == 1 and "XM1 A Y VPWR" in bad
    (tmp_path / "c.cdl").write_text(bad)
    cells = list(spec_cells())
    tcl = ["set a [readnet spice a.cdl]", "set b [readnet spice b.cdl]",
           "set c [readnet spice c.cdl]"]
    for s in cells:
        tcl.append(f'lvs "$a {PREFIX}{s}" "$b {PREFIX}{s}" {setup} same_{s}.out')
    for s in ("inv_4", "inv_1"):
        tcl.append(f'lvs "$a {PREFIX}{s}" "$c {PREFIX}{s}" {setup} bad_{s}.out')
    (tmp_path / "lvs.tcl").write_text("\n".join(tcl) + "\n")
    subprocess.run(["netgen", "-batch", "source", "lvs.tcl"], cwd=tmp_path, capture_output=True,
                   timeout=300)
    for s in cells:
        out = (tmp_path / f"same_{s}.out").read_text()
        assert re.search(r"^Final result: Circuits match uniquely\.", out, re.M), s
        assert "Property errors were found" not in out, s
    out = (tmp_path / "bad_inv_4.out").read_text()
    assert "Property errors were found" in out and "2.63" in out
    out = (tmp_path / "bad_inv_1.out").read_text()
    assert "Circuits match uniquely" not in out


# ---- ngspice ----------------------------------------------------------------------------------
def test_ngspice_transient_all_cells(tmp_path):
    """One ngspice run: every cell, tt, 10 fF load; inverters invert, buffers buffer."""
    _need("ngspice")
    lib = PDK / "libs.tech" / "combined" / "sky130.lib.spice"
    assert lib.exists()
    cells = spec_cells()
    subs = cdl_cells(LIB.read_text())
    (tmp_path / ".spiceinit").write_text(ch.SPICEINIT)
    deck = ["* belt cells", f".lib {lib} tt", f".include {LIB}", "Vdd vdd 0 1.8",
            "Vin in 0 PULSE(0 1.8 1n 50p 50p 1n 4n)"]
    invert = {}
    cells = {k: v for k, v in cells.items() if v[2][:-4][0] == "A" and len(v[2]) == 6
             and not re.search(r"[&|]", v[0])}       # the one-input cells (A -> X/Y)
    for short, (body, devs, ports, _) in cells.items():
        # polarity: each stage (output driven from an input) inverts once
        stages = {m.group(3): LIT.match(m.group(1)).group(2) for r in body.split(";")
                  for m in [RULE.match(r.strip())]}
        out, k = ports[len(ports) - 5], 0
        while out in stages:
            out, k = stages[out], k + 1
        invert[short] = k % 2 == 1
        conn = {"A": "in", ports[len(ports) - 5]: f"o_{short}", "VPWR": "vdd", "VPB": "vdd",
                "VGND": "0", "VNB": "0"}
        deck += [f"X{short} " + " ".join(conn[p] for p in subs[PREFIX + short][0])
                 + f" {PREFIX}{short}", f"C{short} o_{short} 0 10f",
                 f".meas tran lo_{short} FIND v(o_{short}) AT=0.95n",
                 f".meas tran hi_{short} FIND v(o_{short}) AT=1.95n",
                 f".meas tran tp_{short} TRIG v(in) VAL=0.9 RISE=1 TARG v(o_{short}) VAL=0.9 "
                 f"{'FALL' if invert[short] else 'RISE'}=1"]
    deck += [".tran 2p 2n", ".end"]
    (tmp_path / "t.sp").write_text("\n".join(deck) + "\n")
    r = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=500)
    meas = {k: float(v) for k, v in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", r.stdout, re.M)}
    for short in cells:
        lo, hi, tp = meas[f"lo_{short}"], meas[f"hi_{short}"], meas[f"tp_{short}"]
        print(f"{short}: out(A=0) {lo:.3f} V, out(A=1) {hi:.3f} V, tp {tp * 1e12:.1f} ps")
        high, low = (lo, hi) if invert[short] else (hi, lo)
        assert high > 1.75 and low < 0.05, short
        assert 0 < tp < 300e-12, short


# ---- independent netlist check ----------------------------------------------------------------
def test_check_netlist_passes_on_library(record):
    r = belt("check-netlist", str(SPEC), str(LIB))
    record(cells=len(spec_cells()), errors=int(r.returncode != 0))
    assert r.returncode == 0, r.stderr
    assert r.stdout.count("\n") == 1 and f"PASS, {len(spec_cells())} cells" in r.stdout


EDITS_16T = [  # cell, old, new, fragment of the mismatch
    ("inv_2", "VNB sky130_fd_pr__nfet_01v8 w=1.35", "VNB sky130_fd_pr__nfet_01v8 w=1.3",
     "inv_2: missing nfet gate A sky130_fd_pr__nfet_01v8 w=1.35"),
    ("inv_4", "w=2.7 l=0.15 nf=2", "w=2.7 l=0.15 nf=1", "unexpected nfet gate A"),
    ("inv_8", "w=5.4 l=0.15", "w=5.4 l=0.18", "unexpected nfet gate A sky130_fd_pr__nfet_01v8 w=5.4 l=0.18"),
    ("inv_1", "XM0 Y A VGND VNB", "XM0 Y A VGND VGND", "bulk VGND, expected VNB"),
    ("inv_1", "XM1 Y A VPWR VPB", "XM1 Y A VGND VPB", "p-network VPWR-Y does not conduct"),
    ("buf_2", "XM2 X n1 VGND", "XM2 X A VGND", "missing nfet gate n1"),
    ("buf_4", f"{PREFIX}buf_4 A X", f"{PREFIX}buf_4 X A", "ports X A"),
    ("clkinv_8", f".subckt {PREFIX}clkinv_8", f".subckt {PREFIX}clkinv8",
     f"no .subckt {PREFIX}clkinv_8"),
]
# 18 tracks: the same edits of the cells it has (inv_1, inv_4, buf_2, buf_4), and each kind of
# edit made above on a 16-track-only cell (a W, an L, a renamed subcircuit) on inv_20 / clkinv_20
EDITS_18T = [e for e in EDITS_16T if e[0] in ("inv_1", "inv_4", "buf_2", "buf_4")] + [
    ("inv_20", "VNB sky130_fd_pr__nfet_01v8 w=13.5", "VNB sky130_fd_pr__nfet_01v8 w=13.4",
     "inv_20: missing nfet gate A sky130_fd_pr__nfet_01v8 w=13.5"),
    ("clkinv_20", "w=13.5 l=0.15", "w=13.5 l=0.18",
     "unexpected nfet gate A sky130_fd_pr__nfet_01v8 w=13.5 l=0.18"),
    ("clkinv_20", f".subckt {PREFIX}clkinv_20", f".subckt {PREFIX}clkinv20",
     f"no .subckt {PREFIX}clkinv_20"),
]
EDITS = EDITS_18T if LIB_KEY == "18t" else EDITS_16T


@pytest.mark.parametrize("cell,old,new,fragment", EDITS, ids=[f"{e[0]}-{i}" for i, e in enumerate(EDITS)])
def test_check_netlist_catches_edits(tmp_path, cell, old, new, fragment, record):
    record(drills=1)
    text = LIB.read_text()
    start = text.index(f"* {cell}:")
    block = text[start:text.index(".ends", start)]
    assert block.count(old) == 1
    bad = tmp_path / "bad.cdl"
    bad.write_text(text[:start] + block.replace(old, new) + text[start + len(block):])
    n, mism = netcheck.check(SPEC, bad, CONF)
    assert any(fragment in m for m in mism), mism
    assert all(m.startswith(f"{cell}:") for m in mism), mism
    r = belt("check-netlist", str(SPEC), str(bad))
    assert r.returncode == 2 and fragment in r.stderr and "FAIL" in r.stderr and not r.stdout


@pytest.mark.only16t    # tests/cases inputs: the spec language, checked once
def test_check_netlist_passes_on_the_lvt_case(tmp_path):
    """The lvt case netlists with lvt models and passes the independent check: the unpatched
    side of the planted fault spec-lvt-dropped-to-svt (the same regeneration and check)."""
    lvt = CASES / "lvt.prs"
    good = tmp_path / "lvt.cdl"
    assert belt("netlist", str(lvt), "-o", str(good)).returncode == 0
    assert "nfet_01v8_lvt" in good.read_text() and "pfet_01v8_lvt" in good.read_text()
    assert netcheck.check(lvt, good, CONF) == (4, [])
    r = belt("check-netlist", str(lvt), str(good))
    assert r.returncode == 0 and "PASS, 4 cells" in r.stdout


@pytest.mark.only16t    # tests/cases inputs: the spec language, checked once
def test_check_netlist_gate_order_and_note(tmp_path):
    """Swapped series gates keep the logic but break the order; a dropped note is reported."""
    cdl = tmp_path / "ref.cdl"
    assert belt("netlist", str(CASES / "reference.prs"), "-o", str(cdl)).returncode == 0
    ref = str(CASES / "reference.prs")
    assert netcheck.check(ref, cdl, CONF) == (6, [])
    text = cdl.read_text()
    swapped = text.replace("XM0 c1_n0 a VGND", "XM0 c1_n0 b VGND").replace(
        "XM1 c b c1_n0", "XM1 c a c1_n0")
    cdl.write_text(swapped)
    _, mism = netcheck.check(ref, cdl, CONF)
    assert mism == ["c1: gate order a & b from VGND to c: no nfet on `a` at node VGND"]
    cdl.write_text(text.replace("* note: a: pfet_01v8_lvt L 0.15 um raised to 0.35 um\n", "", 1))
    _, mism = netcheck.check(ref, cdl, CONF)
    assert len(mism) == 1 and "without a `* note:`" in mism[0]


# ---- stacks, state holding and pass transistors (tests/cases/stacks.prs, pass.prs) ------------
STACK_EDITS = [  # cell, old, new, fragment of the mismatch
    ("nand2", ("XM0 nand2_n0 B VGND", "XM1 Y A nand2_n0"), ("XM0 nand2_n0 A VGND", "XM1 Y B nand2_n0"),
     "gate order B & A from VGND to Y: no nfet on `B` at node VGND"),
    ("dff", ("XM18 dff_n4 mb VPWR", "XM19 m ckb dff_n4"), ("XM18 dff_n4 mb VPWR", "XM19 m ck dff_n4"),
     "`m`: the comb feedback fights its rule network"),
    ("dff", ("XM20 dff_n5 mb VGND", "XM21 m ck dff_n5"), ("XM20 dff_n5 VGND VGND", "XM21 m ck dff_n5"),
     "`m` does not keep 0 when its rules float"),
    ("celem", ("XM6 celem_n2 VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=1.5",),
     ("XM6 celem_n2 VGND VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15",),
     "missing pfet gate VGND sky130_fd_pr__pfet_01v8 w=0.75 l=1.5"),
    ("celemd", ("XM5 out x VPWR",), ("XM5 out x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15 nf=1\n"
                                      "XM6 x out VPWR",), "marked [keeper=0] but has feedback from `out`"),
]


@pytest.fixture(scope="module")
def stacks_cdl(tmp_path_factory):
    out = tmp_path_factory.mktemp("stacks") / "stacks.cdl"
    r = belt("netlist", "tests/cases/stacks.prs", "-o", str(out))
    assert r.returncode == 0, r.stderr
    return out


@pytest.mark.only16t    # tests/cases inputs: the spec language, checked once
def test_check_netlist_stacks_and_passes(stacks_cdl, tmp_path):
    assert netcheck.check(CASES / "stacks.prs", stacks_cdl, CONF)[1] == []
    out = tmp_path / "pass.cdl"
    assert belt("netlist", "tests/cases/pass.prs", "-o", str(out)).returncode == 0
    assert netcheck.check(CASES / "pass.prs", out, CONF)[1] == []


@pytest.mark.only16t    # tests/cases inputs: the spec language, checked once
@pytest.mark.parametrize("cell,old,new,fragment", STACK_EDITS,
                         ids=[f"{e[0]}-{i}" for i, e in enumerate(STACK_EDITS)])
def test_check_netlist_catches_stack_edits(stacks_cdl, tmp_path, cell, old, new, fragment):
    """Swapped series gates, a feedback on the wrong clock phase or cut from its inverter, a
    keeper's weak device made strong, feedback on a [keeper=0] node: each is reported."""
    text = stacks_cdl.read_text()
    start = text.index(f".subckt sky130_belt_sc_16t__{cell} ")
    block = text[start:text.index(".ends", start)]
    bad_block = block
    for o, n in zip(old, new):
        assert bad_block.count(o) == 1, o
        bad_block = bad_block.replace(o, n)
    bad = tmp_path / "bad.cdl"
    bad.write_text(text[:start] + bad_block + text[start + len(block):])
    _, mism = netcheck.check(CASES / "stacks.prs", bad, CONF)
    assert any(fragment in m for m in mism), mism
    assert all(m.startswith(f"{cell}:") for m in mism), mism
