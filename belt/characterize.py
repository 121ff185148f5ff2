"""ngspice characterization engine: cell + corner descriptors, benches, one ngspice session per corner.

A session writes one deck with every (cell, bench) job as an independent sub-circuit, loads the
models once and runs one transient. Cells are connected by pin NAME (parsed from the .subckt line),
so the same engine runs on CDL, kit CDL (M cards converted on the fly) or Magic-extracted netlists.
"""
import csv
import fcntl
import hashlib
import io
import json
import math
import os
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import BUILD, DRIVE_CELL, LIBRARY, REPORTS, leakage, tools
from .netlist import Subckt, read_subckts  # noqa: F401 (re-exported)
from .errors import BeltError

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
MODEL_LIB = PDK / "libs.tech/combined/sky130.lib.spice"
KIT_CDL = PDK / "libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"
OUR_CDL = ROOT / "lib" / f"{LIBRARY}.cdl"
BUILD = BUILD / "char"
POWER = ("VPWR", "VGND", "VPB", "VNB")
SLEW_LO, SLEW_HI = 0.2, 0.8      # output/input transition thresholds (fractions of VDD)
DELAY_TH = 0.5                   # delay measured between 50 % crossings
TSTEP_MAX = 5e-12                # max time step (see notes/ngspice.md)
# .spiceinit of every ngspice run: one thread. Without `num_threads` ngspice-45 runs its device
# evaluation on 2 OpenMP threads whatever OMP_NUM_THREADS says (its own default), and the
# second thread cost CPU for nothing: the 40 leakage points of the flip-flops and clock gates
# at ss_n40C_1v28 took 9.2 s of CPU on 2 cores that way, 6.8 s with one thread, the same
# values to the printed digits (device loads are summed in one order either way)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
# Error control of the sweep and search sessions: a tight local truncation error (trtol 0.3,
# reltol 1e-4) takes small steps on the edges and long ones between them, so the maximum step
# can be 20-100 ps. Against 1 ps steps everywhere (inv and nand2 families, tt) delays and
# transitions agree within 2.1 %, against 1.3 % / 22 % (transition of a 7 ps edge) with
# trtol 1 and t/10 steps of 5-50 ps, in a third of the time (`belt liberty --step-check`).
SIM_OPTIONS = "klu itl1=400 trtol=0.3 reltol=1e-4"
# Constraint searches: the same error control with 100 ps steps; tau within 7 ps (mean 1 ps)
# of trtol 1 with 10 ps steps at ss_n40C_1v28 (dfxtp_1, dlclkp_1), where trtol 1 with 50 ps
# steps was 11 ps off (and 1.75 x faster).
SEARCH_OPTIONS = SIM_OPTIONS


# ---------------------------------------------------------------- descriptors
@dataclass(frozen=True)
class Cell:
    """A cell to simulate: `subckt` in `netlist`, ports in .subckt order, pins by name."""
    label: str                   # short name in reports, e.g. inv_4 or hd:inv_4
    netlist: Path
    subckt: str
    ports: tuple
    inputs: tuple
    outputs: tuple
    inverting: bool

    @property
    def kind(self):
        """(function, drive) from the cell name, e.g. ('inv', 4)."""
        m = re.search(r"(?:__)?([a-z]+)(?:_hvt)?_(\d+)$", self.subckt)
        return (m.group(1), int(m.group(2))) if m else (self.subckt, 0)


@dataclass(frozen=True)
class Corner:
    name: str
    section: str                 # section of the combined model library
    vdd: float
    temp: float
    lib: Path = MODEL_LIB


CORNERS = {"tt": Corner("tt", "tt", 1.80, 25.0), "ss": Corner("ss", "ss", 1.60, 100.0)}


# ---------------------------------------------------------------- netlists
_FET = re.compile(r"^(?:sky130_fd_pr__)?(?:special_)?[np]fet_\S+$", re.I)
_KEEP = ("w", "l", "ad", "as", "pd", "ps")


def to_ngspice(card: str, split=True) -> list:
    """One card -> ngspice cards. MOSFETs (CDL `M` or `X` cards) become `X` calls of the kit
    subcircuits with full model names; m= / mult= are expanded into separate devices (the kit
    subcircuits ignore them) and, with `split`, nf=k into k separate fingers of w/k, the way a
    layout extracts; CDL-only parameters (sa, sb, topography, area, perim) are dropped."""
    tok = card.split()
    if card[:1] not in "mMxX" or len(tok) < 6 or not _FET.match(tok[5]):
        return [card]
    model = tok[5] if tok[5].lower().startswith("sky130_fd_pr__") else "sky130_fd_pr__" + tok[5]
    p, mult = {}, 1
    for kv in tok[6:]:
        k, _, v = kv.partition("=")
        k = k.lower()
        if k in ("m", "mult"):
            mult *= int(float(v))
        elif k in _KEEP or k == "nf":
            p[k] = v
    nf = int(float(p.pop("nf", 1)))
    if split and nf > 1:
        for k in ("w", "ad", "as", "pd", "ps"):
            if k in p:
                p[k] = f"{float(p[k]) / nf:.6g}"
        mult, nf = mult * nf, 1
    par = " ".join(f"{k}={v}" for k, v in p.items()) + (f" nf={nf}" if nf > 1 else "")
    name, nets = "XM" + tok[0][1:] if card[0] in "mM" else tok[0], " ".join(tok[1:5])
    if mult == 1:
        return [f"{name} {nets} {model} {par}"]
    return [f"{name}_{i} {nets} {model} {par}" for i in range(mult)]


def subckt_text(netlist, name) -> str:
    """ngspice text of `name` and every sub-circuit it calls from the same file."""
    subs = read_subckts(netlist)
    done, out, todo = set(), [], [name.lower()]
    while todo:
        n = todo.pop()
        if n in done:
            continue
        if n not in subs:
            raise BeltError(f"sub-circuit {n} not found", str(netlist))
        done.add(n)
        s = subs[n]
        body = [c for card in s.body for c in to_ngspice(card)]
        for c in body:
            if c[:1] in "xX":
                callee = [t for t in c.split()[1:] if "=" not in t][-1].lower()
                if callee in subs:
                    todo.append(callee)
        out.append("\n".join([f".subckt {s.name} {' '.join(s.ports)}", *body, ".ends"]))
    return "\n".join(reversed(out)) + "\n"


def cells_from(netlist, names=None, prefix="", label=None) -> list:
    """Cell descriptors for sub-circuits of a netlist (all, or `names` in that order).
    Signal pins are the non-supply ports; the output is X (non-inverting) or Y (inverting),
    the sky130 naming convention."""
    subs = read_subckts(netlist)
    keys = [prefix + n for n in names] if names else [s.name for s in subs.values()]
    cells = []
    for k in keys:
        s = subs.get(k.lower())
        if not s:
            raise BeltError(f"sub-circuit {k} not found", str(netlist))
        sig = [p for p in s.ports if p.upper() not in POWER]
        outs = [p for p in sig if p.upper() in ("X", "Y")]
        if len(outs) != 1:
            raise BeltError(f"{s.name}: need exactly one output pin X or Y, ports {s.ports}",
                            str(netlist), s.line)
        missing = [p for p in POWER if p not in {q.upper() for q in s.ports}]
        if missing:
            raise BeltError(f"{s.name}: missing supply pins {missing}", str(netlist), s.line)
        short = s.name.split("__")[-1]
        cells.append(Cell((label or "{}").format(short), Path(netlist), s.name, s.ports,
                          tuple(p for p in sig if p not in outs), tuple(outs),
                          outs[0].upper() == "Y"))
    return cells


def our_cells(netlist=OUR_CDL) -> list:
    """The library's logic cells (inv/buf/clkinv/clkbuf, standard and hvt) from its CDL."""
    names = [s.name for s in read_subckts(netlist).values()
             if re.search(rf"__{DRIVE_CELL}$", s.name)]
    return cells_from(netlist, names)


def kit_cells(kinds=None) -> list:
    """sky130_fd_sc_hd inv/buf/clkbuf/clkinv (or the (function, drive) pairs in `kinds`)."""
    subs = read_subckts(KIT_CDL)
    names = []
    for s in subs.values():
        m = re.fullmatch(r"sky130_fd_sc_hd__(inv|buf|clkbuf|clkinv)_(\d+)", s.name)
        if m and (kinds is None or (m.group(1), int(m.group(2))) in kinds):
            names.append(s.name)
    return cells_from(KIT_CDL, names, label="hd:{}")


def nearest_kit(cell, kit) -> "Cell | None":
    """The kit cell of the same function with the nearest drive (log scale)."""
    f, d = cell.kind
    same = [k for k in kit if k.kind[0] == f]
    return min(same, key=lambda k: abs(math.log(k.kind[1] / d)), default=None) if d else None


# ---------------------------------------------------------------- benches
class Bench:
    """Common part of a bench: one input pulse (rise at t0, fall at t0 + half), the DUT on its own
    supply source and an input-current sense source; measurements at the DUT pins. A bench with
    `leak_dc` also gets the DUT's leakage in its starting input state: an operating point after
    the transient (run_session) with belt.leakage's options, the DUT's VGND and VNB through
    0-V sources."""
    half = 1.0e-9                # each input edge gets this long to settle
    t0 = 0.1e-9
    leak_dc = False

    def dut(self, j, cell, i, o, vp="vdd"):
        """Cards of the DUT (instance X{j}_dut) and, with leak_dc, its ground sources."""
        if not self.leak_dc:
            return [self.inst(j, cell, "dut", i, o, vp)]
        gnd, cards = leakage.ground(j)
        line = self.inst(j, cell, "dut", i, o, vp)
        head, tail = line.split(" ", 1)
        nets, sub = tail.rsplit(" ", 1)
        nets = [gnd.get(p.upper(), n) if n == "0" else n for p, n in zip(cell.ports, nets.split())]
        return [f"{head} {' '.join(nets)} {sub}", *cards]

    def leak_terms(self, j):
        """(currents out of the DUT at its 0-V inputs, currents into it from VDD-level
        sources) at the operating point: the input is low, its sense source V{j}_i carries the
        current into the cell."""
        return [f"-i(V{j}_i)"], [f"i(V{j}_p)"]

    @property
    def tstop(self):
        return self.t0 + 2 * self.half

    def pins(self, cell):
        if len(cell.inputs) != 1:
            raise BeltError(f"cell {cell.label}: bench {self.name} needs one input, has {cell.inputs}")
        return cell.inputs[0], cell.outputs[0]

    def inst(self, j, cell, n, i, o, vp="vdd"):
        """Call of the cell, connected by pin name."""
        a, y = self.pins(cell)
        nets = {a.upper(): i, y.upper(): o, "VPWR": vp, "VPB": vp, "VGND": "0", "VNB": "0"}
        return f"X{j}_{n} " + " ".join(nets[p.upper()] for p in cell.ports) + f" {cell.subckt}"

    def pwl(self, v, ramp):
        t1, t2 = self.t0, self.t0 + self.half
        return f"pwl(0 0 {t1:g} 0 {t1 + ramp:g} {v} {t2:g} {v} {t2 + ramp:g} 0)"

    def measures(self, j, cell, corner):
        """.meas bodies on DUT input {j}_a, output {j}_y, supply V{j}_p, input sense V{j}_i."""
        v, yin, yout = corner.vdd, f"v({j}_a)", f"v({j}_y)"
        lo, hi, mid = SLEW_LO * v, SLEW_HI * v, DELAY_TH * v
        orise, ofall = ("fall", "rise") if cell.inverting else ("rise", "fall")
        w1, w2, w3 = 0.0, self.t0 + self.half, self.tstop
        return {  # local name -> (.meas body, human name)
            "tp_ir": (f"trig {yin} val={mid} rise=1 targ {yout} val={mid} {orise}=1",
                      "delay after input rise"),
            "tp_if": (f"trig {yin} val={mid} fall=1 targ {yout} val={mid} {ofall}=1",
                      "delay after input fall"),
            "tr": (f"trig {yout} val={lo} rise=1 targ {yout} val={hi} rise=1", "output rise 20-80"),
            "tf": (f"trig {yout} val={hi} fall=1 targ {yout} val={lo} fall=1", "output fall 20-80"),
            "sin_r": (f"trig {yin} val={lo} rise=1 targ {yin} val={hi} rise=1", "input rise 20-80"),
            "sin_f": (f"trig {yin} val={hi} fall=1 targ {yin} val={lo} fall=1", "input fall 20-80"),
            "q_ir": (f"integ i(V{j}_p) from={w1:g} to={w2:g}", "supply charge, input rise"),
            "q_if": (f"integ i(V{j}_p) from={w2:g} to={w3:g}", "supply charge, input fall"),
            "qin_r": (f"integ i(V{j}_i) from={w1:g} to={w2:g}", "input charge, rise"),
            "qin_f": (f"integ i(V{j}_i) from={w2:g} to={w3:g}", "input charge, fall"),
            "end_r": (f"find {yout} at={w2:g}", "output settled after input rise"),
            "end_f": (f"find {yout} at={w3:g}", "output settled after input fall"),
        }

    def reduce(self, cell, corner, m):
        """Raw measurements -> reported numbers (SI units). The supply delivers: i(V) < 0."""
        v = corner.vdd
        want = (0.0, v) if cell.inverting else (v, 0.0)
        for key, w in zip(("end_r", "end_f"), want):
            if abs(m[key] - w) > 0.02 * v:
                raise BeltError(f"cell {cell.label}, corner {corner.name}, bench {self.name}: output "
                                f"{m[key]:.3f} V, not {w:.2f} V, at the end of the {self.half * 1e9:g} ns "
                                f"window ({key}): wrong function or window too short")
        e_ir, e_if = -m["q_ir"] * v, -m["q_if"] * v
        tplh, tphl = (m["tp_if"], m["tp_ir"]) if cell.inverting else (m["tp_ir"], m["tp_if"])
        e_rise, e_fall = (e_if, e_ir) if cell.inverting else (e_ir, e_if)
        return {"fo4": (tplh + tphl) / 2, "tplh": tplh, "tphl": tphl, "trise": m["tr"],
                "tfall": m["tf"], "slew_in": (m["sin_r"] + m["sin_f"]) / 2,
                "e_rise": e_rise, "e_fall": e_fall, "energy": (e_rise + e_fall) / 2,
                "cin": (m["qin_r"] - m["qin_f"]) / 2 / v, "cin_r": m["qin_r"] / v,
                "cin_f": -m["qin_f"] / v, **_leak(self, cell, corner, m)}

    def nodeset(self, j, cell, v, nodes):
        """DC hint: every listed top-level node at its logic level with the source low."""
        x = {}
        for n, (src, stages) in nodes.items():
            val = x.get(src, 0.0)
            for _ in range(stages):
                val = v - val if cell.inverting else val
            x[n] = val
        return ".nodeset " + " ".join(f"v({j}_{n})={val:g}" for n, val in x.items())


@dataclass(frozen=True)
class FO4(Bench):
    """FO4 bench: ideal ramp -> shaper copy -> driver copy (FO4: the DUT + 3 copies) -> DUT ->
    4 copies. Copies on one node are one instance + a current-controlled current source drawing
    (k-1) times its input current (identical copies see identical voltages). The energy is what
    the DUT's own supply delivers (load charging included); cin is the charge through the input
    pin per swing / VDD (Miller included)."""
    ramp: float = 0.1e-9         # ideal-source 0-100 % ramp into the shaper
    name: str = "fo4"
    half: float = 1.0e-9         # window per edge (fo4_bench: longer for long chains)

    def deck(self, j, cell, corner):
        """Netlist cards and .meas bodies of job prefix j."""
        v = corner.vdd

        def copies(n, node, k):
            return [f"V{j}_{n} {node} {j}_{n}i 0", self.inst(j, cell, n, f"{j}_{n}i", f"{j}_{n}o"),
                    f"F{j}_{n} {node} 0 V{j}_{n} {k - 1}"]
        cards = [f"V{j}_src {j}_s 0 {self.pwl(v, self.ramp)}", f"V{j}_p {j}_vp 0 {v}",
                 f"V{j}_i {j}_d {j}_a 0",
                 self.inst(j, cell, "sh", f"{j}_s", f"{j}_i0"),
                 self.inst(j, cell, "dr", f"{j}_i0", f"{j}_d"),
                 *copies("dd", f"{j}_d", 3),
                 *self.dut(j, cell, f"{j}_a", f"{j}_y", f"{j}_vp"),
                 *copies("ld", f"{j}_y", 4),
                 self.nodeset(j, cell, v, {"i0": ("s", 1), "d": ("s", 2), "a": ("s", 2),
                                           "ddi": ("s", 2), "ddo": ("s", 3), "y": ("s", 3),
                                           "ldi": ("s", 3), "ldo": ("s", 4)})]
        return cards, self.measures(j, cell, corner)


def stage_count(cell):
    """Inverting stages of a one-input cell: its internal nets that drive a gate, plus one
    (an RC netlist's node pieces `net.tN` count as their net)."""
    s = read_subckts(cell.netlist)[cell.subckt.lower()]
    ports = {p.lower() for p in s.ports}
    gates = {card.split()[2].lower().split(".")[0] for card in s.body
             if card[:1] in "xXmM" and len(card.split()) > 5 and _FET.match(card.split()[5])}
    return len(gates - ports) + 1


def fo4_bench(cell):
    """The FO4 bench of a cell: 1 ns per edge, and 1 ns more per two stages beyond two (the
    shaper, driver and DUT copies of a 4-stage buffer take more than 1 ns at ss; the clkbuf
    search has 4-stage candidates)."""
    n = stage_count(cell)
    return FO4() if n <= 2 else FO4(half=1.0e-9 * math.ceil(n / 2))


@dataclass(frozen=True)
class Load(Bench):
    """One NLDM point: ideal input ramp with the given 20-80 % slew, capacitor load."""
    slew: float = 50e-12         # input 20-80 % transition, s
    cload: float = 10e-15        # F
    half: float = 1.0e-9

    @property
    def name(self):
        return f"s{self.slew * 1e12:g}ps_c{self.cload * 1e15:g}fF"

    def deck(self, j, cell, corner):
        v = corner.vdd
        ramp = self.slew / (SLEW_HI - SLEW_LO)
        cards = [f"V{j}_src {j}_s 0 {self.pwl(v, ramp)}", f"V{j}_p {j}_vp 0 {v}",
                 f"V{j}_i {j}_s {j}_a 0",
                 *self.dut(j, cell, f"{j}_a", f"{j}_y", f"{j}_vp"),
                 f"C{j}_l {j}_y 0 {self.cload:g}",
                 self.nodeset(j, cell, v, {"y": ("s", 1)})]
        return cards, self.measures(j, cell, corner)


@dataclass(frozen=True)
class LeakHigh(Bench):
    """Leakage with the input held at `level` (1: high; LeakLow below: low): the DUT alone,
    output open (its operating point: run_session)."""
    name: str = "leak_hi"
    half: float = 0.05e-9
    level: int = 1
    leak_dc = True

    def deck(self, j, cell, corner):
        v = corner.vdd
        return [f"V{j}_p {j}_vp 0 {v}", f"V{j}_a {j}_a 0 {v * self.level:g}",
                *self.dut(j, cell, f"{j}_a", f"{j}_y", f"{j}_vp")], \
            self.measures(j, cell, corner)

    def leak_terms(self, j):
        if self.level:
            return [], [f"i(V{j}_p)", f"i(V{j}_a)"]
        return [f"i(V{j}_a)"], [f"i(V{j}_p)"]

    def measures(self, j, cell, corner):
        return {"y": (f"find v({j}_y) at=0", "output at the starting point")}

    def reduce(self, cell, corner, m):
        return _leak(self, cell, corner, m)


LeakLow = LeakHigh(name="leak_lo", level=0)     # the input held low


def _leak(bench, cell, corner, m):
    """{"leak": W} from the operating point run_session adds for a leak_dc bench (checked
    against its VPWR-side reading); {} without one (another bench, or a sweep's point)."""
    if "leakp" not in m:
        return {}
    return {"leak": leakage.check_value(m["leakp"], m["leakq"], f"cell {cell.label}, corner "
                                        f"{corner.name}, bench {bench.name}")}


# ---------------------------------------------------------------- model library subset
def _section(lib, section):
    """Lines of `.lib section` ... `.endl` in the combined library."""
    lines, on = [], False
    for ln in Path(lib).read_text().splitlines():
        low = ln.strip().lower()
        if low.startswith(".lib ") and low.split()[1:2] == [section.lower()]:
            on = True
        elif on and low.startswith(".endl"):
            return lines
        elif on:
            lines.append(ln)
    raise BeltError(f"section {section} not found in model library", str(lib))


def _prune_fets(text, used):
    """models_fet.spice with only the sub-circuits in `used` ({name: [(w, l) in m]}) and, in
    those, only the size bins whose [lmin, lmax] x [wmin, wmax] cover a (w, l) in use."""
    out, keep, block = [], True, None

    def flush():
        nonlocal block
        if block is not None:
            b = " ".join(block).lower()
            rng = {k: float(v) for k, v in re.findall(r"\b([lw]m(?:in|ax))\s*=\s*(" + _NUM + ")", b)}
            ok = len(rng) < 4 or any(rng["lmin"] - 1e-12 <= l <= rng["lmax"] + 1e-12 and
                                     rng["wmin"] - 1e-12 <= w <= rng["wmax"] + 1e-12
                                     for w, l in sizes)
            if ok:
                out.extend(block)
            block = None
    sizes = []
    for ln in text.splitlines():
        low = ln.strip().lower()
        if block is not None and (low.startswith("+") or low.startswith("*")):
            block.append(ln)
            continue
        flush()
        if low.startswith(".subckt"):
            name = low.split()[1]
            keep, sizes = name in used, used.get(name, [])
        if not keep:
            if low.startswith(".ends"):
                keep = True
            continue
        if low.startswith(".model") and sizes:
            block = [ln]
        else:
            out.append(ln)
    flush()
    return "\n".join(out) + "\n"


# Files of the library section that define only devices no cell uses (bipolars, resistors,
# capacitors, the kit's specialized cells): a `lean` model copy leaves them out. Loading the
# section then takes half as long (ss: 0.08 s instead of 0.16 s), which counts where every
# leakage point of a flip-flop is a circuit of its own (belt.seqchar.leak_session).
LEAN_SKIP = re.compile(r"models_bjt|models_resistors|models_capacitors|specialized_cells|"
                       r"rescap/")


def model_lib(corner, used, wd, lean=False) -> Path:
    """A copy of the corner's library section under `wd` whose models_fet.spice keeps only the
    devices and size bins in use (each instance copies every bin: ~0.5 MB and much load time);
    lean: without the files LEAN_SKIP names."""
    lib = Path(corner.lib)
    lines = _section(lib, corner.section)
    what = (str(lib), lib.stat().st_mtime_ns, corner.section, sorted(used.items()))
    key = hashlib.sha256(repr(what + (("lean",) if lean else ())).encode()).hexdigest()[:12]
    path = wd / f"models_{corner.section}_{key}{'_lean' if lean else ''}.spice"
    if path.exists():
        return path
    out = [f"* {lib} section {corner.section}, models_fet.spice pruned to the devices in use "
           "(written by belt.characterize)"]
    for ln in lines:
        m = re.match(r"\s*\.include\s+\"?([^\"\s]+)", ln, re.I)
        if not m:
            out.append(ln)
            continue
        inc = (lib.parent / m.group(1)).resolve()
        if lean and LEAN_SKIP.search(m.group(1)):
            continue
        if inc.name == "models_fet.spice":
            sub = path.with_name(path.stem + "_fet.spice")
            sub.write_text(_prune_fets(inc.read_text(), used))
            inc = sub
        out.append(f'.include "{inc}"')
    path.write_text("\n".join(out) + "\n")
    return path


def _devices(text):
    """{subckt name: [(w, l) in m, per finger]} of every kit MOSFET call in a deck."""
    used = {}
    for ln in text.splitlines():
        tok = ln.split()
        if ln[:1] in "xX" and len(tok) > 5 and tok[5].lower().startswith("sky130_fd_pr__"):
            p = dict(kv.lower().split("=", 1) for kv in tok[6:] if "=" in kv)
            try:
                w, l, nf = float(p["w"]), float(p["l"]), float(p.get("nf", 1))
            except (KeyError, ValueError):
                continue
            used.setdefault(tok[5].lower(), set()).update({(w * 1e-6, l * 1e-6),
                                                           (w / nf * 1e-6, l * 1e-6)})
    return {k: sorted(v) for k, v in used.items()}


# ---------------------------------------------------------------- session
@dataclass
class Session:
    corner: Corner
    results: dict                # (cell label, bench name) -> {quantity: value}
    t_load: float                # s, ngspice netlist/model load
    t_sim: float                 # s, transient
    t_wall: float                # s, whole process
    jobs: int
    deck: Path
    cached: bool = False
    raw: dict = field(default_factory=dict)


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def _write_deck(corner, jobs, wd, prune=True):
    subs, seen = [], set()
    cards, meas, owner = [], {}, {}
    for k, (cell, bench) in enumerate(jobs):
        if cell.subckt.lower() not in seen:
            seen.add(cell.subckt.lower())
            subs.append(f"* {cell.label} from {cell.netlist}\n" + subckt_text(cell.netlist, cell.subckt))
        c, ms = bench.deck(f"j{k}", cell, corner)
        cards += [f"* job j{k}: {cell.label} {bench.name}"] + c
        for local, (body, human) in ms.items():
            meas[f"j{k}_{local}"] = body
            owner[f"j{k}_{local}"] = (k, local, human)
    tstop = max(b.tstop for _, b in jobs) + 0.05e-9   # margin: measurements at a bench's tstop
    wd.mkdir(parents=True, exist_ok=True)
    models = f".lib \"{corner.lib}\" {corner.section}"
    if prune:
        models = f".include \"{model_lib(corner, _devices(chr(10).join(subs)), wd)}\""
    text = "\n".join([
        f"* BELT characterization deck, corner {corner.name} ({corner.section}, {corner.vdd} V, "
        f"{corner.temp} C), {len(jobs)} jobs",
        models,
        f".temp {corner.temp}", ".option klu itl1=400", f"Vdd vdd 0 {corner.vdd}", *subs, *cards,
        *[f".meas tran {n} {b}" for n, b in meas.items()],
        ".control", "rusage all", "echo BELT_LOADED",
        f"tran {TSTEP_MAX / 5:g} {tstop:g} 0 {TSTEP_MAX:g}", *_leak_control(corner, jobs),
        "echo BELT_RAN", "rusage all", ".endc", ".end", ""])
    (wd / ".spiceinit").write_text(SPICEINIT)
    deck = wd / "char.sp"
    deck.write_text(text)
    return deck, text, owner


def _leak_control(corner, jobs):
    """Control lines of the leakage operating point of the leak_dc jobs (after the transient:
    the sources at their starting values): belt.leakage's options, then per job
    j<k>_leakp (where the current leaves the DUT) and j<k>_leakq (where it enters)."""
    lk = [(k, b) for k, (_, b) in enumerate(jobs) if b.leak_dc]
    if not lk:
        return []
    v, out = corner.vdd, ["destroy all", f"option {leakage.options()}", "op"]
    for k, b in lk:
        low, into = b.leak_terms(f"j{k}")
        out += [f"let j{k}_leakp = {leakage.power(v, f'j{k}', low)}",
                f"let j{k}_leakq = -{v:g} * ({' + '.join(into)})",
                f"print j{k}_leakp j{k}_leakq"]
    return out


def _who(jobs, corner, k, what=""):
    cell, bench = jobs[k]
    return f"cell {cell.label} ({cell.subckt}, {cell.netlist}), corner {corner.name}, bench {bench.name}" \
        + (f", measurement {what}" if what else "")


def cpus():
    return len(os.sched_getaffinity(0))


class SimFailed(BeltError):
    """ngspice aborted (no convergence, bad netlist)."""


class _Unattributed(SimFailed):
    """ngspice failed and its output names no job."""


def run_session(corner, jobs, workdir=None, cache=False, timeout=900, isolate=True,
                prune=True) -> Session:
    """Run every (cell, bench) job of one corner in ONE ngspice process; return the numbers.
    Raises BeltError naming cell, corner and measurement on any failure (never a NaN); when
    ngspice's message names no job, the jobs are bisected over fresh sessions to find the cell."""
    if not jobs:
        raise BeltError(f"corner {corner.name}: no jobs")
    if not Path(corner.lib).is_file():
        raise BeltError(f"corner {corner.name}: model library not found: {corner.lib}")
    wd = Path(workdir or BUILD / corner.name).resolve()
    if 0 < sum(b.leak_dc for _, b in jobs) < len(jobs):
        return _split_session(corner, jobs, wd, cache, timeout, isolate, prune)
    wd.mkdir(parents=True, exist_ok=True)
    with open(wd / ".lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)      # parallel workers: one writes the deck and runs it
        deck, text, owner = _write_deck(corner, jobs, wd, prune)
        key = hashlib.sha256((text + str(Path(corner.lib).stat().st_mtime_ns)).encode()).hexdigest()
        store = wd / "results.json"
        if cache and store.exists():
            d = json.loads(store.read_text())
            if d.get("key") == key:
                return _finish(corner, jobs, d["raw"], d["t_load"], d["t_sim"], d["t_wall"],
                               deck, cached=True)
        log, wall, _ = _ngspice(deck, corner, timeout, wd / "char.log")
        try:
            raw, t_load, t_sim = _parse(log, corner, jobs, owner, deck)
        except _Unattributed as e:
            if not isolate or len(jobs) == 1:
                raise SimFailed(e.message) from None
            bad = _isolate(corner, jobs, wd / "isolate")
            raise SimFailed(e.message.replace(f"corner {corner.name}:", "; ".join(
                _who(jobs, corner, k) for k in bad) + ":", 1)) from None
        store.write_text(json.dumps({"key": key, "raw": raw, "t_load": t_load, "t_sim": t_sim,
                                     "t_wall": wall}))
        return _finish(corner, jobs, raw, t_load, t_sim, wall, deck)


def partition(items, key):
    """{key(item): [items with that key]} in the order the keys first occur."""
    out = {}
    for x in items:
        out.setdefault(key(x), []).append(x)
    return out


def _split_session(corner, jobs, wd, cache, timeout, isolate, prune) -> Session:
    """A session whose jobs mix leakage operating points and transient benches, run as two:
    the transient benches in `wd`, the leakage jobs in `wd`/leak (an operating point at
    belt.leakage's gmin solved over the transient benches' circuits too took 12x as long at
    ss). One Session, raw values under the jobs' indices in `jobs`."""
    idx = partition(range(len(jobs)), lambda k: jobs[k][1].leak_dc)
    parts = [(idx[False], wd), (idx[True], wd / "leak")]
    done = [(idx, run_session(corner, [jobs[k] for k in idx], sub, cache, timeout, isolate,
                              prune)) for idx, sub in parts]
    raw = {}
    for idx, s in done:
        for name, v in s.raw.items():
            k, rest = re.fullmatch(r"j(\d+)_(.+)", name).groups()
            raw[f"j{idx[int(k)]}_{rest}"] = v
    (_, a), (_, b) = done
    return Session(corner, {**a.results, **b.results}, a.t_load + b.t_load, a.t_sim + b.t_sim,
                   a.t_wall + b.t_wall, len(jobs), a.deck, a.cached and b.cached, raw)


# CPU seconds of the ngspice processes run, per account (step, family): a thread names its
# account with `account()` before it runs sessions (belt.liberty's stats["cpu"])
_LEDGER, _LEDGER_LOCK, _ACCOUNT = {}, threading.Lock(), threading.local()


def account(step, family):
    """Charge the ngspice processes this thread runs from now on to (step, family)."""
    _ACCOUNT.key = (step, family)


def ledger(clear=False):
    """{(step, family): CPU s} charged so far (clear: and start again)."""
    with _LEDGER_LOCK:
        out = dict(_LEDGER)
        if clear:
            _LEDGER.clear()
    return out


def _ngspice(deck, corner, timeout, log_path):
    """ngspice -b on a deck in its own folder -> (output text, wall seconds, CPU seconds of
    the ngspice process, also charged to the thread's account); the output is kept in
    log_path."""
    t = time.monotonic()
    p, cpu = tools.run_cpu(["ngspice", "-b", deck.name], deck.parent,
                           f"corner {corner.name}: ngspice ({deck})", timeout,
                           env={**os.environ, "OMP_WAIT_POLICY": "PASSIVE"})
    log = p.stdout + "\n" + p.stderr
    log_path.write_text(log)
    key = getattr(_ACCOUNT, "key", ("other", "-"))
    with _LEDGER_LOCK:
        _LEDGER[key] = _LEDGER.get(key, 0.0) + cpu
    return log, time.monotonic() - t, cpu


def _isolate(corner, jobs, wd, idx=None):
    """Indices of the jobs that fail alone (bisection over fresh sessions)."""
    idx = list(range(len(jobs))) if idx is None else idx
    try:
        run_session(corner, [jobs[k] for k in idx], wd / f"n{len(idx)}_{idx[0]}",
                    isolate=False)
        return []
    except SimFailed:
        if len(idx) == 1:
            return idx
    except BeltError:            # another kind of failure: not what we are looking for
        return []
    h = len(idx) // 2
    return (_isolate(corner, jobs, wd, idx[:h]) +
            _isolate(corner, jobs, wd, idx[h:]))


def _finish(corner, jobs, raw, t_load, t_sim, wall, deck, cached=False):
    res = {}
    for k, (cell, bench) in enumerate(jobs):
        m = {local: raw[f"j{k}_{local}"] for local in bench.measures(f"j{k}", cell, corner)}
        if bench.leak_dc:
            m.update({x: raw[f"j{k}_{x}"] for x in ("leakp", "leakq")})
        res[(cell.label, bench.name)] = bench.reduce(cell, corner, m)
    return Session(corner, res, t_load, t_sim, wall, len(jobs), deck, cached, raw)


_FAIL = re.compile(r"(?:\.meas\S*\s+tran\s+|measure\s+)(j\d+_\w+)", re.I)


def _parse(log, corner, jobs, owner, deck):
    """ngspice output -> {meas name: value}; BeltError on errors, aborts or missing values."""
    def jobs_in(text):
        ks = sorted({int(k) for k in re.findall(r"\bx?j(\d+)_", text, re.I) if int(k) < len(jobs)})
        return "; ".join(_who(jobs, corner, k) for k in ks) or f"corner {corner.name}"

    fatal = [ln for ln in log.splitlines()
             if re.search(r"timestep too small|singular matrix|simulation\(s\) aborted|"
                          r"source stepping failed|"
                          r"iteration limit reached|unknown subckt|could not find|"
                          r"fatal|^error on line", ln, re.I)]
    if fatal or "BELT_RAN" not in log:
        why = "\n  ".join(fatal[:6]) or "ngspice stopped before the transient finished"
        what = "did not converge" if re.search(r"timestep|singular|gmin|source stepping|iteration",
                                               why, re.I) else "failed"
        who = jobs_in(" ".join(fatal))
        err = _Unattributed if who == f"corner {corner.name}" else SimFailed
        raise err(f"{who}: ngspice {what}\n  {why}\n  deck {deck}")
    raw = {}
    for n, v in re.findall(rf"^(j\d+_\w+)\s*=\s*({_NUM})", log, re.M | re.I):
        raw[n.lower()] = float(v)
    bad = set()
    for n in _FAIL.findall(log):
        bad.add(n.lower())
    bad |= {n for n in owner if n not in raw}
    if any(b.leak_dc for _, b in jobs):
        leakage.check_log(log, f"corner {corner.name}, deck {deck}")
        lost = [f"j{k}_{x}" for k, (_, b) in enumerate(jobs) if b.leak_dc
                for x in ("leakp", "leakq") if f"j{k}_{x}" not in raw]
        if lost:
            raise BeltError(f"corner {corner.name}: no leakage value {', '.join(lost[:4])}"
                            f"\n  deck {deck}")
    bad |= {n for n, v in raw.items() if not math.isfinite(v)}
    if bad:
        lines = [f"{_who(jobs, corner, owner[n][0], owner[n][2])} did not trigger"
                 for n in sorted(bad, key=lambda n: (owner[n][0], n))]
        raise BeltError("measurement failed: " + "\n  ".join(lines) + f"\n  deck {deck}")
    t = [float(x) for x in re.findall(rf"^Total elapsed time \(seconds\) = ({_NUM})", log, re.M)]
    load = float(re.search(rf"^Netlist loading time = ({_NUM})", log, re.M).group(1))
    t_sim = t[-1] - t[0] if len(t) >= 2 else float("nan")
    return raw, (t[0] if t else load), t_sim


def run_corners(corners, jobs, parallel=True, cache=False, root=None) -> dict:
    """One session per corner, corners in parallel processes. -> {corner name: Session}"""
    root = Path(root or BUILD)
    n = len(corners) if parallel else 1
    with ThreadPoolExecutor(max_workers=n) as ex:
        futs = {c.name: ex.submit(run_session, c, jobs, root / c.name, cache)
                for c in corners}
        return {n: f.result() for n, f in futs.items()}


# ---------------------------------------------------------------- library run and reports
FIXED = Load(slew=60e-12, cload=20e-15)   # the fixed-load point of the reports and the plot


def library_jobs(netlist=OUR_CDL, benches=(FO4(), FIXED, LeakLow, LeakHigh())):
    """Our cells and their nearest-drive kit cells, each bench on each. -> (jobs, pairs)"""
    ours = our_cells(netlist)
    kit = kit_cells()
    pairs = [(c, nearest_kit(c, kit)) for c in ours]
    cells = ours + list(dict.fromkeys(k for _, k in pairs if k))
    return [(c, fo4_bench(c) if isinstance(b, FO4) else b) for b in benches for c in cells], pairs


COLS = [("fo4", "FO4 ps", 1e12), ("tplh", "tpLH ps", 1e12), ("tphl", "tpHL ps", 1e12),
        ("trise", "rise ps", 1e12), ("tfall", "fall ps", 1e12), ("slew_in", "in slew ps", 1e12),
        ("energy", "E fJ", 1e15), ("cin", "Cin fF", 1e15), ("leak", "leak A0 nW", 1e9),
        ("leak_hi", "leak A1 nW", 1e9)]
CSV = COLS + [("e_rise", "E rise fJ", 1e15), ("e_fall", "E fall fJ", 1e15)]


def _with_leak_hi(r, label, bench):
    """The FO4 numbers of `label` plus its leakage with the input low and high (the LeakLow
    and LeakHigh benches)."""
    return dict(r[(label, bench.name)], leak=r[(label, LeakLow.name)]["leak"],
                leak_hi=r[(label, LeakHigh().name)]["leak"])


def recipe(corner, bench, command):
    """The measurement recipe, stated in words."""
    return (f"Command: `{command}`. Corner {corner.name}: `{corner.lib.name}` section "
            f"`{corner.section}`, VDD {corner.vdd:.2f} V, {corner.temp:g} C. Load FO4: the cell "
            f"drives 4 copies of itself; its input comes from a copy of itself that also drives 3 "
            f"more copies, fed by a third copy from an ideal {bench.ramp * 1e12:.0f} ps ramp. Delay "
            f"between 50 % crossings (FO4 = mean of tpLH and tpHL); rise, fall and input slew "
            f"between {SLEW_LO:.0%} and {SLEW_HI:.0%} of VDD. E = energy per output transition "
            f"drawn from the cell's own supply (FO4 load charging included), mean of the rise and "
            f"fall windows (the fall window can be negative: gate coupling returns charge). Cin = "
            f"charge through the input pin per input swing / VDD (FO4-loaded, Miller included). "
            f"Leakage = static power of the cell alone (output open) with its input low (A0) and "
            f"high (A1): an operating point after the transient at gmin {leakage.GMIN:g} S, read "
            f"where the current leaves the cell (VDD x the current out through VGND, VNB and the "
            f"input held low); the worst state is named per cell in the last table. Every "
            f"netlist is simulated as "
            f"written (CDL, no junction or wire capacitance); m= and nf= are expanded into "
            f"separate fingers as a layout extracts them. Kit cells (hd:) come from "
            f"`{KIT_CDL.name}`, M cards converted on the fly. Max time step {TSTEP_MAX * 1e12:g} "
            f"ps; all benches of the corner in one ngspice session.")


def report(session, pairs, command, bench=FO4()):
    """Markdown and CSV text of one corner: our cell beside the kit's nearest drive."""
    c, r = session.corner, session.results
    md = [f"# FO4 characterization, corner {c.name} ({c.vdd:.2f} V, {c.temp:g} C)", "",
          recipe(c, bench, command), "",
          "Each entry: ours / kit nearest drive.", "",
          f"Last column: mean delay with an ideal {FIXED.slew * 1e12:g} ps (20-80 %) input ramp "
          f"into a fixed {FIXED.cload * 1e15:g} fF load.", "",
          "| cell | kit cell | " + " | ".join(h for _, h, _ in COLS) + " | FO4 ours/kit | "
          f"tpd {FIXED.cload * 1e15:g} fF ps |",
          "|" + "---|" * (len(COLS) + 4)]
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(["corner", "cell", *(h.replace(" ", "_") for _, h, _ in CSV), "kit_cell",
                *("kit_" + h.replace(" ", "_") for _, h, _ in CSV)])
    worst = []
    for ours, kit in pairs:
        a = _with_leak_hi(r, ours.label, bench)
        b = _with_leak_hi(r, kit.label, bench) if kit else None
        worst.append((ours, kit, a, b))
        f = lambda x: f"{x:.3f}" if abs(x) < 1 else f"{x:.1f}"  # noqa: E731
        ent = [f"{f(a[k] * s)} / {f(b[k] * s)}" if b else f(a[k] * s) for k, _, s in COLS]
        ratio = f"{a['fo4'] / b['fo4']:.2f}" if b else "-"
        fx = [r.get((x.label, FIXED.name)) for x in (ours, kit) if x]
        fx = " / ".join(f"{d['fo4'] * 1e12:.1f}" for d in fx if d) or "-"
        md.append(f"| {ours.label} | {kit.label if kit else '-'} | " + " | ".join(ent)
                  + f" | {ratio} | {fx} |")
        w.writerow([c.name, ours.label, *(f"{a[k] * s:.4g}" for k, _, s in CSV),
                    kit.label if kit else "",
                    *((f"{b[k] * s:.4g}" for k, _, s in CSV) if b else [""] * len(CSV))])
    md += ["", "## Leakage: worst input state", "",
           "Static supply power at the DC point in each input state; worst = the larger.", "",
           "| cell | worst state | worst leak nW | kit cell | kit worst state | kit worst leak nW | "
           "worst ours/kit |", "|---|---|---|---|---|---|---|"]
    for ours, kit, a, b in worst:
        wa = max((a["leak"], "A0"), (a["leak_hi"], "A1"))
        wb = max((b["leak"], "A0"), (b["leak_hi"], "A1")) if b else None
        md.append(f"| {ours.label} | {wa[1]} | {wa[0] * 1e9:.3g} | {kit.label if kit else '-'} | "
                  + (f"{wb[1]} | {wb[0] * 1e9:.3g} | {wa[0] / wb[0]:.1f} |" if wb else "- | - | - |"))
    return "\n".join(md) + "\n", buf.getvalue()


def plot(sessions, pairs, path):
    """Delay vs drive, ours (solid markers) and kit (x), tt solid / ss dashed: FO4 on the left,
    the fixed load on the right."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import FixedLocator, NullLocator, ScalarFormatter
    fig, axes = plt.subplots(1, 2, figsize=(11, 4.5))
    colors = {"inv": "C0", "buf": "C1", "clkinv": "C2", "clkbuf": "C3"}
    drives = sorted({c.kind[1] for p in pairs for c in p if c})
    for ax, bench, title in ((axes[0], FO4(), "FO4 delay"),
                             (axes[1], FIXED, f"delay, {FIXED.slew * 1e12:g} ps in, "
                                              f"{FIXED.cload * 1e15:g} fF load")):
        for cname, s in sessions.items():
            ls = "-" if cname == "tt" else "--"
            for f in dict.fromkeys(o.kind[0] for o, _ in pairs):
                ps = [(o, k) for o, k in pairs if o.kind[0] == f]
                for which, mk, lab in ((0, "o", "BELT"), (1, "x", "hd")):
                    pts = sorted((p[which].kind[1], s.results[(p[which].label, bench.name)]["fo4"])
                                 for p in ps if p[which] and (p[which].label, bench.name) in s.results)
                    ax.plot([d for d, _ in pts], [t * 1e12 for _, t in pts], ls, marker=mk,
                            color=colors.get(f, "k"), alpha=1 if which == 0 else 0.45,
                            label=f"{lab} {f} {cname}")
        ax.set_xscale("log", base=2)
        ax.xaxis.set_major_locator(FixedLocator(drives))
        ax.xaxis.set_minor_locator(NullLocator())
        ax.set_xticklabels([str(d) for d in drives])
        ax.set_xlabel("drive strength")
        ax.set_ylabel("delay (mean of tpLH, tpHL), ps")
        ax.set_title(title + " (solid tt, dashed ss)", fontsize=10)
        ax.grid(True, alpha=0.3)
    axes[1].set_yscale("log")
    axes[1].yaxis.set_major_formatter(ScalarFormatter())
    axes[1].yaxis.set_minor_formatter(ScalarFormatter())
    axes[0].legend(fontsize=7, ncol=2)
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path, dpi=110)
    plt.close(fig)


# ---------------------------------------------------------------- commands
def cmd_char(a):
    """`belt char`: FO4 reports per corner (markdown + CSV) and the delay-vs-drive plot."""
    corners = [CORNERS[c] for c in a.corner]
    jobs, pairs = library_jobs(Path(a.netlist))
    sessions = run_corners(corners, jobs, parallel=not a.serial)
    out = Path(a.out_dir)
    out.mkdir(parents=True, exist_ok=True)
    command = "belt char" + (f" --corner {' '.join(a.corner)}" if a.corner != ["tt", "ss"] else "")
    for name, s in sessions.items():
        md, text = report(s, pairs, command)
        (out / f"char_{name}.md").write_text(md)
        (out / f"char_{name}.csv").write_text(text)
        print(f"{name}: {s.jobs} benches, load {s.t_load:.2f} s, transient {s.t_sim:.2f} s, "
              f"wall {s.t_wall:.2f} s -> {out}/char_{name}.md, .csv")
    if a.plot:
        plot(sessions, pairs, a.plot)
        print(f"plot -> {a.plot}")


def cmd_bench(a):
    """`belt bench`: wall time per corner, model load vs simulation, time per bench vector."""
    tools.pin_cpus(a.cpus)
    corners = [CORNERS[c] for c in a.corner]
    jobs, _ = library_jobs(Path(a.netlist))
    rows = []
    for r in range(a.repeat):
        t = time.monotonic()
        ss = run_corners(corners, jobs, parallel=not a.serial, root=BUILD / "bench")
        rows.append((time.monotonic() - t, ss))
    best = min(rows, key=lambda x: x[0])
    wall, ss = best
    nb = len({b.name for _, b in jobs})
    lines = [f"belt bench: {len(jobs)} bench vectors per corner ({len(jobs) // nb} cells, ours and "
             f"their kit cells, x {nb} benches: FO4, the fixed load, leakage with the input low "
             f"and high), corners {', '.join(a.corner)}, "
             f"{'serial' if a.serial else 'parallel'}, {cpus()} CPUs "
             f"(one ngspice thread each), "
             f"best of {a.repeat}",
             "| corner | model load s | transient s | ngspice wall s | per bench vector ms |",
             "|---|---|---|---|---|"]
    for n, s in ss.items():
        lines.append(f"| {n} | {s.t_load:.2f} | {s.t_sim:.2f} | {s.t_wall:.2f} | "
                     f"{s.t_sim / s.jobs * 1e3:.0f} |")
    lines.append(f"total wall (all corners, Python included): {wall:.2f} s"
                 + (f"; all runs: {', '.join(f'{w:.2f}' for w, _ in rows)}" if a.repeat > 1 else ""))
    print("\n".join(lines))


def add_commands(sub):
    """Register `char` and `bench` on the CLI's subparsers."""
    for name, fn, hlp in (("char", cmd_char, "FO4 characterization reports (ours beside the kit)"),
                          ("bench", cmd_bench, "time the characterization sessions")):
        s = sub.add_parser(name, help=hlp)
        s.add_argument("--netlist", default=str(OUR_CDL), help="library CDL")
        s.add_argument("--corner", nargs="+", default=["tt", "ss"], choices=sorted(CORNERS))
        s.add_argument("--serial", action="store_true", help="corners one after the other")
        if name == "char":
            s.add_argument("--out-dir", default=str(REPORTS))
            s.add_argument("--plot", default=str(BUILD / "delay_vs_drive.png"))
        else:
            s.add_argument("--cpus", help="run on these CPUs only, e.g. 0,1")
            s.add_argument("--repeat", type=int, default=1)
        s.set_defaults(func=fn)


# ---------------------------------------------------------------- table sweeps (one model load, many transients)
@dataclass(frozen=True)
class Point:
    """One transient of a sweep: input 20-80 % slew (s; one for all arcs, or a tuple per arc),
    the load of each arc (F, in arc order), the window after each input edge (s) and the
    maximum time step (s)."""
    slew: object
    loads: tuple
    half: float
    maxstep: float = TSTEP_MAX

    def slew_of(self, k):
        return self.slew[k] if isinstance(self.slew, tuple) else self.slew


def _pwl_vec(points):
    return " ".join(f"{t:g} {v:g}" for t, v in points)


@dataclass(frozen=True)
class Arc:
    """One timing arc of a sweep: `pin` of `cell` switches (rise at Bench.t0, fall half a
    window later), the other inputs sit at `side` ((pin, 0|1), ...), the output is
    `cell.outputs[0]`; `inv` (None: the cell's) says whether the output falls when `pin`
    rises. Instance k of a sweep: supply Vk{k}_p, input source Vk{k}_src through the sense
    source Vk{k}_i, side sources Vk{k}_<pin>, load Ck{k}_l."""
    cell: Cell
    pin: str
    side: tuple = ()
    inv: object = None

    @property
    def inverting(self):
        return self.cell.inverting if self.inv is None else self.inv

    def view(self):
        """The cell as the one-input Load bench sees this arc."""
        from dataclasses import replace
        return replace(self.cell, inputs=(self.pin,), inverting=self.inverting)

    def bench(self, pt, k):
        return Load(slew=pt.slew_of(k), cload=pt.loads[k], half=pt.half)

    def waves(self, corner, pt, k):
        """{source: PWL points} of one point."""
        v, ramp = corner.vdd, pt.slew_of(k) / (SLEW_HI - SLEW_LO)
        t0, t2 = Bench.t0, Bench.t0 + pt.half
        return {f"Vk{k}_src": [(0, 0), (t0, 0), (t0 + ramp, v), (t2, v), (t2 + ramp, 0)]}

    def tstop(self, pt, k):
        return Bench.t0 + 2 * pt.half

    def cards(self, corner, pt, k, sense=False):
        """Cards of instance k at point pt; sense: VGND and VNB through 0-V sources (a leakage
        deck: belt.leakage.ground), else on node 0 (a sweep's transients)."""
        v, j, c = corner.vdd, f"k{k}", self.cell
        gnd, gcards = leakage.ground(j) if sense else ({"VGND": "0", "VNB": "0"}, [])
        nets = {"VPWR": f"{j}_vp", "VPB": f"{j}_vp", **gnd,
                self.pin.upper(): f"{j}_a", c.outputs[0].upper(): f"{j}_y"}
        cards = [f"V{j}_p {j}_vp 0 {v}", *gcards,
                 f"V{j}_src {j}_s 0 pwl({_pwl_vec(self.waves(corner, pt, k)[f'V{j}_src'])})",
                 f"V{j}_i {j}_s {j}_a 0"]
        for pin, lvl in self.side:            # side input nodes and sources: <j>_s_<pin>
            nets[pin.upper()] = f"{j}_s_{pin.lower()}"
            cards.append(f"V{j}_s_{pin.lower()} {j}_s_{pin.lower()} 0 {v * lvl:g}")
        for o in c.outputs[1:]:
            nets[o.upper()] = f"{j}_o_{o.lower()}"
        missing = [p for p in c.ports if p.upper() not in nets]
        if missing:
            raise BeltError(f"cell {c.label}: arc {self.pin}: pins {missing} are not connected")
        return cards + [f"X{j}_dut " + " ".join(nets[p.upper()] for p in c.ports) +
                        f" {c.subckt}", f"C{j}_l {j}_y 0 1e-15"]

    def saves(self, k):
        return ([f"v(k{k}_a)", f"v(k{k}_y)", f"i(Vk{k}_p)", f"i(Vk{k}_i)"] +
                [f"i(Vk{k}_s_{p.lower()})" for p, _ in self.side])

    def measures(self, corner, pt, k):
        return {n: b for n, (b, _) in self.bench(pt, k).measures(f"k{k}", self.view(),
                                                                 corner).items()}

    def reduce(self, corner, pt, k, m):
        return self.bench(pt, k).reduce(self.view(), corner, m)

    def dc(self, corner, k, state):
        """Control lines that hold the inputs at `state` [(pin, 0|1)], the expression of the DC
        power read where the current leaves the cell (VGND, VNB and the inputs held low:
        belt.leakage) and, as its cross-check, the one read where it enters (VPWR and the
        inputs held high; the sense source Vk_i carries the input's current into the cell; a
        gate draws ~0, a diode not)."""
        v, lines, srcs, out = corner.vdd, [], [f"i(Vk{k}_p)"], []
        for pin, lvl in state:
            if pin == self.pin:
                lines.append(f"alter @Vk{k}_src[pwl] = [ 0 {v * lvl:g} 1 {v * lvl:g} ]")
                (srcs if lvl else out).append(f"-i(Vk{k}_i)")
            else:
                lines.append(f"alter Vk{k}_s_{pin.lower()} = {v * lvl:g}")
                (srcs if lvl else out).append(f"i(Vk{k}_s_{pin.lower()})")
        restore = [f"alter Vk{k}_s_{p.lower()} = {v * lvl:g}" for p, lvl in self.side]
        return (lines, leakage.power(v, f"k{k}", out), f"-{v:g} * ({' + '.join(srcs)})",
                restore)


FAST = 20e-12                    # s: ramp of the set-up edges of a clocked bench


@dataclass(frozen=True)
class ClockArc(Arc):
    """Clock-to-output arc of a positive-edge flip-flop (`pin` the clock, `data` its D).
    Per point, with the window h and the clock ramp r: a fast clock pulse with D = 0 sets the
    output to 0 (h to settle); D rises, and h later the measured clock rise (ramp r) makes the
    output rise, window [t1, t1 + h]; D falls, then the clock falls, and h later the second
    measured rise makes it fall, window [t2, t2 + h]. Data and the falling clock move outside
    both windows, so a window's supply energy is the clock edge's and the output's."""
    data: str = "D"

    def times(self, pt, k):
        h, r = pt.half, pt.slew_of(k) / (SLEW_HI - SLEW_LO)
        ti = Bench.t0
        low = ti + 2 * FAST + h                   # the set-up pulse is over
        t1 = low + 0.05e-9 + FAST + h             # D has been 1 for h
        t_cf = t1 + h + FAST + 0.05e-9            # the clock starts to fall (D already 0)
        t2 = t_cf + r + h                         # D has been 0 for h, the clock low for h
        return {"ti": ti, "low": low, "t1": t1, "t_cf": t_cf, "t2": t2, "end": t2 + h, "r": r}

    def waves(self, corner, pt, k):
        v, t = corner.vdd, self.times(pt, k)
        ti, r = t["ti"], t["r"]
        clk = [(0, 0), (ti, 0), (ti + FAST, v), (t["low"] - FAST, v), (t["low"], 0),
               (t["t1"], 0), (t["t1"] + r, v), (t["t_cf"], v), (t["t_cf"] + r, 0),
               (t["t2"], 0), (t["t2"] + r, v)]
        d0 = t["low"] + 0.05e-9
        dat = [(0, 0), (d0, 0), (d0 + FAST, v), (t["t1"] + pt.half, v),
               (t["t1"] + pt.half + FAST, 0)]
        return {f"Vk{k}_src": clk, f"Vk{k}_s_{self.data.lower()}": dat}

    def tstop(self, pt, k):
        return self.times(pt, k)["end"]

    def cards(self, corner, pt, k, sense=False):
        j, w = f"k{k}", self.waves(corner, pt, k)
        src = f"V{j}_s_{self.data.lower()}"
        base = Arc(self.cell, self.pin, ((self.data, 0),)).cards(corner, pt, k, sense)
        return [f"{src} {j}_s_{self.data.lower()} 0 pwl({_pwl_vec(w[src])})"
                if c.startswith(src + " ") else c for c in base]

    def saves(self, k):
        return [f"v(k{k}_a)", f"v(k{k}_y)", f"i(Vk{k}_p)", f"i(Vk{k}_i)"]

    def measures(self, corner, pt, k):
        v, t, j = corner.vdd, self.times(pt, k), f"k{k}"
        lo, hi, mid = SLEW_LO * v, SLEW_HI * v, DELAY_TH * v
        t1, t2, h = t["t1"], t["t2"], pt.half
        a, y = f"v({j}_a)", f"v({j}_y)"
        return {
            "tp_r": f"trig {a} val={mid} td={t1:g} rise=1 targ {y} val={mid} td={t1:g} rise=1",
            "tp_f": f"trig {a} val={mid} td={t2:g} rise=1 targ {y} val={mid} td={t2:g} fall=1",
            "tr": f"trig {y} val={lo} td={t1:g} rise=1 targ {y} val={hi} td={t1:g} rise=1",
            "tf": f"trig {y} val={hi} td={t2:g} fall=1 targ {y} val={lo} td={t2:g} fall=1",
            "sin_r": f"trig {a} val={lo} td={t1:g} rise=1 targ {a} val={hi} td={t1:g} rise=1",
            "sin_f": (f"trig {a} val={hi} td={t['t_cf']:g} fall=1 targ {a} val={lo} "
                      f"td={t['t_cf']:g} fall=1"),
            "q_r": f"integ i(V{j}_p) from={t1:g} to={t1 + h:g}",
            "q_f": f"integ i(V{j}_p) from={t2:g} to={t2 + h:g}",
            "qin_r": f"integ i(V{j}_i) from={t1:g} to={t1 + h:g}",
            "qin_f": f"integ i(V{j}_i) from={t1 + h:g} to={t2:g}",
            "end_r": f"find {y} at={t1 + h:g}",
            "end_f": f"find {y} at={t2 + h:g}"}

    def reduce(self, corner, pt, k, m):
        v = corner.vdd
        for key, want in (("end_r", v), ("end_f", 0.0)):
            if abs(m[key] - want) > 0.02 * v:
                raise BeltError(f"cell {self.cell.label}, corner {corner.name}: output "
                                f"{m[key]:.3f} V, not {want:.2f} V, at the end of the "
                                f"{pt.half * 1e9:g} ns window ({key}): wrong function or window "
                                "too short")
        return {"tplh": m["tp_r"], "tphl": m["tp_f"], "fo4": (m["tp_r"] + m["tp_f"]) / 2,
                "trise": m["tr"], "tfall": m["tf"], "slew_in": (m["sin_r"] + m["sin_f"]) / 2,
                "e_rise": -m["q_r"] * v, "e_fall": -m["q_f"] * v,
                "cin_r": m["qin_r"] / v, "cin_f": -m["qin_f"] / v,
                "cin": (m["qin_r"] - m["qin_f"]) / 2 / v}

    def windows(self, half):
        """(length s, final (clock, data, output) levels) of the rise and fall windows."""
        return ((half, (1, 1, 1)), (half, (1, 0, 0)))


@dataclass(frozen=True)
class IdleClockArc(ClockArc):
    """The clock of a flip-flop or clock gate toggling with the stored state unchanged (the
    clock pin's internal energy). Per point, with the window h and the clock ramp r: a clock
    pulse with fast edges, high for h / 2, with the data at `level` stores it (then h / 2 low
    to settle; a clock gate's latch is open while the clock is low); the measured clock rise
    (ramp r) at t1, window [t1, t1 + h]; the clock falls at t2 = t1 + h, window [t2, t2 + h].
    The data stays at `level` throughout, so a
    flip-flop's output stays at it and a clock gate's (enable low) stays low: checked before the
    measured rise and at the end of each window. `gate`: a clock gate (output = clock AND the
    latched enable)."""
    level: int = 0
    gate: bool = False

    def times(self, pt, k):
        h, r = pt.half, pt.slew_of(k) / (SLEW_HI - SLEW_LO)
        ti = Bench.t0
        low = ti + FAST + h / 2                  # the set-up pulse falls
        t1 = low + FAST + h / 2                  # and has settled
        t2 = t1 + h
        return {"ti": ti, "low": low, "t1": t1, "t2": t2, "end": t2 + h, "r": r}

    def waves(self, corner, pt, k):
        v, t = corner.vdd, self.times(pt, k)
        ti, r = t["ti"], t["r"]
        clk = [(0, 0), (ti, 0), (ti + FAST, v), (t["low"], v), (t["low"] + FAST, 0),
               (t["t1"], 0), (t["t1"] + r, v), (t["t2"], v), (t["t2"] + r, 0)]
        return {f"Vk{k}_src": clk,
                f"Vk{k}_s_{self.data.lower()}": [(0, v * self.level), (1, v * self.level)]}

    def measures(self, corner, pt, k):
        t, j, h = self.times(pt, k), f"k{k}", pt.half
        t1, t2 = t["t1"], t["t2"]
        return {"q_r": f"integ i(V{j}_p) from={t1:g} to={t1 + h:g}",
                "q_f": f"integ i(V{j}_p) from={t2:g} to={t2 + h:g}",
                "start": f"find v({j}_y) at={t1:g}",
                "end_r": f"find v({j}_y) at={t1 + h:g}",
                "end_f": f"find v({j}_y) at={t2 + h:g}"}

    def reduce(self, corner, pt, k, m):
        v = corner.vdd
        want = 0.0 if self.gate else v * self.level
        for key in ("start", "end_r", "end_f"):
            if abs(m[key] - want) > 0.02 * v:
                raise BeltError(f"cell {self.cell.label}, corner {corner.name}: output "
                                f"{m[key]:.3f} V, not {want:.2f} V, {key} ({pt.half * 1e9:g} ns "
                                f"windows) of the clock toggling with the data at {self.level}: "
                                "the state was not set or changed")
        return {"e_rise": -m["q_r"] * v, "e_fall": -m["q_f"] * v}

    def windows(self, half):
        """(length s, final (clock, data, output) levels) of the rise and fall windows."""
        out = 0 if self.gate else self.level
        return ((half, (1, self.level, out)), (half, (0, self.level, out)))


@dataclass
class Sweep:
    corner: Corner
    results: dict                # (arc index, point index) -> bench numbers; ("dc", arc, state) -> W
    t_load: float
    t_sim: float
    t_wall: float
    points: int
    deck: Path
    cached: bool = False
    raw: dict = field(default_factory=dict)


def sweep_deck(corner, arcs, points, dc_states, wd, gmin=leakage.GMIN):
    """Deck text of a sweep session: every arc's DUT once, then in .control one transient per
    point (sources and loads altered, models loaded once) or, in a deck without points, one
    leakage operating point per DC state (belt.leakage's options with `gmin`, each DUT's VGND
    and VNB through 0-V sources). The leakage points are a deck of their own so that the
    sweeps' circuits stay as they were: two 0-V sources more per instance changed the
    transients' time steps and moved table values by up to 0.4 % (inv_hvt_1 cell_rise, tt).
    dc_states: [[(pin, level), ...] per state] per arc."""
    if points and any(dc_states):
        raise BeltError(f"corner {corner.name}: a sweep with transients has no leakage points "
                        "(they are a deck of their own)")
    subs, seen = [], set()
    for a in arcs:
        if a.cell.subckt.lower() not in seen:
            seen.add(a.cell.subckt.lower())
            subs.append(f"* {a.cell.label} from {a.cell.netlist}\n"
                        + subckt_text(a.cell.netlist, a.cell.subckt))
    cards = []
    for k, a in enumerate(arcs):
        cards += [f"* arc k{k}: {a.cell.label} {a.pin}" + "".join(f" {p}={x}" for p, x in a.side)]
        cards += a.cards(corner, points[0] if points else Point(1e-10, (1e-15,) * len(arcs),
                                                                1e-9), k, sense=not points)
    ctl = [".control", "set noaskquit", "save " + " ".join(x for k, a in enumerate(arcs)
                                                             for x in a.saves(k))]
    for pi, pt in enumerate(points):
        for k, a in enumerate(arcs):
            ctl += [f"alter @{src}[pwl] = [ {_pwl_vec(w)} ]"
                    for src, w in a.waves(corner, pt, k).items()]
            ctl.append(f"alter Ck{k}_l = {pt.loads[k]:g}")
        tstop = max(a.tstop(pt, k) for k, a in enumerate(arcs)) + 0.05e-9
        ctl += [f"tran {pt.maxstep / 5:g} {tstop:g} 0 {pt.maxstep:g}", f"echo BELT_POINT {pi}"]
        for k, a in enumerate(arcs):
            ctl += [f"meas tran k{k}_{n} {b}" for n, b in a.measures(corner, pt, k).items()]
        ctl += [f"echo BELT_DONE {pi}", "destroy all"]
    if any(dc_states):      # every current of the operating point (the transients saved a few)
        ctl += ["save all", f"option {leakage.options(gmin)}"]
    for k, a in enumerate(arcs):
        restore = []
        for si, state in enumerate(dc_states[k]):
            lines, expr, cross, restore = a.dc(corner, k, state)
            ctl += lines + ["op", f"let belt_p = {expr}", f"let belt_q = {cross}",
                            f"echo BELT_DC {k} {si}", "print belt_p belt_q", "destroy all"]
        ctl += restore                            # the side inputs as the transients had them
    ctl += ["echo BELT_RAN", "rusage all", ".endc"]
    models = f".include \"{model_lib(corner, _devices(chr(10).join(subs)), wd)}\""
    return "\n".join([
        f"* BELT sweep deck, corner {corner.name} ({corner.section}, {corner.vdd} V, "
        f"{corner.temp} C), {len(arcs)} arcs x {len(points)} transients",
        models, f".temp {corner.temp}", f".option {SIM_OPTIONS}", *subs, *cards, *ctl,
        ".end", ""])


def _parse_sweep(log, corner, arcs, points, dc_states, deck, failed=None):
    """Sweep output -> raw measurements; BeltError naming the arc and point on a missing value
    (with `failed` a list: the indices of points whose transient stopped are put there)."""
    if "BELT_RAN" not in log:
        fatal = [ln for ln in log.splitlines() if re.search(
            r"timestep too small|singular matrix|aborted|fatal|error", ln, re.I)]
        raise SimFailed(f"corner {corner.name}: ngspice sweep stopped\n  "
                        + "\n  ".join(fatal[:6]) + f"\n  deck {deck}")
    res = {}
    for pi, body in re.findall(r"^BELT_POINT (\d+)\n(.*?)^BELT_DONE \1$", log, re.M | re.S):
        pi = int(pi)
        raw = {n.lower(): float(x) for n, x in
               re.findall(rf"^(k\d+_\w+)\s*=\s*({_NUM})", body, re.M | re.I)}
        for k, a in enumerate(arcs):
            m = {n: raw.get(f"k{k}_{n}") for n in a.measures(corner, points[pi], k)}
            miss = [n for n, x in m.items() if x is None or not math.isfinite(x)]
            if miss and failed is not None and re.search(r"timestep too small", log, re.I):
                failed.append(pi)
                break
            if miss:
                raise BeltError(f"cell {a.cell.label} ({a.cell.netlist}), corner {corner.name}, "
                                f"arc {a.pin}, slew {points[pi].slew_of(k) * 1e12:g} ps, load "
                                f"{points[pi].loads[k] * 1e15:g} fF: measurement "
                                f"{', '.join(miss)} failed\n  deck {deck}")
            res[(k, pi)] = m
    if dc_states and any(dc_states):
        leakage.check_log(log, f"corner {corner.name}, deck {deck}")
    for k, si, val, cross in re.findall(rf"^BELT_DC (\d+) (\d+)\n\s*belt_p\s*=\s*({_NUM})"
                                        rf"\n\s*belt_q\s*=\s*({_NUM})", log, re.M | re.I):
        res[("dc", int(k), int(si))] = leakage.check_value(
            float(val), float(cross), f"cell {arcs[int(k)].cell.label}, corner {corner.name}, "
            f"DC state {si}, deck {deck}")
    want = (len(points) - len(failed or [])) * len(arcs) + sum(len(s) for s in dc_states)
    if len(res) != want:
        raise BeltError(f"corner {corner.name}: sweep returned {len(res)} of {want} results "
                        f"(ngspice stopped early?)\n  deck {deck}")
    return res


def run_sweep(corner, arcs, points, workdir, cache=True, dc_states=None, timeout=3600,
              gmin=leakage.GMIN) -> Sweep:
    """All `points` of all `arcs` in ONE ngspice process: the models are loaded once and each
    point is its own transient (sources and loads altered between runs), so every transient
    lasts only as long as its own point needs. Results are cached on the deck text."""
    dc_states = dc_states or [[] for _ in arcs]
    wd = Path(workdir).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    with open(wd / ".lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        text = sweep_deck(corner, arcs, points, dc_states, wd, gmin)
        deck = wd / "sweep.sp"
        deck.write_text(text)
        (wd / ".spiceinit").write_text(SPICEINIT)
        key = hashlib.sha256((text + str(Path(corner.lib).stat().st_mtime_ns)).encode()).hexdigest()
        store = wd / "results.json"
        if cache and store.exists():
            d = json.loads(store.read_text())
            if d.get("key") == key and "raw" in d:
                raw = _unjson(d["raw"])
                return Sweep(corner, _reduce(corner, arcs, points, raw), d["t_load"], d["t_sim"],
                             d["t_wall"], len(points), deck, cached=True, raw=raw)
        log, wall, _ = _ngspice(deck, corner, timeout, wd / "sweep.log")
        failed = []
        res = _parse_sweep(log, corner, arcs, points, dc_states, deck, failed)
        res = {k: v for k, v in res.items() if k[0] == "dc" or k[1] not in failed}
        for pi in failed:
            # ngspice's "timestep too small" inside one transient: that point alone again,
            # with smaller maximum steps (a finer, not a looser, simulation)
            for shrink in (0.5, 0.25):
                pt = replace(points[pi], maxstep=max(points[pi].maxstep * shrink, 1e-13))
                try:
                    sub = run_sweep(corner, arcs, [pt], wd / f"retry{pi}_{shrink:g}", cache,
                                    timeout=timeout)
                except SimFailed:
                    continue
                res.update({(k, pi): sub.raw[(k, 0)] for k in range(len(arcs))})
                break
            else:
                raise SimFailed(f"corner {corner.name}: point {pi} (slew "
                                f"{points[pi].slew_of(0) * 1e12:g} ps) stopped at every time "
                                f"step tried\n  deck {deck}")
        tl = re.search(rf"^Netlist loading time = ({_NUM})", log, re.M)
        te = re.findall(rf"^Total elapsed time \(seconds\) = ({_NUM})", log, re.M)
        t_load = float(tl.group(1)) if tl else float("nan")
        t_sim = float(te[-1]) - t_load if te else float("nan")
        store.write_text(json.dumps({"key": key, "raw": _tojson(res), "t_load": t_load,
                                     "t_sim": t_sim, "t_wall": wall}))
        return Sweep(corner, _reduce(corner, arcs, points, res), t_load, t_sim, wall,
                     len(points), deck, raw=res)


def _reduce(corner, arcs, points, raw):
    """Raw sweep measurements -> Load-bench numbers per (arc, point); DC values as they are."""
    out = {}
    for key, m in raw.items():
        if key[0] == "dc":
            out[key] = m
        else:
            k, pi = key
            out[key] = arcs[k].reduce(corner, points[pi], k, m)
    return out


def _tojson(res):
    return [[list(k), v] for k, v in res.items()]


def _unjson(items):
    return {tuple(k): v for k, v in items}


# ---------------------------------------------------------------- constraint searches (inside ngspice)
@dataclass(frozen=True)
class Search:
    """One constraint search (setup or hold): the cards of instance prefix `j` with the data
    source `source`, whose PWL times move linearly with tau (`moving`: ((t at tau 0, dt/dtau,
    v), ...)); `measures` {name: .meas body} do not depend on tau; `margin` an ngspice
    expression over those names, > 0 exactly when the candidate passes; the boundary lies in
    [lo, hi] (lo failing, hi passing); `guess` (tau, step): start at that tau instead of the
    range's ends and step away from it (step, 2 step, 4 step, ... within [lo, hi]) until one
    candidate fails and one passes."""
    label: str
    cell: Cell
    j: str
    cards: tuple
    source: str
    moving: tuple
    measures: tuple              # ((name, body), ...)
    margin: str
    lo: float
    hi: float
    tstop: float
    guess: tuple = ()
    fp_width: float = 0.0        # s: FP_WIDTH when 0 (the caller scales it with the cell)
    floor: bool = False          # lo is the smallest tau there is (a pulse as short as its
                                 # ramp): it is simulated first, and when it passes it is the
                                 # answer (nothing below it is tried)


# One search per ngspice process: searches sharing a circuit advance together and every
# instance pays for every other's time points. dlclkp_4 at ss_n40C_1v28, 36 searches, the same
# rounds: 59 s CPU with 1 search per circuit; 63 / 66 / 74 / 88 / 118 s with 2 / 3 / 4 / 6 / 12
# sharing one clock waveform; 108 s with 4 of different clock slews.
# s: a search ends with its bracket (fail, pass) within 2 x this: 4 ps, against the remeasure
# margin of max(5 %, 10 ps) and 2 ps between the two benches (2 ps: one transient more per search)
SEARCH_TOL = 2e-12
STEP_ROUNDS, BRACKET_ROUNDS = 40, 60     # transients at most in each phase of a search
# s: brackets wider than this are halved; narrower ones cut at the false-position point. Far
# from the boundary the margin is flat (the output switched or not), so the line through a
# wide bracket's ends says little: from the whole range at ss_n40C_1v28 false position alone
# took 16.8 transients a search against 11 for bisection.
FP_WIDTH = 64e-12


def _search_control(s, k, tol, maxstep):
    """The .control lines of one search (echoing BELT_SEARCH k). First candidates: the range's
    ends, or the guess and then steps away from it (doubling) until one fails and one passes;
    a `floor` search tries lo first and stops there when it passes.
    Then candidates inside the bracket (lo fails, hi passes) until it is within 2 tol, each at
    the bracket's false-position point (the zero of the margin's line through the two ends;
    the midpoint while the bracket is wider than fp_width, or when the last two candidates did
    not halve it) moved by tol towards the far end, or at 2 tol from the near end when that
    point lies within 1.5 tol of it: a right estimate closes the bracket in two transients."""
    j = s.j
    lo_, hi_ = f"{s.lo:g}", f"{s.hi:g}"
    fp = s.fp_width or FP_WIDTH

    def v(n):
        return f"{j}_{n}"

    def run(pre):
        """Control lines: the data source at tau = x, one transient, measures, margin g."""
        out, pts = [], []
        for i, (t0, dt, val) in enumerate(s.moving):
            if dt:
                out.append(f"let {v(f'p{i}')} = {t0:.6g} + {dt:.6g} * {v('x')}")
                pts.append(f"$&{v(f'p{i}')} {val:g}")
            else:
                pts.append(f"{t0:g} {val:g}")
        out.append(f"alter @{s.source}[pwl] = [ {' '.join(pts)} ]")
        out.append(f"tran {maxstep / 5:g} {s.tstop:g} 0 {maxstep:g}")
        out += [f"meas tran {n} {b}" for n, b in s.measures]
        # the transient's plot is not needed once its margin is read: freed (the 24 searches of
        # dfxtp_1's plane points at ss_n40C_1v28 in one process: 7.9 s CPU so, 8.1 s keeping
        # every plot; 11.3 s as 24 processes)
        out += [f"let {v('g')} = {s.margin}", f"let {v('n')} = {v('n')} + 1", "destroy all"]
        return [pre + x for x in out]

    def keep(pre):       # the candidate x into the bracket: a pass is its new hi, a fail lo
        return [pre + x for x in (f"if ({v('g')} gt 0)", f"  let {v('hi')} = {v('x')}",
                                  f"  let {v('ghi')} = {v('g')}", f"  let {v('ps')} = 1", "else",
                                  f"  let {v('lo')} = {v('x')}", f"  let {v('glo')} = {v('g')}",
                                  f"  let {v('fl')} = 1", "end")]
    ctl = [f"let {v(n)} = 0" for n in ("g", "x", "n", "st", "fl", "ps", "kk", "z", "cur")]
    ctl += [f"let {v(f'p{i}')} = 0" for i in range(len(s.moving))]
    # no candidate yet: lo "passes" and hi "fails" until simulated (the checks below then fail)
    ctl += [f"let {v('lo')} = {lo_}", f"let {v('hi')} = {hi_}", f"let {v('glo')} = 1",
            f"let {v('ghi')} = -1", f"let {v('w1')} = 1", f"let {v('w2')} = 1"]
    if not s.guess:
        body = [x for end in ((hi_,) if s.floor else (lo_, hi_))
                for x in [f"let {v('x')} = {end}", *run(""), *keep("")]]
    else:
        c, step = s.guess
        body = [f"let {v('x')} = {min(max(c, s.lo), s.hi):g}", *run(""), *keep(""),
                f"let {v('st')} = {step:g}",
                f"while ({v('fl')} + {v('ps')} lt 2) and ({v('kk')} lt {STEP_ROUNDS})",
                f"  if ({v('ps')} gt 0)", f"    let {v('x')} = {v('hi')} - {v('st')}",
                f"    if ({v('x')} lt {lo_})", f"      let {v('x')} = {lo_}", "    end",
                "  else", f"    let {v('x')} = {v('lo')} + {v('st')}",
                f"    if ({v('x')} gt {hi_})", f"      let {v('x')} = {hi_}", "    end", "  end",
                *run("  "), *keep("  "),
                f"  if ({v('fl')} + {v('ps')} lt 2) and (({v('x')} le {lo_}) or "
                f"({v('x')} ge {hi_}))", f"    let {v('kk')} = {STEP_ROUNDS}", "  end",
                f"  let {v('st')} = 2 * {v('st')}", f"  let {v('kk')} = {v('kk')} + 1", "end"]
    if s.floor:          # the floor first; when it passes, lo = hi = the floor, glo < 0
        ctl += [f"let {v('x')} = {lo_}", *run(""), *keep(""), f"if ({v('ps')} gt 0)",
                f"  let {v('lo')} = {lo_}", f"  let {v('glo')} = -1", "else",
                *["  " + x for x in body], "end"]
    else:
        ctl += body
    ctl += [f"let {v('kk')} = 0",
            f"while ({v('hi')} - {v('lo')} gt {2 * tol:g}) and ({v('glo')} le 0) and "
            f"({v('ghi')} gt 0) and ({v('kk')} lt {BRACKET_ROUNDS})",
            f"  let {v('cur')} = {v('hi')} - {v('lo')}",
            f"  if ({v('cur')} gt 0.5 * {v('w2')}) or ({v('cur')} gt {fp:g})",
            f"    let {v('z')} = ({v('lo')} + {v('hi')}) / 2",
            "  else",
            f"    let {v('z')} = {v('lo')} + {v('cur')} * {v('glo')} / ({v('glo')} - {v('ghi')})",
            "  end", f"  let {v('w2')} = {v('w1')}", f"  let {v('w1')} = {v('cur')}",
            f"  if ({v('z')} - {v('lo')} le {v('hi')} - {v('z')})",
            f"    let {v('x')} = {v('z')} + {tol:g}",
            f"    if ({v('z')} - {v('lo')} le {1.5 * tol:g})",
            f"      let {v('x')} = {v('lo')} + {2 * tol:g}", "    end",
            "  else", f"    let {v('x')} = {v('z')} - {tol:g}",
            f"    if ({v('hi')} - {v('z')} le {1.5 * tol:g})",
            f"      let {v('x')} = {v('hi')} - {2 * tol:g}", "    end", "  end",
            f"  if ({v('x')} lt {v('lo')} + {tol / 2:g})",
            f"    let {v('x')} = {v('lo')} + {tol / 2:g}", "  end",
            f"  if ({v('x')} gt {v('hi')} - {tol / 2:g})",
            f"    let {v('x')} = {v('hi')} - {tol / 2:g}", "  end",
            *run("  "), *keep("  "), f"  let {v('kk')} = {v('kk')} + 1", "end",
            f"echo BELT_SEARCH {k} $&{v('lo')} $&{v('hi')} $&{v('glo')} $&{v('ghi')} $&{v('n')}"]
    return ctl


_PWL = re.compile(r"^(V\S+) (\S+ \S+) pwl\((.*)\)$")


def _circuits(searches):
    """Searches in groups that can share one circuit: the same cell and cards but for the PWL
    values of their voltage sources -> [[index, ...], ...] in order of first appearance."""
    groups = {}
    for k, s in enumerate(searches):
        shape = (s.cell.netlist, s.cell.subckt, s.j,
                 tuple(f"{m.group(1)} {m.group(2)} pwl" if (m := _PWL.match(c)) else c
                       for c in s.cards))
        groups.setdefault(shape, []).append(k)
    return list(groups.values())


def _search_deck(corner, searches, tol, maxstep, wd):
    """One deck for searches of one circuit (_circuits): its cards once (the first search's),
    then per search its sources' PWL values (alter) and its control lines (_search_control)."""
    first = searches[0]
    sub = subckt_text(first.cell.netlist, first.cell.subckt)
    ctl = [".control", "set noaskquit"]
    for k, s in enumerate(searches):
        ctl.append(f"* search {k}: {s.label}")
        for card in s.cards:
            m = _PWL.match(card)
            if m:
                ctl.append(f"alter @{m.group(1)}[pwl] = [ {m.group(3)} ]")
        ctl += _search_control(s, k, tol, maxstep)
    ctl += ["echo BELT_RAN", "rusage all", ".endc"]
    models = f".include \"{model_lib(corner, _devices(sub), wd)}\""
    return "\n".join([f"* BELT constraint searches, corner {corner.name}, {len(searches)} "
                      f"searches of {first.cell.label}", models, f".temp {corner.temp}",
                      f".option {SEARCH_OPTIONS}", sub, *first.cards, *ctl, ".end", ""])


def run_searches(corner, searches, workdir, tol=SEARCH_TOL, maxstep=100e-12, cache=True,
                 timeout=3600):
    """Every search to a bracket of 2 tol: the smallest passing tau. Searches of one circuit
    (_circuits: e.g. every search of one cell at one corner) run one after the other in one
    ngspice process (_search_deck), which loads the models once. A search whose bracket does
    not end failing / passing and within 2 tol is an error. -> ({label: tau s}, [(t_load s,
    t_sim s, transients, CPU s, searches) per ngspice process])."""
    wd = Path(workdir).resolve()
    out, stats = {}, []
    for g, idx in enumerate(_circuits(searches)):
        grp = [searches[k] for k in idx]
        gd = wd / f"g{g}"
        gd.mkdir(parents=True, exist_ok=True)
        with open(gd / ".lock", "w") as lk:
            fcntl.flock(lk, fcntl.LOCK_EX)
            text = _search_deck(corner, grp, tol, maxstep, gd)
            deck = gd / "search.sp"
            deck.write_text(text)
            (gd / ".spiceinit").write_text(SPICEINIT)
            key = hashlib.sha256((text + str(Path(corner.lib).stat().st_mtime_ns)).encode()
                                 ).hexdigest()
            store = gd / "results.json"
            if cache and store.exists() and json.loads(store.read_text()).get("key") == key:
                d = json.loads(store.read_text())
            else:
                log, wall, cpu = _ngspice(deck, corner, timeout, gd / "search.log")
                rows = re.findall(rf"^BELT_SEARCH (\d+) ({_NUM}) ({_NUM}) ({_NUM}) ({_NUM}) "
                                  rf"({_NUM})", log, re.M)
                if "BELT_RAN" not in log or [int(r[0]) for r in rows] != list(range(len(grp))):
                    fatal = [ln for ln in log.splitlines() if re.search(
                        r"timestep too small|singular|aborted|fatal|error", ln, re.I)][:6]
                    stop = grp[min(len(rows), len(grp) - 1)]
                    raise SimFailed(f"corner {corner.name}: constraint search {stop.label} "
                                    f"stopped ({len(rows)} of {len(grp)} searches of the deck "
                                    "done)\n  " + "\n  ".join(fatal) + f"\n  deck {deck}")
                tl = re.search(rf"^Netlist loading time = ({_NUM})", log, re.M)
                te = re.findall(rf"^Total elapsed time \(seconds\) = ({_NUM})", log, re.M)
                d = {"key": key, "rows": [[float(x) for x in r[1:]] for r in rows],
                     "t_load": float(tl.group(1)) if tl else 0.0,
                     "t_sim": float(te[-1]) - (float(tl.group(1)) if tl else 0) if te else 0.0,
                     "cpu": cpu}
                store.write_text(json.dumps(d))
        stats.append((d["t_load"], d["t_sim"], int(sum(r[4] for r in d["rows"])), d["cpu"],
                      len(grp)))
        for s, (lo, hi, glo, ghi, n) in zip(grp, d["rows"]):
            where = (f"cell {s.cell.label}, corner {corner.name}, search {s.label}: tau "
                     f"{lo * 1e9:g} ns must fail and {hi * 1e9:g} ns pass")
            if s.floor and glo < 0 < ghi and abs(lo - s.lo) + abs(hi - s.lo) < 1e-15:
                out[s.label] = s.lo          # the floor passes
                continue
            if glo > 0 or ghi <= 0:
                raise BeltError(f"{where}, got {int(glo > 0)}, {int(ghi > 0)} after {int(n)} "
                                f"transients (range {s.lo * 1e9:g} .. {s.hi * 1e9:g} ns; deck "
                                f"{deck})")
            if hi - lo > 2 * tol + 1e-14:
                raise BeltError(f"{where} within {2 * tol * 1e12:g} ps, still "
                                f"{(hi - lo) * 1e12:.2f} ps apart after {int(n)} transients "
                                f"(deck {deck})")
            out[s.label] = hi
    return out, stats
