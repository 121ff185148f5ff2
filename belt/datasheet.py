"""Characterized views: Liberty per corner and per-cell datasheets, from ngspice runs on the
Magic C-extracted layouts (belt.characterize engine, models loaded once per session).

The library is rebuilt from the spec (GDS, extraction) on every run; the ngspice results are
cached under build/liberty/ keyed on the deck text, which holds the extracted netlists, so a
layout change always reruns the simulations and an unchanged layout reuses them.
"""
import fcntl
import hashlib
import json
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass, replace
from pathlib import Path

from . import LIBRARY, cell_name
from . import characterize as ch
from . import views
from .errors import BeltError
from .postlayout import canonical

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "liberty"
SPEC = ROOT / "cells" / "belt.prs"
CONFIG = ROOT / "configs" / "sky130.conf"
LEF = ROOT / "lib" / f"{LIBRARY}.lef"
# corner name -> (engine corner, Liberty suffix)
CORNERS = {
    "tt": (ch.CORNERS["tt"], "tt_025C_1v80"),
    "ss": (ch.CORNERS["ss"], "ss_100C_1v60"),
    "ff": (ch.Corner("ff", "ff", 1.95, -40.0), "ff_n40C_1v95"),
}
DEFAULT_CORNERS = ("tt", "ss", "ff")
SETTLE_PER_F = 5e4               # window after the ramp: 1 ns + 50 ns per pF of load
CHECK_TOL = 0.10                 # re-simulated arc vs table (relative)
NS, PF, PJ, NW = 1e-9, 1e-12, 1e-12, 1e-9


def lib_path(corner):
    return ROOT / "lib" / f"{LIBRARY}__{CORNERS[corner][1]}.lib"


# ---------------------------------------------------------------- benches
@dataclass(frozen=True)
class NLDM(ch.Load):
    """A table point: characterize.Load plus the input charge of each edge. `pad` moves the
    session's end time only (see run_one)."""
    pad: float = 0.0

    @property
    def tstop(self):
        return self.t0 + 2 * self.half + self.pad

    def reduce(self, cell, corner, m):
        d = super().reduce(cell, corner, m)
        d.update(cin_r=m["qin_r"] / corner.vdd, cin_f=-m["qin_f"] / corner.vdd)
        return d


def nldm(slew, load):
    """Table point bench (SI units); the window lets the largest load settle."""
    return NLDM(slew=slew, cload=load, half=slew / (ch.SLEW_HI - ch.SLEW_LO) + 1e-9
                + SETTLE_PER_F * load)


@dataclass(frozen=True)
class Static(ch.Bench):
    """Leakage: the cell's inputs held at `level`, supply current at the DC operating point."""
    level: int = 0
    half: float = 0.05e-9

    @property
    def name(self):
        return f"dc{self.level}"

    def deck(self, j, cell, corner):
        v = corner.vdd
        nets = {"VPWR": f"{j}_vp", "VPB": f"{j}_vp", "VGND": "0", "VNB": "0"}
        nets.update({p.upper(): f"{j}_a" for p in cell.inputs})
        nets.update({p.upper(): f"{j}_o{k}" for k, p in enumerate(cell.outputs)})
        cards = [f"V{j}_p {j}_vp 0 {v}",
                 f"X{j}_dut " + " ".join(nets[p.upper()] for p in cell.ports) + f" {cell.subckt}"]
        if cell.inputs:
            cards.insert(1, f"V{j}_a {j}_a 0 {v * self.level:g}")
        return cards, self.measures(j, cell, corner)

    def measures(self, j, cell, corner):
        return {"i": (f"find i(V{j}_p) at=0", "supply current at the DC point")}

    def reduce(self, cell, corner, m):
        return {"leak": -m["i"] * corner.vdd}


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
    for sc in scells:
        tt = views.truth_table(sc)
        path, sub, ports = ext[sc.name]
        sim[sc.name] = ch.Cell(sc.short, path, sub, tuple(ports), tuple(sc.inputs),
                               tuple(sc.outputs), tt[sc.outputs[0]] == [1, 0])
    for short, consts in views.PHYSICAL.items():
        name = cell_name(short)
        if name in ext:
            path, sub, ports = ext[name]
            sim[name] = ch.Cell(short, path, sub, tuple(ports), (), tuple(consts), False)
    return scells, sim


def table_jobs(scells, sim):
    """Sessions of one corner: a fixed partition (independent of the core count, so the
    numbers do not depend on it): per load, the logic cells in two halves. Leakage jobs go
    with the smallest load."""
    logic = [sim[c.name] for c in scells]
    sessions = []
    for load in views.LIB_LOADS:
        for half in (logic[0::2], logic[1::2]):
            sessions.append([(c, nldm(s * NS, load * PF)) for c in half for s in views.LIB_SLEWS])
    sessions[0] += [(c, Static(level=lv)) for c in logic for lv in (0, 1)]
    return [s for s in sessions if s]


PADS = (0.0, 0.0137e-9, 0.0291e-9, 0.0433e-9)


def _jobs_key(corner, jobs, pad):
    h = hashlib.sha256(repr((corner, pad)).encode())
    for c, b in jobs:
        h.update(repr((c.label, c.subckt, b)).encode())
        h.update(ch.subckt_text(c.netlist, c.subckt).encode())
    return h.hexdigest()


def run_one(corner, jobs, wd, cache=True):
    """run_session, robust to ngspice's end-point failure: with some end times the last step
    shrinks to ~1e-23 s and ngspice aborts with "Timestep too small" at t = tstop (measured:
    about 4 in 10 end times fail on one table point). The session is rerun with the end time
    moved by a few ps (PADS; every measurement window stays as it was); decks known to fail are
    remembered in <wd>/failed.json, so a cached rerun does not run them again."""
    wd = Path(wd)
    wd.mkdir(parents=True, exist_ok=True)
    known = wd / "failed.json"
    failed = set(json.loads(known.read_text())) if cache and known.exists() else set()
    last = None
    for pad in PADS:
        padded = [(c, replace(b, pad=pad) if isinstance(b, NLDM) else b) for c, b in jobs]
        key = _jobs_key(corner, padded, pad)
        if key in failed:
            continue
        try:
            return ch.run_session(corner, padded, wd, cache, threads=1, isolate=False)
        except ch.SimFailed as e:
            if "timestep too small" not in str(e).lower():
                raise
            last = e
            failed.add(key)
            known.write_text(json.dumps(sorted(failed)))
    raise last or BeltError(f"corner {corner.name}: every end time failed before ({known})")


def run_sessions(tasks, cache=True):
    """tasks: [(corner, jobs, workdir)] -> [Session], nproc single-threaded ngspice at a time."""
    with ThreadPoolExecutor(max(1, ch.cpus())) as ex:
        futs = [ex.submit(run_one, c, jobs, wd, cache) for c, jobs, wd in tasks]
        return [f.result() for f in futs]


def characterize_library(corners=DEFAULT_CORNERS, work=WORK, cache=True, spec=SPEC,
                         config=CONFIG):
    """-> (spec cells, sim cells, {corner: {(label, bench): numbers}}, stats)."""
    work = Path(work)
    t0 = time.monotonic()
    with _locked(work):
        scells, sim = extracted_library(work, spec, config)
        t_ext = time.monotonic() - t0
        sessions = table_jobs(scells, sim)
        tasks = [(CORNERS[c][0], jobs, work / "sim" / c / f"s{k}")
                 for c in corners for k, jobs in enumerate(sessions)]
        done = run_sessions(tasks, cache)
    res = {c: {} for c in corners}
    for (corner, _, _), s in zip(tasks, done):
        res[corner.name].update(s.results)
    stats = {"t_extract": t_ext, "t_total": time.monotonic() - t0, "sessions": len(tasks),
             "jobs": sum(len(j) for _, j, _ in tasks), "cached": sum(s.cached for s in done),
             "t_load": [s.t_load for s in done], "t_sim": [s.t_sim for s in done],
             "t_wall": [s.t_wall for s in done], "cpus": ch.cpus()}
    return scells, sim, res, stats


# ---------------------------------------------------------------- Liberty text
def _grid(res, label, key, f=lambda r, load: r):
    return [[f(res[(label, nldm(s * NS, l * PF).name)][key], l * PF) for l in views.LIB_LOADS]
            for s in views.LIB_SLEWS]


MID = (3, 3)                     # table point whose input charge gives the pin capacitance


def liberty_text(corner, scells, sim, res, lef=LEF):
    """Liberty of one corner from the simulation results."""
    eng, suffix = CORNERS[corner]
    v = eng.vdd
    macros = views.lef_macros(lef)
    groups = []

    def area(name):
        if name not in macros:
            raise BeltError(f"cell {name} has no MACRO in the LEF (run `make lef`)", str(lef))
        w, h = macros[name]["size"]
        return w * h
    for sc in scells:
        c = sim[sc.name]
        out, inp = c.outputs[0], c.inputs[0]
        timing = {k: _grid(res, c.label, q, lambda r, _: r / NS) for k, q in (
            ("cell_rise", "tplh"), ("cell_fall", "tphl"), ("rise_transition", "trise"),
            ("fall_transition", "tfall"))}
        # internal energy = supply energy of the transition minus the load's C V^2 / 2
        energy = tuple(_grid(res, c.label, q, lambda r, cl: (r - cl * v * v / 2) / PJ)
                       for q in ("e_rise", "e_fall"))
        mid = res[(c.label, nldm(views.LIB_SLEWS[MID[0]] * NS, views.LIB_LOADS[MID[1]] * PF).name)]
        lk = [(f"!{inp}", res[(c.label, "dc0")]["leak"] / NW),
              (inp, res[(c.label, "dc1")]["leak"] / NW)]
        tt = views.truth_table(sc)[out]
        pins = views.logic_pins(
            [inp], out, views.liberty_function(sc.inputs, tt),
            {inp: "negative_unate" if c.inverting else "positive_unate"},
            {inp: (mid["cin_r"] / PF, mid["cin_f"] / PF)}, {inp: timing}, {inp: energy})
        groups.append(views.liberty_cell(sc.name, area(sc.name), macros[sc.name]["pins"], pins,
                                         (sum(x for _, x in lk) / len(lk), lk)))
    for short, consts in views.PHYSICAL.items():
        name = cell_name(short)
        if name not in macros:
            continue
        pins = [(o, ['direction : "output";', f'function : "{val}";',
                     'related_power_pin : "VPWR";', 'related_ground_pin : "VGND";'], [])
                for o, val in consts.items()]
        groups.append(views.liberty_cell(name, area(name), macros[name]["pins"], pins,
                                         dont_use=not consts))
    s0, s1, l0, l1 = views.LIB_SLEWS[0], views.LIB_SLEWS[-1], views.LIB_LOADS[0], views.LIB_LOADS[-1]
    comment = [
        f"{LIBRARY} corner {corner}: {eng.lib.name} section {eng.section}, {v:.2f} V, {eng.temp:g} C.",
        "Written by `belt liberty` (belt/datasheet.py); do not edit, regenerate with `make liberty`.",
        "NLDM from ngspice on the Magic C-extracted layouts (cthresh 0, no R), built from cells/belt.prs.",
        f"Tables: input transition {s0:g}-{s1:g} ns (ideal ramp, 20-80 %) x load {l0:g}-{l1:g} pF, "
        f"{len(views.LIB_SLEWS)}x{len(views.LIB_LOADS)}.",
        "Delays 50 %-50 %; transitions 20-80 % (slew_derate_from_library 1).",
        "Internal energy (pJ) = energy from the cell's VPWR during the transition minus C_load V^2 / 2.",
        f"Pin capacitance = input charge per swing / VDD at {views.LIB_SLEWS[MID[0]]:g} ns, "
        f"{views.LIB_LOADS[MID[1]]:g} pF (Miller included).",
        "Leakage (nW) = VPWR power at the DC operating point per input state, logic cells only."]
    return views.library_liberty(f"{LIBRARY}__{suffix}", (suffix, v, eng.temp), groups, comment)


def write_liberty(corners=DEFAULT_CORNERS, out_dir=ROOT / "lib", work=WORK, cache=True):
    """Characterize and write one Liberty per corner -> ({corner: path}, stats)."""
    from .netlist import write_atomic
    scells, sim, res, stats = characterize_library(corners, work, cache)
    paths = {}
    for c in corners:
        paths[c] = Path(out_dir) / lib_path(c).name
        write_atomic(paths[c], liberty_text(c, scells, sim, res[c]))
    return paths, stats


# ---------------------------------------------------------------- re-simulation check
def check_points(scells, interp):
    """One arc per cell, rotating over the table: an inner table point, or the middle of a
    table square (bilinear interpolation). Squares of the slowest-slew row are left out: there
    the inverters' delays cross zero (the output moves before the input reaches 50 %) and a
    relative error is meaningless (measured: up to 3.6 ps, the only squares above 10 %)."""
    s, l = views.LIB_SLEWS, views.LIB_LOADS
    pts = {}
    for k, sc in enumerate(scells):
        if interp:
            i, j = k % (len(s) - 2), (3 * k) % (len(l) - 1)
            pts[sc.name] = ((s[i] + s[i + 1]) / 2, (l[j] + l[j + 1]) / 2)
        else:
            pts[sc.name] = (s[1 + k % (len(s) - 2)], l[1 + (3 * k) % (len(l) - 2)])
    return pts


def resimulate(corner, points, work, spec=SPEC, config=CONFIG):
    """Fresh simulation (no cache) of {cell: (slew ns, load pF)} -> {cell: {kind: value ns}}."""
    work = Path(work)
    with _locked(work):
        scells, sim = extracted_library(work, spec, config)
        jobs = [(sim[n], nldm(s * NS, l * PF)) for n, (s, l) in points.items()]
        sess = run_one(CORNERS[corner][0], jobs, work / "sim" / corner, cache=False)
    out = {}
    for (c, b) in jobs:
        r = sess.results[(c.label, b.name)]
        out[cell_name(c.label)] = {k: r[q] / NS for k, q in (
            ("cell_rise", "tplh"), ("cell_fall", "tphl"), ("rise_transition", "trise"),
            ("fall_transition", "tfall"))}
    return out


def compare(lib_file, points, measured, tol=CHECK_TOL):
    """Mismatches (text lines) between a Liberty file's interpolated tables and measurements."""
    lib = views.read_liberty(Path(lib_file).read_text(), str(lib_file))
    arcs = views.lib_arcs(lib)
    bad = []
    for name, (s, l) in points.items():
        arc = [d for (c, _, _), d in arcs.items() if c == name and "cell_rise" in d]
        if not arc:
            bad.append(f"{name}: no timing arc in {lib_file}")
            continue
        for kind, m in measured[name].items():
            t = views.interpolate(arc[0][kind], s, l)
            if abs(t - m) > tol * abs(m):
                bad.append(f"{name} {kind} at {s:g} ns, {l:g} pF: table {t:.4g} ns, "
                           f"simulated {m:.4g} ns ({(t - m) / m:+.0%})")
    return bad


# ---------------------------------------------------------------- datasheets
DOCS = ROOT / "docs" / "datasheets"
PNG_SIZE = (320, 420)            # px; a cell picture stays well under 50 KB


def rated(sc):
    """The sizing search's rated-load bench: 100 ps ramp into drive x 10 fF (reports/sizing.md)."""
    from .sizing import C_PER_DRIVE, SLEW_IN
    drive = int(sc.short.rsplit("_", 1)[1])
    return ch.Load(slew=SLEW_IN, cload=drive * C_PER_DRIVE)


def kit_extracted(names, work):
    """The kit cells `names`, C-extracted from the kit GDS -> {name: characterize.Cell}."""
    from . import extract
    from .lvs import kit_paths
    ext = extract.extract_cells(kit_paths()[0], names, "c", work / "kit")
    for path, _, _ in ext.values():
        canonical(path)
    return {n: ch.cells_from(p, [sub], label="hd:{}")[0] for n, (p, sub, _) in ext.items()}


def fo4_data(corners=("tt", "ss"), work=WORK, cache=True):
    """FO4 of our extracted cells and of the kit's nearest cells (extracted), plus our rated
    load bench; one session per corner. -> (spec cells, sim, pairs, {corner: results})"""
    work = Path(work)
    with _locked(work):           # held while simulating: other processes re-extract here
        scells, sim = extracted_library(work)
        ours = [sim[c.name] for c in scells]
        kit_cdl = ch.kit_cells()
        near = {c.label: ch.nearest_kit(c, kit_cdl) for c in ours}
        kit = kit_extracted(sorted({k.subckt for k in near.values() if k}), work)
        pairs = [(c, kit[near[c.label].subckt] if near[c.label] else None) for c in ours]
        jobs = [(c, ch.FO4()) for c in ours] + [(k, ch.FO4()) for k in dict.fromkeys(
            k for _, k in pairs if k)] + [(sim[sc.name], rated(sc)) for sc in scells]
        with ThreadPoolExecutor(len(corners)) as ex:
            futs = {c: ex.submit(run_one, CORNERS[c][0], jobs, work / "fo4" / c, cache)
                    for c in corners}
            res = {c: f.result().results for c, f in futs.items()}
    return scells, sim, pairs, res


def output_widths(cell):
    """(total nfet W, total pfet W) um of the devices on the output net (extracted netlist)."""
    wn = wp = 0.0
    out = cell.outputs[0]
    for card in ch.read_subckts(cell.netlist)[cell.subckt.lower()].body:
        tok = card.split()
        if card[:1] in "xX" and len(tok) > 5 and out in (tok[1], tok[3]) and "fet" in tok[5]:
            w = float(dict(kv.split("=", 1) for kv in tok[6:] if "=" in kv)["w"])
            if "nfet" in tok[5]:
                wn += w
            else:
                wp += w
    return wn, wp


def fo4_from_tables(arc, fo4):
    """(tpLH + tpHL) / 2 the Liberty tables give at the FO4 bench's point: its measured input
    slew and 4 x its measured input capacitance (s)."""
    s, load = fo4["slew_in"] / NS, 4 * fo4["cin"] / PF
    return (views.interpolate(arc["cell_rise"], s, load) +
            views.interpolate(arc["cell_fall"], s, load)) / 2 * NS


def _ps(x):
    return f"{x * 1e12:.1f}"


def datasheet_md(sc, cell, kit, res, libs, macros):
    """Markdown datasheet of one logic cell."""
    from .sizing import BALANCE
    name, out, inp = sc.name, cell.outputs[0], cell.inputs[0]
    w, h = macros[name]["size"]
    arcs = {c: views.lib_arcs(lib)[(name, out, inp)] for c, lib in libs.items()}
    pins = {c: next(p for p in next(g for g in lib.find("cell") if g.args[0] == name).find("pin")
                    if p.args[0] == inp) for c, lib in libs.items()}
    func = views.liberty_function(sc.inputs, views.truth_table(sc)[out])
    md = [f"# {sc.short}", "", f"`{name}`: {out} = {func}. Spec (`cells/belt.prs`): "
          f"`{sc.text.split(':', 1)[1].split('#')[0].strip()}`", "",
          f"![layout of {sc.short}]({sc.short}.png)", "",
          f"Area {w * h:.4g} um2 ({w:.2f} x {h:.2f} um, {round(w / views.SITE[1])} sites of "
          f"{views.SITE[0]}).", "", "## Pins", "",
          "| pin | direction | " + " | ".join(f"C {c} rise / fall fF" for c in libs) + " |",
          "|---|---|" + "---|" * len(libs),
          f"| {inp} | input | " + " | ".join(
              f"{float(p.attrs['rise_capacitance']) * 1e3:.2f} / "
              f"{float(p.attrs['fall_capacitance']) * 1e3:.2f}" for p in pins.values()) + " |",
          f"| {out} | output | " + " | ".join("-" for _ in libs) + " |",
          "| VPWR, VGND | supply, ground (met1 rails) |" + " |" * len(libs),
          "| VPB, VNB | nwell, pwell bias |" + " |" * len(libs), "",
          "## FO4, ours beside the kit's nearest cell", "",
          "Both C-extracted (Magic, cthresh 0, no R) and simulated on the same bench "
          "(`belt.characterize.FO4`: the cell drives 4 copies of itself, its input comes from a "
          "copy of itself). Delays 50 %-50 %, transitions 20-80 %, E = energy per output "
          "transition from the cell's own supply (load charging included).", "",
          "Last column: the same FO4 read from our Liberty tables at the bench's measured input "
          "slew and 4 x Cin (bilinear, as STA does).", "",
          "| corner | cell | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | "
          "Liberty FO4 ps |", "|---|---|---|---|---|---|---|---|---|---|"]
    for c, r in res.items():
        for who, lab in ((cell, sc.short), (kit, kit.label if kit else None)):
            if who is None:
                continue
            d = r[(who.label, "fo4")]
            lib = _ps(fo4_from_tables(arcs[c], d)) if who is cell else "-"
            md.append(f"| {c} | {lab} | {_ps(d['fo4'])} | {_ps(d['tplh'])} | {_ps(d['tphl'])} | "
                      f"{_ps(d['trise'])} | {_ps(d['tfall'])} | {d['energy'] * 1e15:.1f} | "
                      f"{d['cin'] * 1e15:.2f} | {lib} |")
    wn, wp = output_widths(cell)
    d = res["tt"][(cell.label, "fo4")]
    b = rated(sc)
    rb = res["tt"][(cell.label, b.name)]
    tp = (rb["tplh"] + rb["tphl"]) / 2
    skew, rf = abs(rb["tplh"] - rb["tphl"]) / tp, abs(rb["trise"] - rb["tfall"]) / (
        (rb["trise"] + rb["tfall"]) / 2)
    clk = sc.short.startswith("clk")
    ok = skew <= BALANCE and rf <= BALANCE
    md += ["", "## Balance and P/N", "",
           f"- P/N measured on the layout: output-stage Wp / Wn = {wp:.2f} / {wn:.2f} um = "
           f"**{wp / wn:.2f}** (devices on {out} in the extracted netlist).",
           f"- Delay ratio at FO4, tt: tpHL / tpLH = {_ps(d['tphl'])} / {_ps(d['tplh'])} = "
           f"**{d['tphl'] / d['tplh']:.2f}** (1 = balanced; < 1: the pull-down is faster).",
           f"- Rated-load bench (tt, {b.slew * 1e12:g} ps input ramp, {b.cload * 1e15:g} fF): "
           f"tpLH / tpHL {_ps(rb['tplh'])} / {_ps(rb['tphl'])} ps, skew "
           f"|tpLH - tpHL| / tp = {skew:.1%}; rise / fall {_ps(rb['trise'])} / "
           f"{_ps(rb['tfall'])} ps, |rise - fall| / mean = {rf:.1%}.",
           (f"- Balance target (clock cell, reports/sizing.md): both <= {BALANCE:.0%}: "
            f"**{'met' if ok else 'NOT met'}**." if clk else
            f"- Balance target: none (inv/buf are sized for delay, reports/sizing.md); against "
            f"the clock cells' {BALANCE:.0%} it would be {'met' if ok else 'not met'}.")]
    s_i = [0, 2, 3, 4, 6]
    md += ["", "## Delay tables (Liberty)", "",
           "cell_rise / cell_fall in ps from `lib/*.lib` (ideal input ramp, 20-80 % transition "
           "in ns down, load in pF across; subset of the 7x7 table).", ""]
    for c, a in arcs.items():
        i1, i2, rise = a["cell_rise"]
        fall = a["cell_fall"][2]
        md += [f"**{c}**", "", "| slew \\ load | " + " | ".join(f"{x:g}" for x in i2) + " |",
               "|---|" + "---|" * len(i2)]
        md += [f"| {i1[i]:g} | " + " | ".join(f"{rise[i][j] * 1e3:.1f} / {fall[i][j] * 1e3:.1f}"
                                              for j in range(len(i2))) + " |" for i in s_i]
        md.append("")
    a = arcs["tt"]
    i, j = MID
    md += ["## Energy", "",
           f"Liberty internal energy at tt, {views.LIB_SLEWS[i]:g} ns, {views.LIB_LOADS[j]:g} pF: "
           f"rise {a['rise_power'][2][i][j] * 1e3:.2f} fJ, fall {a['fall_power'][2][i][j] * 1e3:.2f}"
           f" fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.", ""]
    return "\n".join(md)


def write_datasheets(out=DOCS, work=WORK, cache=True, pictures=True):
    """docs/datasheets/<cell>.md (+ .png) and an index; needs lib/*.lib of tt and ss."""
    from .netlist import write_atomic
    from .verify import pictures as draw
    libs = {}
    for c in ("tt", "ss"):
        p = lib_path(c)
        if not p.is_file():
            raise BeltError(f"no Liberty for corner {c}: run `belt liberty` first", str(p))
        libs[c] = views.read_liberty(p.read_text(), str(p))
    scells, sim, pairs, res = fo4_data(tuple(libs), work, cache)
    macros = views.lef_macros(LEF)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    kit = dict((c.label, k) for c, k in pairs)
    index = ["# sky130_belt_sc_16t datasheets", "",
             "Written by `belt datasheet` (`make datasheets`) from the extracted layouts, "
             "`lib/*.lib` and the FO4 bench; layout pictures rendered with the kit's layer colours.",
             "", "| cell | function | area um2 | FO4 tt ps | kit cell | kit FO4 tt ps |",
             "|---|---|---|---|---|---|"]
    paths = []
    for sc in scells:
        c = sim[sc.name]
        paths.append(out / f"{sc.short}.md")
        write_atomic(paths[-1], datasheet_md(sc, c, kit[c.label], res, libs, macros))
        k = kit[c.label]
        w, h = macros[sc.name]["size"]
        index.append(f"| [{sc.short}]({sc.short}.md) | "
                     f"{views.liberty_function(sc.inputs, views.truth_table(sc)[c.outputs[0]])} | "
                     f"{w * h:.4g} | {_ps(res['tt'][(c.label, 'fo4')]['fo4'])} | "
                     f"{k.label if k else '-'} | "
                     f"{_ps(res['tt'][(k.label, 'fo4')]['fo4']) if k else '-'} |")
    index += ["", "Physical cells (no timing; `dont_use` except the tie cells):", "",
              "| cell | area um2 | Liberty |", "|---|---|---|"]
    for short, consts in views.PHYSICAL.items():
        name = cell_name(short)
        if name in macros:
            w, h = macros[name]["size"]
            what = ", ".join(f'{o} function "{v}"' for o, v in consts.items()) or "dont_use"
            index.append(f"| {short} | {w * h:.4g} | {what} |")
    write_atomic(out / "README.md", "\n".join(index) + "\n")
    if pictures:
        gds = WORK / "gds" / f"{LIBRARY}.gds"
        tmp = WORK / "png"
        for p in draw(gds, [sc.name for sc in scells], tmp, PNG_SIZE):
            (out / (p.stem.split("__")[-1] + ".png")).write_bytes(p.read_bytes())
    return paths


# ---------------------------------------------------------------- commands
def bench_text(stats, corners):
    n = stats["sessions"]
    return (f"belt liberty: {stats['jobs']} ngspice jobs ({len(corners)} corners x "
            f"{n // len(corners)} sessions, each single-threaded, models loaded once per session), "
            f"{stats['cpus']} CPUs, {stats['cached']} of {n} sessions from cache\n"
            f"  build + extract {stats['t_extract']:.2f} s; model load per session "
            f"{min(stats['t_load']):.2f}-{max(stats['t_load']):.2f} s; transient per session "
            f"{min(stats['t_sim']):.1f}-{max(stats['t_sim']):.1f} s (sum {sum(stats['t_sim']):.1f} s)\n"
            f"  total wall {stats['t_total']:.1f} s")


def cmd_liberty(a):
    if a.cpus:
        import os
        try:
            os.sched_setaffinity(0, {int(c) for c in a.cpus.split(",")})
        except (ValueError, OSError) as e:
            raise BeltError(f"--cpus {a.cpus}: {e}")
    if a.bench:
        _, _, _, stats = characterize_library(a.corner, WORK / "bench", cache=False)
        print(bench_text(stats, a.corner))
        return 0
    paths, stats = write_liberty(a.corner, a.out_dir, cache=not a.no_cache)
    for c, p in paths.items():
        print(f"wrote {p}")
    print(bench_text(stats, a.corner))
    return 0


def cmd_datasheet(a):
    paths = write_datasheets(a.out_dir, cache=not a.no_cache, pictures=not a.no_png)
    print(f"wrote {len(paths)} datasheets + README.md in {a.out_dir}")
    return 0


def add_commands(sub):
    s = sub.add_parser("liberty", help="Liberty per corner from the extracted layouts")
    s.add_argument("--corner", nargs="+", default=list(DEFAULT_CORNERS), choices=sorted(CORNERS))
    s.add_argument("--out-dir", default=str(ROOT / "lib"))
    s.add_argument("--no-cache", action="store_true", help="rerun every simulation")
    s.add_argument("--bench", action="store_true",
                   help="time a full uncached characterization (writes nothing in lib/)")
    s.add_argument("--cpus", help="run on these CPUs only, e.g. 0,1")
    s.set_defaults(func=cmd_liberty)
    s = sub.add_parser("datasheet", help="per-cell datasheets (docs/datasheets/) from lib/*.lib")
    s.add_argument("--out-dir", default=str(DOCS))
    s.add_argument("--no-cache", action="store_true", help="rerun the FO4 simulations")
    s.add_argument("--no-png", action="store_true", help="do not redraw the layout pictures")
    s.set_defaults(func=cmd_datasheet)
