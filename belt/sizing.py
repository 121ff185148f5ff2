"""Best-delay sizing searches, simulated on Magic C-extracted layouts.

Every candidate is a chain of inverter stages written as spec lines (one `->` pull-down and one
`->` pull-up rule per stage, so P/N is free). All candidates of a cell go into one temporary spec;
belt.cells builds the GDS, belt.extract extracts (mode "c"), and belt.characterize runs the
benches, nproc ngspice sessions in parallel. Families: clkbuf (tapered, `python -m belt.sizing`),
and inv / buf / clkinv (`belt size`, reports/sizing.md).
"""
import argparse
import itertools
import json
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, LIBRARY, REPORTS, SPEC, characterize as ch
from .config import snap
from .errors import BeltError
from .rules import TEMPLATE as T
from .spec import MAGIC_ROUNDS_UP

ROOT = Path(__file__).resolve().parent.parent
LAMBDA = 0.075                   # um, configs/sky130.conf
W_MIN = 0.36                     # um, finger minimum in areaid.standardc
WP_MIN = 0.42                    # um, svt pfet finger: the models have no bin below (no special_ pfet)
C_PER_DRIVE = 10e-15             # search load of the small buffers: drive x 10 fF
# Rated load of the large drives (standard Vt, drive >= RATED_MIN_DRIVE): drive x RATED_PER_DRIVE.
# Their score weighs FO4 and the delay into the rated load (geometric mean), and a candidate counts
# only if it can drive that load legally: its slower output transition (20-80 %) at the binding
# corner of the max_capacitance rule (liberty.BINDING), with the slowest input (max_transition),
# stays within LIMIT_FRAC x max_transition, so its max_capacitance is at least the rated load.
RATED_PER_DRIVE = 50e-15
RATED_MIN_DRIVE = 8
LIMIT_FRAC = 0.98
KIT_MAX_DRIVE = 16               # the kit's largest buf / clkbuf: beyond it, its W1 scaled by drive
SLEW_IN = 100e-12                # input 20-80 % slew (linear ramp)
BALANCE = 0.10                   # |tpLH-tpHL|/avg and |rise-fall|/avg limits
TIE = 0.01                       # candidates within 1 % of the best delay: the narrowest wins
BALANCE_SLACK = 0.01             # no balanced candidate: within 1 point of the least imbalance
N_PER_DRIVE = 9                  # lambda of output-stage nfet per unit of drive (inv_1: A<9>)


def rules_of(stages, flavor=None):
    """Spec text after `name :` of a chain [(nf, n lambda, p lambda)] per stage; `flavor` "hvt"
    gives every pull-up `<p,hvt>` (pfet_01v8_hvt), the nfets stay nfet_01v8."""
    rules, a = [], "A"
    fl = f",{flavor}" if flavor else ""
    for i, (nf, n, p) in enumerate(stages):
        o = "X" if i == len(stages) - 1 else f"n{i + 1}"
        if len(stages) == 1:
            o = "Y"
        k = f"{{{nf}}}" if nf > 1 else ""
        rules += [f"{a}<{n}> -> {o}-{k}", f"~{a}<{p}{fl}> -> {o}+{k}"]
        a = o
    return " ; ".join(rules)


def widths_of(stages):
    """[(nf, n finger um, p finger um)] per stage, as the spec parser computes them."""
    return [(nf, snap(n * LAMBDA / nf), snap(p * LAMBDA / nf)) for nf, n, p in stages]


@dataclass(frozen=True)
class Candidate:
    drive: int
    stages: int
    taper: float
    r_in: float                  # P/N of every stage but the last
    r_out: float                 # P/N of the last stage
    w1: float                    # um, first-stage total gate width (N + P)
    flavor: str = None           # "hvt": pfet_01v8_hvt pull-ups

    @property
    def name(self):
        return (f"cb{self.drive}{'h' if self.flavor else ''}_s{self.stages}_t{round(self.taper * 10)}"
                f"_a{round(self.r_in * 100)}_b{round(self.r_out * 100)}")

    def lambdas(self):
        """[(nf, n total lambda, p total lambda)] per stage: stage i has the total gate width
        w1 x taper^i split N : P = 1 : r, in whole lambdas, fingers within the template."""
        out = []
        for i in range(self.stages):
            r = self.r_out if i == self.stages - 1 else self.r_in
            wn = self.w1 * self.taper ** i / (1 + r)
            nf = max(1, math.ceil(max(wn / T.WN_MAX, wn * r / wp_max(self.flavor)) - 1e-9))

            def lam(w, hi):
                n = max(round(w / LAMBDA), math.ceil(nf * W_MIN / LAMBDA - 1e-9))
                while snap(n * LAMBDA / nf) > hi:
                    n -= 1
                if abs((n * LAMBDA / nf / 0.005) % 1 - 0.5) < 1e-6:   # no half-grid finger:
                    n += 1 if snap((n + 1) * LAMBDA / nf) <= hi else -1  # rounding ties differ
                if abs(snap(n * LAMBDA / nf) - MAGIC_ROUNDS_UP) < 1e-9:    # spec.py refuses it
                    n += 1 if snap((n + 1) * LAMBDA / nf) <= hi else -1
                return n
            out.append((nf, lam(wn, T.WN_MAX), lam(wn * r, wp_max(self.flavor))))
        return out

    def widths(self):
        return widths_of(self.lambdas())

    def spec_rules(self):
        """The spec text after `name :`."""
        return rules_of(self.lambdas(), self.flavor)

    def total_w(self):
        ws = self.widths()
        return sum(nf * fn for nf, fn, _ in ws), sum(nf * fp for nf, _, fp in ws)

    def params(self):
        return dict(stages=self.stages, taper=self.taper, r_in=self.r_in, r_out=self.r_out,
                    folds=self.lambdas()[-1][0])


@dataclass(frozen=True)
class Chain:
    """An explicit chain for the inv / buf / clkinv searches: `lam` = ((nf, n, p) lambda) per
    stage; `r_in`, `r_out`, `taper` are the search coordinates the chain was made from."""
    cell: str
    lam: tuple
    r_in: float
    r_out: float
    taper: float = 1.0
    flavor: str = None           # "hvt": pfet_01v8_hvt pull-ups

    @property
    def name(self):
        t = "".join(f"_f{nf}n{n}p{p}" for nf, n, p in self.lam)
        return f"{self.cell.replace('_', '')}{t}"

    @property
    def stages(self):
        return len(self.lam)

    def widths(self):
        return widths_of(self.lam)

    def spec_rules(self):
        return rules_of(self.lam, self.flavor)

    def total_w(self):
        ws = self.widths()
        return sum(nf * fn for nf, fn, _ in ws), sum(nf * fp for nf, _, fp in ws)

    def params(self):
        return dict(stages=self.stages, taper=self.taper, r_in=self.r_in, r_out=self.r_out,
                    folds=self.lam[-1][0])


def kit_w1(drive, kind="clkbuf"):
    """Total gate width (N + P) on A of the kit's <kind>_<drive>, from its CDL (m x w); beyond
    the kit's largest drive (16), that cell's width x drive / 16."""
    if drive > KIT_MAX_DRIVE:
        return kit_w1(KIT_MAX_DRIVE, kind) * drive / KIT_MAX_DRIVE
    subs = ch.read_subckts(ch.KIT_CDL)
    s = subs.get(f"sky130_fd_sc_hd__{kind}_{drive}")
    if not s:
        raise BeltError(f"no sky130_fd_sc_hd__{kind}_{drive} in the kit CDL", str(ch.KIT_CDL))
    w = 0.0
    for card in s.body:
        tok = card.split()
        if len(tok) > 5 and tok[2] == "A" and "fet" in tok[5]:
            p = dict(kv.split("=") for kv in tok[6:] if "=" in kv)
            w += float(p.get("m", 1)) * float(p["w"])
    if not w:
        raise BeltError(f"no transistor on A in sky130_fd_sc_hd__{kind}_{drive}", str(ch.KIT_CDL))
    return w


RATIOS = (1.5, 2, 2.5, 3, 3.5)
RATIOS_HVT = RATIOS + (4, 5)     # hvt first stages: the slow rise of n1 wants a larger P/N
R_OUT = (1.5, 2, 2.25, 2.5, 2.75, 3, 3.5)


def candidates(drive, flavor=None):
    """The clkbuf_<drive> grid (reports/clkbuf.md); flavor "hvt": clkbuf_hvt_<drive>."""
    w1 = kit_w1(drive)
    grid = [(2, t) for t in (3, 3.5, 4, 4.5, 5, 6, 8)]
    # hvt: 2 stages only (HVT_NOTE: 4 balanced stages cost too much); rated drives: 2 stages (a
    # 4-stage chain never won at drive >= 8 and doubles the grid)
    if not flavor and drive < RATED_MIN_DRIVE:
        grid += [(4, t) for t in (1.5, 2, 2.5, 3)]
    return [Candidate(drive, s, t, a, b, w1, flavor)
            for (s, t), a, b in itertools.product(grid, RATIOS_HVT if flavor else RATIOS, R_OUT)]


# ---------------------------------------------------------------- inv / buf / clkinv grids
INV_R = (1.0, 1.25, 1.512, 1.75, 2.0, 2.5, 3.0)     # P/N tried; 1.512 is the config's p_n_ratio
CLKINV_R = INV_R + (3.5, 4.0)                        # balanced edges need a larger P/N
CLKINV_R_HVT = CLKINV_R + (5.0, 6.0)                 # hvt: skew 21.6 % still at 4.0
INV_FOLDS = 3                                        # fold counts tried: the 3 smallest that fit
BUF_R_IN = (1.0, 1.25, 1.512, 2.0, 2.5)
BUF_R_OUT = (1.0, 1.25, 1.512, 1.75, 2.0, 2.5)
BUF_W1 = (0.5, 0.75, 1.0)       # first-stage N+P width as a fraction of the kit buf_<d>'s
BUF_FOLDS = 2
FAMILIES = ("inv", "buf", "clkinv", "clkbuf")


def _exact(n, nf):
    """n lambda splits into nf fingers on the 5 nm grid exactly (W stays what the spec says)."""
    return (15 * n) % nf == 0


def _p_lambda(n, r, nf):
    """Whole lambdas nearest n x r whose nf fingers sit on the 5 nm grid."""
    want = n * r
    opts = [p for p in range(max(6, int(want) - nf - 1), int(want) + nf + 2) if _exact(p, nf)]
    return min(opts, key=lambda p: (abs(p - want), p))


def wp_max(flavor=None):
    """The template's largest pfet finger (hvt: below the hvtp band's top, rules.TEMPLATE)."""
    return T.WP_MAX_HVT if flavor == "hvt" else T.WP_MAX


def _folds(n, p_of, count, flavor=None):
    """The `count` smallest fold numbers for which N (fixed n) and P (p_of(nf)) fit the template."""
    out, nf = [], 1
    while len(out) < count and nf <= 64:
        p = p_of(nf)
        if (_exact(n, nf) and W_MIN - 1e-9 <= n * LAMBDA / nf <= T.WN_MAX + 1e-9
                and abs(n * LAMBDA / nf - MAGIC_ROUNDS_UP) > 1e-9
                and WP_MIN - 1e-9 <= p * LAMBDA / nf <= wp_max(flavor) + 1e-9):
            out.append((nf, p))
        nf += 1
    return out


def stage(n, r, folds=1, flavor=None):
    """[(nf, n, p)] options for one stage of n lambda N and P/N r."""
    return [(nf, n, p) for nf, p in _folds(n, lambda k: _p_lambda(n, r, k), folds, flavor)]


def split_cell(cell):
    """inv_4 -> ("inv", None, 4); inv_hvt_4 -> ("inv", "hvt", 4)."""
    from . import is_hvt, kit_short
    kind, d = kit_short(cell).rsplit("_", 1)
    return kind, ("hvt" if is_hvt(cell) else None), int(d)


def family_candidates(cell):
    """Grid of one inv_<d> / clkinv_<d> (one stage) or buf_<d> (two stages) cell. The output
    stage's N is N_PER_DRIVE x d lambda (the spec's drive); P/N, folds and, for buffers, the
    first stage (<= the kit buf_<d>'s input width: the Cin bound) are free. The hvt variants
    (inv_hvt_<d>, ...) search the same grid with pfet_01v8_hvt pull-ups; clkbuf_hvt_<d> searches
    the clkbuf grid (candidates())."""
    kind, flavor, d = split_cell(cell)
    n_out = N_PER_DRIVE * d
    if kind in ("inv", "clkinv"):
        return [Chain(cell, (s,), r, r, flavor=flavor)
                for r in (INV_R if kind == "inv" else CLKINV_R_HVT if flavor else CLKINV_R)
                for s in stage(n_out, r, INV_FOLDS, flavor)]
    if kind == "clkbuf":
        return candidates(d, flavor)
    if kind != "buf":
        raise BeltError(f"no sizing grid for {cell} (families {', '.join(FAMILIES)})")
    bound = kit_w1(d, "buf") / LAMBDA          # lambda
    out = []
    for f, a, b in itertools.product(BUF_W1, BUF_R_IN, BUF_R_OUT):
        n1 = max(5, math.floor(f * bound / (1 + a)))
        s1 = stage(n1, a, flavor=flavor)
        while s1 and s1[0][1] + s1[0][2] > f * bound + 1e-9 and n1 > 5:
            n1 -= 1
            s1 = stage(n1, a, flavor=flavor)
        if not s1:
            continue
        taper = n_out * (1 + b) / (s1[0][1] + s1[0][2])
        out += [Chain(cell, (s1[0], s2), a, b, round(taper, 2), flavor)
                for s2 in stage(n_out, b, BUF_FOLDS, flavor)]
    return list({c.lam: c for c in out}.values())


def rated_load(cell):
    """Rated load (F) of a standard-Vt cell of drive >= RATED_MIN_DRIVE, else None."""
    kind, flavor, d = split_cell(cell)
    return d * RATED_PER_DRIVE if not flavor and d >= RATED_MIN_DRIVE else None


def bench_for(cell):
    """inv / clkinv: FO4 (the candidate drives 4 copies of itself); buf, clkbuf: the search load
    (drive x 10 fF), or for a rated cell its rated load (window 3 ns)."""
    kind, _, d = split_cell(cell)
    if kind in ("inv", "clkinv"):
        return ch.FO4()
    c = rated_load(cell)
    return ch.Load(slew=SLEW_IN, cload=c, half=3e-9) if c else \
        ch.Load(slew=SLEW_IN, cload=d * C_PER_DRIVE)


def limit_bench(cload):
    """The legality bench of a rated cell: max_transition input into the rated load."""
    from .liberty import MAX_TRANSITION
    return ch.Load(slew=MAX_TRANSITION * 1e-9, cload=cload, half=10e-9)


def balanced_required(cell):
    return cell.startswith("clk")


# ---------------------------------------------------------------- evaluation
def simulate(netlists, cload, workdir, corner="tt", jobs=None, bench=None):
    """{label: (spice path, subckt)} -> {label: numbers} on `bench` (default characterize.Load,
    linear input ramp, lumped cload): tp = (tpLH + tpHL) / 2, skew and rf relative differences.
    nproc sessions."""
    cor = corner if isinstance(corner, ch.Corner) else ch.CORNERS[corner]
    bench = bench or ch.Load(slew=SLEW_IN, cload=cload)
    cells = [ch.cells_from(p, [s], label=lab)[0] for lab, (p, s) in netlists.items()]
    n = max(1, min(jobs or len(os.sched_getaffinity(0)), len(cells)))
    chunks = [cells[i::n] for i in range(n)]
    with ThreadPoolExecutor(n) as ex:
        sess = list(ex.map(lambda k: ch.run_session(cor, [(c, bench) for c in chunks[k]],
                                                    Path(workdir) / f"s{k}"),
                           range(n)))
    out = {}
    for s in sess:
        for (lab, _), r in s.results.items():
            tp, tt = r["fo4"], (r["trise"] + r["tfall"]) / 2
            out[lab] = dict(r, tp=tp, skew=abs(r["tplh"] - r["tphl"]) / tp,
                            rf=abs(r["trise"] - r["tfall"]) / tt)
    return out


def evaluate(cands, bench, out, jobs=None, rated=None):
    """Build, C-extract and simulate candidates (one temporary spec); rows sorted by delay.
    rated (F): also FO4 and the rated-load bench at tt and the legality bench at the binding
    corner; the score `tp` is then sqrt(FO4 x delay into the rated load) (RATED_PER_DRIVE)."""
    from . import LIBRARY, cells, extract
    import klayout.db as db
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    spec = out / "candidates.prs"
    spec.write_text("".join(f"{c.name} : {c.spec_rules()}\n" for c in cands))
    paths = cells.build_library(out / "gds", spec=spec)
    names = [f"{LIBRARY}__{c.name}" for c in cands]
    ly = db.Layout()
    ly.read(str(out / "gds" / f"{LIBRARY}.gds"))
    pr = ly.layer(236, 0)                 # prBoundary: the cell box
    sites = {n: round(ly.cell(n).dbbox_per_layer(pr).width() / T.SITE) for n in names}
    n = max(1, min(jobs or len(os.sched_getaffinity(0)), len(names)))
    with ThreadPoolExecutor(n) as ex:   # one Magic session per share of the cells
        parts = list(ex.map(lambda k: extract.extract_cells(
            paths[names[k]].parent / f"{LIBRARY}.gds", names[k::n], "c", out / f"ext{k}"),
            range(n)))
    ext = {c: v for p in parts for c, v in p.items()}
    nets = {c.name: (ext[f"{LIBRARY}__{c.name}"][0], f"{LIBRARY}__{c.name}") for c in cands}
    res = simulate(nets, None, out / "sim", jobs=jobs, bench=bench)
    if rated:
        from .liberty import BINDING, CORNERS, MAX_TRANSITION
        fo4 = res if isinstance(bench, ch.FO4) else \
            simulate(nets, None, out / "sim_fo4", jobs=jobs, bench=ch.FO4())
        rb = ch.Load(slew=SLEW_IN, cload=rated, half=3e-9)
        load = res if bench == rb else simulate(nets, None, out / "sim_rated", jobs=jobs, bench=rb)
        lim = simulate(nets, None, out / "sim_limit", corner=CORNERS[BINDING], jobs=jobs,
                       bench=limit_bench(rated))
    rows = []
    for c in cands:
        r = dict(res[c.name])
        if rated:
            lt = max(lim[c.name]["trise"], lim[c.name]["tfall"])
            r.update(fo4_tp=fo4[c.name]["tp"], rated_tp=load[c.name]["tp"], rated=rated,
                     tp=math.sqrt(fo4[c.name]["tp"] * load[c.name]["tp"]), limit_trans=lt,
                     legal=lt <= LIMIT_FRAC * MAX_TRANSITION * 1e-9)
        wn, wp = c.total_w()
        r.update(name=c.name, wn=wn, wp=wp, sites=sites[f"{LIBRARY}__{c.name}"],
                 rules=c.spec_rules(), ok=r["skew"] <= BALANCE and r["rf"] <= BALANCE,
                 **c.params())
        r["signed_skew"] = (r["tplh"] - r["tphl"]) / r["tp"]
        rows.append(r)
    rows.sort(key=lambda r: r["tp"])
    (out / "results.json").write_text(json.dumps(rows, indent=1))
    return rows


def search(drive, out_dir, jobs=None):
    """Build, extract and simulate every candidate of clkbuf_<drive>; rows sorted by delay."""
    c = rated_load(f"clkbuf_{drive}")
    return evaluate(candidates(drive), bench_for(f"clkbuf_{drive}"),
                    Path(out_dir) / f"clkbuf_{drive}", jobs, rated=c)


def search_cell(cell, out_dir, jobs=None):
    """The inv / buf / clkinv search of one cell -> rows (also <out_dir>/<cell>/results.json)."""
    return evaluate(family_candidates(cell), bench_for(cell), Path(out_dir) / cell, jobs,
                    rated=rated_load(cell))


# The search's winners (reports/clkbuf.md): drive -> (stages, taper, P/N in, P/N out).
# cells/belt.prs holds Candidate(drive, *WINNERS[drive], kit_w1(drive)).spec_rules().
WINNERS = {4: (2, 4, 3.5, 2.75), 8: (2, 4, 2.5, 2.75), 16: (2, 4, 2.5, 2.75)}

# The inv / buf / clkinv winners (reports/sizing.md): cell -> ((nf, n, p) lambda per stage).
# cells/belt.prs holds rules_of(CELL_WINNERS[cell]).
CELL_WINNERS = {
    "inv_1": ((1, 9, 18),),
    "inv_2": ((1, 18, 27),),
    "inv_4": ((2, 36, 54),),
    "inv_8": ((6, 72, 180),),
    "inv_12": ((9, 108, 270),),
    "inv_16": ((12, 144, 360),),
    "buf_2": ((1, 5, 12), (1, 18, 27)),
    "buf_4": ((1, 11, 11), (2, 36, 54)),
    "buf_8": ((2, 26, 40), (5, 72, 144)),
    "buf_12": ((3, 35, 53), (9, 108, 216)),
    "buf_16": ((3, 52, 79), (9, 144, 252)),
    "clkinv_4": ((4, 36, 108),),
    "clkinv_8": ((15, 72, 288),),
}


# The hvt winners (`belt size --hvt`, reports/sizing_hvt.md): cell -> spec rules.
HVT_WINNERS = {
    "inv_hvt_1": "A<9> -> Y- ; ~A<22,hvt> -> Y+",
    "inv_hvt_2": "A<18> -> Y- ; ~A<27,hvt> -> Y+",
    "inv_hvt_4": "A<36> -> Y-{2} ; ~A<54,hvt> -> Y+{2}",
    "inv_hvt_8": "A<72> -> Y-{4} ; ~A<108,hvt> -> Y+{4}",
    "inv_hvt_12": "A<108> -> Y-{6} ; ~A<164,hvt> -> Y+{6}",
    "inv_hvt_16": "A<144> -> Y-{8} ; ~A<216,hvt> -> Y+{8}",
    "buf_hvt_2": "A<5> -> n1- ; ~A<12,hvt> -> n1+ ; n1<18> -> X- ; ~n1<27,hvt> -> X+",
    "buf_hvt_4": "A<11> -> n1- ; ~A<11,hvt> -> n1+ ; n1<36> -> X-{2} ; ~n1<54,hvt> -> X+{2}",
    "buf_hvt_8": "A<26> -> n1-{2} ; ~A<40,hvt> -> n1+{2} ; n1<72> -> X-{4} ; ~n1<108,hvt> -> X+{4}",
    "buf_hvt_12": "A<35> -> n1-{3} ; ~A<53,hvt> -> n1+{3} ; n1<108> -> X-{6} ; ~n1<164,hvt> -> X+{6}",
    "buf_hvt_16": "A<52> -> n1-{3} ; ~A<79,hvt> -> n1+{3} ; n1<144> -> X-{8} ; ~n1<216,hvt> -> X+{8}",
    "clkinv_hvt_4": "A<36> -> Y-{5} ; ~A<126,hvt> -> Y+{5}",
    "clkinv_hvt_8": "A<72> -> Y-{10} ; ~A<252,hvt> -> Y+{10}",
    "clkbuf_hvt_4": "A<5> -> n1- ; ~A<16,hvt> -> n1+ ; n1<16> -> X-{2} ; ~n1<52,hvt> -> X+{2}",
    "clkbuf_hvt_8": "A<9> -> n1- ; ~A<28,hvt> -> n1+ ; n1<34> -> X-{5} ; ~n1<118,hvt> -> X+{5}",
    "clkbuf_hvt_16": "A<15> -> n1-{3} ; ~A<63,hvt> -> n1+{3} ; n1<59> -> X-{8} ; ~n1<206,hvt> -> X+{8}",
}


# The 18-track winners (`BELT_LIB=18t belt size`, reports/18t/sizing.md; cells/belt_18t.prs holds
# them); with BELT_LIB=18t they are this module's WINNERS / CELL_WINNERS (no hvt variant there).
WINNERS_18T = {4: (2, 4, 3.5, 2.75), 8: (2, 4.5, 2.5, 2.75), 20: (2, 4, 3, 3), 24: (2, 4, 3, 3),
               32: (2, 4, 3, 3)}
CELL_WINNERS_18T = {
    "inv_1": ((1, 9, 18),),
    "inv_4": ((2, 36, 72),),
    "inv_20": ((12, 180, 448),),
    "inv_24": ((18, 216, 648),),
    "inv_32": ((24, 288, 864),),
    "buf_2": ((1, 5, 12), (1, 18, 31)),
    "buf_4": ((1, 11, 11), (2, 36, 54)),
    "buf_8": ((2, 26, 40), (4, 72, 144)),
    "buf_20": ((3, 55, 110), (10, 180, 360)),
    "buf_24": ((4, 56, 140), (12, 216, 432)),
    "buf_32": ((5, 88, 176), (15, 288, 576)),
    "clkinv_20": ((15, 180, 540),),
    "clkinv_24": ((18, 216, 648),),
    "clkinv_32": ((24, 288, 864),),
}


def _by_height():
    from . import LIB_KEY
    if LIB_KEY == "18t":
        return WINNERS_18T, CELL_WINNERS_18T, {}
    return WINNERS, CELL_WINNERS, HVT_WINNERS


WINNERS, CELL_WINNERS, HVT_WINNERS = _by_height()


def winner_rules(cell):
    """The spec rules the sizing search chose for `cell` (cells/belt.prs holds them)."""
    if cell in HVT_WINNERS:
        return HVT_WINNERS[cell]
    if cell in CELL_WINNERS:
        return rules_of(CELL_WINNERS[cell])
    kind, _, d = split_cell(cell)
    if kind == "clkbuf":
        return chosen(d).spec_rules()
    raise BeltError(f"no sizing winner for {cell}")


def chosen(drive):
    return Candidate(drive, *WINNERS[drive], kit_w1(drive))


def kit_reference(drives, out_dir, jobs=None, kind="clkbuf", bench_of=None):
    """The kit's <kind>_<drive> layouts, C-extracted, on the same bench and loads."""
    from . import extract
    from .lvs import kit_paths
    names = [f"sky130_fd_sc_hd__{kind}_{d}" for d in drives]
    ext = extract.extract_cells(kit_paths()[0], names, "c", Path(out_dir) / "kit")
    res = {}
    for d, n in zip(drives, names):
        b = bench_of(f"{kind}_{d}") if bench_of else None
        lab, wd = f"hd:{kind}_{d}", Path(out_dir) / "kit" / f"sim_{kind}{d}"
        res[d] = simulate({lab: (ext[n][0], n)}, d * C_PER_DRIVE, wd, jobs=1, bench=b)[lab]
        c = rated_load(f"{kind}_{d}")
        if c:      # the rated cells' score: sqrt(FO4 x delay into the rated load)
            f = simulate({lab: (ext[n][0], n)}, None, wd / "fo4", jobs=1, bench=ch.FO4())[lab]
            r = simulate({lab: (ext[n][0], n)}, None, wd / "rated", jobs=1,
                         bench=ch.Load(slew=SLEW_IN, cload=c, half=3e-9))[lab]
            res[d] = dict(res[d], fo4_tp=f["tp"], rated_tp=r["tp"], tp=math.sqrt(f["tp"] * r["tp"]))
    return res


def winner(rows, balanced=True):
    """Fastest (balanced) candidate; among those within TIE of it, the narrowest cell. When no
    candidate meets the balance target (the hvt clock inverters: pfet_01v8_hvt turns on later in
    the input swing, and a wider pfet no longer closes the gap, reports/sizing_hvt.md), these
    stand in for the balanced ones: the candidates with |rise - fall| / mean <= BALANCE whose
    delay skew is within BALANCE_SLACK of the least such skew."""
    if not rows:
        raise BeltError("no candidate to choose from")
    rows = [r for r in rows if r.get("legal", True)]     # rated cells: drives its rated load
    if not rows:
        raise BeltError("no candidate drives its rated load within max_transition")
    ok = [r for r in rows if r["ok"] or not balanced]
    if not ok:
        pool = [r for r in rows if r["rf"] <= BALANCE] or rows
        least = min(r["skew"] for r in pool)
        ok = [r for r in pool if r["skew"] <= least + BALANCE_SLACK]
    best = min(r["tp"] for r in ok)
    return min((r for r in ok if r["tp"] <= best * (1 + TIE)), key=lambda r: (r["sites"], r["tp"]))


def table(rows, top=None):
    """Markdown table of clkbuf search rows (all, or the `top` first)."""
    out = ["| candidate | stages | taper | P/N in | P/N out | Wn / Wp um | sites | tp ps | tpLH | "
           "tpHL | skew % | rise | fall | rise/fall diff % | Cin fF | E fJ | balanced |",
           "|" + "---|" * 17]
    for r in rows[:top] if top else rows:
        out.append(f"| {r['name']} | {r['stages']} | {r['taper']:g} | {r['r_in']:g} | "
                   f"{r['r_out']:g} | {r['wn']:.2f} / {r['wp']:.2f} | {r['sites']} | "
                   f"{r['tp'] * 1e12:.1f} | {r['tplh'] * 1e12:.1f} | {r['tphl'] * 1e12:.1f} | "
                   f"{r['skew'] * 100:.1f} | {r['trise'] * 1e12:.1f} | {r['tfall'] * 1e12:.1f} | "
                   f"{r['rf'] * 100:.1f} | {r['cin'] * 1e15:.2f} | {r['energy'] * 1e15:.1f} | "
                   f"{'yes' if r['ok'] else 'no'} |")
    return "\n".join(out) + "\n"


def main(argv=None):
    p = argparse.ArgumentParser(prog="python -m belt.sizing", description=__doc__.splitlines()[0])
    p.add_argument("drive", type=int, nargs="+")
    p.add_argument("-o", "--out", default=str(BUILD / "clkbuf" / "search"))
    p.add_argument("-j", "--jobs", type=int)
    a = p.parse_args(argv)
    try:
        for d in a.drive:
            rows = search(d, a.out, a.jobs)
            w = winner(rows)
            print(f"clkbuf_{d}: {len(rows)} candidates, {sum(r['ok'] for r in rows)} balanced; "
                  f"winner {w['name']} tp {w['tp'] * 1e12:.1f} ps")
            print(f"clkbuf_{d} : {w['rules']}")
    except BeltError as e:
        print(e, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())


# ---------------------------------------------------------------- `belt size` and reports/sizing.md
SIZE_CELLS = tuple(f"inv_{d}" for d in (1, 2, 4, 8, 12, 16)) + \
    tuple(f"buf_{d}" for d in (2, 4, 8, 12, 16)) + ("clkinv_4", "clkinv_8", "clkbuf_8", "clkbuf_16")
# 18 tracks: drives 20, 24, 32 of every family and the smaller drives a block needs to feed them
# (reports/18t/sizing.md; clock buffers in the same search)
SIZE_CELLS_18T = ("inv_1", "inv_4", "buf_2", "buf_4", "buf_8", "clkbuf_4", "clkbuf_8") + tuple(
    f"{k}_{d}" for k in FAMILIES for d in (20, 24, 32))
# `belt size --hvt`: every low-leakage variant, clock buffers included (reports/sizing_hvt.md)
HVT_CELLS = tuple(c.replace("_", "_hvt_") for c in SIZE_CELLS) + \
    tuple(f"clkbuf_hvt_{d}" for d in (4, 8, 16))


def _sized():
    from . import LIB_KEY
    return SIZE_CELLS_18T if LIB_KEY == "18t" else SIZE_CELLS


SIZED = _sized()      # the cells of reports/sizing.md of this library (BELT_LIB)


def balance_ratio(rows):
    """P/N at which tpLH = tpHL, interpolated (linear in log r) over the fewest-fold row of
    each P/N."""
    best = {}
    for r in rows:
        if r["r_out"] not in best or r["folds"] < best[r["r_out"]]["folds"]:
            best[r["r_out"]] = r
    pts = sorted((k, r["signed_skew"]) for k, r in best.items())
    for (r0, s0), (r1, s1) in zip(pts, pts[1:]):
        if s0 >= 0 >= s1 or s0 <= 0 <= s1:
            t = s0 / (s0 - s1) if s0 != s1 else 0.0
            return math.exp(math.log(r0) + t * (math.log(r1) - math.log(r0)))
    return None


def _row(r, buf):
    ws = f"{r['wn']:.2f} / {r['wp']:.2f}"
    tag = "" if r.get("legal", True) else \
        f" (not legal: {r['limit_trans'] * 1e12:.0f} ps into the rated load at ss_n40C_1v28)"
    lead = f"| {r['name']}{tag} | `{r['rules']}` | "
    if buf:
        lead += f"{r['taper']:g} | {r['r_in']:g} | "
    return (lead + f"{r['r_out']:g} | {r['folds']} | {ws} | {r['sites']} | {r['tp'] * 1e12:.1f} | "
            f"{r['tplh'] * 1e12:.1f} / {r['tphl'] * 1e12:.1f} | {r['skew'] * 100:.1f} | "
            f"{r['trise'] * 1e12:.1f} / {r['tfall'] * 1e12:.1f} | {r['rf'] * 100:.1f} | "
            f"{r['cin'] * 1e15:.2f} | {r['energy'] * 1e15:.1f} |")


HVT_NOTE = (
    "**The hvt variants** (`<family>_hvt_<drive>`) are searched on the same grids and benches as "
    "the standard cells (clkbuf_hvt on the clkbuf grid of reports/clkbuf.md, its first-stage "
    f"P/N extended to {', '.join(f'{r:g}' for r in RATIOS_HVT)}; clkinv_hvt P/N extended to "
    f"{', '.join(f'{r:g}' for r in CLKINV_R_HVT[len(CLKINV_R):])}), every pull-up a "
    "`pfet_01v8_hvt` and every pull-down the `nfet_01v8` at L 0.15 um that the kit's hd cells "
    "use too (the nfet-off state leaks like the kit's: reports/postlayout_tt.md). The kit "
    "reference is the hd cell of the same name (pfet_01v8_hvt pull-ups, like for like). "
    "**Balance of the hvt clock cells**: no clkinv_hvt candidate reaches the 10 % delay balance "
    "(the hvt pfet turns on later in the input swing; a wider pfet speeds the rise but loads "
    "the input as much: skew 21.6 % at P/N 4, 20.3 % at 5; the kit's hd clkinv_4 has 19.5 % on "
    "this bench). Where no candidate is balanced, the candidates whose |rise - fall| / mean is "
    f"within {BALANCE:.0%} and whose delay skew is within {BALANCE_SLACK * 100:g} point of the "
    "least such skew stand in for the balanced ones (`sizing.winner`). The same holds for the "
    "2-stage clkbuf_hvt_4 and clkbuf_hvt_8 (least skew 13-14 %: the hvt pull-up of the small "
    "first stage rises late; clkbuf_hvt_16 is balanced); 4 stages reach the balance, but a first pass that allowed them made "
    "clkbuf_hvt_4 a 15-site cell with 1.34 x the kit's FO4, 2.3 x its energy and up to 3 x its "
    "leakage, so the hvt clkbuf grid has 2 stages only, like the standard winners and the "
    "kit's clkbufs (whose hd cells show 31-32 % rise/fall mismatch on this bench).")


def size_report(results, kit, command="belt size"):
    """reports/sizing.md from {cell: rows} and {cell: kit numbers on the same bench}."""
    hvt = any(split_cell(c)[1] for c in results)
    md = ["# Best-delay sizing of the low-leakage (hvt) inv, buf, clkinv and clkbuf on extracted "
          "layouts" if hvt else "# Best-delay sizing of inv, buf and clkinv on extracted layouts", ""]
    if hvt:
        md += [HVT_NOTE, ""]
    md += [
          f"Command: `{command}` (belt/sizing.py; {sum(map(len, results.values()))} candidates, "
          "a few seconds per cell on 8 cores; writes `build/sizing/search/<cell>/`: candidates.prs, "
          "GDS, extraction, decks, results.json). `belt size --report-only` rewrites this file "
          "from those results.json. Clock buffers: reports/clkbuf.md (same engine).", "",
          "## Method", "",
          "- **Flow per candidate**: every candidate of a cell is a spec line in one temporary spec, "
          "drawn by `belt.cells`, C-extracted by `belt.extract` (Magic, cthresh 0, no R; the recipe "
          "of reports/postlayout_tt.md) and simulated by `belt.characterize` at **tt** (1.80 V, "
          "25 C), nproc ngspice sessions.",
          f"- **Fixed by the spec**: the drive. The output stage's total nfet width is the spec's "
          f"x-strength, {N_PER_DRIVE} lambda (0.675 um) per unit of drive, exactly (fold counts "
          "that would put a finger off the 5 nm grid are skipped, so W stays exact).",
          f"- **Inverters** (inv_d, clkinv_d): free are P/N (Wp/Wn in {', '.join(f'{r:g}' for r in INV_R)}; "
          f"clkinv also {', '.join(f'{r:g}' for r in CLKINV_R[len(INV_R):])}) and the fold count (the "
          f"{INV_FOLDS} smallest that fit the template: N finger <= {T.WN_MAX}, P finger <= "
          f"{T.WP_MAX} um, >= {W_MIN} / {WP_MIN} um). Pfet widths are whole lambdas nearest "
          "Wn x P/N that fold onto the grid. **Score: FO4 delay** (belt.characterize.FO4: the "
          "candidate drives 4 copies of itself, fed by a copy of itself), (tpLH + tpHL) / 2.",
          f"- **Buffers** (buf_d, 2 stages): free are the first stage's size (its N+P gate width = "
          f"{', '.join(f'{f:g}' for f in BUF_W1)} x the kit buf_d's input gate width: **the Cin bound** "
          f"is the kit's input width), its P/N ({', '.join(f'{r:g}' for r in BUF_R_IN)}), the "
          f"output P/N ({', '.join(f'{r:g}' for r in BUF_R_OUT)}) and the output fold count (the "
          f"{BUF_FOLDS} smallest). Taper = output (N+P) / first-stage (N+P). **Score: delay at the "
          f"rated load**: C = d x {C_PER_DRIVE * 1e15:g} fF on X, ideal input ramp of "
          f"{SLEW_IN * 1e12:g} ps (20-80 %), (tpLH + tpHL) / 2 at 50 %.",
          f"- **Rated drives** (standard Vt, drive d >= {RATED_MIN_DRIVE}; clkbuf on the grid of "
          "reports/clkbuf.md, 2 stages): each has a **rated load** C_r = d x "
          f"{RATED_PER_DRIVE * 1e15:g} fF, what it is for. **Score: sqrt(FO4 x delay into C_r)** "
          f"(the delay with the {SLEW_IN * 1e12:g} ps ramp, 3 ns window), so both the self-loaded "
          "speed and the rated-load speed count. A candidate takes part only if it **drives C_r "
          "legally**: its slower output transition (20-80 %) into C_r with a max_transition "
          "(1.5 ns) input at ss_n40C_1v28, the corner that binds the max_capacitance rule "
          f"(liberty.py), is <= {LIMIT_FRAC:g} x max_transition, so the cell's max_capacitance "
          "is at least C_r. Drives beyond the kit's 16 bound the buffer's first stage by the kit's "
          "buf_16 / clkbuf_16 input width x d / 16. Columns `FO4` and `rated` give the two delays.",
          f"- **Winner**: the fastest candidate; among those within {TIE:.0%} of it, the narrowest "
          "cell (fewest sites), then the fastest. clkinv must also be **balanced** "
          f"(|tpLH - tpHL| / tp and |rise - fall| / mean <= {BALANCE:.0%}), as for clkbuf.",
          "- **Kit reference**: the kit cell of the same name, C-extracted from its GDS, same bench.",
          "", f"## Winners (held by {SPEC.relative_to(ROOT)} and lib/{LIBRARY}.cdl)", "",
          "| cell | spec | P/N in | P/N out | folds | sites | score ps | FO4 / rated ps | "
          "rated load fF | tpLH / tpHL | rise / fall | Cin fF | candidates | kit score ps | "
          "ours / kit |", "|" + "---|" * 15]
    for cell, rows in results.items():
        w = winner(rows, balanced_required(cell))
        k = kit.get(cell)
        md.append(f"| {cell} | `{w['rules']}` | {w['r_in']:g} | {w['r_out']:g} | {w['folds']} | "
                  f"{w['sites']} | {w['tp'] * 1e12:.1f} | "
                  + (f"{w['fo4_tp'] * 1e12:.1f} / {w['rated_tp'] * 1e12:.1f} | "
                     f"{w['rated'] * 1e15:g} | " if 'rated' in w else "- | - | ")
                  + f"{w['tplh'] * 1e12:.1f} / "
                  f"{w['tphl'] * 1e12:.1f} | {w['trise'] * 1e12:.1f} / {w['tfall'] * 1e12:.1f} | "
                  f"{w['cin'] * 1e15:.2f} | {len(rows)} | "
                  + (f"{k['tp'] * 1e12:.1f} | {w['tp'] / k['tp']:.2f} |" if k else "- | - |"))
    md += ["", "## P/N that balances tpLH = tpHL at FO4 (extracted, tt)", "",
           "Interpolated (log P/N) on the fewest-fold candidate of each P/N, beside the "
           "config's p_n_ratio 1.512 and the P/N that the FO4 score picked.", "",
           "| cell | balancing Wp/Wn | config | FO4-best Wp/Wn | tpHL/tpLH at 1.512 |",
           "|---|---|---|---|---|"]
    for cell, rows in results.items():
        if split_cell(cell)[0] in ("buf", "clkbuf"):
            continue
        b = balance_ratio(rows)
        at = sorted((r for r in rows if abs(r["r_out"] - 1.512) < 1e-6), key=lambda r: r["folds"])
        w = winner(rows, balanced_required(cell))
        md.append(f"| {cell} | {f'{b:.2f}' if b else 'outside the grid'} | 1.512 | "
                  f"{w['wp'] / w['wn']:.2f} | "
                  + (f"{at[0]['tphl'] / at[0]['tplh']:.2f} |" if at else "- |"))
    md += ["", "## Every candidate", "",
           "Sorted by score. Wn / Wp: total um in the cell; skew = |tpLH - tpHL| / tp; r/f = "
           "|rise - fall| / mean; E = energy per output transition from the cell's supply. Rated "
           "drives: score = sqrt(FO4 x rated-load delay), tpLH / tpHL, rise / fall and skew from "
           "the rated-load bench (buf, clkbuf) or FO4 (inv, clkinv); a candidate that does not "
           "drive its rated load legally is marked and cannot win.", ""]
    for cell, rows in results.items():
        buf = split_cell(cell)[0] in ("buf", "clkbuf")
        w = winner(rows, balanced_required(cell))
        md += [f"### {cell} ({len(rows)} candidates; winner {w['name']})", "",
               "| candidate | spec | " + ("taper | P/N in | " if buf else "") +
               "P/N | folds | Wn / Wp um | sites | score ps | tpLH / tpHL | skew % | rise / fall | "
               "r/f % | Cin fF | E fJ |", "|" + "---|" * (15 if buf else 13)]
        md += [_row(r, buf) for r in sorted(rows, key=lambda r: r["tp"])]
        md.append("")
    return "\n".join(md)


def cmd_size(a):
    out = Path(a.work)
    results = {}
    for cell in a.cell or (HVT_CELLS if a.hvt else SIZED):
        f = out / cell / "results.json"
        if a.report_only:
            if not f.is_file():
                raise BeltError(f"no search results for {cell}: run `belt size {cell}` first", str(f))
            results[cell] = json.loads(f.read_text())
        else:
            results[cell] = search_cell(cell, out, a.jobs)
        w = winner(results[cell], balanced_required(cell))
        print(f"{cell}: {len(results[cell])} candidates, winner {w['name']} "
              f"{w['tp'] * 1e12:.1f} ps: {cell} : {w['rules']}")
    kit = {}
    for kind in FAMILIES:
        mine = {split_cell(c)[2]: c for c in results
                if split_cell(c)[0] == kind and split_cell(c)[2] <= KIT_MAX_DRIVE}
        if mine:
            r = kit_reference(sorted(mine), out / "kit" / kind, kind=kind,
                              bench_of=lambda k: bench_for(k))
            kit.update({mine[d]: v for d, v in r.items()})
    output = a.output or str((REPORTS / ("sizing_hvt.md" if a.hvt else "sizing.md")))
    Path(output).write_text(size_report(results, kit, "belt size --hvt" if a.hvt else "belt size"))
    print(f"wrote {output}")
    return 0


def add_commands(sub):
    s = sub.add_parser("size", help="best-delay sizing search of inv/buf/clkinv on extracted layouts")
    s.add_argument("cell", nargs="*", help="cells to size (default: every inv/buf/clkinv, or "
                   "with --hvt every hvt variant)")
    s.add_argument("--hvt", action="store_true",
                   help="the low-leakage variants (pfet_01v8_hvt pull-ups) -> reports/sizing_hvt.md")
    s.add_argument("--work", default=str(BUILD / "sizing" / "search"))
    s.add_argument("-j", "--jobs", type=int)
    s.add_argument("--report-only", action="store_true", help="rewrite the report from results.json")
    s.add_argument("-o", "--output", help="report (default reports/sizing.md, "
                   "reports/sizing_hvt.md with --hvt)")
    s.set_defaults(func=cmd_size)
