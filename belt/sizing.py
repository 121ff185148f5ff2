"""Best-delay sizing search for tapered clock buffers, simulated on Magic C-extracted layouts.

Candidates are chains of inverter stages written as spec lines (one `->` pull-down and one `->`
pull-up rule per stage, so P/N can differ from the config's p_n_ratio). All candidates of a run go
into one temporary spec; belt.cells builds the GDS, belt.extract extracts (mode "c"), and
belt.characterize runs the benches, nproc ngspice sessions in parallel.
"""
import argparse
import itertools
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import characterize as ch
from .config import snap
from .errors import BeltError
from .rules import TEMPLATE as T

ROOT = Path(__file__).resolve().parent.parent
LAMBDA = 0.075                   # um, configs/sky130.conf
W_MIN = 0.36                     # um, finger minimum in areaid.standardc
C_PER_DRIVE = 10e-15             # rated load: drive x 10 fF
SLEW_IN = 100e-12                # input 20-80 % slew (linear ramp)
BALANCE = 0.10                   # |tpLH-tpHL|/avg and |rise-fall|/avg limits
TIE = 0.01                       # candidates within 1 % of the best delay: the narrowest wins


@dataclass(frozen=True)
class Candidate:
    drive: int
    stages: int
    taper: float
    r_in: float                  # P/N of every stage but the last
    r_out: float                 # P/N of the last stage
    w1: float                    # um, first-stage total gate width (N + P)

    @property
    def name(self):
        return (f"cb{self.drive}_s{self.stages}_t{round(self.taper * 10)}"
                f"_a{round(self.r_in * 100)}_b{round(self.r_out * 100)}")

    def lambdas(self):
        """[(nf, n total lambda, p total lambda)] per stage: stage i has the total gate width
        w1 x taper^i split N : P = 1 : r, in whole lambdas, fingers within the template."""
        out = []
        for i in range(self.stages):
            r = self.r_out if i == self.stages - 1 else self.r_in
            wn = self.w1 * self.taper ** i / (1 + r)
            nf = max(1, math.ceil(max(wn / T.WN_MAX, wn * r / T.WP_MAX) - 1e-9))

            def lam(w, hi):
                n = max(round(w / LAMBDA), math.ceil(nf * W_MIN / LAMBDA - 1e-9))
                while snap(n * LAMBDA / nf) > hi:
                    n -= 1
                if abs((n * LAMBDA / nf / 0.005) % 1 - 0.5) < 1e-6:   # no half-grid finger:
                    n += 1 if snap((n + 1) * LAMBDA / nf) <= hi else -1  # rounding ties differ
                return n
            out.append((nf, lam(wn, T.WN_MAX), lam(wn * r, T.WP_MAX)))
        return out

    def widths(self):
        """[(nf, n finger um, p finger um)] per stage, as the spec parser computes them."""
        return [(nf, snap(n * LAMBDA / nf), snap(p * LAMBDA / nf)) for nf, n, p in self.lambdas()]

    def spec_rules(self):
        """The spec text after `name :`."""
        rules, a = [], "A"
        ws = self.lambdas()
        for i, (nf, n, p) in enumerate(ws):
            o = "X" if i == len(ws) - 1 else f"n{i + 1}"
            k = f"{{{nf}}}" if nf > 1 else ""
            rules += [f"{a}<{n}> -> {o}-{k}", f"~{a}<{p}> -> {o}+{k}"]
            a = o
        return " ; ".join(rules)

    def total_w(self):
        ws = self.widths()
        return sum(nf * fn for nf, fn, _ in ws), sum(nf * fp for nf, _, fp in ws)


def kit_w1(drive):
    """Total gate width (N + P) on A of the kit's clkbuf_<drive>, from its CDL (m x w)."""
    subs = ch.read_subckts(ch.KIT_CDL)
    s = subs.get(f"sky130_fd_sc_hd__clkbuf_{drive}")
    if not s:
        raise BeltError(f"no sky130_fd_sc_hd__clkbuf_{drive} in the kit CDL", str(ch.KIT_CDL))
    w = 0.0
    for card in s.body:
        tok = card.split()
        if len(tok) > 5 and tok[2] == "A" and "fet" in tok[5]:
            p = dict(kv.split("=") for kv in tok[6:] if "=" in kv)
            w += float(p.get("m", 1)) * float(p["w"])
    if not w:
        raise BeltError(f"no transistor on A in sky130_fd_sc_hd__clkbuf_{drive}", str(ch.KIT_CDL))
    return w


RATIOS = (1.5, 2, 2.5, 3, 3.5)
R_OUT = (1.5, 2, 2.25, 2.5, 2.75, 3, 3.5)


def candidates(drive):
    w1 = kit_w1(drive)
    grid = [(2, t) for t in (3, 3.5, 4, 4.5, 5, 6, 8)] + [(4, t) for t in (1.5, 2, 2.5, 3)]
    return [Candidate(drive, s, t, a, b, w1)
            for (s, t), a, b in itertools.product(grid, RATIOS, R_OUT)]


def simulate(netlists, cload, workdir, corner="tt", jobs=None):
    """{label: (spice path, subckt)} -> {label: numbers} on characterize.Load (linear input ramp,
    lumped C): tp = (tpLH + tpHL) / 2, skew and rf relative differences. nproc sessions."""
    cor = ch.CORNERS[corner]
    bench = ch.Load(slew=SLEW_IN, cload=cload)
    cells = [ch.cells_from(p, [s], label=lab)[0] for lab, (p, s) in netlists.items()]
    n = max(1, min(jobs or len(os.sched_getaffinity(0)), len(cells)))
    chunks = [cells[i::n] for i in range(n)]
    with ThreadPoolExecutor(n) as ex:
        sess = list(ex.map(lambda k: ch.run_session(cor, [(c, bench) for c in chunks[k]],
                                                    Path(workdir) / f"s{k}", threads=1),
                           range(n)))
    out = {}
    for s in sess:
        for (lab, _), r in s.results.items():
            tp, tt = r["fo4"], (r["trise"] + r["tfall"]) / 2
            out[lab] = dict(r, tp=tp, skew=abs(r["tplh"] - r["tphl"]) / tp,
                            rf=abs(r["trise"] - r["tfall"]) / tt)
    return out


def search(drive, out_dir, jobs=None):
    """Build, extract and simulate every candidate of clkbuf_<drive>; rows sorted by delay."""
    from . import LIBRARY, cells, extract
    out = Path(out_dir) / f"clkbuf_{drive}"
    out.mkdir(parents=True, exist_ok=True)
    cands = candidates(drive)
    spec = out / "candidates.prs"
    spec.write_text("".join(f"{c.name} : {c.spec_rules()}\n" for c in cands))
    paths = cells.build_library(out / "gds", spec=spec)
    names = [f"{LIBRARY}__{c.name}" for c in cands]
    sites = {}
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(out / "gds" / f"{LIBRARY}.gds"))
    pr = ly.layer(236, 0)                 # prBoundary: the cell box
    for n in names:
        sites[n] = round(ly.cell(n).dbbox_per_layer(pr).width() / T.SITE)
    n = max(1, min(jobs or len(os.sched_getaffinity(0)), len(names)))
    with ThreadPoolExecutor(n) as ex:   # one Magic session per share of the cells
        parts = list(ex.map(lambda k: extract.extract_cells(
            paths[names[k]].parent / f"{LIBRARY}.gds", names[k::n], "c", out / f"ext{k}"),
            range(n)))
    ext = {c: v for p in parts for c, v in p.items()}
    res = simulate({c.name: (ext[f"{LIBRARY}__{c.name}"][0], f"{LIBRARY}__{c.name}")
                    for c in cands}, drive * C_PER_DRIVE, out / "sim", jobs=jobs)
    rows = []
    for c in cands:
        r = dict(res[c.name])
        wn, wp = c.total_w()
        r.update(name=c.name, stages=c.stages, taper=c.taper, r_in=c.r_in, r_out=c.r_out,
                 wn=wn, wp=wp, sites=sites[f"{LIBRARY}__{c.name}"], rules=c.spec_rules(),
                 ok=r["skew"] <= BALANCE and r["rf"] <= BALANCE)
        rows.append(r)
    rows.sort(key=lambda r: r["tp"])
    (out / "results.json").write_text(json.dumps(rows, indent=1))
    return rows


# The search's winners (reports/clkbuf.md): drive -> (stages, taper, P/N in, P/N out).
# cells/belt.prs holds Candidate(drive, *WINNERS[drive], kit_w1(drive)).spec_rules().
WINNERS = {4: (2, 4, 3.5, 2.75), 8: (2, 5, 2.5, 2.5), 16: (2, 3, 2.5, 2.75)}


def chosen(drive):
    return Candidate(drive, *WINNERS[drive], kit_w1(drive))


def kit_reference(drives, out_dir, jobs=None):
    """The kit's clkbuf_<drive> layouts, C-extracted, on the same bench and loads."""
    from . import extract
    from .lvs import kit_paths
    names = [f"sky130_fd_sc_hd__clkbuf_{d}" for d in drives]
    ext = extract.extract_cells(kit_paths()[0], names, "c", Path(out_dir) / "kit")
    res = {}
    for d, n in zip(drives, names):
        res[d] = simulate({f"hd:clkbuf_{d}": (ext[n][0], n)}, d * C_PER_DRIVE,
                          Path(out_dir) / "kit" / f"sim{d}", jobs=1)[f"hd:clkbuf_{d}"]
    return res


def winner(rows):
    """Fastest balanced candidate; among those within TIE of it, the narrowest cell."""
    ok = [r for r in rows if r["ok"]]
    if not ok:
        raise BeltError("no candidate meets the balance target")
    best = min(r["tp"] for r in ok)
    return min((r for r in ok if r["tp"] <= best * (1 + TIE)), key=lambda r: (r["sites"], r["tp"]))


def table(rows, top=None):
    """Markdown table of search rows (all, or the `top` fastest balanced and unbalanced)."""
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
    p.add_argument("-o", "--out", default=str(ROOT / "build/clkbuf/search"))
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
