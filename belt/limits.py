"""Limits from experiments, not from the constants that drew them.

- Latch-up span: rows `tap | inv_1 ... fill_1 | tap` with a growing number of sites between the
  taps are checked with Magic drc(full) in the same run; the last clean span is the limit the
  block flow's tap spacing (belt/block.py, tests/cases/block/pnr.tcl) and the README must keep.
- Template numbers (row height, site, rails, nwell and implant edges, pin grid) are read back
  from the built GDS and the committed LEF and compared with the values stated in the README's
  Template table (parsed from the README, so the README is what is checked).
"""
import re
from dataclasses import dataclass
from pathlib import Path

from . import LIBRARY, tools
from .errors import BeltError

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
LEF = ROOT / "lib" / f"{LIBRARY}.lef"
EPS = 0.0005          # um: values are on the 5 nm grid
PRB, MET1, NWELL, NSDM, PSDM, LI1_PIN = (236, 0), (68, 20), (64, 20), (93, 44), (94, 20), (67, 16)


# ---------------------------------------------------------------- latch-up experiment
def _cells(gds):
    """{short name: (klayout cell index, width um)} of the library GDS (width from prBoundary)."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    out = {}
    prb = ly.layer(*PRB)
    for c in ly.each_cell():
        if c.name.startswith(f"{LIBRARY}__"):
            box = db.Region(c.begin_shapes_rec(prb)).bbox()
            out[c.name.split("__", 1)[1]] = (c.cell_index(), box.width() * ly.dbu)
    return ly, out


def lu_rows(gds, spans, out):
    """Write `out` with one top cell `row_<n>` per span n (sites between the taps): tap, inv_1
    cells, fill_1 for an odd site, tap. -> (site width um, tap width um)."""
    import klayout.db as db
    ly, cells = _cells(gds)
    need = ("tap", "inv_1", "fill_1")
    if any(c not in cells for c in need):
        raise BeltError(f"the GDS lacks one of {need}", str(gds))
    site = cells["fill_1"][1]
    inv_sites = round(cells["inv_1"][1] / site)
    for n in spans:
        top = ly.create_cell(f"row_{n}")
        seq = ["tap"] + ["inv_1"] * (n // inv_sites) + ["fill_1"] * (n % inv_sites) + ["tap"]
        x = 0.0
        for c in seq:
            top.insert(db.CellInstArray(cells[c][0], db.Trans(round(x / ly.dbu), 0)))
            x += cells[c][1]
    ly.write(str(out))
    return site, cells["tap"][1]


def lu_drc(gds, spans, work):
    """{span in sites: Magic drc(full) error count} of the rows, in one Magic session."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    rows = work / "lu_rows.gds"
    site, tap_w = lu_rows(gds, spans, rows)
    tcl = ["drc off", "gds readonly true", f"gds read {{{rows}}}", "drc style drc(full)"]
    for n in spans:
        tcl += [f"load row_{n}", "select top cell", "drc check", "drc catchup",
                f"puts \"LU_COUNT {n} [drc list count total]\"",
                f"foreach {{m b}} [drc listall why] {{ puts \"LU_WHY {n} $m\" }}"]
    tcl.append("quit -noprompt")
    (work / "lu.tcl").write_text("\n".join(tcl) + "\n")
    r = tools.run_magic(work / "lu.tcl", work, log=work / "lu.log", what="magic LU experiment")
    log = r.stdout + r.stderr
    counts = {int(n): int(c) for n, c in re.findall(r"^LU_COUNT (\d+) (\d+)", log, re.M)}
    if set(counts) != set(spans):
        raise BeltError(f"Magic gave no DRC count for spans {sorted(set(spans) - set(counts))} "
                        f"(see {work / 'lu.log'})")
    why = {}
    for n, m in re.findall(r"^LU_WHY (\d+) (.*)$", log, re.M):
        why.setdefault(int(n), set()).add(m.strip())
    return counts, why, site, tap_w


@dataclass
class LatchUp:
    clean_sites: int     # the longest clean span, sites between the two taps
    fail_sites: int      # the shortest failing span
    site: float          # um
    tap_width: float     # um
    rules: set           # rule messages at the failing span
    runs: int            # Magic sessions

    @property
    def clean_um(self):
        return round(self.clean_sites * self.site, 4)

    @property
    def fail_um(self):
        return round(self.fail_sites * self.site, 4)


def latch_up(gds, work, start=8, limit=1024):
    """Measure the longest clean tap-to-tap span: grow the span (doubling from `start`) until
    Magic fails, then bisect between the last clean and the first failing span."""
    lo, hi, runs, n = 0, None, 0, start
    fails_why = {}
    while hi is None:
        if n > limit:
            raise BeltError(f"no latch-up failure up to {limit} sites: the experiment is broken")
        counts, why, site, tap_w = lu_drc(gds, [n], Path(work) / f"run{runs}")
        runs += 1
        if counts[n] == 0:
            lo, n = n, n * 2
        else:
            hi, fails_why = n, why.get(n, set())
    # bisect in one more session over every span in between
    between = list(range(lo + 1, hi))
    if between:
        counts, why, site, tap_w = lu_drc(gds, between, Path(work) / f"run{runs}")
        runs += 1
        bad = [s for s in between if counts[s]]
        clean = [s for s in between if not counts[s]]
        if bad and clean and max(clean) > min(bad):
            raise BeltError(f"latch-up result not monotonic: clean at {max(clean)} sites, "
                            f"failing at {min(bad)} (see {work})")
        if clean:
            lo = max(clean)
        if bad:
            hi, fails_why = min(bad), why.get(min(bad), set())
    if lo == 0:
        raise BeltError(f"even {start} sites between taps fail Magic DRC: {fails_why}")
    return LatchUp(lo, hi, site, tap_w, fails_why, runs)


H18 = "### 18-track template"      # README: the 18-track table and latch-up paragraph follow it


def readme_section():
    """The README text that states this height's template: "## Template" up to H18 (16 tracks),
    or from H18 to the next "## " heading (18 tracks)."""
    from . import TRACKS
    text = README.read_text()
    if H18 not in text or "## Template" not in text:
        raise BeltError(f"no `## Template` section with a `{H18}` part", str(README))
    if TRACKS == 16:
        return text[text.index("## Template"):text.index(H18)]
    rest = text[text.index(H18):]
    end = re.search(r"^## ", rest, re.M)
    return rest[:end.start()] if end else rest


def readme_latch_up():
    """(clean sites, clean um, failing sites, failing um) stated in the README's Latch-up
    paragraph of this height."""
    text = readme_section()
    m = re.search(r"clean with up to (\d+) sites \(([\d.]+) um\).*?At (\d+)\s+sites \(([\d.]+) um\)"
                  r" it fails", text, re.S)
    if not m:
        raise BeltError("no latch-up statement (`clean with up to N sites (X um) ... At M sites "
                        "(Y um) it fails`)", str(README))
    return int(m.group(1)), float(m.group(2)), int(m.group(3)), float(m.group(4))


def tap_spacing_problems(lu):
    """Every place a tap spacing is used or stated, against the measured limit -> [text]."""
    from . import block, verify
    bad = []
    if block.LU_SPAN > lu.clean_um + EPS:
        bad.append(f"belt/block.py LU_SPAN = {block.LU_SPAN} um, but Magic drc(full) fails "
                   f"at {lu.fail_um} um and is clean only up to {lu.clean_um} um")
    pitch = 2 * block.tap_distance()           # OpenROAD: a tap every 2 x distance in a row
    if pitch - lu.tap_width > lu.clean_um + EPS:
        bad.append(f"tapcell -distance {block.tap_distance()} puts taps {pitch:.2f} um apart "
                   f"(gap {pitch - lu.tap_width:.2f} um), above the measured {lu.clean_um} um")
    if verify.TAP_SPAN > lu.clean_um + EPS:
        bad.append(f"belt/verify.py TAP_SPAN = {verify.TAP_SPAN} um, above the measured "
                   f"{lu.clean_um} um")
    tcl = (block.TCL / "pnr.tcl").read_text()
    if not re.search(r"^tapcell\s.*-distance\s+\$::env\(BELT_TAP_DIST\)", tcl, re.M):
        bad.append("tests/cases/block/pnr.tcl: tapcell does not take -distance from "
                   "BELT_TAP_DIST (the value checked here)")
    cs, cu, fs, fu = readme_latch_up()
    if (cs, fs) != (lu.clean_sites, lu.fail_sites) or abs(cu - lu.clean_um) > EPS or \
            abs(fu - lu.fail_um) > EPS:
        bad.append(f"README says clean up to {cs} sites ({cu} um), failing at {fs} sites ({fu} "
                   f"um); measured: clean up to {lu.clean_sites} sites ({lu.clean_um} um), "
                   f"failing at {lu.fail_sites} sites ({lu.fail_um} um)")
    return bad


# ---------------------------------------------------------------- template read-back
def readme_template():
    """Template numbers as the README's Template table of this height states them -> dict (um)."""
    text = readme_section()
    rows = dict(re.findall(r"^\|\s*([^|]+?)\s*\|\s*(.+?)\s*\|\s*$", text, re.M))

    def get(item, pattern, n=1):
        if item not in rows:
            raise BeltError(f"README Template table has no `{item}` row", str(README))
        m = re.search(pattern, rows[item])
        if not m:
            raise BeltError(f"README Template table, `{item}`: cannot read `{pattern}`", str(README))
        return [float(x) for x in m.groups()] if n > 1 else float(m.group(1))
    t = {}
    t["row_h"] = get("row height", r"=\s*\*\*([\d.]+)\*\*")
    t["site_w"], t["site_h"] = get("row height", r"site `\w+` ([\d.]+) x ([\d.]+)", 2)
    t["rail_w"], t["vgnd_y"], t["vpwr_y"] = get(
        "rails", r"met1 ([\d.]+) wide centred on y = ([\d.]+) \(VGND\) and y = ([\d.]+) \(VPWR\)", 3)
    t["nwell_y"] = get("nwell", r"from \*\*y = ([\d.]+)\*\*")
    t["nsdm_lo"], t["imp_y"], t["psdm_hi"] = get(
        "implants", r"nsdm from ([-\d.]+) up to \*\*y = ([\d.]+)\*\*, psdm from there to ([\d.]+)", 3)
    t["pin_w"], t["pin_x0"], t["pin_dx"] = get(
        "pins", r"([\d.]+) wide, x centred on ([\d.]+) \+ ([\d.]+)k", 3)
    return t


def _on_grid(x, x0, dx):
    k = round((x - x0) / dx)
    return abs(x0 + k * dx - x) <= EPS


def gds_template(gds):
    """{cell: {item: value read from the GDS}} for every library cell."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    dbu = ly.dbu
    out = {}
    for c in ly.each_cell():
        if not c.name.startswith(f"{LIBRARY}__"):
            continue
        reg = lambda l: db.Region(c.begin_shapes_rec(ly.layer(*l))).merged()  # noqa: E731
        box = reg(PRB).bbox()
        w, h = box.width() * dbu, box.height() * dbu
        d = {"box": (box.left * dbu, box.bottom * dbu, w, h)}
        met1 = reg(MET1)

        def rail(y):
            line = db.Region(db.Box(box.left, round(y / dbu) - 1, box.right, round(y / dbu) + 1))
            b = met1.interacting(line).bbox()
            return (b.left * dbu, b.bottom * dbu, b.right * dbu, b.top * dbu)
        d["rails"] = (rail(0.0), rail(h))

        def edge(layer, full):
            """y of the lowest/highest full-width horizontal boundary: the y where the layer
            covers the whole cell width just above (or below) and nothing of it just below."""
            r = reg(layer)
            ys = sorted({e.p1.y for e in r.edges() if e.p1.y == e.p2.y})
            found = []
            for y in ys:
                above = db.Region(db.Box(box.left, y, box.right, y + 1))
                below = db.Region(db.Box(box.left, y - 1, box.right, y))
                if full == "above" and (above - r).is_empty() and (below & r).is_empty():
                    found.append(y * dbu)
                if full == "below" and (below - r).is_empty() and (above & r).is_empty():
                    found.append(y * dbu)
            return found
        d["nwell_bottom"] = edge(NWELL, "above")
        d["nsdm_top"] = edge(NSDM, "below")
        d["psdm_bottom"] = edge(PSDM, "above")
        d["nsdm_lo"] = reg(NSDM).bbox().bottom * dbu if not reg(NSDM).is_empty() else None
        d["psdm_hi"] = reg(PSDM).bbox().top * dbu if not reg(PSDM).is_empty() else None
        d["pins"] = [((p.bbox().left + p.bbox().right) / 2 * dbu, p.bbox().width() * dbu)
                     for p in reg(LI1_PIN).each()]
        out[c.name] = d
    return out


def lef_template(lef=LEF):
    """(site (w, h), {macro: {"size": (w, h), "pins": {pin: [(layer, x0, y0, x1, y1)]}}})."""
    text = Path(lef).read_text()
    m = re.search(r"^SITE\s+\S+.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.M | re.S)
    if not m:
        raise BeltError("no SITE with SIZE", str(lef))
    site = (float(m.group(1)), float(m.group(2)))
    macros = {}
    for name, body in re.findall(r"^MACRO\s+(\S+)(.*?)^END\s+\1", text, re.M | re.S):
        sz = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
        pins = {}
        for pin, pb in re.findall(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1", body, re.M | re.S):
            rects, layer = [], None
            for ln in pb.splitlines():
                lm = re.match(r"\s*LAYER\s+(\S+)", ln)
                if lm:
                    layer = lm.group(1)
                rm = re.match(r"\s*RECT\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)\s+([-\d.]+)", ln)
                if rm:
                    rects.append((layer, *map(float, rm.groups())))
            pins[pin] = rects
        macros[name] = {"size": (float(sz.group(1)), float(sz.group(2))) if sz else None,
                        "pins": pins}
    return site, macros


def template_problems(gds, lef=LEF):
    """Every disagreement between the README's Template numbers and the built GDS / committed
    LEF -> ([text], cells checked)."""
    t = readme_template()
    bad, checked = [], []
    near = lambda a, b: abs(a - b) <= EPS  # noqa: E731
    if not near(t["row_h"], t["site_h"]):
        bad.append(f"README: row height {t['row_h']} but site height {t['site_h']}")
    g = gds_template(gds)
    site, macros = lef_template(lef)
    if not (near(site[0], t["site_w"]) and near(site[1], t["site_h"])):
        bad.append(f"LEF SITE {site[0]} x {site[1]}, README {t['site_w']} x {t['site_h']}")
    for cell in sorted(set(g) | set(macros)):
        if cell not in g or cell not in macros:
            bad.append(f"{cell}: in {'the LEF' if cell in macros else 'the GDS'} only")
            continue
        checked.append(cell)
        d, mac = g[cell], macros[cell]
        x0, y0, w, h = d["box"]
        if not (near(x0, 0) and near(y0, 0) and near(h, t["row_h"])):
            bad.append(f"{cell}: GDS prBoundary at ({x0}, {y0}) height {h}, README row {t['row_h']}")
        if not _on_grid(w, 0, t["site_w"]):
            bad.append(f"{cell}: GDS width {w} is not a whole number of {t['site_w']} sites")
        if mac["size"] is None or not (near(mac["size"][0], w) and near(mac["size"][1], t["row_h"])):
            bad.append(f"{cell}: LEF SIZE {mac['size']}, GDS {w} x {h}, README height {t['row_h']}")
        half = t["rail_w"] / 2
        for (l, b, r, tp), y, nm in zip(d["rails"], (t["vgnd_y"], t["row_h"]), ("VGND", "VPWR")):
            if not (near(l, 0) and near(r, w) and near(b, y - half) and near(tp, y + half)):
                bad.append(f"{cell}: GDS {nm} rail met1 ({l}, {b})-({r}, {tp}), README "
                           f"{t['rail_w']} wide centred on y = {y}, full width")
            rects = [x for x in mac["pins"].get(nm, []) if x[0] == "met1"]
            if not any(near(x[1], 0) and near(x[3], w) and near(x[2], y - half) and
                       near(x[4], y + half) for x in rects):
                bad.append(f"{cell}: LEF {nm} met1 {rects}, README {t['rail_w']} wide centred "
                           f"on y = {y}")
        if not near(t["vpwr_y"], t["row_h"]):
            bad.append(f"README: VPWR rail at y = {t['vpwr_y']}, row height {t['row_h']}")
        for key, want, what in (("nwell_bottom", t["nwell_y"], "nwell bottom edge"),
                                ("nsdm_top", t["imp_y"], "nsdm top edge"),
                                ("psdm_bottom", t["imp_y"], "psdm bottom edge")):
            if not any(near(y, want) for y in d[key]):
                bad.append(f"{cell}: GDS {what} (full width) at {d[key]}, README y = {want}")
        if d["nsdm_lo"] is None or not near(d["nsdm_lo"], t["nsdm_lo"]):
            bad.append(f"{cell}: GDS nsdm bottom {d['nsdm_lo']}, README {t['nsdm_lo']}")
        if d["psdm_hi"] is None or not near(d["psdm_hi"], t["psdm_hi"]):
            bad.append(f"{cell}: GDS psdm top {d['psdm_hi']}, README {t['psdm_hi']}")
        for xc, pw in d["pins"]:
            if not (_on_grid(xc, t["pin_x0"], t["pin_dx"]) and near(pw, t["pin_w"])):
                bad.append(f"{cell}: GDS li1 pin centred at x = {xc:.3f}, {pw:.3f} wide; README "
                           f"{t['pin_w']} wide at {t['pin_x0']} + {t['pin_dx']}k")
        for pin, rects in mac["pins"].items():
            for layer, a, _, b, _ in rects:
                if layer == "li1" and not (_on_grid((a + b) / 2, t["pin_x0"], t["pin_dx"]) and
                                           near(b - a, t["pin_w"])):
                    bad.append(f"{cell}: LEF pin {pin} li1 x {a}-{b}; README {t['pin_w']} wide "
                               f"at {t['pin_x0']} + {t['pin_dx']}k")
    return bad, checked
