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


def device_count(block):
    """Device cards in a subckt block; m= and nf= multiply (CDL fingers count as devices)."""
    n = 0
    for line in re.sub(r"\n\+", " ", block).splitlines():
        if re.match(r"[XMRDQxmrdq]", line):
            mult = 1
            for key in ("m", "nf"):
                k = re.search(rf"\s{key}=(\d+)\b", line, re.I)
                mult *= int(k.group(1)) if k else 1
            n += mult
    return n


def kit_cdl(src, dst):
    """Copy of a kit CDL with `M.. nfet_01v8` cards rewritten as `XM.. sky130_fd_pr__nfet_01v8`."""
    text = Path(src).read_text()
    text = re.sub(r"(?m)^M(\S+) (\S+ \S+ \S+ \S+) ((?:special_)?[np]fet_01v8\S*) ",
                  r"XM\1 \2 sky130_fd_pr__\3 ", text)
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_text(text)
    return Path(dst)


def parse_netgen(text):
    """(ok, reason) from a netgen LVS output file. No final verdict means failure."""
    if not re.search(r"^Final result:", text, re.M):
        return False, "no verdict in netgen output"
    if re.search(r"Property errors were found", text):
        props = re.findall(r"^\s*(\S+ circuit1: .*circuit2: .*)$", text, re.M)
        return False, "property errors: " + ("; ".join(dict.fromkeys(props)) or "see netgen output")
    for bad in ("Netlists do not match", "Circuits do not match", "failed pin matching"):
        if bad in text:
            return False, bad
    if re.search(r"^Final result: Circuits match uniquely", text, re.M):
        return True, "match uniquely"
    m = re.search(r"^Final result:\s*(.*)$", text, re.M)
    return False, m.group(1).strip()


def setup_tcl():
    return tools.pdk_root() / "sky130A/libs.tech/netgen/sky130A_setup.tcl"


def _compare(cell, layout, ref_block, work):
    t0 = time.monotonic()
    lay_block = split_subckts(Path(layout).read_text()).get(cell, "")
    res = {"cell": cell, "layout_devices": device_count(lay_block),
           "ref_devices": device_count(ref_block or "")}
    if res["ref_devices"] == 0:
        ok = res["layout_devices"] == 0
        why = "no devices" + ("" if ref_block else " (no subckt in CDL)")
        res.update(ok=ok, reason=why if ok else f"{res['layout_devices']} devices extracted, "
                   f"CDL has {'none' if ref_block else 'no subckt'}")
    else:
        ref = work / "ref" / f"{cell}.cdl"
        ref.write_text(f"* {cell} from the reference CDL\n" + ref_block)
        out = work / "netgen" / f"{cell}.out"
        out.unlink(missing_ok=True)
        tools.run(["netgen", "-batch", "lvs", f"{layout} {cell}", f"{ref} {cell}",
                   str(setup_tcl()), str(out)], work, f"netgen LVS of {cell}", 600,
                  work / "netgen" / f"{cell}.log")
        text = out.read_text() if out.is_file() else ""
        ok, reason = parse_netgen(text)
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


def run_lvs(gds, cdl, cells=None, work_dir="build/lvs", jobs=None):
    """Extract `cells` in one Magic session and compare each with netgen in parallel.
    Default cells: every subckt in `cdl`, then every other top cell of `gds`. A cell with no
    subckt in the CDL (fill, tap) passes only if Magic extracts no device from it.
    Returns (results, magic_seconds); each result has cell, ok, reason, layout_devices,
    ref_devices, seconds."""
    cdl = Path(cdl)
    if not cdl.is_file():
        raise BeltError("CDL file not found", str(cdl))
    refs = split_subckts(cdl.read_text())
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
        results = list(pool.map(lambda c: _compare(c, ext[c][0], refs.get(c), work), cells))
    return results, t_magic


def timing_report(results, t_magic, t_total, jobs=None):
    """Wall times of an LVS run (build/timing/lvs.md, not committed)."""
    return "\n".join([
        "# LVS wall times", "", f"Magic (one session, all cells): {t_magic:.1f} s; total wall "
        f"time {t_total:.1f} s, {jobs or len(os.sched_getaffinity(0))} netgen jobs.", "",
        "| cell | netgen s |", "|---|---|"] +
        [f"| {r['cell']} | {r['seconds']:.2f} |" for r in results]) + "\n"


def report(results, gds, cdl):
    """Markdown report of an LVS run (no run times: see timing_report)."""
    n_ok = sum(r["ok"] for r in results)
    lines = ["# LVS report (Magic extraction + netgen)", "",
             f"Layout `{gds}` vs reference `{cdl}`; netgen setup `sky130A_setup.tcl`.",
             "Pass = `Final result: Circuits match uniquely` and no `Property errors were found` "
             "and no pin-matching failure; a cell with no devices (or no subckt) in the CDL passes "
             "only if Magic extracts no device.", "",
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
    results, t_magic = run_lvs(gds, cdl, a.cell, a.work, a.jobs)
    text = report(results, _rel(gds), _rel(cdl))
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
