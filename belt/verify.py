"""Layout verification: DRC test layouts, Magic/KLayout DRC runners, kit XOR, cell pictures."""
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db

from . import BUILD
from .rules import TEMPLATE
from .errors import BeltError
from .tools import nproc, pdk_path, run, run_magic, write_timing  # noqa: F401 (nproc, pdk_path re-exported)

PR_BOUNDARY = (236, 0)
XOR_LAYERS = {"diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}
SITE = 0.46
TAP_SPAN = 20.0          # max um of cells between two taps in an array row (LU.2/3: 15 um each way)
TIMEOUT = 900
TAP_RULES = ("nwell.4", "LU.2", "LU.3")
ARRAY_BLOCK = 8     # row segments per array top


def kit_hd_gds():
    return pdk_path("libs.ref", "sky130_fd_sc_hd", "gds", "sky130_fd_sc_hd.gds")


def read_gds(path):
    ly = db.Layout()
    try:
        ly.read(str(path))
    except (RuntimeError, OSError) as e:
        raise BeltError(f"cannot read GDS: {e}", str(path))
    return ly


def _cell(ly, name, src="library"):
    c = ly.cell(name)
    if c is None:
        raise BeltError(f"cell {name} not in {src}")
    return c


def _pr_box(ly, cell, row_h, site=SITE):
    """prBoundary box of a cell in dbu (a cell without one gets one site at the origin)."""
    b = cell.bbox_per_layer(ly.layer(*PR_BOUNDARY))
    h = round(row_h / ly.dbu)
    if b.empty():
        return db.Box(0, 0, round(site / ly.dbu), h)
    if b.height() != h:
        raise BeltError(f"cell {cell.name}: prBoundary height {b.height() * ly.dbu:g} um, "
                        f"row height is {row_h:g} um")
    return b


def pair_walk(n):
    """Sequence of 0..n-1 in which every ordered pair (a, b), a == b included, is adjacent once.

    An Eulerian circuit of the complete directed graph with loops (Hierholzer)."""
    if n == 0:
        return []
    out = {v: list(range(n)) for v in range(n)}
    stack, walk = [0], []
    while stack:
        v = stack[-1]
        if out[v]:
            stack.append(out[v].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def _segments(walk, widths, span):
    """Split the walk into row segments of total width <= span; neighbouring segments share the
    boundary cell, so every pair stays adjacent in some segment."""
    segs, cur, w = [], [], 0
    for c in walk:
        if cur and w + widths[c] > span:
            segs.append(cur)
            cur, w = [cur[-1]], widths[cur[-1]]
        cur.append(c)
        w += widths[c]
    if len(cur) > 1 or not segs:
        segs.append(cur)
    return segs


def test_layouts(lib_gds, cells, tap, row_h, out_gds, site=SITE, span=TAP_SPAN, block=ARRAY_BLOCK):
    """Write out_gds with test layouts as top cells and return their names:
    `T_<cell>`: tap | cell | tap, one per cell;
    `ARRAY_<k>`: the cells in a walk covering every ordered pair, cut into row segments of
    <= span um with a tap at each end; each segment placed as is and flipped (M0) in the row
    above, rows sharing rails; `block` segments per top;
    `ALL` (not returned): every other top, 10 um apart, for one KLayout run."""
    ly = read_gds(lib_gds)
    dbu = ly.dbu
    src = {n: _cell(ly, n) for n in list(cells) + [tap]}
    box = {n: _pr_box(ly, c, row_h, site) for n, c in src.items()}
    H = round(row_h / dbu)

    def place_row(top, names, r):
        x = 0
        for n in names:
            b = box[n]
            if r % 2 == 0:
                t = db.Trans(0, False, x - b.left, r * H - b.bottom)
            else:
                t = db.Trans(db.Trans.M0, x - b.left, (r + 1) * H + b.bottom)
            top.insert(db.CellInstArray(src[n].cell_index(), t))
            x += b.width()

    tops = []
    for n in cells:
        top = ly.create_cell("T_" + n)
        place_row(top, [tap, n, tap], 0)
        tops.append(top)
    names = list(cells)
    widths = [box[n].width() * dbu for n in names]
    if names and max(widths) > span:
        raise BeltError(f"cell wider than the tap span {span} um: "
                        f"{names[widths.index(max(widths))]}")
    segs = _segments(pair_walk(len(names)), widths, span) if names else []
    for k in range(0, len(segs), block):
        top = ly.create_cell(f"ARRAY_{k // block}")
        for j, seg in enumerate(segs[k:k + block]):
            row = [tap] + [names[i] for i in seg] + [tap]
            place_row(top, row, 2 * j)
            place_row(top, row, 2 * j + 1)
        tops.append(top)
    keep = set()
    for c in tops:
        keep.add(c.cell_index())
        keep.update(c.called_cells())
    drop = [c.cell_index() for c in ly.each_cell() if c.cell_index() not in keep]
    if drop:
        ly.delete_cells(drop)
    every = ly.create_cell("ALL")
    y = 0
    for c in tops:
        b = c.bbox()
        every.insert(db.CellInstArray(c.cell_index(), db.Trans(-b.left, y - b.bottom)))
        y += b.height() + round(10 / dbu)
    Path(out_gds).parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out_gds))
    return [c.name for c in tops]


# ---------------------------------------------------------------- Magic
# `gds drccheck no`: a GDS read does not queue every cell for DRC; `drc check` then checks only
# the loaded top (with its subcells). With the default, the first `drc catchup` checks all tops.
MAGIC_TCL = """drc off
gds readonly true
gds drccheck no
gds read {gds}
drc style drc(full)
set cells [cellname list allcells]
foreach top {{{tops}}} {{
  if {{[lsearch -exact $cells $top] < 0}} {{ puts "DRCNOCELL $top"; continue }}
  load $top
  select top cell
  drc check
  drc catchup
  puts "DRCCOUNT $top [drc list count total]"
  foreach {{msg boxes}} [drc listall why] {{ puts "DRCWHY $top [llength $boxes] :: $msg" }}
}}
quit -noprompt
"""


def magic_drc(gds, tops, workdir, tag="magic"):
    """Magic drc(full) of each top in one session -> {top: {"count": n, "why": {msg: boxes}}}.
    count is `drc list count total` of the top (its flattened result)."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    tcl = workdir / f"{tag}.tcl"
    tcl.write_text(MAGIC_TCL.format(gds=Path(gds).resolve(), tops=" ".join(tops)))
    log = workdir / f"{tag}.log"
    out = run_magic(tcl.resolve(), workdir, TIMEOUT, log, f"magic DRC {tcl}").stdout
    res = {}
    for line in out.splitlines():
        m = re.match(r"DRCCOUNT (\S+) (\d+)\s*$", line)
        if m:
            res[m[1]] = {"count": int(m[2]), "why": {}}
        m = re.match(r"DRCWHY (\S+) (\d+) :: (.*)$", line)
        if m and m[1] in res:
            res[m[1]]["why"][m[3]] = int(m[2])
    missing = [t for t in tops if t not in res]
    if missing:
        raise BeltError(f"magic gave no DRC count (cell not read?) for {', '.join(missing)} (see {log})")
    return res


# ---------------------------------------------------------------- KLayout
def klayout_drc(gds, top, workdir, thr=1, split=False):
    """KLayout sky130A_mr.drc (feol, beol, offgrid, floating_met) of `top`.
    Returns {"count": n, "why": {category: n}}; with split=True, {child_top: that} for every
    cell instantiated directly in `top`, an item counting for each child whose tree holds the
    cell it is reported in (deep mode reports an error once, in the lowest cell it belongs to)."""
    import klayout.rdb as rdb
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    report = workdir / f"{top}.lyrdb"
    report.unlink(missing_ok=True)
    deck = pdk_path("libs.tech", "klayout", "drc", "sky130A_mr.drc")
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={Path(gds).resolve()}",
           "-rd", f"top_cell={top}", "-rd", f"report={report.resolve()}", "-rd", "feol=1",
           "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "floating_met=1", "-rd", f"thr={thr}"]
    log = workdir / f"{top}.log"
    run(cmd, workdir, f"klayout DRC of {top}", TIMEOUT, log)
    if not report.exists():
        raise BeltError(f"klayout wrote no DRC report for {top} (see {log})")
    r = rdb.ReportDatabase()
    r.load(str(report))
    cats = {c.rdb_id(): c.name() for c in r.each_category()}
    if not cats:
        raise BeltError(f"klayout DRC report of {top} has no rule categories (see {log})")
    cell_names = {c.rdb_id(): c.name() for c in r.each_cell()}
    owners = {top: [top]}
    if split:
        ly = read_gds(gds)
        kids = {ly.cell(i).name for i in _cell(ly, top, gds).each_child_cell()}
        owners = {}
        for k in kids:
            c = ly.cell(k)
            for n in [k] + [ly.cell(i).name for i in c.called_cells()]:
                owners.setdefault(n, []).append(k)
        res = {k: {"count": 0, "why": {}} for k in kids}
    else:
        res = {top: {"count": 0, "why": {}}}
    for it in r.each_item():
        cell = cell_names.get(it.cell_id(), "?")
        for o in owners.get(cell, [top]):
            d = res.setdefault(o, {"count": 0, "why": {}})
            d["count"] += 1
            cat = cats.get(it.category_id(), "?")
            d["why"][cat] = d["why"].get(cat, 0) + 1
    return res if split else res[top]


def run_drc(gds, tops, workdir, jobs=None, all_top="ALL", magic_only=()):
    """Magic DRC of every top and of the cells `magic_only` (spread over `jobs` sessions, biggest
    first) and one KLayout run on `all_top`, split back per top; in parallel.
    Returns {top: {"magic": {...}, "klayout": {...}}, "_times": {job: s}}."""
    jobs = jobs or nproc()
    workdir = Path(workdir)
    ly = read_gds(gds)
    mtops = list(tops) + [t for t in magic_only if t not in tops]
    area = {t: _cell(ly, t, gds).bbox().area() for t in mtops}
    nm = max(1, min(len(mtops), jobs))
    chunks, load = [[] for _ in range(nm)], [0] * nm
    for t in sorted(mtops, key=lambda t: -area[t]):
        i = load.index(min(load))
        chunks[i].append(t)
        load[i] += area[t] + 1e8          # + a fixed cost per top (load, check start)
    times, res = {}, {t: {} for t in mtops}

    def timed(key, fn, *args, **kw):
        t0 = time.monotonic()
        out = fn(*args, **kw)
        times[key] = time.monotonic() - t0
        return out

    with ThreadPoolExecutor(nm + 1) as ex:
        kf = ex.submit(timed, f"klayout {all_top}", klayout_drc, gds, all_top, workdir / "klayout",
                       jobs, split=True)
        mf = [ex.submit(timed, f"magic chunk{i}", magic_drc, gds, ch, workdir / "magic",
                        f"chunk{i}") for i, ch in enumerate(chunks)]
        for f in mf:
            for t, r in f.result().items():
                res[t]["magic"] = r
        kres = kf.result()
    extra = set(kres) - set(tops)
    if extra:
        raise BeltError(f"klayout items outside the test layouts: {sorted(extra)}")
    for t in tops:
        res[t]["klayout"] = kres[t]
    res["_times"] = times
    return res


# ---------------------------------------------------------------- XOR against the kit
ORIENTS = {"r0": db.Trans(), "m0": db.Trans(db.Trans.M0), "m90": db.Trans(db.Trans.M90),
           "r180": db.Trans(db.Trans.R180)}


def _regions(ly, cell):
    return {k: db.Region(cell.begin_shapes_rec(ly.layer(*ld))).merged()
            for k, ld in XOR_LAYERS.items()}


def _aligned(regs, t):
    """Regions transformed by t, shifted so the union's bbox starts at the origin."""
    regs = {k: r.transformed(t) for k, r in regs.items()}
    bb = db.Box()
    for r in regs.values():
        bb += r.bbox()
    if bb.empty():
        return regs
    s = db.Trans(-bb.left, -bb.bottom)
    return {k: r.transformed(s) for k, r in regs.items()}


def _sig(regs):
    return tuple((regs[k].bbox().width(), regs[k].bbox().height(), regs[k].area()) for k in XOR_LAYERS)


def kit_xor(our_gds, cells, kit_gds=None):
    """For each of our cells, kit cells whose diff, poly and met1 all XOR to nothing (any of four
    orientations, aligned at the lower-left corner) -> {cell: [(kit_cell, orient)]}."""
    kit = read_gds(kit_gds or kit_hd_gds())
    ours = read_gds(our_gds)
    if abs(kit.dbu - ours.dbu) > 1e-12:
        raise BeltError(f"dbu differs from the kit: {ours.dbu} vs {kit.dbu}", str(our_gds))
    index = {}
    for c in kit.each_cell():
        regs = _aligned(_regions(kit, c), db.Trans())
        index.setdefault(_sig(regs), []).append((c.name, regs))
    out = {}
    for n in cells:
        base = _regions(ours, _cell(ours, n, our_gds))
        hits = []
        for o, t in ORIENTS.items():
            regs = _aligned(base, t)
            for kname, kregs in index.get(_sig(regs), []):
                if all((regs[k] ^ kregs[k]).is_empty() for k in XOR_LAYERS):
                    hits.append((kname, o))
        out[n] = hits
    return out


# ---------------------------------------------------------------- pictures
def pictures(gds, cells, out_dir, size=(800, 800)):
    """PNG of each cell (all hierarchy levels, kit layer colours) -> list of paths."""
    import klayout.lay as lay
    lyp = pdk_path("libs.tech", "klayout", "tech", "sky130A.lyp")
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    view = lay.LayoutView()
    cv = view.load_layout(str(Path(gds).resolve()), True)
    view.load_layer_props(str(lyp))
    view.max_hier()
    ly = view.cellview(cv).layout()
    paths = []
    for n in cells:
        view.select_cell(_cell(ly, n, gds).cell_index(), cv)
        view.max_hier()
        view.zoom_fit()
        p = out_dir / f"{n}.png"
        view.save_image(str(p), *size)
        paths.append(p)
    return paths


# ---------------------------------------------------------------- the whole check
def library_cells(gds, prefix):
    """Names of the cells in a GDS that start with prefix, sorted by name."""
    return sorted(c.name for c in read_gds(gds).each_cell() if c.name.startswith(prefix))


def _fmt_why(why):
    return "; ".join(f"{k} ({v})" for k, v in sorted(why.items())) or "-"


def check_library(gds, tap, row_h, out_dir, png_dir, cells=None, kit_gds=None, jobs=None,
                  lib_name=None, timing_name=None):
    """DRC (tapped cells and arrays, both tools), kit XOR and pictures of a library GDS.
    Returns (problems, report_markdown); problems is a list of strings, empty when clean. The
    report holds no run times; with `timing_name` they go to build/timing/<timing_name>.md."""
    out_dir = Path(out_dir)
    if cells is None:
        cells = library_cells(gds, tap.split("__")[0] + "__")
    if not cells:
        raise BeltError("no cells to check", str(gds))
    t = {}
    t0 = time.monotonic()
    test_gds = out_dir / "tests.gds"
    tops = test_layouts(gds, cells, tap, row_h, test_gds)
    t["test layouts"] = time.monotonic() - t0
    t0 = time.monotonic()
    res = run_drc(test_gds, tops, out_dir, jobs, magic_only=cells)
    t["DRC, Magic and KLayout in parallel"] = time.monotonic() - t0
    t0 = time.monotonic()
    xor = kit_xor(gds, cells, kit_gds)
    t["kit XOR"] = time.monotonic() - t0
    t0 = time.monotonic()
    pngs = pictures(gds, cells, png_dir)
    t["pictures"] = time.monotonic() - t0

    ly, test_ly = read_gds(gds), read_gds(test_gds)
    problems = []

    def row(top, first):
        r = res[top]
        why = [f"{tool}: {_fmt_why(r[tool]['why'])}" for tool in ("magic", "klayout")
               if r[tool]["count"]]
        problems.extend(f"{top}: {w}" for w in why)
        return f"| {first} | {r['magic']['count']} | {r['klayout']['count']} | {'; '.join(why) or '-'} |"

    name = lib_name or Path(gds).stem
    lines = [f"# DRC of {name}", "",
             "Generated by `belt drc` (belt/verify.py). Magic `drc(full)`: `drc list count total` "
             "of each test layout. KLayout `sky130A_mr.drc` (feol, beol, offgrid, floating_met) "
             "in deep mode: lyrdb items, an error inside a cell counted once for that cell.", "",
             f"## Cells as `tap | cell | tap` (tap `{tap}`, row height {row_h:g} um)", "",
             "Last column: Magic on the cell alone, rules other than the tap rules "
             f"({', '.join(TAP_RULES)}) that a lone tapless cell must fail.", "",
             "| cell (width um) | Magic | KLayout | reasons | alone: other rules |",
             "|---|---|---|---|---|"]
    for n in cells:
        w = _pr_box(ly, ly.cell(n), row_h).width() * ly.dbu
        alone = {k: v for k, v in res[n]["magic"]["why"].items()
                 if v and not any(f"({r})" in k for r in TAP_RULES)}
        if alone:
            problems.append(f"{n} alone: magic {_fmt_why(alone)}")
        lines.append(row("T_" + n, f"{n} ({w:.2f})") + f" {_fmt_why(alone)} |")
    arrays = [x for x in tops if x.startswith("ARRAY_")]
    n_inst = sum(test_ly.cell(a).child_instances() for a in arrays)
    lines += ["", "## Abutment arrays", "",
              f"A walk of {len(pair_walk(len(cells)))} cells in which all {len(cells) ** 2} "
              f"ordered pairs (self-pairs included) stand side by side, cut into row segments of "
              f"<= {TAP_SPAN:g} um with a tap at each end; each segment placed as is and flipped "
              f"(M0) in the row above, rows sharing rails; {ARRAY_BLOCK} segments per top: "
              f"{len(arrays)} tops, {n_inst} instances.", "",
              "| array (um) | Magic | KLayout | reasons |", "|---|---|---|---|"]
    for a in arrays:
        b = test_ly.cell(a).dbbox()
        lines.append(row(a, f"{a} ({b.width():.2f} x {b.height():.2f})"))
    same = {n: h for n, h in xor.items() if h}
    lines += ["", "## Not a kit cell", "",
              "diff 65/20, poly 66/20 and met1 68/20 XOR-ed against every sky130_fd_sc_hd cell "
              "(r0, m0, m90, r180, lower-left aligned): "
              + ("no cell equals a kit cell." if not same else
                 "EQUAL: " + "; ".join(f"{n} = {h}" for n, h in same.items()))]
    problems += [f"{n} equals kit cell(s) {h}" for n, h in same.items()]
    slow = sorted(res["_times"].items(), key=lambda kv: -kv[1])[:3]
    if timing_name:
        write_timing(timing_name, "\n".join(
            [f"# DRC wall times of {name}", "", f"{nproc()} cores, {jobs or nproc()} jobs. "
             "Slowest DRC jobs: " + ", ".join(f"{k} {v:.1f} s" for k, v in slow) + ".", "",
             "| step | s |", "|---|---|"] + [f"| {k} | {v:.1f} |" for k, v in t.items()]) + "\n")
    lines += ["", f"Pictures: {len(pngs)} PNG files in `{_short(png_dir)}`. Wall times: "
              "`build/timing/drc.md` (they change from run to run).", ""]
    return problems, "\n".join(lines)


def _short(p):
    try:
        return str(Path(p).resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


# ---------------------------------------------------------------- `belt drc`
ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_4", "sky130_fd_sc_hd__buf_8",
             "sky130_fd_sc_hd__clkinv_4", "sky130_fd_sc_hd__nand2_1"]


def _our_gds(path):
    """Our library GDS; built with belt.cells.build_library when missing."""
    path = Path(path)
    if not path.exists():
        try:
            from . import cells as cells_mod
        except ImportError:
            raise BeltError("library GDS missing and the layout generator (belt.cells) is not "
                            "available", str(path))
        cells_mod.build_library(path.parent)
        if not path.exists():
            raise BeltError("build_library did not write the library GDS", str(path))
    return path


def cmd_drc(a):
    from . import LIBRARY
    from .netlist import write_atomic
    if a.kit:
        gds, tap, row_h, cells = kit_hd_gds(), "sky130_fd_sc_hd__tapvpwrvgnd_1", 2.72, KIT_CELLS
        work, png, name = BUILD / "drc" / "kit", BUILD / "png" / "kit", "sky130_fd_sc_hd (subset)"
    else:
        gds, tap, row_h, cells = _our_gds(a.gds), f"{LIBRARY}__tap", a.row_height, None
        work, png, name = BUILD / "drc" / "belt", BUILD / "png", LIBRARY
    cells = a.cell or cells
    problems, text = check_library(gds, tap, row_h, work, png, cells, jobs=a.jobs, lib_name=name,
                                   timing_name="drc_kit" if a.kit else "drc")
    if a.output:
        write_atomic(a.output, text)
    print(text)
    if problems:
        print("\n".join(problems), file=sys.stderr)
        print(f"drc: FAIL, {len(problems)} problem(s); details in {work}", file=sys.stderr)
        return 2
    print("drc: PASS, every count is 0 and no cell equals a kit cell")
    return 0


def add_commands(sub):
    """Register `belt drc` on an argparse subparsers object."""
    from . import LIBRARY
    s = sub.add_parser("drc", help="Magic + KLayout DRC of tapped cells and an abutment array, "
                                   "kit XOR, pictures")
    s.add_argument("--gds", default=str(BUILD / "gds" / f"{LIBRARY}.gds"))
    s.add_argument("--row-height", type=float, default=TEMPLATE.ROW_H)
    s.add_argument("--cell", action="append", help="only this cell (repeatable)")
    s.add_argument("--kit", action="store_true", help="run on a few sky130_fd_sc_hd cells instead")
    s.add_argument("-j", "--jobs", type=int, default=None)
    s.add_argument("-o", "--output", help="write the markdown report here")
    s.set_defaults(func=cmd_drc)
    s = sub.add_parser("pictures", help="PNG of every cell (kit layer colours)")
    s.add_argument("--gds", default=str(BUILD / "gds" / f"{LIBRARY}.gds"))
    s.add_argument("-o", "--output", default=str(BUILD / "png"))
    s.set_defaults(func=cmd_pictures)


def cmd_pictures(a):
    from . import LIBRARY
    gds = _our_gds(a.gds)
    paths = pictures(gds, library_cells(gds, LIBRARY + "__"), a.output)
    print(f"wrote {len(paths)} PNG files to {a.output}")
