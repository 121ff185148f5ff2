"""Independent re-measurement of the Liberty files: every quantity class, every cell, every corner.

Shares no code with the writer (belt.liberty, belt.characterize, belt.views): its own Liberty
reader, its own corner reading (from each file's header), its own Magic extraction and its own
ngspice decks. Two ngspice sessions per corner file, one after the other: every transient
(each circuit with the reduced models), then every leakage operating point (see GMIN). What is
measured, per combinational arc (cell, output, related input):

- delay (input 50 % -> output 50 %, the file's thresholds) and output transition (20-80 %)
  of both edges at three table points: (second slew, HIGHEST load), (middle slew, lowest
  load) and (slowest slew, HIGHEST load), the max_transition row;
- timing_sense: the output's level at the end of every edge's window against the input's
  (the direction the transient moved it), against the file's timing_sense;
- max_capacitance: the slower output transition at (the input's max_transition, the output's
  max_capacitance), the last point above when that is the table's corner, at most the
  output's max_transition at every corner and at least BINDING_LOW x it at the corner where it
  is greatest, judged over every corner file of the library (corner_limit_rows); a tie cell:
  TIE_RC x its output resistance at TIE_I (a DC operating point) x max_capacitance in place
  of the transition;
- internal energy of both output edges at (middle slew, lowest load): energy drawn from VPWR
  (VPB on the same source) over the edge's window, minus the DC power of the input state the
  edge ends in (its leakage job) over the window, minus C_load V^2 when the output rises, the
  definition the file states;
  the lowest load is where the load term masks least of the internal energy;
- input pin capacitance, rise, fall and their mean: input charge of each full edge / VDD (it
  does not depend on the load);
- leakage: power delivered by VPWR and by the inputs held high at the DC operating point, for
  every `when` state, read where the current leaves the cell (VDD x the current out through
  VGND, VNB and the inputs held at 0 V: by KCL the same power, but not quantized as the VPWR
  current is), at gmin GMIN (see there), one static instance of the cell per circuit, its
  inputs altered from state to state; and their mean against cell_leakage_power.

Table values are compared at table points (no interpolation). TOLERANCES states the limits.
A run saves its measurement (work/measured.pickle, Saved); `--reuse` compares other files of
the same layouts with it where they ask for the same points and stimuli, and simulates the
rest (the planted writer faults of tests/drills are judged that way).
Flip-flops and clock gates (ff group / clock_gating_integrated_cell): belt/remeasure_seq.py
(clock-to-Q, pin capacitances, energy, setup and hold and min_pulse_width by pass/fail
transients, the clock pin's internal energy, leakage per state).
"""
import itertools
import math
import pickle
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, LIBRARY, tools
from .errors import BeltError

ROOT = Path(__file__).resolve().parent.parent
WORK = BUILD / "remeasure"

# quantity -> (relative tolerance, absolute floor in Liberty units, why)
TOLERANCES = {
    "delay": (0.10, 0.002, "the accuracy the library claims for its tables (the NLDM re-simulation "
              "check uses 10 %); the two benches agree within 1 % at every corner (see the "
              "worst deviations printed), so a 10 % error is the writer's, not the bench's; "
              "the 2 ps floor is for the fastest points (~15 ps), where 1 % is 0.15 ps"),
    "transition": (0.10, 0.002, "as delay; the fastest 20-80 % transitions (~15 ps) agree "
                   "within 6 % (under 1 ps)"),
    "pin_cap": (0.05, 0.0001, "the charge of a full input swing does not depend on the load or "
                "on the time step: agreement within 0.5 %; 5 % (floor 0.1 fF) is ten times that"),
    "energy": (0.10, 0.0003, "internal energy is a difference of two integrals: agreement within "
               "4 %; 10 % with a 0.3 fJ floor, below which the table value is noise. The file "
               "does not say where an edge's window ends: the value is accepted within the limit "
               "of the interval between the energy over the window that ends once the edge is "
               "over (output within 2 % of its final value, input ramp complete) and over the "
               "full window (1 ns + 8 output transitions), because the inner node of a series "
               "stack relaxes by subthreshold conduction long after the output edge, drawing "
               "its coupling charge from VPWR: nor2_4 A, output falling, (0.122 ns, 0.5 fF) at "
               "ff_n40C_1v95: -3.9 fJ at the end of the edge (0.3 ns), -2.1 at 1.5 ns, -1.6 at "
               "4 ns, -0.4 at 100 ns, +0.5 at the DC point after ~10 us (about 1 fJ per decade "
               "of window); at tt the same node settles in ~1 us, at 100 C in ~4 ns"),
    "leakage": (0.10, 1e-11, "each state's DC operating point at gmin 1e-21 S (ngspice's default "
                "1e-12 S across every junction made the cold corners' values multiples of "
                "1e-12 S x VDD^2), the power read where the current leaves the cell (VGND, VNB, "
                "inputs held at 0 V), one cell instance per circuit: with gmin at 1e-23 S "
                "every value of the 16 corner files moved by at most 1.2 % (diode_2 reverse "
                "biased, 3.3e-10 nW at ff_n40C_1v95; all others 1 % or less), so 10 % is the "
                "writer's error, not gmin's; the 1e-11 nW floor (1e-20 W) is below half the "
                "smallest nonzero value of every lib/*.lib (a test reads them; the smallest "
                "re-measured: diode_2's mean, 1.07e-10 nW at ss_n40C_1v28), so every value is "
                "compared at 10 %"),
    "seq_leakage": (0.10, 1e-11, "leakage per state of a flip-flop or clock gate: the state set "
                    "through the clock by a transient, then the DC operating point of the one "
                    "instance at gmin 1e-21 S, steered by .nodeset on the nodes the transient "
                    "left within 0.05 V of a rail, with ngspice's rshunt at 1e17 ohm on every "
                    "node (without it 7 of the 34 states of ss_n40C_1v28 failed to converge, or "
                    "converged into the other state); the output must be at the state's value. "
                    "At ss_n40C_1v28 gmin 1e-23 / 1e-19 S moved the values by at most 0.001 % / "
                    "0.006 %, rshunt 1e18 / 1e16 ohm by 0.17 % / 0.8 %; floor as `leakage` (the "
                    "smallest re-measured state: 5.3e-5 nW, dlclkp_1 at ss_n40C_1v28)"),
    "constraint": (0.05, 0.010, "setup/hold: a transient at tau = table + margin must pass and "
                   "at table - margin fail, margin = max(5 % of |table|, 10 ps): the writer's "
                   "search ends within 4 ps above the boundary (2 x characterize.SEARCH_TOL), its "
                   "1.1 x clock-to-output deadline comes from its tables while ours is measured "
                   "(about 0.2 % apart: 2 ps at 1.34 ns moves the boundary 2 ps), and the same "
                   "boundary found by the two benches at ss_n40C_1v28 agrees within 2 ps "
                   "(dlclkp_4 hold -535.3 / -534.9 ps, dfxtp_1 setup 235.9 / 234.3 ps), so 10 ps "
                   "is 5 times that; 5 % covers the slowest corners' values near 1 ns"),
    "clock_power": (0.10, 0.0003, "internal energy of the clock pin of a flip-flop or clock gate "
                    "(no output edge; a flip-flop: the mean of Q = D = 0 and Q = D = 1): as "
                    "`energy`, accepted between the window that ends once every node that ends "
                    "within 10 % of a rail is within 2 % of VDD of its final value (clock ramp "
                    "over) and the full window (1 ns + 8 output transitions); the bench's "
                    "100 ps maximum step against 2 ps: within 0.24 fJ, 2.5 % (tt_025C_1v80, "
                    "ss_n40C_1v28)"),
    "pulse_width": (0.05, 0.010, "min_pulse_width of the clock pin (the shortest high / low "
                    "pulse, 50 % to 50 %, both ramps of the table's transition): a pulse of "
                    "table + margin must pass and of table - margin fail, margin max(5 %, 10 ps) "
                    "as setup/hold (the writer's search ends within 4 ps above the boundary); "
                    "where table - margin is shorter than the full ramp r = transition / 0.6 "
                    "there is no such pulse, so only table + margin is tried (at the floor r "
                    "itself the two benches sit on the boundary: dlclkp_1's low pulse at "
                    "0.122 ns, ff_n40C_1v76, GCLK 0.879 V against 0.880 V); a value below r is "
                    "wrong"),
    "timing_sense": (0.0, 0.0, "no tolerance: the direction the output moved in the transient "
                     "when the related input rose and when it fell (both edges, every point of "
                     "the arc; a flip-flop: both output edges after rising clock edges, "
                     "non_unate) must be the file's timing_sense"),
    "max_capacitance": (0.03, 0.0, "the slower output transition (20-80 %) of each arc at the "
                        "output's max_capacitance with the related input at its max_transition "
                        "must not exceed the output's max_transition at any corner, and at the "
                        "corner where it is greatest (the binding corner, judged over every "
                        "corner file of the library together) must reach 0.97 x max_transition: "
                        "the file header's rule (the load where the slower transition reaches "
                        "max_transition at the binding corner, x 0.99, rounded down to 3 digits) "
                        "puts it at 0.98-0.995, and the two benches' transitions agree within 1 %; "
                        "a tie cell (no input): 2.2 x its output resistance at 10 uA x "
                        "max_capacitance (the header's RC rule) in place of the transition"),
}
THREADS = 1          # ngspice threads per session (sessions run in parallel, one per corner)
# Transient: 100 ps maximum step with tightened error control (trtol 0.3, reltol 1e-4).
# Measured on the tt deck against 1 ps steps: delays within 0.3 %, transitions 1 %, energies
# 0.8 %, charges 0.5 %, at 1/13 of the time.
TSTEP, TMAX = "1p", "100p"
OPTIONS = "trtol=0.3 reltol=1e-4"
T0 = 0.1e-9          # first input edge starts here (s)
SETTLE = (1e-9, 8.0)  # window after a ramp: 1 ns + 8 x the point's output transition (s, x)
SETTLED = 0.02       # an output edge is over once within 2 % of the swing of its final value
BARE_SLEW = 0.1e-9  # s, 20-80 % ramp on an input without timing arc (its pin capacitance)
# Leakage operating points: ngspice's default gmin (1e-12 S across every junction) dominated
# leakage at the cold corners (1e-12 S x 1.28 V^2 = 0.0016 nW per junction). At 1e-21 S the
# devices' own currents dominate (TOLERANCES['leakage']). reltol 1e-3, not the transients' 1e-4:
# with 1e-4 an op at gmin 1e-21 of nand2_1 beside nand2_2 (inputs low, ss_n40C_1v28) failed its
# gmin and source stepping and ngspice's 'Transient op' fallback gave -1.4e-8 A out of VGND.
# With 1e-3 the same pair on their own input sources still failed: one cell instance per
# circuit (leak_deck). itl1 2000 (default 100): nand2_4 with both inputs low at ss_n40C_1v44
# failed its dynamic gmin stepping (true gmin stepping then converged); with 2000 iterations
# it converged directly, 0.7 % from the stepped value.
GMIN = 1e-21
LEAK_OP = "reltol=1e-3 itl1=2000"
# not a converged DC point (or an alter that did not apply): any such line fails the run
NOT_CONVERGED = re.compile(r"^[^\n]*(?:stepping failed|transient op)[^\n]*|^\s*error\b[^\n]*",
                           re.I | re.M)


# ---------------------------------------------------------------- Liberty reader (own)
class Group:
    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.attrs, self.cplx, self.groups = {}, {}, []

    def find(self, kind):
        return [g for g in self.groups if g.kind == kind]

    @property
    def name(self):
        return self.args[0] if self.args else ""


_TOKEN = re.compile(r'/\*.*?\*/|//[^\n]*|"(?:[^"\\]|\\.)*"|\\\r?\n|[(){};:,]|[^\s(){};:,"]+|\s+',
                    re.S)


def _tokens(text, path):
    out, line, pos = [], 1, 0
    for m in _TOKEN.finditer(text):
        if m.start() != pos:
            break
        t = m.group(0)
        if not (t.startswith("/*") or t.startswith("//") or t.isspace() or t.startswith("\\")):
            out.append((t[1:-1] if t.startswith('"') else t, line))
        line += t.count("\n")
        pos = m.end()
    if pos != len(text):
        raise BeltError("Liberty: unterminated string or comment", str(path), line)
    return out


def parse_liberty(path):
    """The library group of a Liberty file (BeltError with file:line on bad syntax)."""
    path = Path(path)
    try:
        toks = _tokens(path.read_text(), path)
    except OSError as e:
        raise BeltError(f"cannot read Liberty: {e.strerror}", str(path))
    root = Group("<file>", [], 0)
    stack, cur, k = [], root, 0

    def err(msg, n):
        raise BeltError(f"Liberty: {msg}", str(path), toks[min(n, len(toks) - 1)][1] if toks else 1)
    while k < len(toks):
        t, line = toks[k]
        if t == "}":
            if not stack:
                err("unbalanced }", k)
            cur = stack.pop()
            k += 1
            continue
        nxt = toks[k + 1][0] if k + 1 < len(toks) else None
        if nxt == ":":
            j = k + 2
            while j < len(toks) and toks[j][0] not in (";", "}"):
                j += 1
            cur.attrs[t] = " ".join(x for x, _ in toks[k + 2:j])
            k = j + (j < len(toks) and toks[j][0] == ";")
        elif nxt == "(":
            j, args = k + 2, []
            while j < len(toks) and toks[j][0] != ")":
                if toks[j][0] != ",":
                    args.append(toks[j][0])
                j += 1
            if j >= len(toks):
                err(f"unclosed ( after {t}", k)
            if j + 1 < len(toks) and toks[j + 1][0] == "{":
                g = Group(t, args, line)
                cur.groups.append(g)
                stack.append(cur)
                cur, k = g, j + 2
            else:
                cur.cplx.setdefault(t, []).append(args)
                k = j + 1 + (j + 1 < len(toks) and toks[j + 1][0] == ";")
        else:
            err(f"unexpected `{t}`", k)
    if stack:
        err("missing }", len(toks) - 1)
    libs = root.find("library")
    if len(libs) != 1:
        raise BeltError("Liberty: expected exactly one library group", str(path))
    return libs[0]


def _floats(s):
    return [float(x) for x in s.replace(",", " ").split()]


@dataclass
class Table:
    slews: list          # index_1, Liberty time unit
    loads: list          # index_2, Liberty capacitance unit
    values: list         # rows per slew
    line: int


@dataclass
class Arc:
    cell: str
    output: str
    related: str
    tables: dict = field(default_factory=dict)     # cell_rise ... rise_power, fall_power
    line: int = 0
    sense: str = ""      # the timing group's timing_sense ("" when it has none)


@dataclass
class Corner:
    path: Path
    name: str            # library name
    suffix: str          # e.g. tt_025C_1v80
    section: str         # model section of sky130.lib.spice
    vdd: float
    temp: float
    units: dict          # scale of time (s), cap (F), energy (J), leakage (W), voltage (V)
    thresholds: dict
    cells: dict          # name -> Group
    templates: dict      # table template name -> Group
    default_mt: str = None   # default_max_transition of the library (text), if any


_UNITS = {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15,
          "f": 1, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12, "ff": 1e-15,
          "w": 1, "mw": 1e-3, "uw": 1e-6, "nw": 1e-9, "pw": 1e-12, "fw": 1e-15,
          "v": 1, "mv": 1e-3}


def _unit(text, path, what):
    m = re.fullmatch(r"\s*([\d.]+)\s*([a-zA-Z]+)\s*", text or "")
    if not m or m.group(2).lower() not in _UNITS:
        raise BeltError(f"Liberty: cannot read {what} `{text}`", str(path))
    return float(m.group(1)) * _UNITS[m.group(2).lower()]


def read_corner(path):
    """A Liberty file with its corner read from the header itself: library name suffix
    `<section>_<temp>C_<v>v<vv>` (e.g. ss_n40C_1v28), nom_voltage and nom_temperature."""
    path = Path(path)
    lib = parse_liberty(path)
    name = lib.name
    suffix = name.rsplit("__", 1)[-1]
    m = re.fullmatch(r"([a-z]+(?:_mm)?)_(n?)(\d+)C_(\d+)v(\d+)", suffix)
    if not m:
        raise BeltError(f"library name `{name}`: no corner suffix like tt_025C_1v80", str(path),
                        lib.line)
    temp = (-1 if m.group(2) else 1) * float(m.group(3))
    volt = float(f"{m.group(4)}.{m.group(5)}")
    try:
        nv, nt = float(lib.attrs["nom_voltage"]), float(lib.attrs["nom_temperature"])
    except (KeyError, ValueError):
        raise BeltError("Liberty: nom_voltage or nom_temperature missing", str(path), lib.line)
    if abs(nv - volt) > 1e-6 or abs(nt - temp) > 1e-6:
        raise BeltError(f"library `{name}` says {volt} V {temp:g} C but nom_voltage {nv}, "
                        f"nom_temperature {nt:g}", str(path), lib.line)
    cap = lib.cplx.get("capacitive_load_unit")
    if not cap:
        raise BeltError("Liberty: capacitive_load_unit missing", str(path), lib.line)
    units = {"time": _unit(lib.attrs.get("time_unit"), path, "time_unit"),
             "cap": float(cap[0][0]) * _UNITS[cap[0][1].lower()],
             "volt": _unit(lib.attrs.get("voltage_unit"), path, "voltage_unit"),
             "leak": _unit(lib.attrs.get("leakage_power_unit"), path, "leakage_power_unit")}
    units["energy"] = units["cap"] * units["volt"] ** 2      # internal_power tables: C V^2
    th = {}
    for key in ("slew_lower_threshold_pct", "slew_upper_threshold_pct", "input_threshold_pct",
                "output_threshold_pct"):
        for e in ("rise", "fall"):
            if f"{key}_{e}" not in lib.attrs:
                raise BeltError(f"Liberty: {key}_{e} missing", str(path), lib.line)
            th[f"{key}_{e}"] = float(lib.attrs[f"{key}_{e}"]) / 100
    th["derate"] = float(lib.attrs.get("slew_derate_from_library", 1.0))
    models = tools.pdk_path("libs.tech", "combined", "sky130.lib.spice")
    sections = re.findall(r"^\.lib\s+(\S+)", models.read_text(), re.M | re.I)
    if m.group(1) not in sections:
        raise BeltError(f"library `{name}`: model section `{m.group(1)}` is not in {models}",
                        str(path), lib.line)
    cells = {c.name: c for c in lib.find("cell")}
    templates = {g.name: g for g in lib.find("lu_table_template") + lib.find("power_lut_template")}
    return Corner(path, name, suffix, m.group(1), volt * units["volt"], temp, units, th, cells,
                  templates, lib.attrs.get("default_max_transition"))


def read_table(g, templates, path):
    """Table of a timing/power group; indices from the group or its template. A table whose
    template has no variable_2 (one index, e.g. the clock pin's internal energy over its
    transition) is read as one column: loads [0.0], one value per index_1 entry."""
    t = templates.get(g.name)
    idx = {}
    one_d = t is not None and "variable_2" not in t.attrs and not g.cplx.get("index_2")
    for k in ("index_1",) if one_d else ("index_1", "index_2"):
        src = g.cplx.get(k) or (t.cplx.get(k) if t else None)
        if not src:
            raise BeltError(f"Liberty: {g.kind} has no {k}", str(path), g.line)
        idx[k] = _floats(src[0][0])
    vals = [_floats(r) for r in g.cplx.get("values", [[]])[0]]
    if one_d:
        if len(vals) != 1 or len(vals[0]) != len(idx["index_1"]):
            raise BeltError(f"Liberty: {g.kind} values are not one row of "
                            f"{len(idx['index_1'])}", str(path), g.line)
        return Table(idx["index_1"], [0.0], [[x] for x in vals[0]], g.line)
    if len(vals) != len(idx["index_1"]) or any(len(r) != len(idx["index_2"]) for r in vals):
        raise BeltError(f"Liberty: {g.kind} values are not {len(idx['index_1'])}x"
                        f"{len(idx['index_2'])}", str(path), g.line)
    return Table(idx["index_1"], idx["index_2"], vals, g.line)


def value_at(table, slew, load):
    """A table's value at (slew, load) on its own axes: the entry when both are index values,
    else bilinear interpolation (extrapolation at the edges)."""
    def seg(idx, q):
        for k, x in enumerate(idx):
            if abs(x - q) <= 1e-9 * max(1.0, abs(q)):
                return k, k, 0.0
        if len(idx) == 1:
            return 0, 0, 0.0
        k = max(0, min(len(idx) - 2, sum(1 for x in idx if x < q) - 1))
        return k, k + 1, (q - idx[k]) / (idx[k + 1] - idx[k])
    a0, a1, fa = seg(table.slews, slew)
    b0, b1, fb = seg(table.loads, load)
    v = table.values
    return ((1 - fa) * (1 - fb) * v[a0][b0] + fa * (1 - fb) * v[a1][b0] +
            (1 - fa) * fb * v[a0][b1] + fa * fb * v[a1][b1])


def cell_arcs(corner, cell):
    """[Arc] of one cell: timing and internal_power tables per (output, related pin)."""
    arcs = {}
    for pin in cell.find("pin"):
        for g in pin.find("timing") + pin.find("internal_power"):
            rel = g.attrs.get("related_pin", "")
            a = arcs.setdefault((pin.name, rel), Arc(cell.name, pin.name, rel, line=g.line))
            if g.kind == "timing":
                a.sense = g.attrs.get("timing_sense", "")
            for t in g.groups:
                if "values" in t.cplx:
                    a.tables[t.kind] = read_table(t, corner.templates, corner.path)
    return list(arcs.values())


# ---------------------------------------------------------------- Liberty functions
def evaluate(expr, values):
    """Value (0/1) of a Liberty function string for {pin: 0/1}: ! ' & * space | + ^ ( )."""
    toks = re.findall(r"[A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()]", expr)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def primary():
        t = take()
        if t == "!":
            v = 1 - primary()
        elif t == "(":
            v = orx()
            if take() != ")":
                raise ValueError(expr)
        elif t in ("0", "1"):
            v = int(t)
        else:
            v = values[t]
        while peek() == "'":
            take()
            v = 1 - v
        return v

    def andx():
        v = primary()
        while peek() not in (None, "|", "+", "^", ")"):
            if peek() in ("&", "*"):
                take()
            v &= primary()
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v ^= andx()
        return v

    def orx():
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v |= xorx()
        return v
    v = orx()
    if pos != len(toks):
        raise ValueError(expr)
    return v


# ---------------------------------------------------------------- extraction (own Magic run)
def build_gds(out_dir):
    """Build the library GDS from the spec with `belt layout` (the layout is the device under
    test, not the writer) -> path of the library GDS."""
    out_dir = Path(out_dir)
    r = subprocess.run([sys.executable, "-m", "belt", "layout", "-o", str(out_dir)], cwd=ROOT,
                       capture_output=True, text=True)
    gds = sorted(out_dir.glob("*.gds"), key=lambda p: len(p.name))
    if r.returncode or not gds:
        raise BeltError(f"belt layout failed:\n{r.stderr}")
    return gds[0]


def extract(gds, cells, out_dir):
    """C-only extraction of `cells` (Magic, cthresh 0, no R, top-level subcircuit) ->
    {cell: (spice path, [ports])}."""
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    lines = ["drc off", "gds readonly true", f"gds read {{{Path(gds).resolve()}}}",
             "set have [cellname list allcells]"]
    for c in cells:
        sp = out_dir / f"{c}.spice"
        sp.unlink(missing_ok=True)
        lines += [f"if {{[lsearch -exact $have {c}] < 0}} {{puts \"RM_MISSING {c}\"}} else {{",
                  f"load {c}", "select top cell", f"extract path {{{out_dir}}}", "extract all",
                  "ext2spice format ngspice", "ext2spice cthresh 0", "ext2spice rthresh 0",
                  "ext2spice subcircuit top on", "ext2spice extresist off",
                  f"ext2spice -p {{{out_dir}}} -o {{{sp}}}", f"puts \"RM_OK {c}\"", "}"]
    lines.append("quit -noprompt")
    (out_dir / "extract.tcl").write_text("\n".join(lines) + "\n")
    r = tools.run_magic(out_dir / "extract.tcl", out_dir, log=out_dir / "extract.log",
                        what="magic extraction (remeasure)")
    log = r.stdout + r.stderr
    missing = re.findall(r"^RM_MISSING (\S+)", log, re.M)
    if missing:
        raise BeltError(f"cells not in the GDS: {', '.join(missing)}", str(gds))
    out = {}
    for c in cells:
        sp = out_dir / f"{c}.spice"
        if f"RM_OK {c}" not in log or not sp.is_file():
            raise BeltError(f"no extracted netlist for {c} (see {out_dir / 'extract.log'})")
        text = re.sub(r"\n\+", " ", sp.read_text())
        m = re.search(rf"^\.subckt\s+{re.escape(c)}\s+(.*)$", text, re.M | re.I)
        if not m:
            raise BeltError(f"no .subckt {c}", str(sp))
        fixed = re.sub(r"^(X\S*\s+\S+\s+\S+\s+sky130_fd_pr__diode_\S+)(.*)$", _diode_units, text,
                       flags=re.M | re.I)
        if fixed != text:
            sp.write_text(fixed)
        out[c] = (sp, m.group(1).split())
    return out


def _diode_units(m):
    """A Magic diode card (area in pm^2, perim in pm, e.g. area=9.685e+11) in the units the kit's
    diode sub-circuits take under the models' `.option scale=1u` (um^2, um)."""
    def one(kv):
        k, _, v = kv.partition("=")
        f = {"area": 1e-12, "perim": 1e-6, "pj": 1e-6}.get(k.lower())
        return f"{k}={float(v) * f:.6g}" if f and v and float(v) > 1e3 else kv
    return m.group(1) + " " + " ".join(one(kv) for kv in m.group(2).split())


# ---------------------------------------------------------------- models (own reduction)
def _statements(path, seen=()):
    """Statements of a SPICE file with its .include files inlined (paths relative to the file
    that names them), `;` comments and `*` lines dropped, `+` continuations joined."""
    path = Path(path).resolve()
    if path in seen:
        raise BeltError("model files include each other", str(path))
    try:
        text = path.read_text()
    except OSError as e:
        raise BeltError(f"cannot read model file: {e.strerror}", str(path))
    out = []
    for line in text.splitlines():
        line = line.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        m = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        if m:
            out += _statements(path.parent / m.group(1), (*seen, path))
        elif line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def netlist_devices(netlists):
    """{device sub-circuit (lower case): {(l um, w um)}} of the kit devices the extracted
    netlists instantiate."""
    out = {}
    for path, _ in netlists.values():
        for line in re.sub(r"\n\+", " ", Path(path).read_text()).splitlines():
            toks = line.split()
            if not toks or toks[0][0] not in "Xx":
                continue
            model = next((t for t in reversed(toks) if "=" not in t), "")
            if not model.lower().startswith("sky130_fd_pr__"):
                continue
            kv = dict(t.lower().split("=", 1) for t in toks if "=" in t)
            try:
                size = (float(kv["l"]), float(kv["w"])) if "l" in kv and "w" in kv else None
            except ValueError:
                raise BeltError(f"device card with unreadable size: {line}", str(path))
            out.setdefault(model.lower(), set()).update([size] if size else [])
    return out


def reduced_models(section, devices, out):
    """The models of `section` of the kit's combined sky130.lib.spice, inlined into one file
    that keeps every parameter and option line but only the device sub-circuits the netlists
    use and, inside them, only the size bins (lmin..lmax x wmin..wmax, in m; netlist sizes in
    um under the models' `.option scale=1.0u`) that cover the sizes used. ngspice copies every
    bin into every device instance: all bins make each flip-flop instance several times
    costlier and the models take tens of seconds to load. -> path of the file."""
    lib = tools.pdk_path("libs.tech", "combined", "sky130.lib.spice")
    lines, on = [], False
    for line in lib.read_text().splitlines():
        if re.match(rf"\s*\.lib\s+{re.escape(section)}\s*$", line, re.I):
            on = True
        elif on and re.match(r"\s*\.endl\b", line, re.I):
            break
        elif on:
            lines.append(line)
    if not lines:
        raise BeltError(f"model section `{section}` not found", str(lib))
    stmts = []
    for line in lines:
        m = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        if m:
            stmts += _statements(lib.parent / m.group(1))
        elif line.strip() and not line.lstrip().startswith("*"):
            stmts.append(line.split(";", 1)[0])
    subs, top = {}, []
    cur = None
    for s in stmts:
        m = re.match(r"\s*\.subckt\s+(\S+)", s, re.I)
        if m:
            cur = m.group(1).lower()
            subs[cur] = [s]
        elif cur is not None:
            subs[cur].append(s)
            if re.match(r"\s*\.ends\b", s, re.I):
                cur = None
        else:
            top.append(s)
    need, todo = set(), list(devices)
    while todo:                                    # sub-circuits the used ones call
        n = todo.pop()
        if n in need:
            continue
        if n not in subs:
            raise BeltError(f"device `{n}` is not defined in model section `{section}`", str(lib))
        need.add(n)
        for s in subs[n][1:]:
            if s.lstrip()[:1] in "Xx":
                callee = next((t for t in reversed(s.split()) if "=" not in t), "").lower()
                if callee in subs:
                    todo.append(callee)
    body = []
    for n in sorted(need):
        sizes, kept, bins = devices.get(n, set()), [], 0
        for s in subs[n]:
            if re.match(r"\s*\.model\s", s, re.I):
                g = {k: float(v) for k, v in re.findall(
                    r"\b(lmin|lmax|wmin|wmax)\s*=\s*([-+\d.eE]+)", s, re.I)}
                if len(g) == 4 and sizes:
                    bins += 1
                    # um -> m in floating point: 0.42 x 1e-6 is just below a bin's
                    # wmin 4.2e-07, so the bounds are compared with a 1e-9 relative margin
                    eps = 1 + 1e-9
                    if not any(g["lmin"] / eps <= l * 1e-6 <= g["lmax"] * eps and
                               g["wmin"] / eps <= w * 1e-6 <= g["wmax"] * eps
                               for l, w in sizes):
                        continue
            kept.append(s)
        if bins and not any(re.match(r"\s*\.model\s", s, re.I) for s in kept):
            raise BeltError(f"no size bin of `{n}` covers the sizes used {sorted(sizes)}",
                            str(lib))
        body += kept
    top = [s for s in top if not re.match(r"\s*\.model\s", s, re.I)]   # devices are sub-circuits
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* sky130 section {section} from {lib}, reduced by belt.remeasure "
                   f"to {', '.join(sorted(need))}\n" + "\n".join(top + body) + "\n")
    return out


# ---------------------------------------------------------------- the bench
@dataclass
class Inst:
    """One cell instance of the transient: its related input switches twice (first edge at
    T0, second at T0 + window), the other inputs held at sensitizing values."""
    k: int
    arc: Arc
    side: dict           # other inputs -> 0/1
    i: int               # slew index
    j: int               # load index
    what: tuple          # quantities compared at this point
    follows: bool        # output rises when the related input rises
    start: int           # related input level at t = 0 (DC point), 0 or 1
    ramp: float = 0.0    # s, full swing
    load: float = 0.0    # F
    at: tuple = None     # (slew, load), Liberty units, where not a table point (limit bench)
    limit: tuple = None  # max_capacitance bench: (input max_transition, output max_capacitance,
                         # output max_transition)

    def point(self):
        """(slew, load) of the instance, Liberty units."""
        if self.at:
            return self.at
        t = self.arc.tables["cell_rise"]
        return t.slews[self.i], t.loads[self.j]

    def edges(self):
        """[(edge number, input direction, output direction)]."""
        out = []
        for e in (1, 2):
            ind = "rise" if (self.start == 0) == (e == 1) else "fall"
            od = ind if self.follows else ("fall" if ind == "rise" else "rise")
            out.append((e, ind, od))
        return out

    def state(self):
        return {**self.side, self.arc.related: self.start}

    @property
    def bare(self):
        """An input without timing arc: only its charge is measured (BARE_SLEW ramp, no load)."""
        return not self.arc.tables


def _points(arc, limit):
    """(slew index, load index, quantities, starting level, (slew, load) or None) of the points
    of an arc: second slew at the HIGHEST load (delay, transition, pin capacitance), input
    falling first; middle slew at the lowest load (delay, transition, internal energy), input
    rising first; the slowest slew (the max_transition row) at the highest load (delay,
    transition), input falling first. Pin capacitance (the charge of a full input swing) does
    not depend on the load. limit: (input max_transition, output max_capacitance, output
    max_transition) or None: the max_capacitance bench at (input max_transition, output
    max_capacitance), on the last point when that is the table's corner, else a point of its
    own."""
    t = arc.tables["cell_rise"]
    n1, n2 = len(t.slews), len(t.loads)
    pts = [(min(1, n1 - 1), n2 - 1, ("delay", "transition", "pin_cap"), 1, None),
           (n1 // 2, 0, ("delay", "transition", "energy"), 0, None),
           (n1 - 1, n2 - 1, ("delay", "transition"), 1, None)]
    if limit:
        same = lambda a, b: abs(a - b) <= 1e-9 * max(1.0, abs(b))     # noqa: E731
        if same(limit[0], t.slews[-1]) and same(limit[1], t.loads[-1]):
            pts[2] = (n1 - 1, n2 - 1, ("delay", "transition", "max_capacitance"), 1, None)
        else:
            pts.append((n1 - 1, n2 - 1, ("max_capacitance",), 1, limit[:2]))
    return pts


def _attr(pin, attr, corner=None):
    """A pin's numeric attribute; max_transition falls back to the library's
    default_max_transition (with `corner`); None when absent or unreadable."""
    text = pin.attrs.get(attr)
    if text is None and corner is not None and attr == "max_transition":
        text = corner.default_mt
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def _limit(cell, arc, corner):
    """(input max_transition, output max_capacitance, output max_transition) of an arc, or a
    str naming what the file lacks."""
    got = []
    for pin, attr in ((arc.related, "max_transition"), (arc.output, "max_capacitance"),
                      (arc.output, "max_transition")):
        x = _attr(_pin(cell, pin), attr, corner)
        if x is None:
            return f"{pin} {attr}"
        got.append(x)
    return tuple(got)


def _inputs(cell):
    return [p.name for p in cell.find("pin") if p.attrs.get("direction") == "input"]


def _pin(cell, name):
    return next(p for p in cell.find("pin") if p.name == name)


def _sensitize(cell, arc, corner):
    """Side-input values that make the output follow the related pin -> (side, follows)."""
    f = _pin(cell, arc.output).attrs.get("function")
    if not f:
        raise BeltError(f"{cell.name}: output {arc.output} has no function", str(corner.path),
                        arc.line)
    others = [p for p in _inputs(cell) if p != arc.related]
    for vals in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, vals))
        lo = evaluate(f, {**side, arc.related: 0})
        hi = evaluate(f, {**side, arc.related: 1})
        if lo != hi:
            return side, hi == 1
    raise BeltError(f"{cell.name}: {arc.output} does not depend on {arc.related}",
                    str(corner.path), arc.line)


def _leak_states(cell, corner):
    """[(when, {pin: 0/1}, value in Liberty units)] of every leakage_power group."""
    ins = _inputs(cell)
    out = []
    for g in cell.find("leakage_power"):
        when = g.attrs.get("when", "")
        states = [dict(zip(ins, v)) for v in itertools.product((0, 1), repeat=len(ins))
                  if not when or evaluate(when, dict(zip(ins, v)))]
        if not states:
            raise BeltError(f"{cell.name}: leakage when `{when}` is never true", str(corner.path),
                            g.line)
        out.append((when, states[0], float(g.attrs["value"])))
    return out


@dataclass
class Leak:
    cell: str
    when: str
    state: dict
    value: float
    key: str = ""        # name of its printed DC current out through VGND, VNB, inputs at 0


@dataclass
class Tie:
    """A tie cell's output resistance bench: TIE_I drawn from (output 1) or pushed into
    (output 0) its output at the DC operating point."""
    cell: str
    output: str
    level: int
    max_cap: float       # Liberty units
    max_tran: float      # Liberty units
    key: str = ""


# Tie cells (no input, so no transition with the slowest input): the file header's rule,
# max_capacitance = max_transition / (TIE_RC x R_out), R_out = the output's distance from its
# rail / TIE_I at the DC point with TIE_I drawn from it, at the corner where R_out is largest.
TIE_I, TIE_RC = 10e-6, 2.2


@dataclass
class Extra:
    """What plan() found beyond the transient instances and leakage states: ties (Tie) and
    lacks ([(cell, output, attribute the file lacks)])."""
    ties: list = field(default_factory=list)
    lacks: list = field(default_factory=list)


def plan(corner):
    """-> (instances, leakage jobs, {cell: reason} accounted without measurement,
    {cell: reason} NOT covered, Extra). Every leakage state is measured on the cell's static
    instance in its leakage circuit (leak_deck)."""
    insts, leaks, nothing, uncovered, extra = [], [], {}, {}, Extra()
    lacks = extra.lacks
    for name, cell in corner.cells.items():
        if cell.find("ff") or cell.find("latch") or cell.find("statetable"):
            continue                             # belt.remeasure_seq
        arcs = [a for a in cell_arcs(corner, cell) if "cell_rise" in a.tables]
        lk = _leak_states(cell, corner)
        ins = _inputs(cell)
        outs = [p for p in cell.find("pin") if p.attrs.get("direction") == "output"]
        if not arcs and not lk and not ins and outs:
            for o in outs:                       # a tie cell: its max_capacitance
                fn = o.attrs.get("function", "").strip()
                if fn not in ("0", "1"):
                    uncovered[name] = f"output {o.name} without inputs is not constant ({fn!r})"
                    break
                mc, mt = _attr(o, "max_capacitance"), _attr(o, "max_transition", corner)
                if mc is None or mt is None:
                    lacks.append((name, o.name, "max_capacitance" if mc is None else
                                  "max_transition"))
                    continue
                extra.ties.append(Tie(name, o.name, int(fn), mc, mt, f"tie{len(extra.ties)}"))
            continue
        if not arcs and not lk and not ins:
            nothing[name] = "power pins only: no timing, power, capacitance or leakage value " \
                "in the file"
            continue
        missing = [p for p in ins if not any(a.related == p for a in arcs)]
        if missing and arcs:
            uncovered[name] = f"input(s) {missing} have no timing arc: pin capacitance unmeasured"
            continue
        states = {tuple(sorted(s.items())) for _, s, _ in lk}
        if len(states) < 2 ** len(ins) and ins:
            uncovered[name] = (f"leakage_power for {len(states)} of {2 ** len(ins)} input "
                               "states only")
            continue
        mine = []
        for a in arcs:
            side, follows = _sensitize(cell, a, corner)
            lim = _limit(cell, a, corner)
            if isinstance(lim, str):
                lacks.append((name, a.output, lim))
                lim = None
            for i, j, what, start, at in _points(a, lim):
                mine.append(Inst(len(insts) + len(mine), a, side, i, j, what, follows, start,
                                 at=at, limit=lim if "max_capacitance" in what else None))
        for p in (missing if not arcs else []):   # an input without function (antenna diode):
            mine.append(Inst(len(insts) + len(mine), Arc(name, "", p), {}, 0, 0, ("pin_cap",),
                             False, 0))           # its pin capacitance alone
        insts += mine
        for when, state, value in lk:
            n = len(leaks)
            leaks.append(Leak(name, when, state, value, f"leak{n}"))
    return insts, leaks, nothing, uncovered, extra


def _num(x):
    return f"{x:.6g}"


def _pins_of(netlists, cell, nets):
    """The nets of an instance of `cell` in its extracted port order."""
    bad = [p for p in netlists[cell][1] if p not in nets]
    if bad:
        raise BeltError(f"{cell}: extracted port(s) {bad} are not Liberty pins",
                        str(netlists[cell][0]))
    return " ".join(nets[p] for p in netlists[cell][1])


def deck(corner, insts, netlists, models):
    """The combinational transient circuit of one corner -> (circuit text, control lines, tstop,
    window width): every transient instance; the control lines run the transient and the
    measures that need a measured time."""
    u, th, v = corner.units, corner.thresholds, corner.vdd
    lines = [f"* BELT independent re-measurement of {corner.path.name}: combinational cells",
             f'.include "{models}"', f".temp {corner.temp:g}", f".options {OPTIONS}"]
    for c in sorted({x.arc.cell for x in insts}):
        lines.append(f'.include "{netlists[c][0]}"')

    def pins_of(cell, nets):
        return _pins_of(netlists, cell, nets)
    # every instance switches at the same two moments, so the solver takes its small steps
    # around two edges only; the window lets the slowest point settle
    span = th["slew_upper_threshold_pct_rise"] - th["slew_lower_threshold_pct_rise"]
    width = 0.0
    for x in insts:
        if x.bare:
            x.ramp = BARE_SLEW / span
            width = max(width, x.ramp + SETTLE[0])
            continue
        slew, load = x.point()
        x.load = load * u["cap"]
        x.ramp = slew * u["time"] * th["derate"] / span
        trs = [value_at(x.arc.tables[q], slew, load) for q in ("rise_transition",
                                                               "fall_transition")
               if q in x.arc.tables] + ([x.limit[2]] if x.limit else [])
        tr = max(trs) * u["time"] if trs else 1e-9
        width = max(width, x.ramp + SETTLE[0] + SETTLE[1] * tr)
    t1, t2 = T0, T0 + width
    tstop = T0 + 2 * width
    late = []
    for x in insts:
        a, k = x.arc, x.k
        v0, v1 = v * x.start, v * (1 - x.start)
        pts = " ".join(_num(q) for q in (0, v0, t1, v0, t1 + x.ramp, v1, t2, v1, t2 + x.ramp, v0))
        nets = {"VPWR": f"p{k}", "VPB": f"p{k}", "VGND": "0", "VNB": "0", a.related: f"i{k}"}
        if not x.bare:
            nets[a.output] = f"o{k}"
        cell = corner.cells[a.cell]
        for p in _inputs(cell):
            if p != a.related:
                nets[p] = f"s{k}_{p}"
                lines.append(f"Vs{k}_{p} s{k}_{p} 0 {_num(v * x.side[p])}")
        for p in cell.find("pin"):
            nets.setdefault(p.name, f"n{k}_{p.name}")       # other outputs float
        lines += [f"Vp{k} p{k} 0 {_num(v)}", f"Vi{k} i{k} 0 pwl({pts})",
                  f"X{k} {pins_of(a.cell, nets)} {a.cell}"]
        if not x.bare:
            lines.append(f"Cl{k} o{k} 0 {_num(x.load)}")
        for (e, ind, od), (ws, we) in zip(x.edges(), ((t1, t2), (t2, tstop))):
            vi = th[f"input_threshold_pct_{ind}"] * v
            vo = th[f"output_threshold_pct_{od}"] * v
            lo, hi = th[f"slew_lower_threshold_pct_{od}"] * v, th[f"slew_upper_threshold_pct_{od}"] * v
            a0, a1 = (lo, hi) if od == "rise" else (hi, lo)
            td = _num(ws)
            if x.bare:
                lines.append(f".meas tran q{k}_{e} integ i(Vi{k}) from={td} to={_num(we)}")
                continue
            # the short window ends when the edge is over: the output within SETTLED of its
            # final value AND the input ramp complete. A fast output settles before a slow
            # input: nor2_4 A (0.122 ns, 0.5 fF) at ff_n40C_1v95 is within 2 % at 0.261 ns, the
            # ramp ends at 0.303 ns, and the rest of the ramp couples 3.1 fJ back into VPWR
            # through the A pfets' gate capacitance (-0.77 fJ at 0.261 ns, -3.89 fJ at 0.303)
            settled = (1 - SETTLED) * v if od == "rise" else SETTLED * v
            ramp_end = _num(ws + x.ramp)
            late += [f"meas tran s{k}_{e} when v(o{k})={_num(settled)} td={td} {od}=1",
                     f"if s{k}_{e} lt {ramp_end}",
                     f"  meas tran f{k}_{e} integ i(Vp{k}) from={td} to={ramp_end}",
                     "else",
                     f"  meas tran f{k}_{e} integ i(Vp{k}) from={td} to=$&s{k}_{e}",
                     "end"]
            lines += [f".meas tran d{k}_{e} trig v(i{k}) val={_num(vi)} td={td} {ind}=1 "
                      f"targ v(o{k}) val={_num(vo)} td={td} {od}=1",
                      f".meas tran t{k}_{e} trig v(o{k}) val={_num(a0)} td={td} {od}=1 "
                      f"targ v(o{k}) val={_num(a1)} td={td} {od}=1",
                      f".meas tran e{k}_{e} integ i(Vp{k}) from={td} to={_num(we)}",
                      f".meas tran w{k}_{e} param='{_num(we - ws)}'",
                      f".meas tran q{k}_{e} integ i(Vi{k}) from={td} to={_num(we)}",
                      # the output level at the end of the window: the simulated direction
                      f".meas tran l{k}_{e} find v(o{k}) at={_num(we - 1e-12)}"]
    ctl = [f"tran {TSTEP} {_num(tstop)} 0 {TMAX}", *late]
    return "\n".join(lines + [".end", ""]), ctl, tstop, width


def leak_deck(corner, cell, leaks, netlists, models, gmin):
    """The leakage circuit of one cell -> (circuit text, control lines): one static instance,
    VGND and VNB through one 0-V source; per leakage state its inputs altered to the state's
    levels, an operating point at gmin `gmin` and LEAK_OP (see GMIN), and the current out of
    the cell through VGND + VNB and the inputs held at 0 V printed as the state's `key`. One
    instance per circuit: at ss_n40C_1v28 an op of nand2_4's four states side by side, or of
    nand2_1 and nand2_2 with both inputs low, failed its stepping at reltol 1e-3 too; each
    instance alone converged."""
    v = corner.vdd
    lines = [f"* BELT independent re-measurement of {corner.path.name}: leakage of {cell}",
             f'.include "{models}"', f".temp {corner.temp:g}",
             f".options {LEAK_OP} gmin={gmin:.3g}", f'.include "{netlists[cell][0]}"']
    nets = {"VPWR": "lp", "VPB": "lp", "VGND": "lg", "VNB": "lg"}
    for p in corner.cells[cell].find("pin"):
        if p.name in leaks[0].state:
            nets[p.name] = f"ls_{p.name}"
            lines.append(f"Vls_{p.name} ls_{p.name} 0 0")
        else:
            nets[p.name] = f"lo_{p.name}"
    lines += [f"Vlp lp 0 {_num(v)}", "Vlg lg 0 0", f"XL {_pins_of(netlists, cell, nets)} {cell}"]
    ctl = []
    for lk in leaks:
        ctl += [f"alter Vls_{p} dc = {_num(v * lv)}" for p, lv in lk.state.items()]
        ctl += ["op", f"let {lk.key} = " + " + ".join(
            ["i(Vlg)"] + [f"i(Vls_{p})" for p, lv in lk.state.items() if not lv]),
            f"print {lk.key}"]
    return "\n".join(lines + [".end", ""]), ctl


def tie_deck(corner, tie, netlists, models):
    """The output-resistance circuit of a tie cell -> (circuit text, control lines): its output
    with TIE_I drawn from it (output 1) or pushed into it (output 0), an operating point, the
    output voltage printed as the tie's `key`."""
    lines = [f"* BELT independent re-measurement of {corner.path.name}: output resistance of "
             f"{tie.cell}", f'.include "{models}"', f".temp {corner.temp:g}",
             f'.include "{netlists[tie.cell][0]}"', f"Vtp tp 0 {_num(corner.vdd)}",
             f"It {'ty 0' if tie.level else '0 ty'} {_num(TIE_I)}"]
    nets = {"VPWR": "tp", "VPB": "tp", "VGND": "0", "VNB": "0"}
    for p in corner.cells[tie.cell].find("pin"):
        nets[p.name] = "ty" if p.name == tie.output else f"tn_{p.name}"
    lines.append(f"XT {_pins_of(netlists, tie.cell, nets)} {tie.cell}")
    return "\n".join(lines + [".end", ""]), ["op", f"let {tie.key} = v(ty)", f"print {tie.key}"]


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def session(corner, circuits, work, deck_name="remeasure"):
    """One ngspice session for the corner: the circuits [(name, circuit text, control lines)]
    one after another (each `source`d, run, removed), the models of each a reduced file (see
    reduced_models), control file and log `deck_name`.sp/.log. -> (log text, {name: seconds})."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    (work / ".spiceinit").write_text(f"set ngbehavior=hsa\nset ng_nomodcheck\n"
                                     f"set num_threads={THREADS}\n")
    # each circuit's analysis time from ngspice itself (`rusage time`): the output of a
    # `shell date` written into ngspice's block-buffered stdout landed inside its printed
    # lines ("leak76 = 6.756105216" RM_CLOCK... "058e-17"), and the value was read cut short
    ctl = ["set numdgt=12"]
    for name, text, lines in circuits:
        (work / f"{name}.sp").write_text(text)
        ctl += [f"echo RM_BEGIN {name}", f"source {name}.sp", *lines, "rusage time",
                f"echo RM_DONE {name}", "destroy all", "remcirc"]
    (work / f"{deck_name}.sp").write_text(
        f"* BELT independent re-measurement of {corner.path.name}\n.control\n"
        + "\n".join(ctl) + "\n.endc\n.end\n")
    r = tools.run(["ngspice", "-b", f"{deck_name}.sp"], work, f"ngspice {corner.path.name}",
                  timeout=3600, log=work / f"{deck_name}.log")
    log = r.stdout + r.stderr
    times, done = {}, set(re.findall(r"^RM_DONE (\S+)", log, re.M))
    for name, _, _ in circuits:
        if name not in done:
            raise BeltError(f"ngspice did not finish circuit {name} (see "
                            f"{work / f'{deck_name}.log'})", str(corner.path))
        blk = log[log.index(f"RM_BEGIN {name}\n"):log.index(f"RM_DONE {name}\n")]
        t = re.findall(rf"^Total analysis time \(seconds\) = ({_NUM})", blk, re.M)
        times[name] = float(t[-1]) if t else math.nan
    return log, times


def simulate(corner, insts, leaks, seqs, netlists, models, work, gmin=GMIN,
             leakage_only=False, ties=()):
    """The corner's two sessions: (1) the combinational transient circuit, then the sequential
    cells' circuits (belt.remeasure_seq); (2) the leakage operating points at gmin `gmin`: one
    circuit per combinational cell (its states one after the other) and one per sequential
    state (its nodes steered to the levels session 1 left them at) -> ({measure: value},
    {printed DC current or voltage: value}, {sequential results}, stats). Any sign in session 2 that an operating point was not a
    converged DC solution (gmin or source stepping failed, ngspice's 'Transient op' fallback)
    or an ngspice error line is an error."""
    from . import remeasure_seq
    work = Path(work)
    t0 = time.monotonic()
    circuits, tstop, width = [], 0.0, 0.0
    if insts:
        text, ctl, tstop, width = deck(corner, insts, netlists, models)
        circuits.append(("comb", text, ctl))
    seq_circuits = remeasure_seq.circuits(corner, seqs, netlists, models, work, leakage_only)
    circuits += [(n, t, c) for n, t, c, _ in seq_circuits]
    log, times = session(corner, circuits, work) if circuits else ("", {})
    got = {n.lower(): float(x) for n, x in re.findall(rf"^([dteqwsfl]\d+_\d)\s*=\s*({_NUM})",
                                                      log, re.M)}
    want = [f"{q}{x.k}_{e}" for x in insts for e in (1, 2)
            for q in ("q" if x.bare else "dteqwsfl")]
    miss = [m for m in want if m not in got]
    if miss:
        raise BeltError(f"ngspice gave no value for {len(miss)} measure(s), e.g. {miss[:4]} "
                        f"(see {work / 'remeasure.log'})", str(corner.path))
    seq = remeasure_seq.measure(corner, seqs, seq_circuits, work)
    cells = {}
    for lk in leaks:
        cells.setdefault(lk.cell, []).append(lk)
    ops = [(f"leak_{c.rsplit('__', 1)[-1]}", *leak_deck(corner, c, group, netlists, models, gmin))
           for c, group in cells.items()]
    ops += remeasure_seq.op_circuits(corner, seqs, seq, netlists, models, gmin)
    ops += [(f"tie_{t.cell.rsplit('__', 1)[-1]}_{t.output}", *tie_deck(corner, t, netlists,
                                                                       models)) for t in ties]
    cur = {}
    if ops:
        log, t_ops = session(corner, ops, work, "leakage")
        times.update(t_ops)
        bad = sorted(set(NOT_CONVERGED.findall(log)))
        if bad:
            raise BeltError(f"a leakage operating point failed or did not converge at gmin "
                            f"{gmin:g} (ngspice: {'; '.join(bad)}; see {work / 'leakage.log'})",
                            str(corner.path))
        cur = {n.lower(): float(x) for n, x in
               re.findall(rf"^([iv]\([\w.#]+\)|leak\d+|tie\d+)\s*=\s*({_NUM})", log, re.M)}
        miss = [lk.key for lk in leaks if lk.key not in cur] + \
            [t.key for t in ties if t.key not in cur]
        if miss:
            raise BeltError(f"ngspice gave no current for {len(miss)} leakage state(s), e.g. "
                            f"{miss[:4]} (see {work / 'leakage.log'})", str(corner.path))
        remeasure_seq.read_ops(corner, seqs, seq, cur, work)
    return got, cur, seq, {"t_sim": time.monotonic() - t0, "tstop": tstop, "window": width,
                           "circuits": times}


# ---------------------------------------------------------------- comparison
@dataclass
class Row:
    corner: str
    cell: str
    quantity: str        # a key of TOLERANCES
    what: str            # e.g. cell_rise at (0.122 ns, 0.2 pF)
    table: float
    measured: float
    ok: bool = True
    alt: float = math.nan    # energy: the value over the shorter window (see compare)
    verdict: str = ""        # pass/fail rows (constraints): what the transients showed
    group: tuple = ()        # max_capacitance: (cell, output), judged over the corners too

    def nearest(self):
        """The measured value, or the end of [measured, alt] nearest to the table value."""
        if not math.isfinite(self.alt):
            return self.measured
        lo, hi = sorted((self.measured, self.alt))
        return min(max(self.table, lo), hi)

    @property
    def dev(self):
        m = self.nearest()
        if self.verdict:
            return 0.0 if self.ok else math.inf
        if not m or not math.isfinite(m):
            return math.inf
        return (self.table - m) / abs(m)

    def text(self):
        if self.quantity in ("timing_sense", "max_capacitance") and self.verdict:
            return f"{self.corner} {self.cell} {self.what}: {self.verdict}"
        if self.verdict:
            word = "margin" if self.quantity in ("constraint", "pulse_width") else "limit"
            return (f"{self.corner} {self.cell} {self.what}: Liberty {self.table:.5g}, "
                    f"{self.verdict} ({word} {limit_text(self.quantity)})")
        span = (f" .. {self.alt:.5g} (full window .. window to the end of the edge)"
                if math.isfinite(self.alt) else "")
        return (f"{self.corner} {self.cell} {self.what}: Liberty {self.table:.5g}, measured "
                f"{self.measured:.5g}{span} ({self.dev:+.1%}, limit {limit_text(self.quantity)})")


def limit_text(q):
    rel, floor, _ = TOLERANCES[q]
    return f"{rel:.0%} or {floor:g}"


def within(q, table, meas, alt=math.nan):
    """|table - measured| within the limit; with `alt`, the distance to [meas, alt]."""
    rel, floor, _ = TOLERANCES[q]
    m = Row("", "", q, "", table, meas, alt=alt).nearest()
    return abs(table - m) <= max(rel * abs(m), floor)


def compare(corner, insts, leaks, got, cur, extra=None):
    """-> [Row] for every compared quantity (extra: plan()'s Extra, the tie cells and the
    limits the file lacks)."""
    u, v = corner.units, corner.vdd
    rows, tag = [], corner.suffix

    def add(q, cell, what, table, meas, alt=math.nan):
        rows.append(Row(tag, cell, q, what, table, meas, within(q, table, meas, alt), alt))

    def missing(q, cell, what):
        rows.append(Row(tag, cell, q, what + " missing from the file", math.nan, math.nan, False))

    def dc_power(lk):
        """DC power (W) delivered by VPWR and by the inputs held high in a leakage state, read
        where the current leaves the cell: VDD x the current out through VGND and VNB and the
        inputs held at 0 V (KCL; every source is at 0 or VDD)."""
        return v * cur[lk.key]

    def leak_power(cell, state):
        """DC power of `cell` in input `state` (the leakage job of that state), W."""
        lk = next((lk for lk in leaks if lk.cell == cell and lk.state == state), None)
        if lk is None:
            raise BeltError(f"{cell}: no leakage state {state} measured: the energy of an edge "
                            "ending there cannot be freed of leakage", str(corner.path))
        return dc_power(lk)
    for x in insts:
        a = x.arc
        caps = {}
        if x.bare:
            for e, ind, _ in x.edges():
                caps[ind] = abs(got[f"q{x.k}_{e}"]) / v / u["cap"]
        else:
            t = a.tables["cell_rise"]
            slew, load = t.slews[x.i], t.loads[x.j]          # the point, on cell_rise's axes
            at = f"({slew:g}, {load:g})"
            arc = f"{a.output}<-{a.related}"
        for e, ind, od in ([] if x.bare else x.edges()):
            for q, kind, key, scale in (("delay", f"cell_{od}", "d", 1),
                                        ("transition", f"{od}_transition", "t",
                                         1 / corner.thresholds["derate"])):
                if q not in x.what:
                    continue
                if kind not in a.tables:
                    missing(q, a.cell, f"{arc} {kind}")
                    continue
                add(q, a.cell, f"{arc} {kind} at {at}", value_at(a.tables[kind], slew, load),
                    got[f"{key}{x.k}_{e}"] * scale / u["time"])
            if "energy" in x.what:
                kind = f"{od}_power"
                if kind not in a.tables:
                    missing("energy", a.cell, f"{arc} {kind}")
                else:
                    # supply energy over the edge's window, minus the DC power of the state
                    # the edge ends in (measured at its own DC point) over the window, minus
                    # C V^2 for a rising output (charging the load), as the header defines it
                    # (the energy over the window that ends once the edge is over, output
                    # settled within 2 % and input ramp complete, is the other end of the
                    # accepted interval: a node inside a series stack relaxes for up to
                    # 10 us after the output edge, see TOLERANCES)
                    final = {**x.side, a.related: 1 if ind == "rise" else 0}
                    p_leak = leak_power(a.cell, final)
                    e_load = x.load * v * v if od == "rise" else 0.0
                    ws = T0 if e == 1 else T0 + got[f"w{x.k}_1"]
                    short_end = max(got[f"s{x.k}_{e}"], ws + x.ramp)
                    full, short = (-got[f"{q}{x.k}_{e}"] * v - p_leak * w - e_load
                                   for q, w in (("e", got[f"w{x.k}_{e}"]),
                                                ("f", short_end - ws)))
                    add("energy", a.cell, f"{arc} {kind} at {at}",
                        value_at(a.tables[kind], slew, load), full / u["energy"],
                        short / u["energy"])
            caps[ind] = abs(got[f"q{x.k}_{e}"]) / v / u["cap"]
        if "pin_cap" in x.what:
            pin = _pin(corner.cells[a.cell], a.related)
            for key, val in (("rise_capacitance", caps["rise"]),
                             ("fall_capacitance", caps["fall"]),
                             ("capacitance", (caps["rise"] + caps["fall"]) / 2)):
                if key not in pin.attrs:
                    missing("pin_cap", a.cell, f"{a.related} {key}")
                else:
                    add("pin_cap", a.cell, f"{a.related} {key}", float(pin.attrs[key]), val)
    per_cell = {}
    for lk in leaks:
        # DC power delivered by VPWR and by the inputs held high (a gate draws ~0; an
        # antenna diode's reverse current comes from its input)
        p = dc_power(lk) / u["leak"]
        per_cell.setdefault(lk.cell, []).append(p)
        what = f"leakage when {lk.when or '(always)'}"
        if p < 0:
            rows.append(Row(tag, lk.cell, "leakage", what, lk.value, p, False,
                            verdict=f"measured {p:.4g}: a negative DC power is no leakage"))
            continue
        add("leakage", lk.cell, what, lk.value, p)
    for cell, vals in per_cell.items():
        g = corner.cells[cell]
        if "cell_leakage_power" in g.attrs:
            add("leakage", cell, "cell_leakage_power (mean of states)",
                float(g.attrs["cell_leakage_power"]), sum(vals) / len(vals))
    rows += _sense_rows(corner, insts, got)
    rows += _limit_rows(corner, insts, got, cur, extra or Extra())
    return rows


def level_of(volts, vdd):
    """1 / 0 when within 10 % of VDD / of 0 V, else None (no logic level)."""
    return 1 if volts >= 0.9 * vdd else 0 if volts <= 0.1 * vdd else None


def sense_of(pairs):
    """The timing_sense of [(input level after an edge, output level after it)]."""
    follows = {i == o for i, o in pairs}
    return "positive_unate" if follows == {True} else "negative_unate" if follows == {False} \
        else "non_unate"


def _sense_rows(corner, insts, got):
    """timing_sense of every combinational arc from the output levels the transient ended each
    window at (both edges of every point of the arc)."""
    v, tag = corner.vdd, corner.suffix
    arcs = {}
    for x in insts:
        if x.bare:
            continue
        a, pairs, bad = arcs.setdefault((x.arc.cell, x.arc.output, x.arc.related),
                                        (x.arc, [], []))
        for e, ind, _ in x.edges():
            lv = level_of(got[f"l{x.k}_{e}"], v)
            if lv is None:
                bad.append(f"{a.output} at {got[f'l{x.k}_{e}']:.3g} V after {a.related} "
                           f"{'rose' if ind == 'rise' else 'fell'}")
            else:
                pairs.append((int(ind == "rise"), lv))
    rows = []
    for (cell, out, rel), (a, pairs, bad) in arcs.items():
        what = f"{out}<-{rel} timing_sense"
        if bad:
            rows.append(Row(tag, cell, "timing_sense", what, math.nan, math.nan, False,
                            verdict=f"no logic level: {bad[0]}"))
            continue
        sim = sense_of(pairs)
        said = a.sense or "(none)"
        word = {"positive_unate": "follows", "negative_unate": "opposes"}.get(sim, "both")
        rows.append(Row(tag, cell, "timing_sense", what, math.nan, math.nan, said == sim,
                        verdict=f"Liberty {said}, simulated {sim} ({out} {word} {rel} over "
                                f"{len(pairs)} edges)"))
    return rows


def _limit_rows(corner, insts, got, cur, extra):
    """max_capacitance at this corner: per arc, the slower output transition at the output's
    max_capacitance with the related input at its max_transition, at most the output's
    max_transition; per tie output, TIE_RC x R_out x max_capacitance at most max_transition.
    The binding corner's lower side: corner_limit_rows."""
    u, v, tag = corner.units, corner.vdd, corner.suffix
    rows = []
    for x in insts:
        if not x.limit:
            continue
        mt_in, mc, mt_out = x.limit
        a = x.arc
        slower = max(got[f"t{x.k}_{e}"] for e in (1, 2)) / corner.thresholds["derate"] / u["time"]
        ok = math.isfinite(slower) and slower <= mt_out
        rows.append(Row(tag, a.cell, "max_capacitance", f"{a.output} max_capacitance {mc:g} "
                        f"({a.output}<-{a.related}, {a.related} at max_transition {mt_in:g})",
                        mt_out, slower, ok, group=(a.cell, a.output),
                        verdict=f"slower transition {slower:.4g}, "
                                f"{'within' if ok else 'ABOVE'} max_transition {mt_out:g}"))
    for t in extra.ties:
        r = abs(v * t.level - cur[t.key]) / TIE_I
        rc = TIE_RC * r * t.max_cap * u["cap"] / u["time"]
        ok = math.isfinite(rc) and rc <= t.max_tran
        rows.append(Row(tag, t.cell, "max_capacitance", f"{t.output} max_capacitance "
                        f"{t.max_cap:g} (tie: {TIE_RC:g} x R_out at {TIE_I * 1e6:g} uA x "
                        "max_capacitance)", t.max_tran, rc, ok, group=(t.cell, t.output),
                        verdict=f"R_out {r:.5g} ohm, RC time {rc:.4g}, "
                                f"{'within' if ok else 'ABOVE'} max_transition {t.max_tran:g}"))
    for cell, out, attr in extra.lacks:
        rows.append(Row(tag, cell, "max_capacitance", f"{out}: {attr} missing from the file",
                        math.nan, math.nan, False, group=(cell, out)))
    return rows


BINDING_LOW = 0.97      # the binding corner reaches this fraction of max_transition


def corner_limit_rows(rows, corners_expected):
    """The binding corner of every max_capacitance (greatest transition over the corner files,
    taken over every arc of the output) must reach BINDING_LOW x max_transition -> [Row], one
    per (cell, output), corner "all". corners_expected: the corner suffixes of the library;
    when the rows do not hold every one of them the lower side cannot be judged: a failing row
    saying so."""
    by = {}
    for r in rows:
        if r.quantity == "max_capacitance" and r.group and math.isfinite(r.measured):
            by.setdefault(r.group, []).append(r)
    out = []
    for (cell, pin), rs in sorted(by.items()):
        have = {r.corner for r in rs}
        worst = max(rs, key=lambda r: r.measured / r.table)
        what = f"{pin} max_capacitance at the binding corner"
        if not set(corners_expected) <= have:
            left = sorted(set(corners_expected) - have)
            out.append(Row("all", cell, "max_capacitance", what, worst.table, worst.measured,
                           False, group=(cell, pin),
                           verdict=f"NOT JUDGED: the binding corner needs every corner file, "
                                   f"{len(left)} not in this run (e.g. {left[0]})"))
            continue
        frac = worst.measured / worst.table
        ok = frac >= BINDING_LOW
        out.append(Row("all", cell, "max_capacitance", what, worst.table, worst.measured, ok,
                       group=(cell, pin),
                       verdict=f"greatest at {worst.corner}: {frac:.3f} x max_transition "
                               f"({worst.what.split('(', 1)[-1].rstrip(')')}), "
                               f"{'at least' if ok else 'BELOW'} {BINDING_LOW:g}"))
    return out


# ---------------------------------------------------------------- one run over the files
@dataclass
class Result:
    rows: list
    covered: dict        # corner suffix -> {cell: 'measured' | reason}
    uncovered: dict      # corner suffix -> {cell: reason}
    stats: dict
    plan_text: list
    raw: dict = field(default_factory=dict)   # corner suffix -> (Corner, insts, leaks, got, cur)

    @property
    def failures(self):
        return [r for r in self.rows if not r.ok]


def lib_files(lib_dir=ROOT / "lib"):
    return sorted(Path(lib_dir).glob(f"{LIBRARY}__*.lib"))


def _ikey(x):
    """What a transient instance simulates: cell, arc, point, stimulus (not its index)."""
    if x.bare:
        return (x.arc.cell, "", x.arc.related, "bare")
    slew, load = x.point()
    return (x.arc.cell, x.arc.output, x.arc.related, round(slew, 12), round(load, 12), x.start,
            x.follows, tuple(sorted(x.side.items())))


def _lkey(lk):
    return (lk.cell, tuple(sorted(lk.state.items())))


@dataclass
class Saved:
    """A run's measurement, kept for `belt remeasure --reuse` (work/measured.pickle): per
    corner suffix the plan and values (raw of Result), the extracted netlists and reduced
    models they were simulated with, and the library name."""
    library: str
    raw: dict
    netlists: dict
    models: dict


NEW = 10 ** 6            # indices and keys of the items a reuse run simulates itself


def _split(c, pl, sq, old):
    """Match corner `c`'s plan with the saved corner `old`: an instance, leakage state or tie
    simulated there at the same point with the same stimulus takes the saved index or key (so
    compare() reads the saved value); every other one gets a new index or key (from NEW) and
    is simulated; a sequential cell is reused whole when its bench points are the saved ones
    and every changed check value is decided by the saved transients (remeasure_seq.deduce).
    -> (instances, leakage states, ties to simulate, sequential cells to simulate)."""
    from . import remeasure_seq
    insts, leaks, _, _, extra = pl
    _, insts0, leaks0, _, _, sq0, sm0, extra0 = old
    by_i = {_ikey(x): x for x in insts0}
    by_l = {_lkey(lk): lk for lk in leaks0}
    by_t = {(t.cell, t.output): t for t in extra0.ties}
    si, sl, st, ss = [], [], [], []
    for x in insts:
        x0 = by_i.get(_ikey(x))
        if x0 is None:
            x.k = NEW + len(si)
            si.append(x)
        else:
            x.k, x.load, x.ramp = x0.k, x0.load, x0.ramp
    for lk in leaks:
        lk0 = by_l.get(_lkey(lk))
        if lk0 is None:
            lk.key = f"leak{NEW + len(sl)}"
            sl.append(lk)
        else:
            lk.key = lk0.key
    for t in extra.ties:
        t0 = by_t.get((t.cell, t.output))
        if t0 is None:
            t.key = f"tie{NEW + len(st)}"
            st.append(t)
        else:
            t.key = t0.key
    old_seq = {s.name: s for s in sq0}
    for s in sq:
        s0 = old_seq.get(s.name)
        if s0 is None or remeasure_seq.bench_points(s) != remeasure_seq.bench_points(s0):
            ss.append(s)                  # simulated whole
            continue
        s.only = remeasure_seq.undecided(c, s, sm0[s.name])
        if s.only:                        # only the checks the saved transients leave open
            ss.append(s)
        else:
            s.only = None
    return si, sl, st, ss


def run(libs=None, gds=None, work=WORK, cpus=None, cells=None, gmin=GMIN, leakage_only=False,
        reuse=None):
    """Re-measure every Liberty file in `libs` (default: every lib/*.lib) -> Result.
    cells: only these cells (the coverage is then partial); gmin: of the leakage operating
    points; leakage_only: no transient but those that set the sequential cells' states (the
    rows are then leakage rows only); reuse: a Saved run (of the same layouts) whose values
    are compared with these files where they simulated the same points, stimuli and checks
    (a changed setup, hold or pulse width is decided from its saved transients where they
    decide it, remeasure_seq.deduce); every other cell is simulated at that corner, with the
    saved run's netlists and models (gds is then not used)."""
    from . import remeasure_seq
    t0 = time.monotonic()
    work = Path(work).resolve()
    libs = [Path(p) for p in (libs or lib_files())]
    if not libs:
        raise BeltError("no Liberty files to re-measure")
    tools.require("ngspice")
    corners = [read_corner(p) for p in libs]
    if cells:
        for c in corners:
            c.cells = {n: g for n, g in c.cells.items() if n in cells}
    plans = [plan(c) for c in corners]
    if leakage_only:
        plans = [([], *p[1:]) for p in plans]
    seqs = [remeasure_seq.plan(c, sys.modules[__name__]) for c in corners]
    sims_of = [(p[0], p[1], p[4].ties, sq[0]) for p, sq in zip(plans, seqs)]   # to simulate
    if reuse is not None:
        for n, c in enumerate(corners):
            if c.name.rsplit("__", 1)[0] != reuse.library or c.suffix not in reuse.raw:
                raise BeltError(f"the saved measurement has no corner {c.suffix} of "
                                f"{reuse.library}", str(c.path))
            sims_of[n] = _split(c, plans[n], seqs[n][0], reuse.raw[c.suffix])
    names = sorted({x.arc.cell for si, _, _, _ in sims_of for x in si} |
                   {lk.cell for _, sl, _, _ in sims_of for lk in sl} |
                   {t.cell for _, _, st, _ in sims_of for t in st} |
                   {s.name for _, _, _, ss in sims_of for s in ss})
    if reuse is not None:
        netlists, models = reuse.netlists, reuse.models
        missing = [n for n in names if n not in netlists] + \
            sorted({c.section for c, so in zip(corners, sims_of)
                    if any(so) and c.section not in models})
        if missing:
            raise BeltError(f"the saved measurement has no netlist or models for {missing}")
    else:
        gds = Path(gds) if gds else build_gds(work / "gds")
        netlists = extract(gds, names, work / "extract")
        devices = netlist_devices(netlists)
        models = {sec: reduced_models(sec, devices, work / "models" / f"{sec}.spice")
                  for sec in sorted({c.section for c in corners})}
    t_ext = time.monotonic() - t0
    workers = cpus or tools.nproc()
    todo = [n for n, so in enumerate(sims_of) if any(so)]
    with ThreadPoolExecutor(max(1, min(workers, len(corners)))) as ex:
        futs = {n: ex.submit(simulate, corners[n], sims_of[n][0], sims_of[n][1], sims_of[n][3],
                             netlists, models[corners[n].section],
                             work / "sim" / corners[n].suffix, gmin, leakage_only,
                             sims_of[n][2]) for n in todo}
        sims = {n: f.result() for n, f in futs.items()}
    empty = ({}, {}, {}, {"t_sim": 0.0, "tstop": 0.0, "window": 0.0, "circuits": {}})
    rows, covered, uncovered, t_sims, raw, t_circ = [], {}, {}, [], {}, {}
    for n, c in enumerate(corners):
        insts, leaks, nothing, unc, extra = plans[n]
        sq, sunc = seqs[n]
        got, cur, sm, st = sims.get(n, empty)
        if reuse is not None:             # the saved values, then this run's own
            _, _, _, got0, cur0, _, sm0, _ = reuse.raw[c.suffix]
            whole = {s.name for s in sims_of[n][3] if s.only is None}
            got, cur = {**got0, **got}, {**cur0, **cur}
            sm = {s.name: (sm.get(s.name, []) if s.name in whole else
                           sm0[s.name] + sm.get(s.name, [])) for s in sq}
        rows += compare(c, insts, leaks, got, cur, extra)
        rows += remeasure_seq.compare(c, sq, sm, sys.modules[__name__])
        raw[c.suffix] = (c, insts, leaks, got, cur, sq, sm, extra)
        covered[c.suffix] = {m: "measured" for m in {x.arc.cell for x in insts} |
                             {lk.cell for lk in leaks} | {t.cell for t in extra.ties} |
                             {s.name for s in sq}}
        covered[c.suffix].update(nothing)
        uncovered[c.suffix] = {**unc, **sunc}
        t_sims.append(st["t_sim"])
        for name, sec in st["circuits"].items():
            key = ("comb" if name == "comb" else "leak op" if name.startswith("leak_") else
                   "tie op" if name.startswith("tie_") else
                   "seq op" if re.search(r"_op\d+$", name) else name.rsplit("_", 1)[-1])
            t_circ.setdefault(key, []).append(sec)
    expected = library_corners(corners)
    rows += corner_limit_rows(rows, expected)
    stats = {"t_extract": t_ext, "t_sim": t_sims, "t_total": time.monotonic() - t0,
             "cpus": workers, "sessions": len(todo),
             "points": sum(len(so[0]) for so in sims_of),
             "leak_states": sum(len(so[1]) for so in sims_of),
             "seq_cells": sum(len(so[3]) for so in sims_of), "t_circuits": t_circ,
             "files": len(corners), "reused": reuse is not None,
             "all_points": sum(len(p[0]) for p in plans)}
    res = Result(rows, covered, uncovered, stats, plan_lines(corners, plans, seqs), raw)
    if reuse is None and not leakage_only:
        lib = corners[0].name.rsplit("__", 1)[0]
        saved = Saved(lib, raw, netlists, models)
        work.mkdir(parents=True, exist_ok=True)
        tmp = work / "measured.pickle.tmp"
        tmp.write_bytes(pickle.dumps(saved))
        tmp.replace(work / "measured.pickle")
    return res


def library_corners(corners):
    """The corner suffixes of the library the files belong to: its files in lib/ (by the
    library name the files carry), or the files' own corners when lib/ has none."""
    lib = corners[0].name.rsplit("__", 1)[0] if corners else LIBRARY
    have = sorted(Path(p).name[len(lib) + 2:-4] for p in (ROOT / "lib").glob(f"{lib}__*.lib"))
    return have or sorted({c.suffix for c in corners})


def load_saved(path):
    """The Saved measurement of a run (work/measured.pickle of `belt remeasure`)."""
    try:
        saved = pickle.loads(Path(path).read_bytes())
    except (OSError, pickle.UnpicklingError, EOFError, AttributeError) as e:
        raise BeltError(f"cannot read a saved measurement: {e}", str(path))
    if not isinstance(saved, Saved):
        raise BeltError("not a saved measurement of `belt remeasure`", str(path))
    return saved


def recompare(lib_file, res, work=None):
    """Rows of another Liberty file of a corner already simulated in `res` (e.g. a damaged
    copy), compared with the saved values (run(..., reuse=)); a BeltError when any of its
    cells would need a simulation of its own."""
    c = read_corner(lib_file)
    if c.suffix not in res.raw:
        raise BeltError(f"corner {c.suffix} was not simulated", str(lib_file))
    saved = Saved(c.name.rsplit("__", 1)[0], res.raw, {}, {})
    from . import remeasure_seq
    sim = _split(c, plan(c), remeasure_seq.plan(c, sys.modules[__name__])[0],
                 res.raw[c.suffix])
    if any(sim):
        raise BeltError(f"{sum(map(len, sim))} item(s) differ from the simulated ones "
                        "(points, stimuli or undecided checks): simulate them", str(lib_file))
    r = run([lib_file], work=work or WORK / "recompare", reuse=saved)
    return [row for row in r.rows if row.corner != "all"]


def plan_lines(corners, plans, seqs):
    """The printed list of what is re-measured."""
    from . import remeasure_seq
    out = []
    for c, (insts, leaks, nothing, unc, extra), (sq, sunc) in zip(corners, plans, seqs):
        out.append(f"{c.path.name}: model section {c.section}, {c.vdd:g} V, {c.temp:g} C "
                   f"(read from the file header)")
        by_cell = {}
        for x in insts:
            if x.bare:
                by_cell.setdefault(x.arc.cell, []).append(
                    f"{x.arc.related} (no arc, {BARE_SLEW * 1e9:g} ns ramp): pin_cap")
                continue
            slew, load = x.point()
            by_cell.setdefault(x.arc.cell, []).append(
                f"{x.arc.output}<-{x.arc.related} ({slew:g}, {load:g}): " + "+".join(x.what))
        for a in {(x.arc.cell, x.arc.output, x.arc.related) for x in insts if not x.bare}:
            by_cell.setdefault(a[0], []).append(f"{a[1]}<-{a[2]} timing_sense")
        for t in extra.ties:
            by_cell.setdefault(t.cell, []).append(
                f"{t.output} max_capacitance (R_out at {TIE_I * 1e6:g} uA)")
        for lk in leaks:
            by_cell.setdefault(lk.cell, []).append(f"leakage {lk.when or '(always)'}")
        for cell, items in sorted(by_cell.items()):
            out.append(f"  {cell}: " + "; ".join(items))
        out += remeasure_seq.plan_lines(c, sq)
        for cell, why in sorted(nothing.items()):
            out.append(f"  {cell}: nothing to re-measure ({why})")
        for cell, why in sorted({**unc, **sunc}.items()):
            out.append(f"  {cell}: NOT COVERED ({why})")
    return out


def report(res):
    lines = ["What is re-measured (slew, load in Liberty units):", *res.plan_text, "",
             "Tolerances (|Liberty - measured| <= max(rel x |measured|, floor)):"]
    for q, (rel, floor, why) in TOLERANCES.items():
        lines.append(f"  {q}: {rel:.0%}, floor {floor:g} -- {why}")
    by_q = {}
    for r in res.rows:
        d = by_q.setdefault(r.quantity, [0, 0, None])
        d[0] += 1
        d[1] += not r.ok
        if math.isfinite(r.dev) and (d[2] is None or abs(r.dev) > abs(d[2].dev)):
            d[2] = r
    lines.append("")
    for q, (n, bad, worst) in by_q.items():
        if q == "constraint":
            lines.append(f"{q}: {n} transients (setup/hold: table + margin must pass, table - "
                         f"margin fail), {bad} wrong")
            continue
        if q in ("timing_sense", "max_capacitance"):
            lines.append(f"{q}: {n} verdicts ({'per arc: the simulated direction' if q == 'timing_sense' else 'per arc and corner, and per output at the binding corner over the corner files'}), {bad} wrong")
            continue
        if q == "pulse_width":
            lines.append(f"{q}: {n} transients (min_pulse_width: table + margin must pass, "
                         f"table - margin fail where that pulse is no shorter than its ramp), "
                         f"{bad} wrong")
            continue
        lines.append(f"{q}: {n} compared, {bad} outside the limit; largest deviation "
                     + (worst.text() if worst else "-"))
    s = res.stats
    if s.get("reused"):
        lines.append(f"reused the saved run's values where these files ask for the same points "
                     f"and stimuli; simulated here: {s['points']} of {s['all_points']} transient "
                     f"instances, {s['leak_states']} leakage states, {s['seq_cells']} sequential "
                     "cells")
    lines.append(f"{s['sessions']} corner files simulated (two ngspice sessions each, reduced models: the "
                 f"transients, then the leakage operating points), "
                 f"{s['points']} combinational transient instances, {s['leak_states']} leakage "
                 f"states, {s['seq_cells']} sequential cells (one-instance transient circuits "
                 f"hi, lo, top, con, leak and, with the clock pin's energy in the file, pwr; one "
                 f"operating-point circuit per leakage state); "
                 f"{s['cpus']} CPUs; build + extract {s['t_extract']:.1f} s, sessions "
                 f"{min(s['t_sim']):.1f}-{max(s['t_sim']):.1f} s, total {s['t_total']:.1f} s")
    lines.append("ngspice analysis time per circuit and session (min-max s): " + ", ".join(
        f"{k} {min(v):.1f}-{max(v):.1f}" for k, v in sorted(s["t_circuits"].items())))
    for r in res.failures:
        lines.append("MISMATCH " + r.text())
    n_files = s.get("files", len(res.covered))
    for q in TOLERANCES:       # where each kind of mismatch sits (a writer fault: every file)
        at = sorted({r.corner for r in res.failures if r.quantity == q and r.corner != "all"})
        if at:
            lines.append(f"mismatched {q} in {len(at)} of {n_files} corner files: "
                         + ("all" if len(at) == n_files else " ".join(at)))
    bad = sorted({r.corner for r in res.failures if r.corner != "all"})
    lines.append(f"corner files with a mismatch: {len(bad)} of {n_files}"
                 + (": " + " ".join(bad) if bad else ""))
    for corner, unc in res.uncovered.items():
        for cell, why in unc.items():
            lines.append(f"NOT COVERED {corner} {cell}: {why}")
    return "\n".join(lines)


def cmd_remeasure(a):
    from .netlist import write_atomic
    from .signoff import corner_of, coverage_gaps
    tools.pin_cpus(a.cpus)
    libs = a.lib
    if a.lib_dir:
        libs = sorted(Path(a.lib_dir).glob("*.lib"))
        if not libs:
            raise BeltError("no *.lib files", a.lib_dir)
    reuse = load_saved(a.reuse) if a.reuse else None
    res = run(libs or None, a.gds, Path(a.work), reuse=reuse)
    gaps = coverage_gaps(res.covered, {corner_of(p) for p in libs} if libs else True)
    text = report(res) + "".join(f"\nCOVERAGE {g}" for g in gaps)
    bad = res.failures or any(res.uncovered.values()) or gaps
    text += f"\nremeasure: {'FAIL' if bad else 'PASS'}\n"
    print(text, end="")
    write_atomic(Path(a.work) / "report.txt", text)
    return 1 if bad else 0


def add_commands(sub):
    s = sub.add_parser("remeasure", help="re-measure every Liberty quantity class independently")
    s.add_argument("--lib", nargs="+", help="Liberty files (default: every lib/*.lib)")
    s.add_argument("--lib-dir", help="every *.lib file of this folder (in place of --lib)")
    s.add_argument("--reuse", metavar="PICKLE",
                   help="compare with the saved measurement of an earlier run of the same "
                        "layouts (its work/measured.pickle) where the files ask for the same "
                        "points; simulate only the other cells")
    s.add_argument("--gds", help="library GDS (default: built from the spec)")
    s.add_argument("--work", default=str(WORK))
    s.add_argument("--cpus", help="run on these CPUs only, e.g. 0,1")
    s.set_defaults(func=cmd_remeasure)
