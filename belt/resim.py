"""Every timing and power arc of lib/*.lib re-simulated without cache and compared with its table
(reports/resim.md/.csv): the re-simulation of belt.liberty (check_points, resimulate), written
down so that the targets file (targets.toml) can read it."""
import csv
import io
from pathlib import Path

from . import BUILD, REPORTS, liberty as lb
from .config import load
from .spec import parse_file

ROOT = lb.ROOT
WORK = BUILD / "resim"
KINDS = lb.TABLE_KINDS + ("rise_power", "fall_power")
CHECKS = (("table", False), ("interpolated", True))
HEADER = ["corner", "check", "cell", "pin", "kind", "slew_ns", "load_pF", "table", "simulated",
          "err_pct"]


def run(corners=lb.DEFAULT_CORNERS, work=WORK):
    """Re-simulate every cell's arc at a table point and a mid-square point per corner.
    -> [row dict] in HEADER order (values as numbers)."""
    scells = parse_file(str(lb.SPEC), load(str(lb.CONFIG)))
    checks = {f"{c}_{name}": (c, lb.check_points(scells, interp, lb.lib_loads(lb.lib_path(c))))
              for c in corners for name, interp in CHECKS}
    meas = lb.resimulate(checks, work, power=True)
    rows = []
    for key, (corner, pts) in checks.items():
        check = key[len(corner) + 1:]
        arcs = lb.lib_arcs(lb.read_liberty(lb.lib_path(corner).read_text(),
                                           str(lb.lib_path(corner))))
        for (cell, pin), pl in pts.items():
            arc = next(d for (c, _, rel), d in arcs.items() if c == cell and rel == pin and
                       "cell_rise" in d)
            for (s, l), m in zip(pl, meas[key][(cell, pin)]):
                for kind in KINDS:
                    t, x = lb.interpolate(arc[kind], s, l), m[kind]
                    rows.append(dict(corner=corner, check=check, cell=cell.split("__")[-1],
                                     pin=pin, kind=kind, slew_ns=s, load_pF=l, table=t,
                                     simulated=x, err_pct=100 * lb.check_error(kind, t, x)))
    return rows


def points_of(rows, corner, check):
    """(points, measured) of one corner and check from run()'s rows, in the form of
    belt.liberty's check_points / resimulate: ({(cell, pin): [(slew, load), ...]}, {(cell,
    pin): [{kind: simulated}, ...]})."""
    from . import cell_name
    pts, meas = {}, {}
    for r in rows:
        if r["corner"] != corner or r["check"] != check:
            continue
        n = (cell_name(r["cell"]), r["pin"])
        pl, ml = pts.setdefault(n, []), meas.setdefault(n, [])
        if (r["slew_ns"], r["load_pF"]) not in pl:
            pl.append((r["slew_ns"], r["load_pF"]))
            ml.append({})
        ml[pl.index((r["slew_ns"], r["load_pF"]))][r["kind"]] = r["simulated"]
    return pts, meas


def report(rows, tol=lb.CHECK_TOL):
    """(markdown, csv) of the re-simulation."""
    buf = io.StringIO()
    w = csv.writer(buf, lineterminator="\n")
    w.writerow(HEADER)
    for r in rows:
        w.writerow([r["corner"], r["check"], r["cell"], r["pin"], r["kind"],
                    f"{r['slew_ns']:.4g}",
                    f"{r['load_pF']:.4g}", f"{r['table']:.4g}", f"{r['simulated']:.4g}",
                    f"{r['err_pct']:.2f}"])
    md = ["# Liberty arcs re-simulated", "",
          "Command: `belt resim` (belt/resim.py, using belt.liberty `check_points` and "
          "`resimulate`). For each corner of `lib/*.lib`, the library is rebuilt and C-extracted "
          "as for the Liberty, and one fresh ngspice session (no cache) simulates every cell's "
          "arc at two points: an inner table point (`table`) and the middle of a table square "
          "(`interpolated`, bilinear as STA; the slowest-slew row is left out, see "
          "`check_points`). Each of the cell's six tables (cell_rise, cell_fall, rise/fall "
          "transition, rise/fall internal power) is read at that point and compared with the "
          "simulation: err = (table - simulated) / max(|simulated|, base), base 20 ps for delays "
          "and transitions and 3 fJ for energies (near zero a relative error says nothing: "
          "10 % of the base is the 2 ps / 0.3 fJ floor of `belt remeasure`). Each point's "
          "window is twice the settling allowance of the table's own delay and transition "
          "there, with a 5 ps maximum step. Units ns and pJ. All rows: "
          "`reports/resim.csv`.", "",
          f"| corner | check | arcs | within {tol:.0%} | worst |err| | worst arc |",
          "|---|---|---|---|---|---|"]
    groups = {}
    for r in rows:
        groups.setdefault((r["corner"], r["check"]), []).append(r)
    for (corner, check), rs in groups.items():
        worst = max(rs, key=lambda r: abs(r["err_pct"]))
        ok = sum(abs(r["err_pct"]) <= 100 * tol for r in rs)
        md.append(f"| {corner} | {check} | {len(rs)} | {ok} | {abs(worst['err_pct']):.1f} % | "
                  f"{worst['cell']} {worst['pin']} {worst['kind']} |")
    bad = [r for r in rows if abs(r["err_pct"]) > 100 * tol]
    md += ["", f"## Beyond {tol:.0%}", ""]
    if not bad:
        md.append("None.")
    else:
        md += ["| corner | check | cell | kind | slew ns | load pF | table | simulated | err |",
               "|---|---|---|---|---|---|---|---|---|"]
        md += [f"| {r['corner']} | {r['check']} | {r['cell']} {r['pin']} | {r['kind']} | "
               f"{r['slew_ns']:.4g} "
               f"| {r['load_pF']:.4g} | {r['table']:.4g} | {r['simulated']:.4g} | "
               f"{r['err_pct']:+.1f} % |" for r in bad]
    return "\n".join(md) + "\n", buf.getvalue()


def cmd_resim(a):
    from .netlist import write_atomic
    md, text = report(run(a.corner))
    out = Path(a.out_dir)
    write_atomic(out / "resim.md", md)
    write_atomic(out / "resim.csv", text)
    print(f"wrote {out / 'resim.md'} and {out / 'resim.csv'}")
    return 0


def add_commands(sub):
    s = sub.add_parser("resim", help="re-simulate every Liberty arc against its tables")
    s.add_argument("--corner", nargs="+", default=list(lb.DEFAULT_CORNERS),
                   choices=sorted(lb.CORNERS))
    s.add_argument("--out-dir", default=str(REPORTS))
    s.set_defaults(func=cmd_resim)
