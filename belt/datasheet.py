"""Datasheets: one page per cell (pins, area, FO4 beside the kit, balance, Liberty tables,
energy) from the extracted layouts, lib/*.lib and the FO4 bench."""
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import BUILD, LIBRARY, SPEC, cell_name, height_dir
from . import characterize as ch
from . import views
from .errors import BeltError
from .liberty import (CORNERS, LEF, MID, NS, PF, ROOT, _locked, corner_of,
                      extracted_library, interpolate, lib_arcs, lib_path, liberty_function,
                      read_liberty)
from .postlayout import canonical

# ---------------------------------------------------------------- datasheets
DOCS = height_dir("docs", "datasheets")
PNG_SIZE = (320, 420)            # px; a cell picture stays well under 50 KB


def rated(sc):
    """The sizing search's load bench: 100 ps ramp into the rated load (drive x 50 fF, standard
    drives >= 8, 3 ns window) or else drive x 10 fF (reports/sizing.md)."""
    from .sizing import C_PER_DRIVE, SLEW_IN, rated_load
    drive = int(sc.short.rsplit("_", 1)[1])
    c = rated_load(sc.short)
    return ch.Load(slew=SLEW_IN, cload=c, half=3e-9) if c else \
        ch.Load(slew=SLEW_IN, cload=drive * C_PER_DRIVE)


def kit_extracted(names, work):
    """The kit cells `names`, C-extracted from the kit GDS -> {name: characterize.Cell}."""
    from . import extract
    from .lvs import kit_paths
    ext = extract.extract_cells(kit_paths()[0], names, "c", work / "kit")
    for path, _, _ in ext.values():
        canonical(path)
    return {n: ch.cells_from(p, [sub], label="hd:{}")[0] for n, (p, sub, _) in ext.items()}


# the datasheets' own build folder: a Liberty run holds build/liberty for a long time, and two
# processes extracting into one folder would read each other's half-written netlists
WORK = BUILD / "datasheet"


def fo4_data(corners=("tt", "ss"), work=WORK, cache=True):
    """FO4 of our extracted cells and of the kit's nearest cells (extracted), plus our rated
    load bench; one session per corner and bench kind. -> (spec cells, sim, pairs, {corner:
    results}, {cell name: output-stage (Wn, Wp)}); the widths are read from the extracted
    netlists while the lock is held (another process re-extracting in the same folder removes
    them for a while: a page written after the lock failed on a missing netlist)."""
    work = Path(work)
    with _locked(work):           # held while simulating: other processes re-extract here
        from . import seqchar
        scells, sim = extracted_library(work)
        scells = [c for c in scells if not seqchar.handles(c)]     # the one-input cells
        ours = [sim[c.name] for c in scells]
        kit_cdl = ch.kit_cells()
        near = {c.label: ch.nearest_kit(c, kit_cdl) for c in ours}
        kit = kit_extracted(sorted({k.subckt for k in near.values() if k}), work)
        pairs = [(c, kit[near[c.label].subckt] if near[c.label] else None) for c in ours]
        jobs = [(c, ch.fo4_bench(c)) for c in ours] + [(k, ch.fo4_bench(k)) for k in dict.fromkeys(
            k for _, k in pairs if k)] + [(sim[sc.name], rated(sc)) for sc in scells]
        # one session per corner and bench kind: in one circuit the FO4 instances took the
        # rated-load instances' time points too (tt: 44.8 s of ngspice CPU together, 21.2 s apart)
        kinds = ch.partition(jobs, lambda j: type(j[1]).__name__)
        with ThreadPoolExecutor(len(corners) * len(kinds)) as ex:
            futs = {(c, k): ex.submit(ch.run_session, CORNERS[corner_of(c)], js,
                                      work / "fo4" / c / k, cache, isolate=False)
                    for c in corners for k, js in kinds.items()}
            res = {c: {} for c in corners}
            for (c, _), f in futs.items():
                res[c].update(f.result().results)
        widths = {sc.name: output_widths(sim[sc.name]) for sc in scells}
    return scells, sim, pairs, res, widths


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
    return (interpolate(arc["cell_rise"], s, load) +
            interpolate(arc["cell_fall"], s, load)) / 2 * NS


def _ps(x):
    return f"{x * 1e12:.1f}"


def datasheet_md(sc, cell, kit, res, libs, macros, widths):
    """Markdown datasheet of one logic cell."""
    from .sizing import BALANCE
    name, out, inp = sc.name, cell.outputs[0], cell.inputs[0]
    w, h = macros[name]["size"]
    arcs = {c: lib_arcs(lib)[(name, out, inp)] for c, lib in libs.items()}
    pins = {c: next(p for p in next(g for g in lib.find("cell") if g.args[0] == name).find("pin")
                    if p.args[0] == inp) for c, lib in libs.items()}
    func = liberty_function(sc.inputs, views.truth_table(sc)[out])
    md = [f"# {sc.short}", "", f"`{name}`: {out} = {func}. Spec (`{SPEC.relative_to(ROOT)}`): "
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
    wn, wp = widths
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
           "in ns down, load in pF across; subset of the full table).", ""]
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
           f"Liberty internal energy at tt, {a['rise_power'][0][i]:g} ns, {a['rise_power'][1][j]:g} pF: "
           f"rise {a['rise_power'][2][i][j] * 1e3:.2f} fJ, fall {a['fall_power'][2][i][j] * 1e3:.2f}"
           f" fJ (supply energy minus C V^2 / 2). FO4 energy per transition above.", ""]
    md += leakage_md(name, libs)
    return "\n".join(md)


def leakage_md(name, libs):
    """Leakage in every input state (Liberty `leakage_power` groups) and the worst one."""
    md = ["## Leakage", "", "VPWR power at the DC point per input state, from the Liberty "
          "`leakage_power` groups (nW); the worst state is named.", "",
          "| corner | " + " | ".join(f"when {w}" for w in _states(libs, name)) + " | worst |",
          "|---|" + "---|" * (len(_states(libs, name)) + 1)]
    for c, lib in libs.items():
        cell = next(g for g in lib.find("cell") if g.args[0] == name)
        vals = [(float(g.attrs["value"]), g.attrs["when"]) for g in cell.find("leakage_power")]
        worst = max(vals)
        md.append(f"| {c} | " + " | ".join(f"{v:.4g}" for v, _ in vals) +
                  f" | {worst[0]:.4g} (when {worst[1]}) |")
    return md + [""]


def _states(libs, name):
    lib = next(iter(libs.values()))
    cell = next(g for g in lib.find("cell") if g.args[0] == name)
    return [g.attrs["when"] for g in cell.find("leakage_power")]


def write_datasheets(out=DOCS, work=WORK, cache=True, pictures=True):
    """docs/datasheets/<cell>.md (+ .png) and an index; needs lib/*.lib of tt and ss."""
    from .netlist import write_atomic
    from .verify import pictures as draw
    libs = {}
    for c in ("tt", "ss"):
        p = lib_path(c)
        if not p.is_file():
            raise BeltError(f"no Liberty for corner {c}: run `belt liberty` first", str(p))
        libs[c] = read_liberty(p.read_text(), str(p))
    scells, sim, pairs, res, widths = fo4_data(tuple(libs), work, cache)
    macros = views.lef_macros(LEF)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    kit = dict((c.label, k) for c, k in pairs)
    index = [f"# {LIBRARY} datasheets", "",
             "Written by `belt datasheet` (`make datasheets`) from the extracted layouts, "
             "`lib/*.lib` and the FO4 bench; layout pictures rendered with the kit's layer colours.",
             "", "| cell | function | area um2 | FO4 tt ps | kit cell | kit FO4 tt ps |",
             "|---|---|---|---|---|---|"]
    paths = []
    for sc in scells:
        c = sim[sc.name]
        paths.append(out / f"{sc.short}.md")
        write_atomic(paths[-1], datasheet_md(sc, c, kit[c.label], res, libs, macros,
                                             widths[sc.name]))
        k = kit[c.label]
        w, h = macros[sc.name]["size"]
        index.append(f"| [{sc.short}]({sc.short}.md) | "
                     f"{liberty_function(sc.inputs, views.truth_table(sc)[c.outputs[0]])} | "
                     f"{w * h:.4g} | {_ps(res['tt'][(c.label, 'fo4')]['fo4'])} | "
                     f"{k.label if k else '-'} | "
                     f"{_ps(res['tt'][(k.label, 'fo4')]['fo4']) if k else '-'} |")
    from . import seqchar          # two-input gates, flip-flops, clock gates (no FO4 bench)
    more, rows, names = seqchar.datasheets(out, libs, macros)
    paths += more
    index += rows
    index += ["", "Physical cells (no timing; `dont_use` except the tie cells and the diode):", "",
              "| cell | area um2 | Liberty |", "|---|---|---|"]
    for short, consts in views.PHYSICAL.items():
        name = cell_name(short)
        if name in macros:
            w, h = macros[name]["size"]
            what = ", ".join(f'{o} function "{v}"' for o, v in consts.items()) or (
                "antenna diode (LEF CLASS CORE ANTENNACELL), input "
                + ", ".join(views.PHYSICAL_INPUTS[short]) + ", no function"
                if short in views.PHYSICAL_INPUTS else "dont_use")
            index.append(f"| {short} | {w * h:.4g} | {what} |")
    write_atomic(out / "README.md", "\n".join(index) + "\n")
    if pictures:
        gds = Path(work) / "gds" / f"{LIBRARY}.gds"
        tmp = Path(work) / "png"
        for p in draw(gds, [sc.name for sc in scells] + names, tmp, PNG_SIZE):
            (out / (p.stem.split("__")[-1] + ".png")).write_bytes(p.read_bytes())
    return paths


# ---------------------------------------------------------------- commands
def cmd_datasheet(a):
    paths = write_datasheets(a.out_dir, cache=not a.no_cache, pictures=not a.no_png)
    print(f"wrote {len(paths)} datasheets + README.md in {a.out_dir}")
    return 0


def add_commands(sub):
    s = sub.add_parser("datasheet", help="per-cell datasheets (docs/datasheets/) from lib/*.lib")
    s.add_argument("--out-dir", default=str(DOCS))
    s.add_argument("--no-cache", action="store_true", help="rerun the FO4 simulations")
    s.add_argument("--no-png", action="store_true", help="do not redraw the layout pictures")
    s.set_defaults(func=cmd_datasheet)
