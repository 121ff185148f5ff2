"""The library in a routed block (`belt block`): a structural fan-out tree of every logic cell,
placed and routed by OpenROAD, merged to GDS and signed off with Magic/KLayout DRC, netgen LVS
and (when the Liberty files exist) OpenSTA."""
import os
import re
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import BUILD, LIBRARY, PHYS_CDL, SPEC, cell_name, height_dir
from . import config as config_mod
from . import spec as spec_mod
from . import tools
from .tools import nproc
from .errors import BeltError

ROOT = Path(__file__).resolve().parent.parent
TCL = ROOT / "tests" / "cases" / "block"     # pnr/pdn/route/netgen Tcl, shared by both heights
CASES = height_dir("tests", "cases", "block")  # the netlist and SDC of this height's block
OUT = BUILD / "block"
TOP = "belt_block"
CONFIG = ROOT / "configs" / "sky130.conf"
CORNERS = {"tt": ROOT / "lib" / f"{LIBRARY}__tt_025C_1v80.lib",
           "ss": ROOT / "lib" / f"{LIBRARY}__ss_100C_1v60.lib"}
LU_SPAN = 28.98       # um of cells allowed between two taps in a row (README, Latch-up)
FANOUT, CHAIN = 4, 2  # tree shape: root -> one of each cell -> FANOUT each -> chains of CHAIN
FILLERS = ["decap_8", "decap_4", "fill_4", "fill_2", "fill_1"]
NO_DEVICES = ["tap", "fill_1", "fill_2", "fill_4"]   # cells without devices (the tap: joins only)
CTS_BUFS = ["clkbuf_4", "clkbuf_8", "clkbuf_16"]      # clock tree synthesis buffers (last: root)
TIMEOUT = 900


def flow_home():
    p = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (p / "platforms/sky130hd").is_dir():
        raise BeltError(f"FLOW_HOME ({p}) has no platforms/sky130hd")
    return p


# ---------------------------------------------------------------- the structural netlist
def logic_cells(spec=SPEC, config=CONFIG):
    """Every spec cell (one-input ones build the tree; the others hang off it)."""
    cfg = config_mod.load(config)
    cells = spec_mod.parse_file(spec, cfg)
    for c in cells:
        if len(c.outputs) != 1:
            raise BeltError(f"cell {c.short} has {len(c.outputs)} outputs; the block takes one",
                            str(spec), c.line)
    return cells


def _role(c):
    """'tree' (one input), 'gate' (more inputs, combinational), or the sequential kind."""
    from . import views
    if views.is_sequential(c):
        return views.sequential_function(c)[0]
    return "tree" if len(c.inputs) == 1 else "gate"


def block_verilog(cells, fanout=FANOUT, chain=CHAIN):
    """The tree: in -> root (the widest one-input cell) -> one of each one-input cell ->
    `fanout` loads each, cell types taken in turn -> a chain of `chain` cells on each load ->
    out[k]. tiehi and tielo each drive a spare instance of the first cell, whose outputs are
    ports. Then the registers: each multi-input gate takes its inputs from two tree nets and
    drives the D of a flip-flop (flip-flop types in turn); each clock gate takes clk and a tree
    net as enable, and clocks the flip-flops in turn; their Q are the ports q[k]."""
    roles = {c.name: _role(c) for c in cells}
    tree = [c for c in cells if roles[c.name] == "tree"]
    gates = [c for c in cells if roles[c.name] == "gate"]
    dffs = [c for c in cells if roles[c.name] == "dff_posedge"]
    icgs = [c for c in cells if roles[c.name] == "icg_posedge"]
    other = [c for c in cells if c not in tree + gates + dffs + icgs]
    if other:
        raise BeltError(f"cell {other[0].short}: the block has no place for it", line=other[0].line)
    root = max(tree, key=lambda c: sum(d.w for d in c.devices))
    insts, wires = [], []
    turn = iter(range(10 ** 6))

    def inst(c, name, i, o):
        insts.append(f"  {c.name} {name} (.{c.inputs[0]}({i}), .{c.outputs[0]}({o}));")

    def inst_n(c, name, ins, o):
        conns = [f".{p}({n})" for p, n in zip(c.inputs, ins)] + [f".{c.outputs[0]}({o})"]
        insts.append(f"  {c.name} {name} ({', '.join(conns)});")

    inst(root, "root", "in", "n_root")
    wires.append("n_root")
    leaves = []
    for a, ca in enumerate(tree):
        na = f"n_l1_{a}"
        inst(ca, f"l1_{a}", "n_root", na)
        wires.append(na)
        for b in range(fanout):
            cb = tree[next(turn) % len(tree)]
            net = f"n_l2_{a}_{b}"
            inst(cb, f"l2_{a}_{b}", na, net)
            wires.append(net)
            for k in range(chain):
                ck = tree[next(turn) % len(tree)]
                last = k == chain - 1
                nxt = f"out[{len(leaves)}]" if last else f"n_l3_{a}_{b}_{k}"
                inst(ck, f"l3_{a}_{b}_{k}", net, nxt)
                if not last:
                    wires.append(nxt)
                net = nxt
            leaves.append(net)
    n = len(leaves)
    spare = tree[0]
    insts += [f"  {cell_name('tiehi')} tie_hi (.HI(n_tie_hi));",
              f"  {cell_name('tielo')} tie_lo (.LO(n_tie_lo));"]
    inst(spare, "spare_hi", "n_tie_hi", "spare_hi")
    inst(spare, "spare_lo", "n_tie_lo", "spare_lo")
    wires += ["n_tie_hi", "n_tie_lo"]
    nq = 0
    if dffs:
        gclk = []
        for j, g in enumerate(icgs):
            net = f"n_gclk_{j}"
            inst_n(g, f"icg_{j}", ["clk", f"n_l1_{j % len(tree)}"], net)
            wires.append(net)
            gclk.append(net)
        clocks = gclk or ["clk"]
        nq = max(len(gates), len(dffs), len(clocks))
        for k in range(nq):
            d = f"n_d_{k}"
            if gates:
                g = gates[k % len(gates)]
                src = [f"n_l2_{(k + i) % len(tree)}_{i % fanout}" for i in range(len(g.inputs))]
                inst_n(g, f"g_{k}", src, d)
            else:
                d = f"n_l1_{k % len(tree)}"
            if d.startswith("n_d_"):
                wires.append(d)
            f = dffs[k % len(dffs)]
            clk_pin = f.inputs[0] if _clock_first(f) else f.inputs[1]
            inst_n(f, f"ff_{k}", [clocks[k % len(clocks)] if p == clk_pin else d
                                  for p in f.inputs], f"q[{k}]")
    ports = ["in"] + (["clk"] if dffs else [])
    outs = ["out"] + (["q"] if nq else []) + ["spare_hi", "spare_lo"]
    head = [f"// {TOP}: fan-out tree of every one-input cell of {LIBRARY}, multi-input gates "
            f"into flip-flops clocked through clock gates ({len(insts)} instances).",
            "// Generated by `belt block --verilog` from cells/belt.prs; do not edit.",
            f"module {TOP} ({', '.join(ports + outs)});",
            f"  input {', '.join(ports)};", f"  output [{n - 1}:0] out;"]
    if nq:
        head.append(f"  output [{nq - 1}:0] q;")
    head.append("  output spare_hi, spare_lo;")
    return "\n".join(head + [f"  wire {w};" for w in wires] + insts + ["endmodule", ""])


def _clock_first(c):
    from . import views
    return views.sequential_function(c)[1]["clock"] == c.inputs[0]


def verilog_counts(text, names=None):
    """{master: instances} of a structural Verilog text (our library's cells only), only the
    instances in `names` when given."""
    return Counter(m for m, i in re.findall(rf"^\s*({LIBRARY}__\w+)\s+(\S+)\s*\(", text, re.M)
                   if names is None or i in names)


def instance_names(text):
    return set(re.findall(rf"^\s*{LIBRARY}__\w+\s+(\S+)\s*\(", text, re.M))


# ---------------------------------------------------------------- helpers
def _run(cmd, what, cwd, log, env=None):
    t0 = time.monotonic()
    p = tools.run(cmd, cwd, what, TIMEOUT, log, env)
    return p.stdout + p.stderr, time.monotonic() - t0


# ---------------------------------------------------------------- steps
def build_views(out):
    """GDS, CDL (the physical cells from cells/physical.cdl) and LEF of the library, from the
    spec."""
    from . import cells, netlist, views
    lib = out / "lib"
    lib.mkdir(parents=True, exist_ok=True)
    cells.build_library(lib)
    spec_cells = spec_mod.parse_file(SPEC, config_mod.load(CONFIG))
    cdl = netlist.library_cdl(spec_cells, str(SPEC.relative_to(ROOT)), "configs/sky130.conf")
    cdl += "\n" + PHYS_CDL.read_text()
    (lib / f"{LIBRARY}.cdl").write_text(cdl)
    (lib / f"{LIBRARY}.lef").write_text(views.library_lef(lib / f"{LIBRARY}.gds",
                                                          lib / f"{LIBRARY}.cdl"))
    return lib


def tap_distance():
    """tapcell -distance for an in-row tap pitch of LU_SPAN + one tap (OpenROAD puts a tap every
    2 x distance in a row, staggered by distance between rows), rounded down to a site."""
    from .rules import TEMPLATE as T
    from .cells import PHYSICAL
    pitch = LU_SPAN + PHYSICAL["tap"][0] * T.SITE
    return round(int(pitch / 2 / T.SITE) * T.SITE, 3)


def place_and_route(out, lib, verilog, util, threads):
    from .rules import TEMPLATE as T
    fh = flow_home()
    libs = [str(p) for p in CORNERS.values() if p.is_file()][:1]
    env = dict(os.environ, OMP_WAIT_POLICY="PASSIVE",
               BELT_TLEF=str(fh / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"),
               BELT_LEF=str(lib / f"{LIBRARY}.lef"), BELT_LIBS=" ".join(libs),
               BELT_VERILOG=str(verilog), BELT_SDC=str(CASES / f"{TOP}.sdc"), BELT_TOP=TOP,
               BELT_SITE=T.SITE_NAME, BELT_TRACKS=str(fh / "platforms/sky130hd/make_tracks.tcl"),
               BELT_THREADS=str(threads), BELT_UTIL=str(util), BELT_TAP=cell_name("tap"),
               BELT_TAP_DIST=str(tap_distance()),
               BELT_FILLERS=" ".join(cell_name(f) for f in FILLERS),
               BELT_RCX=str(fh / "platforms/sky130hd/rcx_patterns.rules"), BELT_OUT=str(out),
               BELT_SETRC=str(fh / "platforms/sky130hd/setRC.tcl"),
               BELT_CTS_ROOT=cell_name(CTS_BUFS[-1]),
               BELT_CTS_BUFS=" ".join(cell_name(b) for b in CTS_BUFS))
    (out / "drt.rpt").unlink(missing_ok=True)
    text, secs = _run(["openroad", "-exit", "-no_init", str(TCL / "pnr.tcl")], "openroad",
                      out, out / "openroad.log", env)
    if "BELT_STEP done" not in text:
        err = re.findall(r"^\[ERROR.*$", text, re.M)
        raise BeltError(f"openroad stopped: {err[-1] if err else 'no result'} (see {out}/openroad.log)")
    steps = [(n, int(t)) for n, t in re.findall(r"^BELT_STEP (\S+) (\d+)$", text, re.M)]
    times = {a[0]: (b[1] - a[1]) / 1000 for a, b in zip(steps, steps[1:])}
    dbu = int(re.search(r"^BELT_DBU (\d+)", text, re.M)[1])
    insts = [(n, m, *(int(v) / dbu for v in xy)) for n, m, *xy in
             re.findall(r"^BELT_INST (\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text, re.M)]
    die = tuple(map(float, re.search(r"^BELT_DIE (\S+) (\S+)$", text, re.M).groups()))
    core = tuple(map(float, re.search(r"^BELT_CORE (\S+) (\S+)$", text, re.M).groups()))
    return {"drvs": int(re.search(r"^BELT_DRVS (\d+)$", text, re.M)[1]),
            "unrouted": re.findall(r"^BELT_UNROUTED (\S+)$", text, re.M),
            "wirelength": float(re.findall(r"^Total wire length = (\S+) um", text, re.M)[-1]),
            "die": die, "core": core, "insts": insts, "times": times, "seconds": secs,
            "warnings": len(re.findall(r"^\[WARNING", text, re.M)),
            "noap": re.findall(r"#stdCellPinNoAp\s*=\s*(\d+)", text)}


# A routed point with an extension value inside its path (after another point or a via, before
# another point or a via): "... ( x y 0 ) ( ...". OpenROAD writes the value for the segment that
# ends there; KLayout's DEF reader applies it to the next segment too, which then starts flush at
# the corner and leaves a notch 0.07 um wide (met2.1 in the 18-track block: Magic 2, KLayout 4,
# where the router reported 0). Path ends (pins at the die edge) keep their value.
_EXT_POINT = re.compile(r"\(\s*(\S+)\s+(\S+)\s+(-?\d+)\s*\)")


def def_for_stream(text):
    """The routed DEF with the extension values of inner path points dropped (each segment then
    keeps its default half-width extension at the corner, as in the router's own geometry)."""
    head, sep, nets = text.partition("\nNETS ")
    out, last = [], 0
    for m in _EXT_POINT.finditer(nets):
        before = nets[:m.start()].rstrip().rsplit(None, 1)[-1]
        after = nets[m.end():].lstrip()[:1]
        inner = (before.endswith(")") or "_" in before) and (after == "(" or after.isalpha())
        if inner:
            out += [nets[last:m.start()], f"( {m.group(1)} {m.group(2)} )"]
            last = m.end()
    return head + sep + "".join(out) + nets[last:]


def merge_gds(out, lib, top=TOP):
    """Routed DEF + our cell GDS -> <top>.gds with ORFS's util/def2stream.py (KLayout), using
    the sky130hd .lyt with our LEFs (the DEF as def_for_stream gives it)."""
    fh = flow_home()
    lyt = (fh / "platforms/sky130hd/sky130hd.lyt").read_text()
    lefs = [fh / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef", lib / f"{LIBRARY}.lef"]
    lyt = re.sub(r"<lef-files>.*?</lef-files>",
                 "".join(f"<lef-files>{p}</lef-files>" for p in lefs), lyt)
    lyt = re.sub(r"<base-path>.*?</base-path>", f"<base-path>{out}</base-path>", lyt)
    (out / "belt.lyt").write_text(lyt)
    gds = out / f"{top}.gds"
    gds.unlink(missing_ok=True)
    stream_def = out / f"{top}.stream.def"
    stream_def.write_text(def_for_stream((out / f"{top}.def").read_text()))
    cmd = ["klayout", "-zz", "-rd", f"design_name={top}", "-rd", f"in_def={stream_def}",
           "-rd", f"in_files={lib / (LIBRARY + '.gds')}", "-rd", f"out_file={gds}",
           "-rd", f"tech_file={out / 'belt.lyt'}", "-rd", "layer_map=", "-rd", "seal_file=",
           "-r", str(fh / "util/def2stream.py")]
    text, secs = _run(cmd, "def2stream", out, out / "def2stream.log")
    errs = re.findall(r"^\[ERROR\].*$", text, re.M)
    if errs or not gds.is_file():
        raise BeltError(f"GDS merge failed: {errs[0] if errs else 'no GDS written'} "
                        f"(see {out}/def2stream.log)")
    return gds, secs


def tap_gaps(insts):
    """Largest distance (um) between neighbouring tap cells in one row, and the tap count."""
    rows = {}
    for _, m, x0, y0, x1, _ in insts:
        if m == cell_name("tap"):
            rows.setdefault(y0, []).append((x0, x1))
    gaps = [b[0] - a[1] for r in rows.values() for a, b in zip(sorted(r), sorted(r)[1:])]
    return max(gaps, default=0.0), sum(len(r) for r in rows.values())


MAGIC_EXT = """drc off
gds readonly true
gds flatglob *VIA*
gds read {gds}
load {top}
select top cell
extract path {dir}
extract no all
extract all
ext2spice lvs
ext2spice -o {dir}/{top}.spice
quit -noprompt
"""
NETGEN = """set c1 [readnet spice {{{lay}}}]
set c2 [readnet spice {{{cdl}}}]
readnet verilog {{{ref}}} $c2
lvs "$c1 {top}" "$c2 {top}" {{{setup}}} {{{out}}} -json
"""


def lvs(out, gds, lib, ref_v, top=TOP):
    """Magic extraction (connectivity only) of the merged GDS, netgen against `ref_v` with our
    CDL -> (ok, reason, seconds)."""
    d = out / "lvs"
    d.mkdir(parents=True, exist_ok=True)
    lay = d / f"{top}.spice"
    lay.unlink(missing_ok=True)
    (d / "ext.tcl").write_text(MAGIC_EXT.format(gds=gds, top=top, dir=d))
    t0 = time.monotonic()
    tools.run_magic(d / "ext.tcl", d, TIMEOUT, d / "ext.log", "magic extraction")
    t1 = time.monotonic() - t0
    if not lay.is_file():
        return False, f"Magic wrote no netlist (see {d}/ext.log)", t1
    ok, why, t2 = compare(d, lay, lib / f"{LIBRARY}.cdl", ref_v, top=top)
    return ok, why, t1 + t2


def compare(d, lay, cdl, ref_v, tag="lvs", top=TOP, verilog=ROOT / "lib" / f"{LIBRARY}.v"):
    """netgen of the extracted block `lay` against the netlist `ref_v` with the cells of `cdl`
    -> (ok, reason, seconds). Every cell of `cdl` must list its ports in the library's order
    (the module ports of `verilog`): the block's netlist connects them by name, so netgen alone
    would not see two ports swapped in a `.subckt` line."""
    from .lvs import parse_netgen, port_order_errors, split_subckts, verilog_ports
    rpt = d / f"{tag}.out"
    rpt.unlink(missing_ok=True)
    (d / f"{tag}.tcl").write_text(NETGEN.format(lay=lay, cdl=cdl, ref=ref_v, top=top, out=rpt,
                                                setup=TCL / "netgen_setup.tcl"))
    _, t = _run(["netgen", "-batch", "source", str(d / f"{tag}.tcl")], "netgen", d,
                d / f"{tag}.log")
    ok, why = parse_netgen(rpt.read_text() if rpt.is_file() else "", top)
    bad = port_order_errors(split_subckts(Path(cdl).read_text()), verilog_ports(verilog))
    if bad:
        return False, "; ".join(bad) + ("" if ok else f"; netgen: {why}"), t
    return ok, why, t


STA = """read_liberty {{{lib}}}
read_verilog {{{v}}}
link_design {top}
read_sdc {{{sdc}}}
read_spef {{{spef}}}
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "BELT_WNS [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "BELT_WHS [sta::format_time [sta::worst_slack_cmd min] 4]"
report_tns
"""


def sta(out):
    """OpenSTA of the routed netlist with the OpenROAD-extracted SPEF, per corner whose Liberty
    exists -> {corner: {...}}; {} when there is no Liberty file."""
    res = {}
    for corner, lib in CORNERS.items():
        if not lib.is_file():
            continue
        tcl = out / f"sta_{corner}.tcl"
        tcl.write_text(STA.format(lib=lib, v=out / f"{TOP}.routed.v", top=TOP,
                                  sdc=CASES / f"{TOP}.sdc", spef=out / f"{TOP}.spef"))
        text, t = _run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], f"sta {corner}",
                       out, out / f"sta_{corner}.log")
        wns = re.search(r"^BELT_WNS (\S+)", text, re.M)
        whs = re.search(r"^BELT_WHS (\S+)", text, re.M)
        arr = re.findall(r"^\s+(\d\S*)\s+data arrival time$", text, re.M)   # max path, min path
        if not (wns and whs and arr) or re.search(r"^Error", text, re.M):
            raise BeltError(f"sta {corner} gave no timing (see {out}/sta_{corner}.log)")
        res[corner] = {"wns": float(wns[1]), "whs": float(whs[1]), "max_arrival": float(arr[0]),
                       "min_arrival": float(arr[1]), "seconds": t,
                       "warnings": len(re.findall(r"^Warning", text, re.M))}
    return res


def picture(gds, png, size=(1200, 1200)):
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(tools.pdk_path("libs.tech/klayout/tech/sky130A.lyp")))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), *size)
    return png


# ---------------------------------------------------------------- the whole flow
def check_verilog(verilog):
    """The committed tree must equal the one generated from the spec now."""
    want = block_verilog(logic_cells())
    have = Path(verilog).read_text() if Path(verilog).is_file() else ""
    if have != want:
        raise BeltError("block netlist is not what the spec generates; run `belt block --verilog`",
                        str(verilog))
    return want


def timed(times, key, fn, *a, **kw):
    """fn(*a, **kw), its wall time into times[key]."""
    s = time.monotonic()
    r = fn(*a, **kw)
    times[key] = time.monotonic() - s
    return r


def sign_off(out, gds, lib, netlist, top=TOP, thr=1, times=None):
    """KLayout deck DRC, Magic drc(full) and netgen LVS (against the Verilog `netlist`) of a
    merged routed GDS, in parallel -> (klayout, magic, (lvs ok, reason)); run times into
    `times`. The block's sign-off and the CTS trials'."""
    from . import verify
    times = {} if times is None else times
    with ThreadPoolExecutor(3) as ex:
        fk = ex.submit(timed, times, "KLayout DRC", verify.klayout_drc, gds, top,
                       out / "drc_klayout", thr=thr)
        fm = ex.submit(timed, times, "Magic DRC", verify.magic_drc, gds, [top], out / "drc_magic")
        fl = ex.submit(timed, times, "LVS", lvs, out, gds, lib, netlist, top=top)
        return fk.result(), fm.result()[top], fl.result()


def run(out=OUT, util=50, threads=None, verilog=CASES / f"{TOP}.v"):
    """Whole flow; returns a dict of every measured result (see report())."""
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    threads = threads or nproc()
    t = {}
    t0 = time.monotonic()
    text = check_verilog(verilog)
    lib = build_views(out)
    t["library views"] = time.monotonic() - t0
    pnr = place_and_route(out, lib, verilog, util, threads)
    t.update({f"openroad {k}": v for k, v in pnr["times"].items()})
    t["openroad total"] = pnr["seconds"]
    gds, t["merge GDS"] = merge_gds(out, lib)
    before = verilog_counts(text)
    routed = (out / f"{TOP}.pwr.v").read_text()
    after = verilog_counts(routed, names=instance_names(text))
    phys = {cell_name(c) for c in FILLERS + NO_DEVICES}
    cts = Counter({m: n for m, n in (verilog_counts(routed) - verilog_counts(
        routed, names=instance_names(text))).items() if m not in phys})
    logic = {c.name for c in logic_cells()} | {cell_name("tiehi"), cell_name("tielo")}
    kl, mg, lv = sign_off(out, gds, lib, out / f"{TOP}.pwr.v", thr=max(1, threads - 1), times=t)
    timing = timed(t, "STA", sta, out)
    png = timed(t, "picture", picture, gds, out / f"{TOP}.png")
    cells_area = sum((x1 - x0) * (y1 - y0) for _, m, x0, y0, x1, y1 in pnr["insts"]
                     if m in logic)
    gap, taps = tap_gaps(pnr["insts"])
    t["total"] = time.monotonic() - t0
    return {"pnr": pnr, "gds": gds, "png": png, "klayout": kl, "magic": mg,
            "lvs": {"ok": lv[0], "reason": lv[1]}, "sta": timing, "times": t,
            "before": {m: n for m, n in before.items() if m in logic},
            "after": {m: n for m, n in after.items() if m in logic},
            "cts": dict(cts),
            "placed": Counter(m for _, m, *_ in pnr["insts"]), "util": cells_area /
            (pnr["core"][0] * pnr["core"][1]), "tap_gap": gap, "taps": taps, "threads": threads}


def passed(r):
    return (r["pnr"]["drvs"] == 0 and not r["pnr"]["unrouted"] and r["magic"]["count"] == 0
            and r["klayout"]["count"] == 0 and r["lvs"]["ok"] and r["before"] == r["after"]
            and r["tap_gap"] <= LU_SPAN)


def _rel(p):
    return str(Path(p).relative_to(ROOT))


def _site():
    from .rules import TEMPLATE as T
    return T.SITE_NAME


def report(r):
    p = r["pnr"]
    ok = lambda b: "pass" if b else "**FAIL**"
    short = lambda m: m.split("__", 1)[1]
    lines = [f"# Routed block `{TOP}` (`belt block`)", "",
             f"Generated by `make block`; all products in `{_rel(OUT)}/` (picture `{TOP}.png`).",
             f"Netlist `{_rel(CASES)}/{TOP}.v` (generated from `{_rel(SPEC)}`), Tcl "
             f"`tests/cases/block/pnr.tcl`, OpenROAD on site `{_site()}` with the sky130hd tech LEF "
             f"and tracks. Run times and the thread count: `{_rel(tools.TIMING)}/block.md` (they change "
             "from run to run; the placement and the fill/decap counts do not: measured equal with "
             "2, 4 and 8 threads).", "",
             f"**Verdict: {ok(passed(r))}.**", "",
             "| check | result |", "|---|---|",
             f"| detailed-route violations | {p['drvs']} ({ok(p['drvs'] == 0)}); unrouted nets "
             f"{len(p['unrouted'])}; pins without access {', '.join(p['noap']) or '?'} |",
             f"| Magic drc(full) | {r['magic']['count']} ({ok(r['magic']['count'] == 0)}) |",
             f"| KLayout sky130A_mr.drc feol beol offgrid floating_met | {r['klayout']['count']} "
             f"({ok(r['klayout']['count'] == 0)}) |",
             f"| netgen LVS (Magic extraction vs `write_verilog -include_pwr_gnd` + our CDL) | "
             f"{r['lvs']['reason']} ({ok(r['lvs']['ok'])}) |",
             f"| logic netlist unchanged (instances per logic cell, before = after) | "
             f"{ok(r['before'] == r['after'])} ({sum(r['after'].values())} instances) |",
             f"| largest gap between taps in a row (limit {LU_SPAN} um) | {r['tap_gap']:.2f} um "
             f"({ok(r['tap_gap'] <= LU_SPAN)}) |", "",
             "| figure | value |", "|---|---|",
             f"| die | {p['die'][0]:.2f} x {p['die'][1]:.2f} um |",
             f"| core | {p['core'][0]:.2f} x {p['core'][1]:.2f} um |",
             f"| utilisation (logic + tie cells / core) | {100 * r['util']:.1f} % |",
             f"| wirelength (detailed route) | {p['wirelength']:.0f} um |",
             f"| tap cells (tapcell -distance {tap_distance()}, and at both row ends) | {r['taps']} |",
             "| clock tree synthesis buffers (added to the netlist) | " +
             (", ".join(f"{short(m)} {n}" for m, n in sorted(r["cts"].items())) or "none") + " |",
             f"| instances | {sum(r['placed'].values())} |", "",
             "Instances per cell: " + ", ".join(f"{short(m)} {n}" for m, n in
                                                sorted(r["placed"].items())) + "."]
    lines += ["", f"## Timing (OpenSTA, OpenROAD-extracted SPEF, `{_rel(CASES)}/{TOP}.sdc`)", ""]
    if r["sta"]:
        lines += ["| corner | max arrival ns | min arrival ns | worst setup slack ns | "
                  "worst hold slack ns |", "|---|---|---|---|---|"]
        lines += [f"| {c} | {s['max_arrival']:.3f} | {s['min_arrival']:.3f} | {s['wns']:.3f} | "
                  f"{s['whs']:.3f} |" for c, s in r["sta"].items()]
    else:
        lines.append("Not run: no Liberty file in `lib/` yet (" +
                     ", ".join(f"`{p.name}`" for p in CORNERS.values()) + ").")
    return "\n".join(lines) + "\n"


def timing_report(r):
    """Run times of a block run (build/timing/block.md, not committed)."""
    return "\n".join([f"# Routed block `{TOP}`: run times", "", f"{r['threads']} threads.", "",
                      "| step | seconds |", "|---|---|"] +
                     [f"| {k} | {v:.2f} |" for k, v in r["times"].items()]) + "\n"


def cmd_block(a):
    if a.tap_distance:
        print(tap_distance())
        return 0
    if a.verilog:
        from .netlist import write_atomic
        write_atomic(a.verilog, block_verilog(logic_cells()))
        print(f"wrote {a.verilog}")
        return 0
    r = run(a.out, util=a.util, threads=a.threads)
    text = report(r)
    print(f"run times -> {tools.write_timing('block', timing_report(r))}")
    if a.output:
        from .netlist import write_atomic
        write_atomic(a.output, text)
    print(text, end="")
    return 0 if passed(r) else 1


# ---------------------------------------------------------------- repair_design
REPAIR = ROOT / "tests" / "cases" / "repair"
REPAIR_CASES = ("belt_repair", "belt_repair_port")     # 1 pF distributed + fan-out 64; 1 pF port
REPAIR_CHECKS = {"max slew": "slew", "max capacitance": "cap", "max fanout": "fanout"}


def repair_case(top, work):
    """OpenROAD repair_design (tests/cases/repair/repair.tcl) on case `top` of this library (the
    18-track cases are <top>_18t.v), every corner Liberty of the library at once -> dict:
    before/after {check: [violating pins]}, the worst pin of each check, instance counts and
    masters after, buffers inserted; None values when OpenROAD gave no verdict."""
    from . import height_file
    from .rules import TEMPLATE as T
    fh = flow_home()
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    libs = sorted((ROOT / "lib").glob(f"{LIBRARY}__*.lib"))
    env = dict(os.environ, OMP_WAIT_POLICY="PASSIVE", BELT_TOP=top,
               BELT_TLEF=str(fh / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"),
               BELT_LEF=str(ROOT / "lib" / f"{LIBRARY}.lef"), BELT_LIBS=" ".join(map(str, libs)),
               BELT_VERILOG=str(REPAIR / height_file(f"{top}.v")), BELT_SDC=str(REPAIR / f"{top}.sdc"),
               BELT_TRACKS=str(ROOT / "platform/belt16/make_tracks.tcl"),
               BELT_RC=str(ROOT / "platform/belt16/setRC.tcl"),
               BELT_SITE=T.SITE_NAME, BELT_ROW=str(T.ROW_H))
    text, _ = _run(["openroad", "-exit", "-no_init", str(REPAIR / "repair.tcl")], "openroad",
                   work, work / f"{top}.log", env)
    return parse_repair(text)


def _check_rows(text):
    """{check: [(pin, MET|VIOLATED)]} from report_check_types text (sections it printed)."""
    out, kind = {}, None
    for line in text.splitlines():
        s = line.strip()
        if s in REPAIR_CHECKS:
            kind = REPAIR_CHECKS[s]
            out[kind] = []
        elif kind and re.search(r"\((MET|VIOLATED)\)$", s):
            out[kind].append((s.split()[0], s.rsplit("(", 1)[1].rstrip(")")))
    return out


def parse_repair(log):
    r = {"done": "BELT_DONE" in log,
         "errors": re.findall(r"^\[ERROR.*$|^Error:.*$", log, re.M)}
    for tag in ("BEFORE", "AFTER"):
        m = re.search(rf"^BELT_{tag}_BEGIN$(.*?)^BELT_{tag}_WORST$(.*?)^BELT_{tag}_END$", log,
                      re.M | re.S)
        # violators by check ([] when the report printed none), and the worst pin of each check
        r[tag.lower()] = {k: [p for p, _ in v] for k, v in
                          {**dict.fromkeys(REPAIR_CHECKS.values(), []), **_check_rows(m[1])}.items()} \
            if m else None
        r[f"{tag.lower()}_worst"] = _check_rows(m[2]) if m else None
        n = re.search(rf"^BELT_INSTS_{tag} (\d+)$", log, re.M)
        r[f"insts_{tag.lower()}"] = int(n[1]) if n else None
    r["masters"] = Counter(m.split("__")[-1] for m in re.findall(r"^BELT_INST \S+ (\S+)$", log, re.M))
    r["inserted"] = sum(int(n) for n in re.findall(r"RSZ-0038\] Inserted (\d+) buffers", log))
    return r


def repair_clean(r):
    """The verdict: a run that ended without error, no violator listed, and each of the three
    checks reported with its worst pin MET."""
    w = r["after_worst"]
    return (r["done"] and not r["errors"] and r["after"] is not None
            and not any(r["after"].values()) and w is not None
            and set(w) == set(REPAIR_CHECKS.values())
            and all(len(v) == 1 and v[0][1] == "MET" for v in w.values()))


def repair_csv(results):
    """reports/repair.csv: one row per (case, check): violators after repair_design (the
    `repair` target rows of targets.toml read it), the pins, buffers inserted."""
    rows = ["corner,cell,check,violators_before,violators_after,pins_after,inserted"]
    for case, r in results.items():
        if not r["done"] or r["errors"] or r["after"] is None:
            raise BeltError(f"repair_design case {case}: no verdict from OpenROAD "
                            f"({(r['errors'] or ['no result lines'])[0]})")
        for k in REPAIR_CHECKS.values():
            rows.append(f"all,{case},{k},{len(r['before'][k])},{len(r['after'][k])},"
                        f"{' '.join(r['after'][k])},{r['inserted']}")
    return "\n".join(rows) + "\n"


def cmd_repair(a):
    from .netlist import write_atomic
    out = Path(a.out)
    res = {c: repair_case(c, out / c) for c in REPAIR_CASES}
    text = repair_csv(res)
    print(text, end="")
    if a.output:
        write_atomic(a.output, text)
        print(f"wrote {a.output}")
    return 0


def add_commands(sub):
    s = sub.add_parser("repair", help="OpenROAD repair_design on tests/cases/repair (1 pF, fan-out 64)")
    s.add_argument("-o", "--output", help="write the CSV here (reports/repair.csv)")
    s.add_argument("--out", default=str(BUILD / "repair"), help="build folder")
    s.set_defaults(func=cmd_repair)
    s = sub.add_parser("block", help="place, route and sign off a block of every logic cell")
    s.add_argument("-o", "--output", help="write the markdown report here (reports/block.md)")
    s.add_argument("--out", default=str(OUT), help="build folder")
    s.add_argument("--util", type=float, default=50, help="target utilisation, percent")
    s.add_argument("--threads", type=int, help="default: nproc")
    s.add_argument("--verilog", nargs="?", const=str(CASES / f"{TOP}.v"),
                   help="only (re)write the block netlist from the spec")
    s.add_argument("--tap-distance", action="store_true",
                   help="only print tapcell -distance (um) from the latch-up span")
    s.set_defaults(func=cmd_block)
