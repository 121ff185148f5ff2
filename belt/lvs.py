"""netgen LVS of Magic-extracted cells against the CDL, with a verdict parsed from netgen's report."""
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import BUILD, LIBRARY, extract, tools
from .errors import BeltError

_SUBCKT = re.compile(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b[^\n]*\n?")


def split_subckts(text):
    """{name: text of its .subckt ... .ends block} for a SPICE/CDL text."""
    return {m.group(1): m.group(0) for m in _SUBCKT.finditer(text)}


def _cards(block):
    """Cards of a subckt block, continuation lines joined, comments dropped."""
    return [ln.strip() for ln in re.sub(r"\n\s*\+", " ", block).splitlines()
            if ln.strip() and not ln.lstrip().startswith("*")]


def _is_short(card):
    """A 0-ohm resistor card `R<n> a b 0`: a join of two nets (Magic's `ext2spice short
    resistor` writes one between two ports joined in the layout; the CDL states a tap's joins so)."""
    tok = card.split()
    if not tok[0][:1] in "Rr" or len(tok) < 4:
        return False
    try:
        return float(tok[3]) == 0.0
    except ValueError:
        return False


def device_count(block):
    """Device cards in a subckt block; m= and nf= multiply (CDL fingers count as devices).
    0-ohm joins (`_is_short`) are not devices: `port_joins` reads them."""
    n = 0
    for line in _cards(block):
        if re.match(r"[XMRDQxmrdq]", line) and not _is_short(line):
            mult = 1
            for key in ("m", "nf"):
                k = re.search(rf"\s{key}=(\d+)\b", line, re.I)
                mult *= int(k.group(1)) if k else 1
            n += mult
    return n


def subckt_ports(block):
    """Ports of the .subckt line of a block, in order (parameters `x=y` left out)."""
    cards = _cards(block or "")
    return [x for x in cards[0].split()[2:] if "=" not in x] if cards else []


def port_joins(block):
    """Groups of ports that are one net in a subckt block: ports joined through 0-ohm resistors
    (directly or through other joined nodes). Tuples of two or more ports, in port order."""
    parent = {}

    def root(x):
        while parent.setdefault(x, x) != x:
            x = parent[x]
        return x
    for card in _cards(block)[1:]:
        if _is_short(card):
            a, b = card.split()[1:3]
            parent[root(a)] = root(b)
    groups = {}
    for p in subckt_ports(block):
        groups.setdefault(root(p), []).append(p)
    return [tuple(g) for g in groups.values() if len(g) > 1]      # in port order


def join_errors(layout_block, ref_block):
    """Pairs of ports joined on one side only, as messages (layout from Magic, reference CDL)."""
    rank = {p: i for i, p in enumerate(subckt_ports(ref_block))}
    lay = [tuple(sorted(g, key=lambda p: (rank.get(p, len(rank)), p)))
           for g in port_joins(layout_block)]          # in the CDL's port order
    ref = port_joins(ref_block)
    on = lambda groups, a, b: any(a in g and b in g for g in groups)
    bad = []
    for g in ref:
        bad += [f"{g[0]} and {x} are not one net in the layout (the CDL joins them)"
                for x in g[1:] if not on(lay, g[0], x)]
    for g in lay:
        bad += [f"{a} and {b} are one net in the layout (the CDL keeps them apart)"
                for i, a in enumerate(g) for b in g[i + 1:] if not on(ref, a, b)]
    return bad


def kit_cdl(src, dst):
    """Copy of a kit CDL with `M.. nfet_01v8` cards rewritten as `XM.. sky130_fd_pr__nfet_01v8`."""
    text = Path(src).read_text()
    text = re.sub(r"(?m)^M(\S+) (\S+ \S+ \S+ \S+) ((?:special_)?[np]fet_01v8\S*) ",
                  r"XM\1 \2 sky130_fd_pr__\3 ", text)
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text(text)
    return Path(dst)


def parse_netgen(text, cell=None):
    """(ok, reason) from a netgen LVS output file. A pass needs a complete report: the
    `Final result: Circuits match uniquely.` line last, no property error, no pin-matching
    failure and, when `cell` is given, the comparison of that cell in it. An empty, truncated
    or garbled report fails."""
    if not text.strip():
        return False, "empty netgen report"
    finals = list(re.finditer(r"^Final result:\s*(.*)$", text, re.M))
    if not finals:
        return False, "no verdict in netgen output (no `Final result` line)"
    if re.search(r"Property errors were found", text):
        props = re.findall(r"^\s*(\S+ circuit1: .*circuit2: .*)$", text, re.M)
        return False, "property errors: " + ("; ".join(dict.fromkeys(props)) or "see netgen output")
    for bad in ("Netlists do not match", "Circuits do not match", "failed pin matching"):
        if bad in text:
            return False, bad
    if text[finals[-1].end():].strip() not in ("", "."):
        return False, "netgen report goes on after its `Final result` line (garbled)"
    if not re.fullmatch(r"Circuits match uniquely\.?", finals[-1].group(1).strip()):
        return False, finals[-1].group(1).strip()
    c = re.escape(cell or "")
    # the summary's columns cut a long name: its first 20 characters or more must be there
    heads = re.findall(r"^Subcircuit summary:\nCircuit 1: (\S+)\s*\|Circuit 2: (\S+)\s*$", text,
                       re.M)
    if cell and not (any(a == b and len(a) >= min(20, len(cell)) and cell.startswith(a)
                         for a, b in heads)
                     and re.search(rf"^Device classes {c} and {c} are equivalent\.$", text, re.M)):
        return False, f"netgen report has no comparison of {cell} (truncated or another cell's)"
    return True, "match uniquely"


def setup_tolerances(setup=None):
    """{device model: {property: relative tolerance}} from the netgen setup file that LVS runs
    (default `setup_tcl()`): each `property "-circuit1 $dev" tolerance {w 0.01} {l 0.01}` line
    applies to the devices `lappend`ed since the last `set devices {}`. circuit1 and circuit2
    must agree."""
    path = Path(setup or setup_tcl())
    if not path.is_file():
        raise BeltError("netgen setup file not found", str(path))
    devices, tol = [], {}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        s = line.strip()
        m = re.match(r"set devices \{([^}]*)\}", s)
        if m:
            devices = m.group(1).split()
        elif s.startswith("lappend devices "):
            devices += s.split()[2:]
        m = re.match(r'property "-circuit([12]) \$dev" tolerance ((?:\{\S+ [\d.eE+-]+\}\s*)+)$', s)
        if m:
            vals = {k: float(v) for k, v in re.findall(r"\{(\S+) ([\d.eE+-]+)\}", m.group(2))}
            for d in devices:
                if tol.setdefault(d, {}).setdefault(m.group(1), vals) != vals:
                    raise BeltError(f"tolerances of {d} differ ({tol[d][m.group(1)]} and {vals})",
                                    str(path), n)
    out = {}
    for d, by in tol.items():
        if by.get("1") != by.get("2"):
            raise BeltError(f"circuit1 and circuit2 tolerances of {d} differ: {by}", str(path))
        out[d] = by["1"]
    if not out:
        raise BeltError("no `property ... tolerance` line found", str(path))
    return out


def verilog_ports(path):
    """{module: [ports]} of a Verilog file: the library's stated port order, power pins (under
    `ifdef USE_POWER_PINS`) included."""
    path = Path(path)
    if not path.is_file():
        raise BeltError("Verilog file not found", str(path))
    out = {}
    for m in re.finditer(r"(?ms)^module\s+(\S+)\s*\((.*?)\);", path.read_text()):
        head = "\n".join(ln for ln in m.group(2).splitlines() if not ln.strip().startswith("`"))
        out[m.group(1)] = [p.strip() for p in head.split(",") if p.strip()]
    if not out:
        raise BeltError("no module in Verilog file", str(path))
    return out


def port_order_error(block, want):
    """Why a subckt block's ports are not in the library's order `want` (None: not in the
    library Verilog), or None when they are."""
    got = subckt_ports(block)
    if want is None:
        return "not in the library Verilog, no port order to compare"
    if got != want:
        return f"CDL port order {' '.join(got)} is not the library's {' '.join(want)}"
    return None


def port_order_errors(cdl_blocks, order):
    """`cell: reason` for each cell of `cdl_blocks` ({name: subckt text}) whose .subckt ports
    are not in the library's order (`order`, {module: ports} from `verilog_ports`)."""
    return [f"{cell}: {why}" for cell, block in cdl_blocks.items()
            if (why := port_order_error(block, order.get(cell)))]


def setup_tcl():
    return tools.pdk_root() / "sky130A/libs.tech/netgen/sky130A_setup.tcl"


def compare_cell(cell, layout, ref_block, work, order=None):
    """One cell: the CDL's port order against the library's (when `order` is given), the ports
    joined in the layout against the CDL's joins, then netgen when the CDL has devices."""
    t0 = time.monotonic()
    layout = Path(layout)
    lay_block = split_subckts(layout.read_text()).get(cell) if layout.is_file() else None
    res = {"cell": cell, "layout_devices": device_count(lay_block or ""),
           "ref_devices": device_count(ref_block or "")}
    bad = []
    if lay_block is None:
        bad.append(f"no extracted netlist of {cell} ({layout})")
    if not ref_block:
        bad.append("no subckt in the CDL")
    elif order is not None and (why := port_order_error(ref_block, order.get(cell))):
        bad.append(why)
    if lay_block is not None and ref_block:
        bad += join_errors(lay_block, ref_block)
    joins = port_joins(ref_block or "")
    said = ", ".join("=".join(g) for g in joins)
    if bad:
        res.update(ok=False, reason="; ".join(bad))
    elif res["ref_devices"] == 0:
        ok = res["layout_devices"] == 0
        res.update(ok=ok, reason=("no devices" + (f"; joins {said} as the CDL" if joins else ""))
                   if ok else f"{res['layout_devices']} devices extracted, CDL has none")
    else:
        work = Path(work)
        for sub in ("ref", "netgen"):
            (work / sub).mkdir(parents=True, exist_ok=True)
        ref = work / "ref" / f"{cell}.cdl"
        ref.write_text(f"* {cell} from the reference CDL\n" + ref_block)
        out = work / "netgen" / f"{cell}.out"
        out.unlink(missing_ok=True)
        tools.run(["netgen", "-batch", "lvs", f"{layout} {cell}", f"{ref} {cell}",
                   str(setup_tcl()), str(out)], work, f"netgen LVS of {cell}", 600,
                  work / "netgen" / f"{cell}.log")
        text = out.read_text() if out.is_file() else ""
        ok, reason = parse_netgen(text, cell)
        if ok and joins:
            reason += f"; joins {said} as the CDL"
        res.update(ok=ok, reason=reason, out=str(out))
    res["seconds"] = time.monotonic() - t0
    return res


def gds_cells(gds):
    """Names of the top cells of a GDS file."""
    import klayout.db as db
    if not Path(gds).is_file():
        raise BeltError("GDS file not found", str(gds))
    ly = db.Layout()
    ly.read(str(gds))
    return [c.name for c in ly.top_cells()]


def run_lvs(gds, cdl, cells=None, work_dir="build/lvs", jobs=None, verilog=None):
    """Extract `cells` in one Magic session and compare each with netgen in parallel.
    Default cells: every subckt in `cdl`, then every other top cell of `gds` (which fail: no
    schematic). With `verilog` (the library's Verilog), each cell's CDL port order must be the
    Verilog module's. Returns (results, magic_seconds); each result has cell, ok, reason,
    layout_devices, ref_devices, seconds."""
    cdl = Path(cdl)
    if not cdl.is_file():
        raise BeltError("CDL file not found", str(cdl))
    refs = split_subckts(cdl.read_text())
    order = verilog_ports(verilog) if verilog else None
    if not cells:
        cells = list(refs) + [c for c in gds_cells(gds) if c not in refs]
    cells = list(cells)
    work = Path(work_dir).resolve()
    for sub in ("ref", "netgen"):
        (work / sub).mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    ext = extract.extract_cells(gds, cells, mode="lvs", out_dir=work)
    t_magic = time.monotonic() - t0
    jobs = jobs or len(os.sched_getaffinity(0))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda c: compare_cell(c, ext[c][0], refs.get(c), work, order),
                                cells))
    return results, t_magic


def timing_report(results, t_magic, t_total, jobs=None):
    """Wall times of an LVS run (build/timing/lvs.md, not committed)."""
    return "\n".join([
        "# LVS wall times", "", f"Magic (one session, all cells): {t_magic:.1f} s; total wall "
        f"time {t_total:.1f} s, {jobs or len(os.sched_getaffinity(0))} netgen jobs.", "",
        "| cell | netgen s |", "|---|---|"] +
        [f"| {r['cell']} | {r['seconds']:.2f} |" for r in results]) + "\n"


def tolerance_text(cdl_text, setup=None):
    """The netgen setup's tolerances for the device models a CDL uses, one sentence."""
    tol = setup_tolerances(setup)
    used = sorted(set(re.findall(r"\b(sky130_fd_pr__\w+)", cdl_text)))
    missing = [d for d in used if d not in tol]
    if missing:
        raise BeltError(f"no tolerance for {', '.join(missing)} in the netgen setup",
                        str(setup or setup_tcl()))
    groups = {}
    for d in used:
        groups.setdefault(tuple(sorted(tol[d].items())), []).append(d.replace("sky130_fd_pr__", ""))
    return "; ".join(f"{', '.join(ds)}: " + ", ".join(f"{k} {v * 100:g} %" for k, v in key)
                     for key, ds in groups.items())


def report(results, gds, cdl, verilog=None):
    """Markdown report of an LVS run (no run times: see timing_report)."""
    n_ok = sum(r["ok"] for r in results)
    lines = ["# LVS report (Magic extraction + netgen)", "",
             f"Layout `{gds}` vs reference `{cdl}`; netgen setup `sky130A_setup.tcl`.",
             "Pass = the CDL's `.subckt` ports in the library's order (the Verilog module's"
             + (f", `{verilog}`" if verilog else "; not compared in this run") + "), the ports "
             "joined in the layout (0-ohm resistors from `ext2spice short resistor`) the ones "
             "the CDL joins, and a complete netgen report ending `Final result: Circuits match "
             "uniquely` with no `Property errors were found` and no pin-matching failure; a "
             "cell with no devices in the CDL passes only if Magic extracts no device.",
             "Property tolerances, read from the setup file: "
             + tolerance_text(Path(cdl).read_text() if Path(cdl).is_file() else "") + ".", "",
             f"**{n_ok}/{len(results)} pass.** Wall times: `build/timing/lvs.md` (they change "
             "from run to run).", "",
             "| cell | verdict | devices layout / CDL | detail |",
             "|---|---|---|---|"]
    for r in results:
        lines.append(f"| {r['cell']} | {'pass' if r['ok'] else '**FAIL**'} | "
                     f"{r['layout_devices']} / {r['ref_devices']} | {r['reason']} |")
    lines += ["", "Extraction settings used by `belt extract` (build/extract/):", ""]
    lines += [f"- `{m}`: {s}" for m, s in extract.SETTINGS.items()]
    return "\n".join(lines) + "\n"


ROOT = Path(__file__).resolve().parent.parent
LIB = LIBRARY
KIT_LIB = "sky130_fd_sc_hd"
KIT_EXTRACT = tuple(f"{k}_{d}" for k, ds in (("inv", (1, 2, 4, 6, 8, 12, 16)),
                                               ("buf", (1, 2, 4, 6, 8, 12, 16)),
                                               ("clkbuf", (1, 2, 4, 8, 16)),
                                               ("clkinv", (1, 2, 4, 8, 16))) for d in ds)


def kit_paths():
    base = tools.pdk_root() / "sky130A/libs.ref" / KIT_LIB
    return base / "gds" / f"{KIT_LIB}.gds", base / "cdl" / f"{KIT_LIB}.cdl"


def cmd_lvs(a):
    t0 = time.monotonic()
    gds, cdl = Path(a.gds), Path(a.cdl)
    if a.kit:
        gds, kit = kit_paths()
        cdl = kit_cdl(kit, Path(a.work) / f"{KIT_LIB}.cdl")
        a.cell = [c if "__" in c else f"{KIT_LIB}__{c}" for c in a.cell or KIT_EXTRACT]
    verilog = None if a.kit else Path(a.verilog)
    results, t_magic = run_lvs(gds, cdl, a.cell, a.work, a.jobs, verilog)
    text = report(results, _rel(gds), _rel(cdl), verilog and _rel(verilog))
    tools.write_timing("lvs_kit" if a.kit else "lvs",
                       timing_report(results, t_magic, time.monotonic() - t0, a.jobs))
    if a.output:
        Path(a.output).parent.mkdir(parents=True, exist_ok=True)
        Path(a.output).write_text(text)
    for r in results:
        print(f"{'pass' if r['ok'] else 'FAIL'} {r['cell']}: {r['reason']}")
    n_bad = sum(not r["ok"] for r in results)
    print(f"LVS: {len(results) - n_bad}/{len(results)} pass" + (f", report {a.output}" if a.output else ""))
    return 2 if n_bad else 0


def cmd_extract(a):
    gds, cells, out = Path(a.gds), a.cell, a.output
    if a.kit:
        gds = kit_paths()[0]
        cells = [c if "__" in c else f"{KIT_LIB}__{c}" for c in cells or KIT_EXTRACT]
        out = out or str(BUILD / "extract" / "kit")
    if not cells:
        cells = list(split_subckts(Path(a.cdl).read_text())) if Path(a.cdl).is_file() else []
        if not cells:
            raise BeltError("no cells given and no CDL to list them", a.cdl)
    out = out or str(BUILD / "extract" / "belt")
    res = extract.extract_cells(gds, cells, out_dir=out, modes=a.mode or ["c", "rc"])
    for m, cellmap in res.items():
        print(f"{m}: {len(cellmap)} netlists in {Path(out) / m}")
    return 0


def _rel(p):
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def add_commands(sub):
    """Register `belt lvs` and `belt extract` on an argparse subparsers object."""
    gds = str(BUILD / "gds" / f"{LIB}.gds")
    cdl = str(ROOT / "lib" / f"{LIB}.cdl")
    s = sub.add_parser("lvs", help="Magic extraction + netgen LVS of every cell against the CDL")
    s.add_argument("--gds", default=gds)
    s.add_argument("--cdl", default=cdl)
    s.add_argument("--verilog", default=str(ROOT / "lib" / f"{LIB}.v"),
                   help="the library's Verilog: its module port order is the CDL's")
    s.add_argument("--cell", action="append", help="only this cell (repeatable)")
    s.add_argument("--kit", action="store_true", help="run on the kit's inv/buf/clk cells instead")
    s.add_argument("--work", default=str(BUILD / "lvs" / "belt"))
    s.add_argument("-j", "--jobs", type=int, default=None)
    s.add_argument("-o", "--output", help="write the markdown report here")
    s.set_defaults(func=cmd_lvs)
    s = sub.add_parser("extract", help="Magic C / RC parasitic extraction, one .spice per cell")
    s.add_argument("--gds", default=gds)
    s.add_argument("--cdl", default=cdl, help="lists the cells when --cell is not given")
    s.add_argument("--cell", action="append")
    s.add_argument("--mode", action="append", choices=extract.MODES, help="default: c and rc")
    s.add_argument("--kit", action="store_true", help="the kit's inv/buf/clkbuf/clkinv cells")
    s.add_argument("-o", "--output", help="output folder (default build/extract/belt or /kit)")
    s.set_defaults(func=cmd_extract)
