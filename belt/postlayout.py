"""Post-layout characterization: our cells, the kit's hd cells and its high-speed hs cells, all
Magic-extracted by one recipe, on the FO4 bench and (drive-16 cells) a 0.5 pF bench at tt and ss;
leakage in every input state (reports/postlayout_<corner>.md/.csv); P/N strength of the extracted
inverters; the cells without logic (reports/physical_cells.md)."""
import csv
import io
import math
import os
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, DRIVE_CELL, LIBRARY, REPORTS, SPEC, characterize as ch, extract, kit_short, \
    leakage, tools
from .errors import BeltError

ROOT = Path(__file__).resolve().parent.parent
BUILD = BUILD / "postlayout"
KIT = "sky130_fd_sc_hd"
HS = "sky130_fd_sc_hs"           # the kit's high-speed library, from $FLOW_HOME/platforms/sky130hs
LOGIC = re.compile(rf"__{DRIVE_CELL}$")
INVERTER = re.compile(r"(clk)?inv(_hvt)?_\d+")    # the P/N table's cells
RC_CELLS = ("inv_16", "buf_16", "clkinv_8", "clkbuf_16")     # largest drives: also R extracted
# The kit's largest drives: every cell of drive >= 16 is compared with them into 0.5 and 1 pF
# (the 18-track drives have no kit cell of their own name)
REF_BIG = ("buf_16", "clkbuf_16")
PHYSICAL = ("tap", "fill_1", "fill_2", "fill_4", "tiehi", "tielo", "decap_4", "decap_8")
TIE_LOADS = (1e-6, 10e-6, 100e-6)   # A, sourced from tiehi / sunk into tielo
AC_FREQ = 1e6                    # Hz, decap capacitance from the AC supply current
CONFIG_PN = 1.512                # configs/sky130.conf p_n_ratio


def _kit_lef():
    return tools.pdk_root() / f"sky130A/libs.ref/{KIT}/lef/{KIT}.lef"


def hs_paths():
    """(GDS, merged LEF) of sky130_fd_sc_hs in ORFS ($FLOW_HOME/platforms/sky130hs)."""
    base = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "sky130hs"
    gds, lef = base / "gds" / f"{HS}.gds", base / "lef" / f"{HS}_merged.lef"
    for p in (gds, lef):
        if not p.is_file():
            raise BeltError(f"kit file missing: {p} (set FLOW_HOME to the ORFS flow folder)")
    return gds, lef


def lef_sizes(path):
    """{macro: (w, h)} um from a LEF's SIZE lines."""
    text = Path(path).read_text()
    return {m.group(1): (float(m.group(2)), float(m.group(3))) for m in re.finditer(
        r"(?ms)^MACRO (\S+)\s.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text)}


def pr_sizes(gds):
    """{cell: (w, h)} um of every cell's prBoundary (236/0) in a GDS."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    pr = ly.layer(236, 0)
    out = {}
    for c in ly.each_cell():
        b = c.dbbox_per_layer(pr)
        if not b.empty():
            out[c.name] = (round(b.width(), 3), round(b.height(), 3))
    return out


# ---------------------------------------------------------------- build + extract
def extract_all(out=BUILD, spec=None, jobs=None):
    """Build our GDS from the spec, extract our cells and the kit's same-name cells.
    -> dict of {variant: {short: (path, subckt)}}, our areas, kit areas, lvs-mode device counts."""
    from . import cells, lvs
    out = Path(out)
    paths = cells.build_library(out / "gds", spec=spec)
    gds = out / "gds" / f"{LIBRARY}.gds"
    ours = [n for n in paths if LOGIC.search(n)]
    shorts = [n.split("__")[-1] for n in ours]
    phys = [f"{LIBRARY}__{p}" for p in PHYSICAL]
    kit_area = {n.split("__")[-1]: wh for n, wh in lef_sizes(_kit_lef()).items()
                if n.startswith(KIT)}
    kit = list(dict.fromkeys([f"{KIT}__{kit_short(s)}" for s in shorts if kit_short(s) in kit_area]
                             + [f"{KIT}__{s}" for s in REF_BIG])) + \
        [f"{KIT}__decap_4", f"{KIT}__decap_8"]       # inv_hvt_4 is compared with hd inv_4
    kit_gds = lvs.kit_paths()[0]
    hs_gds, hs_lef = hs_paths()
    hs_area = {n.split("__")[-1]: wh for n, wh in lef_sizes(hs_lef).items() if n.startswith(HS)}
    hs = list(dict.fromkeys([f"{HS}__{s}" for s in shorts if s in hs_area] +   # where hs has it
                            [f"{HS}__{s}" for s in REF_BIG]))
    rc_ours = [n for n in ours if n.split("__")[-1] in RC_CELLS]
    rc_kit = [f"{KIT}__{s}" for s in RC_CELLS if s in shorts]
    tasks = [(gds, ours + phys, ("c", "lvs"), out / "ext"),
             (kit_gds, kit, ("c",), out / "ext_kit"),
             (gds, rc_ours, ("rc",), out / "ext_rc"),
             (kit_gds, rc_kit, ("rc",), out / "ext_kit_rc"),
             (hs_gds, hs, ("c",), out / "ext_hs")]
    with ThreadPoolExecutor(len(tasks)) as ex:
        res = list(ex.map(lambda t: extract.extract_cells(t[0], t[1], out_dir=t[3], modes=t[2])
                          if t[1] else {m: {} for m in t[2]}, tasks))
    for r in res:
        for m in ("c", "rc"):
            for p, _, _ in r.get(m, {}).values():
                canonical(p)
    short = lambda n: n.split("__")[-1]  # noqa: E731
    v = {"c": {short(n): (p, s) for n, (p, s, _) in res[0]["c"].items()},
         "kit": {short(n): (p, s) for n, (p, s, _) in res[1]["c"].items()},
         "rc": {short(n): (p, s) for n, (p, s, _) in res[2]["rc"].items()},
         "kit_rc": {short(n): (p, s) for n, (p, s, _) in res[3]["rc"].items()},
         "hs": {short(n): (p, s) for n, (p, s, _) in res[4]["c"].items()}}
    devices = {short(n): lvs.device_count(Path(p).read_text())
               for n, (p, s, _) in res[0]["lvs"].items()}
    ours_area = {short(n): wh for n, wh in pr_sizes(gds).items()}
    return dict(variants=v, logic=shorts, area=ours_area, kit_area=kit_area,
                hs_area={s: hs_area[s] for s in v["hs"]}, devices=devices)


def canonical(path):
    """Sort the parasitic R and C cards of an extracted netlist and renumber them: Magic writes
    them in a varying order, which would defeat the session cache (same circuit, new deck)."""
    path = Path(path)
    lines = re.sub(r"\n\+", " ", path.read_text()).splitlines()
    out, par = [], {"R": [], "C": []}
    for ln in lines:
        k = ln[:1].upper()
        if k in par and re.match(r"[RC]\d+\s", ln, re.I):
            _, a, b, rest = ln.split(None, 3)           # two-terminal: node order is free
            par[k].append(" ".join(sorted((a, b))) + " " + rest)
            continue
        if ln.lower().startswith(".ends"):
            for k in ("R", "C"):
                out += [f"{k}{i} {x}" for i, x in enumerate(sorted(par[k]))]
            par = {"R": [], "C": []}
        out.append(ln)
    path.write_text("\n".join(out) + "\n")


# ---------------------------------------------------------------- FO4 sessions
LABELS = {"c": "{}", "kit": "hd:{}", "cdl": "cdl:{}", "rc": "rc:{}", "kit_rc": "hd-rc:{}",
          "hs": "hs:{}"}
BIG_LOAD = 0.5e-12               # F, the drive-16 bench
HUGE_LOAD = 1e-12                # F, the second one
BIG_DRIVE = re.compile(r"_(\d+)$")
BIG_MIN = 16                     # drives >= this get the 0.5 and 1 pF benches


def big(s):
    """A cell of drive >= BIG_MIN (the 0.5 / 1 pF benches)."""
    m = BIG_DRIVE.search(s)
    return bool(m) and int(m.group(1)) >= BIG_MIN


@dataclass(frozen=True)
class BigLoad(ch.Bench):
    """Delay into a 0.5 pF capacitor, the input from a copy of the same cell (itself fed by a
    third copy from an ideal ramp, so the driver sees a real edge); the driver copy drives only
    the DUT."""
    cload: float = BIG_LOAD
    ramp: float = 0.1e-9
    half: float = 2.0e-9
    name: str = "d500"

    def deck(self, j, cell, corner):
        v = corner.vdd
        cards = [f"V{j}_src {j}_s 0 {self.pwl(v, self.ramp)}", f"V{j}_p {j}_vp 0 {v}",
                 f"V{j}_i {j}_d {j}_a 0",
                 self.inst(j, cell, "sh", f"{j}_s", f"{j}_i0"),
                 self.inst(j, cell, "dr", f"{j}_i0", f"{j}_d"),
                 *self.dut(j, cell, f"{j}_a", f"{j}_y", f"{j}_vp"),
                 f"C{j}_l {j}_y 0 {self.cload:g}",
                 self.nodeset(j, cell, v, {"i0": ("s", 1), "d": ("s", 2), "a": ("s", 2),
                                           "y": ("s", 3)})]
        return cards, self.measures(j, cell, corner)


HUGE = BigLoad(cload=HUGE_LOAD, half=3.0e-9, name="d1000")     # the 1 pF bench


def fo4_jobs(ext, cdl=ch.OUR_CDL):
    """{variant: [(Cell, bench)]}: FO4 of extracted ours, hd, hs, RC ours/hd, and our CDL
    (pre-layout); the 0.5 pF bench of the drive-16 cells of ours, hd and hs. Variants sharing a
    sub-circuit name go to separate sessions."""
    v = dict(ext["variants"])
    logic = ext["logic"]
    v["cdl"] = {s: (Path(cdl), f"{LIBRARY}__{s}") for s in logic}
    out = {}
    for var, cells in v.items():
        out[var] = []
        for s, (p, sub) in cells.items():
            ref = var in ("kit", "hs") and s in REF_BIG
            if s not in logic and not ref:
                continue
            cell = ch.cells_from(p, [sub], label=LABELS[var])[0]
            if s in logic:
                out[var].append((cell, ch.fo4_bench(cell)))
            if var in ("c", "kit", "hs") and big(s):
                out[var] += [(cell, BigLoad()), (cell, HUGE)]
    return out


def run_fo4(jobs_by_var, corners, out=BUILD, cache=True, jobs=None):
    """{corner: {label: numbers}}; every (corner, variant, bench) one ngspice session, nproc at
    a time. One bench to a session: in one circuit every instance takes every other's time
    points, and the FO4 benches of our extracted cells at tt cost 29.6 s of ngspice CPU beside
    the 0.5 and 1 pF benches, 12.8 s apart (values within 0.3 %)."""
    tasks = []
    for c in corners:
        for var, js in jobs_by_var.items():
            for name, part in ch.partition(js, lambda j: j[1].name).items():
                tasks.append((c, f"{var}/{name}", part))
    n = max(1, min(jobs or ch.cpus(), len(tasks)))
    with ThreadPoolExecutor(n) as ex:
        sess = list(ex.map(lambda t: ch.run_session(ch.CORNERS[t[0]], t[2],
                                                    Path(out) / "sim" / t[0] / t[1], cache),
                           tasks))
    res = {c: {} for c in corners}
    for (c, _, _), s in zip(tasks, sess):
        for (lab, bench), r in s.results.items():
            res[c][lab if bench == "fo4" else f"{bench}@{lab}"] = r    # e.g. d500@hd:inv_16
    return res


# ---------------------------------------------------------------- DC / AC deck (P/N, physical)
def _inst(name, path, sub, nets):
    """Instance of an extracted sub-circuit connected by pin name."""
    ports = ch.read_subckts(path)[sub.lower()].ports
    try:
        return f"X{name} " + " ".join(nets[p.upper()] for p in ports) + f" {sub}"
    except KeyError as e:
        raise BeltError(f"{sub}: pin {e} not connected by the bench", str(path))


def static_deck(corner, ext):
    """Cards and {name: expression} of the DC/AC measurements of one corner."""
    v = corner.vdd
    subs, cards, meas, seen = [], [], {}, set()

    def use(path, sub):
        if sub.lower() not in seen:
            seen.add(sub.lower())
            subs.append(ch.subckt_text(path, sub))
    # Saturation currents of the extracted inverters: Y held by a source at VDD (A high, nfets
    # on) or at 0 (A low, pfets on); |Vgs| = |Vds| = VDD.
    for var, lab in (("c", ""), ("kit", "hd_")):
        for s, (path, sub) in ext["variants"][var].items():
            if not INVERTER.fullmatch(s):
                continue
            use(path, sub)
            for side, a, y in (("n", v, v), ("p", 0.0, 0.0)):
                k = f"{lab}{s}_{side}"
                cards += [f"V{k}_a {k}_a 0 {a}", f"V{k}_y {k}_y 0 {y}",
                          _inst(k, path, sub, {"A": f"{k}_a", "Y": f"{k}_y", "VPWR": "vdd",
                                               "VPB": "vdd", "VGND": "0", "VNB": "0"})]
                meas[f"idsat_{k}"] = f"abs(i(V{k}_y))"
    # Leakage in each input state: the cell alone on its own supply, input held at 0 or VDD,
    # output open; DC power at the leakage point (belt.leakage: read where the current leaves
    # the cell, VPWR's side as the cross-check `leakq_`).
    for var, lab in (("c", ""), ("kit", "hd_"), ("hs", "hs_")):
        for s, (path, sub) in ext["variants"][var].items():
            if s not in ext["logic"]:
                continue
            use(path, sub)
            for lv in (0, 1):
                k = f"{lab}{s}_a{lv}"
                gnd, gcards = leakage.ground(k)
                cards += [f"V{k}_p {k}_p 0 {v}", f"V{k}_a {k}_a 0 {lv * v:g}", *gcards,
                          _inst(k, path, sub, {"A": f"{k}_a", "Y": f"{k}_o", "X": f"{k}_o",
                                               "VPWR": f"{k}_p", "VPB": f"{k}_p", **gnd})]
                meas[f"leak_{k}"] = leakage.power(v, k, [] if lv else [f"i(V{k}_a)"])
                meas[f"leakq_{k}"] = f"-{v:g} * (i(V{k}_p)" + (f" + i(V{k}_a))" if lv else ")")
    c = ext["variants"]["c"]
    for s, pin, sign in (("tiehi", "HI", 1), ("tielo", "LO", -1)):
        if s not in c:
            continue
        path, sub = c[s]
        use(path, sub)
        for il in (0.0,) + TIE_LOADS:
            k = f"{s}_{round(il * 1e6)}u"
            src = f"I{k} {k}_o 0 {il:g}" if sign > 0 else f"I{k} vdd {k}_o {il:g}"
            cards += [src, _inst(k, path, sub, {pin: f"{k}_o", "VPWR": "vdd", "VPB": "vdd",
                                                "VGND": "0", "VNB": "0"})]
            meas[f"v_{k}"] = f"v({k}_o)"
    for var, lab in (("c", ""), ("kit", "hd_")):
        for s in ("decap_4", "decap_8"):
            if s not in ext["variants"][var]:
                continue
            path, sub = ext["variants"][var][s]
            use(path, sub)
            k = f"{lab}{s}"
            gnd, gcards = leakage.ground(k)
            cards += [f"V{k} {k}_p 0 dc {v} ac 1", *gcards,
                      _inst(k, path, sub, {"VPWR": f"{k}_p", "VPB": f"{k}_p", **gnd})]
            meas[f"leak_{k}"] = leakage.power(v, k)
            meas[f"leakq_{k}"] = f"-{v:g} * i(V{k})"
            meas[f"cap_{k}"] = f"abs(imag(i(V{k}))) / {2 * math.pi * AC_FREQ:g}"
    return subs, cards, meas


def run_static(corner, ext, out=BUILD, gmin=leakage.GMIN):
    """One ngspice process: `op` (saturation currents, tie levels), the leakage `op` with
    belt.leakage's options and `gmin`, then `ac` at AC_FREQ. -> {measurement: value}."""
    wd = Path(out) / "static" / corner.name
    wd.mkdir(parents=True, exist_ok=True)
    subs, cards, meas = static_deck(corner, ext)
    lib = ch.model_lib(corner, ch._devices("\n".join(subs)), wd)
    dc = [k for k in meas if not k.startswith(("cap_", "leak"))]
    lk = [k for k in meas if k.startswith("leak")]
    ac = [k for k in meas if k.startswith("cap_")]
    text = "\n".join([
        f"* BELT static deck, corner {corner.name}", f'.include "{lib}"', f".temp {corner.temp}",
        f"Vdd vdd 0 {corner.vdd}", *subs, *cards, ".control", "op",
        *[f"let {k} = {meas[k]}" for k in dc], *[f"print {k}" for k in dc], "destroy all",
        f"option {leakage.options(gmin)}", "op",
        *[f"let {k} = {meas[k]}" for k in lk], *[f"print {k}" for k in lk],
        f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}",
        *[f"let {k} = {meas[k]}" for k in ac], *[f"print {k}" for k in ac],
        "echo BELT_STATIC_DONE", ".endc", ".end", ""])
    (wd / ".spiceinit").write_text(ch.SPICEINIT)
    (wd / "static.sp").write_text(text)
    p = tools.run(["ngspice", "-b", "static.sp"], wd, f"corner {corner.name}: static deck", 600,
                  wd / "static.log")
    log = p.stdout + p.stderr
    got = {k.lower(): float(x) for k, x in re.findall(rf"^(\w+)\s*=\s*({ch._NUM})", log, re.M)}
    missing = [k for k in meas if k.lower() not in got or not math.isfinite(got[k.lower()])]
    if "BELT_STATIC_DONE" not in log or missing:
        raise BeltError(f"corner {corner.name}: static deck gave no value for "
                        f"{', '.join(missing) or 'anything'} (see {wd / 'static.log'})")
    leakage.check_log(log, f"corner {corner.name}, deck {wd / 'static.sp'}")
    for k in lk:
        if k.startswith("leak_"):
            got[k.lower()] = leakage.check_value(got[k.lower()], got[f"leakq_{k[5:]}".lower()],
                                                 f"corner {corner.name}, {k} "
                                                 f"({wd / 'static.sp'})")
    return {k: got[k.lower()] for k in meas if not k.startswith("leakq_")}


# ---------------------------------------------------------------- the whole run
def run(corners=("tt", "ss"), out=BUILD, spec=None, cdl=ch.OUR_CDL, cache=True, jobs=None):
    """Extract, simulate, return everything the reports need (one run at a time per `out`)."""
    import fcntl
    Path(out).mkdir(parents=True, exist_ok=True)
    with open(Path(out) / ".lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        ext = extract_all(out, spec, jobs)
        fo4 = run_fo4(fo4_jobs(ext, cdl), corners, out, cache, jobs)
        with ThreadPoolExecutor(len(corners)) as ex:
            st = dict(zip(corners, ex.map(lambda c: run_static(ch.CORNERS[c], ext, out),
                                          corners)))
    return dict(ext=ext, fo4=fo4, static=st)


def pn_rows(data, corner):
    """P/N strength per extracted inverter: drawn Wp/Wn, Idsat_n/Idsat_p, the Wp/Wn that would
    equalize the saturation currents, tpHL/tpLH at FO4."""
    rows = []
    st, fo4 = data["static"][corner], data["fo4"][corner]
    for s in data["ext"]["logic"]:
        if not INVERTER.fullmatch(s):
            continue
        for lab, pre in (("", ""), ("hd:", "hd_")) if s == kit_short(s) and \
                s in data["ext"]["variants"]["kit"] else (("", ""),):
            k = kit_short(s) if pre else s
            wn, wp = _drawn(data["ext"]["variants"]["c" if not pre else "kit"][k])
            i_n, i_p = st[f"idsat_{pre}{k}_n"], st[f"idsat_{pre}{k}_p"]
            f = fo4[f"{lab}{k}"]
            rows.append(dict(cell=f"{lab}{k}", wn=wn, wp=wp, idn=i_n, idp=i_p,
                             ratio=(i_n / wn) / (i_p / wp), hl_lh=f["tphl"] / f["tplh"]))
    return rows


def _drawn(entry):
    """(total nfet W, total pfet W) um of an extracted netlist."""
    path, sub = entry
    w = {"n": 0.0, "p": 0.0}
    for card in ch.read_subckts(path)[sub.lower()].body:
        tok = card.split()
        if card[:1] in "xX" and len(tok) > 5 and re.search(r"[np]fet", tok[5]):
            p = dict(kv.split("=", 1) for kv in tok[6:] if "=" in kv)
            w["n" if "nfet" in tok[5] else "p"] += float(p["w"])
    return w["n"], w["p"]


COLS = [("fo4", "FO4", 1e12), ("tplh", "tpLH", 1e12), ("tphl", "tpHL", 1e12),
        ("trise", "rise", 1e12), ("tfall", "fall", 1e12), ("energy", "E", 1e15),
        ("cin", "Cin", 1e15)]
UNITS = {"fo4": "ps", "tplh": "ps", "tphl": "ps", "trise": "ps", "tfall": "ps", "energy": "fJ",
         "cin": "fF"}


def _f(x):
    return f"{x:.1f}" if abs(x) >= 10 else f"{x:.2f}"


def _row_h():
    from .rules import TEMPLATE as T
    return T.ROW_H


def recipe(corner, command):
    c = ch.CORNERS[corner]
    return (f"Command: `{command}` (belt/postlayout.py). Corner {c.name}: `{c.lib.name}` section "
            f"`{c.section}`, VDD {c.vdd:.2f} V, {c.temp:g} C. **Extraction**: Magic "
            f"(`sky130A.magicrc`), `extract all` then `ext2spice format ngspice; cthresh 0; rthresh "
            f"0; subcircuit top on; extresist off` -> every substrate and coupling capacitance, "
            f"**no resistance** (the sky130 models carry the S/D series resistance). Our cells come "
            f"from the GDS built from `{SPEC.relative_to(ROOT)}`; the kit's cells of the same name and drive "
            f"from `{KIT}.gds`, same recipe. The **RC** column (largest drives: "
            f"{', '.join(RC_CELLS)}) adds `extresist all` (default tolerance; Magic's contact "
            f"resistance comes on top of the models' own, so RC is an upper bound). **Bench** FO4 "
            f"(belt.characterize.FO4): the cell drives 4 copies of itself, its input comes from "
            f"a copy of itself (also loaded by 3 more) fed by a third copy from an ideal 100 ps "
            f"ramp; every copy is the extracted netlist. Delays at 50 % of VDD, FO4 = (tpLH + "
            f"tpHL) / 2, rise/fall 20-80 %, E = energy per output transition from the cell's own "
            f"supply (mean of both edges, load charging included), Cin = input charge per swing / "
            f"VDD. Area = prBoundary (ours, {_row_h():g} um rows) and LEF SIZE (kit, 2.72 um rows). "
            f"Pre-layout = the committed CDL `lib/{LIBRARY}.cdl` on the same bench. **hs** = the "
            f"kit's high-speed cells `{HS}__<cell>` (GDS `$FLOW_HOME/platforms/sky130hs/gds/"
            f"{HS}.gds`, area from its merged LEF, 3.33 um rows), same extraction recipe and "
            f"bench; `-` where hs has no cell of that name. **0.5 pF bench** (drive-16 cells, "
            f"belt.postlayout.BigLoad): the cell drives a {BIG_LOAD * 1e12:g} pF capacitor, its "
            f"input comes from a copy of itself (fed by a third copy from an ideal 100 ps ramp); "
            f"delay = (tpLH + tpHL) / 2 at 50 %. **Leakage**: each cell alone on its own supply, "
            f"input held at 0 (A0) or VDD (A1), output open; VPWR power at the DC point (`op`). "
            f"Max time step {ch.TSTEP_MAX * 1e12:g} ps.")


def report(data, corner, command="belt postlayout"):
    """(markdown, csv) of one corner."""
    fo4, ext = data["fo4"][corner], data["ext"]
    c = ch.CORNERS[corner]
    md = [f"# Post-layout characterization, corner {corner} ({c.vdd:.2f} V, {c.temp:g} C)", "",
          recipe(corner, command), "",
          "## Ours beside the kit (both C-extracted)", "",
          "Each entry: BELT / kit cell of the same name (`sky130_fd_sc_hd__<cell>`); a "
          "low-leakage variant `<family>_hvt_<d>` against `sky130_fd_sc_hd__<family>_<d>` "
          "(pfet_01v8_hvt pull-ups both: the hvt cells' like-for-like comparison; the standard "
          "cells' like-for-like is hs, below). Ratios are ours / kit.", "",
          "| cell | area um2 | FO4 ps | tpLH ps | tpHL ps | rise ps | fall ps | E fJ | Cin fF | "
          "area ratio | FO4 ratio | E ratio |", "|" + "---|" * 12]
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    keys = [k for k, _, _ in COLS]
    w.writerow(["corner", "cell", "area_um2", *[f"{k}_{UNITS[k]}" for k in keys], "kit_area_um2",
                *[f"kit_{k}_{UNITS[k]}" for k in keys], "cdl_fo4_ps", "rc_fo4_ps",
                "kit_rc_fo4_ps", "hs_area_um2", *[f"hs_{k}_{UNITS[k]}" for k in keys],
                "d500_ps", "kit_d500_ps", "hs_d500_ps", "d1000_ps", "kit_d1000_ps", "hs_d1000_ps",
                *[f"{p}leak_a{lv}_nW" for p in ("", "kit_", "hs_") for lv in (0, 1)]])
    st = data["static"][corner]
    for s in ext["logic"]:
        ks = kit_short(s)
        a, b = fo4[s], fo4[f"hd:{ks}"]
        ao = ext["area"][s]
        ak = ext["kit_area"][ks]
        aa, ka = ao[0] * ao[1], ak[0] * ak[1]
        ent = [f"{_f(a[k] * m)} / {_f(b[k] * m)}" for k, _, m in COLS]
        md.append(f"| {s} | {aa:.2f} / {ka:.2f} | " + " | ".join(ent) +
                  f" | {aa / ka:.2f} | {a['fo4'] / b['fo4']:.2f} | {a['energy'] / b['energy']:.2f} |")
        rc, krc = fo4.get(f"rc:{s}"), fo4.get(f"hd-rc:{s}")
        h, ha = fo4.get(f"hs:{s}"), ext["hs_area"].get(s)
        d5 = [fo4.get(f"{b}@{p}{in_variant(p, s)}") for b in ("d500", "d1000")
              for p in ("", "hd:", "hs:")]
        w.writerow([corner, s, f"{aa:.4f}", *[f"{a[k] * m:.4g}" for k, _, m in COLS], f"{ka:.4f}",
                    *[f"{b[k] * m:.4g}" for k, _, m in COLS], f"{fo4[f'cdl:{s}']['fo4'] * 1e12:.4g}",
                    f"{rc['fo4'] * 1e12:.4g}" if rc else "", f"{krc['fo4'] * 1e12:.4g}" if krc else "",
                    f"{ha[0] * ha[1]:.4f}" if ha else "",
                    *[f"{h[k] * m:.4g}" if h else "" for k, _, m in COLS],
                    *[f"{d['fo4'] * 1e12:.4g}" if d else "" for d in d5],
                    *[_leak(st, p, in_variant(p, s), lv) for p in ("", "hd_", "hs_")
                      for lv in (0, 1)]])
    md += ["", "## Pre-layout, C-extracted and RC-extracted FO4", "",
           "| cell | CDL FO4 ps | C-extracted FO4 ps | extracted / CDL | RC FO4 ps | RC / C | "
           "kit C FO4 ps | kit RC FO4 ps |", "|" + "---|" * 8]
    for s in ext["logic"]:
        pre, e = fo4[f"cdl:{s}"]["fo4"], fo4[s]["fo4"]
        rc, krc = fo4.get(f"rc:{s}"), fo4.get(f"hd-rc:{s}")
        md.append(f"| {s} | {pre * 1e12:.1f} | {e * 1e12:.1f} | {e / pre:.2f} | "
                  f"{rc['fo4'] * 1e12:.1f} | {rc['fo4'] / e:.2f} | " if rc else
                  f"| {s} | {pre * 1e12:.1f} | {e * 1e12:.1f} | {e / pre:.2f} | - | - | ")
        md[-1] += f"{fo4[f'hd:{kit_short(s)}']['fo4'] * 1e12:.1f} | " + \
            (f"{krc['fo4'] * 1e12:.1f} |" if krc else "- |")
    md += hs_section(data, corner) + big_load_section(data, corner) + leak_section(data, corner)
    md += ["", "## P/N strength of the extracted inverters", "",
           f"The config's p_n_ratio is {CONFIG_PN} (Wp/Wn of `=>` rules). Measured here: "
           "**Idsat** = drain current of all fingers of one type with |Vgs| = |Vds| = VDD (A "
           "and Y held by sources, extracted netlist). **Wp/Wn for equal Idsat** = "
           "(Idsat_n / Wn) / (Idsat_p / Wp): the width ratio at which the pull-up would carry "
           "the pull-down's saturation current (the strength ratio of the drawn devices). "
           "**tpHL/tpLH** from the FO4 bench above (< 1: the pull-up is the weaker). The P/N "
           "that balances tpLH = tpHL at FO4 (interpolated over the sizing search) is in "
           "reports/sizing.md (tt).", "",
           "| cell | drawn Wn / Wp um | drawn Wp/Wn | Idsat_n / Idsat_p mA | "
           "Wp/Wn for equal Idsat | tpHL/tpLH at FO4 |", "|" + "---|" * 6]
    for r in pn_rows(data, corner):
        md.append(f"| {r['cell']} | {r['wn']:.2f} / {r['wp']:.2f} | {r['wp'] / r['wn']:.2f} | "
                  f"{r['idn'] * 1e3:.3f} / {r['idp'] * 1e3:.3f} | {r['ratio']:.2f} | "
                  f"{r['hl_lh']:.2f} |")
    return "\n".join(md) + "\n", buf.getvalue()


def in_variant(pre, s):
    """The name of our cell `s` in the variant of label prefix `pre` ("hd:", "hd_", "hs:", ...):
    hd has one cell for a standard cell and its hvt twin (inv_hvt_4 -> hd inv_4)."""
    return kit_short(s) if pre in ("hd:", "hd_") else s


def _leak(st, pre, s, lv, scale=1e9):
    """Leakage (nW text) of cell `s` of variant prefix `pre` ("", "hd_", "hs_"), input at lv."""
    x = st.get(f"leak_{pre}{s}_a{lv}")
    return "" if x is None else f"{x * scale:.4g}"


def worst_leak(st, pre, s):
    """(worst leakage W, input state "A0"/"A1") of a cell, or None when it was not measured."""
    got = [(st[f"leak_{pre}{s}_a{lv}"], f"A{lv}") for lv in (0, 1)
           if f"leak_{pre}{s}_a{lv}" in st]
    return max(got) if got else None


def hs_section(data, corner):
    fo4, ext = data["fo4"][corner], data["ext"]
    md = ["", f"## Ours beside the kit's high-speed cells (`{HS}`, both C-extracted)", "",
          "Each entry: BELT / hs cell of the same name; ratios ours / hs; `-`: hs has no such "
          "cell.", "", "| cell | area um2 | FO4 ps | tpLH ps | tpHL ps | E fJ | Cin fF | "
          "area ratio | FO4 ratio |", "|" + "---|" * 9]
    for s in ext["logic"]:
        a, h = fo4[s], fo4.get(f"hs:{s}")
        ao = ext["area"][s][0] * ext["area"][s][1]
        if not h:
            md.append(f"| {s} | {ao:.2f} / - | {_f(a['fo4'] * 1e12)} / - | - | - | - | - | - | - |")
            continue
        ha = ext["hs_area"][s][0] * ext["hs_area"][s][1]
        ent = [f"{_f(a[k] * m)} / {_f(h[k] * m)}" for k, _, m in COLS
               if k in ("fo4", "tplh", "tphl", "energy", "cin")]
        md.append(f"| {s} | {ao:.2f} / {ha:.2f} | " + " | ".join(ent) +
                  f" | {ao / ha:.2f} | {a['fo4'] / h['fo4']:.2f} |")
    return md


def big_load_section(data, corner):
    fo4, ext = data["fo4"][corner], data["ext"]
    md = []
    for bench, load in (("d500", BIG_LOAD), ("d1000", HUGE_LOAD)):
        md += ["", f"## Delay into {load * 1e12:g} pF (drive-16 cells)", "",
               "Delay = (tpLH + tpHL) / 2, input from a copy of the same cell; ratios ours / kit.",
               "", "| cell | ours ps (tpLH / tpHL) | hd ps | hs ps | ours / hd | ours / hs |",
               "|" + "---|" * 6]
        for s in ext["logic"]:
            if not big(s):
                continue
            a, b, h = (fo4.get(f"{bench}@{p}{in_variant(p, s)}") for p in ("", "hd:", "hs:"))
            md.append(f"| {s} | {_f(a['fo4'] * 1e12)} ({_f(a['tplh'] * 1e12)} / "
                      f"{_f(a['tphl'] * 1e12)}) | " +
                      " | ".join(_f(x['fo4'] * 1e12) if x else "-" for x in (b, h)) + " | " +
                      " | ".join(f"{a['fo4'] / x['fo4']:.2f}" if x else "-" for x in (b, h)) +
                      " |")
    return md


def leak_section(data, corner):
    st, ext = data["static"][corner], data["ext"]
    md = ["", "## Leakage in every input state", "",
          "VPWR power at the DC point, nW: A0 / A1 (input low / high), then the worst state "
          "and its ratio to the hd cell's worst state.", "",
          "| cell | ours A0 / A1 | ours worst | hd A0 / A1 | hd worst | hs A0 / A1 | hs worst | "
          "worst ours / hd |", "|" + "---|" * 8]
    for s in ext["logic"]:
        ent = []
        for pre in ("", "hd_", "hs_"):
            k = in_variant(pre, s)
            w = worst_leak(st, pre, k)
            ent += [f"{_leak(st, pre, k, 0, 1e9)} / {_leak(st, pre, k, 1, 1e9)}",
                    f"{w[0] * 1e9:.4g} ({w[1]})"] if w else ["-", "-"]
        wo, wh = worst_leak(st, "", s), worst_leak(st, "hd_", kit_short(s))
        md.append(f"| {s} | " + " | ".join(ent) + f" | {wo[0] / wh[0]:.1f} |")
    return md


def physical_report(data, command="belt postlayout"):
    """reports/physical_cells.md: stated tests for the cells without logic."""
    ext, st = data["ext"], data["static"]
    corners = list(st)
    md = ["# Cells without logic: stated tests", "",
          f"Command: `{command}` (belt/postlayout.py). Netlists: Magic extraction of the GDS built "
          f"from the spec (C-only recipe of reports/postlayout_tt.md; device counts from the "
          f"`ext2spice lvs` netlist). One ngspice `op` + `ac` deck per corner: "
          + ", ".join(f"{c} = {ch.CORNERS[c].vdd:.2f} V, {ch.CORNERS[c].temp:g} C" for c in corners)
          + ".", "",
          "## fill and tap: no devices", "",
          "DRC of each (tapped) is in reports/drc.md. Extracted device count:", "",
          "| cell | devices |", "|---|---|"]
    md += [f"| {s} | {ext['devices'][s]} |" for s in ("tap", "fill_1", "fill_2", "fill_4")]
    md += ["", "## tiehi / tielo: output level under load", "",
           "tiehi: a DC current source draws I from HI to ground; tielo: a source pushes I from "
           "VDD into LO. Level in V and as the distance from the ideal rail; a level more than "
           "VDD/2 off is reported as collapsed (the feedback pair lets go).", "",
           "| cell | corner | VDD | 0 uA | " + " | ".join(f"{i * 1e6:g} uA" for i in TIE_LOADS)
           + " |", "|" + "---|" * (4 + len(TIE_LOADS))]
    for s in ("tiehi", "tielo"):
        for c in corners:
            v = ch.CORNERS[c].vdd
            ent = []
            for il in (0.0,) + TIE_LOADS:
                x = st[c][f"v_{s}_{round(il * 1e6)}u"]
                off = v - x if s == "tiehi" else x
                ent.append(f"{x:.4f} V ({off * 1e3:.1f} mV off)" if off < v / 2 else
                           "collapses (beyond the cell's current)")
            md.append(f"| {s} | {c} | {v:.2f} | " + " | ".join(ent) + " |")
    md += ["", "## decap: capacitance and leakage", "",
           f"Capacitance = |Im(I)| / (2 pi f) of the supply source (1 V AC at {AC_FREQ / 1e6:g} MHz "
           "on the VPWR/VPB node, DC at VDD); leakage = DC power at VDD, the leakage point of "
           "belt/leakage.py (gmin 1e-21 S, read where the current leaves the cell). The sky130 "
           "models carry no gate-tunnelling current and every junction of a decap sits at zero "
           "bias (its sources and drains on the rail of their well), so nothing flows: 0 here "
           "is below 1e-24 W (leakage.RESOLUTION; with ngspice's default gmin and the current "
           "read at VPWR this table showed 3e-5 to 7e-5 pW, the quantization of that reading). "
           "Kit decaps "
           "(`sky130_fd_sc_hd__decap_<n>`, 2.72 um rows) extracted the same way.", "",
           "| cell | corner | VDD | area um2 | C fF | C / area fF/um2 | leakage pW | kit C fF | "
           "kit area um2 | kit leakage pW |", "|" + "---|" * 10]
    for s in ("decap_4", "decap_8"):
        a = ext["area"][s]
        k = ext["kit_area"][s]
        for c in corners:
            x = st[c]
            md.append(f"| {s} | {c} | {ch.CORNERS[c].vdd:.2f} | {a[0] * a[1]:.2f} | "
                      f"{x[f'cap_{s}'] * 1e15:.2f} | {x[f'cap_{s}'] * 1e15 / (a[0] * a[1]):.2f} | "
                      f"{x[f'leak_{s}'] * 1e12:.3g} | {x[f'cap_hd_{s}'] * 1e15:.2f} | "
                      f"{k[0] * k[1]:.2f} | {x[f'leak_hd_{s}'] * 1e12:.3g} |")
    return "\n".join(md) + "\n"


# ---------------------------------------------------------------- the 18-track library
def ref_area_per_drive(s):
    """Area per unit drive (um2) of the 16-track cell this 18-track drive is held against: the
    16-track drive-16 cell of its family (clkinv: the largest 16-track clkinv, drive 8), from the
    committed 16-track LEF."""
    kind = s.rsplit("_", 1)[0]
    sizes = lef_sizes(ROOT / "lib" / "sky130_belt_sc_16t.lef")
    drives = sorted(int(n.rsplit("_", 1)[1]) for n in sizes
                    if re.fullmatch(rf"sky130_belt_sc_16t__{kind}_\d+", n))
    if not drives:
        return None
    d = 16 if 16 in drives else drives[-1]
    w, h = sizes[f"sky130_belt_sc_16t__{kind}_{d}"]
    return w * h / d, d


def report_tall(data, corner, command="belt postlayout"):
    """(markdown, csv) of one corner for a library whose large drives have no kit cell of their
    own name (18 tracks): every cell of drive >= 16 beside the kit's largest hd and hs buf and
    clkbuf into 0.5 and 1 pF, and its area per unit drive beside the 16-track drive-16 cell's."""
    fo4, ext = data["fo4"][corner], data["ext"]
    st = data["static"][corner]
    c = ch.CORNERS[corner]
    ref = {f"{v}_{r}_{b}": fo4.get(f"{b}@{p}{r}") for v, p in (("kit", "hd:"), ("hs", "hs:"))
           for r in REF_BIG for b in ("d500", "d1000")}
    md = [f"# Post-layout characterization of {LIBRARY}, corner {corner} ({c.vdd:.2f} V, "
          f"{c.temp:g} C)", "", recipe(corner, command),
          "", "## Our cells (C-extracted)", "",
          "Kit columns: the hd / hs cell of the same name where the kit has one, else `-`. Area per "
          "drive: area / drive, beside the 16-track library's drive-16 cell of the same family "
          "(clkinv: its largest, clkinv_8; area from the committed 16-track LEF).", "",
          "| cell | area um2 | area / drive | 16t ref / drive | FO4 ps | tpLH / tpHL ps | "
          "rise / fall ps | E fJ | Cin fF | hd FO4 ps | hs FO4 ps |", "|" + "---|" * 11]
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    keys = [k for k, _, _ in COLS]
    w.writerow(["corner", "cell", "area_um2", "area_per_drive_um2", "ref16_cell",
                "ref16_area_per_drive_um2", *[f"{k}_{UNITS[k]}" for k in keys], "kit_fo4_ps",
                "hs_fo4_ps", "d500_ps", "d1000_ps", *[f"{k}_ps" for k in ref],
                "leak_a0_nW", "leak_a1_nW"])
    for s in ext["logic"]:
        a = fo4[s]
        wh = ext["area"][s]
        d = int(s.rsplit("_", 1)[1])
        area = wh[0] * wh[1]
        r16 = ref_area_per_drive(s)
        k, h = fo4.get(f"hd:{s}"), fo4.get(f"hs:{s}")
        md.append(f"| {s} | {area:.2f} | {area / d:.3f} | "
                  + (f"{r16[0]:.3f} ({s.rsplit('_', 1)[0]}_{r16[1]}) | " if r16 else "- | ")
                  + f"{_f(a['fo4'] * 1e12)} | {_f(a['tplh'] * 1e12)} / {_f(a['tphl'] * 1e12)} | "
                  f"{_f(a['trise'] * 1e12)} / {_f(a['tfall'] * 1e12)} | {_f(a['energy'] * 1e15)} | "
                  f"{_f(a['cin'] * 1e15)} | " + " | ".join(_f(x["fo4"] * 1e12) if x else "-"
                                                         for x in (k, h)) + " |")
        dd = [fo4.get(f"{b}@{s}") for b in ("d500", "d1000")]
        w.writerow([corner, s, f"{area:.4f}", f"{area / d:.4f}",
                    f"{s.rsplit('_', 1)[0]}_{r16[1]}" if r16 else "",
                    f"{r16[0]:.4f}" if r16 else "", *[f"{a[k_] * m:.4g}" for k_, _, m in COLS],
                    f"{k['fo4'] * 1e12:.4g}" if k else "", f"{h['fo4'] * 1e12:.4g}" if h else "",
                    *[f"{x['fo4'] * 1e12:.4g}" if x else "" for x in dd],
                    *[f"{x['fo4'] * 1e12:.4g}" if x and big(s) else "" for x in ref.values()],
                    _leak(st, "", s, 0), _leak(st, "", s, 1)])
    for b, load in (("d500", BIG_LOAD), ("d1000", HUGE_LOAD)):
        refs = [(f"{v} {r}", ref[f"{v}_{r}_{b}"]) for v in ("kit", "hs") for r in REF_BIG]
        md += ["", f"## Delay into {load * 1e12:g} pF (drives >= {BIG_MIN})", "",
               "Delay = (tpLH + tpHL) / 2, input from a copy of the same cell (belt.postlayout."
               "BigLoad); beside the kit's largest buffers (hd = sky130_fd_sc_hd, hs = "
               "sky130_fd_sc_hs) on the same bench; ratios ours / theirs.", "",
               "| cell | ours ps (tpLH / tpHL) | " + " | ".join(f"/ {n.replace('kit', 'hd')}"
                                                      for n, _ in refs) + " |",
               "|" + "---|" * (2 + len(refs))]
        md.append("| (reference ps) | | " + " | ".join(_f(x["fo4"] * 1e12) for _, x in refs) + " |")
        for s in ext["logic"]:
            if not big(s):
                continue
            a = fo4[f"{b}@{s}"]
            md.append(f"| {s} | {_f(a['fo4'] * 1e12)} ({_f(a['tplh'] * 1e12)} / "
                      f"{_f(a['tphl'] * 1e12)}) | " +
                      " | ".join(f"{a['fo4'] / x['fo4']:.2f}" for _, x in refs) + " |")
    md += ["", "## Leakage", "", "VPWR power at the DC point, nW, input low / high.", "",
           "| cell | A0 | A1 |", "|---|---|---|"]
    md += [f"| {s} | {_leak(st, '', s, 0)} | {_leak(st, '', s, 1)} |" for s in ext["logic"]]
    return "\n".join(md) + "\n", buf.getvalue()


def write_reports(data, out_dir, command="belt postlayout"):
    from . import LIB_KEY
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for c in data["fo4"]:
        md, text = (report if LIB_KEY == "16t" else report_tall)(data, c, command)
        (out / f"postlayout_{c}.md").write_text(md)
        (out / f"postlayout_{c}.csv").write_text(text)
        written += [out / f"postlayout_{c}.md", out / f"postlayout_{c}.csv"]
    (out / "physical_cells.md").write_text(physical_report(data, command))
    return written + [out / "physical_cells.md"]


def cmd_postlayout(a):
    data = run(a.corner, Path(a.work), cache=not a.no_cache)
    for p in write_reports(data, a.out_dir):
        print(f"wrote {p}")
    return 0


def add_commands(sub):
    s = sub.add_parser("postlayout", help="extracted ours vs kit hd/hs at tt/ss, P/N, physical cells")
    s.add_argument("--corner", nargs="+", default=["tt", "ss"], choices=sorted(ch.CORNERS))
    s.add_argument("--out-dir", default=str(REPORTS))
    s.add_argument("--work", default=str(BUILD))
    s.add_argument("--no-cache", action="store_true", help="rerun ngspice even if the deck is unchanged")
    s.set_defaults(func=cmd_postlayout)
