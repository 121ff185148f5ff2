"""Flip-flops and clock gates in the independent re-measurement (`belt remeasure`): own benches,
own decks, no code shared with the writer (belt.seqchar, belt.characterize, belt.liberty).

A cell is sequential by its Liberty group: an `ff` group clocked on a plain pin (positive edge)
with `next_state` a plain pin and an output `function` equal to the ff's state (a flip-flop),
or `clock_gating_integrated_cell : "latch_posedge"` with its clock/enable/output pins marked
(a clock gate: the enable latched while the clock is low, output = clock AND latch). Per cell
and corner file, each a small circuit of ONE cell instance (many flip-flops in one circuit cost
far more than the sum: every time point of one is paid by all), all in the corner's transient
session (the leakage operating points in its second session):

- `hi`: the clock-to-output arc at (second clock slew, HIGHEST load), both output edges: delay
  (clock 50 % -> output 50 %) and transition (file thresholds);
- `top`: the same at (slowest slew, HIGHEST load): the max_transition row, and, when that is
  (the clock's max_transition, the output's max_capacitance), the max_capacitance bench (the
  slower output transition there at most max_transition; `lim`: that bench at those values
  when they are not the table's corner); the timing_sense from the output levels after every
  clock edge of hi, lo and top (a flip-flop: both output edges after rising clock edges,
  non_unate; a clock gate: positive_unate);
- `lo`: the same at (middle slew, lowest load) plus the internal energy of both edges (VPWR
  energy over the window from the clock edge's ramp start, minus the leakage of the state the
  window ends in, minus C V^2 when the output rises, the header's definition; accepted between
  the window that ends when the edge is over (output settled, clock ramp complete) and the
  full window), the clock pin capacitance (input charge of the rising and of the falling
  clock edge / VDD) and the data / enable pin capacitance (mean charge of its rise and fall
  with the clock low / VDD);
- `con`: the output loaded with CON_LOAD: the nominal clock-to-output delay of both output
  edges at each clock slew the checks use (also compared with the table, interpolated), then
  every setup_rising / hold_rising rise and fall constraint at its middle point and one corner
  point of the table: a transient at tau = table + margin must pass, one at table - margin
  fail, each from its own DC point (the data at the state value from the start, a clock pulse
  latching it, for hold the data then at the value the edge must catch), the clock high for
  max(CHECK_HIGH, CHECK_HIGH_X x the file's nominal delay) after the checked edge. Pass (the
  header's rule, see DEGRADE): the output past 50 % towards the value the clock edge must
  produce at DEGRADE x the nominal delay (our own, same clock slew, same load) and at that
  value (within 10 % of the rail) just before the clock falls; for a clock gate that must stay
  off, no glitch above 10 % of VDD while the clock is high. The same circuit checks
  min_pulse_width (the clock pin's rise_constraint: the shortest high pulse, fall_constraint:
  the shortest low pulse, width between the clock's 50 % points, both ramps of the table's
  transition) at each table's middle point and one end: a pulse of table + margin must pass,
  table - margin fail (the pass rule: _pulse_runs); where table - margin is shorter than the
  full ramp r (the shortest pulse there is) only table + margin, a value below r is a mismatch;
- `pwr`: the clock pin's internal energy (its related-pin-less internal_power, over the clock
  transition), at the table's middle and last transition, output loaded with CPOW_LOAD: VPWR
  energy while the clock rises (falls) with the stored state unchanged, from the start of the
  clock ramp, minus the leakage of the state it ends in over the window; a flip-flop: the mean
  of Q = D = 0 and Q = D = 1 (set by an earlier clock pulse); a clock gate: the enable latched
  0, GCLK low. Accepted between the window that ends when every driven node of the cell has
  settled and the full window, as the clock-to-output energy;
- `leak`: every `when` state set through the clock (clock low with the data at the state
  value, a clock rise, then the clock and data levels of the state), every node voltage of
  the instance read at the end; then (second session) an operating point of the one instance
  with the sources at the state's levels, `.nodeset` on the nodes within NODESET_NEAR of a
  rail (none on the intermediate nodes of off stacks), at remeasure.GMIN with ngspice's rshunt
  at RSHUNT: power from VPWR and the inputs held high, read where the current leaves the cell
  (VGND, VNB and the inputs held at 0 V); the output must still be at the state's value.
"""
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from .errors import BeltError

CON_LOAD = 0.0037        # pF on the output of the setup/hold benches (README: "3.7 fF on Q")
DEGRADE = 1.1            # output past 50 % at 1.1 x the nominal clock-to-output delay
FINAL, GLITCH = 0.9, 0.1  # right final value: within 10 % of the rail; glitch limit: 10 % VDD
FAST = 20e-12            # s, ramp of the edges that only set a state
TSTEP, TMAX = "1p", "100p"   # as the combinational deck (measured there against 1 ps steps)
OPTIONS = "trtol=0.3 reltol=1e-4"
# Leakage of a state: its nodes near a rail at the end of the setting transient (within
# NODESET_NEAR) steer the operating point by .nodeset, with ngspice's rshunt (a resistor from
# every node to ground, in the matrix from the first iteration) at RSHUNT. Measured on the 34
# states of ss_n40C_1v28 at gmin 1e-21: without a shunt 7 failed their gmin and source
# stepping; with gshunt 1e-18 S (only in the matrix once gmin stepping starts) every one
# converged, but 10 by gmin stepping after a singular matrix at a floating stack node (the
# nodesets lost) into the other state; with rshunt 1e18 ohm 4 still flipped, with 1e17 ohm
# all 34 converged directly into their states. rshunt 1e16 / 1e18 ohm moved the values by at
# most 0.8 % / 0.17 % from those at 1e17 (the states that converged); gmin 1e-19 / 1e-23 by
# 0.006 % / 0.001 %. A shunt's current goes to ground, not through the VGND source read.
NODESET_NEAR = 0.05      # V
RSHUNT = 1e17            # ohm
CPOW_LOAD = 0.0005       # pF on the output while the clock pin's energy is measured
FLOOR_TOL = 1e-3         # a min_pulse_width within 0.1 % of the full ramp is at its floor
CORNERS4 = ((0, 0), (0, 2), (2, 0), (2, 2))   # corner points of a 3x3 constraint table
# The clock stays high max(CHECK_HIGH, CHECK_HIGH_X x nominal delay) after a checked edge: at
# ss_n40C_1v28 a clock gate's latch near its hold boundary resolves 1-1.2 ns after the edge, so
# the boundary moves with that time (dlclkp_4, GATE rising, clock 0.01 ns, data 0.651 ns:
# -545 ps with our former 1.2 ns, -535 ps with 2 ns; the writer's 1 ns then gave -555 ps)
CHECK_HIGH, CHECK_HIGH_X = 2e-9, 4.0


# ---------------------------------------------------------------- the cells
@dataclass
class Seq:
    """A flip-flop (kind 'ff') or clock gate ('icg') as its Liberty group describes it."""
    name: str
    kind: str
    clock: str
    data: str
    out: str
    arc: object                                  # remeasure.Arc, clock -> output
    cons: dict = field(default_factory=dict)     # (timing_type, rise|fall_constraint): Table
    leaks: list = field(default_factory=list)    # [(when, value)]
    index: int = 0                               # order in the file (rotates corner points)
    cpow: dict = field(default_factory=dict)     # clock pin energy: rise|fall_power: Table
    mpw: dict = field(default_factory=dict)      # min_pulse_width: rise|fall_constraint: Table
    limit: object = None     # (clock max_transition, output max_capacitance, output
                             # max_transition), or a str: the attribute the file lacks
    only: object = None      # a set of checks (undecided()): simulate only these (reuse)

    def output(self, clock, state):
        """Output for the clock level and the stored state."""
        return state if self.kind == "ff" else clock & state

    def sets(self, when, rm):
        """(stored state, clock, data) that make `when` true, set through the clock."""
        for q in (0, 1):
            for c in (0, 1):
                for d in (0, 1):
                    st = q if self.kind == "ff" or c else d   # a clock gate is open while low
                    if rm.evaluate(when, {self.clock: c, self.data: d,
                                          self.out: self.output(c, st)}):
                        return st, c, d
        raise ValueError(when)


def _flag(pin, attr):
    return pin.attrs.get(attr, "").strip('"').lower() == "true"


def read_seq(corner, cell, index, rm):
    """Seq of a Liberty cell group, or a str: why it cannot be re-measured here."""
    pins = {p.name: p for p in cell.find("pin")}
    ins = [n for n, p in pins.items() if p.attrs.get("direction") == "input"]
    outs = [n for n, p in pins.items() if p.attrs.get("direction") == "output"]
    ffs = cell.find("ff")
    if ffs:
        ff = ffs[0]
        clk, nxt = ff.attrs.get("clocked_on", ""), ff.attrs.get("next_state", "")
        if clk not in ins or nxt not in ins:
            return (f"ff clocked_on `{clk}`, next_state `{nxt}`: only a positive edge on an "
                    "input pin and an input as next state are re-measured")
        out = [o for o in outs if pins[o].attrs.get("function") == (ff.args[0] if ff.args else "")]
        if len(out) != 1 or len(outs) != 1:
            return f"outputs {outs}: expected one output whose function is the ff state"
        kind, data, out = "ff", nxt, out[0]
    elif cell.attrs.get("clock_gating_integrated_cell") == "latch_posedge":
        clk = [n for n in ins if _flag(pins[n], "clock_gate_clock_pin")]
        en = [n for n in ins if _flag(pins[n], "clock_gate_enable_pin")]
        out = [n for n in outs if _flag(pins[n], "clock_gate_out_pin")]
        if len(clk) != 1 or len(en) != 1 or len(out) != 1 or len(ins) != 2:
            return "latch_posedge without exactly one clock, one enable and one output pin"
        kind, clk, data, out = "icg", clk[0], en[0], out[0]
    else:
        return "sequential cell of a kind without a bench here (neither ff nor latch_posedge)"
    arcs = [a for a in rm.cell_arcs(corner, cell) if a.output == out and a.related == clk
            and "cell_rise" in a.tables]
    if len(arcs) != 1:
        return f"no timing arc {clk} -> {out}"
    s = Seq(cell.name, kind, clk, data, out, arcs[0], index=index)
    s.limit = rm._limit(cell, arcs[0], corner)
    for t in pins[data].find("timing"):
        tt = t.attrs.get("timing_type", "")
        if t.attrs.get("related_pin") != clk or tt not in ("setup_rising", "hold_rising"):
            continue
        for g in t.groups:
            if g.kind in ("rise_constraint", "fall_constraint"):
                s.cons[(tt, g.kind)] = rm.read_table(g, corner.templates, corner.path)
    for g in pins[clk].find("internal_power"):          # the clock pin's own energy (1-D)
        if g.attrs.get("related_pin"):
            continue
        for t in g.groups:
            if t.kind in ("rise_power", "fall_power"):
                s.cpow[t.kind] = rm.read_table(t, corner.templates, corner.path)
    for g in pins[clk].find("timing"):
        if g.attrs.get("timing_type") != "min_pulse_width" or \
                g.attrs.get("related_pin", clk) != clk:
            continue
        for t in g.groups:
            if t.kind in ("rise_constraint", "fall_constraint"):
                s.mpw[t.kind] = rm.read_table(t, corner.templates, corner.path)
    for g in cell.find("leakage_power"):
        s.leaks.append((g.attrs.get("when", ""), float(g.attrs["value"]), g.line))
    for when, _, line in s.leaks:
        try:
            s.sets(when, rm)
        except (ValueError, KeyError):
            raise BeltError(f"{cell.name}: leakage when `{when}` cannot be set through the "
                            "clock", str(corner.path), line)
    return s


# ---------------------------------------------------------------- stimuli
class Wave:
    """A PWL source built forward in time (levels in V)."""

    def __init__(self, level):
        self.pts = [(0.0, level)]

    @property
    def level(self):
        return self.pts[-1][1]

    def to(self, t, level, ramp):
        """Ramp to `level` starting at t (nothing if already there)."""
        if abs(level - self.level) < 1e-12:
            return
        if t < self.pts[-1][0] - 1e-15:
            raise ValueError(f"PWL time {t} before {self.pts[-1][0]}")
        self.pts += [(t, self.level), (t + ramp, level)]

    def pwl(self):
        return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in self.pts) + ")"

    def vector(self):
        """The points as an ngspice `alter @V[pwl]` vector."""
        return "[ " + " ".join(f"{t:.9g} {v:.6g}" for t, v in self.pts) + " ]"


@dataclass
class Run:
    """A further transient of a bench's circuit, from its own DC operating point: the sources
    altered to these waves."""
    clk: Wave
    dat: Wave
    items: list = field(default_factory=list)
    tstop: float = 0.0


@dataclass
class Bench:
    """One cell instance in its own circuit: clock and data waves, the load, what to measure
    (`items`, read by measure()), stop time and options; `runs`: further transients of the
    same circuit (Run), measured after the first."""
    seq: Seq
    tag: str                 # hi, lo, con, leak
    load: float              # F
    clk: Wave
    dat: Wave
    items: list = field(default_factory=list)
    tstop: float = 0.0
    tmax: str = TMAX
    options: str = OPTIONS
    runs: list = field(default_factory=list)
    nodes: bool = False      # also write every internal node's voltage (NAME_nodes.dat)
    node_names: list = field(default_factory=list)   # those nodes (set by circuits())

    @property
    def name(self):
        return f"{self.seq.name.rsplit('__', 1)[-1]}_{self.tag}"


def _ramp(corner, slew):
    """Full-swing ramp (s) of a Liberty transition (Liberty time unit)."""
    th = corner.thresholds
    span = th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]
    return slew * corner.units["time"] * th["derate"] / span


def _unit(corner, seq, rm):
    """The cell's time scale at this corner (s): its clock-to-output delay at the middle clock
    slew and CON_LOAD, from the file (it sizes the benches' phases only)."""
    t = seq.arc.tables
    s = t["cell_rise"].slews[len(t["cell_rise"].slews) // 2]
    d = max(rm.value_at(t[k], s, CON_LOAD) for k in ("cell_rise", "cell_fall") if k in t)
    return max(d, 0.05) * corner.units["time"]


def _arc_bench(corner, seq, tag, i, j, rm, at=None):
    """hi / lo / top: the clock-to-output arc at table point (i, j) (lim: at (slew, load) =
    `at`, the max_capacitance bench off the table), both output edges; lo also the energies
    and the pin capacitances."""
    v, u = corner.vdd, corner.units
    t = seq.arc.tables["cell_rise"]
    slew, load = at or (t.slews[i], t.loads[j])
    rc = _ramp(corner, slew)
    tr = max([rm.value_at(seq.arc.tables[k], slew, load) for k in
              ("rise_transition", "fall_transition") if k in seq.arc.tables] +
             ([seq.limit[2]] if tag in ("top", "lim") and isinstance(seq.limit, tuple) else []),
             default=1.0)
    win = rc + rm.SETTLE[0] + rm.SETTLE[1] * tr * u["time"]
    gap = max(1e-9, 3 * _unit(corner, seq, rm))
    ff = seq.kind == "ff"
    b = Bench(seq, tag, load * u["cap"], Wave(0.0), Wave(0.0 if ff else v))
    pt = dict(i=i, j=j, slew=slew, load=load)
    tm = 0.1e-9
    if ff:                                    # a fast clock pulse with D = 0: Q = 0
        b.clk.to(tm, v, FAST)
        b.clk.to(tm + gap, 0.0, FAST)
        tm += 2 * gap
        b.dat.to(tm, v, FAST)                 # D = 1 long before the measured edge
        tm += gap
    else:
        tm += gap                             # GATE high: the latch holds 1
    edges = [("rise", 1)] + ([("fall", 1)] if ff else [("fall", 0)])
    for n, (od, clock_dir) in enumerate(edges):
        if ff and n == 1:                     # clock back low, D = 0, then the next rise
            b.clk.to(tm, 0.0, rc)
            if tag == "lo":
                b.items.append(dict(kind="cap", pin=seq.clock, dir="fall", a=tm,
                                    b=tm + rc + gap, src="c", **pt))
            tm += rc + gap
            b.dat.to(tm, 0.0, FAST)
            tm += gap
        b.clk.to(tm, v * clock_dir, rc)
        final = {seq.clock: clock_dir, seq.data: 1 if (not ff or od == "rise") else 0,
                 seq.out: 1 if od == "rise" else 0}
        b.items.append(dict(kind="edge", out_dir=od, clock_dir="rise" if clock_dir else "fall",
                            a=tm, b=tm + win, ramp=rc, final=final, **pt))
        if tag == "lo" and (not ff or n == 0):    # the clock edge's input charge
            b.items.append(dict(kind="cap", pin=seq.clock, dir="rise" if clock_dir else "fall",
                                a=tm, b=tm + win, src="c", **pt))
        tm += win
    b.clk.to(tm, 0.0, rc)
    tm += rc + gap
    if tag == "lo":                           # data / enable pin with the clock low
        rd = _ramp(corner, slew)
        wd = rd + rm.SETTLE[0]
        for lvl in ((1.0, 0.0) if ff else (0.0, 1.0)):
            b.dat.to(tm, v * lvl, rd)
            b.items.append(dict(kind="cap", pin=seq.data, dir="rise" if lvl else "fall",
                                a=tm, b=tm + wd, src="d", **pt))
            tm += wd
    b.tstop = tm + 0.1e-9
    return b


class NeedsSim(Exception):
    """A checked value of the file differs from the simulated one and the saved transients do
    not decide it (deduce): the cell must be simulated with this file's values."""


def deduce(known, tau):
    """Pass (True) / fail (False) of a check at `tau` from transients already run, known
    [(tau, passed)], where pass/fail does not fall as tau grows (a longer setup or hold time, a
    wider pulse): a pass at or below tau passes it, a fail at or above tau fails it; None when
    neither is known. -> (outcome, the known (tau, passed) that decides it)."""
    ups = [(t, p) for t, p in known if p and t <= tau + 1e-12]
    downs = [(t, p) for t, p in known if not p and t >= tau - 1e-12]
    if ups and not downs:
        return True, max(ups)
    if downs and not ups:
        return False, min(downs)
    return None, None


def undecided(corner, seq, items):
    """The checks of `seq` (a file's values) that the saved measurement `items` of the same
    cell and bench points does not decide (deduce): {("check", tt, kind, i, j)} and
    {("pulse", kind, i)}; empty when every changed value is decided."""
    u = corner.units
    out = set()
    chk, pulses = {}, {}
    for _, it, m in items:
        if it["kind"] == "check":
            chk.setdefault((it["tt"], it["con"], it["i"], it["j"]), []).append((it, m))
        elif it["kind"] == "pulse":
            pulses.setdefault((it["con"], it["i"]), []).append((it, m))
    for tt, kind, i, j in checks(seq):
        runs, val = chk.get((tt, kind, i, j), []), seq.cons[(tt, kind)].values[i][j]
        if not runs:
            out.add(("check", tt, kind, i, j))
        elif abs(runs[0][0]["value"] - val) > 1e-12:
            try:
                _decided(runs, val, "constraint", u)
            except NeedsSim:
                out.add(("check", tt, kind, i, j))
    for kind, i in pulse_checks(seq):
        t = seq.mpw[kind]
        runs, val = pulses.get((kind, i), []), t.values[i][0]
        r = _ramp(corner, t.slews[i]) / u["time"]
        if val < r * (1 - FLOOR_TOL):
            continue                          # a mismatch without simulation (compare)
        if not runs:
            out.add(("pulse", kind, i))
        elif abs(runs[0][0]["value"] - val) > 1e-12:
            try:
                _decided(runs, val, "pulse_width", u, r)
            except NeedsSim:
                out.add(("pulse", kind, i))
    return out


def _decided(runs, val, q, u, floor=None):
    """[(tau, expect, passed, how)] of the checks at a file value `val` that differs from the
    simulated one (runs [(item, measures)] of the simulated value), by deduce(); NeedsSim when
    one is undecided. floor: a pulse's full ramp (no check below it)."""
    known = [(it["w"] if "w" in it else it["tau"], m["pass"]) for it, m in runs]
    mg = margin(val, q)
    out = []
    for expect, tau in (("pass", val + mg), ("fail", val - mg)):
        if floor is not None and expect == "fail" and tau < floor:
            continue                          # no pulse is that short (as _pulse_runs)
        got, by = deduce(known, tau)
        if got is None:
            raise NeedsSim(f"{q} at {tau:.4g}")
        how = "simulated" if abs(by[0] - tau) <= 1e-12 else (
            f"deduced from the simulated {by[0]:.4g}, which {'passed' if by[1] else 'failed'} "
            "(pass/fail does not fall as it grows)")
        out.append((tau, expect, got, how))
    return out


def _reuse_rows(rm, tag, seq, q, what, val, runs, u, floor=None):
    """Rows of a check whose value in the file differs from the saved run's (reuse): the
    checks at the file's value decided by _decided()."""
    word = "width" if q == "pulse_width" else "at tau"
    return [rm.Row(tag, seq.name, q, what, val, x, ok == (expect == "pass"),
                   verdict=f"{word} {x:.4g} {'passes' if ok else 'fails'} (must {expect}): {how}")
            for x, expect, ok, how in _decided(runs, val, q, u, floor)]


def margin(value, q="constraint"):
    """Constraint margin (Liberty time unit): max(rel x |value|, floor), TOLERANCES[q]."""
    from .remeasure import TOLERANCES
    rel, floor, _ = TOLERANCES[q]
    return max(rel * abs(value), floor)


def pulse_checks(seq):
    """[(kind, i)] of min_pulse_width checked: each table's middle point and one end
    (alternating with the table and the cell's order in the file)."""
    out = []
    for k, kind in enumerate(sorted(seq.mpw)):
        n = len(seq.mpw[kind].slews)
        out += [(kind, n // 2), (kind, 0 if (k + seq.index) % 2 == 0 else n - 1)]
    return out


def cpow_slews(seq):
    """Clock transitions of the clock pin's energy check: each table's middle and last."""
    return sorted({t.slews[k] for t in seq.cpow.values() for k in (len(t.slews) // 2, -1)})


def checks(seq):
    """[(timing_type, kind, i, j)] checked: each table's middle point and one corner point
    (rotating over the four corners with the table and the cell's order in the file)."""
    out = []
    for k, (tt, kind) in enumerate(sorted(seq.cons)):
        t = seq.cons[(tt, kind)]
        mid = (len(t.slews) // 2, len(t.loads) // 2)
        ci, cj = CORNERS4[(k + seq.index) % 4]
        out += [(tt, kind, *mid), (tt, kind, min(ci, len(t.slews) - 1),
                                   min(cj, len(t.loads) - 1))]
    return out


def _con_bench(corner, seq, rm, only=None):
    """con: nominal clock-to-output delays at CON_LOAD, then the pass/fail transients (only:
    those of these checks, undecided())."""
    v, u = corner.vdd, corner.units
    unit = _unit(corner, seq, rm)
    gap = max(1e-9, 3 * unit)
    high = max(1e-9, 4 * unit)                 # clock high phase after a checked edge
    pts = [c for c in checks(seq) if only is None or ("check", *c) in only]
    worst = max((abs(x) for t in seq.cons.values() for r in t.values for x in r), default=0.0)
    slews = sorted({seq.cons[(tt, k)].slews[i] for tt, k, i, j in pts})
    rmax = max(_ramp(corner, s) for t in seq.cons.values() for s in t.slews + t.loads)
    lead = gap + 2 * worst * u["time"] + 2 * rmax   # data settled before a checked edge
    ff = seq.kind == "ff"
    b = Bench(seq, "con", CON_LOAD * u["cap"], Wave(0.0), Wave(0.0))
    tm = 0.1e-9
    if ff:
        b.clk.to(tm, v, FAST)
        b.clk.to(tm + gap, 0.0, FAST)
        tm += 2 * gap
    for s in slews:                            # nominal delays
        rc = _ramp(corner, s)
        for od in (("rise", "fall") if ff else ("rise",)):
            b.dat.to(tm, v if od == "rise" else 0.0, FAST)     # a clock gate: enabled
            tm += gap
            b.clk.to(tm, v, rc)
            b.items.append(dict(kind="tref", slew=s, out_dir=od, t50=tm + rc / 2, a=tm))
            tm += rc + high
            b.clk.to(tm, 0.0, rc)
            tm += rc + gap
    b.tstop = tm + 0.1e-9
    # Every check runs from its own DC point: the history of the data before the checked edge
    # is part of the state. A stack node of dfxtp_1's input stage (between the D and the clock
    # transistors, both off) keeps the charge of the last D level for microseconds at -40 C:
    # with D toggled 16 ns before (the previous check, one long transient) instead of held
    # since the start, setup (D falling, clock 0.651 ns, ss_n40C_1v28) came out 10 ps shorter
    # (226 vs 236 ps); the data held long is the slower case, and the writer's.
    for tt, kind, i, j in pts:
        t = seq.cons[(tt, kind)]
        cs, ds, val = t.slews[i], t.loads[j], t.values[i][j]
        rc, rd = _ramp(corner, cs), _ramp(corner, ds)
        d1 = 1 if kind == "rise_constraint" else 0
        setup = tt.startswith("setup")
        want = d1 if setup else 1 - d1         # what the checked clock edge must produce
        mg = margin(val)
        edge = "rise" if want or not ff else "fall"
        hc = max(CHECK_HIGH, CHECK_HIGH_X * rm.value_at(seq.arc.tables[f"cell_{edge}"], cs,
                                                         CON_LOAD) * u["time"])
        for verdict, tau in (("pass", val + mg), ("fail", val - mg)):
            q0 = 1 - d1 if setup else d1       # state before: the opposite of `want`
            r = Run(Wave(0.0), Wave(v * q0))   # from the DC point, the data at q0
            tm = gap
            r.clk.to(tm, v, FAST)              # the state before the checked edge
            r.clk.to(tm + high, 0.0, FAST)
            tm += high + FAST + gap / 2
            r.dat.to(tm, v * (1 - d1), FAST)   # data at d0 before its edge (hold)
            t50 = tm + lead
            td = t50 - tau * u["time"] if setup else t50 + tau * u["time"]
            r.dat.to(td - rd / 2, v * d1, rd)
            r.clk.to(t50 - rc / 2, v, rc)
            r.items.append(dict(kind="check", tt=tt, con=kind, i=i, j=j, value=val, tau=tau,
                                expect=verdict, want=want, t50=t50, slew=cs, tref=edge,
                                end=t50 + hc - 0.01e-9, start=t50 - rc / 2 - 0.05e-9))
            tm = t50 + hc
            r.clk.to(tm, 0.0, rc)
            r.tstop = max(tm + rc, td + rd) + 0.1e-9
            b.runs.append(r)
    b.runs += _pulse_runs(corner, seq, rm, gap, high, only)
    return b


def _pulse_runs(corner, seq, rm, gap, high, only=None):
    """min_pulse_width transients of the con circuit (output at CON_LOAD), each from its own
    DC point; w = the pulse width between the clock's 50 % points, both ramps of the table's
    transition. T0 = the 50 % time of the clock's rising edge of the check, tref = the file's
    cell_rise at (that transition, CON_LOAD), hold = max(CHECK_HIGH, CHECK_HIGH_X x tref).
    Pass: the output above 50 % at T0 + DEGRADE x tref and
    - flip-flop, high pulse (Q = 0 stored, D = 1 long before, the clock rises at T0 and falls
      w later): above FINAL at the end of the falling ramp + hold;
    - flip-flop, low pulse (Q = 0 stored by a clock rise with D = 0, D = 1 while the clock is
      high, the clock falls at T0 - w and rises at T0): above FINAL at T0 + hold;
    - clock gate, low pulse (the enable latched 0, GATE = 1 while CLK is high, CLK falls at
      T0 - w, rises at T0): above FINAL at T0 + hold - 0.1 ns;
    - clock gate, high pulse (the enable latched 1, CLK rises at T0, falls w later): its
      maximum after T0 at least FINAL.
    Tried: table + margin (pass) and table - margin (fail); when table - margin is below the
    full ramp r there is no pulse to fail with: only table + margin (a value at the floor r
    sits on the boundary itself when r just passes: at ff_n40C_1v76 dlclkp_1's low pulse of r
    at 0.122 ns gave GCLK 0.879 V against 0.880 V here, passed in the writer's bench); a value
    below r is a mismatch without simulation (compare)."""
    v, u = corner.vdd, corner.units
    ff = seq.kind == "ff"
    runs = []
    for kind, i in pulse_checks(seq):
        if only is not None and ("pulse", kind, i) not in only:
            continue
        t = seq.mpw[kind]
        slew, val = t.slews[i], t.values[i][0]
        rc = _ramp(corner, slew)
        r = rc / u["time"]
        tref = rm.value_at(seq.arc.tables["cell_rise"], slew, CON_LOAD) * u["time"]
        hold = max(CHECK_HIGH, CHECK_HIGH_X * tref)
        mg = margin(val, "pulse_width")
        if val < r * (1 - FLOOR_TOL):
            tries = []
        elif val - mg < r:
            tries = [("pass", val + mg)]
        else:
            tries = [("pass", val + mg), ("fail", val - mg)]
        for verdict, w in tries:
            wt = w * u["time"]
            high_pulse = kind == "rise_constraint"
            run = Run(Wave(0.0), Wave(v if high_pulse and not ff else 0.0))
            tm = gap
            if high_pulse:
                if ff:                         # Q = 0 stored, then D = 1 long before
                    run.clk.to(tm, v, FAST)
                    run.clk.to(tm + high, 0.0, FAST)
                    tm += high + FAST + gap / 2
                    run.dat.to(tm, v, FAST)
                tm += gap                      # a clock gate: enabled from the start
                t0 = tm + rc / 2
                run.clk.to(t0 - rc / 2, v, rc)
                run.clk.to(t0 + wt - rc / 2, 0.0, rc)
                run.tstop = t0 + wt + rc / 2 + hold + 0.1e-9
                check = run.tstop - 0.1e-9 if ff else None
            else:                              # state 0 latched by a clock rise, data 1
                run.clk.to(tm, v, FAST)
                tm += high
                run.dat.to(tm, v, FAST)
                tm += gap / 2
                run.clk.to(tm, 0.0, rc)
                t0 = tm + rc / 2 + wt
                run.clk.to(t0 - rc / 2, v, rc)
                check = t0 + hold - (0.0 if ff else 0.1e-9)
                run.tstop = t0 + hold + 0.1e-9
            run.items.append(dict(kind="pulse", con=kind, i=i, slew=slew, value=val, w=w,
                                  floor=r, expect=verdict, t50=t0, tref=tref, check=check))
            runs.append(run)
    return runs


def _cpow_bench(corner, seq, rm):
    """pwr: the clock pin's internal energy: every clock edge with the stored state unchanged
    (a flip-flop: D = Q = 0, then D = Q = 1; a clock gate: GATE = 0), each pair of edges after
    a clock pulse in that state, at each transition of cpow_slews, output at CPOW_LOAD. The window of an edge runs
    from the start of its clock ramp for ramp + SETTLE (the clock-to-output transition at the
    lowest load as the scale of the internal edges)."""
    v, u = corner.vdd, corner.units
    gap = max(1e-9, 3 * _unit(corner, seq, rm))
    ff = seq.kind == "ff"
    tabs, l0 = seq.arc.tables, seq.arc.tables["cell_rise"].loads[0]
    b = Bench(seq, "pwr", CPOW_LOAD * u["cap"], Wave(0.0), Wave(0.0), nodes=True)
    tm = 0.1e-9
    for s in cpow_slews(seq):
        rc = _ramp(corner, s)
        tr = max((rm.value_at(tabs[k], s, l0) for k in ("rise_transition", "fall_transition")
                  if k in tabs), default=1.0)
        win = rc + rm.SETTLE[0] + rm.SETTLE[1] * tr * u["time"]
        for q in ((0, 1) if ff else (0,)):
            # a clock pulse in the state first (a flip-flop: Q = D = q by it): the edges then
            # measured are those of a running clock. A clock gate's first clock rise after its
            # DC point charges an inner node of its output stage that later rises find charged
            # (dlclkp_4 at tt, 0.282 ns: 5.9 fJ on the first rise, 2.5 fJ on the next)
            b.dat.to(tm, v * q, FAST)
            tm += gap
            b.clk.to(tm, v, FAST)
            b.clk.to(tm + gap, 0.0, FAST)
            tm += 2 * gap
            for cd in (1, 0):
                b.clk.to(tm, v * cd, rc)
                b.items.append(dict(kind="cpow", slew=s, dir="rise" if cd else "fall", a=tm,
                                    b=tm + win, ramp=rc, final={seq.clock: cd, seq.data: q,
                                                                seq.out: seq.output(cd, q)}))
                tm += win
    b.tstop = tm + 0.1e-9
    return b


def _leak_bench(corner, seq, rm):
    """leak: every `when` state set through the clock, its node voltages read at the end of
    its last phase (the operating point itself: op_circuits)."""
    v = corner.vdd
    step = max(1e-9, 4 * _unit(corner, seq, rm))
    b = Bench(seq, "leak", 0.0, Wave(0.0), Wave(0.0), nodes=True)
    tm = 0.0
    for when, _, _ in seq.leaks:
        q, c, d = seq.sets(when, rm)
        for cv, dv in ((0, q), (1, q), (c, q), (c, d)):
            b.clk.to(tm, v * cv, FAST)
            b.dat.to(tm, v * dv, FAST)
            tm += step
        b.items.append(dict(kind="leak", when=when, clock=c, data=d, out=seq.output(c, q),
                            b=tm - 1e-12))
    b.tstop = tm
    return b


# ---------------------------------------------------------------- circuits and measures
def plan(corner, rm):
    """-> ([Seq], {cell: reason NOT covered}) of the file's sequential cells."""
    seqs, uncovered = [], {}
    for name, cell in corner.cells.items():
        if not (cell.find("ff") or cell.find("latch") or cell.find("statetable")):
            continue
        s = read_seq(corner, cell, len(seqs) + len(uncovered), rm)
        if isinstance(s, str):
            uncovered[name] = s
        else:
            seqs.append(s)
    return seqs, uncovered


def benches(corner, seq, rm, leakage_only=False):
    if leakage_only:
        return [_leak_bench(corner, seq, rm)]
    if seq.only is not None:              # reuse: only the checks the saved run left open
        return [_con_bench(corner, seq, rm, seq.only)]
    t = seq.arc.tables["cell_rise"]
    n1, n2 = len(t.slews), len(t.loads)
    lim = []
    if isinstance(seq.limit, tuple) and not limit_on_top(seq):
        lim = [_arc_bench(corner, seq, "lim", n1 - 1, n2 - 1, rm, at=seq.limit[:2])]
    return [_arc_bench(corner, seq, "hi", min(1, n1 - 1), n2 - 1, rm),
            _arc_bench(corner, seq, "lo", n1 // 2, 0, rm),
            _arc_bench(corner, seq, "top", n1 - 1, n2 - 1, rm), *lim,
            _con_bench(corner, seq, rm), _leak_bench(corner, seq, rm)] + \
        ([_cpow_bench(corner, seq, rm)] if seq.cpow else [])


def bench_points(seq):
    """The points the benches of a cell simulate (table points of the clock-to-output benches,
    the max_capacitance point, the clock energy's transitions, the leakage states, the slews of
    the checked constraints and pulses): two files with the same points share the
    measurements (`belt remeasure --reuse`; a changed checked value is decided by deduce()).
    The benches' windows, sized from the file's own tables, are not part of it: they only
    have to be long enough."""
    t = seq.arc.tables["cell_rise"]
    n1, n2 = len(t.slews), len(t.loads)
    pts = [(t.slews[i], t.loads[j]) for i, j in ((min(1, n1 - 1), n2 - 1), (n1 // 2, 0),
                                                 (n1 - 1, n2 - 1))]
    return (seq.kind, seq.clock, seq.data, seq.out, tuple(pts),
            seq.limit[:2] if isinstance(seq.limit, tuple) else None, tuple(cpow_slews(seq)),
            tuple(w for w, _, _ in seq.leaks),
            tuple((tt, k, i, j, seq.cons[(tt, k)].slews[i], seq.cons[(tt, k)].loads[j])
                  for tt, k, i, j in checks(seq)),
            tuple((k, i, seq.mpw[k].slews[i]) for k, i in pulse_checks(seq)))


def limit_on_top(seq):
    """The max_capacitance bench point (clock max_transition, output max_capacitance) is the
    table's last slew and load (the top bench)."""
    t = seq.arc.tables["cell_rise"]
    same = lambda a, b: abs(a - b) <= 1e-9 * max(1.0, abs(b))     # noqa: E731
    return isinstance(seq.limit, tuple) and same(seq.limit[0], t.slews[-1]) and \
        same(seq.limit[1], t.loads[-1])


VECTORS = ("v(c)", "v(d)", "v(o)", "i(Vp)", "i(Vc)", "i(Vd)")


def cell_nodes(sp, ports):
    """The internal nodes of an extracted cell (every device terminal that is not a port)."""
    text = re.sub(r"\n\+", " ", Path(sp).read_text())
    nodes = {}
    for line in text.splitlines():
        toks = line.split()
        if not toks or toks[0][0] not in "XxCc":
            continue
        if toks[0][0] in "Cc":
            names = toks[1:3]
        else:
            names = toks[1:max(k for k, t in enumerate(toks) if "=" not in t)]
        nodes.update((n, None) for n in names if n not in ports)
    return list(nodes)


def node_vectors(nodes):
    return [f"v(x0.{n})".lower() for n in nodes]


def circuits(corner, seqs, netlists, models, work, leakage_only=False):
    """[(name, circuit text, control lines, Bench)]: one circuit per bench."""
    from . import remeasure as rm
    out = []
    for seq in seqs:
        sp, ports = netlists[seq.name]
        nets = {"VPWR": "p", "VPB": "p", "VGND": "0", "VNB": "0", seq.clock: "c",
                seq.data: "d", seq.out: "o"}
        bad = [p for p in ports if p not in nets]
        if bad:
            raise BeltError(f"{seq.name}: extracted port(s) {bad} are not Liberty pins", str(sp))
        inner = cell_nodes(sp, ports)
        for b in benches(corner, seq, rm, leakage_only):
            b.node_names = inner if b.nodes else []
            lines = [f"* BELT re-measurement {corner.path.name}: {seq.name} bench {b.tag}",
                     f'.include "{models}"', f".temp {corner.temp:g}", f".options {b.options}",
                     f'.include "{sp}"', f"Vp p 0 {corner.vdd:.6g}", f"Vc c 0 {b.clk.pwl()}",
                     f"Vd d 0 {b.dat.pwl()}",
                     f"X0 {' '.join(nets[p] for p in ports)} {seq.name}"]
            if b.load:
                lines.append(f"Cl o 0 {b.load:.6g}")
            step = TSTEP
            ctl = [f"tran {step} {b.tstop:.9g} 0 {b.tmax}",
                   f"wrdata {b.name}.dat {' '.join(VECTORS)}"]
            if b.nodes:
                ctl.append(f"wrdata {b.name}_nodes.dat {' '.join(node_vectors(inner))}")
            for k, r in enumerate(b.runs):
                ctl += [f"alter @Vc[pwl] = {r.clk.vector()}", f"alter @Vd[pwl] = {r.dat.vector()}",
                        f"tran {step} {r.tstop:.9g} 0 {b.tmax}",
                        f"wrdata {b.name}_{k}.dat {' '.join(VECTORS)}"]
            out.append((b.name, "\n".join(lines + [".end", ""]), ctl, b))
    return out


def read_wrdata(path, vectors=VECTORS):
    """(times, {vector: values}) of an ngspice wrdata file written with `vectors`."""
    try:
        rows = [[float(x) for x in line.split()] for line in Path(path).read_text().splitlines()
                if line.strip()]
    except (OSError, ValueError) as e:
        raise BeltError(f"cannot read simulation output: {e}", str(path))
    if not rows or any(len(r) != 2 * len(vectors) for r in rows):
        raise BeltError("simulation output has no rows or the wrong columns", str(path))
    t = [r[0] for r in rows]
    return t, {v: [r[2 * k + 1] for r in rows] for k, v in enumerate(vectors)}


def _at(t, y, x):
    """y(x), linear between samples."""
    import bisect
    k = bisect.bisect_left(t, x)
    if k <= 0:
        return y[0]
    if k >= len(t):
        return y[-1]
    f = (x - t[k - 1]) / (t[k] - t[k - 1]) if t[k] > t[k - 1] else 1.0
    return y[k - 1] + f * (y[k] - y[k - 1])


def _cross(t, y, level, direction, after, before=math.inf):
    """First time after `after` (and before `before`) y crosses `level` in `direction`."""
    import bisect
    k = max(1, bisect.bisect_left(t, after))
    for n in range(k, len(t)):
        if t[n - 1] > before:
            break
        a, b = y[n - 1], y[n]
        if (direction == "rise" and a < level <= b) or (direction == "fall" and a > level >= b):
            x = t[n - 1] + (level - a) / (b - a) * (t[n] - t[n - 1])
            if x >= after:
                return x
    return math.nan


def _integ(t, y, a, b):
    """Trapezoid integral of y over [a, b] with interpolated ends."""
    import bisect
    xs = [a] + t[bisect.bisect_right(t, a):bisect.bisect_left(t, b)] + [b]
    ys = [_at(t, y, x) for x in xs]
    return sum((xs[n] - xs[n - 1]) * (ys[n] + ys[n - 1]) / 2 for n in range(1, len(xs)))


def _max(t, y, a, b):
    import bisect
    inner = y[bisect.bisect_right(t, a):bisect.bisect_left(t, b)]
    return max([_at(t, y, a), _at(t, y, b)] + inner)


def measure(corner, seqs, circs, work):
    """-> {cell: [(item, {name: value})]} from the benches' waveforms."""
    th, v = corner.thresholds, corner.vdd
    out = {s.name: [] for s in seqs}
    for name, _, _, b in circs:
        tref = {}
        runs = [(f"{name}.dat", b.items)] + [(f"{name}_{k}.dat", r.items)
                                             for k, r in enumerate(b.runs)]
        for dat, items in runs:
            t, w = read_wrdata(Path(work) / dat)
            if b.nodes:
                tn, wn = read_wrdata(Path(work) / f"{name}_nodes.dat", node_vectors(b.node_names))
                if tn != t:
                    raise BeltError("node voltages and currents on other time points",
                                    str(Path(work) / f"{name}_nodes.dat"))
                w.update(wn)
            o, c, d = w["v(o)"], w["v(c)"], w["v(d)"]
            for it in items:
                m = {}
                if it["kind"] == "edge":
                    od, cd, a = it["out_dir"], it["clock_dir"], it["a"]
                    vi = th[f"input_threshold_pct_{cd}"] * v
                    vo = th[f"output_threshold_pct_{od}"] * v
                    lo, hi = (th[f"slew_lower_threshold_pct_{od}"] * v,
                              th[f"slew_upper_threshold_pct_{od}"] * v)
                    a0, a1 = (lo, hi) if od == "rise" else (hi, lo)
                    t_in = _cross(t, c, vi, cd, a)
                    m["delay"] = _cross(t, o, vo, od, a) - t_in
                    m["transition"] = _cross(t, o, a1, od, a) - _cross(t, o, a0, od, a)
                    settled = (1 - 0.02) * v if od == "rise" else 0.02 * v
                    # the edge is over once the output has settled AND the clock ramp is
                    # complete (the rest of an input ramp moves charge through VPWR:
                    # belt/remeasure.py)
                    ts = max(_cross(t, o, settled, od, a), a + it["ramp"])
                    m["e_full"] = -v * _integ(t, w["i(Vp)"], a, it["b"])
                    m["w_full"] = it["b"] - a
                    m["e_short"] = -v * _integ(t, w["i(Vp)"], a, ts) if math.isfinite(ts) else \
                        math.nan
                    m["w_short"] = ts - a
                    m["end"] = _at(t, o, it["b"])
                elif it["kind"] == "cap":
                    q = _integ(t, w["i(Vc)" if it["src"] == "c" else "i(Vd)"], it["a"], it["b"])
                    m["cap"] = abs(q) / v
                elif it["kind"] == "tref":
                    vi = th["input_threshold_pct_rise"] * v
                    vo = th[f"output_threshold_pct_{it['out_dir']}"] * v
                    m["delay"] = _cross(t, o, vo, it["out_dir"], it["a"]) - \
                        _cross(t, c, vi, "rise", it["a"])
                    tref[(it["slew"], it["out_dir"])] = m["delay"]
                elif it["kind"] == "check":
                    tr = tref.get((it["slew"], it["tref"]), math.nan)
                    m["tref"] = tr
                    m["v_deadline"] = _at(t, o, it["t50"] + DEGRADE * tr)
                    m["v_end"] = _at(t, o, it["end"])
                    m["v_max"] = _max(t, o, it["start"], it["end"])
                    if it["want"]:
                        ok = m["v_deadline"] > 0.5 * v and m["v_end"] > FINAL * v
                    elif b.seq.kind == "icg":
                        ok = m["v_max"] < GLITCH * v
                    else:
                        ok = m["v_deadline"] < 0.5 * v and m["v_end"] < (1 - FINAL) * v
                    m["pass"] = bool(ok) and math.isfinite(tr)
                elif it["kind"] == "pulse":
                    m["v_deadline"] = _at(t, o, it["t50"] + DEGRADE * it["tref"])
                    m["v_max"] = _max(t, o, it["t50"], t[-1])
                    m["v_end"] = m["v_max"] if it["check"] is None else _at(t, o, it["check"])
                    m["pass"] = bool(m["v_deadline"] > 0.5 * v and m["v_end"] >= FINAL * v)
                elif it["kind"] == "cpow":
                    a, bb = it["a"], it["b"]
                    ts = _settled(t, w, ["v(o)"] + node_vectors(b.node_names), a + it["ramp"],
                                  bb, v)
                    for k, end in (("full", bb), ("short", ts)):
                        m[f"e_{k}"] = -v * _integ(t, w["i(Vp)"], a, end)
                        m[f"w_{k}"] = end - a
                elif it["kind"] == "leak":
                    m["end"] = _at(t, o, it["b"])
                    m["nodes"] = {n: _at(t, w[vec], it["b"]) for n, vec in
                                  zip(b.node_names, node_vectors(b.node_names))}
                out[b.seq.name].append((b.tag, it, m))
    return out


def _settled(t, w, vectors, a, b, v):
    """The time after `a` (up to `b`) from which every node of `vectors` that ends within
    (1 - FINAL) x VDD of a rail stays within SETTLED x VDD of its value at b (the settling
    stack nodes in between are what the accepted energy interval covers)."""
    import bisect
    from .remeasure import SETTLED
    lo, hi = bisect.bisect_right(t, a), bisect.bisect_left(t, b)
    last = a
    for vec in vectors:
        y = w[vec]
        end = _at(t, y, b)
        if min(end, v - end) > (1 - FINAL) * v:
            continue
        for k in range(hi - 1, lo - 1, -1):
            if abs(y[k] - end) > SETTLED * v:
                last = max(last, t[k + 1])
                break
    return min(last, b)


def op_circuits(corner, seqs, meas, netlists, models, gmin):
    """[(name, circuit text, control lines)]: per leakage state of every sequential cell, an
    operating point of the one instance with its sources at the state's levels, VGND and VNB
    through a 0-V source, .nodeset on the nodes within NODESET_NEAR of a rail at the end of
    the state-setting transient, at gmin `gmin` (see NODESET_NEAR, RSHUNT)."""
    from . import remeasure as rm
    v, out, n = corner.vdd, [], 0
    opts = f"{rm.LEAK_OP} gmin={gmin:.3g} rshunt={RSHUNT:g}"
    for seq in seqs:
        sp, ports = netlists[seq.name]
        for _, it, m in (x for x in meas[seq.name] if x[1]["kind"] == "leak"):
            nets = {"VPWR": f"qp{n}", "VPB": f"qp{n}", "VGND": f"qg{n}", "VNB": f"qg{n}",
                    seq.clock: f"qc{n}", seq.data: f"qd{n}", seq.out: f"qo{n}"}
            near = {**{f"x0.{k}": x for k, x in m["nodes"].items()}, f"qo{n}": m["end"]}
            sets = [f"v({k.lower()})={0 if x < v / 2 else v:.6g}" for k, x in near.items()
                    if min(abs(x), abs(v - x)) <= NODESET_NEAR]
            lines = [f"* BELT re-measurement {corner.path.name}: {seq.name} leakage when "
                     f"{it['when']}", f'.include "{models}"', f".temp {corner.temp:g}",
                     f".options {opts}", f'.include "{sp}"', f"Vqp{n} qp{n} 0 {v:.6g}",
                     f"Vqg{n} qg{n} 0 0", f"Vqc{n} qc{n} 0 {v * it['clock']:.6g}",
                     f"Vqd{n} qd{n} 0 {v * it['data']:.6g}",
                     f"X0 {' '.join(nets[p] for p in ports)} {seq.name}",
                     *(f".nodeset {x}" for x in sets), ".end", ""]
            m["op"] = n
            out.append((f"{seq.name.rsplit('__', 1)[-1]}_op{n}", "\n".join(lines),
                        ["op", f"print i(Vqg{n}) i(Vqc{n}) i(Vqd{n}) v(qo{n})"]))
            n += 1
    return out


def read_ops(corner, seqs, meas, cur, work):
    """Power (W) and output voltage of every sequential leakage state from the printed
    operating points: VDD x the current out through VGND + VNB and the inputs held at 0 V."""
    v = corner.vdd
    for seq in seqs:
        for _, it, m in (x for x in meas[seq.name] if x[1]["kind"] == "leak"):
            n = m["op"]
            keys = [f"i(vqg{n})", f"i(vqc{n})", f"i(vqd{n})", f"v(qo{n})"]
            if any(k not in cur for k in keys):
                raise BeltError(f"{seq.name}: no operating point for leakage when {it['when']} "
                                f"(see {Path(work) / 'leakage.log'})", str(corner.path))
            g, c, d, vo = (cur[k] for k in keys)
            m["power"] = v * (g + (1 - it["clock"]) * c + (1 - it["data"]) * d)
            m["v_op"] = vo


def _final_leak(leak, final, rm):
    """Leakage power (W) measured for the `when` state that `final` satisfies (0 when the cell
    has no leakage state at all), None when that state has no measured value."""
    if not leak:
        return 0.0
    return next((p for when, p in leak.items() if rm.evaluate(when, final)), None)


def compare(corner, seqs, meas, rm):
    """-> [remeasure.Row] of the sequential cells."""
    u, v, tag = corner.units, corner.vdd, corner.suffix
    rows = []

    def add(q, cell, what, table, m, alt=math.nan):
        rows.append(rm.Row(tag, cell, q, what, table, m, rm.within(q, table, m, alt), alt))

    def bad(q, cell, what, why):
        rows.append(rm.Row(tag, cell, q, what, math.nan, math.nan, False, verdict=why))
    for seq in seqs:
        cell = corner.cells[seq.name]
        pins = {p.name: p for p in cell.find("pin")}
        items = meas[seq.name]
        leak = {}
        written = {w: value for w, value, _ in seq.leaks}   # this file's values (recompare)
        for _, it, m in (x for x in items if x[1]["kind"] == "leak"):
            what = f"leakage when {it['when']}"
            if it["when"] not in written:
                bad("seq_leakage", seq.name, what, "missing from the file")
                continue
            if abs(m["end"] - v * it["out"]) > (1 - FINAL) * v:
                bad("seq_leakage", seq.name, what, f"state not reached: {seq.out} {m['end']:.3g} V")
                continue
            if abs(m["v_op"] - v * it["out"]) > (1 - FINAL) * v:
                bad("seq_leakage", seq.name, what, f"wrong state: the operating point has "
                    f"{seq.out} at {m['v_op']:.3g} V")
                continue
            if m["power"] < 0:
                bad("seq_leakage", seq.name, what, f"measured {m['power'] / u['leak']:.4g}: a "
                    "negative DC power is no leakage")
                continue
            leak[it["when"]] = m["power"]
            add("seq_leakage", seq.name, what, written[it["when"]], m["power"] / u["leak"])
        if leak and "cell_leakage_power" in cell.attrs:
            add("seq_leakage", seq.name, "cell_leakage_power (mean of states)",
                float(cell.attrs["cell_leakage_power"]),
                sum(leak.values()) / len(leak) / u["leak"])
        tabs = seq.arc.tables
        arc = f"{seq.out}<-{seq.clock}"
        caps, pairs, nolevel, slower = {}, [], [], {}
        for btag, it, m in items:
            if it["kind"] == "edge":
                lv = rm.level_of(m["end"], v)
                if lv is None:
                    nolevel.append(f"{seq.out} at {m['end']:.3g} V after {seq.clock} "
                                   f"{'rose' if it['clock_dir'] == 'rise' else 'fell'}")
                else:
                    pairs.append((int(it["clock_dir"] == "rise"), lv))
                if btag in ("top", "lim"):
                    slower.setdefault(btag, []).append(m["transition"] * (
                        1 / corner.thresholds["derate"]) / u["time"])
            if it["kind"] == "edge" and btag != "lim":
                od, at = it["out_dir"], f"({it['slew']:g}, {it['load']:g})"
                if abs(m["end"] - v * (od == "rise")) > (1 - FINAL) * v:
                    bad("delay", seq.name, f"{arc} {od} at {at}",
                        f"output {m['end']:.3g} V at the end of the window: wrong function")
                    continue
                for q, kind, scale in (("delay", f"cell_{od}", 1),
                                       ("transition", f"{od}_transition",
                                        1 / corner.thresholds["derate"])):
                    if kind not in tabs:
                        bad(q, seq.name, f"{arc} {kind}", "missing from the file")
                        continue
                    add(q, seq.name, f"{arc} {kind} at {at}",
                        rm.value_at(tabs[kind], it["slew"], it["load"]),
                        m[q] * scale / u["time"])
                if btag == "lo":
                    kind = f"{od}_power"
                    if kind not in tabs:
                        bad("energy", seq.name, f"{arc} {kind}", "missing from the file")
                        continue
                    p = _final_leak(leak, it["final"], rm)
                    if p is None:
                        bad("energy", seq.name, f"{arc} {kind}", f"no measured leakage of the "
                            f"state {it['final']} it ends in, to subtract")
                        continue
                    e_load = it["load"] * u["cap"] * v * v if od == "rise" else 0.0
                    full, short = (m[f"e_{k}"] - p * m[f"w_{k}"] - e_load
                                   for k in ("full", "short"))
                    add("energy", seq.name, f"{arc} {kind} at {at}",
                        rm.value_at(tabs[kind], it["slew"], it["load"]), full / u["energy"],
                        short / u["energy"])
            elif it["kind"] == "cap":
                caps[(it["pin"], it["dir"])] = m["cap"] / u["cap"]
            elif it["kind"] == "tref":
                kind = f"cell_{it['out_dir']}"
                add("delay", seq.name, f"{arc} {kind} at ({it['slew']:g}, {CON_LOAD:g}) "
                    "(constraint load, interpolated)",
                    rm.value_at(tabs[kind], it["slew"], CON_LOAD), m["delay"] / u["time"])
        what = f"{arc} timing_sense"
        if nolevel:
            rows.append(rm.Row(tag, seq.name, "timing_sense", what, math.nan, math.nan, False,
                               verdict=f"no logic level: {nolevel[0]}"))
        elif pairs:
            sim, said = rm.sense_of(pairs), seq.arc.sense or "(none)"
            rows.append(rm.Row(tag, seq.name, "timing_sense", what, math.nan, math.nan,
                               said == sim, verdict=f"Liberty {said}, simulated {sim} (the "
                               f"{seq.out} edges after {len(pairs)} {seq.clock} edges)"))
        if isinstance(seq.limit, str):
            rows.append(rm.Row(tag, seq.name, "max_capacitance", f"{seq.limit} missing from "
                               "the file", math.nan, math.nan, False, group=(seq.name, seq.out)))
        elif seq.limit:
            mt_in, mc, mt_out = seq.limit
            got = slower.get("top" if limit_on_top(seq) else "lim", [])
            sl = max(got) if got else math.nan
            ok = math.isfinite(sl) and len(got) == 2 and sl <= mt_out
            rows.append(rm.Row(tag, seq.name, "max_capacitance", f"{seq.out} max_capacitance "
                               f"{mc:g} ({arc}, {seq.clock} at max_transition {mt_in:g})", mt_out,
                               sl, ok, group=(seq.name, seq.out),
                               verdict=f"slower transition {sl:.4g}, "
                                       f"{'within' if ok else 'ABOVE'} max_transition {mt_out:g}"))
        for pin in (seq.clock, seq.data):
            r, f = caps.get((pin, "rise")), caps.get((pin, "fall"))
            for key, val in (("rise_capacitance", r), ("fall_capacitance", f),
                             ("capacitance", (r + f) / 2 if r and f else None)):
                if val is None:
                    continue
                if key in pins[pin].attrs:
                    add("pin_cap", seq.name, f"{pin} {key}", float(pins[pin].attrs[key]), val)
                elif key == "capacitance":
                    bad("pin_cap", seq.name, f"{pin} {key}", "missing from the file")
        cpow = {}
        for _, it, m in (x for x in items if x[1]["kind"] == "cpow"):
            p = _final_leak(leak, it["final"], rm)
            if p is None:
                bad("clock_power", seq.name, f"{seq.clock} {it['dir']}_power", f"no measured "
                    f"leakage of the state {it['final']} it ends in, to subtract")
                continue
            cpow.setdefault((f"{it['dir']}_power", it["slew"]), []).append(
                [m[f"e_{k}"] - p * m[f"w_{k}"] for k in ("full", "short")])
        for kind in ("rise_power", "fall_power"):
            if kind not in seq.cpow:
                bad("clock_power", seq.name, f"{seq.clock} internal_power {kind}",
                    "missing from the file")
        for (kind, slew), vals in cpow.items():
            if kind not in seq.cpow:
                continue                       # missing from the file: a row above
            full, short = (sum(x[k] for x in vals) / len(vals) for k in (0, 1))
            add("clock_power", seq.name, f"{seq.clock} {kind} at {slew:g}"
                + (" (mean of Q = D = 0 and 1)" if len(vals) > 1 else ""),
                rm.value_at(seq.cpow[kind], slew, 0.0), full / u["energy"], short / u["energy"])
        for kind in ("rise_constraint", "fall_constraint"):
            if kind not in seq.mpw:
                bad("pulse_width", seq.name, f"{seq.clock} min_pulse_width {kind}",
                    "missing from the file")
        pulses = {}
        for _, it, m in (x for x in items if x[1]["kind"] == "pulse"):
            pulses.setdefault((it["con"], it["i"]), []).append((it, m))
        for kind, i in pulse_checks(seq):
            t = seq.mpw[kind]
            val, slew = t.values[i][0], t.slews[i]
            what = (f"{seq.clock} min_pulse_width {kind} "
                    f"({'high' if kind == 'rise_constraint' else 'low'} pulse) at {slew:g}")
            r = _ramp(corner, slew) / u["time"]
            if val < r * (1 - FLOOR_TOL):
                rows.append(rm.Row(tag, seq.name, "pulse_width", what, val, r, False,
                                   verdict=f"below {r:.4g}, the full ramp of its edges: no "
                                   "pulse is that short"))
                continue
            runs = pulses.get((kind, i), [])
            if runs and any(abs(it["value"] - val) > 1e-12 for it, _ in runs):   # reuse
                rows += _reuse_rows(rm, tag, seq, "pulse_width", what, val, runs, u, r)
                continue
            for it, m in runs:
                got = "passes" if m["pass"] else "fails"
                at = " (the full ramp: the value is at its floor)" if it["w"] == it["floor"] else ""
                verdict = (f"width {it['w']:.4g}{at} {got} (must {it['expect']}): {seq.out} "
                           f"{m['v_deadline']:.3g} V at {DEGRADE:g} x {it['tref'] / u['time']:.4g}"
                           f" after the rising clock, {m['v_end']:.3g} V at the end")
                rows.append(rm.Row(tag, seq.name, "pulse_width", what, val, it["w"],
                                   m["pass"] == (it["expect"] == "pass"), verdict=verdict))
        chk = {}
        for _, it, m in (x for x in items if x[1]["kind"] == "check"):
            chk.setdefault((it["tt"], it["con"], it["i"], it["j"]), []).append((it, m))
        for (tt, kind, i, j), runs in chk.items():
            t = seq.cons[(tt, kind)]
            val = t.values[i][j]
            where = f"{tt} {kind} at ({t.slews[i]:g}, {t.loads[j]:g})"
            if any(abs(it["value"] - val) > 1e-12 for it, _ in runs):   # reuse
                rows += _reuse_rows(rm, tag, seq, "constraint", where, val, runs, u)
                continue
            for it, m in runs:
                got = "passes" if m["pass"] else "fails"
                ok = m["pass"] == (it["expect"] == "pass")
                verdict = (f"at tau {it['tau']:.4g} {got} (must {it['expect']}): output "
                           f"{m['v_deadline']:.3g} V at {DEGRADE:g} x {m['tref'] / u['time']:.4g} "
                           f"after the clock, {m['v_end']:.3g} V before it falls, max "
                           f"{m['v_max']:.3g} V")
                rows.append(rm.Row(tag, seq.name, "constraint", where, val, it["tau"], ok,
                                   verdict=verdict))
    return rows


def plan_lines(corner, seqs):
    """The printed list of what is re-measured for the sequential cells."""
    out = []
    for seq in seqs:
        t = seq.arc.tables["cell_rise"]
        n1, n2 = len(t.slews), len(t.loads)
        items = [f"{seq.out}<-{seq.clock} ({t.slews[min(1, n1 - 1)]:g}, {t.loads[-1]:g}): "
                 "delay+transition", f"({t.slews[n1 // 2]:g}, {t.loads[0]:g}): delay+transition"
                 f"+energy+pin_cap {seq.clock}", f"({t.slews[-1]:g}, {t.loads[-1]:g}): "
                 "delay+transition" + ("+max_capacitance" if limit_on_top(seq) else ""),
                 f"{seq.out}<-{seq.clock} timing_sense", f"{seq.data} pin_cap (clock low)"]
        if isinstance(seq.limit, tuple) and not limit_on_top(seq):
            items.append(f"max_capacitance at ({seq.limit[0]:g}, {seq.limit[1]:g})")
        items += [f"{tt} {k} ({seq.cons[(tt, k)].slews[i]:g}, {seq.cons[(tt, k)].loads[j]:g})"
                  for tt, k, i, j in checks(seq)]
        items.append(f"nominal clock-to-output at {CON_LOAD:g}")
        items += [f"min_pulse_width {k} ({seq.mpw[k].slews[i]:g})" for k, i in pulse_checks(seq)]
        items += [f"{seq.clock} internal energy at {s:g} ({CPOW_LOAD:g} pF)"
                  for s in cpow_slews(seq)]
        items += [f"leakage {w}" for w, _, _ in seq.leaks]
        out.append(f"  {seq.name} ({'flip-flop' if seq.kind == 'ff' else 'clock gate'}, "
                   f"clock {seq.clock}, {'data' if seq.kind == 'ff' else 'enable'} {seq.data}): "
                   + "; ".join(items))
    return out
