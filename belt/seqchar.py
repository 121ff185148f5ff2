"""Characterization and Liberty of the cells belt.liberty's one-input NLDM engine leaves out:
multi-input combinational cells (every input's arc with the other inputs at the values that let
it through) and sequential cells (flip-flops: clock-to-Q tables, setup/hold constraint tables
found by search in ngspice, an ff group; clock gates: CLK -> GCLK tables, GATE setup/hold,
clock-gating attributes). Benches run on the Magic C-extracted netlists with the
belt.characterize engine (Corner, Bench, run_session, its cache); numbers go into Liberty cell
groups written here.

Interface for belt.liberty:
    handles(spec_cell) -> bool
    library_groups(corners, sim, work, cache) -> {corner: (template lines, [cell group texts])}
    groups(corner, spec cells, sim, results) -> (template lines, [cell group texts])

Recipes (all thresholds as the library's: delays 50 %-50 %, transitions 20-80 %):
- arcs: NLDM tables (liberty.LIB_SLEWS x the cell's loads), ideal input ramp, the other inputs tied to the
  first vector (in truth-table order) for which this input changes the output;
- clock-to-Q (flip-flops): D set 1 ns before the measured clock edge, Q starting at the opposite
  value; internal energy = VPWR energy over the edge minus C_load V^2 / 2 when Q rises;
- constraints (3x3: clock transition x data transition, CON_SLEWS): from the DC point, an
  initialising clock pulse latches the state opposite to the one the checked edge must produce
  (setup: the data at d0 from the start; hold: the data at d1, then d0 HOLD_GAP after the pulse),
  which settles SETTLE_STATE before any data or clock ramp; the data edge d0 -> d1 has its 50 % at
  tau before (setup) / after (hold) the clock's 50 %; the clock stays high max(CHECK_HIGH,
  CHECK_HIGH_X x the nominal delay); pass = the output past 50 % in the right direction at 1.1 x
  the nominal clock-to-output delay (the 10 % degradation rule) and still right (within 10 % of
  the rail) just before the clock falls; a clock gate that must stay off: no glitch above 10 %
  of VDD while the clock is high; tau: the smallest passing, to 4 ps, by a search in ngspice
  (constraint_search);
- pin capacitance: input charge per swing / VDD (clock: the measured clock edge; data and
  other inputs: their arc or a toggle with the clock low);
- leakage: VPWR power after the inputs and state have settled, per input (and state) vector.
"""
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from . import LIBRARY, cell_name
from . import characterize as ch
from . import leakage
from . import views
from .errors import BeltError

NS, PF, PJ, NW = 1e-9, 1e-12, 1e-12, 1e-9
CON_SLEWS = (0.01, 0.122, 0.651)        # ns: constraint tables, clock and data transitions
CON_LOAD = 0.0037                       # pF on the output during the constraint search
SEARCH = {"setup": (-0.5e-9, 1.5e-9), "hold": (-0.9e-9, 1.0e-9)}   # tau ranges searched
DEGRADE = 1.1                           # output past 50 % at 1.1 x the nominal delay
CON_TEMPLATE = "belt_constraint_3x3"
T_INIT, T_RISE = 0.2e-9, 2.2e-9         # first (initialising) clock edge; the measured ramp start
HIGH = 1.0e-9                           # clock high phase after the measured edge
# Constraint benches (Check). The state before the checked edge settles SETTLE_STATE (x scale)
# before any data or clock ramp: with the data set to d0 only 1 ns before the clock's 50 %
# whatever the ramps, dlclkp_4 at ss_n40C_1v28 (hold, GATE rising, clock 0.01 ns, data
# 0.651 ns) had 0.58 ns to latch d0 before the next data ramp began and held +119 ps; settled,
# -555 ps (0.5 / 1 / 2 / 4 ns: -550 / -555 / -556 / -557 ps).
SETTLE_STATE = 2.0e-9
HOLD_GAP = 0.5e-9                       # hold: the data to d0 this long after the pulse (x scale)
# The clock stays high max(CHECK_HIGH, CHECK_HIGH_X x nominal delay) after the checked edge's
# 50 %: at the cold corners a clock gate's latch near its hold boundary resolves late (GCLK
# rises 1.0-1.2 ns after the clock, dlclkp_4 ss_n40C_1v28 as above), so the boundary depends on
# that time: -555 / -540 / -533 / -526 / -519 ps for 1 / 1.5 / 2 / 3 / 5 ns. belt remeasure's
# bench keeps the clock high by the same rule.
CHECK_HIGH, CHECK_HIGH_X = 2.0e-9, 4.0
CON_SLEWS_S = tuple(x * NS for x in CON_SLEWS)


def handles(sc):
    """A spec cell for this module: more than one input or state holding."""
    if isinstance(sc, Entry):
        return True
    return len(sc.inputs) != 1 or views.is_sequential(sc)


@dataclass
class Entry:
    """A cell described in code (the kit's, for the comparison): ports, kind and roles, or the
    output's truth table (first input = MSB) for a combinational one."""
    name: str
    short: str
    inputs: tuple
    outputs: tuple
    seq: tuple = ("comb", None)
    table: tuple = ()


_KIND = {}


def _truth(sc):
    return list(sc.table) if isinstance(sc, Entry) else views.truth_table(sc)[sc.outputs[0]]


def kind(sc):
    """('comb', None) or (sequential kind, roles) from the switch-level derivation."""
    if isinstance(sc, Entry):
        return sc.seq
    key = (sc.name, sc.text)
    if key not in _KIND:
        if not views.is_sequential(sc):
            _KIND[key] = ("comb", None)
        else:
            k, roles, _ = views.sequential_function(sc)
            if k not in ("dff_posedge", "icg_posedge"):
                raise BeltError(f"cell {sc.short}: no characterization recipe for {k}")
            _KIND[key] = (k, roles)
    return _KIND[key]


# ---------------------------------------------------------------- combinational arcs
def sensitizing(sc):
    """{input: (side levels {pin: 0/1}, inverting)} for a combinational cell's single output."""
    tt = _truth(sc)
    n = len(sc.inputs)
    out = {}
    for k, pin in enumerate(sc.inputs):
        bit = 1 << (n - 1 - k)
        for v in range(len(tt)):
            if not v & bit and tt[v] != tt[v | bit]:
                side = {p: (v >> (n - 1 - i)) & 1 for i, p in enumerate(sc.inputs) if p != pin}
                out[pin] = (side, tt[v] == 1)
                break
        else:
            raise BeltError(f"cell {sc.short}: output does not depend on {pin}")
    return out


def _arc_cell(cell, pin, inverting, label=None):
    return replace(cell, label=label or f"{cell.label}:{pin}", inputs=(pin,), inverting=inverting)


def _nldm():
    return ch.Load


@dataclass(frozen=True)
class Arc(_nldm()):
    """One NLDM point of one input's arc: belt.liberty's NLDM bench with the other inputs tied
    (`side`: ((pin, 0/1), ...)); no leakage point (the gates' leakage comes from Leak)."""
    side: tuple = ()
    leak_dc = False

    def inst(self, j, cell, n, i, o, vp="vdd"):
        a, y = self.pins(cell)
        nets = {a.upper(): i, y.upper(): o, "VPWR": vp, "VPB": vp, "VGND": "0", "VNB": "0"}
        nets.update({p.upper(): ("vdd" if v else "0") for p, v in self.side})
        return f"X{j}_{n} " + " ".join(nets[p.upper()] for p in cell.ports) + f" {cell.subckt}"


def arc_point(slew, load, side=()):
    """Table point bench (SI units), the window as belt.liberty's (1 ns + 50 ns per pF)."""
    return Arc(slew=slew, cload=load, half=slew / (ch.SLEW_HI - ch.SLEW_LO) + 1e-9 + 5e4 * load,
               side=tuple(sorted(side.items())))


LEAK_SETTLE = 1e-3          # leakage: the last input step, then this long (gear, step up to
                            # LEAK_SETTLE / 20) before the node voltages that steer the DC
                            # point are read: at -40 C a latch's inner nodes still drift by half
                            # after 2 us (with ngspice's default gmin, which this transient keeps)


@dataclass(frozen=True)
class Leak(ch.Bench):
    """Leakage of one input (and stored) state: the inputs stepped through `steps` ((pin
    levels), each 1 ns) and held LEAK_SETTLE in a transient that sets the state, then the
    state's point at the last levels with belt.leakage's options (run by leak_session)."""
    steps: tuple = ()
    tag: str = ""
    half: float = 1.0e-9
    state: bool = False          # a stored state (flip-flop, clock gate): GSHUNT at the point

    @property
    def name(self):
        return f"leak_{self.tag}"

    @property
    def tstop(self):
        return len(self.steps) * 1e-9 + LEAK_SETTLE

    def nets(self, j, cell):
        gnd, _ = leakage.ground(j)
        nets = {"VPWR": f"{j}_vp", "VPB": f"{j}_vp", **gnd}
        nets.update({p.upper(): f"{j}_{p}" for p in cell.inputs})
        nets.update({o.upper(): f"{j}_o_{o}" for o in cell.outputs})
        return nets

    def deck(self, j, cell, corner, dc=False):
        """Cards of the state-setting transient, or (dc) of the operating point: sources at
        the last levels."""
        v = corner.vdd
        cards = [f"V{j}_p {j}_vp 0 {v}", *leakage.ground(j)[1]]
        for p in cell.inputs:
            if dc:
                cards.append(f"V{j}_{p} {j}_{p} 0 {v * dict(self.steps[-1])[p]:g}")
                continue
            pts = []
            for k, st in enumerate(self.steps):
                lv = v * dict(st)[p]
                pts += [f"{k * 1e-9 + (0.05e-9 if k else 0):g} {lv:g}",
                        f"{(k + 1) * 1e-9:g} {lv:g}"]
            cards.append(f"V{j}_{p} {j}_{p} 0 pwl({' '.join(pts)})")
        nets = self.nets(j, cell)
        cards.append(f"X{j}_dut " + " ".join(nets.get(p.upper(), f"{j}_n_{p}") for p in cell.ports)
                     + f" {cell.subckt}")
        return cards, self.measures(j, cell, corner)

    def voltages(self, j, cell):
        """{name in the DC deck: node expression} of every node whose voltage the transient's
        end gives: the cell's internal nodes and its outputs."""
        out = {f"X{j}_dut.{n}": f"v(x{j}_dut.{n})"
               for n in leakage.nodes(ch.subckt_text(cell.netlist, cell.subckt), cell.ports)}
        out.update({f"{j}_o_{o}": f"v({j}_o_{o})" for o in cell.outputs})
        return out

    def measures(self, j, cell, corner):
        """The operating point's power read where the current leaves the cell (VGND, VNB, the
        inputs held low) and, as its cross-check, where it enters (VPWR, the inputs held high)."""
        last = dict(self.steps[-1])
        out = [f"i(V{j}_{p})" for p in cell.inputs if not last[p]]
        into = [f"i(V{j}_p)"] + [f"i(V{j}_{p})" for p in cell.inputs if last[p]]
        return {"p": (leakage.power(corner.vdd, j, out), "DC power, where it leaves the cell"),
                "q": (f"-{corner.vdd:g} * ({' + '.join(into)})", "DC power, where it enters")}

    def reduce(self, cell, corner, m):
        return {"leak": leakage.check_value(m["p"], m["q"], f"cell {cell.label}, corner "
                                            f"{corner.name}, leakage state {self.tag}")}


# ---------------------------------------------------------------- sequential benches
def _pwl(points):
    return "pwl(" + " ".join(f"{t:g} {v:g}" for t, v in points) + ")"


def _ramp(slew):
    return slew / (ch.SLEW_HI - ch.SLEW_LO)


@dataclass(frozen=True)
class Clocked(ch.Bench):
    """A clocked sequence on a flip-flop or clock gate (clock pin `clock`, data `data`, output
    `out`): an initialising clock pulse at T_INIT (fast), data set to `d0`, then to `d1` at `t_d`
    (50 %, ramp from `dslew`), the measured clock rise with its 50 % at T0 (ramp from `cslew`),
    high for HIGH, then low. Measures at the output; the sub-classes pick what they need."""
    cslew: float = 50e-12
    dslew: float = 50e-12
    cload: float = CON_LOAD * PF
    d0: int = 0
    d1: int = 1
    t_d: float = 1.5e-9
    clock: str = "CLK"
    data: str = "D"
    out: str = "Q"
    settle: float = 1.0e-9
    d_init: int = -1              # data during the initialising pulse (-1: d0), then d0 at T0-1ns
    scale: float = 1.0            # stretches the fixed set-up times (slow corners)
    pad: float = 0.0              # moves the session's end time only (see _run_one)

    @property
    def t_rise(self):
        """Start of the measured clock ramp (after the initialising pulse has settled)."""
        return T_INIT + self.scale * (T_RISE - T_INIT) + 2 * 5e4 * self.cload

    @property
    def T0(self):
        """The measured clock edge's 50 % time."""
        return self.t_rise + _ramp(self.cslew) / 2

    @property
    def t_fall(self):
        """Start of the clock's falling ramp: the clock has been fully high for HIGH (+ 50 ns
        per pF of load, as belt.liberty's windows)."""
        return self.t_rise + _ramp(self.cslew) + self.scale * HIGH + 5e4 * self.cload

    @property
    def tstop(self):
        return self.t_fall + _ramp(self.cslew) + self.settle + 5e4 * self.cload + self.pad

    @property
    def t_state(self):
        """When the data goes from d_init to d0 (d_init set and not d0)."""
        return self.T0 - self.scale * 1e-9

    def deck(self, j, cell, corner):
        v = corner.vdd
        rc, rd, f = _ramp(self.cslew), _ramp(self.dslew), 20e-12
        hi = T_INIT + self.scale * 1e-9 + 5e4 * self.cload
        clk = [(0, 0), (T_INIT, 0), (T_INIT + f, v), (hi, v), (hi + f, 0),
               (self.t_rise, 0), (self.t_rise + rc, v), (self.t_fall, v),
               (self.t_fall + rc, 0)]
        td0 = self.t_d - rd / 2
        if self.d_init < 0 or self.d_init == self.d0:
            dat = [(0, v * self.d0), (td0, v * self.d0), (td0 + rd, v * self.d1)]
        else:                           # the state before the edge opposite to d0
            tp = self.t_state
            dat = [(0, v * self.d_init), (tp, v * self.d_init), (tp + f, v * self.d0),
                   (td0, v * self.d0), (td0 + rd, v * self.d1)]
        nets = {"VPWR": f"{j}_vp", "VPB": f"{j}_vp", "VGND": "0", "VNB": "0",
                self.clock.upper(): f"{j}_c", self.data.upper(): f"{j}_d",
                self.out.upper(): f"{j}_y"}
        cards = [f"V{j}_p {j}_vp 0 {v}", f"V{j}_cs {j}_cs 0 {_pwl(clk)}",
                 f"V{j}_i {j}_cs {j}_c 0", f"V{j}_d {j}_d 0 {_pwl(dat)}",
                 f"X{j}_dut " + " ".join(nets.get(p.upper(), f"{j}_n_{p}") for p in cell.ports)
                 + f" {cell.subckt}", f"C{j}_l {j}_y 0 {self.cload:g}"]
        return cards, self.measures(j, cell, corner)


@dataclass(frozen=True)
class ClockToQ(Clocked):
    """Clock-to-output arc at one (clock transition, load): the output goes to d1 at T0 (data
    set 1 ns before); everything is measured before the clock falls."""
    settle: float = 0.0

    def deck(self, j, cell, corner):
        return Clocked.deck(replace(self, t_d=self.T0 - 1e-9), j, cell, corner)

    @property
    def name(self):
        return f"cq{self.d1}_s{self.cslew * 1e12:g}ps_c{self.cload * 1e15:g}fF"

    def measures(self, j, cell, corner):
        v = corner.vdd
        e = "rise" if self.d1 else "fall"
        lo, hi, mid = ch.SLEW_LO * v, ch.SLEW_HI * v, ch.DELAY_TH * v
        t1 = self.t_rise
        tr = (f"trig v({j}_y) val={lo} rise=1 targ v({j}_y) val={hi} rise=1" if self.d1 else
              f"trig v({j}_y) val={hi} fall=1 targ v({j}_y) val={lo} fall=1")
        return {
            "tp": (f"trig v({j}_c) val={mid} rise=2 targ v({j}_y) val={mid} {e}=1",
                   "clock to output"),
            "tr": (tr + f" td={t1 - 0.05e-9:g}", "output transition"),
            "q": (f"integ i(V{j}_p) from={t1:g} to={self.t_fall:g}", "supply charge, clock rise"),
            "qc": (f"integ i(V{j}_i) from={t1 - 0.01e-9:g} to={self.t_fall:g}",
                   "clock input charge, rise"),
            "q0": (f"find v({j}_y) at={t1:g}", "output before the edge"),
            "q1": (f"find v({j}_y) at={self.t_fall:g}", "output after the edge"),
        }

    def reduce(self, cell, corner, m):
        v = corner.vdd
        if abs(m["q0"] - v * (1 - self.d1)) > 0.02 * v or abs(m["q1"] - v * self.d1) > 0.02 * v:
            raise BeltError(f"cell {cell.label}, corner {corner.name}, bench {self.name}: output "
                            f"{m['q0']:.3f} V -> {m['q1']:.3f} V, not {1 - self.d1} -> {self.d1}")
        return {"tp": m["tp"], "tr": m["tr"], "e": -m["q"] * v, "cin": m["qc"] / v}


@dataclass(frozen=True)
class Check(Clocked):
    """One candidate of a constraint search: the data edge d0 -> d1 at tau before (setup) or
    after (hold) the clock's 50 % at T0; `tref` the nominal clock-to-output delay. For a clock
    gate (gate=True) the output is GCLK. -> {"pass": 0/1}."""
    mode: str = "setup"
    tau: float = 0.0
    tref: float = 200e-12
    gate: bool = False

    @property
    def name(self):
        return (f"{self.mode}{self.d1}_c{self.cslew * 1e12:g}_d{self.dslew * 1e12:g}_"
                f"t{self.tau * 1e15:.0f}")

    @property
    def t_state(self):
        """The state before the checked edge is set: HOLD_GAP after the end of the
        initialising pulse (which latched d0 for setup, d1 for hold) the data is at d0."""
        return T_INIT + self.scale * (1e-9 + HOLD_GAP) + 5e4 * self.cload + 20e-12

    @property
    def t_rise(self):
        """The measured clock ramp starts once the state has settled: SETTLE_STATE (x scale)
        after t_state, before the earliest data ramp of either mode's range (the slowest data
        ramp of CON_SLEWS) and before the clock ramp."""
        early = max(SEARCH["setup"][1], -SEARCH["hold"][0]) * self.scale
        rc, rd = _ramp(self.cslew), _ramp(max(self.dslew, *CON_SLEWS_S))
        return self.t_state + self.scale * SETTLE_STATE + max(rc / 2, early + rd / 2) - rc / 2

    @property
    def t_fall(self):
        """Start of the clock's fall: max(CHECK_HIGH, CHECK_HIGH_X x tref) after T0."""
        return self.T0 + max(CHECK_HIGH, CHECK_HIGH_X * self.tref)

    def deck(self, j, cell, corner):
        t_d = self.T0 - self.tau if self.mode == "setup" else self.T0 + self.tau
        me = replace(self, t_d=t_d, d_init=self.d0 if self.mode == "setup" else self.d1)
        return Clocked.deck(me, j, cell, corner)

    def expected(self):
        """(value right after the edge, value held until the clock falls)."""
        if self.gate:                    # GCLK = CLK & the enable latched at the rising edge
            want = self.d1 if self.mode == "setup" else self.d0
            return want, want
        want = self.d1 if self.mode == "setup" else self.d0
        return want, want

    def measures(self, j, cell, corner):
        t_late = self.t_fall - 0.1e-9
        return {"a": (f"find v({j}_y) at={self.T0 + DEGRADE * self.tref:g}",
                      "output at 1.1 tref"),
                "b": (f"find v({j}_y) at={t_late:g}", "output before the clock falls"),
                "mx": (f"max v({j}_y) from={self.T0 - 0.1e-9:g} to={t_late:g}", "output max")}

    def reduce(self, cell, corner, m):
        v = corner.vdd
        first, held = self.expected()
        if first:
            ok = m["a"] > 0.5 * v and m["b"] > 0.9 * v
        elif self.gate:
            ok = m["mx"] < 0.1 * v             # a clock gate that stays off: no glitch
        else:
            ok = m["a"] < 0.5 * v and m["b"] < 0.1 * v
        return {"pass": int(ok)}


# ---------------------------------------------------------------- the library run
def _cells(sim, scells):
    return [(sc, sim[sc.name]) for sc in scells if handles(sc)]


def _seq_leak(cell, roles):
    """Leakage states of a sequential cell: the state set through the clock, then every
    (clock, data) level."""
    c, d = roles["clock"], roles["data"]
    out = []
    for q in (0, 1):
        for cv in (0, 1):
            for dv in (0, 1):
                steps = (((c, 0), (d, q)), ((c, 1), (d, q)), ((c, cv), (d, q)), ((c, cv), (d, dv)))
                out.append((cell, Leak(steps=steps, tag=f"q{q}c{cv}d{dv}", state=True)))
    return out


def _run_one(corner, jobs, wd, cache):
    return ch.run_session(corner, jobs, wd, cache, isolate=False)


def leak_session(corner, jobs, wd, cache=True, gmin=leakage.GMIN):
    """Leakage jobs (Leak benches) of one corner -> {(label, bench name): numbers}. Two ngspice
    runs: a transient (gear, the time step growing to LEAK_SETTLE / 20 once the inputs are still)
    that sets every job's state at ngspice's default gmin, then per job a circuit of its own
    (lean models, belt.leakage's options with `gmin`; GSHUNT for a state-holding job) at the
    last input levels: the nodes that transient left within belt.leakage.RAIL of a rail held
    (`.ic`) for its initial point, then released and integrated (gear) to belt.leakage.HOLD.
    The power is read at the end; it must have settled (the point before within
    belt.leakage.SETTLED) and every held node must still be within 10 % of VDD of its value
    (the same state)."""
    import hashlib
    import json
    wd = Path(wd).resolve()
    wd.mkdir(parents=True, exist_ok=True)
    v = corner.vdd
    subs, seen, cards, meas, volts = {}, set(), [], {}, {}
    for k, (cell, bench) in enumerate(jobs):
        if cell.subckt.lower() not in seen:
            seen.add(cell.subckt.lower())
            subs[cell.subckt.lower()] = ch.subckt_text(cell.netlist, cell.subckt)
        j = f"j{k}"
        cards += bench.deck(j, cell, corner)[0]
        meas[k] = {f"{j}_{n}": b for n, (b, _) in bench.measures(j, cell, corner).items()}
        volts[k] = bench.voltages(j, cell)
    tstop = max(b.tstop for _, b in jobs)
    used = ch._devices("\n".join(subs.values()))
    models = ch.model_lib(corner, used, wd)
    tran = "\n".join([f"* BELT leakage states, corner {corner.name}", f'.include "{models}"',
                      f".temp {corner.temp}", ".option klu itl1=400 method=gear",
                      *subs.values(), *cards, *[f".meas tran j{k}_v{i} find {e} at={tstop:g}"
                                                for k, vs in volts.items() for i, e in
                                                enumerate(vs.values())],
                      ".control", f"tran 10p {tstop:g} 0 {LEAK_SETTLE / 20:g}", "echo BELT_RAN",
                      ".endc", ".end", ""])
    key = hashlib.sha256((tran + leakage.options(gmin, True)).encode()).hexdigest()
    store = wd / "results.json"
    if cache and store.exists() and json.loads(store.read_text()).get("key") == key:
        raw = json.loads(store.read_text())["raw"]
    else:
        (wd / ".spiceinit").write_text(ch.SPICEINIT)
        (wd / "leak.sp").write_text(tran)
        log, _, _ = ch._ngspice(wd / "leak.sp", corner, 1800, wd / "leak.log")
        end = {n.lower(): float(x) for n, x in
               re.findall(rf"^(j\d+_v\d+)\s*=\s*({ch._NUM})", log, re.M | re.I)}
        missing = [f"j{k}_v{i}" for k, vs in volts.items() for i in range(len(vs))
                   if f"j{k}_v{i}" not in end]
        if "BELT_RAN" not in log or missing:
            raise BeltError(f"corner {corner.name}: leakage transient failed ({missing[:3]}, {wd})")
        lean = ch.model_lib(corner, used, wd, lean=True)
        ctl, held = ["* BELT leakage points: one circuit per state", ".control"], {}
        hold = leakage.HOLD
        for k, (cell, bench) in enumerate(jobs):
            got = {name: end[f"j{k}_v{i}"] for i, name in enumerate(volts[k])}
            held[k] = {n: x for n, x in got.items() if x < leakage.RAIL or x > v - leakage.RAIL}
            card = leakage.initial(held[k])
            (wd / f"dc{k}.sp").write_text("\n".join([
                f"* BELT leakage point {k}: {cell.label} {bench.name}, corner {corner.name}",
                f'.include "{lean}"', f".temp {corner.temp}",
                f".option klu itl1=400 method=gear {leakage.options(gmin, bench.state)}",
                subs[cell.subckt.lower()], *bench.deck(f"j{k}", cell, corner, dc=True)[0],
                *([card] if card else []), ".end", ""]))
            ctl += [f"source dc{k}.sp", f"tran {hold / 100:g} {hold:g} 0 {hold / 10:g}",
                    "let belt_n = length(time) - 1",
                    *[f"let {n} = {b}" for n, b in meas[k].items()], f"echo BELT_JOB {k}",
                    *[f"print {n}[belt_n] {n}[belt_n - 1]" for n in meas[k]],
                    *[f"print v({n})[belt_n]" for n in held[k]], "destroy all", "remcirc"]
        (wd / "leak_dc.sp").write_text("\n".join(ctl + ["echo BELT_RAN", ".endc", ".end", ""]))
        log, _, _ = ch._ngspice(wd / "leak_dc.sp", corner, 1800, wd / "leak_dc.log")
        leakage.check_log(log, f"corner {corner.name}, decks {wd}/dc*.sp")
        raw, bad = {}, []
        for k, body in re.findall(r"^BELT_JOB (\d+)\n(.*?)(?=^BELT_JOB |^BELT_RAN)", log,
                                  re.M | re.S):
            k = int(k)
            vals = {(n.lower(), int(back or 0)): float(x) for n, back, x in re.findall(
                rf"^(\S+?)\[belt_n(?: - (1))?\]\s*=\s*({ch._NUM})", body, re.M)}
            who = f"{jobs[k][0].label} {jobs[k][1].name}"
            for n in meas[k]:
                x, prev = vals.get((n.lower(), 0)), vals.get((n.lower(), 1))
                if x is None or prev is None:
                    continue
                raw[n.lower()] = x
                if n.endswith("_p") and abs(x - prev) > leakage.SETTLED * abs(x) + 1e-22:
                    bad.append(f"{who}: {n} {prev:.4g} then {x:.4g} W: not settled at "
                               f"{hold:g} s")
            bad += [f"{who}: {n} {x:.3g} V held, {vals.get((f'v({n.lower()})', 0), math.nan):.3g} "
                    "V at the end: another state"
                    for n, x in held[k].items()
                    if not abs(vals.get((f"v({n.lower()})", 0), math.nan) - x) <= 0.1 * v]
        missing = [n for k in meas for n in meas[k] if n.lower() not in raw]
        if "BELT_RAN" not in log or missing:
            raise BeltError(f"corner {corner.name}: leakage point failed ({missing[:3]}, {wd})")
        if bad:
            raise BeltError(f"corner {corner.name}: leakage points: {'; '.join(bad[:3])} ({wd})")
        store.write_text(json.dumps({"key": key, "raw": raw}))
    out = {}
    for k, (cell, bench) in enumerate(jobs):
        m = {n: raw[f"j{k}_{n}".lower()] for n in bench.measures(f"j{k}", cell, corner)}
        out[(cell.label, bench.name)] = bench.reduce(cell, corner, m)
    return out


def run(tasks, cache):
    """[(corner, jobs, workdir)] -> [Session], nproc single-threaded sessions at a time."""
    with ThreadPoolExecutor(max(1, ch.cpus())) as ex:
        futs = [ex.submit(_run_one, c, jobs, wd, cache) for c, jobs, wd in tasks]
        return [f.result() for f in futs]


TREF_1X = 0.35e-9                       # nominal delay for which the bench's set-up times fit


def scale_of(tref):
    """How much a constraint bench's set-up times and search range stretch at a slow corner
    (delays longer than TREF_1X), so the state is settled and the range holds the boundary."""
    return max(1.0, tref / TREF_1X)


def _search(corner, sc, cell, roles, gate, mode, d1, cs, dsl, tref, j):
    """A characterize.Search from the Check bench: the data source's PWL times are linear in
    tau (found from the bench at tau 0 and 1 ns), the pass test is Check.reduce's."""
    sc_ = scale_of(tref)
    b0 = Check(cslew=cs * NS, dslew=dsl * NS, d0=1 - d1, d1=d1, mode=mode, tau=0.0, tref=tref,
               gate=gate, clock=roles["clock"], data=roles["data"], out=sc.outputs[0], settle=0.0,
               scale=sc_)
    c0, ms = b0.deck(j, cell, corner)
    c1, _ = replace(b0, tau=1e-9).deck(j, cell, corner)
    diff = [k for k, (x, y) in enumerate(zip(c0, c1)) if x != y]
    src = f"V{j}_d"
    if len(diff) != 1 or not c0[diff[0]].startswith(src + " "):
        raise BeltError(f"cell {cell.label}: the {mode} bench moves more than its data source")

    def pts(card):
        nums = [float(x) for x in card.split("pwl(", 1)[1].rstrip(")").split()]
        return list(zip(nums[0::2], nums[1::2]))
    p0, p1 = pts(c0[diff[0]]), pts(c1[diff[0]])
    moving = tuple((t0, (t1 - t0) / 1e-9, v) for (t0, v), (t1, _) in zip(p0, p1))
    v = corner.vdd
    first, _ = b0.expected()

    def least(x, y):
        return f"(({x}) - (({x}) gt ({y})) * (({x}) - ({y})))"
    if first:        # Check.reduce's test as one number, > 0 exactly when it passes
        margin = least(f"{j}_a - {0.5 * v:g}", f"{j}_b - {0.9 * v:g}")
    elif gate:
        margin = f"{0.1 * v:g} - {j}_mx"
    else:
        margin = least(f"{0.5 * v:g} - {j}_a", f"{0.1 * v:g} - {j}_b")
    lo, hi = (x * sc_ for x in SEARCH[mode])
    # the transient ends where the clock starts to fall: every measure is over by then
    # (Check.measures: t_fall - 0.1 ns), the falling edge and its settling are not needed
    return ch.Search(f"{cell.label} {mode} d{d1} c{cs:g} d{dsl:g}", cell, j, tuple(c0), src,
                     moving, tuple((f"{j}_{n}", body) for n, (body, _) in ms.items()), margin,
                     lo, hi, b0.t_fall, fp_width=ch.FP_WIDTH * sc_)


ANCHORS = ((0, 0), (2, 0), (0, 2))     # (clock, data) slew indices searched over the full range
# s (x scale): the first step away from a guess. From the plane of the anchors (the tables are
# that plane within 25 ps at ss_n40C_1v28: the boundary moves with the ramps' 50 % points);
# from the cell before it in its family (the committed tables of dfxtp_2 are dfxtp_1's within
# 12 ps, median 1 ps; dlclkp_2 is dlclkp_1's plane within 4 ps at the median).
GUESS_STEP = 8e-12
FOLLOW_STEP = 4e-12


def _plane(points):
    """tau = c + a x rc + b x rd through three (rc, rd, tau) -> function (rc, rd) -> tau."""
    (x0, y0, z0), (x1, y1, z1), (x2, y2, z2) = points
    det = (x1 - x0) * (y2 - y0) - (x2 - x0) * (y1 - y0)
    a = ((z1 - z0) * (y2 - y0) - (z2 - z0) * (y1 - y0)) / det
    b = ((x1 - x0) * (z2 - z0) - (x2 - x0) * (z1 - z0)) / det
    return lambda x, y: z0 + a * (x - x0) + b * (y - y0)


def constraint_search(corners, scells, sim, cq, work, cache, slews=CON_SLEWS, stats=None):
    """{corner: {(cell label, mode, data edge, clock slew ns, data slew ns): tau s}}: the
    smallest passing tau of each constraint (within 2 characterize.SEARCH_TOL), by a search
    inside ngspice (characterize.run_searches), every (corner, family) in parallel. In a family
    (dfxtp, dlclkp) the cells run in the order of their drive. The first: the ANCHORS points of
    each table over the whole range, the others from the plane through them in the clock and
    data ramps. Each next cell: its anchors from the cell before it, its other points from its
    own plane plus that cell's distance from its plane at the same point. A guess only starts
    the search (characterize.Search), so the answers are each search's, within the same 2
    SEARCH_TOL. cq {corner: {(label, output edge, clock slew ns): nominal delay s}}; stats: a
    list that gets each ngspice process's (t_load, t_sim, transients, CPU s, searches)."""
    from .liberty import family
    chains = {}
    for sc in scells:
        k, roles = kind(sc)
        if k == "comb":
            continue
        cell = sim[sc.name]
        chains.setdefault(family(cell), []).append((sc, cell, roles, k == "icg_posedge"))
    tasks = []
    for corner in corners:
        for fam, members in chains.items():
            chain = []
            for sc, cell, roles, gate in sorted(members, key=lambda m: (m[1].kind[1], m[1].label)):
                specs = []
                for mode in ("setup", "hold"):
                    for d1 in (1, 0):
                        want = d1 if mode == "setup" else 1 - d1
                        for i, cs in enumerate(slews):
                            tref = cq[corner][(cell.label, 1 if gate else want, cs)]
                            for jj, dsl in enumerate(slews):
                                specs.append(((cell.label, mode, d1, cs, dsl), (i, jj),
                                              _search(liberty_corner(corner), sc, cell, roles,
                                                      gate, mode, d1, cs, dsl, tref, "s")))
                chain.append((cell.label, specs))
            tasks.append((corner, fam, chain))
    # longest first: the slowest corners (set-up times and range stretched by scale_of), the
    # longest families
    tasks.sort(key=lambda t: -max(s.hi for _, sp in t[2] for _, _, s in sp) * len(t[2]))
    full = len(slews) == 3                        # 3x3 tables: points beyond the anchors
    anchors = ANCHORS if full else tuple((i, i) for i in range(len(slews)))
    ramp = [_ramp(x * NS) for x in slews]

    def planes(label, found):
        """{(mode, d1): plane} of one cell's anchors."""
        return {(mode, d1): _plane([(ramp[i], ramp[jj], found[(label, mode, d1, slews[i],
                                                                slews[jj])]) for i, jj in anchors])
                for mode in ("setup", "hold") for d1 in (1, 0)}

    def one(t):
        corner, fam, chain = t
        ch.account("searches", fam)
        eng, found, st, prev = liberty_corner(corner), {}, [], None
        for label, specs in chain:
            wd = Path(work) / "con" / corner / label
            first = []
            for key, ij, s in specs:
                if ij not in anchors:
                    continue
                if prev is not None:     # from the cell before it, the same point
                    s = replace(s, guess=(found[(prev, *key[1:])],
                                          FOLLOW_STEP * s.hi / SEARCH[key[1]][1]))
                first.append((key, s))
            taus, st1 = ch.run_searches(eng, [s for _, s in first], wd / "a", cache=cache)
            found.update({key: taus[s.label] for key, s in first})
            own = planes(label, found) if full else None
            ref = planes(prev, found) if full and prev is not None else None
            rest = []
            for key, ij, s in specs:
                if ij in anchors:
                    continue
                _, mode, d1, cs, dsl = key
                i, jj = ij
                guess = own[(mode, d1)](ramp[i], ramp[jj])
                if ref is not None:
                    guess += found[(prev, *key[1:])] - ref[(mode, d1)](ramp[i], ramp[jj])
                scale = s.hi / SEARCH[mode][1]                # _search's scale_of(tref)
                step = (GUESS_STEP if ref is None else FOLLOW_STEP) * scale
                rest.append((key, replace(s, guess=(guess, step))))
            t2, st2 = ch.run_searches(eng, [s for _, s in rest], wd / "b", cache=cache)
            found.update({key: t2[s.label] for key, s in rest})
            st += st1 + st2
            prev = label
        return found, st
    with ThreadPoolExecutor(max(1, ch.cpus())) as ex:
        done = list(ex.map(one, tasks))
    out = {c: {} for c in corners}
    for (corner, _, _), (r, st) in zip(tasks, done):
        out[corner].update(r)
        if stats is not None:
            stats += st
    return out


def characterize(corners, seqs, sim, work, cache=True):
    """Leakage per state (the state set through the clock, held 1 ms (gear), in one leakage run per
    corner) and the data / enable pin capacitance (pin toggled with the clock low) of the
    sequential cells -> {corner: {label: {"seq_leak": {(q, clock, data): W}, "dcap": F}}}."""
    work = Path(work)
    cells = [(sc, sim[sc.name], kind(sc)[1]) for sc in seqs]
    leak = [j for _, cell, roles in cells for j in _seq_leak(cell, roles)]
    tog = [(cell, DataToggle(clock=roles["clock"], data=roles["data"])) for _, cell, roles in cells]

    def one(n):
        ch.account("seq", "sequential")
        eng = liberty_corner(n)
        lk = leak_session(eng, leak, work / "leak" / n, cache)
        dc = _run_one(eng, tog, work / "dtoggle" / n, cache).results
        return {cell.label: {"seq_leak": {(q, cv, dv): lk[(cell.label, f"leak_q{q}c{cv}d{dv}")][
                    "leak"] for q in (0, 1) for cv in (0, 1) for dv in (0, 1)},
                             "dcap": dc[(cell.label, DataToggle().name)]["cin"]}
                for _, cell, _ in cells}
    with ThreadPoolExecutor(max(1, ch.cpus())) as ex:
        return dict(zip(corners, ex.map(one, corners)))


def constraints(corners, seqs, sim, data, work, cache=True, stats=None):
    """Setup and hold tables of the sequential cells -> {corner: {label: {(mode, data edge,
    clock slew ns, data slew ns): tau s}}}; the nominal clock-to-output delay of each search
    (its 10 % degradation reference) read from the cell's own tables at CON_LOAD."""
    from . import liberty as lb
    cq = {}
    for n in corners:
        cq[n] = {}
        for sc in seqs:
            cell, (k, roles) = sim[sc.name], kind(sc)
            tabs = data[n][cell.label]["arcs"][roles["clock"]]["tables"]
            loads = data["loads"][cell.label]
            for d in (0, 1):
                key = "tplh" if d else "tphl"
                grid = [[tabs[(i, j)][key] / NS for j in range(len(loads))]
                        for i in range(len(lb.LIB_SLEWS))]
                for cs in CON_SLEWS:
                    cq[n][(cell.label, d, cs)] = lb.interpolate(
                        (list(lb.LIB_SLEWS), list(loads), grid), cs, CON_LOAD) * NS
    con = constraint_search(corners, seqs, sim, cq, work, cache, stats=stats)
    return {n: {sim[sc.name].label: {key[1:]: t for key, t in con[n].items()
                                     if key[0] == sim[sc.name].label} for sc in seqs}
            for n in corners}


# ---------------------------------------------------------------- min_pulse_width
# s (x scale_of): widths searched above the pulse's own ramp. The widest found over the 16
# corners was 1.0 ns above it (dlclkp_4, low pulse, 0.01 ns, ss_n40C_1v28, scale 3.7)
PULSE_RANGE = 1.0e-9
PULSE_TEMPLATE = "belt_pulse_3"


@dataclass(frozen=True)
class PulseCheck(ch.Bench):
    """One candidate of a min_pulse_width search: a clock pulse of width `width` (between the
    50 % points of its two edges, each a full ramp of the transition `cslew`), HIGH or LOW
    (`high`), output loaded with CON_LOAD; tref the nominal clock-to-output delay (output
    rising) at that transition and load, read from the cell's tables; T0 the 50 % time of the
    clock rise that must make the output rise.
    - flip-flop, high pulse: Q = 0 stored (a set-up pulse with D = 0), D = 1 long before; the
      clock rises at T0 and falls `width` later;
    - flip-flop, low pulse: the set-up rise stores D = 0 and the clock stays high; D = 1 while
      it is high; it falls at T0 - width and rises at T0;
    - clock gate, high pulse: the enable high from the start (latched 1); the clock rises at T0
      and falls `width` later;
    - clock gate, low pulse: the enable low; the set-up rise latches it and the clock stays
      high; the enable goes high while it is high; it falls at T0 - width and rises at T0.
    Pass: the output above 50 % of VDD at T0 + DEGRADE x tref, and then reaching the rail:
    above 90 % of VDD at T_end (the later of T0 + max(CHECK_HIGH, CHECK_HIGH_X x tref) and,
    for a high pulse, the end of the falling ramp of the widest pulse searched plus that
    time) for a flip-flop or a clock gate's low pulse (the clock still high), its maximum after
    T0 above 90 % of VDD for a clock gate's high pulse. -> {"pass": 0/1}."""
    cslew: float = 50e-12
    high: bool = True
    width: float = 1e-9
    tref: float = 200e-12
    gate: bool = False
    clock: str = "CLK"
    data: str = "D"
    out: str = "Q"
    scale: float = 1.0

    @property
    def name(self):
        return f"mpw{'hi' if self.high else 'lo'}_c{self.cslew * 1e12:g}_w{self.width * 1e15:.0f}"

    @property
    def T0(self):
        """The checked rising edge's 50 % (after the set-up pulse and the widest low pulse)."""
        r = _ramp(self.cslew)
        return T_INIT + self.scale * (SETTLE_STATE + 1e-9 + PULSE_RANGE) + 2 * r

    @property
    def t_hold(self):
        r = _ramp(self.cslew)
        late = self.T0 + max(CHECK_HIGH, CHECK_HIGH_X * self.tref)
        if self.high:       # after the widest high pulse has ended
            late = max(late, self.T0 + r + self.scale * PULSE_RANGE + r
                       + max(CHECK_HIGH, CHECK_HIGH_X * self.tref))
        return late

    @property
    def tstop(self):
        return self.t_hold + 0.1e-9

    def deck(self, j, cell, corner):
        v, r, f = corner.vdd, _ramp(self.cslew), 20e-12
        t0, w = self.T0, self.width
        hi = T_INIT + self.scale * 1e-9           # the set-up pulse's end
        if self.high:
            clk = [(0, 0), (T_INIT, 0), (T_INIT + f, v), (hi, v), (hi + f, 0),
                   (t0 - r / 2, 0), (t0 + r / 2, v), (t0 + w - r / 2, v), (t0 + w + r / 2, 0)]
            d0 = (1 if self.gate else 0)
            td = hi + f + 0.5e-9 * self.scale       # D (flip-flop) goes high after the pulse
            dat = [(0, v * d0), (td, v * d0), (td + f, v)]
        else:
            clk = [(0, 0), (T_INIT, 0), (T_INIT + f, v), (t0 - w - r / 2, v),
                   (t0 - w + r / 2, 0), (t0 - r / 2, 0), (t0 + r / 2, v)]
            td = hi + f + 0.5e-9 * self.scale       # the data/enable high while the clock is
            dat = [(0, 0), (td, 0), (td + f, v)]     # high (the set-up rise stored 0)
        nets = {"VPWR": f"{j}_vp", "VPB": f"{j}_vp", "VGND": "0", "VNB": "0",
                self.clock.upper(): f"{j}_c", self.data.upper(): f"{j}_d",
                self.out.upper(): f"{j}_y"}
        cards = [f"V{j}_p {j}_vp 0 {v}", f"V{j}_cs {j}_c 0 {_pwl(clk)}",
                 f"V{j}_d {j}_d 0 {_pwl(dat)}",
                 f"X{j}_dut " + " ".join(nets.get(p.upper(), f"{j}_n_{p}") for p in cell.ports)
                 + f" {cell.subckt}", f"C{j}_l {j}_y 0 {CON_LOAD * PF:g}"]
        return cards, self.measures(j, cell, corner)

    def measures(self, j, cell, corner):
        t0 = self.T0
        return {"a": (f"find v({j}_y) at={t0 + DEGRADE * self.tref:g}", "output at 1.1 tref"),
                "b": (f"find v({j}_y) at={self.t_hold:g}", "output at the end"),
                "mx": (f"max v({j}_y) from={t0:g} to={self.t_hold:g}", "output max")}

    def reduce(self, cell, corner, m):
        v = corner.vdd
        if self.gate and self.high:
            ok = m["a"] > 0.5 * v and m["mx"] > 0.9 * v
        else:
            ok = m["a"] > 0.5 * v and m["b"] > 0.9 * v
        return {"pass": int(ok)}


def _pulse_search(corner, cell, roles, gate, high, cs, tref, j):
    """A characterize.Search for the narrowest passing pulse (PulseCheck): the clock source's
    PWL times are linear in the width (found from the bench at the floor and 1 ns wider); the
    range starts at the pulse's own full ramp (the floor: no narrower pulse reaches the rail)
    and spans PULSE_RANGE x scale above it."""
    sc_ = scale_of(tref)
    r = _ramp(cs * NS)
    b0 = PulseCheck(cslew=cs * NS, high=high, width=r, tref=tref, gate=gate,
                    clock=roles["clock"], data=roles["data"],
                    out=cell.outputs[0], scale=sc_)
    c0, ms = b0.deck(j, cell, corner)
    c1, _ = replace(b0, width=r + 1e-9).deck(j, cell, corner)
    diff = [k for k, (x, y) in enumerate(zip(c0, c1)) if x != y]
    src = f"V{j}_cs"
    if len(diff) != 1 or not c0[diff[0]].startswith(src + " "):
        raise BeltError(f"cell {cell.label}: the pulse bench moves more than its clock")

    def pts(card):
        nums = [float(x) for x in card.split("pwl(", 1)[1].rstrip(")").split()]
        return list(zip(nums[0::2], nums[1::2]))
    moving = tuple((t0 - r * (t1 - t0) / 1e-9, (t1 - t0) / 1e-9, v) for (t0, v), (t1, _) in
                   zip(pts(c0[diff[0]]), pts(c1[diff[0]])))
    v = corner.vdd
    if gate and high:
        margin = f"(({j}_a - {0.5 * v:g}) - ((({j}_a - {0.5 * v:g}) gt ({j}_mx - " \
                 f"{0.9 * v:g})) * (({j}_a - {0.5 * v:g}) - ({j}_mx - {0.9 * v:g}))))"
    else:
        margin = f"(({j}_a - {0.5 * v:g}) - ((({j}_a - {0.5 * v:g}) gt ({j}_b - " \
                 f"{0.9 * v:g})) * (({j}_a - {0.5 * v:g}) - ({j}_b - {0.9 * v:g}))))"
    return ch.Search(f"{cell.label} mpw {'high' if high else 'low'} c{cs:g}", cell, j, tuple(c0),
                     src, moving, tuple((f"{j}_{n}", body) for n, (body, _) in ms.items()),
                     margin, r, r + PULSE_RANGE * sc_, b0.tstop, fp_width=ch.FP_WIDTH * sc_,
                     floor=True)


def pulse_widths(corners, seqs, sim, data, work, cache=True, stats=None):
    """min_pulse_width of the sequential cells -> {corner: {label: {(high, clock transition
    ns): width s}}}: the narrowest passing pulse (PulseCheck) to 2 characterize.SEARCH_TOL,
    or the pulse's own ramp when that passes, at each of CON_SLEWS; tref (the output rising at
    CON_LOAD) read from the cell's own tables. Per (corner, family) the cells in the order of
    their drive, each cell's six searches in one ngspice process: the first from the whole
    range, each next one from a guess, the cell before it's width (FOLLOW_STEP steps; a guess
    only starts the search, the bracket is its own)."""
    from . import liberty as lb
    chains = {}
    for sc in seqs:
        cell, (k, roles) = sim[sc.name], kind(sc)
        chains.setdefault(lb.family(cell), []).append((cell, roles, k == "icg_posedge"))
    tasks = []
    for n in corners:
        for fam, members in chains.items():
            chain = []
            for cell, roles, gate in sorted(members, key=lambda m: (m[0].kind[1], m[0].label)):
                tabs = data[n][cell.label]["arcs"][roles["clock"]]["tables"]
                loads = data["loads"][cell.label]
                grid = [[tabs[(i, jj)]["tplh"] / NS for jj in range(len(loads))]
                        for i in range(len(lb.LIB_SLEWS))]
                specs = [((high, cs), _pulse_search(
                    liberty_corner(n), cell, roles, gate, high, cs,
                    lb.interpolate((list(lb.LIB_SLEWS), list(loads), grid), cs, CON_LOAD) * NS,
                    "p")) for high in (True, False) for cs in CON_SLEWS]
                chain.append((cell, specs))
            tasks.append((n, fam, chain))

    def one(t):
        n, fam, chain = t
        ch.account("searches", fam)
        found, st, prev = {}, [], None
        for cell, specs in chain:
            if prev is not None:
                specs = [(key, replace(s, guess=(found[prev][key], FOLLOW_STEP * s.fp_width /
                                                 ch.FP_WIDTH))) for key, s in specs]
            taus, st1 = ch.run_searches(liberty_corner(n), [s for _, s in specs],
                                        Path(work) / "pulse" / n / cell.label, cache=cache)
            found[cell.label] = {key: taus[s.label] for key, s in specs}
            st += st1
            prev = cell.label
        return found, st
    with ThreadPoolExecutor(max(1, ch.cpus())) as ex:
        done = list(ex.map(one, tasks))
    out = {n: {} for n in corners}
    for (n, _, _), (found, st) in zip(tasks, done):
        out[n].update(found)
        if stats is not None:
            stats += st
    return out


def liberty_corner(name):
    from .liberty import CORNERS, corner_of
    return CORNERS[corner_of(name)]


# ---------------------------------------------------------------- Liberty groups
PIN_ENERGY_TEMPLATE = "belt_pin_energy_5"


def templates():
    from .liberty import CLOCK_SLEWS, _vec
    return [f"  lu_table_template (\"{CON_TEMPLATE}\") {{",
            "    variable_1 : related_pin_transition;",
            "    variable_2 : constrained_pin_transition;",
            f"    index_1 ({_vec(CON_SLEWS)});", f"    index_2 ({_vec(CON_SLEWS)});", "  }",
            f"  lu_table_template (\"{PULSE_TEMPLATE}\") {{",
            "    variable_1 : related_pin_transition;", f"    index_1 ({_vec(CON_SLEWS)});", "  }",
            f"  power_lut_template (\"{PIN_ENERGY_TEMPLATE}\") {{",
            "    variable_1 : input_transition_time;", f"    index_1 ({_vec(CLOCK_SLEWS)});",
            "  }"]


def _clock_pin_groups(d, clock):
    """The clock pin's internal_power (1-D over its transition: the energy of a clock edge
    with the stored state unchanged) and min_pulse_width (high: rise_constraint, low:
    fall_constraint) groups of one cell at one corner."""
    from .liberty import CLOCK_SLEWS, _vec
    rise, fall = d["clock_energy"]
    power = ["      internal_power () {"]
    for kind, vals in (("rise_power", rise), ("fall_power", fall)):
        power += [f"        {kind} (\"{PIN_ENERGY_TEMPLATE}\") {{",
                  f"          index_1 ({_vec(CLOCK_SLEWS)});",
                  f"          values ({_vec([x / PJ for x in vals])});", "        }"]
    power.append("      }")
    pulse = ["      timing () {", f"        related_pin : \"{clock}\";",
             "        timing_type : \"min_pulse_width\";"]
    for high, kind in ((True, "rise_constraint"), (False, "fall_constraint")):
        pulse += [f"        {kind} (\"{PULSE_TEMPLATE}\") {{",
                  f"          index_1 ({_vec(CON_SLEWS)});",
                  f"          values ({_vec([d['mpw'][(high, cs)] / NS for cs in CON_SLEWS])});",
                  "        }"]
    pulse.append("      }")
    return ["\n".join(power), "\n".join(pulse)]


def _rel():
    return ['related_power_pin : "VPWR";', 'related_ground_pin : "VGND";']


def _con_table(con, label, mode, d1):
    return [[con[(label, mode, d1, cs, ds)] / NS for ds in CON_SLEWS] for cs in CON_SLEWS]


def _con_groups(con, label, clock, mode_names=("setup_rising", "hold_rising")):
    from .liberty import _vec
    out = []
    for mode, tt in zip(("setup", "hold"), mode_names):
        body = ["      timing () {", f"        related_pin : \"{clock}\";",
                f"        timing_type : \"{tt}\";"]
        for d1, kind_ in ((1, "rise_constraint"), (0, "fall_constraint")):
            rows = ", \\\n          ".join(_vec(r) for r in _con_table(con, label, mode, d1))
            body += [f"        {kind_} (\"{CON_TEMPLATE}\") {{",
                     f"          index_1 ({_vec(CON_SLEWS)});",
                     f"          index_2 ({_vec(CON_SLEWS)});",
                     f"          values ({rows});", "        }"]
        out.append("\n".join(body + ["      }"]))
    return out


def seq_leak_when(k, roles, out):
    """[(when, (q, clock, data))] of a sequential cell's leakage states (one per condition:
    the clock gate's output is 0 whenever its clock is low)."""
    c, d = roles["clock"], roles["data"]
    seen = {}
    for q in (0, 1):
        for cv in (0, 1):
            for dv in (0, 1):
                st = "&".join([c if cv else f"!{c}", d if dv else f"!{d}"])
                shown = q if k == "dff_posedge" else q and cv
                st += f"&{out}" if shown else f"&!{out}"
                seen.setdefault(st, []).append((q, cv, dv))
    return list(seen.items())


def seq_group(sc, cell, d, v, area, pg, loads, limit):
    """Liberty cell group of a flip-flop or clock gate at one corner. d: the corner's data of the
    cell (belt.liberty.characterize_library): "arcs" {clock pin: {"tables": {(i, j): numbers}}},
    "seq_leak" {(q, clock, data): W}, "dcap" F, "con" {(mode, data edge, clock slew, data
    slew): tau s}; loads: its load axis (pF); limit: max_capacitance (pF)."""
    from . import liberty as lb
    k, roles = kind(sc)
    c, dpin, out = roles["clock"], roles["data"], sc.outputs[0]
    num = lb._num
    tables = d["arcs"][c]["tables"]
    grid = lambda key, f: [[f(tables[(i, j)][key]) for j in range(len(loads))]  # noqa: E731
                           for i in range(len(lb.LIB_SLEWS))]
    lk = [(when, sum(d["seq_leak"][x] for x in states) / len(states) / NW)
          for when, states in seq_leak_when(k, roles, out)]
    lines = [f"  cell (\"{sc.name}\") {{", f"    area : {num(area)};",
             f"    cell_leakage_power : {num(sum(x for _, x in lk) / len(lk))};"]
    for when, val in lk:
        lines += ["    leakage_power () {", f"      when : \"{when}\";",
                  f"      value : {num(val)};", "    }"]
    if k == "dff_posedge":
        lines += ["    ff (\"IQ\", \"IQN\") {", f"      clocked_on : \"{c}\";",
                  f"      next_state : \"{dpin}\";", "    }"]
    else:
        lines += ["    clock_gating_integrated_cell : \"latch_posedge\";",
                  f"    statetable (\"{c} {dpin}\", \"IQ\") {{",
                  "      table : \"L L : - : L, L H : - : H, H - : - : N\";", "    }"]
    lines += lb._pg_pins(pg)
    mid = tables[lb.MID]
    cap = [f"capacitance : {num((mid['cin_r'] + mid['cin_f']) / 2 / PF)};",
           f"rise_capacitance : {num(mid['cin_r'] / PF)};",
           f"fall_capacitance : {num(mid['cin_f'] / PF)};"]
    cpin = ['direction : "input";', "clock : true;"] + \
        (["clock_gate_clock_pin : true;"] if k != "dff_posedge" else []) + cap + \
        [f"max_transition : {num(lb.MAX_TRANSITION)};", *_rel()]
    dpin_a = ['direction : "input";'] + \
        (["clock_gate_enable_pin : true;"] if k != "dff_posedge" else []) + \
        [f"capacitance : {num(d['dcap'] / PF)};", f"max_transition : {num(lb.MAX_TRANSITION)};",
         *_rel()]
    tim = [lb.liberty_table(kk, lb.DELAY_TEMPLATE, grid(q, lambda r: r / NS), loads) for kk, q in (
        ("cell_rise", "tplh"), ("cell_fall", "tphl"), ("rise_transition", "trise"),
        ("fall_transition", "tfall"))]
    pw = ["      internal_power () {", f"        related_pin : \"{c}\";",
          lb.liberty_table("rise_power", lb.POWER_TEMPLATE, grid("int_rise", lambda r: r / PJ),
                           loads),
          lb.liberty_table("fall_power", lb.POWER_TEMPLATE, grid("int_fall", lambda r: r / PJ),
                           loads), "      }"]
    sense, ttype = (("non_unate", "rising_edge") if k == "dff_posedge" else
                    ("positive_unate", "combinational"))
    tg = ["      timing () {", f"        related_pin : \"{c}\";",
          f"        timing_sense : \"{sense}\";", f"        timing_type : \"{ttype}\";", *tim,
          "      }"]
    opin = ['direction : "output";'] + (['function : "IQ";'] if k == "dff_posedge" else [
        "clock_gate_out_pin : true;", f'state_function : "({c} & IQ)";']) + \
        [f"max_capacitance : {num(limit)};", f"max_transition : {num(lb.MAX_TRANSITION)};",
         *_rel()]
    con = {(lb_, mode, d1, cs, ds): t for (mode, d1, cs, ds), t in d["con"].items()
           for lb_ in [cell.label]}
    pins = [(c, cpin, _clock_pin_groups(d, c)), (dpin, dpin_a, _con_groups(con, cell.label, c)),
            (out, opin, ["\n".join(pw), "\n".join(tg)])]
    if k != "dff_posedge":
        pins.append(("IQ", ['direction : "internal";', 'internal_node : "IQ";', *_rel()], []))
    for pin, attrs, grs in pins:
        lines += [f"    pin (\"{pin}\") {{"] + [f"      {a}" for a in attrs] + list(grs) + ["    }"]
    return "\n".join(lines + ["  }"])


@dataclass(frozen=True)
class DataToggle(ch.Bench):
    """The data pin toggled (60 ps ramps) with the clock held low: input charge per swing."""
    clock: str = "CLK"
    data: str = "D"

    @property
    def name(self):
        return "dtoggle"

    @property
    def tstop(self):
        return 4e-9

    def deck(self, j, cell, corner):
        v, r = corner.vdd, _ramp(60e-12)
        dat = [(0, 0), (1e-9, 0), (1e-9 + r, v), (2.5e-9, v), (2.5e-9 + r, 0)]
        nets = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", self.clock.upper(): "0",
                self.data.upper(): f"{j}_d"}
        cards = [f"V{j}_ds {j}_ds 0 {_pwl(dat)}", f"V{j}_i {j}_ds {j}_d 0",
                 f"X{j}_dut " + " ".join(nets.get(p.upper(), f"{j}_n_{p}") for p in cell.ports)
                 + f" {cell.subckt}"]
        return cards, self.measures(j, cell, corner)

    def measures(self, j, cell, corner):
        return {"qr": (f"integ i(V{j}_i) from=0.9n to=2.4n", "data charge, rise"),
                "qf": (f"integ i(V{j}_i) from=2.4n to=3.9n", "data charge, fall")}

    def reduce(self, cell, corner, m):
        return {"cin": (m["qr"] - m["qf"]) / 2 / corner.vdd}


# ---------------------------------------------------------------- beside the kit
KIT = "sky130_fd_sc_hd"
KIT_CELLS = {  # kit cell -> ours, with the kit cell's description
    **{f"{f}_{d}": f"{f}_{d}" for f in ("nand2", "nor2") for d in (1, 2, 4)},
    "dfxtp_1": "dfxtp_1", "dfxtp_2": "dfxtp_2",
    **{f"dlclkp_{d}": f"dlclkp_{d}" for d in (1, 2, 4)},
}
KIT_ENTRY = {"nand2": (("A", "B"), ("Y",), ("comb", None), (1, 1, 1, 0)),
             "nor2": (("A", "B"), ("Y",), ("comb", None), (1, 0, 0, 0)),
             "dfxtp": (("CLK", "D"), ("Q",), ("dff_posedge", {"clock": "CLK", "data": "D"}), ()),
             "dlclkp": (("CLK", "GATE"), ("GCLK",),
                        ("icg_posedge", {"clock": "CLK", "data": "GATE"}), ())}
POINT = (0.06, 0.020)                   # ns, pF: the comparison point (characterize.FIXED)
CON_POINT = (0.06,)                     # ns: clock and data transition of the compared constraints


@dataclass(frozen=True)
class ClockIdle(Clocked):
    """One clock cycle (rise at T0, fall after HIGH) with the data constant: VPWR energy of
    the cycle (the output does not switch for a flip-flop or a disabled clock gate)."""

    @property
    def name(self):
        return f"idle{self.d0}_s{self.cslew * 1e12:g}ps"

    def deck(self, j, cell, corner):
        return Clocked.deck(replace(self, d1=self.d0, t_d=self.T0 - 1e-9), j, cell, corner)

    def measures(self, j, cell, corner):
        return {"q": (f"integ i(V{j}_p) from={self.t_rise:g} to={self.tstop - self.pad:g}",
                      "supply charge, clock cycle")}

    def reduce(self, cell, corner, m):
        return {"e": -m["q"] * corner.vdd}


def kit_entries():
    out = []
    for short in KIT_CELLS:
        fam = short.rsplit("_", 1)[0]
        ins, outs, seq, table = KIT_ENTRY[fam]
        out.append(Entry(f"{KIT}__{short}", short, ins, outs, seq, table))
    return out


def _kit_pairs(work):
    """(ours {short: spec cell}, kit {short: Entry}, [(spec cell or Entry, characterize.Cell)]:
    ours in the order of the kit's cells, then the kit's), both C-extracted the same way
    (Magic, cthresh 0, no R)."""
    from . import extract, liberty as lb, lvs, spec as spec_mod
    from .config import load
    from .postlayout import canonical
    work = Path(work)
    with lb._locked(work):
        _, sim = lb.extracted_library(work)
        kgds = lvs.kit_paths()[0]
        kext = extract.extract_cells(kgds, [e.name for e in kit_entries()], "c", work / "kit")
    for path, _, _ in kext.values():
        canonical(path)
    ours = {c.short: c for c in spec_mod.parse_file(str(lb.SPEC), load(str(lb.CONFIG)))
            if c.short in KIT_CELLS.values()}
    kits = {e.short: e for e in kit_entries()}
    ksim = {e.name: ch.Cell(f"hd:{e.short}", kext[e.name][0], kext[e.name][1],
                            tuple(kext[e.name][2]), e.inputs, e.outputs, False)
            for e in kits.values()}
    both = [(ours[KIT_CELLS[k]], sim[ours[KIT_CELLS[k]].name]) for k in kits] + \
        [(e, ksim[e.name]) for e in kits.values()]
    return ours, kits, both


def _kit_leak_jobs(both):
    """The leakage states of compare_kit's cells: every input vector of a gate, every (state,
    clock, data) of a flip-flop or clock gate."""
    leak = []
    for sc, cell in both:
        k, roles = kind(sc)
        if k == "comb":
            leak += [(cell, Leak(steps=(tuple(zip(sc.inputs, vec)),), tag="".join(map(str, vec))))
                     for vec in views.product((0, 1), repeat=len(sc.inputs))]
        else:
            leak += _seq_leak(cell, roles)
    return leak


def kit_leakage(work, corner="tt", gmin=leakage.GMIN, cache=True):
    """{(cell label, bench name): {"leak": W}} of every leakage state compare_kit reports
    (ours and the kit's cells), solved at `gmin` (tests/test_seqchar.py: at CHECK_GMIN)."""
    _, _, both = _kit_pairs(work)
    return leak_session(liberty_corner(corner), _kit_leak_jobs(both),
                        Path(work) / "cmp" / corner / f"leak_{gmin:g}", cache, gmin)


def compare_kit(work, corner="tt", cache=True):
    """Ours and the kit's nand2/nor2/dfxtp/dlclkp, C-extracted the same way (Magic, cthresh 0,
    no R), the same benches at one corner -> {short: {"ours": {...}, "kit": {...}}}."""
    work = Path(work)
    ours, kits, both = _kit_pairs(work)
    eng = liberty_corner(corner)
    s, l = POINT[0] * NS, POINT[1] * PF
    jobs, tref = [], {}
    leak = _kit_leak_jobs(both)
    for sc, cell in both:
        k, roles = kind(sc)
        if k == "comb":
            for pin, (side, inv) in sensitizing(sc).items():
                jobs.append((_arc_cell(cell, pin, inv), arc_point(s, l, side)))
            continue
        c, d = roles["clock"], roles["data"]
        if k == "icg_posedge":
            jobs.append((_arc_cell(cell, c, False), arc_point(s, l, {d: 1})))
            jobs.append((_arc_cell(cell, c, False), arc_point(s, CON_LOAD * PF, {d: 1})))
        for x in (0, 1):
            if k == "dff_posedge":
                for load in (l, CON_LOAD * PF):
                    jobs.append((cell, ClockToQ(cslew=s, cload=load, d0=1 - x, d1=x, clock=c,
                                                data=d, out=sc.outputs[0])))
            jobs.append((cell, ClockIdle(cslew=s, cload=l, d0=x, clock=c, data=d,
                                         out=sc.outputs[0])))
        jobs.append((cell, DataToggle(clock=c, data=d)))
    sess = run([(eng, jobs, work / "cmp" / corner / "arcs")], cache)[0].results
    sess.update(leak_session(eng, leak, work / "cmp" / corner / f"leak_{leakage.GMIN:g}", cache))
    # constraints at CON_POINT: nominal clock-to-output at CON_LOAD from the runs above
    cq = {corner: {}}
    seqs = [(sc, cell) for sc, cell in both if kind(sc)[0] != "comb"]
    for sc, cell in seqs:
        k, roles = kind(sc)
        for x in (0, 1):
            if k == "dff_posedge":
                b = ClockToQ(cslew=s, cload=CON_LOAD * PF, d0=1 - x, d1=x)
                t = sess[(cell.label, b.name)]["tp"]
            else:
                b = arc_point(s, CON_LOAD * PF, {roles["data"]: 1})
                t = sess[(f"{cell.label}:{roles['clock']}", b.name)]["tplh" if x else "tphl"]
            cq[corner][(cell.label, x, CON_POINT[0])] = t
    con = constraint_search([corner], [sc for sc, _ in seqs],
                            {sc.name: cell for sc, cell in seqs}, cq, work / "cmp", cache,
                            slews=CON_POINT)[corner]
    n = len(kits)                                  # both: ours in kit order, then the kit's
    return {k: {"ours": _figures(*both[i], sess, con, eng),
                "kit": _figures(*both[n + i], sess, con, eng)} for i, k in enumerate(kits)}


def _figures(sc, cell, r, con, eng):
    """The compared numbers of one cell (SI units)."""
    k, roles = kind(sc)
    s, l = POINT[0] * NS, POINT[1] * PF
    v = eng.vdd
    f = {}
    if k == "comb":
        for pin, (side, inv) in sensitizing(sc).items():
            a = r[(f"{cell.label}:{pin}", arc_point(s, l, side).name)]
            f[f"tpLH {pin}"], f[f"tpHL {pin}"] = a["tplh"], a["tphl"]
            f[f"Cin {pin}"] = (a["cin_r"] + a["cin_f"]) / 2
            f[f"E {pin}"] = (a["e_rise"] + a["e_fall"]) / 2
        lk = [r[(cell.label, f"leak_{''.join(map(str, vec))}")]["leak"]
              for vec in views.product((0, 1), repeat=len(sc.inputs))]
    else:
        c, d = roles["clock"], roles["data"]
        if k == "dff_posedge":
            for x, e in ((1, "rise"), (0, "fall")):
                b = r[(cell.label, ClockToQ(cslew=s, cload=l, d0=1 - x, d1=x).name)]
                f[f"clk-to-Q {e}"] = b["tp"]
                f[f"E clock edge, Q {e}s"] = b["e"]
            f["Cin CLK"] = r[(cell.label, ClockToQ(cslew=s, cload=l, d0=0, d1=1).name)]["cin"]
        else:
            a = r[(f"{cell.label}:{c}", arc_point(s, l, {d: 1}).name)]
            f["CLK-to-GCLK rise"], f["CLK-to-GCLK fall"] = a["tplh"], a["tphl"]
            f["Cin CLK"] = (a["cin_r"] + a["cin_f"]) / 2
            f["E clock cycle, enabled"] = a["e_rise"] + a["e_fall"]
        for x in (0, 1):
            f[f"E clock cycle, {d}={x}" + (" (Q still)" if k == "dff_posedge" else "")] = \
                r[(cell.label, ClockIdle(cslew=s, cload=l, d0=x).name)]["e"]
        f[f"Cin {d}"] = r[(cell.label, DataToggle().name)]["cin"]
        for mode in ("setup", "hold"):
            for d1, e in ((1, "rise"), (0, "fall")):
                f[f"{mode} {d} {e}"] = con[(cell.label, mode, d1, CON_POINT[0], CON_POINT[0])]
        lk = [r[(cell.label, f"leak_q{q}c{cv}d{dv}")]["leak"]
              for q in (0, 1) for cv in (0, 1) for dv in (0, 1)]
    f["leakage (mean of states)"] = sum(lk) / len(lk)
    f["leakage (worst state)"] = max(lk)
    return f


def kit_report(res, corner, area, command):
    """Markdown of compare_kit's result; area {short: (ours um2, kit um2)}."""
    unit = lambda key: ("fF", 1e15) if key.startswith("Cin") else ("fJ", 1e15) if \
        key.startswith("E") else ("nW", 1e9) if key.startswith("leak") else ("ps", 1e12)
    eng = ch.CORNERS.get(corner)
    lines = [f"# Two-input gates, flip-flops and clock gates beside the kit (corner {corner})", "",
             f"Command: `{command}` (belt/seqchar.py). Both libraries are C-extracted the same way "
             "(Magic, `ext2spice cthresh 0`, no R; sky130_fd_sc_hd from `$PDK_ROOT` GDS) and run "
             f"through the same ngspice benches at {corner}"
             + (f" ({eng.vdd:.2f} V, {eng.temp:g} C)" if eng else "") + ". "
             f"Point: ideal input ramp {POINT[0] * 1e3:g} ps (20-80 %), load {POINT[1] * 1e3:g} fF. "
             "Delays 50-50 %. Arcs of two-input gates: the other input at the value that lets the "
             "edge through. Clock-to-Q: D set 1 ns before the clock edge, Q starting at the "
             f"opposite value. Setup/hold: clock and data transitions {CON_POINT[0] * 1e3:g} ps, "
             f"output load {CON_LOAD * 1e3:g} fF, found to a 4 ps bracket with the 10 % "
             "clock-to-output degradation rule (see the module docstring). E: energy from VPWR "
             "(per output transition for the gates, mean of rise and fall; per clock edge or "
             "cycle as named, the load included). Cin: input charge per swing / VDD. Leakage: "
             "the DC power of each input (and state) vector at gmin "
             f"{leakage.GMIN:g} S, read where the current leaves the cell (the Liberty's "
             "leakage points, belt/leakage.py), mean and worst over the vectors. "
             "Area from the LEF SIZE (our 16-track row is twice the kit's 9-track height). "
             "The kit's pfets are pfet_01v8_hvt, ours svt: most of the leakage ratio. A ratio of "
             "two small or negative hold times says little; compare the values.", ""]
    for short, d in res.items():
        a = area.get(short, (float("nan"), float("nan")))
        lines += [f"## {short} (ours) vs sky130_fd_sc_hd__{short}", "",
                  "| figure | ours | kit | ours / kit |", "|---|---|---|---|",
                  f"| area um2 | {a[0]:.2f} | {a[1]:.2f} | {a[0] / a[1]:.2f} |"]
        for key in d["ours"]:
            u, sc = unit(key)
            o, k = d["ours"][key] * sc, d["kit"].get(key, float("nan")) * sc
            ratio = f"{o / k:.2f}" if k and abs(k) > 1e-12 else "-"
            lines.append(f"| {key} {u} | {o:.3g} | {k:.3g} | {ratio} |")
        lines.append("")
    return "\n".join(lines)


def cmd_kit(a):
    from . import liberty as lb, lvs
    from .netlist import write_atomic
    res = compare_kit(lb.WORK / "seq", a.corner, cache=not a.no_cache)
    ours = views.lef_macros(lb.LEF)
    kit_lef = lvs.kit_paths()[0].parent.parent / "lef" / f"{KIT}.lef"
    kit = views.lef_macros(kit_lef)
    area = {}
    for short in res:
        o, k = ours[cell_name(KIT_CELLS[short])]["size"], kit[f"{KIT}__{short}"]["size"]
        area[short] = (o[0] * o[1], k[0] * k[1])
    cmdline = "belt kit-compare" + (f" --corner {a.corner}" if a.corner != "tt" else "")
    text = kit_report(res, a.corner, area, cmdline)
    write_atomic(a.output, text)
    print(f"wrote {a.output}")
    return 0


def add_commands(sub):
    s = sub.add_parser("kit-compare", help="nand2/nor2/dfxtp/dlclkp beside the kit's, extracted "
                                           "and simulated the same way")
    s.add_argument("--corner", default="tt", choices=["tt", "ss", "ff"])
    s.add_argument("-o", "--output", default=str(Path(__file__).resolve().parent.parent /
                                                 "reports" / "seq_vs_kit.md"))
    s.add_argument("--no-cache", action="store_true")
    s.set_defaults(func=cmd_kit)


# ---------------------------------------------------------------- datasheets
def _what(sc):
    k, roles = kind(sc)
    if k == "comb":
        from .liberty import liberty_function
        return f"{sc.outputs[0]} = {liberty_function(sc.inputs, _truth(sc))}"
    return views.SEQ_KINDS[k][1] + f" (clock {roles['clock']}, data {roles['data']})"


LEAK_CORNERS = ("tt", "ss")           # corners of the datasheets' leakage table


def datasheet_md(sc, libs, macros):
    """Datasheet page of one of this module's cells, from lib/*.lib (tt, ss) and the LEF."""
    from . import liberty as lb
    w, h = macros[sc.name]["size"]
    cells = {c: next(g for g in lib.find("cell") if g.args[0] == sc.name) for c, lib in libs.items()}
    k, roles = kind(sc)
    md = [f"# {sc.short} ({sc.name})", "", f"{_what(sc)}. Spec: `{sc.text}`", "",
          f"![layout of {sc.short}]({sc.short}.png)", "",
          f"Area {w * h:.4g} um2 ({w:.2f} x {h:.2f} um, {round(w / views.SITE[1])} sites of "
          f"{views.SITE[0]}). Ours beside the kit's cell of the same name: "
          "`reports/seq_vs_kit.md`.", "", "## Pins", "",
          "| pin | direction | " + " | ".join(f"C {c} fF" for c in libs) + " |",
          "|---|---|" + "---|" * len(libs)]
    for p in sc.inputs + sc.outputs:
        pins = [next(q for q in cells[c].find("pin") if q.args[0] == p) for c in libs]
        caps = [f"{float(q.attrs['capacitance']) * 1e3:.2f}" if "capacitance" in q.attrs
                else "-" for q in pins]
        md.append(f"| {p} | {pins[0].attrs['direction']} | " + " | ".join(caps) + " |")
    md += ["| VPWR, VGND | supply, ground (met1 rails) |" + " |" * len(libs),
           "| VPB, VNB | nwell, pwell bias |" + " |" * len(libs), "", "## Timing (Liberty)", "",
           "cell_rise / cell_fall in ps from `lib/*.lib` (input or clock transition 20-80 % in "
           "ns down, load in pF across; subset of the full table)."
           + (" Setup and hold in ps (clock transition down, data transition across), found "
              "by a search in ngspice to a 4 ps bracket." if k != "comb" else ""), ""]
    s_i = [0, 2, 3, 4, 6]
    for c, cell in cells.items():
        md.append(f"**{c}**")
        for p in cell.find("pin"):
            for t in p.find("timing"):
                tt = t.attrs.get("timing_type", "combinational")
                rel = t.attrs["related_pin"]
                if "cell_rise" in {g.kind for g in t.groups}:
                    i1, i2, rise = lb.lib_table(t.find("cell_rise")[0])
                    fall = lb.lib_table(t.find("cell_fall")[0])[2]
                    md += ["", f"{rel} -> {p.args[0]} ({tt})", "",
                           "| transition \\ load | " + " | ".join(f"{x:g}" for x in i2) + " |",
                           "|---|" + "---|" * len(i2)]
                    md += [f"| {i1[i]:g} | " + " | ".join(
                        f"{rise[i][j] * 1e3:.1f} / {fall[i][j] * 1e3:.1f}" for j in range(len(i2)))
                        + " |" for i in s_i]
                elif tt == "min_pulse_width":     # 1-D over the clock's transition
                    i1 = _vector(t.find("rise_constraint")[0], "index_1")
                    hi = _vector(t.find("rise_constraint")[0], "values")
                    lo = _vector(t.find("fall_constraint")[0], "values")
                    md += ["", f"{p.args[0]} min_pulse_width (ps; high / low)", "",
                           "| clock transition | " + " | ".join(f"{x:g}" for x in i1) + " |",
                           "|---|" + "---|" * len(i1),
                           "| high / low | " + " | ".join(f"{round(a * 1e3)} / {round(b * 1e3)}"
                                                          for a, b in zip(hi, lo)) + " |"]
                else:
                    for kk in ("rise_constraint", "fall_constraint"):
                        i1, i2, v = lb.lib_table(t.find(kk)[0])
                        edge = "rising" if kk.startswith("rise") else "falling"
                        md += ["", f"{p.args[0]} {tt} to {rel}, {edge} data", "",
                               "| clock \\ data | " + " | ".join(f"{x:g}" for x in i2) + " |",
                               "|---|" + "---|" * len(i2)]
                        md += [f"| {i1[i]:g} | " + " | ".join(f"{round(x * 1e3) + 0:d}" for x in v[i])
                               + " |" for i in range(len(i1))]
        md.append("")
    i, j = lb.MID
    tt = cells["tt"]
    md += ["## Energy and leakage", ""]
    for p in tt.find("pin"):
        for g in p.find("internal_power"):
            r, f = g.find("rise_power")[0], g.find("fall_power")[0]
            if "related_pin" not in g.attrs:          # a pin's own energy (the clock's)
                i1 = _vector(r, "index_1")
                k = min(range(len(i1)), key=lambda q: abs(i1[q] - lb.LIB_SLEWS[i]))
                md.append(f"- {p.args[0]} edge with the stored state unchanged, tt, "
                          f"{i1[k]:g} ns: internal energy rise "
                          f"{_vector(r, 'values')[k] * 1e3:.2f} fJ, fall "
                          f"{_vector(f, 'values')[k] * 1e3:.2f} fJ.")
                continue
            load = lb.lib_table(r)[1][j]              # the cell's own load axis
            md.append(f"- {g.attrs['related_pin']} -> {p.args[0]}, tt, {lb.LIB_SLEWS[i]:g} ns, "
                      f"{load:g} pF: internal energy rise "
                      f"{lb.lib_table(r)[2][i][j] * 1e3:.2f} fJ, fall "
                      f"{lb.lib_table(f)[2][i][j] * 1e3:.2f} fJ.")
    md.append(f"- Leakage at tt (mean of the `when` states): "
              f"{float(tt.attrs['cell_leakage_power']):.3g} nW.")
    md += ["", "Leakage per input state (nW, the Liberty `leakage_power` groups):", "",
           "| state | " + " | ".join(LEAK_CORNERS) + " |", "|---|" + "---|" * len(LEAK_CORNERS)]
    per = {c: [(g.attrs["when"].strip('"'), float(g.attrs["value"]))
               for g in cells[c].find("leakage_power")] for c in LEAK_CORNERS}
    for k, (when, _) in enumerate(per[LEAK_CORNERS[0]]):
        md.append(f"| `{when}` | " + " | ".join(f"{per[c][k][1]:.3g}" for c in LEAK_CORNERS)
                  + " |")
    for c in LEAK_CORNERS:
        w = max(per[c], key=lambda x: x[1])
        md.append(f"\nWorst state at {c}: `{w[0]}`, {w[1]:.3g} nW.")
    return "\n".join(md) + "\n"


def _vector(group, attr):
    """A one-row attribute of a Liberty table group (index_1 or the values of a 1-D table)."""
    return [float(x) for x in group.attrs[attr][0][0].replace(",", " ").split()]


def datasheets(out, libs, macros):
    """Pages of this module's cells -> (paths, index rows, full cell names)."""
    from . import liberty as lb, spec as spec_mod
    from .config import load
    from .netlist import write_atomic
    mine = [c for c in spec_mod.parse_file(str(lb.SPEC), load(str(lb.CONFIG))) if handles(c)]
    paths, rows = [], []
    for sc in mine:
        paths.append(Path(out) / f"{sc.short}.md")
        write_atomic(paths[-1], datasheet_md(sc, libs, macros))
        w, h = macros[sc.name]["size"]
        kit = next((f"hd:{k}" for k, o in KIT_CELLS.items() if o == sc.short), "-")
        rows.append(f"| [{sc.short}]({sc.short}.md) | {_what(sc)} | {w * h:.4g} | - | {kit} | "
                    "- (reports/seq_vs_kit.md) |")
    return paths, rows, [sc.name for sc in mine]
