"""The library in OpenROAD-flow-scripts (`belt orfs`, `make orfs`): ORFS runs the block tree of
tests/cases/block on the belt16 platform (platform/belt16) through `finish`, and its verdict is
read from the flow's own logs and reports: detailed-route violations, the finish report's
slew/capacitance/fan-out/setup/hold violation counts, the merged GDS, and the tap spacing."""
import os
import re
import shutil
import time
from pathlib import Path

from . import BUILD, LIBRARY, block, cell_name, tools
from .errors import BeltError

ROOT = Path(__file__).resolve().parent.parent
PLATFORM = "belt16"
PLATFORM_DIR = ROOT / "platform" / PLATFORM
DESIGN_CONFIG = block.CASES / "orfs.mk"
OUT = BUILD / "orfs"
TARGET = "finish"
TIMEOUT = 1800
# finish report line -> key; each must be present and 0
FINISH_COUNTS = {"max slew violation count": "slew", "max fanout violation count": "fanout",
                 "max cap violation count": "cap", "setup violation count": "setup",
                 "hold violation count": "hold"}


def dirs(work):
    sub = Path(PLATFORM) / block.TOP / "base"
    return {k: Path(work) / k / sub for k in ("logs", "reports", "results", "objects")}


def run(out=OUT, threads=None, gds=None):
    """Fresh ORFS run into `out` (its WORK_HOME) -> verdict dict (see parse())."""
    fh = block.flow_home()
    out = Path(out).resolve()
    gds = Path(gds or BUILD / "gds" / f"{LIBRARY}.gds").resolve()
    if not gds.is_file():
        raise BeltError("library GDS missing: run `make gds` first", str(gds))
    for d in dirs(out).values():
        shutil.rmtree(d, ignore_errors=True)
    out.mkdir(parents=True, exist_ok=True)
    threads = threads or tools.nproc()
    env = dict(os.environ, OMP_WAIT_POLICY="PASSIVE", BELT_TAP_DISTANCE=str(block.tap_distance()),
               BELT_GDS=str(gds), NUM_CORES=str(threads))
    cmd = ["make", "-f", str(fh / "Makefile"), f"DESIGN_CONFIG={DESIGN_CONFIG}",
           f"WORK_HOME={out}", TARGET]
    t0 = time.monotonic()
    p = tools.run(cmd, out, "ORFS", TIMEOUT, out / "orfs.log", env)
    r = parse(out)
    r.update(returncode=p.returncode, seconds=time.monotonic() - t0, threads=threads)
    return r


def _text(p):
    return p.read_text(errors="replace") if p.is_file() else ""


def tap_gaps_def(def_text, lef_text):
    """Largest gap (um) between neighbouring tap cells in a row of a DEF, and the tap count."""
    tap = cell_name("tap")
    size = re.search(rf"MACRO {tap}\b.*?SIZE (\S+) BY", lef_text, re.S)
    dbu = re.search(r"UNITS DISTANCE MICRONS (\d+)", def_text)
    if not (size and dbu):
        return None, 0
    w, dbu = float(size[1]), int(dbu[1])
    insts = [(n, tap, int(x) / dbu, int(y) / dbu, int(x) / dbu + w, 0.0) for n, x, y in
             re.findall(rf"^\s*- (\S+) {tap} .*?\( (-?\d+) (-?\d+) \)", def_text, re.M)]
    return block.tap_gaps(insts)


def parse(work):
    """Verdict of an ORFS run in WORK_HOME `work`, from its logs and reports only."""
    d = dirs(work)
    route = _text(d["logs"] / "5_2_route.log")
    drvs = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", route)
    drc_rpt = d["reports"] / "5_route_drc.rpt"
    finish = _text(d["reports"] / "6_finish.rpt")
    counts = {}
    for line, key in FINISH_COUNTS.items():
        m = re.findall(rf"^{line} (\d+)$", finish, re.M)
        counts[key] = int(m[-1]) if m else None
    errors = [l for f in sorted(d["logs"].glob("*.log"))
              for l in re.findall(r"^\[ERROR.*$|^Error:.*$", _text(f), re.M)]
    merge = _text(d["logs"] / "6_1_merge.log")
    final_def = _text(d["results"] / "6_final.def")
    gap, taps = tap_gaps_def(final_def, _text(ROOT / "lib" / f"{LIBRARY}.lef"))
    elapsed = {}
    for f in sorted(d["logs"].glob("*.log")):
        m = re.findall(r"^Elapsed time: (?:(\d+):)?(\d+):([\d.]+)\[h:\]min:sec", _text(f), re.M)
        if m:
            h, mnt, s = m[-1]
            elapsed[f.stem] = int(h or 0) * 3600 + int(mnt) * 60 + float(s)
    before = block.verilog_counts(_text(block.CASES / f"{block.TOP}.v"))
    after = block.verilog_counts(_text(d["results"] / "6_final.v"))
    return {"drvs": int(drvs[-1]) if drvs else None,
            "drc_rpt_lines": len(_text(drc_rpt).split()) if drc_rpt.is_file() else None,
            "finish": counts, "errors": errors,
            "gds": (d["results"] / "6_final.gds").is_file() and
            "All LEF cells have matching GDS" in merge and "[ERROR]" not in merge,
            "tap_gap": gap, "taps": taps, "stage_seconds": elapsed,
            "instances": (sum(before.values()), sum(after.values())),
            "changed": {m: (before.get(m, 0), after.get(m, 0)) for m in set(before) | set(after)
                        if before.get(m, 0) != after.get(m, 0)}}


def passed(r):
    return (r.get("returncode", 0) == 0 and r["drvs"] == 0 and r["drc_rpt_lines"] == 0
            and all(v == 0 for v in r["finish"].values()) and not r["errors"] and r["gds"]
            and r["taps"] > 0 and r["tap_gap"] is not None and r["tap_gap"] <= block.LU_SPAN)


def report(r):
    ok = lambda b: "pass" if b else "FAIL"
    f = r["finish"]
    lines = [f"ORFS `{TARGET}` of `{block.TOP}` on platform/{PLATFORM} "
             f"({r.get('threads', '?')} threads, OMP_WAIT_POLICY=PASSIVE): **{ok(passed(r))}**",
             f"- make exit status {r.get('returncode')}; [ERROR] lines in the logs: {len(r['errors'])}",
             f"- detailed-route violations (5_2_route.log DRT-0199): {r['drvs']}; "
             f"5_route_drc.rpt words: {r['drc_rpt_lines']}",
             "- 6_finish.rpt violation counts: " + ", ".join(f"{k} {v}" for k, v in f.items()),
             f"- merged GDS 6_final.gds with every LEF cell: {r['gds']}",
             f"- taps {r['taps']}, largest gap in a row {r['tap_gap']:.2f} um (limit {block.LU_SPAN})",
             f"- instances {r['instances'][0]} in, {r['instances'][1]} out; changed by the flow: "
             + (", ".join(f"{m.split('__')[1]} {a}->{b}" for m, (a, b) in r["changed"].items())
                or "none"),
             f"- wall time {r.get('seconds', 0):.1f} s; stage total "
             f"{sum(r['stage_seconds'].values()):.1f} s"]
    return "\n".join(lines) + "\n"


def cmd_orfs(a):
    r = run(a.out, a.threads)
    text = report(r)
    (Path(a.out) / "orfs.md").write_text(text)
    print(text, end="")
    return 0 if passed(r) else 1


def add_commands(sub):
    s = sub.add_parser("orfs", help="run ORFS on the block (platform/belt16) through finish")
    s.add_argument("--out", default=str(OUT), help="ORFS WORK_HOME (build/orfs)")
    s.add_argument("--threads", type=int, help="NUM_CORES (default: nproc)")
    s.set_defaults(func=cmd_orfs)
