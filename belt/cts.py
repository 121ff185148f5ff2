"""Clock tree synthesis trials (`belt cts`): one register-heavy RTL with gated clock
domains (tests/cases/cts/cts_trial.v), synthesized by Yosys onto our library and onto the kit's
sky130_fd_sc_hd, placed, clock-tree synthesized (our clkbufs / the kit's), repaired and routed by
OpenROAD with the same settings on both sides, extracted (OpenRCX) and timed by OpenSTA at tt and
ss. The clock figures of both sides go to reports/cts.md and reports/cts.csv; our routed blocks
are signed off (Magic and KLayout DRC, netgen LVS)."""
import csv
import io
import math
import os
import re
import threading
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, LIBRARY, block, tools
from .errors import BeltError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cts"
OUT = BUILD / "cts"
TOP = "cts_trial"
TIMEOUT = 3600
# trial name -> (WIDTH, DEPTH) of cts_trial.v; flip-flops (DEPTH + 1) x WIDTH + DEPTH + 1
TRIALS = {"ff289": (16, 16), "ff1617": (32, 48)}
SMALL = "ff289"
# sides of a sweep: ours (signed off), the kit's, and the clock-inverter probe (ours, small trial)
SIDES = ("belt", "hd", "probe")
# CTS setting name -> clock_tree_synthesis options beside -root_buf/-buf_list
SETTINGS = {"plain": [], "cluster": ["-sink_clustering_enable"]}
UTIL, DENSITY, CORE_SPACE, THREADS = 50, 0.6, 6.8, 2
PERIOD_NS = 5.0
# cell functions of our library: the kit side is kept to the same ones (synthesis and repair)
FAMILIES = r"(inv|buf|clkinv|clkbuf|nand2|nor2|dfxtp|dlclkp)_\d+"
SYNTH_AVOID = ("clkinv", "clkbuf")   # clock cells stay out of the data path (both sides)


@dataclass
class Side:
    """One library's view of the trial."""
    name: str
    prefix: str          # cell name prefix, e.g. sky130_belt_sc_16t__
    libs: dict           # corner -> Liberty path
    cts_bufs: list       # short names; the last is the root buffer
    tap: str
    fillers: list
    script: str          # tests/cases/cts/<script>

    def cell(self, short):
        return self.prefix + short


def sides():
    fh = block.flow_home()
    hd = fh / "platforms" / "sky130hd"
    kit_ss = tools.pdk_path("libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__ss_100C_1v60.lib")
    return {
        "belt": Side("belt", f"{LIBRARY}__",
                     {"tt": ROOT / "lib" / f"{LIBRARY}__tt_025C_1v80.lib",
                      "ss": ROOT / "lib" / f"{LIBRARY}__ss_100C_1v60.lib"},
                     ["clkbuf_4", "clkbuf_8", "clkbuf_16"], "tap", list(block.FILLERS),
                     "pnr_belt.tcl"),
        "hd": Side("hd", "sky130_fd_sc_hd__",
                   {"tt": hd / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib", "ss": kit_ss},
                   ["clkbuf_4", "clkbuf_8", "clkbuf_16"], "tapvpwrvgnd_1",
                   ["decap_8", "decap_4", "fill_4", "fill_2", "fill_1"], "pnr_hd.tcl"),
    }


def lib_cells(lib):
    """Cell names of a Liberty file."""
    return re.findall(r'^\s*cell\s*\(\s*"?([\w]+)"?\s*\)', Path(lib).read_text(), re.M)


def dont_use(side, lib):
    """Cells of the side kept out of synthesis and repair: on the kit side every cell outside
    our library's functions (FAMILIES); on ours, none beyond the Liberty's own dont_use."""
    if side.name == "belt":
        return []
    keep = re.compile(re.escape(side.prefix) + FAMILIES + "$")
    return [c for c in lib_cells(lib) if not keep.match(c)]


# ---------------------------------------------------------------- synthesis
def synth(side, trial, out):
    """Yosys: cts_trial.v with the trial's WIDTH/DEPTH onto the side's tt Liberty -> netlist."""
    width, depth = TRIALS[trial]
    lib = side.libs["tt"]
    avoid = dont_use(side, lib) + [side.cell(c) + "_*" for c in SYNTH_AVOID]
    du = " ".join(f"-dont_use {c}" for c in avoid)
    tie_hi = f"{side.cell('tiehi')} HI" if side.name == "belt" else f"{side.cell('conb_1')} HI"
    tie_lo = f"{side.cell('tielo')} LO" if side.name == "belt" else f"{side.cell('conb_1')} LO"
    net = out / f"{TOP}.synth.v"
    script = (CASES / "synth.ys").read_text()
    for k, v in {"{LIB}": str(lib), "{GATE}": str(CASES / f"gate_{side.name}.v"),
                 "{DONT_USE}": du, "{WIDTH}": str(width), "{DEPTH}": str(depth),
                 "{TIEHI}": tie_hi, "{TIELO}": tie_lo, "{OUT}": str(net)}.items():
        script = script.replace(k, v)
    (out / "synth.ys").write_text(script)
    net.unlink(missing_ok=True)
    p = tools.run(["yosys", "-q", "-l", str(out / "yosys.log"), "-s", str(out / "synth.ys")],
                  CASES, "yosys", TIMEOUT)
    if p.returncode or not net.is_file():
        raise BeltError(f"yosys failed on the {trial} trial ({side.name}): "
                        f"{(p.stderr or p.stdout).strip()[-300:]} (see {out}/yosys.log)")
    return net


# ---------------------------------------------------------------- place, CTS, route
def place_and_route(side, trial, setting, out, netlist, lef, threads=THREADS):
    """OpenROAD: tests/cases/cts/<side script> (+ flow.tcl) -> parsed results."""
    fh = block.flow_home()
    hd = fh / "platforms" / "sky130hd"
    env = dict(os.environ, OMP_WAIT_POLICY="PASSIVE", BELT_THREADS=str(threads),
               BELT_TLEF=str(hd / "lef" / "sky130_fd_sc_hd.tlef"), BELT_LEF=str(lef),
               BELT_LIB=str(side.libs["tt"]), BELT_VERILOG=str(netlist),
               BELT_SDC=str(CASES / f"{TOP}.sdc"), BELT_TOP=TOP,
               BELT_TRACKS=str(hd / "make_tracks.tcl"), BELT_UTIL=str(UTIL),
               BELT_CORE_SPACE=str(CORE_SPACE), BELT_DENSITY=str(DENSITY),
               BELT_TAP=side.cell(side.tap),
               BELT_TAP_DIST=str(block.tap_distance() if side.name == "belt" else 14),
               BELT_PDN=str(hd / "pdn.tcl"), BELT_SETRC=str(hd / "setRC.tcl"),
               BELT_DONT_USE=" ".join(dont_use(side, side.libs["tt"])),
               BELT_CTS_ROOT=side.cell(side.cts_bufs[-1]),
               BELT_CTS_BUFS=" ".join(side.cell(b) for b in side.cts_bufs),
               BELT_CTS_ARGS=" ".join(SETTINGS[setting]),
               BELT_FILLERS=" ".join(side.cell(f) for f in side.fillers),
               BELT_RCX=str(hd / "rcx_patterns.rules"), BELT_OUT=str(out))
    (out / "drt.rpt").unlink(missing_ok=True)
    t0 = time.monotonic()
    p = tools.run(["openroad", "-exit", "-no_init", str(CASES / side.script)], out, "openroad",
                  TIMEOUT, out / "openroad.log", env)
    r = parse_pnr(p.stdout + p.stderr, f"{side.name} {trial} {setting}", out)
    r["seconds"] = time.monotonic() - t0
    return r


def wire_lengths(path):
    """{net: um} from `report_wire_length -detailed_route -file` (tool net total_wl #pins)."""
    if not Path(path).is_file():
        raise BeltError("openroad wrote no wire lengths", str(path))
    return {_norm(n): float(v) for n, v in
            re.findall(r"^drt:\s+(\S+)\s+(\S+)\s+\d+\s*$", Path(path).read_text(), re.M)}


def parse_pnr(text, what, out):
    """Results of one OpenROAD run from its output."""
    if "BELT_STEP done" not in text:
        err = re.findall(r"^\[ERROR.*$", text, re.M)
        raise BeltError(f"openroad stopped on {what}: "
                        f"{err[-1] if err else 'no result'} (see {out}/openroad.log)")
    steps = [(n, int(t)) for n, t in re.findall(r"^BELT_STEP (\S+) (\d+)$", text, re.M)]
    dbu = int(re.search(r"^BELT_DBU (\d+)", text, re.M)[1])
    insts = [(n, m, *(int(v) / dbu for v in xy)) for n, m, *xy in
             re.findall(r"^BELT_INST (\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text, re.M)]
    return {"drvs": int(re.search(r"^BELT_DRVS (\d+)$", text, re.M)[1]),
            "unrouted": re.findall(r"^BELT_UNROUTED (\S+)$", text, re.M),
            "net_len": wire_lengths(out / "wire_length.txt"),
            "die": tuple(map(float, re.search(r"^BELT_DIE (\S+) (\S+)$", text, re.M).groups())),
            "core": tuple(map(float, re.search(r"^BELT_CORE (\S+) (\S+)$", text, re.M).groups())),
            "insts": insts,
            "cts_cells": {k: re.findall(rf"^\[INFO CTS-{n}\] {k.capitalize()} buffer is (\S+)\.$",
                                        text, re.M)
                          for k, n in (("characterization", "0049"), ("root", "0050"),
                                       ("sink", "0051"))},
            "times": {a[0]: (b[1] - a[1]) / 1000 for a, b in zip(steps, steps[1:])},
            "warnings": Counter(re.findall(r"^\[WARNING (\S+)\]", text, re.M))}


# ---------------------------------------------------------------- the clock network
def pin_directions(lib):
    """{cell: {pin: direction}} of a Liberty file (plain pins; enough for these cells)."""
    text = Path(lib).read_text()
    out = {}
    starts = [(m.start(), m[1]) for m in re.finditer(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', text, re.M)]
    for (a, cell), (b, _) in zip(starts, starts[1:] + [(len(text), None)]):
        body = text[a:b]
        pins = {}
        for m in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
            d = re.search(r'direction\s*:\s*"?(\w+)"?', body[m.end():])
            if d:
                pins[m[1]] = d[1]
        out[cell] = pins
    return out


def _norm(name):
    """One spelling for a net name from Verilog (escaped) and from OpenDB (brackets escaped)."""
    return name.replace("\\", "").strip()


def read_netlist(text):
    """Instances of a flat structural Verilog module -> [(master, name, {pin: net})]."""
    body = text.split(";", 1)[1] if ";" in text else text
    insts = []
    for st in body.split(";"):
        m = re.match(r"\s*(\w+)\s+(\\\S+|\w+)\s*\((.*)\)\s*$", st, re.S)
        if not m:
            continue
        pins = {p: _norm(n) for p, n in re.findall(r"\.(\w+)\(\s*([^()]*?)\s*\)", m[3])}
        insts.append((m[1], _norm(m[2]), pins))
    return insts


def _outs(inst, dirs):
    m, pins = inst
    return [(p, n) for p, n in sorted(pins.items()) if dirs.get(m, {}).get(p) == "output"]


def clock_tree(text, dirs, root="clk"):
    """Walk the clock network of a routed netlist from port `root`: buffers and inverters (one
    input, one output, no state; their hvt variants too: CTS picks inv_hvt_8 as a dummy load
    since clkbuf_8 and clkbuf_16 were re-sized for their rated load) are tree stages, clock gates (dlclkp: CLK -> GCLK) pass the
    clock on, flip-flop CLK pins are the sinks. A stage whose output drives nothing is a dummy
    load (CTS adds them to balance loads). -> dict (see keys below)."""
    insts = read_netlist(text)
    loads, master = {}, {}
    for m, name, pins in insts:
        master[name] = m
        for p, n in pins.items():
            if n and dirs.get(m, {}).get(p) == "input":
                loads.setdefault(n, []).append((name, p))
    outs = {name: [n for p, n in pins.items() if dirs.get(m, {}).get(p) == "output"]
            for m, name, pins in insts}
    insts_by = {name: (m, pins) for m, name, pins in insts}
    tree, dummy, gates, nets = Counter(), Counter(), Counter(), []
    tree_insts, dummy_insts, sinks = [], [], {}   # sinks: instance -> (levels, gates, parity)
    arcs = []                                     # (instance, input pin, output pin, master)
    todo = [(root, 0, 0, 0)]
    while todo:
        net, lev, ng, inv = todo.pop()
        nets.append(net)
        for inst, pin in sorted(loads.get(net, [])):
            m = master[inst]
            kind = re.search(r"__(\w+?)_\d+$", m)
            kind = kind[1].replace("_hvt", "") if kind else ""    # inv_hvt_8: an inverter too
            if kind == "dlclkp" and pin == "CLK":
                gates[m] += 1
                arcs += [(inst, pin, p, m) for p, n in _outs(insts_by[inst], dirs) if n]
                todo += [(n, lev, ng + 1, inv) for n in outs[inst] if n]
            elif kind == "dfxtp" and pin == "CLK":
                sinks[inst] = (lev, ng, inv)
            elif kind in ("buf", "clkbuf", "inv", "clkinv"):
                nxt = [n for n in outs[inst] if n and loads.get(n)]
                if nxt:
                    tree[m] += 1
                    tree_insts.append(inst)
                    arcs += [(inst, pin, p, m) for p, n in _outs(insts_by[inst], dirs) if n]
                    todo += [(n, lev + 1, ng, inv ^ (kind in ("inv", "clkinv"))) for n in nxt]
                else:
                    dummy[m] += 1
                    dummy_insts.append(inst)
            else:
                raise BeltError(f"clock net {net} reaches {m} {inst}/{pin}: not a buffer, "
                                "clock gate or flip-flop clock")
    levels = [lv for lv, _, _ in sinks.values()]
    return {"tree": dict(tree), "dummy": dict(dummy), "gates": dict(gates), "nets": nets,
            "tree_insts": tree_insts, "dummy_insts": dummy_insts, "sinks": sinks,
            "inverted": sum(1 for *_, p in sinks.values() if p), "arcs": arcs,
            "levels": (min(levels, default=0), max(levels, default=0)),
            "ffs": sum(1 for m, _, _ in insts if re.search(r"__dfxtp_\d+$", m))}


# ---------------------------------------------------------------- timing and power
STA = """read_liberty {{{lib}}}
read_verilog {{{v}}}
link_design {top}
read_sdc {{{sdc}}}
set_propagated_clock [all_clocks]
read_spef {{{spef}}}
report_clock_latency -digits 4
report_clock_skew -setup -digits 4
report_clock_skew -hold -digits 4
report_power -digits 6
set n 0
set mx 0.0
set mp none
foreach p [get_pins -hierarchical *] {{
  if {{[sta::is_clock $p]}} {{
    incr n
    set s [get_property $p slew_max]
    if {{$s > $mx}} {{ set mx $s; set mp [get_full_name $p] }}
  }}
}}
puts "BELT_CLKPINS $n"
puts "BELT_CLKSLEW $mx $mp"
puts "BELT_WNS [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "BELT_WHS [sta::format_time [sta::worst_slack_cmd min] 4]"
foreach s {{{sinks}}} {{
  puts "BELT_SINK $s [get_property [get_pins $s] arrival_max_rise]"
}}
foreach {{a z}} {{{arcs}}} {{
  puts "BELT_ARC $a $z"
  report_dcalc -from [get_pins $a] -to [get_pins $z] -digits 4
}}
puts "BELT_END"
"""


def _latency(text, edge):
    """(min, max) network latency of the flip-flops for `edge` ("rise" or "fall"), ns."""
    m = re.search(rf"^{edge} -> {edge}\n.*?^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+latency$", text,
                  re.M | re.S)
    return (float(m[1]), float(m[2])) if m else None


def parse_sta(text):
    """Figures of one STA run (ns, W) -> dict; BeltError when one is missing."""
    r = {}
    for e in ("rise", "fall"):
        r[e] = _latency(text, e)
    skews = re.findall(r"^\s*(-?[\d.]+) (setup|hold) skew$", text, re.M)
    power = {g: tuple(map(float, v)) for g, *v in re.findall(
        r"^(Sequential|Combinational|Clock|Total)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)",
        text, re.M)}
    slew = re.search(r"^BELT_CLKSLEW (\S+) (\S+)$", text, re.M)
    wns = re.search(r"^BELT_WNS (\S+)", text, re.M)
    whs = re.search(r"^BELT_WHS (\S+)", text, re.M)
    npins = re.search(r"^BELT_CLKPINS (\d+)", text, re.M)
    if not (r["rise"] and r["fall"] and len(skews) == 2 and {"Clock", "Total"} <= set(power)
            and slew and wns and whs and npins):
        raise BeltError("STA output lacks a figure (latency, skew, power, slew or slack)")
    arcs = {}
    for a, z, body in re.findall(r"^BELT_ARC (\S+) (\S+)\n(.*?)(?=^BELT_ARC|^BELT_END)", text,
                                 re.M | re.S):
        d = {e: re.search(rf"^\S+ {c} -> \S+ {c}\n.*?^Delay = (\S+)", body, re.M | re.S)
             for e, c in (("rise", r"\^"), ("fall", "v"))}
        if d["rise"] and d["fall"]:
            arcs[a.rsplit("/", 1)[0]] = (float(d["rise"][1]), float(d["fall"][1]))
    sinks = {p.rsplit("/", 1)[0]: float(v)
             for p, v in re.findall(r"^BELT_SINK (\S+) (\S+)$", text, re.M)}
    r.update(arcs=arcs, sinks=sinks, skew_setup=float(skews[0][0]),
             skew_hold=float(skews[1][0]), power=power,
             clk_slew=float(slew[1]), clk_slew_pin=slew[2], wns=float(wns[1]),
             whs=float(whs[1]), clk_pins=int(npins[1]),
             errors=re.findall(r"^Error.*$", text, re.M))
    return r


def sta(side, out, arcs=(), sinks=()):
    """OpenSTA with the extracted SPEF at every corner of the side -> {corner: figures}; `arcs`
    (instance, input, output, master): the clock tree stages whose rise and fall delays are
    read with report_dcalc; `sinks`: flip-flops whose clock arrival (rise) is read."""
    res = {}
    pairs = " ".join(f"{{{i}/{a}}} {{{i}/{z}}}" for i, a, z, _ in arcs)
    for corner, lib in side.libs.items():
        tcl = out / f"sta_{corner}.tcl"
        tcl.write_text(STA.format(lib=lib, v=out / f"{TOP}.routed.v", top=TOP,
                                  sdc=CASES / f"{TOP}.sdc", spef=out / f"{TOP}.spef",
                                  arcs=pairs, sinks=" ".join(f"{{{i}/CLK}}" for i in sinks)))
        p = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], out,
                      f"sta {corner}", TIMEOUT, out / f"sta_{corner}.log")
        try:
            res[corner] = parse_sta(p.stdout + p.stderr)
        except BeltError as e:
            raise BeltError(f"{e} (see {out}/sta_{corner}.log)")
        if res[corner]["errors"]:
            raise BeltError(f"sta {corner}: {res[corner]['errors'][0]} (see {out}/sta_{corner}.log)")
        res[corner]["power_noclkpin"] = power_without_clock_pins(side, corner, out)
    return res


STA_POWER = """read_liberty {{{lib}}}
read_verilog {{{v}}}
link_design {top}
read_sdc {{{sdc}}}
set_propagated_clock [all_clocks]
read_spef {{{spef}}}
report_power -digits 6
"""


def power_without_clock_pins(side, corner, out):
    """report_power groups (W) with the clock-pin internal power of the flip-flops and clock
    gates left out: the side's Liberty with those groups removed (a copy under build/), so both
    sides can also be compared without that term."""
    lib = strip_clock_pin_power(side.libs[corner], Path(out).parent / "liberty_noclkpin" /
                                Path(side.libs[corner]).name)
    tcl = out / f"sta_{corner}_noclkpin.tcl"
    tcl.write_text(STA_POWER.format(lib=lib, v=out / f"{TOP}.routed.v", top=TOP,
                                    sdc=CASES / f"{TOP}.sdc", spef=out / f"{TOP}.spef"))
    p = tools.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], out,
                  f"sta {corner} (no clock-pin power)", TIMEOUT, out / f"sta_{corner}_noclkpin.log")
    power = {g: tuple(map(float, v)) for g, *v in re.findall(
        r"^(Sequential|Combinational|Clock|Total)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)",
        p.stdout + p.stderr, re.M)}
    if not {"Clock", "Sequential", "Total"} <= set(power):
        raise BeltError(f"sta {corner} gave no power (see {out}/sta_{corner}_noclkpin.log)")
    return power


# ---------------------------------------------------------------- sign-off (our side)
def signoff(out, lib, threads=THREADS):
    """Merged GDS of our routed trial, Magic drc(full), KLayout deck DRC and netgen LVS against
    the netlist OpenROAD wrote after CTS, repair and route -> dict."""
    t = {}
    t0 = time.monotonic()
    gds, t["merge GDS"] = block.merge_gds(out, lib, top=TOP)
    kl, mg, lv = block.sign_off(out, gds, lib, out / f"{TOP}.pwr.v", top=TOP,
                                thr=max(1, threads), times=t)
    t["sign-off"] = time.monotonic() - t0
    return {"gds": gds, "magic": mg, "klayout": kl, "lvs": {"ok": lv[0], "reason": lv[1]},
            "times": t}


def signed_off(s):
    return s["magic"]["count"] == 0 and s["klayout"]["count"] == 0 and s["lvs"]["ok"]


# ---------------------------------------------------------------- one run, all runs
def _area(insts, names):
    names = set(names)
    return sum((x1 - x0) * (y1 - y0) for n, _, x0, y0, x1, y1 in insts if n in names)


def run_one(side, trial, setting, out, netlist, lef, lib=None, threads=THREADS):
    """Place, CTS, route, extract, time (tt, ss) one side of one trial with one CTS setting;
    sign off when `lib` (our built views) is given -> dict."""
    out.mkdir(parents=True, exist_ok=True)
    pnr = place_and_route(side, trial, setting, out, netlist, lef, threads)
    return analyze(side, trial, setting, out, pnr, lib, threads)


def analyze(side, trial, setting, out, pnr, lib=None, threads=THREADS):
    """Clock network, STA and (with `lib`) sign-off of a routed run -> dict."""
    dirs = pin_directions(side.libs["tt"])
    tree = clock_tree((out / f"{TOP}.routed.v").read_text(), dirs)
    lens = pnr["net_len"]
    missing = [n for n in tree["nets"] if _norm(n) not in lens]
    t0 = time.monotonic()
    timing = sta(side, out, tree["arcs"], sorted(tree["sinks"]))
    pnr["times"]["sta"] = time.monotonic() - t0
    r = {"side": side.name, "trial": trial, "setting": setting, "pnr": pnr, "tree": tree,
         "clock_wl": sum(lens.get(_norm(n), 0.0) for n in tree["nets"]),
         "unmeasured_nets": missing,
         "buf_area": _area(pnr["insts"], tree["tree_insts"] + tree["dummy_insts"]),
         "sta": timing, "signoff": None}
    if lib is not None:
        r["signoff"] = signoff(out, lib, threads)
    save(out, r)
    return r


def save(out, r):
    """The run's results as out/result.json (read back by `belt cts --report-only`)."""
    import json
    r = dict(r, signoff=r["signoff"] and {k: v for k, v in r["signoff"].items() if k != "gds"})
    (out / "result.json").write_text(json.dumps(r, default=list))


def _sides(which):
    """The sides asked for, each known -> tuple; BeltError otherwise."""
    which = tuple(dict.fromkeys(which or SIDES))
    for s in which:
        if s not in SIDES:
            raise BeltError(f"unknown side {s} (have {', '.join(SIDES)})")
    return which


def load(out, trials=None, settings=None, which=SIDES):
    """Results saved by earlier runs in `out` -> [result]; BeltError when one is missing."""
    import json
    res = []
    which = _sides(which)
    names = [f"{s}_{t}_{st}" for t in (trials or TRIALS) for st in (settings or SETTINGS)
             for s in which if s != "probe"]
    if "probe" in which and SMALL in (trials or TRIALS):
        names[:0] = [f"probe_clkinv_{st}" for st in (settings or SETTINGS)]
    for n in names:
        p = Path(out) / n / "result.json"
        if not p.is_file():
            raise BeltError("no saved result: run `belt cts` first", str(p))
        res.append(json.loads(p.read_text()))
    return res


def run(out=OUT, trials=None, settings=None, which=SIDES, threads=THREADS, jobs=1):
    """Every (side, trial, setting) of the sides `belt` (ours, signed off) and `hd` (the kit's)
    into out/<side>_<trial>_<setting>/, and for the side `probe` (ours with clock inverters in
    the CTS list; the small trial only, every setting) out/probe_clkinv_<setting>/ -> [result]."""
    which = _sides(which)
    trials = list(trials or TRIALS)
    settings = list(settings or SETTINGS)
    for n in trials:
        if n not in TRIALS:
            raise BeltError(f"unknown trial {n} (have {', '.join(TRIALS)})")
    for n in settings:
        if n not in SETTINGS:
            raise BeltError(f"unknown CTS setting {n} (have {', '.join(SETTINGS)})")
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    all_sides = sides()
    regular = [s for s in which if s != "probe"]
    probe = "probe" in which and SMALL in trials      # the probe runs on our side's views
    for s in set(regular) | ({"belt"} if probe else set()):
        for c, p in all_sides[s].libs.items():
            if not Path(p).is_file():
                raise BeltError(f"{s} {c} Liberty missing", str(p))
    lib = None
    lefs = {"hd": block.flow_home() / "platforms" / "sky130hd" / "lef" /
            "sky130_fd_sc_hd_merged.lef"}
    if "belt" in regular or probe:
        lib = block.build_views(out)
        lefs["belt"] = lib / f"{LIBRARY}.lef"
    nets = {}
    for s, tr in [(s, tr) for s in regular for tr in trials] + ([("belt", SMALL)] if probe else []):
        if (s, tr) not in nets:
            d = out / f"{s}_{tr}"
            d.mkdir(parents=True, exist_ok=True)
            nets[s, tr] = synth(all_sides[s], tr, d)
    jobs_ = [(s, tr, st) for tr in trials for st in settings for s in regular]
    if probe:
        jobs_[:0] = [("probe", SMALL, st) for st in settings]

    def one(job):
        s, tr, st = job
        if s == "probe":
            return run_probe(out / f"probe_clkinv_{st}", nets["belt", tr], lefs["belt"], st,
                             threads)
        return run_one(all_sides[s], tr, st, out / f"{s}_{tr}_{st}", nets[s, tr], lefs[s],
                       lib if s == "belt" else None, threads)

    with ThreadPoolExecutor(max(1, jobs)) as ex:
        return list(ex.map(one, jobs_))


# ---------------------------------------------------------------- figures, CSV, report
def _ps(ns):
    return round(ns * 1000, 1)


def _mean(xs):
    xs = list(xs)
    return sum(xs) / len(xs) if xs else float("nan")


def stage_delays(r, corner):
    """Mean rise and fall delay (ps) of the tree buffers and of the clock gates at `corner`."""
    masters = {i: m for i, _, _, m in r["tree"]["arcs"]}
    arcs = r["sta"][corner]["arcs"]
    out = {}
    for key, pick in (("buf", lambda m: "dlclkp" not in m), ("icg", lambda m: "dlclkp" in m)):
        v = [d for i, d in arcs.items() if pick(masters.get(i, ""))]
        out[key] = (_ps(_mean(a for a, _ in v)), _ps(_mean(b for _, b in v)))
    return out


def figures(r, corner):
    """The compared figures of one run at one corner -> {column: value} (CSV units)."""
    s, t, p = r["sta"][corner], r["tree"], r["pnr"]
    free = [v for k, v in s["sinks"].items() if t["sinks"][k][1] == 0]
    gated = [v for k, v in s["sinks"].items() if t["sinks"][k][1] > 0]
    clk = s["power"]["Clock"]
    st = stage_delays(r, corner)
    return {
        "sinks": len(t["sinks"]), "gates": sum(t["gates"].values()),
        "buffers": sum(t["tree"].values()), "dummies": sum(t["dummy"].values()),
        "buf_area_um2": round(r["buf_area"], 2),
        "levels_min": t["levels"][0], "levels_max": t["levels"][1],
        "clock_wl_um": round(r["clock_wl"], 1),
        "latency_min_ps": _ps(s["rise"][0]), "latency_max_ps": _ps(s["rise"][1]),
        "skew_ps": round(_ps(s["rise"][1]) - _ps(s["rise"][0]), 1),
        "free_min_ps": _ps(min(free, default=0)), "free_max_ps": _ps(max(free, default=0)),
        "gated_min_ps": _ps(min(gated, default=0)), "gated_max_ps": _ps(max(gated, default=0)),
        "fall_latency_min_ps": _ps(s["fall"][0]), "fall_latency_max_ps": _ps(s["fall"][1]),
        "fall_skew_ps": round(_ps(s["fall"][1]) - _ps(s["fall"][0]), 1),
        "path_skew_ps": _ps(s["skew_setup"]),
        "buf_rise_ps": st["buf"][0], "buf_fall_ps": st["buf"][1],
        "icg_rise_ps": st["icg"][0], "icg_fall_ps": st["icg"][1],
        "clk_int_uW": round(clk[0] * 1e6, 1), "clk_sw_uW": round(clk[1] * 1e6, 1),
        "clk_leak_nW": round(clk[2] * 1e9, 2), "clk_power_uW": round(clk[3] * 1e6, 1),
        "seq_power_uW": round(s["power"]["Sequential"][3] * 1e6, 1),
        "clk_power_noclkpin_uW": round(s["power_noclkpin"]["Clock"][3] * 1e6, 1),
        "seq_power_noclkpin_uW": round(s["power_noclkpin"]["Sequential"][3] * 1e6, 1),
        "total_power_uW": round(s["power"]["Total"][3] * 1e6, 1),
        "wns_ps": _ps(s["wns"]), "whs_ps": _ps(s["whs"]), "clk_slew_ps": _ps(s["clk_slew"]),
        "die_um": round(p["die"][0], 2), "drvs": p["drvs"],
    }


FIGS = ["sinks", "gates", "buffers", "dummies", "buf_area_um2", "levels_min", "levels_max",
        "clock_wl_um", "latency_min_ps", "latency_max_ps", "skew_ps", "free_min_ps",
        "free_max_ps", "gated_min_ps", "gated_max_ps", "fall_latency_min_ps",
        "fall_latency_max_ps", "fall_skew_ps", "path_skew_ps", "buf_rise_ps", "buf_fall_ps",
        "icg_rise_ps", "icg_fall_ps", "clk_int_uW", "clk_sw_uW", "clk_leak_nW",
        "clk_power_uW", "clk_power_noclkpin_uW", "seq_power_uW", "seq_power_noclkpin_uW",
        "total_power_uW", "wns_ps", "whs_ps", "clk_slew_ps",
        "die_um", "drvs"]
CORNER_NAMES = ("tt", "ss")


def pairs(results):
    """{(trial, setting): {"belt": result, "hd": result}} of the sweep's regular runs."""
    out = {}
    for r in results:
        if r.get("probe"):
            continue
        out.setdefault((r["trial"], r["setting"]), {})[r["side"]] = r
    return out


def csv_rows(results):
    """One row per (trial, setting, corner) with both sides: ours, then kit_<figure>."""
    rows = []
    for (trial, setting), sd in pairs(results).items():
        if set(sd) != {"belt", "hd"}:
            continue
        for c in CORNER_NAMES:
            ours, kit = figures(sd["belt"], c), figures(sd["hd"], c)
            row = {"cell": f"{trial}_{setting}", "corner": c, "trial": trial, "setting": setting}
            row.update(ours)
            row.update({f"kit_{k}": v for k, v in kit.items()})
            rows.append(row)
    return rows


def csv_text(rows):
    f = io.StringIO()
    cols = ["cell", "corner", "trial", "setting"] + FIGS + [f"kit_{k}" for k in FIGS]
    w = csv.DictWriter(f, cols, lineterminator="\n")
    w.writeheader()
    for r in rows:
        w.writerow({k: ("" if isinstance(r[k], float) and math.isnan(r[k]) else r[k])
                    for k in cols})
    return f.getvalue()


ROWS = [  # (label, columns: one -> value and ratio; two -> "a / b"), in report order
    ("flip-flops (clock sinks)", ["sinks"]),
    ("clock gates", ["gates"]),
    ("tree buffers (output drives a clock net)", ["buffers"]),
    ("dummy loads (output open)", ["dummies"]),
    ("buffer area, tree + dummy loads (um²)", ["buf_area_um2"]),
    ("levels, buffers from port to flip-flop (min / max)", ["levels_min", "levels_max"]),
    ("clock-net wirelength (um)", ["clock_wl_um"]),
    ("insertion latency, rising edge, min / max (ps)", ["latency_min_ps", "latency_max_ps"]),
    ("insertion latency max (ps)", ["latency_max_ps"]),
    ("**skew** = max − min latency over all flip-flops (ps)", ["skew_ps"]),
    ("latency of the free-running flip-flops min / max (ps)", ["free_min_ps", "free_max_ps"]),
    ("latency of the gated flip-flops min / max (ps)", ["gated_min_ps", "gated_max_ps"]),
    ("falling-edge latency min / max (ps)", ["fall_latency_min_ps", "fall_latency_max_ps"]),
    ("falling-edge skew (ps)", ["fall_skew_ps"]),
    ("`report_clock_skew -setup` (ps)", ["path_skew_ps"]),
    ("tree buffer delay rise / fall, mean (ps)", ["buf_rise_ps", "buf_fall_ps"]),
    ("clock gate CLK→GCLK delay rise / fall, mean (ps)", ["icg_rise_ps", "icg_fall_ps"]),
    ("clock power: internal (uW)", ["clk_int_uW"]),
    ("clock power: switching (uW)", ["clk_sw_uW"]),
    ("clock power: leakage (nW)", ["clk_leak_nW"]),
    ("**clock power** total (uW)", ["clk_power_uW"]),
    ("clock power without the clock gates' clock-pin internal power (uW)",
     ["clk_power_noclkpin_uW"]),
    ("flip-flop power, Sequential group (uW)", ["seq_power_uW"]),
    ("flip-flop power without their clock-pin internal power (uW)", ["seq_power_noclkpin_uW"]),
    ("total power (uW)", ["total_power_uW"]),
    ("worst setup slack (ps)", ["wns_ps"]),
    ("worst hold slack (ps)", ["whs_ps"]),
    ("max slew on a clock pin (ps)", ["clk_slew_ps"]),
    ("die side (um)", ["die_um"]),
]


def _fmt(v):
    if isinstance(v, float):
        return "-" if math.isnan(v) else f"{v:g}" if abs(v) >= 1e5 else f"{v:.2f}".rstrip("0").rstrip(".")
    return str(v)


def _ratio(a, b):
    try:
        return f"{a / b:.2f}" if b else "-"
    except TypeError:
        return "-"


def _short(m):
    return m.split("__", 1)[-1]


def _counts(c):
    return ", ".join(f"{_short(m)} {n}" for m, n in sorted(c.items())) or "none"


def verdicts(rows):
    """Target comparisons of the CSV rows: [(id, met, text)] (as targets.toml states them)."""
    out = []
    for tid, col, ratio in (("cts-skew", "skew_ps", 1.00), ("cts-latency", "latency_max_ps", 0.90),
                            ("cts-power", "clk_power_uW", 1.00)):
        miss = [f"{r['cell']} {r['corner']} ({_fmt(r[col])} vs {_fmt(r['kit_' + col])})"
                for r in rows if not r[col] <= ratio * r["kit_" + col]]
        out.append((tid, col, ratio, len(rows) - len(miss), len(rows), miss))
    return out


def method_lines():
    sd = sides()
    b, h = sd["belt"], sd["hd"]
    def rel(p):
        p = str(p).replace(str(ROOT) + "/", "").replace(str(block.flow_home()), "$FLOW_HOME")
        return p.replace(str(tools.pdk_root()), "$PDK_ROOT")
    return [
        "## How the figures were obtained", "",
        f"- **Design**: `tests/cases/cts/{TOP}.v`, a pipelined datapath of DEPTH stages x WIDTH "
        "bits: the input register and the valid pipeline on the free-running clock `clk`, stage "
        "k's register clocked through a clock gate enabled by valid[k] (module `cts_clock_gate`, "
        "mapped by `gate_belt.v` to our `dlclkp_1`, by `gate_hd.v` to the kit's `dlclkp_1`). "
        "Flip-flops (DEPTH + 1) x WIDTH + DEPTH + 1, clock gates DEPTH; trials: " +
        ", ".join(f"`{n}` (WIDTH {w}, DEPTH {d})" for n, (w, d) in TRIALS.items()) + ".",
        "- **Synthesis**: Yosys `tests/cases/cts/synth.ys` (`synth -flatten`, `dfflibmap` and "
        "`abc` on the side's tt Liberty, clock cells kept out of the data path). The kit side is "
        f"kept to the cell functions of our library (`{FAMILIES}`; every other kit cell is "
        "`-dont_use`, in synthesis and in OpenROAD's repairs), so both netlists have the same "
        "structure.",
        f"- **Place and route**: OpenROAD, `tests/cases/cts/pnr_belt.tcl` / `pnr_hd.tcl` (read, "
        "floorplan, taps, PDN of each side: ours as the block flow, the kit's "
        "`$FLOW_HOME/platforms/sky130hd` tracks, tapcell distance 14 and `pdn.tcl`), then the "
        f"same steps `flow.tcl`: `initialize_floorplan -utilization {UTIL} -aspect_ratio 1 "
        f"-core_space {CORE_SPACE}`, `global_placement -density {DENSITY}`, `repair_design`, "
        "`clock_tree_synthesis -root_buf <clkbuf_16> -buf_list {clkbuf_4 clkbuf_8 clkbuf_16}` "
        "(each side its own cells) with the setting's options, `set_propagated_clock`, "
        "`repair_clock_nets`, `repair_timing` (setup and hold), `filler_placement`, "
        "`global_route`, `detailed_route`, `extract_parasitics` (OpenRCX with "
        "`$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules`). OpenROAD reads the tt Liberty "
        f"only; wire RC for CTS and repairs: sky130hd `setRC.tcl`. {THREADS} threads.",
        "- **CTS settings**: " + "; ".join(
            f"`{n}`: {' '.join(o) if o else 'no option beside -root_buf/-buf_list'}"
            for n, o in SETTINGS.items()) + ".",
        "- **Timing and power**: OpenSTA on the routed netlist with the extracted SPEF, SDC "
        f"`tests/cases/cts/{TOP}.sdc` ({PERIOD_NS:g} ns clock on port `clk`, 0.1 ns input "
        "transition, 5 fF output load, 1 ns input/output delays), `set_propagated_clock`. "
        "Corners: tt = " + f"`{rel(b.libs['tt'])}` / `{rel(h.libs['tt'])}`, ss = "
        f"`{rel(b.libs['ss'])}` / `{rel(h.libs['ss'])}` (ours / kit; the same corner names "
        "on both sides).",
        "- **Latency and skew**: `report_clock_latency` (rising edge, network latency from the "
        "port, source latency 0) over every flip-flop; skew = max − min of it (all flip-flops, "
        "gated and free-running). The per-domain rows are each flip-flop's `arrival_max_rise` at "
        "CLK. `report_clock_skew -setup` is the path-based skew (launch − capture latency over "
        "timed paths, clock-gate enable checks included).",
        "- **Tree**: walked on the routed netlist from port `clk`: buffers and inverters whose "
        "output drives a clock net are tree buffers, those whose output is open are CTS dummy "
        "loads, clock gates pass the clock on; levels = tree buffers between the port and a "
        "flip-flop. Area from the placed instances. Wirelength: sum over every net of the clock "
        "network (port to flip-flop clock pins, gated clocks included) of "
        "`report_wire_length -detailed_route`.",
        "- **Clock power**: `report_power` group Clock: instances whose every output is on the "
        "clock network (tree buffers, dummy loads, clock gates), their internal, switching "
        "(the nets they drive) and leakage power; the flip-flops' clock-pin internal power is "
        "in the Sequential group (listed too). OpenSTA's default activity (0.1 on inputs, the "
        "clock 2 transitions per period). The `without ... clock-pin internal power` rows: "
        "the same `report_power` with the clock pins' internal_power groups of the flip-flops "
        "and clock gates removed from a copy of each side's Liberty "
        f"(`build/cts/liberty_noclkpin/`){_none_note()}. "
        "Stage delays: `report_dcalc` of every tree buffer and "
        "clock gate, mean. Max clock slew: the largest `slew_max` over the pins that "
        "`sta::is_clock` marks.",
    ]


def report(results):
    """reports/cts.md text of a sweep."""
    pr = pairs(results)
    full = {k: v for k, v in pr.items() if set(v) == {"belt", "hd"}}
    if not full:
        raise BeltError("no trial ran on both sides: nothing to compare")
    rows = csv_rows(results)
    lines = ["# Clock tree synthesis trials: our clock buffers beside the kit's (`belt cts`)", "",
             "Generated by `make cts` (`belt cts -o reports/cts.md --csv reports/cts.csv`); "
             "every figure, one row per trial, CTS setting and corner with ours and the kit's "
             "(`kit_` columns), is in `reports/cts.csv`. Products in `build/cts/`, run times in "
             "`build/timing/cts.md`.", ""]
    lines += ["## Targets (targets.toml, evaluated from reports/cts.csv by `make unmet`)", "",
              "| target | rule | met | rows not met (ours vs kit) |", "|---|---|---|---|"]
    for tid, col, ratio, met, n, miss in verdicts(rows):
        lines.append(f"| {tid} | `{col}` <= {ratio:.2f} x kit | {met} of {n} | "
                     f"{'; '.join(miss) or '-'} |")
    cp = clock_pin_power(full)
    lines += ["", "The clock gates' clock-pin internal power, which cts-power counts, is in "
              f"{_who(_has_clock_pin_power())} (finding 6): clock power ours/kit is "
              f"{_span(cp['clk0'])} as measured and {_span(cp['clk_lfl'])} with that term left "
              "out on both sides."]
    lines += [""] + method_lines() + [""]
    for (trial, setting), sd in full.items():
        lines += [f"## Trial `{trial}`, setting `{setting}`", "",
                  "| figure | ours tt | kit tt | ours/kit | ours ss | kit ss | ours/kit |",
                  "|---|---|---|---|---|---|---|"]
        f = {c: (figures(sd["belt"], c), figures(sd["hd"], c)) for c in CORNER_NAMES}
        for label, cols in ROWS:
            cells = []
            for c in CORNER_NAMES:
                o, k = f[c]
                if len(cols) == 1:
                    cells += [_fmt(o[cols[0]]), _fmt(k[cols[0]]), _ratio(o[cols[0]], k[cols[0]])]
                else:
                    cells += [" / ".join(_fmt(o[x]) for x in cols),
                              " / ".join(_fmt(k[x]) for x in cols), ""]
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
        lines += ["", "Tree buffers: ours " + _counts(sd["belt"]["tree"]["tree"]) + "; kit " +
                  _counts(sd["hd"]["tree"]["tree"]) + ". Dummy loads: ours " +
                  _counts(sd["belt"]["tree"]["dummy"]) + "; kit " +
                  _counts(sd["hd"]["tree"]["dummy"]) + ".", ""]
    lines += winners(full) + signoff_lines(results) + lessons(results) + [""]
    return "\n".join(lines).rstrip("\n") + "\n"


def winners(full):
    """Which CTS setting gives each side the lowest figure, per trial."""
    keys = [("skew_ps", "skew"), ("latency_max_ps", "latency max"),
            ("clk_power_uW", "clock power"), ("clock_wl_um", "clock wire"),
            ("buffers", "tree buffers")]
    lines = ["## Which settings and cells win", "",
             "Lowest value per side and trial over the CTS settings (tt / ss; ties list both).", "",
             "| trial | side | " + " | ".join(k[1] for k in keys) + " |",
             "|---|---|" + "---|" * len(keys)]
    trials = sorted({t for t, _ in full}, key=list(TRIALS).index)
    for trial in trials:
        runs = {st: sd for (t, st), sd in full.items() if t == trial}
        for side in ("belt", "hd"):
            cells = []
            for col, _ in keys:
                per = []
                for c in CORNER_NAMES:
                    vals = {st: figures(sd[side], c)[col] for st, sd in runs.items()}
                    best = min(vals.values())
                    per.append("+".join(st for st, v in vals.items() if v == best))
                cells.append(" / ".join(per) if per[0] != per[1] else per[0])
            lines.append(f"| {trial} | {'ours' if side == 'belt' else 'kit'} | " +
                         " | ".join(cells) + " |")
    lines += ["", "Ours against the kit, same trial and setting (rows of reports/cts.csv where "
              "ours is lower or equal):", ""]
    rows = [dict(figures(sd["belt"], c), **{f"kit_{k}": v for k, v in figures(sd["hd"], c).items()})
            for sd in full.values() for c in CORNER_NAMES]
    lines.append(", ".join(f"{name} {sum(1 for r in rows if r[col] <= r['kit_' + col])} of "
                           f"{len(rows)}" for col, name in keys) + ".")
    ss = [(figures(sd["belt"], "ss"), figures(sd["hd"], "ss"), figures(sd["belt"], "tt"),
           figures(sd["hd"], "tt")) for sd in full.values()]
    whs = {s: [x[i]["whs_ps"] for x in ss] for i, s in enumerate(("ours", "kit"))}
    grow = {s: [round(x[i]["latency_max_ps"] / x[i + 2]["latency_max_ps"], 2) for x in ss]
            for i, s in enumerate(("ours", "kit"))}
    neg = {s: sum(1 for v in whs[s] if v < 0) for s in whs}
    lines += ["", "Hold at ss (OpenROAD repairs at tt only, both sides): worst hold slack ours "
              f"{_span(whs['ours'], ' ps')} ({neg['ours']} of {len(ss)} runs negative), kit "
              f"{_span(whs['kit'], ' ps')} ({neg['kit']} of {len(ss)} negative); insertion "
              f"latency ss/tt ours {_span(grow['ours'])}, kit {_span(grow['kit'])}."]
    tree = {s: Counter() for s in ("belt", "hd")}
    dummy = {s: Counter() for s in ("belt", "hd")}
    for sd in full.values():
        for s in ("belt", "hd"):
            tree[s].update(sd[s]["tree"]["tree"])
            dummy[s].update(sd[s]["tree"]["dummy"])
    lines += ["", f"Cells CTS chose, all runs: tree buffers ours {_counts(tree['belt'])}, kit "
              f"{_counts(tree['hd'])}; dummy loads ours {_counts(dummy['belt'])}, kit "
              f"{_counts(dummy['hd'])}.", ""]
    return lines


def signoff_lines(results):
    ok = lambda b: "pass" if b else "**FAIL**"
    lines = ["## Sign-off of our routed trials", "",
             "Merged GDS (`util/def2stream.py`, our cell GDS built from the spec), Magic "
             "drc(full), the kit KLayout deck `sky130A_mr.drc` (feol beol offgrid floating_met), "
             "netgen LVS of the Magic extraction against the netlist OpenROAD wrote after CTS, "
             "repair and route (`write_verilog -include_pwr_gnd`) with our CDL "
             "(`tests/cases/block/netgen_setup.tcl`); detailed-route violations of both sides; "
             "flip-flops behind an odd number of inverting tree stages (must be 0).", "",
             "| trial | setting | route violations ours / kit | Magic | KLayout | LVS | "
             "inverted sinks ours / kit |", "|---|---|---|---|---|---|---|"]
    for (trial, setting), sd in pairs(results).items():
        b, h = sd.get("belt"), sd.get("hd")
        so = b and b["signoff"]
        drv = f"{b['pnr']['drvs'] if b else '-'} / {h['pnr']['drvs'] if h else '-'}"
        inv = f"{b['tree']['inverted'] if b else '-'} / {h['tree']['inverted'] if h else '-'}"
        if so:
            lines.append(f"| {trial} | {setting} | {drv} | {so['magic']['count']} "
                         f"({ok(so['magic']['count'] == 0)}) | {so['klayout']['count']} "
                         f"({ok(so['klayout']['count'] == 0)}) | {so['lvs']['reason']} "
                         f"({ok(so['lvs']['ok'])}) | {inv} |")
        else:
            lines.append(f"| {trial} | {setting} | {drv} | not run | not run | not run | {inv} |")
    return lines + [""]


def passed(results):
    """Every run routed clean with no inverted sink, every sign-off run clean."""
    return all(r["pnr"]["drvs"] == 0 and not r["pnr"]["unrouted"] and
               (r.get("probe") or r["tree"]["inverted"] == 0) and
               (r["signoff"] is None or signed_off(r["signoff"])) for r in results)


PROBE_BUFS = ["clkinv_4", "clkinv_8", "clkbuf_4", "clkbuf_8", "clkbuf_16"]


def run_probe(out, netlist, lef, setting, threads=THREADS):
    """Our clock inverters in the CTS buffer list (small trial, our side): what CTS makes of
    them. Place and route only; the tree is walked for inverted sinks."""
    from dataclasses import replace
    side = replace(sides()["belt"], cts_bufs=list(PROBE_BUFS))
    out.mkdir(parents=True, exist_ok=True)
    pnr = place_and_route(side, SMALL, setting, out, netlist, lef, threads)
    tree = clock_tree((out / f"{TOP}.routed.v").read_text(), pin_directions(side.libs["tt"]))
    r = {"side": "belt", "trial": SMALL, "setting": setting, "probe": True, "pnr": pnr,
         "tree": tree, "signoff": None}
    save(out, r)
    return r


def lessons(results):
    """What the trials say about the library, from the figures."""
    full = {k: v for k, v in pairs(results).items() if set(v) == {"belt", "hd"}}
    lines = ["## What the trials teach the library", "",
             "Per run and corner: where the skew comes from (free-running against gated "
             "flip-flops), the rise/fall balance of the tree buffers and clock gates, and the "
             "falling-edge figures (duty-cycle distortion = falling minus rising latency, max).", "",
             "| trial | setting | corner | side | skew | spread free / gated | gated − free (mid) "
             "| buffer rise / fall | gate rise / fall | gate / buffer delay | falling skew | "
             "duty-cycle distortion |", "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (trial, setting), sd in full.items():
        for c in CORNER_NAMES:
            for side in ("belt", "hd"):
                f = figures(sd[side], c)
                mid = lambda a, b: (f[a] + f[b]) / 2
                off = mid("gated_min_ps", "gated_max_ps") - mid("free_min_ps", "free_max_ps")
                lines.append(
                    f"| {trial} | {setting} | {c} | {'ours' if side == 'belt' else 'kit'} | "
                    f"{_fmt(f['skew_ps'])} | {_fmt(round(f['free_max_ps'] - f['free_min_ps'], 1))}"
                    f" / {_fmt(round(f['gated_max_ps'] - f['gated_min_ps'], 1))} | "
                    f"{_fmt(round(off, 1))} | {_fmt(f['buf_rise_ps'])} / {_fmt(f['buf_fall_ps'])}"
                    f" | {_fmt(f['icg_rise_ps'])} / {_fmt(f['icg_fall_ps'])} | "
                    f"{_ratio(f['icg_rise_ps'], f['buf_rise_ps'])} | {_fmt(f['fall_skew_ps'])} | "
                    f"{_fmt(round(f['fall_latency_max_ps'] - f['latency_max_ps'], 1))} |")
    lines += [""] + [x for t in lesson_text(full, results) for x in (t, "")]
    return lines


def _span(vals, unit=""):
    vals = [v for v in vals if not (isinstance(v, float) and math.isnan(v))]
    lo, hi = min(vals), max(vals)
    return f"{_fmt(lo)}{unit}" if lo == hi else f"{_fmt(lo)}–{_fmt(hi)}{unit}"


def _cell_area(r, short):
    for _, m, x0, y0, x1, y1 in r["pnr"]["insts"]:
        if m.endswith("__" + short):
            return round((x1 - x0) * (y1 - y0), 2)
    return float("nan")


def _group(text, start):
    """Text inside the braces that follow `start` (an index before the opening brace)."""
    j = text.index("{", start)
    depth = 0
    for k in range(j, len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            return text[j + 1:k]
    raise BeltError("unbalanced braces in a Liberty file")


PIN_SLEW_NS = 0.1   # input transition at which the clock-pin energies are compared (finding 6)
CLOCK_CELLS = ("dfxtp_1", "dlclkp_1")   # the trial's flip-flop and clock gate (tests/cases/cts)


def _interp(xs, ys, x):
    """Piecewise-linear value of a 1-D table at x (the end segments extended)."""
    i = max(1, min(len(xs) - 1, sum(1 for v in xs if v <= x)))
    x0, x1, y0, y1 = xs[i - 1], xs[i], ys[i - 1], ys[i]
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def clock_pin_energy(lib, cell, pin="CLK", slew=PIN_SLEW_NS):
    """(rise, fall) internal energy (pJ) of `cell`'s clock pin at input transition `slew` (ns;
    linear between the points of its 1-D table), or None when the pin has no internal_power
    group (the energy of a clock edge that does not switch an output); a table that is absent
    counts 0."""
    text = Path(lib).read_text()
    m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.M)
    if not m:
        raise BeltError(f"no cell {cell}", str(lib))
    body = _group(text, m.end())
    m = re.search(rf'^\s*pin\s*\(\s*"?{pin}"?\s*\)', body, re.M)
    if not m:
        raise BeltError(f"cell {cell} has no pin {pin}", str(lib))
    pb = _group(body, m.end())
    ip = re.search(r"internal_power\s*\(\s*\)", pb)
    if not ip:
        return None
    grp = _group(pb, ip.end())
    val = {}
    for e in ("rise", "fall"):
        t = re.search(rf"\b{e}_power\s*\([^)]*\)\s*\{{", grp)
        if not t:
            val[e] = 0.0
            continue
        tab = _group(grp, t.start())
        idx = re.search(r'index_1\s*\(\s*"([^"]*)"', tab)
        v = re.search(r'values\s*\(\s*"([^"]*)"', tab)
        if not (idx and v):
            raise BeltError(f"{cell} {pin} {e}_power: no index_1 or values", str(lib))
        xs, ys = ([float(x) for x in g[1].split(",")] for g in (idx, v))
        if len(xs) != len(ys) or len(xs) < 2:
            raise BeltError(f"{cell} {pin} {e}_power: {len(xs)} indices, {len(ys)} values",
                            str(lib))
        val[e] = _interp(xs, ys, slew)
    return val["rise"], val["fall"]


def _has_clock_pin_power():
    """{side: True when every CLOCK_CELLS clock pin of its tt Liberty has internal power}."""
    sd = sides()
    return {s: all(clock_pin_energy(sd[s].libs["tt"], sd[s].cell(c)) is not None
                   for c in CLOCK_CELLS) for s in ("belt", "hd")}


def _who(has):
    """The sides whose Liberty has the clock-pin internal power, in words."""
    return {(True, True): "both Liberty files", (False, True): "the kit's Liberty only",
            (True, False): "our Liberty only", (False, False): "neither Liberty"}[
        (has["belt"], has["hd"])]


def _none_note():
    """The Method bullet's note on a side whose Liberty has no clock-pin internal power."""
    has = _has_clock_pin_power()
    miss = [("our" if s == "belt" else "the kit's") for s in ("belt", "hd") if not has[s]]
    return "".join(f"; {m} Liberty has none, so {m} rows are unchanged" for m in miss)


def clock_pin_power(full):
    """The clock-pin internal power of the flip-flops and clock gates on both sides: the
    energies of CLOCK_CELLS at tt from each side's Liberty (None where a pin has no group),
    each side's share measured by OpenSTA with and without it (the `_noclkpin` figures) and
    the ratios ours/kit with and without it, per row (trial, setting, corner) -> dict."""
    sd = sides()
    out = {"energy": {s: {c: clock_pin_energy(sd[s].libs["tt"], sd[s].cell(c))
                          for c in CLOCK_CELLS} for s in ("belt", "hd")}}
    for s in ("belt", "hd"):
        out[s] = {k: [] for k in ("gate_uW", "gate_pct", "ff_uW", "ff_pct")}
    for k in ("clk0", "clk_lfl", "seq0", "seq_lfl", "total0"):
        out[k] = []
    for run in full.values():
        for c in CORNER_NAMES:
            f = {s: figures(run[s], c) for s in ("belt", "hd")}
            for s, x in f.items():
                gate = x["clk_power_uW"] - x["clk_power_noclkpin_uW"]
                ff = x["seq_power_uW"] - x["seq_power_noclkpin_uW"]
                out[s]["gate_uW"].append(round(gate, 1))
                out[s]["gate_pct"].append(round(100 * gate / x["clk_power_uW"], 1))
                out[s]["ff_uW"].append(round(ff, 1))
                out[s]["ff_pct"].append(round(100 * ff / x["seq_power_uW"], 1))
            o, k = f["belt"], f["hd"]
            for key, col in (("clk0", "clk_power_uW"), ("clk_lfl", "clk_power_noclkpin_uW"),
                             ("seq0", "seq_power_uW"), ("seq_lfl", "seq_power_noclkpin_uW"),
                             ("total0", "total_power_uW")):
                out[key].append(round(o[col] / k[col], 2))
    return out


def _energy(e):
    """'rise + fall' in fJ of a clock_pin_energy result, 'none' for None."""
    return "none" if e is None else "{:.1f} + {:.1f}".format(*(1000 * x for x in e))


def strip_clock_pin_power(lib, dst, cells=r"(dfxtp|dlclkp)_\d+", pin="CLK"):
    """A copy of Liberty `lib` at `dst` without the internal_power groups of the clock pins of
    `cells` (to measure that term's share with OpenSTA); written atomically, and again whenever
    `lib` changed (a copy left by an earlier Liberty is never reused)."""
    dst = Path(dst)
    text = Path(lib).read_text()
    cut = []
    for m in re.finditer(rf'^\s*cell\s*\(\s*"?\w+__{cells}"?\s*\)', text, re.M):
        body_start = text.index("{", m.end())
        body = _group(text, m.end())
        p = re.search(rf'^\s*pin\s*\(\s*"?{pin}"?\s*\)', body, re.M)
        if not p:
            continue
        pin_start = body_start + 1 + body.index("{", p.end())
        pb = _group(body, p.end())
        ip = re.search(r"internal_power\s*\(\s*\)", pb)
        if ip:
            a = pin_start + 1 + ip.start()
            b = pin_start + 1 + pb.index("{", ip.end())
            cut.append((a, b + len(_group(text, b)) + 2))
    for a, b in reversed(cut):
        text = text[:a] + text[b:]
    if dst.is_file() and dst.read_text() == text:
        return dst
    dst.parent.mkdir(parents=True, exist_ok=True)
    tmp = dst.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(text)
    tmp.replace(dst)
    return dst


def _cts_cells(runs, kind):
    """The buffers CTS announced for `kind` over runs, per side: "ours x, kit y"."""
    said = {s: sorted({_short(m) for r in rs for m in r["pnr"].get("cts_cells", {}).get(kind, [])})
            for s, rs in runs.items()}
    return f"ours {', '.join(said['belt']) or '?'}, kit {', '.join(said['hd']) or '?'}"


def lesson_text(full, results):
    """The numbered findings under the lessons table."""
    sd_ = sides()
    runs = {s: [sd[s] for sd in full.values()] for s in ("belt", "hd")}
    rows = {s: [(k, c, figures(sd[s], c)) for k, sd in full.items() for c in CORNER_NAMES]
            for s in ("belt", "hd")}
    tt = {s: [f for _, c, f in rows[s] if c == "tt"] for s in rows}
    tree = {s: sum((Counter(r["tree"]["tree"]) for r in runs[s]), Counter()) for s in runs}
    dummy = {s: sum((Counter(r["tree"]["dummy"]) for r in runs[s]), Counter()) for s in runs}
    delay = {s: [sum(1 for i in r["tree"]["tree_insts"] if i.startswith("delaybuf"))
                 for r in runs[s]] for s in runs}
    listed = {s: [sd_[s].cell(b) for b in sd_[s].cts_bufs] for s in runs}
    out = []
    # 1. the drives CTS uses
    unused = {s: [_short(m) for m in listed[s] if m not in tree[s]] for s in runs}
    out.append(
        f"1. **OpenROAD builds the trees from one drive.** Over all runs the tree buffers are "
        f"ours {_counts(tree['belt'])}, kit {_counts(tree['hd'])}; "
        f"{', '.join(unused['belt']) or 'none'} of our list and "
        f"{', '.join(unused['hd']) or 'none'} of the kit's never drive a clock net, they only "
        f"appear as dummy loads (ours {_counts(dummy['belt'])}; kit {_counts(dummy['hd'])}; "
        "CTS also takes plain inverters outside the list as dummy loads). CTS builds wire "
        "segments and delay buffers from its characterization buffer (CTS-0049: "
        f"{_cts_cells(runs, 'characterization')}; sink buffer, CTS-0051: "
        f"{_cts_cells(runs, 'sink')}). Feedback: for OpenROAD's clock trees the library is "
        "clkbuf_16 alone (its "
        "delay, input capacitance, rise/fall balance and leakage are what the sizing objective "
        "should weigh for clock use); the smaller clkbufs count as dummy loads, where only input "
        "capacitance per area matters.")
    # 2. where the skew comes from
    off = {s: [round((f["gated_min_ps"] + f["gated_max_ps"] - f["free_min_ps"] - f["free_max_ps"])
                     / 2, 1) for _, _, f in rows[s]] for s in rows}
    spread = {s: [max(f["free_max_ps"] - f["free_min_ps"], f["gated_max_ps"] - f["gated_min_ps"])
                  for _, _, f in rows[s]] for s in rows}
    lost = [f"{k[0]}_{k[1]} {c}" for (k, c, f), g in zip(rows["belt"], rows["hd"])
            if f["skew_ps"] > g[2]["skew_ps"]]
    by_off = [f"{k[0]}_{k[1]} {c}" for (k, c, f), o, sp in zip(rows["belt"], off["belt"],
                                                                   spread["belt"])
              if abs(o) > sp]
    out.append(
        f"2. **Where the skew comes from.** CTS builds one tree per clock net (the port net to "
        f"the free-running flip-flops and the clock gates, and one per gated clock) and then "
        f"balances the free-running flip-flops against the gated ones with whole delay buffers "
        f"(clkbuf_16; per run ours {_span(delay['belt'])}, kit {_span(delay['hd'])}), a stage of "
        f"{_span(f['buf_rise_ps'] for f in tt['belt'])} ps (ours) or "
        f"{_span(f['buf_rise_ps'] for f in tt['hd'])} ps (kit) rising at tt. What is left is the "
        f"offset between the two groups (gated − free, mid-range): ours "
        f"{_span(off['belt'], ' ps')}, kit {_span(off['hd'], ' ps')}, against a spread inside a "
        f"group of at most {_fmt(round(max(spread['belt']), 1))} ps (ours) and "
        f"{_fmt(round(max(spread['hd']), 1))} ps (kit). Our skew is lost to the kit's in "
        f"{', '.join(lost) or 'no row'}; the offset exceeds the spread inside either group "
        f"(it sets our skew) in {', '.join(by_off) or 'no row'}. Our clock gate's CLK→GCLK "
        f"delay is "
        f"{_span(round(f['icg_rise_ps'] / f['buf_rise_ps'], 2) for f in tt['belt'])} tree-buffer "
        f"delays (kit {_span(round(f['icg_rise_ps'] / f['buf_rise_ps'], 2) for f in tt['hd'])}). "
        "Feedback: the balancing step is one clkbuf_16 (CTS takes its delay buffers from the "
        "characterization buffer), so the residual can reach half a stage; a faster clkbuf_16 "
        "shrinks the step, and a dlclkp whose CLK→GCLK delay is a whole number of clkbuf_16 "
        "stages at its usual load keeps the gated branches on the buffer grid.")
    # 3. rise/fall
    bal = {s: [round(f["buf_fall_ps"] - f["buf_rise_ps"], 1) for f in tt[s]] for s in tt}
    gbal = {s: [round(f["icg_fall_ps"] - f["icg_rise_ps"], 1) for f in tt[s]] for s in tt}
    dcd = {s: [round(f["fall_latency_max_ps"] - f["latency_max_ps"], 1) for _, _, f in rows[s]]
           for s in rows}
    fsk = {s: [f["fall_skew_ps"] for _, _, f in rows[s]] for s in rows}
    out.append(
        f"3. **Rise/fall balance.** The trees are non-inverting, so the rising edge the "
        f"flip-flops use sees rise delays only: the rising-edge skew is not set by a rise/fall "
        f"imbalance. The imbalance shows on the falling edge: our clkbuf_16 falls "
        f"{_span(bal['belt'], ' ps')} slower than it rises at tt (kit {_span(bal['hd'], ' ps')}); "
        f"our clock gate's fall − rise is {_span(gbal['belt'], ' ps')} (kit "
        f"{_span(gbal['hd'], ' ps')}, its rise is the slow one). The falling edge reaches the "
        f"flip-flops {_span(dcd['belt'], ' ps')} after the rising edge's latency (ours) against "
        f"{_span(dcd['hd'], ' ps')} (kit), and its skew is {_span(fsk['belt'], ' ps')} (ours) "
        f"against {_span(fsk['hd'], ' ps')} (kit). Feedback: |tpLH − tpHL| of clkbuf_16 "
        "belongs in its sizing objective "
        "(a slightly stronger output nfet or first-stage pfet); it costs duty cycle, not setup "
        "or hold on a single-edge design.")
    # 4. area, wire, power
    b0, h0 = runs["belt"][0], runs["hd"][0]
    ratio = lambda col: _span(round(f[col] / g[2][col], 2) for (_, _, f), g in
                              zip(rows["belt"], rows["hd"]))
    out.append(
        f"4. **Area sets the wire, the buffers set the power.** At the same utilisation our die is "
        f"{ratio('die_um')} x the kit's side (dfxtp_1 {_fmt(_cell_area(b0, 'dfxtp_1'))} um² vs "
        f"{_fmt(_cell_area(h0, 'dfxtp_1'))} um², dlclkp_1 {_fmt(_cell_area(b0, 'dlclkp_1'))} vs "
        f"{_fmt(_cell_area(h0, 'dlclkp_1'))} um²), so the clock wire is {ratio('clock_wl_um')} x "
        f"and the clock switching power {ratio('clk_sw_uW')} x the kit's; the clock internal "
        f"power is {ratio('clk_int_uW')} x and the total clock power {ratio('clk_power_uW')} x. "
        f"Insertion latency is {ratio('latency_max_ps')} x the kit's with trees of "
        f"{_span(f['levels_max'] for f in tt['belt'])} (ours) and "
        f"{_span(f['levels_max'] for f in tt['hd'])} (kit) levels at most and a clkbuf_16 "
        f"stage of {_span(f['buf_rise_ps'] for f in tt['belt'])} ps (ours) against "
        f"{_span(f['buf_rise_ps'] for f in tt['hd'])} ps (kit) rising at tt. "
        f"Clock-network leakage at tt is {_span(f['clk_leak_nW'] for f in tt['belt'])} nW (ours) "
        f"vs {_span(f['clk_leak_nW'] for f in tt['hd'])} nW (kit), negligible beside the "
        "dynamic power here but a standby cost. Feedback: the flip-flop's area (16-track row) is "
        "what stretches the clock wires; a denser dfxtp would buy back wire and switching power "
        "more than any buffer sizing.")
    probes = [r for r in results if r.get("probe")]
    if probes:
        said = []
        for r in probes:
            t = r["tree"]
            inv = {m: n for m, n in t["tree"].items() if "inv" in m}
            chosen = ", ".join(sorted({_short(m) for k in ("characterization", "sink")
                                       for m in r["pnr"].get("cts_cells", {}).get(k, [])}))
            said.append(
                f"with `{r['setting']}` CTS chose {chosen or '?'} as its characterization and "
                f"sink buffer, placed {_counts(inv) if inv else 'no inverter'} as "
                f"tree buffers and printed {r['pnr']['warnings'].get('ODB-0046', 0)} ODB-0046 "
                f"warnings (failed swaps between inverters and buffers); {t['inverted']} of "
                f"{len(t['sinks'])} flip-flops sit behind an odd number of inverting stages, "
                "i.e. get an inverted clock")
        out.append(
            f"5. **Clock inverters cannot be given to OpenROAD's CTS.** Probe "
            f"(`build/cts/probe_clkinv_<setting>`, trial {probes[0]['trial']}, ours, "
            f"`-buf_list {{{' '.join(PROBE_BUFS)}}}`): " + "; ".join(said) + ". OpenROAD takes "
            "every list cell as a non-inverting buffer, so the trials give CTS our clkbuf cells "
            "only (the kit side likewise its clkbufs). Feedback: clkinv_4/8 serve hand-built "
            "trees and clock dividers, not OpenROAD CTS; their sizing weighs nothing in these "
            "trials.")
    cp = clock_pin_power(full)
    en, has = cp["energy"], _has_clock_pin_power()
    tot = lambda e: sum(e) if e else 0.0
    per_cell = "; ".join(
        f"{c} ours {_energy(en['belt'][c])}, kit {_energy(en['hd'][c])} fJ" +
        (f" ({_ratio(tot(en['belt'][c]), tot(en['hd'][c]))} x)" if en["belt"][c] and en["hd"][c]
         else "") for c in CLOCK_CELLS)
    share = lambda s, k, pct, of: (f"{'ours' if s == 'belt' else 'kit'} "
                                   f"{_span(cp[s][k], ' uW')} ({_span(cp[s][pct], ' %')} of {of})")
    if has["belt"] and has["hd"]:
        pct = cp["belt"]["ff_pct"]
        part = "most" if min(pct) > 50 else "less than half" if max(pct) < 50 else "part"
        ff = tot(en["belt"]["dfxtp_1"]) / tot(en["hd"]["dfxtp_1"])
        feedback = (
            f"Feedback: in these trials the flip-flops' clock-pin power is {part} of our "
            f"Sequential group and our dfxtp_1 clock edge costs {ff:.2f} x the kit's: that "
            "energy belongs among dfxtp's design targets beside its CLK→Q delay.")
    elif has["belt"]:
        feedback = ""
    else:
        feedback = ("Feedback: characterize and write the clock-pin energy of dfxtp and dlclkp "
                    "(clock edges with D = Q, and with GATE = 0), then rerun `make cts`; the "
                    "cts-power row rests on it.")
    out.append(
        "6. **Clock-pin internal power, ours beside the kit's.** The internal_power group on "
        "CLK of the flip-flops and clock gates (the energy of a clock edge that switches no "
        "output: a flip-flop holding its state, a clock gate that is off) is in "
        f"{_who(has)}. From the tt Liberty files at a {PIN_SLEW_NS:g} ns input transition "
        f"(linear in the table), per rising + falling edge: {per_cell}. OpenSTA again with a "
        "copy of each side's Liberty without those groups (the `without ... clock-pin` rows "
        "above) gives their share: the flip-flops' " +
        ", ".join(share(s, "ff_uW", "ff_pct", "the Sequential group") for s in ("belt", "hd")) +
        "; the clock gates' " +
        ", ".join(share(s, "gate_uW", "gate_pct", "the clock power") for s in ("belt", "hd")) +
        f". Ours/kit: clock power {_span(cp['clk0'])} as measured and "
        f"{_span(cp['clk_lfl'])} without the term on both sides, flip-flop (Sequential) power "
        f"{_span(cp['seq0'])} as measured and {_span(cp['seq_lfl'])} without it, total power "
        f"{_span(cp['total0'])}." + (" " + feedback if feedback else ""))
    return out


def timing_report(results, threads, jobs, total):
    """Run times of a sweep (build/timing/cts.md, not committed)."""
    lines = ["# CTS trials: run times", "",
             f"{threads} OpenROAD threads per run, {jobs} run(s) at a time; total {total:.0f} s.",
             "", "| run | openroad s | steps (s) | sign-off s |", "|---|---|---|---|"]
    for r in results:
        name = f"{'probe ' if r.get('probe') else ''}{r['side']} {r['trial']} {r['setting']}"
        steps = ", ".join(f"{k} {v:.1f}" for k, v in r["pnr"]["times"].items())
        so = r["signoff"]["times"]["sign-off"] if r.get("signoff") else 0
        lines.append(f"| {name} | {r['pnr'].get('seconds', 0):.1f} | {steps} | {so:.1f} |")
    return "\n".join(lines) + "\n"


def cmd_cts(a):
    from .netlist import write_atomic
    tools.pin_cpus(a.cpus)
    t0 = time.monotonic()
    which = _sides(a.side)
    if a.report_only:
        res = load(a.out, a.trial, a.setting, which)
    else:
        res = run(a.out, a.trial, a.setting, which, a.threads, a.jobs)
        text = timing_report(res, a.threads, a.jobs, time.monotonic() - t0)
        print(f"run times -> {tools.write_timing('cts', text)}")
    if a.csv:
        write_atomic(a.csv, csv_text(csv_rows(res)))
    text = report(res) if {"belt", "hd"} <= set(which) else signoff_text(res)
    if a.output:
        write_atomic(a.output, text)
    print(text, end="")
    return 0 if passed(res) else 1


def signoff_text(res):
    return "\n".join(["# CTS trials, one side only (no comparison)", ""] + signoff_lines(res))


def add_commands(sub):
    s = sub.add_parser("cts", help="CTS trials in OpenROAD: our clock buffers beside the kit's")
    s.add_argument("-o", "--output", help="write the markdown report here (reports/cts.md)")
    s.add_argument("--csv", help="write the figures here (reports/cts.csv)")
    s.add_argument("--out", default=str(OUT), help="build folder")
    s.add_argument("--trial", action="append", choices=list(TRIALS),
                   help="trial(s) to run (default: all)")
    s.add_argument("--setting", action="append", choices=list(SETTINGS),
                   help="CTS setting(s) to run (default: all)")
    s.add_argument("--side", action="append", choices=list(SIDES),
                   help="side(s) to run (default: all three): belt = ours, signed off; hd = the "
                        "kit's; probe = ours with clkinv cells in the CTS list, small trial only "
                        "(an experiment for the report, not a check)")
    s.add_argument("--threads", type=int, default=THREADS, help="OpenROAD threads per run")
    s.add_argument("--jobs", type=int, default=1, help="runs at a time")
    s.add_argument("--cpus", help="run on these CPUs, e.g. 6,7")
    s.add_argument("--report-only", action="store_true",
                   help="rewrite the report from the results saved in --out")
    s.set_defaults(func=cmd_cts)
