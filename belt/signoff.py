"""Sign-off helpers: logic function of extracted netlists (ngspice) vs the Verilog models
(Icarus), state retention of sequential cells, and coverage accounting (which cells and corners a
check covered against the library's full set)."""
import itertools
import re
import shutil
from pathlib import Path

from . import LIBRARY, tools
from .errors import BeltError

ROOT = Path(__file__).resolve().parent.parent

PERIOD = 2e-9          # each input vector is held this long; outputs read 0.1 ns before its end
RAMP = 0.1e-9
TOL = 0.01             # a logic level must be within 1 % of VDD from its rail


def cell_pins(cdl):
    """{cell: (inputs, outputs)} from the CDL *.PININFO lines (cells with an output only)."""
    from .views import pininfo
    out = {}
    for cell, pins in pininfo(cdl).items():
        ins = tuple(p for p, d in pins.items() if d == "I")
        outs = tuple(p for p, d in pins.items() if d == "O")
        if outs:
            out[cell] = (ins, outs)
    return out


def vectors(inputs):
    """Every input vector as a bit string, first input first."""
    return ["".join(map(str, v)) for v in itertools.product((0, 1), repeat=len(inputs))]


# A sequential cell's stimulus (first input = clock, second = data): one input changes per
# step, every change of either input from every (clock, data) pair, data changing while the
# clock is low and high.
SEQ_STEPS = ["00", "10", "00", "01", "11", "10", "00", "01", "11", "01", "00", "10", "11", "01",
             "11", "10", "00"]


def steps_of(cell, ins, seqs):
    """[(key, input bits)] applied to a cell: its sequence (keys `nn:bits`) or every vector."""
    if cell in seqs:
        return [(f"{n:02d}:{v}", v) for n, v in enumerate(seqs[cell])]
    return [(v, v) for v in vectors(ins)]


def _run(cmd, cwd, what, timeout=600):
    r = tools.run(cmd, cwd, what, timeout)
    return r.stdout + r.stderr


def verilog_truth(vfile, pins, work, seqs=None):
    """{cell: {vector: {output: '0'|'1'|'x'|'z'}}} by simulating the Verilog models in Icarus;
    cells in `seqs` get their step sequence instead of every vector (keys `nn:bits`)."""
    seqs = seqs or {}
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    tb, run = ["`timescale 1ns / 1ps", "module tb;"], []
    for k, (cell, (ins, outs)) in enumerate(pins.items()):
        tb += [f"reg c{k}_{p};" for p in ins] + [f"wire c{k}_{p};" for p in outs]
        tb.append(f"{cell} u{k} (" + ", ".join(f".{p}(c{k}_{p})" for p in ins + outs) + ");")
        for key, vec in steps_of(cell, ins, seqs):
            run += [f"c{k}_{p} = 1'b{b};" for p, b in zip(ins, vec)] + ["#1;"]
            run += [f'$display("T {cell} {key or "-"} {o} %b", c{k}_{o});' for o in outs]
    tb += ["initial begin", *run, '$display("BELT_DONE");', "$finish;", "end", "endmodule", ""]
    (work / "tb.v").write_text("\n".join(tb))
    (work / "tb.vvp").unlink(missing_ok=True)
    log = _run(["iverilog", "-g2012", "-gspecify", "-o", "tb.vvp", str(Path(vfile).resolve()),
                "tb.v"], work, "iverilog")
    if not (work / "tb.vvp").is_file():
        raise BeltError(f"iverilog failed:\n{log}", str(vfile))
    log = _run(["vvp", "-n", "tb.vvp"], work, "vvp")
    (work / "vvp.log").write_text(log)
    if "BELT_DONE" not in log:
        raise BeltError(f"vvp gave no verdict (see {work / 'vvp.log'})", str(vfile))
    out = {}
    for cell, vec, o, val in re.findall(r"^T (\S+) (\S+) (\S+) (\S+)$", log, re.M):
        out.setdefault(cell, {}).setdefault("" if vec == "-" else vec, {})[o] = val
    return out


def spice_levels(netlists, pins, corner, work, seqs=None):
    """{cell: {vector: {output: volts}}}: every cell of `netlists` ({cell: spice path}, e.g. Magic
    C-only extractions) in one ngspice transient at `corner`, each input vector held PERIOD;
    cells in `seqs` get their step sequence (keys `nn:bits`)."""
    from . import characterize as ch
    seqs = seqs or {}
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    v = corner.vdd
    subs, cards, meas = [], [], {}
    tstop = 0.0
    for k, (cell, path) in enumerate(netlists.items()):
        ins, outs = pins[cell]
        ports = ch.read_subckts(path)[cell.lower()].ports
        subs.append(ch.subckt_text(path, cell))
        keys, vecs = zip(*steps_of(cell, ins, seqs))
        nets = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
        for i, p in enumerate(ins):
            pts = ["0 " + ("%g" % (v * int(vecs[0][i])))]
            for n in range(1, len(vecs)):
                t, a, b = n * PERIOD, int(vecs[n - 1][i]) * v, int(vecs[n][i]) * v
                pts += [f"{t:g} {a:g}", f"{t + RAMP:g} {b:g}"]
            cards.append(f"V{k}_{p} c{k}_{p} 0 pwl(" + " ".join(pts) + ")")
            nets[p] = f"c{k}_{p}"
        for o in outs:
            nets[o] = f"c{k}_{o}"
        missing = [p for p in ports if p not in nets]
        if missing:
            raise BeltError(f"{cell}: extracted port(s) {missing} are not cell pins", str(path))
        cards.append(f"X{k} " + " ".join(nets[p] for p in ports) + f" {cell}")
        for n, key in enumerate(keys):
            for o in outs:
                meas[f"m{k}_{n}_{o}".lower()] = (cell, key, o, f"find v(c{k}_{o}) at={(n + 1) * PERIOD - 0.1e-9:g}")
        tstop = max(tstop, len(vecs) * PERIOD)
    models = ch.model_lib(corner, ch._devices("\n".join(subs)), work)
    deck = "\n".join([f"* BELT function check, corner {corner.name}", f'.include "{models}"',
                      f".temp {corner.temp}", ".option itl1=400", f"Vdd vdd 0 {v}", *subs, *cards,
                      *[f".meas tran {n} {b[3]}" for n, b in meas.items()],
                      ".control", f"tran 10p {tstop:g}", "echo BELT_RAN", ".endc", ".end", ""])
    (work / ".spiceinit").write_text(ch.SPICEINIT)
    (work / "function.sp").write_text(deck)
    log = _run(["ngspice", "-b", "function.sp"], work, f"ngspice corner {corner.name}")
    (work / "function.log").write_text(log)
    if "BELT_RAN" not in log:
        raise BeltError(f"ngspice stopped before the end, corner {corner.name} "
                        f"(see {work / 'function.log'})")
    got = {n.lower(): float(x) for n, x in re.findall(rf"^(m\d+_\d+_\w+)\s*=\s*({ch._NUM})", log, re.M)}
    out = {}
    for n, (cell, vec, o, _) in meas.items():
        if n not in got:
            raise BeltError(f"cell {cell}, corner {corner.name}: no value for {o} at vector "
                            f"{vec or '-'} (see {work / 'function.log'})")
        out.setdefault(cell, {}).setdefault(vec, {})[o] = got[n]
    return out


def known_from(truth):
    """truth with each sequential cell's first steps left out, up to its first step whose model
    outputs are all known (the state a model starts in is unknown, x)."""
    out = {}
    for cell, steps in truth.items():
        keys = list(steps)
        if keys and ":" in keys[0]:
            first = next((i for i, k in enumerate(keys) if "x" not in steps[k].values()),
                         len(keys))
            keys = keys[first:]
        out[cell] = {k: steps[k] for k in keys}
    return out


def mismatches(volts, truth, vdd, tol=TOL):
    """Every (cell, vector, output, volts, model value) where the simulated level is not the
    model's 0/1 within tol * vdd of its rail (an x/z model value never matches)."""
    bad = []
    for cell, vecs in volts.items():
        for vec, outs in vecs.items():
            if ":" in vec and vec not in truth.get(cell, {}):
                continue                    # a sequential cell's steps before its state is known
            for o, x in outs.items():
                want = truth.get(cell, {}).get(vec, {}).get(o)
                ok = (want == "1" and abs(x - vdd) <= tol * vdd) or (want == "0" and abs(x) <= tol * vdd)
                if not ok:
                    bad.append((cell, vec, o, x, want))
    return bad


HOLD = 1e-3           # state retention: inputs held this long after the state is set


def retention_cases(cell):
    """(name, [(clock, data) bits per step]) that set the state b and then hold: clock low or high,
    data flipped to not b; the last step lasts HOLD."""
    return [(f"b{b}c{c}", [f"0{b}", f"1{b}", f"{c}{b}", f"{c}{1 - b}"])
            for b in (0, 1) for c in (0, 1)]


def retention(netlists, pins, corner, work, vfile):
    """Every sequential cell of `netlists` ({cell: extracted netlist}) set to 0 and to 1, then
    held HOLD seconds with the clock low and high and the data flipped (ngspice, one deck);
    -> [(cell, case, output, volts, model value)] where the output is not the model's value
    after the same steps (Icarus), within TOL of its rail."""
    from . import characterize as ch
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    v = corner.vdd
    subs, cards, meas, tb, run = [], [], {}, ["`timescale 1ns / 1ps", "module tb;"], []
    tstop = 3 * PERIOD + HOLD
    for k, (cell, path) in enumerate(netlists.items()):
        ins, outs = pins[cell]
        ports = ch.read_subckts(path)[cell.lower()].ports
        subs.append(ch.subckt_text(path, cell))
        for name, steps in retention_cases(cell):
            j = f"{k}{name}"
            nets = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0"}
            for i, p in enumerate(ins):
                pts = [f"0 {v * int(steps[0][i]):g}"]
                for n in range(1, len(steps)):
                    t, a, b = n * PERIOD, int(steps[n - 1][i]) * v, int(steps[n][i]) * v
                    pts += [f"{t:g} {a:g}", f"{t + RAMP:g} {b:g}"]
                cards.append(f"V{j}_{p} r{j}_{p} 0 pwl(" + " ".join(pts) + ")")
                nets[p] = f"r{j}_{p}"
            for o in outs:
                nets[o] = f"r{j}_{o}"
                meas[f"h{j}_{o}".lower()] = (cell, name, o, f"find v(r{j}_{o}) at={tstop:g}")
            cards.append(f"X{j} " + " ".join(nets.get(p, f"r{j}_{p}") for p in ports) + f" {cell}")
            tb += [f"reg q{j}_{p};" for p in ins] + [f"wire q{j}_{o};" for o in outs]
            tb.append(f"{cell} u{j} (" + ", ".join(f".{p}(q{j}_{p})" for p in ins + outs) + ");")
            for st in steps:
                run += [f"q{j}_{p} = 1'b{b};" for p, b in zip(ins, st)] + ["#1;"]
            run += [f'$display("H {cell} {name} {o} %b", q{j}_{o});' for o in outs]
    models = ch.model_lib(corner, ch._devices("\n".join(subs)), work)
    deck = "\n".join([f"* BELT state retention, corner {corner.name}", f'.include "{models}"',
                      f".temp {corner.temp}", ".option itl1=400", f"Vdd vdd 0 {v}", *subs,
                      *cards, *[f".meas tran {n} {b[3]}" for n, b in meas.items()],
                      ".control", f"tran 10p {tstop:g} 0 1u", "echo BELT_RAN", ".endc", ".end", ""])
    (work / ".spiceinit").write_text(ch.SPICEINIT)
    (work / "retention.sp").write_text(deck)
    log = _run(["ngspice", "-b", "retention.sp"], work, f"ngspice retention {corner.name}")
    (work / "retention.log").write_text(log)
    if "BELT_RAN" not in log:
        raise BeltError(f"ngspice stopped before the end (see {work / 'retention.log'})")
    got = {n.lower(): float(x) for n, x in re.findall(rf"^(h\w+)\s*=\s*({ch._NUM})", log, re.M)}
    tb += ["initial begin", *run, '$display("BELT_DONE");', "$finish;", "end", "endmodule", ""]
    (work / "tb.v").write_text("\n".join(tb))
    _run(["iverilog", "-g2012", "-gspecify", "-o", "tb.vvp", str(Path(vfile).resolve()), "tb.v"],
         work, "iverilog")
    vlog = _run(["vvp", "-n", "tb.vvp"], work, "vvp")
    if "BELT_DONE" not in vlog:
        raise BeltError(f"vvp gave no verdict for the retention bench ({work})", str(vfile))
    want = {(c, n, o): val for c, n, o, val in re.findall(r"^H (\S+) (\S+) (\S+) (\S+)$", vlog, re.M)}
    bad = []
    for n, (cell, name, o, _) in meas.items():
        if n not in got:
            raise BeltError(f"cell {cell}: no retention value for {o} ({name}, {work})")
        w, x = want.get((cell, name, o)), got[n]
        ok = (w == "1" and abs(x - v) <= TOL * v) or (w == "0" and abs(x) <= TOL * v)
        if not ok:
            bad.append((cell, name, o, x, w))
    return bad


def tools_missing(*names):
    return [n for n in names if not shutil.which(n)]


# ---------------------------------------------------------------- coverage accounting
def library_set(root=ROOT):
    """(cells, corners): every MACRO of lib/<library>.lef and every .subckt of lib/<library>.cdl;
    every Liberty file of the library in lib/, named by its corner suffix (sky130_belt_sc_16t__tt_025C_1v80.lib -> tt_025C_1v80).
    Read from the committed files themselves."""
    lib = Path(root) / "lib"
    cells = set()
    for f in lib.glob(f"{LIBRARY}.lef"):
        cells |= set(re.findall(r"^\s*MACRO\s+(\S+)", f.read_text(), re.M))
    for f in lib.glob(f"{LIBRARY}.cdl"):
        cells |= set(re.findall(r"^\s*\.subckt\s+(\S+)", f.read_text(), re.M | re.I))
    corners = {corner_of(f) for f in lib.glob(f"{LIBRARY}__*.lib")}
    return cells, corners


def corner_of(lib_file):
    """Corner suffix of a Liberty file name."""
    return Path(lib_file).stem.rsplit("__", 1)[-1]


def coverage_gaps(covered, corners=True, root=ROOT):
    """What a check left out. covered: {corner: cells checked at it} (key "-" for a check
    without corners); corners: True for every Liberty file of lib/, a set for those, None for
    a check without corners. -> ["corner X: not covered", "corner X: cells not covered: ..."]"""
    cells, all_corners = library_set(root)
    want = None if corners is None else all_corners if corners is True else set(corners)
    gaps = []
    if not cells:
        gaps.append(f"no cells in {Path(root) / 'lib'} (LEF/CDL missing)")
    if want is not None:
        if not want:
            gaps.append(f"no Liberty files in {Path(root) / 'lib'}")
        for c in sorted(want - set(covered)):
            gaps.append(f"corner {c}: not covered")
    for c, done in sorted(covered.items()):
        miss = sorted(cells - set(done))
        if miss:
            gaps.append(f"{'corner ' + c + ': ' if c != '-' else ''}{len(miss)} of {len(cells)} "
                        f"cells not covered: {', '.join(m.replace(LIBRARY + '__', '') for m in miss)}")
    return gaps
