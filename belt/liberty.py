"""Liberty: the library's NLDM characterization (ngspice on the Magic C-extracted layouts, the
belt.characterize engine, models loaded once per session), the Liberty text writer, and a small
Liberty reader with STA-style interpolation (used by the tests, datasheets and checks).

The library is rebuilt from the spec (GDS, extraction) on every run; the ngspice results are
cached under build/liberty/ keyed on the deck text, which holds the extracted netlists, so a
layout change always reruns the simulations and an unchanged layout reuses them.
"""
import fcntl
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

from . import BUILD, LIBRARY, REPORTS, SPEC, __version__, cell_name
from . import antenna, leakage, tools
from . import characterize as ch
from . import views
from .errors import BeltError
from .postlayout import canonical

ROOT = Path(__file__).resolve().parent.parent
WORK = BUILD / "liberty"
SPEC = SPEC
CONFIG = ROOT / "configs" / "sky130.conf"
LEF = ROOT / "lib" / f"{LIBRARY}.lef"


def _corner(name):
    """Engine corner of a kit corner name, e.g. ss_n40C_1v28 -> section ss, -40 C, 1.28 V."""
    m = re.fullmatch(r"(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)", name)
    return ch.Corner(name, m.group(1), float(f"{m.group(4)}.{m.group(5)}"),
                     -float(m.group(3)) if m.group(2) else float(m.group(3)))


# Every PVT corner the kit ships for sky130_fd_sc_hd (same names): corner -> engine corner.
CORNER_NAMES = ("tt_025C_1v80", "tt_100C_1v80",
                "ss_100C_1v40", "ss_100C_1v60", "ss_n40C_1v28", "ss_n40C_1v35", "ss_n40C_1v40",
                "ss_n40C_1v44", "ss_n40C_1v60", "ss_n40C_1v76",
                "ff_100C_1v65", "ff_100C_1v95", "ff_n40C_1v56", "ff_n40C_1v65", "ff_n40C_1v76",
                "ff_n40C_1v95")
CORNERS = {n: _corner(n) for n in CORNER_NAMES}
ALIASES = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
DEFAULT_CORNERS = CORNER_NAMES
CHECK_TOL = 0.10                 # re-simulated arc vs table (relative)
# ... relative to at least this much (ns for delays and transitions, pJ for energies): near
# zero (an inverter's delay at the slowest input, a stack's fall energy) a relative error says
# nothing, so 10 % of the base is an absolute floor of 2 ps / 0.3 fJ, the floors of the
# independent re-measurement (belt/remeasure.py TOLERANCES)
CHECK_BASE = {"timing": 0.020, "power": 0.003}


def check_error(kind, table, simulated):
    """(table - simulated) / max(|simulated|, CHECK_BASE of the kind's class)."""
    base = CHECK_BASE["power" if kind.endswith("_power") else "timing"]
    return (table - simulated) / max(abs(simulated), base)
NS, PF, PJ, NW = 1e-9, 1e-12, 1e-12, 1e-9
# ns, input transition axis: the kit's seven (x 2.3 steps), with 0.282-0.651 split in three
# (x 1.32): there light-load delays bend towards zero at ff, and a bilinear point was 2.7 ps off
# (inv_hvt_8, ff_n40C_1v95) with the kit's axis, 2.2 ps (inv_16) with one point added
LIB_SLEWS = (0.01, 0.023, 0.053, 0.122, 0.282, 0.372, 0.493, 0.651, 1.5)
MAX_TRANSITION = LIB_SLEWS[-1]   # ns, on every pin
C_MIN = 0.0005                   # pF, the smallest table load (about one small gate's wire)
N_LOADS = 7
TIE_I = 10e-6                    # A: tie output resistance measured with this DC load
MID = (3, 3)                     # table point whose input charge gives the pin capacitance


def corner_of(name):
    """Kit corner name of `name` (a kit name or an alias: tt, ss, ff)."""
    n = ALIASES.get(name, name)
    if n not in CORNERS:
        raise BeltError(f"unknown corner `{name}` (known: {', '.join(CORNER_NAMES)}; "
                        f"aliases {', '.join(ALIASES)})")
    return n


def lib_path(corner):
    return ROOT / "lib" / f"{LIBRARY}__{corner_of(corner)}.lib"


# ---------------------------------------------------------------- the library, extracted
@contextmanager
def _locked(work):
    work.mkdir(parents=True, exist_ok=True)
    with open(work / ".lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)      # parallel test workers share build/liberty
        yield


def extracted_library(work, spec=SPEC, config=CONFIG):
    """Build the GDS from the spec and C-extract every cell (call under _locked).
    -> (spec cells, {full name: characterize.Cell}) for logic and physical cells."""
    from . import cells, extract, spec as spec_mod
    from .config import load
    scells = spec_mod.parse_file(str(spec), load(str(config)))
    paths = cells.build_library(work / "gds", spec, config)
    ext = extract.extract_cells(work / "gds" / f"{LIBRARY}.gds", sorted(paths), "c",
                                work / "extract")
    for path, _, _ in ext.values():
        canonical(path)           # Magic's card order varies from run to run
    sim = {}
    for sc in scells:           # `inverting` is the one-input cells' (arcs carry their own)
        path, sub, ports = ext[sc.name]
        inv = len(sc.inputs) == 1 and not views.is_sequential(sc) and \
            views.truth_table(sc)[sc.outputs[0]] == [1, 0]
        sim[sc.name] = ch.Cell(sc.short, path, sub, tuple(ports), tuple(sc.inputs),
                               tuple(sc.outputs), inv)
    for short, consts in views.PHYSICAL.items():
        name = cell_name(short)
        if name in ext:
            path, sub, ports = ext[name]
            antenna.ngspice_diode_units(path)      # the diode's area/perim in ngspice units
            sim[name] = ch.Cell(short, path, sub, tuple(ports),
                                tuple(views.PHYSICAL_INPUTS.get(short, ())), tuple(consts), False)
    return scells, sim


# ---------------------------------------------------------------- limits: max_capacitance
# Rule: max_capacitance of an output = the load at which its slower output transition (20-80 %)
# reaches MAX_TRANSITION with the slowest input (MAX_TRANSITION) at the corner where that
# happens first, i.e. the minimum over every shipped corner, times LIMIT_MARGIN and rounded
# down to 3 significant digits. The same number goes into every corner file, so no legal load
# at any corner exceeds max_transition. Found per corner by secant steps on ngspice runs.
PROBE_ROUNDS = 5
PROBE_TOL = 0.005                # relative distance of the last probe to MAX_TRANSITION (the
                                 # 1 % LIMIT_MARGIN keeps the limit below it)
LIMIT_MARGIN = 0.99
BINDING = "ss_n40C_1v28"         # probed first (slowest); every other corner is then checked
LINE_FRACTION = 0.25             # at its limit and at this fraction of it (window lines)


def _drive(cell):
    return max(1, cell.kind[1])


# The margin of every window: 0.3 ns (1 ns cost 19 % more table-sweep time at tt and
# ss_n40C_1v28; delays and transitions agree within 1.3 %, energies within 0.9 fJ, the tail of
# a series stack below)
WINDOW_MARGIN = 0.3e-9


def _window(slew, t_out, delay=0.0):
    """Half window (s) after each input edge: the ramp, the delay and 3 output transitions
    (20-80 %; to 98 % of the swing takes about 2.8), with 50 % and WINDOW_MARGIN (steps are
    long once nothing moves). The end-value check in Bench.reduce fails a window that was too short.
    The inner node of a series stack does not settle within any such window: it relaxes by
    subthreshold conduction, drawing its coupling charge from VPWR, about 1 fJ per decade of
    window until its DC point (nor2_4 A falling at ff_n40C_1v95, 0.122 ns, 0.5 fF: -3.9 fJ
    when the edge is over, -2.1 fJ at a 1.5 ns window, +0.5 fJ after ~10 us; ~1 us at tt,
    ~4 ns at 100 C). Each edge's energy runs to the next edge, so a table's rise + fall is
    the supply energy of a full cycle at a 2 x half period (71.9 fJ here; 72.6 fJ at 8 ns,
    70.5 fJ at 0.6 ns, 75 fJ at 2 us)."""
    return slew / (ch.SLEW_HI - ch.SLEW_LO) + WINDOW_MARGIN + 1.5 * (delay + 3 * t_out)


STEP_FLOOR = (10e-12, 20e-12)    # s: the table points' step floor, ramp / RAMP_STEPS within it
RAMP_STEPS = 50


def _maxstep(t_out, slew=None):
    """Maximum time step: 0.4 x the fastest output transition of the transient, kept within
    a floor and 100 ps; the error control (characterize.SIM_OPTIONS) refines the edges (`belt
    liberty --step-check` measures the error against 5 ps everywhere). The floor is 20 ps, and
    for a table point (its input `slew`) the 0-100 % ramp / RAMP_STEPS within 10-20 ps: a large
    inverter's internal energy while its output falls is the small difference of its
    short-circuit charge and the charge its input ramp couples back into VPWR, and with 20 ps
    steps over a 0.47 ns ramp it came out +0.26 fJ where 9.4 ps and 2 ps steps give -0.29 and
    -0.35 fJ (inv_20 at ff_n40C_1v95, 0.282 ns, 0.5 fF; the re-measurement: -0.22 fJ). Against a
    2 ps floor, this floor keeps every energy of the 18-track inverters at ff_n40C_1v95 within
    3 % of max(|E|, 3 fJ); the flat 20 ps one was 22 % off there."""
    floor = STEP_FLOOR[1] if slew is None else \
        min(STEP_FLOOR[1], max(STEP_FLOOR[0], slew / (ch.SLEW_HI - ch.SLEW_LO) / RAMP_STEPS))
    return min(100e-12, max(floor, 0.4 * t_out))


def _line(p, q):
    """(a, b) of the line t = a + b C through two samples (C, t)."""
    (c1, t1), (c2, t2) = sorted((p, q))
    b = (t2 - t1) / (c2 - c1)
    return t1 - b * c1, b


def _converged(sample):
    return abs(sample[1] / (MAX_TRANSITION * NS) - 1) <= PROBE_TOL


def probe_corner(corner, arcs, wd, cache=True, rounds=PROBE_ROUNDS, guess=None):
    """Per arc ([(label, characterize arc)]) at one corner: the load (F) where the slower output
    transition reaches MAX_TRANSITION at the slowest input (secant steps from two guesses; an
    arc stays at its load once within PROBE_TOL), and the lines (a, b) in s, s/F of the slower
    transition and the slower delay from the smallest probe to that load, at the slowest and
    at the fastest input (they size the table windows). guess {label: (F, F)}: the first two
    loads (default 0.01 and 0.04 pF per unit drive). rounds=0: the two guesses only; "cmax" is
    then None and "trans_at_guess" the transition at the second guess."""
    target = MAX_TRANSITION * NS
    labels = [lab for lab, _ in arcs]
    sim_arcs = [a for _, a in arcs]
    samples = {lab: [] for lab in labels}
    dsamples = {lab: [] for lab in labels}
    guess = [guess[lab] if guess else (0.01 * _drive(a.cell) * PF, 0.04 * _drive(a.cell) * PF)
             for lab, a in arcs]
    loads = [g[0] for g in guess]
    for r in range(rounds + 1):
        todo = [loads] if r else [loads, [g[1] for g in guess]]
        pts = []
        for ls in todo:
            # round 0: a window for 40 ns/pF per unit drive (the slowest corner measured: 23)
            # and a 20 ps step (it only aims the next round); later rounds sit near
            # MAX_TRANSITION by construction
            t_out = max(40e-9 * (ld / PF) / _drive(a.cell) for ld, a in zip(ls, sim_arcs)) \
                if not r else 2 * target
            pts.append(ch.Point(target, tuple(ls), _window(target, max(t_out, 0.5e-9), t_out),
                                _maxstep(target if r else min(t_out, target))))
        sw = ch.run_sweep(corner, sim_arcs, pts, wd / f"r{r}", cache)
        for pi, ls in enumerate(todo):
            for k, lab in enumerate(labels):
                m = sw.results[(k, pi)]
                samples[lab].append((ls[k], max(m["trise"], m["tfall"])))
                dsamples[lab].append((ls[k], max(m["tplh"], m["tphl"])))
        if all(_converged(samples[lab][-1]) for lab in labels) or r == rounds:
            break
        loads = []
        for lab in labels:
            sm = samples[lab]
            if _converged(sm[-1]):
                loads.append(sm[-1][0])
                continue
            near = sorted({x[0]: x for x in sm}.values(), key=lambda x: abs(x[1] - target))
            p, q = near[:2]                          # two distinct loads
            a, b = _line(p, q)
            if b <= 0:
                raise BeltError(f"{lab}, corner {corner.name}: output transition does not grow "
                                "with the load; cannot derive max_capacitance")
            loads.append((target - a) / b)
    for lab in labels:
        last = samples[lab][-1]
        if not rounds:
            continue
        if not _converged(last):
            raise BeltError(f"{lab}, corner {corner.name}: max_capacitance search did not "
                            f"converge (last probe {last[0] / PF:.4g} pF gave "
                            f"{last[1] / NS:.4g} ns)")
    # the same two loads with the fastest input: lines for the table windows at fast slews
    # (window and step from the slow-input transitions and delays at the same loads, which
    # bound the fast-input ones; Bench.reduce's end-value check fails a window too short)
    ends = [(samples[lab][0][0], samples[lab][-1][0]) for lab in labels]
    fast = LIB_SLEWS[0] * NS
    pts = []
    for i in (0, -1):
        tr = [samples[lab][i][1] for lab in labels]
        dl = [dsamples[lab][i][1] for lab in labels]
        pts.append(ch.Point(fast, tuple(e[i] for e in ends), _window(fast, max(tr), max(dl)),
                            _maxstep(min(tr))))
    sw = ch.run_sweep(corner, sim_arcs, pts, wd / "fast", cache)
    out = {}
    for k, lab in enumerate(labels):
        f = [sw.results[(k, i)] for i in (0, 1)]
        out[lab] = {"cmax": samples[lab][-1][0] if rounds else None,
                    "trans_at_guess": samples[lab][1][1],
                    "trans": _line(samples[lab][0], samples[lab][-1]),
                    "delay": _line(dsamples[lab][0], dsamples[lab][-1]),
                    "trans_fast": _line(*[(ends[k][i], max(f[i]["trise"], f[i]["tfall"]))
                                          for i in (0, 1)]),
                    "delay_fast": _line(*[(ends[k][i], max(f[i]["tplh"], f[i]["tphl"]))
                                          for i in (0, 1)])}
    return out


def round_down(x, digits=3):
    e = math.floor(math.log10(x)) - digits + 1
    return math.floor(x / 10 ** e) * 10 ** e


def table_loads(cmax_pf):
    """The load axis (pF) of a cell: N_LOADS geometric steps from C_MIN to its max_capacitance."""
    r = (cmax_pf / C_MIN) ** (1 / (N_LOADS - 1))
    return tuple(float(f"{C_MIN * r ** j:.4g}") for j in range(N_LOADS - 1)) + (cmax_pf,)


class TieLoad(ch.Bench):
    """A tie cell with a DC current TIE_I drawn from (HI) or pushed into (LO) its output."""
    name = "tie10u"

    def deck(self, j, cell, corner):
        v = corner.vdd
        o = cell.outputs[0]
        nets = {"VPWR": f"{j}_vp", "VPB": f"{j}_vp", "VGND": "0", "VNB": "0", o.upper(): f"{j}_y"}
        sign = 1 if o.upper() == "HI" else -1      # current source from node to ground
        return ([f"V{j}_p {j}_vp 0 {v}", f"I{j}_l {j}_y 0 {sign * TIE_I:g}",
                 f"X{j}_dut " + " ".join(nets[p.upper()] for p in cell.ports) + f" {cell.subckt}"],
                self.measures(j, cell, corner))

    def measures(self, j, cell, corner):
        return {"v": (f"find v({j}_y) at=0", "tie output at the DC point")}

    def reduce(self, cell, corner, m):
        level = corner.vdd if cell.outputs[0].upper() == "HI" else 0.0
        return {"r": abs(level - m["v"]) / TIE_I}


# Tie cells: max_capacitance = MAX_TRANSITION / (2.2 x R_out): the 10-90 % RC time of the tie's
# output resistance (measured at TIE_I) into that load equals max_transition; minimum over
# the corners, same rounding.
TIE_RC = 2.2


def derive_limits(arcs, ties, pins, work, cache=True, corners=CORNER_NAMES):
    """max_capacitance of every logic cell (the rule above, the smallest over the cell's arcs
    and the corners) and tie cell -> ({cell label: pF}, {corner: {arc label: probe data}},
    {corner: {label: numbers}} of the physical cells: tie output resistance, the antenna
    diode's pin capacitance and leakage). arcs: {family: [(arc label, arc)]}. Every shipped
    corner takes part in the limits, whatever is being written; one probe session per
    (corner, family), in parallel."""
    def probe(t, rounds=PROBE_ROUNDS, guess=None):
        n, f, fa = t
        ch.account("limits", f)
        return probe_corner(CORNERS[n], fa, work / "limits" / n / f, cache, rounds, guess)

    def physical(n):
        from . import seqchar
        ch.account("limits", "physical")
        jobs = [(c, TieLoad()) for c in ties] + [(c, antenna.PinCap()) for c in pins]
        phys = {}
        if jobs:
            s = ch.run_session(CORNERS[n], jobs, work / "limits" / n / "physical", cache,
                               isolate=False)
            for c, b in jobs:
                phys.setdefault(c.label, {}).update(s.results[(c.label, b.name)])
        if pins:        # the antenna diode's leakage, its input held low and high
            leak = [(c, seqchar.Leak(steps=(tuple((i, lv) for i in c.inputs),), tag=f"pin{lv}"))
                    for c in pins for lv in (0, 1)]
            lk = seqchar.leak_session(CORNERS[n], leak, work / "limits" / n / "leak", cache)
            for c in pins:
                phys[c.label]["leak"] = [lk[(c.label, f"leak_pin{lv}")]["leak"] for lv in (0, 1)]
        return phys
    first = [n for n in corners if n == BINDING] or corners[:1]
    rest = [n for n in corners if n not in first]
    probes = {n: {} for n in corners}
    with ThreadPoolExecutor(max(1, ch.cpus())) as ex:
        ph = ex.map(physical, corners)
        # 1. the corner expected to bind: secant steps to convergence
        for p in ex.map(probe, [(n, f, fa) for n in first for f, fa in arcs.items()]):
            probes[first[0]].update(p)
        cm = {lab: d["cmax"] for lab, d in probes[first[0]].items()}
        guess = {lab: (LINE_FRACTION * c, c) for lab, c in cm.items()}
        # 2. every other corner at that load (and a smaller one, for the window lines); an arc
        # whose transition there is not clearly below MAX_TRANSITION has a smaller limit at
        # this corner: secant steps to convergence for its family there
        tasks = [(n, f, fa) for n in rest for f, fa in arcs.items()]
        pr = list(ex.map(lambda t: probe(t, 0, guess), tasks))
        close = [i for i, ((n, f, fa), p) in enumerate(zip(tasks, pr)) if any(
            p[lab]["trans_at_guess"] > (1 - PROBE_TOL) * MAX_TRANSITION * NS for lab, _ in fa)]
        for i, p in zip(close, ex.map(lambda i: probe(tasks[i], PROBE_ROUNDS, guess), close)):
            pr[i] = p
        ph = dict(zip(corners, ph))
    for (n, _, _), p in zip(tasks, pr):
        probes[n].update(p)
    found = limit_probes(arcs, ties, probes, ph, corners)
    return reduce_limits(found), probes, ph, found


def limit_probes(arcs, ties, probes, ph, corners):
    """What the limits are derived from (kept in the characterization data, so the writer
    derives them from it): {"cmax": {cell label: {arc label: {corner: F}}}, "tie_r": {tie
    label: {corner: ohm}}}."""
    cmax, tie_r = {}, {}
    for fa in arcs.values():
        for lab, a in fa:
            cmax.setdefault(a.cell.label, {})[lab] = {
                n: probes[n][lab]["cmax"] for n in corners if probes[n][lab]["cmax"] is not None}
    for c in ties:
        tie_r[c.label] = {n: ph[n][c.label]["r"] for n in corners}
    return {"cmax": cmax, "tie_r": tie_r}


def reduce_limits(found):
    """max_capacitance (pF) of every cell from limit_probes(): a logic cell's the smallest
    load over its arcs and the corners (the binding corner), a tie's from its largest output
    resistance over the corners; x LIMIT_MARGIN, rounded down to 3 digits."""
    limits = {}
    for c, arcs in found["cmax"].items():
        worst = min(min(per.values()) for per in arcs.values())
        limits[c] = round_down(worst * LIMIT_MARGIN / PF)
    for c, per in found["tie_r"].items():
        r = max(per.values())
        limits[c] = round_down(MAX_TRANSITION * NS / (TIE_RC * r) * LIMIT_MARGIN / PF)
    return limits


# ---------------------------------------------------------------- NLDM tables
def family(cell):
    """Cells of one family share a sweep session (inv, buf, clkinv, clkbuf, nand2, dfxtp, ...),
    so adding a family never changes another family's numbers."""
    return re.sub(r"_\d+", "", cell.label)


def arcs_of(sc, cell):
    """[(pin, characterize arc)] of a spec cell: one per input of a combinational cell, with
    the other inputs at the first values that let it through; a flip-flop's clock-to-output
    arc; a clock gate's clock-to-output arc with the enable high."""
    from . import seqchar
    k, roles = seqchar.kind(sc)
    if k == "dff_posedge":
        return [(roles["clock"], ch.ClockArc(cell, roles["clock"], data=roles["data"]))]
    if k == "icg_posedge":
        return [(roles["clock"], ch.Arc(cell, roles["clock"], ((roles["data"], 1),), False))]
    if len(sc.inputs) == 1:
        return [(sc.inputs[0], ch.Arc(cell, sc.inputs[0]))]
    return [(pin, ch.Arc(cell, pin, tuple(sorted(side.items())), inv))
            for pin, (side, inv) in seqchar.sensitizing(sc).items()]


# ns: the clock transitions of the clock pin's internal energy table (a subset of LIB_SLEWS, so
# each point has the window and step of the table point it shares a transition with). The
# energy varies by a few percent over them (dfxtp_1 at tt: 31.9-35.5 fJ rising); nine points
# cost 95 s of ngspice CPU over the 16 corners, these five 53 s.
CLOCK_SLEWS = (0.01, 0.053, 0.282, 0.651, 1.5)


def clock_arcs(fa, comb):
    """[characterize.IdleClockArc] of a family's flip-flops and clock gates (its arcs [(label,
    arc)], `comb` the labels of the combinational cells): a flip-flop's clock with the data
    held at 0 and at 1 (the pin's energy is their mean), a clock gate's with the enable low."""
    out = []
    for _, a in fa:
        if a.cell.label in comb:
            continue
        if isinstance(a, ch.ClockArc):
            out += [ch.IdleClockArc(a.cell, a.pin, data=a.data, level=lv) for lv in (0, 1)]
        else:
            out.append(ch.IdleClockArc(a.cell, a.pin, data=a.side[0][0], level=0, gate=True))
    return out


def _at(line, c):
    return line[0] + line[1] * c


def table_points(arcs, loads, probe, fine=False):
    """The sweep points of one family at one corner (arcs [(label, arc)], loads {cell label:
    axis pF}, probe {arc label: lines}): per (slew, load index) one transient whose window and
    time step come from that corner's probe lines: delay and transition vs load at the fastest
    and at the slowest input, taken linearly in between. The fastest output transition is
    taken as the RC part of the line alone (a buffer's output does not follow a slow input).
    fine: 5 ps steps everywhere (the reference of --bench)."""
    pts = []
    s0, s1 = LIB_SLEWS[0], LIB_SLEWS[-1]
    for s in LIB_SLEWS:
        f = (s - s0) / (s1 - s0)
        for j in range(N_LOADS):
            ls = tuple(loads[a.cell.label][j] * PF for _, a in arcs)
            pr = [(probe[lab], ld) for (lab, _), ld in zip(arcs, ls)]
            tr = [max((1 - f) * _at(p["trans_fast"], ld) + f * _at(p["trans"], ld), 0)
                  for p, ld in pr]
            dl = [max((1 - f) * _at(p["delay_fast"], ld) + f * _at(p["delay"], ld), 0)
                  for p, ld in pr]
            t_lo = min(min(p["trans"][1], p["trans_fast"][1]) * ld for p, ld in pr)
            pts.append(ch.Point(s * NS, ls, _window(s * NS, max(tr), max(dl)),
                                ch.TSTEP_MAX if fine else _maxstep(t_lo, s * NS)))
    return pts


def internal_energy(arc, r, half, leak_of, load, vdd):
    """(rise, fall) internal energy (J) of one table point, the Liberty convention: the energy
    the supply delivers while the output rises, minus C V^2 (what charging the load takes;
    the tool adds C V^2 / 2 per edge as switching energy), and while it falls, as it is;
    each minus the leakage over the window of the state the cell is in: before the edge the
    state it starts in, after it the state it ends in, so a long settling window adds nothing.
    r: the arc's bench result, half: the point's window (s), leak_of(state) -> W, load (F).
    Combinational arcs: the input's rise window runs from 0, Bench.t0 before the rise, in the
    input-low state (a big inverter leaks differently in its two states: at ff_100C_1v65 the
    final state's leakage over those 0.1 ns put inv_24's fall_power 0.6 fJ, 22 %, below the
    re-measurement's), then half in the input-high state; the fall window is half long, in the
    input-low state. Clocked arcs: their own windows and (clock, data, output) states."""
    if isinstance(arc, ch.ClockArc):
        (rl, rs), (fl, fs) = arc.windows(half)
        rise, fall = leak_of(rs) * rl, leak_of(fs) * fl
    else:
        side = dict(arc.side)
        up, down = dict(side, **{arc.pin: 1}), dict(side, **{arc.pin: 0})
        in_rise = leak_of(down) * ch.Bench.t0 + leak_of(up) * half
        in_fall = leak_of(down) * half
        rise, fall = (in_fall, in_rise) if arc.inverting else (in_rise, in_fall)
    return (r["e_rise"] - rise - load * vdd * vdd, r["e_fall"] - fall)


def dc_states(cell):
    """Every input state of a cell: [[(pin, level), ...], ...] (first input = MSB)."""
    n = len(cell.inputs)
    return [[(p, (v >> (n - 1 - i)) & 1) for i, p in enumerate(cell.inputs)] for v in range(2 ** n)]


# relative cost of one arc's table sweep (`belt liberty --bench`, transient time per family /
# arcs): a clocked arc (set-up pulse and two windows) costs about 4 x a gate's
FAMILY_WEIGHT = {"dfxtp": 4, "dlclkp": 2}


def select_cells(names, scells, lef=LEF):
    """The cells `belt liberty --cell` names (short names, or full library names) -> their
    short names in spec order, physical cells last; BeltError, before anything is simulated, for
    a name that is neither a spec cell nor a physical cell of this library's LEF."""
    strip = lambda s: s[len(LIBRARY) + 2:] if s.startswith(f"{LIBRARY}__") else s  # noqa: E731
    logic = [sc.short for sc in scells]
    macros = views.lef_macros(lef)
    phys = [s for s in views.PHYSICAL if cell_name(s) in macros]
    want = {strip(n) for n in names}
    bad = [n for n in dict.fromkeys(names) if strip(n) not in logic and strip(n) not in phys]
    if bad:
        raise BeltError(f"--cell {', '.join(bad)}: no such cell in {LIBRARY} (spec cells: "
                        f"{', '.join(logic)}; physical cells: {', '.join(phys)})", str(SPEC))
    return tuple(s for s in logic + phys if s in want)


def characterize_library(corners=DEFAULT_CORNERS, work=WORK, cache=True, spec=SPEC,
                         config=CONFIG, fine=False, cells=None):
    """-> (spec cells, sim cells, data, stats); data = {"limit_probes": limit_probes() (the
    writer derives max_capacitance from them, reduce_limits), "twins": {label: label of the
    cell whose circuit it shares}, "loads": {label: (pF, ...)}, "only": None or the short
    names of `cells`, corner: {label: {"arcs":
    {pin: {"tables": {(i, j): numbers}}}, "leak": [W per input state] (combinational) |
    "seq_leak", "dcap", "con" (sequential)}}}.
    cells: short names (`belt liberty --cell`): data for these cells only (liberty_text writes
    them alone), with the numbers of a run of the whole library, because everything they share
    a simulation with runs as in that run: every cell of their families (one sweep session per
    (corner, family); its windows and time steps come from all the family's arcs), the
    max_capacitance probes of those families at every shipped corner, the physical cells'
    session per corner (tie resistance and diode together) when one of them is named, and the
    leakage and pin-capacitance sessions of every sequential cell when a sequential family is
    in; the setup/hold searches of every cell of their sequential families (a cell's searches
    start from the results of the cell before it in its family, seqchar.constraint_search)."""
    from . import seqchar
    work = Path(work)
    corners = [corner_of(c) for c in corners]
    t0 = time.monotonic()
    ch.ledger(clear=True)
    with _locked(work):
        scells, sim = extracted_library(work, spec, config)
        only = select_cells(cells, scells) if cells is not None else None
        t_ext = time.monotonic() - t0
        twins = twin_cells(scells, sim)
        named = {sim[sc.name].label for sc in scells if only is not None and sc.short in only}
        named |= {twins[lab] for lab in named if lab in twins}   # a twin needs its circuit
        keep = None if only is None else {family(sim[sc.name]) for sc in scells
                                          if sim[sc.name].label in named}
        whole = [sc for sc in scells if keep is None or family(sim[sc.name]) in keep]
        part = [sc for sc in whole if sim[sc.name].label not in twins]   # the simulated cells
        cell_arcs = {sc.name: arcs_of(sc, sim[sc.name]) for sc in part}
        fams = {}
        for sc in part:
            c = sim[sc.name]
            fams.setdefault(family(c), []).extend(
                (f"{c.label}:{pin}", a) for pin, a in cell_arcs[sc.name])
        phys_on = only is None or any(v or s in views.PHYSICAL_INPUTS for s, v in
                                      views.PHYSICAL.items() if s in only)
        ties = [sim[cell_name(s)] for s, v in views.PHYSICAL.items()
                if v and cell_name(s) in sim and phys_on]
        pins = [sim[cell_name(s)] for s in views.PHYSICAL_INPUTS if cell_name(s) in sim and phys_on]
        limits, probes, phys, found = derive_limits(fams, ties, pins, work, cache)
        t_lim = time.monotonic() - t0 - t_ext
        loads = {sim[sc.name].label: table_loads(limits[sim[sc.name].label]) for sc in part}
        tasks = [(n, f, fa) for n in corners for f, fa in fams.items()]
        # longest first (flip-flops, then the families with the most arcs), so that no CPU is
        # left with a long session at the end
        tasks.sort(key=lambda t: (-(FAMILY_WEIGHT.get(t[1], 1) * len(t[2]))))
        comb = {sim[sc.name].label for sc in part if seqchar.kind(sc)[0] == "comb"}

        def one(t):
            n, f, fa = t
            ch.account("tables", f)
            pts = table_points(fa, loads, probes[n], fine)
            first = {}
            for k, (_, a) in enumerate(fa):         # a cell's DC states go with its first arc
                first.setdefault(a.cell.label, k)
            dcs = [dc_states(a.cell) if a.cell.label in comb and first[a.cell.label] == k
                   else [] for k, (_, a) in enumerate(fa)]
            sw = ch.run_sweep(CORNERS[n], [a for _, a in fa], pts, work / "sim" / n / f,
                              cache)
            if any(dcs):    # the logic cells' leakage: a deck of operating points of its own
                lk = ch.run_sweep(CORNERS[n], [a for _, a in fa], [],
                                  work / "sim" / n / f"{f}_leak", cache, dc_states=dcs)
                sw.results.update({key: x for key, x in lk.results.items() if key[0] == "dc"})
            idle = clock_arcs(fa, comb)
            if idle:        # the clock pin's energy: one transient per input transition
                ipts = [ch.Point(pts[i * N_LOADS].slew, (C_MIN * PF,) * len(idle),
                                 pts[i * N_LOADS].half, pts[i * N_LOADS].maxstep)
                        for i in (LIB_SLEWS.index(x) for x in CLOCK_SLEWS)]
                idle = (idle, ipts, ch.run_sweep(CORNERS[n], idle, ipts,
                                                 work / "sim" / n / f"{f}_clock", cache))
            return pts, sw, idle
        with ThreadPoolExecutor(max(1, ch.cpus())) as ex:
            runs = list(ex.map(one, tasks))
        done = [sw for _, sw, _ in runs]
        t_tab = time.monotonic()
        seqs = [sc for sc in part if seqchar.kind(sc)[0] != "comb"]
        # the sequential cells share their leakage and pin-capacitance sessions: all of them
        every_seq = [sc for sc in scells if seqchar.kind(sc)[0] != "comb"]
        extra = seqchar.characterize(corners, every_seq, sim, work / "seq", cache) \
            if seqs else {}
        t_tab, t_seq = t_tab - t0 - t_ext - t_lim, time.monotonic() - t_tab
    data = {"loads": loads, "only": only, "limit_probes": found, "twins": twins}
    for n in corners:
        data[n] = {"phys": phys[n]}
    for (n, f, fa), (pts, sw, idle) in zip(tasks, runs):
        leaks = {}
        for k, (_, a) in enumerate(fa):
            c = a.cell
            if c.label in comb and c.label not in leaks:
                leaks[c.label] = [sw.results[("dc", k, s)] for s in range(2 ** len(c.inputs))]
        for k, (lab, a) in enumerate(fa):
            c = a.cell
            d = data[n].setdefault(c.label, {"arcs": {}})
            if c.label in comb:
                d["leak"] = leaks[c.label]
                states = [dict(s) for s in dc_states(c)]
                leak_of = lambda st, c=c, states=states: leaks[c.label][states.index(st)]  # noqa
            else:           # (clock, data, output) of a flip-flop's window; a clock gate's
                d.update(extra[n][c.label])     # arc runs with the enable latched high
                leak_of = (lambda st, d=d: d["seq_leak"][(st[2], st[0], st[1])]) \
                    if isinstance(a, ch.ClockArc) else \
                    (lambda st, d=d, a=a: d["seq_leak"][(1, st[a.pin], st[a.side[0][0]])])
            tables = {}
            for i in range(len(LIB_SLEWS)):
                for j in range(N_LOADS):
                    p = i * N_LOADS + j
                    r = dict(sw.results[(k, p)])
                    r["int_rise"], r["int_fall"] = internal_energy(
                        a, r, pts[p].half, leak_of, pts[p].loads[k], CORNERS[n].vdd)
                    tables[(i, j)] = r
            d["arcs"][lab.split(":", 1)[1]] = {"tables": tables}
        if idle:
            clock_energy(data[n], *idle)
    t_con, con_stats, pulse_stats, t_pulse = time.monotonic(), [], [], 0.0
    if seqs:                                      # constraints need the clock-to-output tables
        with _locked(work):       # the searches read the extracted netlists of `work`
            cons = seqchar.constraints(corners, seqs, sim, data, work / "seq", cache,
                                       con_stats)
            t_pulse = time.monotonic()
            pulses = seqchar.pulse_widths(corners, seqs, sim, data, work / "seq", cache,
                                          pulse_stats)
            t_pulse = time.monotonic() - t_pulse
        for n in corners:
            for c, con in cons[n].items():
                data[n][c]["con"] = con
                data[n][c]["mpw"] = pulses[n][c]
    t_con = time.monotonic() - t_con         # setup/hold and min_pulse_width searches
    for sc in whole:                              # a twin has the numbers of its circuit
        lab = sim[sc.name].label
        if lab in twins:
            for d in [data["loads"]] + [data[n] for n in corners]:
                d[lab] = d[twins[lab]]
    cpu = {}
    for (step, fam), sec in ch.ledger().items():
        cpu.setdefault(step, {})[fam] = sec
    stats = {"cpu": cpu, "t_extract": t_ext, "t_limits": t_lim, "t_tables": t_tab, "t_seq": t_seq,
             "t_con": t_con, "t_total": time.monotonic() - t0,
             "con_cpu": sum(c for _, _, _, c, _ in con_stats),
             "con_transients": sum(n for _, _, n, _, _ in con_stats),
             "con_processes": len(con_stats), "con_searches": sum(k for *_, k in con_stats),
             "t_pulse": t_pulse, "pulse_cpu": sum(c for _, _, _, c, _ in pulse_stats),
             "pulse_transients": sum(n for _, _, n, _, _ in pulse_stats),
             "pulse_searches": sum(k for *_, k in pulse_stats),
             "sessions": len(tasks), "points": sum(s.points for s in done),
             "cached": sum(s.cached for s in done), "t_load": [s.t_load for s in done],
             "t_sim": [s.t_sim for s in done], "t_wall": [s.t_wall for s in done],
             "cpus": ch.cpus(), "probes": probes, "where": [(n, f, s.t_sim) for (n, f, _), s in zip(tasks, done)]}
    if only is None and sorted(corners) == sorted(CORNER_NAMES):
        save_characterization(work / SAVED, scells, sim, data)
    return scells, sim, data, stats


SAVED = "characterization.pickle"   # in the work folder: the last whole-library run's numbers


def save_characterization(path, scells, sim, data):
    """Keep a whole-library characterization (every corner) for `belt liberty --from`: the
    numbers the files were written from, with the spec text they belong to."""
    import pickle
    path = Path(path)
    tmp = path.with_suffix(".tmp")
    tmp.write_bytes(pickle.dumps({"spec": SPEC.read_text(), "scells": scells, "sim": sim,
                                  "data": data}))
    tmp.replace(path)


def load_characterization(path):
    """(scells, sim, data) of a saved characterization; BeltError when it is unreadable or
    belongs to another spec text than the tree's."""
    import pickle
    try:
        d = pickle.loads(Path(path).read_bytes())
        scells, sim, data, spec = d["scells"], d["sim"], d["data"], d["spec"]
    except (OSError, pickle.UnpicklingError, EOFError, KeyError, TypeError,
            AttributeError) as e:
        raise BeltError(f"cannot read a saved characterization: {e}", str(path))
    if spec != SPEC.read_text():
        raise BeltError(f"the saved characterization belongs to another text of {SPEC.name}: "
                        "run `belt liberty` again", str(path))
    return scells, sim, data


def clock_energy(data, arcs, pts, sw):
    """Store each flip-flop's and clock gate's clock-pin internal energy in data[label]
    ["clock_energy"] = (rise [J per input transition of CLOCK_SLEWS], fall [...]): the supply
    energy of the clock edge's window minus the leakage of the state the window is in over it
    (data[label]["seq_leak"], keyed (stored state, clock, data)); a flip-flop's is the mean of
    the data held at 0 and at 1."""
    per = {}
    for k, a in enumerate(arcs):
        leak = data[a.cell.label]["seq_leak"]
        rows = []
        for p, pt in enumerate(pts):
            r = sw.results[(k, p)]
            (rl, (rc, rd, ro)), (fl, (fc, fd, fo)) = a.windows(pt.half)
            rows.append((r["e_rise"] - leak[(ro, rc, rd)] * rl,
                         r["e_fall"] - leak[(fo, fc, fd)] * fl))
        per.setdefault(a.cell.label, []).append(rows)
    for label, runs in per.items():
        data[label]["clock_energy"] = tuple(
            [sum(run[p][e] for run in runs) / len(runs) for p in range(len(pts))]
            for e in (0, 1))


def leakage_at(corners, gmin, work=WORK / "gmin", cache=True):
    """{corner: {(cell name, when): nW}} of every leakage_power value the library writes,
    solved again at `gmin` with the writer's own points: the logic cells' leakage decks
    (characterize.run_sweep without transients), the flip-flops' and clock gates' states and
    the antenna diode's input levels (seqchar.leak_session). To show that a value does not
    move when gmin drops (leakage.CHECK_GMIN; tests/test_leakage.py)."""
    from . import seqchar
    work = Path(work)
    with _locked(work):
        scells, sim = extracted_library(work)
    out = {}
    for n in corners:
        n = corner_of(n)
        eng, got = CORNERS[n], {}
        fams = {}
        for sc in scells:
            if seqchar.kind(sc)[0] == "comb":
                fams.setdefault(family(sim[sc.name]), []).append(sc)
        for f, members in fams.items():
            arcs = [arcs_of(sc, sim[sc.name])[0][1] for sc in members]
            sw = ch.run_sweep(eng, arcs, [], work / n / f, cache,
                              dc_states=[dc_states(a.cell) for a in arcs], gmin=gmin)
            for k, sc in enumerate(members):
                for si, st in enumerate(dc_states(sim[sc.name])):
                    got[(sc.name, when(st))] = sw.results[("dc", k, si)] / NW
        seqs = [(sc, sim[sc.name], seqchar.kind(sc)) for sc in scells
                if seqchar.kind(sc)[0] != "comb"]
        jobs = [j for _, c, (_, roles) in seqs for j in seqchar._seq_leak(c, roles)]
        diodes = [sim[cell_name(s)] for s in views.PHYSICAL_INPUTS if cell_name(s) in sim]
        jobs += [(c, seqchar.Leak(steps=(tuple((i, lv) for i in c.inputs),), tag=f"pin{lv}"))
                 for c in diodes for lv in (0, 1)]
        lk = seqchar.leak_session(eng, jobs, work / n / "leak", cache, gmin) if jobs else {}
        for sc, c, (k, roles) in seqs:
            for w, states in seqchar.seq_leak_when(k, roles, sc.outputs[0]):
                got[(sc.name, w)] = sum(lk[(c.label, f"leak_q{q}c{cv}d{dv}")]["leak"]
                                        for q, cv, dv in states) / len(states) / NW
        for c in diodes:
            for lv in (0, 1):
                got[(cell_name(c.label), when([(i, lv) for i in c.inputs]))] = \
                    lk[(c.label, f"leak_pin{lv}")]["leak"] / NW
        out[n] = got
    return out


def twin_cells(scells, sim):
    """{label: label of the first cell (spec order) with the same circuit}: cells whose
    extracted netlists are equal but for the subcircuit's name (e.g. an inverter and a clock
    inverter of one spec line and layout) are characterized once."""
    first, twins = {}, {}
    for sc in scells:
        c = sim[sc.name]
        text = ch.subckt_text(c.netlist, c.subckt)
        key = (c.ports, c.inputs, c.outputs, c.inverting,
               re.sub(rf"\b{re.escape(c.subckt)}\b", "<cell>", text))
        if key in first:
            twins[c.label] = first[key]
        else:
            first[key] = c.label
    return twins


# ---------------------------------------------------------------- Liberty text of the library
def _grid(tables, key, f=lambda r, j: r):
    return [[f(tables[(i, j)][key], j) for j in range(N_LOADS)] for i in range(len(LIB_SLEWS))]


def when(state):
    """Liberty `when` of an input state [(pin, level), ...], e.g. "!A&B"."""
    return "&".join(p if v else f"!{p}" for p, v in state)


def liberty_text(corner, scells, sim, data, lef=LEF):
    """Liberty of one corner from the characterization data (of the cells data["only"] names
    when it names any: `belt liberty --cell`)."""
    n = corner_of(corner)
    only = data.get("only")
    eng = CORNERS[n]
    v = eng.vdd
    macros = views.lef_macros(lef)
    groups = []

    def area(name):
        if name not in macros:
            raise BeltError(f"cell {name} has no MACRO in the LEF (run `make lef`)", str(lef))
        w, h = macros[name]["size"]
        return w * h
    from . import seqchar
    seq = False
    limits = reduce_limits(data["limit_probes"])
    limits.update({lab: limits[t] for lab, t in data["twins"].items() if t in limits})
    for sc in scells:
        if only is not None and sc.short not in only:
            continue
        c = sim[sc.name]
        d, loads, limit = data[n][c.label], data["loads"][c.label], limits[c.label]
        if seqchar.kind(sc)[0] != "comb":
            seq = True
            groups.append(seqchar.seq_group(sc, c, d, v, area(sc.name), macros[sc.name]["pins"],
                                            loads, limit))
            continue
        timing, energy, cin, sense = {}, {}, {}, {}
        for pin, a in arcs_of(sc, c):
            tabs = d["arcs"][pin]["tables"]
            timing[pin] = {k: _grid(tabs, q, lambda r, _: r / NS) for k, q in (
                ("cell_rise", "tplh"), ("cell_fall", "tphl"), ("rise_transition", "trise"),
                ("fall_transition", "tfall"))}
            energy[pin] = tuple(_grid(tabs, q, lambda r, _: r / PJ)
                                for q in ("int_rise", "int_fall"))
            mid = tabs[MID]
            cin[pin] = (mid["cin_r"] / PF, mid["cin_f"] / PF)
            sense[pin] = "negative_unate" if a.inverting else "positive_unate"
        lk = [(when(s), x / NW) for s, x in zip(dc_states(c), d["leak"])]
        out = c.outputs[0]
        pins = logic_pins(list(sc.inputs), out,
                          liberty_function(sc.inputs, views.truth_table(sc)[out]), sense, cin,
                          timing, energy, loads=loads, max_load=limit)
        groups.append(liberty_cell(sc.name, area(sc.name), macros[sc.name]["pins"], pins,
                                   (sum(x for _, x in lk) / len(lk), lk)))
    for short, consts in views.PHYSICAL.items():
        name = cell_name(short)
        if name not in macros or (only is not None and short not in only):
            continue
        pins = [(o, ['direction : "output";', f'function : "{val}";',
                     f"max_capacitance : {_num(limits[short])};",
                     'related_power_pin : "VPWR";', 'related_ground_pin : "VGND";'], [])
                for o, val in consts.items()]
        inputs = views.PHYSICAL_INPUTS.get(short, ())
        if inputs:         # the antenna diode: an input with its measured capacitance
            r = data[n]["phys"][short]
            cr, cf = r["cin_r"] / PF, r["cin_f"] / PF
            pins += [(i, ['direction : "input";', f"capacitance : {_num((cr + cf) / 2)};",
                          f"rise_capacitance : {_num(cr)};", f"fall_capacitance : {_num(cf)};",
                          'related_power_pin : "VPWR";', 'related_ground_pin : "VGND";'], [])
                     for i in inputs]
        leak = None
        if inputs:         # per input state, as the logic cells
            lk = [(when(st), x / NW) for st, x in zip(
                [[(i, lv) for i in inputs] for lv in (0, 1)], data[n]["phys"][short]["leak"])]
            leak = (sum(x for _, x in lk) / len(lk), lk)
        groups.append(liberty_cell(name, area(name), macros[name]["pins"], pins, leak,
                                   dont_use=not (consts or inputs)))
    s0, s1 = LIB_SLEWS[0], LIB_SLEWS[-1]
    comment = [
        f"{LIBRARY} corner {n}: {eng.lib.name} section {eng.section}, {v:.2f} V, {eng.temp:g} C.",
        "Written by `belt liberty` (belt/liberty.py); do not edit, regenerate with `make liberty`.",
        "NLDM from ngspice on the Magic C-extracted layouts (cthresh 0, no R), built from "
        f"{SPEC.relative_to(ROOT)}.",
        f"Tables: input transition {s0:g}-{s1:g} ns (ideal ramp, 20-80 %) x load, {len(LIB_SLEWS)}x"
        f"{N_LOADS}; each cell's load axis runs from {C_MIN:g} pF to its max_capacitance "
        "(geometric steps).",
        f"max_capacitance (same in every corner file): the load at which the slower output "
        f"transition reaches max_transition ({MAX_TRANSITION:g} ns) with a {MAX_TRANSITION:g} ns "
        f"input, at the corner where that load is smallest of all {len(CORNER_NAMES)} shipped "
        f"corners, x {LIMIT_MARGIN:g}, rounded down to 3 digits. Tie cells: max_transition / "
        f"({TIE_RC:g} x R_out), R_out measured with {TIE_I * 1e6:g} uA, worst corner.",
        "Delays 50 %-50 %; transitions 20-80 % (slew_derate_from_library 1).",
        "Internal energy (pJ): the energy drawn from the cell's VPWR and VPB (one supply) while "
        "the output rises, minus C_load V^2, and while it falls, as it is; each minus the leakage "
        "over the window of the state the cell is in (an input's rise window starts 0.1 ns "
        "before the edge, in the state before it; the rest of a window is in the state the edge "
        "ends in; a clocked arc: the clock edge's window, in the state it ends in).",
        f"Pin capacitance = input charge per swing / VDD at table point {MID} (Miller included).",
        "Leakage (nW) = power delivered by VPWR and the inputs held high at the DC point of each "
        "input state, read as VDD x the current leaving through VGND, VNB and the inputs held "
        f"low, solved with gmin {leakage.GMIN:g} S (ngspice's default 1e-12 S adds about gmin x "
        "VDD^2 per junction); flip-flops and clock gates: the state set through the clock, its "
        "nodes near a rail held for the initial point, then settled "
        f"{leakage.HOLD:g} s (gear, gshunt {leakage.GSHUNT:g} S)."]
    if seq:
        comment += [
            "Clock-pin internal_power of flip-flops and clock gates (pJ, over the clock's "
            "transition): the energy drawn from VPWR and VPB while the clock rises (rise_power) "
            "or falls (fall_power) with the stored state unchanged, after a clock pulse in that "
            "state (a running clock), minus the leakage of that state over the window; "
            "flip-flops: the mean of D = Q = 0 and D = Q = 1; clock "
            f"gates: the enable latched low (GCLK stays low); output load {C_MIN:g} pF. STA "
            "adds it at every clock edge, and the output pin's internal_power (clock edge and "
            "output edge together) at each output edge.",
            "min_pulse_width of the clock pin: rise_constraint the narrowest high pulse, "
            "fall_constraint the narrowest low pulse (between the 50 % points of its two edges, "
            "each a full ramp of the table's transition), by a search in ngspice to 4 ps, and "
            "never below the pulse's own ramp (transition / 0.6). Pass: the output edge that the "
            "pulse's rising clock edge causes is past 50 % of VDD at 1.1 x its nominal delay "
            f"({seqchar.CON_LOAD * 1e3:g} fF, from the tables) and reaches 90 % of VDD (a clock "
            "gate's high pulse: at its peak)."]
    if only is not None:
        comment.append(f"Cells: {', '.join(only)} only (`belt liberty --cell`), not the whole "
                       "library; their numbers are those of a run of the whole library.")
    return library_liberty(f"{LIBRARY}__{n}", (n, v, eng.temp), groups, comment,
                           seqchar.templates() if seq else ())


def write_liberty(corners=DEFAULT_CORNERS, out_dir=ROOT / "lib", work=WORK, cache=True,
                  cells=None, saved=None):
    """Characterize and write one Liberty per corner -> ({corner: path}, stats). cells: short
    names: files holding only those cells (characterize_library), never into lib/ (the
    library's own files hold every cell); saved: write from a saved characterization
    (save_characterization) without simulating (stats None)."""
    from .netlist import write_atomic
    if cells is not None and Path(out_dir).resolve() == (ROOT / "lib").resolve():
        raise BeltError("--cell writes Liberty files holding only the named cells: give an "
                        "--out-dir other than lib/ (lib/ holds the whole library)")
    if saved:
        scells, sim, data = load_characterization(saved)
        stats = None
    else:
        scells, sim, data, stats = characterize_library(corners, work, cache, cells=cells)
    texts = {c: liberty_text(c, scells, sim, data) for c in corners}     # all, then write
    paths = {}
    for c in corners:
        paths[c] = Path(out_dir) / lib_path(c).name
        write_atomic(paths[c], texts[c])
    return paths, stats


# ---------------------------------------------------------------- re-simulation check
def lib_loads(lib_file):
    """{cell: load axis (pF)} of the timing tables of a Liberty file."""
    lib = read_liberty(Path(lib_file).read_text(), str(lib_file))
    return {c: d["cell_rise"][1] for (c, _, _), d in lib_arcs(lib).items() if "cell_rise" in d}


def arc_pins(sc):
    """The related pins of a spec cell's timing arcs (its inputs; a sequential cell's clock)."""
    from . import seqchar
    k, roles = seqchar.kind(sc)
    return [roles["clock"]] if k != "comb" else list(sc.inputs)


def check_points(scells, interp, loads):
    """{(cell, related pin): [(slew ns, load pF), ...]}: every arc, rotating over the table, an
    inner table point or the middle of a table square (bilinear interpolation, as STA); in
    table mode also the highest load at a middle slew (the cell's max_capacitance). Squares of
    the slowest-slew row are left out: there the inverters' delays cross zero (the output moves
    before the input reaches 50 %) and a relative error is meaningless."""
    s = LIB_SLEWS
    pts = {}
    k = 0
    for sc in scells:
        ld = loads[sc.name]
        for pin in arc_pins(sc):
            if interp:
                i, j = k % (len(s) - 2), (3 * k) % (len(ld) - 1)
                pts[(sc.name, pin)] = [((s[i] + s[i + 1]) / 2, (ld[j] + ld[j + 1]) / 2)]
            else:
                pts[(sc.name, pin)] = [(s[1 + k % (len(s) - 2)], ld[1 + (3 * k) % (len(ld) - 2)]),
                                       (s[3], ld[-1])]
            k += 1
    return pts


RESIM_SETTLE = 2.0        # resim windows: twice the writer's settling allowance (see resimulate)


def resim_half(slew_ns, delay_ns, trans_ns):
    """Half window (s) of a re-simulated point from the table's own delay and transition there:
    the writer's formula with RESIM_SETTLE x its delay and 3 output transitions (so a window
    choice of the writer is not repeated), at least 1 ns. A table too optimistic for its
    window shows as Bench.reduce's end-value error, never as a passing point."""
    return max(1e-9, _window(slew_ns * NS, RESIM_SETTLE * trans_ns * NS,
                             RESIM_SETTLE * delay_ns * NS))


def _window_groups(jobs, halves, ratio=1.5):
    """Jobs split into runs of similar windows (the longest at most `ratio` x the shortest):
    one transient lasts as long as its slowest point needs."""
    order = sorted(range(len(jobs)), key=lambda i: halves[i])
    groups, cur = [], []
    for i in order:
        if cur and halves[i] > ratio * halves[cur[0]]:
            groups.append(cur)
            cur = []
        cur.append(i)
    return groups + [cur] if cur else groups


def resimulate(checks, work, spec=SPEC, config=CONFIG, power=False):
    """Fresh simulations (no cache), in parallel: checks {key: (corner, {(cell, pin): [(slew
    ns, load pF), ...]})} -> {key: {(cell, pin): [{kind: value}, ...]}}: delays and
    transitions in ns, with `power` also rise/fall_power in pJ (as liberty_text computes
    them; the leakage of a flip-flop or clock gate over the window, below 0.01 % of these
    energies, is not subtracted here). A 5 ps time step everywhere (nothing taken from the
    table sweep's step choice); each point's window from the corner file's own delay and
    transition there (`resim_half`), points of similar windows in one transient, one
    ngspice session per (check, cell family, window group); with `power` also one per (check,
    family) of the logic cells' leakage points (the leakage their energies subtract, solved as
    the writer's, characterize.run_sweep without transients)."""
    from . import seqchar
    work = Path(work)
    with _locked(work):
        scells, sim = extracted_library(work, spec, config)
        arcs = {(sc.name, pin): a for sc in scells for pin, a in arcs_of(sc, sim[sc.name])}
        # flip-flops and clock gates: no DC operating point (a latch's is not its state)
        seq = {sim[sc.name].label for sc in scells if seqchar.kind(sc)[0] != "comb"}
        tables = {}

        def half_of(corner, n, s, ld):
            if corner not in tables:
                tables[corner] = lib_arcs(read_liberty(lib_path(corner).read_text(),
                                                       str(lib_path(corner))))
            arc = [d for (c, _, rel), d in tables[corner].items()
                   if c == n[0] and rel == n[1] and "cell_rise" in d]
            if not arc:
                raise BeltError(f"{n[0]}: no timing arc from {n[1]}", str(lib_path(corner)))
            d = max(interpolate(arc[0][k], s, ld) for k in ("cell_rise", "cell_fall"))
            t = max(interpolate(arc[0][k], s, ld) for k in ("rise_transition", "fall_transition"))
            return resim_half(s, max(d, 0.0), t)

        def one(item):
            key, corner, fam, g, jobs = item
            sel = [arcs[n] for n, _, _, _ in jobs]
            half = max(half_of(corner, n, s, ld) for n, s, ld, _ in jobs)
            pt = ch.Point(tuple(s * NS for _, s, _, _ in jobs),
                          tuple(ld * PF for _, _, ld, _ in jobs), half)
            return jobs, pt, ch.run_sweep(
                CORNERS[corner_of(corner)], sel, [pt],
                work / "resim" / re.sub(r"\W+", "_", str(key)) / f"{fam}_{g}", False)

        def leak(item):
            """{cell label: [W per dc_states]} of a (check, family)'s logic cells: their
            leakage deck (as the writer's), for the energies' leakage term."""
            key, corner, fam, cells = item
            sel = [next(a for (c, _), a in arcs.items() if c == name) for name in cells]
            sw = ch.run_sweep(CORNERS[corner_of(corner)], sel, [],
                              work / "resim" / re.sub(r"\W+", "_", str(key)) / f"{fam}_leak",
                              False, dc_states=[dc_states(a.cell) for a in sel])
            return {a.cell.label: [sw.results[("dc", k, x)]
                                   for x in range(len(dc_states(a.cell)))]
                    for k, a in enumerate(sel)}
        # one session per (check, cell family, window group): flip-flops in one circuit with
        # other cells' unaligned edges cost far more than apart
        items = []
        for key, (corner, points) in checks.items():
            fams = {}
            for n, pl in points.items():
                fams.setdefault(family(arcs[n].cell), []).extend(
                    (n, s, ld, i) for i, (s, ld) in enumerate(pl))
            for f, jobs in fams.items():
                halves = [half_of(corner, n, s, ld) for n, s, ld, _ in jobs]
                for g, idx in enumerate(_window_groups(jobs, halves)):
                    items.append((key, corner, f, g, [jobs[i] for i in idx]))
        lk_items = {}
        if power:
            for key, corner, fam, _, jobs in items:
                names = {n[0] for n, _, _, _ in jobs if arcs[n].cell.label not in seq}
                if names:
                    lk_items.setdefault((key, corner, fam), set()).update(names)
        with ThreadPoolExecutor(max(1, ch.cpus())) as ex:
            runs = list(ex.map(one, items))
            lk_runs = list(ex.map(leak, [(*k, sorted(v)) for k, v in lk_items.items()]))
        leaks = {}
        for (key, _, _), got in zip(lk_items, lk_runs):
            leaks.setdefault(key, {}).update(got)
        done = {}
        for (key, _, _, _, _), (jobs, pt, sw) in zip(items, runs):
            done.setdefault(key, []).append((jobs, pt, sw))
    out = {}
    for key, parts in done.items():
        v = CORNERS[corner_of(checks[key][0])].vdd
        res = out[key] = {n: [None] * len(pl) for n, pl in checks[key][1].items()}
        for jobs, pt, sw, k, (n, _, load, i) in ((j, p, w, k, x) for j, p, w in parts
                                                 for k, x in enumerate(j)):
            a, r = arcs[n], sw.results[(k, 0)]
            d = {q: r[m] / NS for q, m in (
                ("cell_rise", "tplh"), ("cell_fall", "tphl"), ("rise_transition", "trise"),
                ("fall_transition", "tfall"))}
            if power:
                if a.cell.label in seq:
                    leak_of = lambda st: 0.0                        # noqa: E731
                else:
                    states = [dict(x) for x in dc_states(a.cell)]
                    lk = leaks[key][a.cell.label]
                    leak_of = lambda st, lk=lk, states=states: lk[states.index(st)]  # noqa: E731
                e = internal_energy(a, r, pt.half, leak_of, load * PF, v)
                d.update(rise_power=e[0] / PJ, fall_power=e[1] / PJ)
            res[n][i] = d
    return out


def compare(lib_file, points, measured, tol=CHECK_TOL):
    """Mismatches (text lines) between a Liberty file's interpolated tables and measurements."""
    lib = read_liberty(Path(lib_file).read_text(), str(lib_file))
    arcs = lib_arcs(lib)
    bad = []
    for (name, pin), pl in points.items():
        arc = [d for (c, _, rel), d in arcs.items() if c == name and rel == pin and
               "cell_rise" in d]
        if not arc:
            bad.append(f"{name}: no timing arc from {pin} in {lib_file}")
            continue
        for (s, l), meas in zip(pl, measured[(name, pin)]):
            for kind, m in meas.items():
                t = interpolate(arc[0][kind], s, l)
                if abs(check_error(kind, t, m)) > tol:
                    bad.append(f"{name} {pin} {kind} at {s:g} ns, {l:g} pF: table {t:.4g} ns, "
                               f"simulated {m:.4g} ns ({(t - m) / m:+.0%})")
    return bad


# ---------------------------------------------------------------- Liberty text (NLDM)
# Table indices: input transition (ns, 20-80 %) x total output capacitance (pF), geometric.
# The templates carry a generic load index; every table states its cell's own index_2.
TEMPLATE_LOADS = (0.0005, 0.0014, 0.0037, 0.01, 0.027, 0.074, 0.2)
DELAY_TEMPLATE = f"belt_delay_{len(LIB_SLEWS)}x{N_LOADS}"
POWER_TEMPLATE = f"belt_energy_{len(LIB_SLEWS)}x{N_LOADS}"
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _num(v):
    return f"{v:.5g}"


def _vec(vals):
    return '"' + ", ".join(_num(v) for v in vals) + '"'


def liberty_table(kind, template, values, loads, slews=LIB_SLEWS):
    """One 2-D table group: values[i][j] at slews[i], loads[j] (Liberty units)."""
    rows = ", \\\n          ".join(_vec(r) for r in values)
    return (f"        {kind} (\"{template}\") {{\n          index_1 ({_vec(slews)});\n"
            f"          index_2 ({_vec(loads)});\n          values ({rows});\n        }}")


def liberty_function(inputs, table):
    """Liberty function string of a truth table (first input = MSB), e.g. "(!A)"."""
    if all(v == table[0] for v in table):
        return str(table[0])
    terms = []
    for k, v in enumerate(table):
        if v:
            bits = format(k, f"0{len(inputs)}b")
            terms.append("&".join(p if b == "1" else f"!{p}" for p, b in zip(inputs, bits)))
    return "(" + " | ".join(terms) + ")"


def _pg_pins(pins):
    kinds = {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"),
             "VPB": ("nwell", None), "VNB": ("pwell", None)}
    out = []
    for p in views.POWER:
        if p not in pins:
            continue
        typ, bias = kinds[p]
        body = [f"      pg_type : \"{typ}\";", f"      voltage_name : \"{p}\";"]
        if bias and bias in pins:
            body.append(f"      related_bias_pin : \"{bias}\";")
        if not bias:
            body.append("      physical_connection : \"device_layer\";")
        out += [f"    pg_pin (\"{p}\") {{", *body, "    }"]
    return out


def liberty_cell(name, area, pg, pins=(), leakage=None, dont_use=False):
    """Text of one cell group. pins: [(pin name, [attribute lines], [group texts])];
    leakage: (cell value, [(when, value)]) in nW."""
    out = [f"  cell (\"{name}\") {{", f"    area : {_num(area)};"]
    if dont_use:
        out.append("    dont_use : true;")
    if leakage:
        out.append(f"    cell_leakage_power : {_num(leakage[0])};")
        for when, v in leakage[1]:
            out += ["    leakage_power () {", f"      when : \"{when}\";",
                    f"      value : {_num(v)};", "    }"]
    out += _pg_pins(pg)
    for pin, attrs, groups in pins:
        out += [f"    pin (\"{pin}\") {{"] + [f"      {a}" for a in attrs] + list(groups) + ["    }"]
    return "\n".join(out + ["  }"])


def logic_pins(inputs, output, function, sense, cin, timing, energy, loads, max_load,
               max_slew=MAX_TRANSITION):
    """Pins of a one-output cell. cin {input: (rise, fall) pF}; timing {input: {kind: table}};
    energy {input: (rise table, fall table)} pJ; sense {input: 'positive_unate'|...}; loads:
    the load index (pF); max_load: max_capacitance (pF)."""
    rel = ['related_power_pin : "VPWR";', 'related_ground_pin : "VGND";']
    pins = []
    for i in inputs:
        r, f = cin[i]
        pins.append((i, ['direction : "input";', f"capacitance : {_num((r + f) / 2)};",
                         f"rise_capacitance : {_num(r)};", f"fall_capacitance : {_num(f)};",
                         f"max_transition : {_num(max_slew)};", *rel], []))
    groups = []
    for i in inputs:
        rise, fall = energy[i]
        groups.append("\n".join([
            "      internal_power () {", f"        related_pin : \"{i}\";",
            liberty_table("rise_power", POWER_TEMPLATE, rise, loads),
            liberty_table("fall_power", POWER_TEMPLATE, fall, loads), "      }"]))
        groups.append("\n".join([
            "      timing () {", f"        related_pin : \"{i}\";",
            f"        timing_sense : \"{sense[i]}\";", "        timing_type : \"combinational\";",
            *(liberty_table(k, DELAY_TEMPLATE, timing[i][k], loads) for k in TABLE_KINDS), "      }"]))
    pins.append((output, ['direction : "output";', f"function : \"{function}\";",
                          f"max_capacitance : {_num(max_load)};",
                          f"max_transition : {_num(max_slew)};", *rel], groups))
    return pins


def library_liberty(name, corner, cells, comment=(), templates=()):
    """Whole Liberty text. corner: (process name, vdd, temp); cells: cell group texts;
    templates: extra template group lines."""
    proc, vdd, temp = corner
    th = [f"  {k}_{e} : {v};" for k, v in (("slew_lower_threshold_pct", 20.0),
                                            ("slew_upper_threshold_pct", 80.0),
                                            ("input_threshold_pct", 50.0),
                                            ("output_threshold_pct", 50.0)) for e in ("rise", "fall")]
    tmpl = lambda kind, n, var: [  # noqa: E731
        f"  {kind} (\"{n}\") {{", f"    variable_1 : {var};",
        "    variable_2 : total_output_net_capacitance;", f"    index_1 ({_vec(LIB_SLEWS)});",
        f"    index_2 ({_vec(TEMPLATE_LOADS)});", "  }"]
    head = [f"/* {c} */" for c in comment] + [
        f"library (\"{name}\") {{", "  technology (cmos);", "  delay_model : table_lookup;",
        "  time_unit : \"1ns\";", "  voltage_unit : \"1V\";", "  current_unit : \"1mA\";",
        "  pulling_resistance_unit : \"1kohm\";", "  leakage_power_unit : \"1nW\";",
        "  capacitive_load_unit (1, pf);", f"  revision : \"{__version__}\";",
        "  nom_process : 1.0;", f"  nom_voltage : {vdd:g};", f"  nom_temperature : {temp:g};",
        f"  operating_conditions (\"{proc}\") {{", "    process : 1.0;", f"    voltage : {vdd:g};",
        f"    temperature : {temp:g};", "  }", f"  default_operating_conditions : \"{proc}\";",
        *[f"  voltage_map (\"{p}\", {vdd if p in ('VPWR', 'VPB') else 0:g});" for p in views.POWER],
        *th, "  slew_derate_from_library : 1.0;", "  default_max_transition : "
        f"{_num(MAX_TRANSITION)};", "  default_cell_leakage_power : 0;",
        "  default_input_pin_cap : 0;", "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;", "  default_fanout_load : 1;",
        *tmpl("lu_table_template", DELAY_TEMPLATE, "input_net_transition"),
        *tmpl("power_lut_template", POWER_TEMPLATE, "input_transition_time"), *templates]
    return "\n".join(head + list(cells) + ["}", ""])


# ---- a small Liberty reader (enough for our files and the kit's) and STA-style interpolation

class LibGroup:
    def __init__(self, kind, args):
        self.kind, self.args, self.attrs, self.groups = kind, args, {}, []

    def find(self, kind, name=None):
        return [g for g in self.groups if g.kind == kind and (name is None or g.args[:1] == [name])]

    def __repr__(self):
        return f"LibGroup({self.kind}, {self.args})"


_LIB_TOK = r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!&|\[\]*/\']+|[(){}:;,]'


def read_liberty(text, path="<liberty>"):
    """Parse Liberty text into a LibGroup tree (attrs: name -> value or list of args)."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    toks, line = [], 1
    for m in re.finditer(_LIB_TOK + r"|\n|\S", text):
        t = m.group(0)
        if t == "\n":
            line += 1
            continue
        toks.append((t.strip('"') if t.startswith('"') else t, line, t.startswith('"')))
    root, stack, k = LibGroup("<root>", []), [], 0
    cur = root

    def err(msg, n):
        raise BeltError(f"Liberty: {msg}", path, toks[min(n, len(toks) - 1)][1] if toks else 0)
    while k < len(toks):
        t, _, _ = toks[k]
        if t == "}":
            if not stack:
                err("unbalanced }", k)
            cur = stack.pop()
            k += 1
            continue
        if k + 1 >= len(toks):
            err(f"unexpected end after `{t}`", k)
        nxt = toks[k + 1][0]
        if nxt == ":":
            end = k + 2
            while end < len(toks) and toks[end][0] != ";" and toks[end][0] != "}":
                end += 1
            cur.attrs[t] = " ".join(x[0] for x in toks[k + 2:end])
            k = end + (1 if end < len(toks) and toks[end][0] == ";" else 0)
        elif nxt == "(":
            end, args = k + 2, []
            while end < len(toks) and toks[end][0] != ")":
                if toks[end][0] != ",":
                    args.append(toks[end][0])
                end += 1
            if end >= len(toks):
                err(f"unclosed ( after `{t}`", k)
            if end + 1 < len(toks) and toks[end + 1][0] == "{":
                g = LibGroup(t, args)
                cur.groups.append(g)
                stack.append(cur)
                cur = g
                k = end + 2
            else:
                cur.attrs.setdefault(t, []).append(args)
                k = end + 1 + (1 if end + 1 < len(toks) and toks[end + 1][0] == ";" else 0)
        else:
            err(f"unexpected `{t}`", k)
    if stack:
        err("missing }", len(toks) - 1)
    libs = root.find("library")
    if len(libs) != 1:
        raise BeltError("Liberty: expected one library group", path)
    return libs[0]


def lib_table(group):
    """(index_1, index_2, values rows) of a table group, as floats."""
    vec = lambda s: [float(x) for x in s.replace(",", " ").split()]  # noqa: E731
    i1 = vec(group.attrs["index_1"][0][0])
    i2 = vec(group.attrs["index_2"][0][0])
    rows = [vec(r) for r in group.attrs["values"][0]]
    return i1, i2, rows


def lib_arcs(lib):
    """{(cell, output, related pin): {kind: (i1, i2, rows)}} of every timing and power table."""
    out = {}
    for c in lib.find("cell"):
        for p in c.find("pin"):
            for g in p.find("timing") + p.find("internal_power"):
                rel = g.attrs.get("related_pin", "")
                d = out.setdefault((c.args[0], p.args[0], rel), {})
                for t in g.groups:
                    if "index_2" in t.attrs:
                        d[t.kind] = lib_table(t)
    return out


def interpolate(table, x, y):
    """Bilinear interpolation (extrapolation at the edges) of a 2-D table, as STA does."""
    i1, i2, v = table

    def seg(idx, q):
        k = max(0, min(len(idx) - 2, next((n for n in range(len(idx) - 1) if q <= idx[n + 1]),
                                          len(idx) - 2)))
        return k, (q - idx[k]) / (idx[k + 1] - idx[k])
    a, fx = seg(i1, x)
    b, fy = seg(i2, y)
    return ((1 - fx) * (1 - fy) * v[a][b] + fx * (1 - fy) * v[a + 1][b] +
            (1 - fx) * fy * v[a][b + 1] + fx * fy * v[a + 1][b + 1])


def _estimate_text(probes):
    """How many (corner, arc) probes ran to convergence, and how close to MAX_TRANSITION the
    others came at the binding corner's limit."""
    conv = sum(1 for p in probes.values() for d in p.values() if d["cmax"] is not None)
    rest = [d["trans_at_guess"] / (MAX_TRANSITION * NS) for p in probes.values()
            for d in p.values() if d["cmax"] is None]
    return (f"{conv} (corner, arc) probes run to convergence ({BINDING} and where needed); "
            f"{len(rest)} checked at that limit only, transition there "
            f"{min(rest):.0%} .. {max(rest):.0%} of max_transition" if rest else
            f"{conv} probes run to convergence")


def bench_text(stats, corners):
    n = stats["sessions"]
    if not n:                   # `--cell` of physical cells only: no table sweep
        return (f"belt liberty: no table sweep; build + extract {stats['t_extract']:.2f} s, "
                f"physical cells' sessions {stats['t_limits']:.1f} s; total "
                f"{stats['t_total']:.1f} s")
    slow = sorted(stats["where"], key=lambda x: -x[2])[:5]
    fam = {}
    for _, f, t in stats["where"]:
        fam[f] = fam.get(f, 0) + t
    return (f"belt liberty: {stats['points']} transients ({len(corners)} corners x "
            f"{n // len(corners)} family sessions, each one single-threaded ngspice process, models "
            f"loaded once per session), {stats['cpus']} CPUs, {stats['cached']} of {n} sessions "
            f"from cache\n"
            f"  build + extract {stats['t_extract']:.2f} s; limits (max_capacitance probes, "
            f"{len(CORNER_NAMES)} corners) {stats['t_limits']:.1f} s; model load per session "
            f"{min(stats['t_load']):.2f}-{max(stats['t_load']):.2f} s; transient per session "
            f"{min(stats['t_sim']):.1f}-{max(stats['t_sim']):.1f} s (sum {sum(stats['t_sim']):.1f} s)\n"
            f"  transient time per family: " + ", ".join(f"{f} {t:.0f} s" for f, t in fam.items())
            + "\n  slowest sessions: " + ", ".join(f"{c}/{f} {t:.0f} s" for c, f, t in slow)
            + "\n  max_capacitance: " + _estimate_text(stats["probes"])
            + "\n  ngspice CPU per step (this run's processes): " + ", ".join(
                f"{st} {sum(stats['cpu'].get(st, {}).values()):.0f} s"
                for st in ("limits", "tables", "seq", "searches"))
            + f"\n  wall: limits {stats['t_limits']:.0f} s, tables {stats['t_tables']:.0f} s, "
            f"sequential leakage and pin capacitance {stats['t_seq']:.0f} s, setup/hold and "
            f"min_pulse_width searches {stats['t_con']:.0f} s (min_pulse_width "
            f"{stats.get('t_pulse', 0):.0f} s); total {stats['t_total']:.1f} s"
            + (f"\n  setup/hold searches: {stats['con_searches']} searches in "
               f"{stats['con_processes']} ngspice processes, {stats['con_transients']:.0f} "
               f"transients ({stats['con_transients'] / stats['con_searches']:.1f} per search), "
               f"ngspice CPU {stats['con_cpu']:.0f} s (summed over the processes, cached or not)"
               if stats.get("con_searches") else "")
            + (f"\n  min_pulse_width searches: {stats['pulse_searches']} searches, "
               f"{stats['pulse_transients']:.0f} transients "
               f"({stats['pulse_transients'] / stats['pulse_searches']:.1f} per search), ngspice "
               f"CPU {stats['pulse_cpu']:.0f} s (cached or not; in the `searches` step above)"
               if stats.get("pulse_searches") else ""))


def step_check(corner, work=WORK / "stepcheck", cells=None):
    """Largest relative difference, per quantity, between the tables of one corner with the
    sweep's time steps and with 5 ps everywhere (both uncached). Left out: delays at the slowest
    input (they cross zero) and internal energies below 1 fJ (differences of large numbers).
    cells: those cells' families only (characterize_library)."""
    runs = [characterize_library([corner], Path(work) / k, cache=False, fine=k == "fine",
                                 cells=cells) for k in ("sweep", "fine")]
    n = corner_of(corner)
    worst = {}
    for label, d in runs[0][2][n].items():
        for pin, arc in (d.get("arcs", {}) if isinstance(d, dict) else {}).items():
            for (i, j), r in arc["tables"].items():
                ref = runs[1][2][n][label]["arcs"][pin]["tables"][(i, j)]
                for q in ("tplh", "tphl", "trise", "tfall", "e_rise", "e_fall", "cin_r", "cin_f"):
                    if q not in r or (q.startswith("tp") and i == len(LIB_SLEWS) - 1) or \
                            (q.startswith("e_") and abs(ref[q]) < 1e-15):
                        continue
                    err = abs(r[q] - ref[q]) / abs(ref[q])
                    if err > worst.get(q, (0,))[0]:
                        worst[q] = (err, f"{label} {pin}", (i, j))
    t = [sum(x[3]["t_sim"]) for x in runs]
    lines = [f"step check at {n}: transient time {t[0]:.0f} s with the sweep's steps, {t[1]:.0f} s "
             "with 5 ps everywhere; largest difference per quantity:"]
    lines += [f"  {q}: {e:.2%} ({lab}, table point {pt})" for q, (e, lab, pt) in worst.items()]
    return "\n".join(lines)


BENCH_CSV = REPORTS / "liberty_time.csv"


def write_bench_csv(stats, path=BENCH_CSV):
    """One row per CPU count (the `corner` column: "<n>cpu", cell "library") of an uncached
    run of every corner: wall seconds in total and per step. Rows of other CPU counts stay;
    `make bench` writes it (a run time: never written by `make lib`)."""
    import csv
    import io
    cols = ["corner", "cell", "wall_s", "limits_s", "tables_s", "seq_s", "searches_s",
            "transients"]
    rows = {}
    if path.exists():
        rows = {r["corner"]: r for r in csv.DictReader(io.StringIO(path.read_text()))}
    n = f"{stats['cpus']}cpu"
    rows[n] = {"corner": n, "cell": "library", "wall_s": f"{stats['t_total']:.0f}",
               "limits_s": f"{stats['t_limits']:.0f}", "tables_s": f"{stats['t_tables']:.0f}",
               "seq_s": f"{stats['t_seq']:.0f}", "searches_s": f"{stats['t_con']:.0f}",
               "transients": str(stats["points"])}
    out = io.StringIO()
    w = csv.DictWriter(out, cols, lineterminator="\n")
    w.writeheader()
    for k in sorted(rows, key=lambda x: int(x[:-3])):
        w.writerow(rows[k])
    path.write_text(out.getvalue())
    return path


def cmd_liberty(a):
    tools.pin_cpus(a.cpus)
    if a.cell:                # a name error before anything is built or simulated
        from . import spec as spec_mod
        from .config import load
        select_cells(a.cell, spec_mod.parse_file(str(SPEC), load(str(CONFIG))))
    if a.step_check:
        print(step_check(a.step_check, cells=a.cell))
        return 0
    if a.bench:
        import shutil
        shutil.rmtree(WORK / "bench", ignore_errors=True)
        _, _, _, stats = characterize_library(a.corner, WORK / "bench", cache=False,
                                              cells=a.cell)
        print(bench_text(stats, a.corner))
        if sorted(corner_of(c) for c in a.corner) == sorted(CORNER_NAMES) and not a.cell:
            print(f"wrote {write_bench_csv(stats)}")
        return 0
    if a.saved and (a.cell or a.no_cache):
        raise BeltError("--from writes every cell from the saved numbers: no --cell or --no-cache")
    corners = CORNER_NAMES if a.saved and a.corner == list(DEFAULT_CORNERS) else a.corner
    paths, stats = write_liberty(corners, a.out_dir, cache=not a.no_cache, cells=a.cell,
                                 saved=a.saved)
    for c, p in paths.items():
        print(f"wrote {p}")
    if stats is not None:
        print(bench_text(stats, a.corner))
    return 0


def add_commands(sub):
    s = sub.add_parser("liberty", help="Liberty per corner from the extracted layouts")
    s.add_argument("--corner", nargs="+", default=list(DEFAULT_CORNERS),
                   choices=sorted(CORNERS) + sorted(ALIASES))
    s.add_argument("--out-dir", default=str(ROOT / "lib"))
    s.add_argument("--cell", action="append", metavar="SHORT",
                   help="only this cell (short name, e.g. inv_4; repeat for more): the files "
                        "hold only the named cells (spec or physical), with the numbers of a "
                        "whole-library run, since what they share a simulation with runs too "
                        "(every cell of their families; max_capacitance from all 16 corners); "
                        "needs an --out-dir other than lib/; with --bench or --step-check, "
                        "those cells' families only. An unknown name is an error (exit 2)")
    s.add_argument("--no-cache", action="store_true", help="rerun every simulation")
    s.add_argument("--from", dest="saved", metavar="PICKLE",
                   help="write the files (every shipped corner unless --corner names some) from "
                        "the numbers a whole-library run kept (build/liberty/characterization."
                        "pickle) without simulating: a writer change seen in seconds")
    s.add_argument("--bench", action="store_true",
                   help="time a full uncached characterization (writes nothing in lib/)")
    s.add_argument("--cpus", help="run on these CPUs only, e.g. 0,1")
    s.add_argument("--step-check", metavar="CORNER",
                   help="compare one corner's tables with 5 ps time steps everywhere")
    s.set_defaults(func=cmd_liberty)
