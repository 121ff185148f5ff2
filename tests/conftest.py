"""Sign-off summary: one row per stage (test file -> stage), printed at the end of every run and
written to build/signoff/summary.md (a selective run: summary_partial.md). Tests add counts with
the `record` fixture. Each test's time (setup + call + teardown), CPU seconds and outcome go to
durations.csv beside the summary (durations_partial.csv), slowest first."""
import time
from fnmatch import fnmatch
from pathlib import Path

import pytest

from belt import BUILD, LIB_KEY

ROOT = Path(__file__).resolve().parent.parent
SUMMARY = BUILD / "signoff" / "summary.md"
# BELT_LIB=18t: the files that check a library's cells and views run on the 18-track library
# (every other file checks the 16-track library only: sequential cells, hvt variants, CTS, ORFS,
# kit comparisons by cell name, the spec language). Inside them, tests marked `only16t` are about
# cells the 18-track library does not have (the deselection is listed, not skipped).
TESTS_18T = ("test_netlist.py", "test_layout.py", "test_drc.py", "test_xor.py", "test_lvs.py",
             "test_function.py", "test_lef.py", "test_verilog.py", "test_liberty.py",
             "test_datasheet.py", "test_views.py", "test_antenna.py", "test_block.py", "test_repair.py",
             "test_postlayout.py", "test_remeasure.py", "test_powerpins.py", "test_limits.py",
             "test_signoff.py", "test_kitrules.py", "test_drills.py", "test_leakage.py")
STAGES = {  # stage -> test files, in table order
    "set-up (tools)": ("test_toolcheck.py",),
    "netlist": ("test_spec.py", "test_config.py", "test_netlist.py"),
    "layout": ("test_layout.py",),
    "DRC": ("test_drc.py",),
    "XOR": ("test_xor.py",),
    "LVS": ("test_lvs.py",),
    "extraction/char": ("test_characterize.py", "test_clkbuf.py", "test_postlayout.py"),
    "function (ngspice vs Verilog)": ("test_function.py",),
    "views LEF/Verilog/Liberty": ("test_lef.py", "test_verilog.py", "test_liberty.py",
                                  "test_datasheet.py", "test_views.py", "test_seqchar.py"),
    "synthesis (Yosys)": ("test_yosys.py",),
    "antenna (LEF data, diode, OpenROAD)": ("test_antenna.py",),
    "block": ("test_block.py", "test_repair.py", "test_cts.py"),
    "ORFS": ("test_orfs.py",),
    "independent checks": ("test_remeasure.py", "test_powerpins.py", "test_limits.py",
                           "test_kitrules.py", "test_leakage.py"),
    "planted faults (tests/drills)": ("test_drills.py",),
    "sign-off gate": ("test_signoff.py",),
    "targets/release": ("test_targets.py", "test_bench.py"),
}
# Drills: the fixed list tests/drills/drills.toml (tests/drill_runner.py), this library's entries.
# A patch drill is caught when its item of tests/test_drills.py passes; a data drill when every
# item of its test function passes. A listed drill with no item is NOT RUN (the run is then not
# PASS); a test named *drill* outside the list counts as a drill of its own (and
# tests/test_drills.py fails on it).
from drill_runner import ListError, load as _load_drills, uses_build  # noqa: E402
try:
    DRILL_LIST = _load_drills()
except ListError as e:
    raise pytest.UsageError(str(e))
DRILLS = {d.name: d for d in DRILL_LIST if LIB_KEY in d.libs}
PATCH_TEST = "test_drills.py::test_patch_drill_is_caught"
# Coverage accounting: check name -> True when it runs per Liberty corner. Each must
# record, through `record(check=..., covered=...)`, every cell of the LEF/CDL (and every corner
# file of lib/); less than that, or no record at all, fails the sign-off.
COVERAGE = {
    "Liberty re-measurement": True,
    "Verilog power-pin states": False,
    "template read-back (GDS, LEF)": False,
    "DRC (Magic, KLayout)": False,
    "LVS (netgen)": False,
    "Liberty regeneration": True,
}
_KEY = "belt_record"
DRILL_SAID = "belt_drill_said"     # (drill, what its checks printed): user property of a patch drill


def stage_of(nodeid):
    f = nodeid.split("::")[0].rsplit("/", 1)[-1]
    return next((s for s, files in STAGES.items() if f in files), "other")


def drill_nodeid(d):
    """A test node id that belongs to drill `d` (the sign-off tests fake such items)."""
    return f"tests/{PATCH_TEST}[{d.name}]" if d.patch else f"tests/{d.test.replace('*', '')}"


def drill_of(nodeid):
    """The name of the drill a test item belongs to, or None (a test named *drill* outside the
    list: its file::function)."""
    f, _, rest = nodeid.rsplit("/", 1)[-1].partition("::")
    func = rest.split("[")[0]
    key = f"{f}::{func}"
    for d in DRILLS.values():
        if (d.patch and f"{f}::{rest}" == f"{PATCH_TEST}[{d.name}]") or \
                (d.test and fnmatch(key, d.test)):
            return d.name
    return key if "drill" in func and f != "test_drills.py" else None


@pytest.fixture
def record(request):
    """record(stage=None, cells=0, errors=0, drills=0, check=None, covered=None): counts for the
    sign-off table. `cells` may be a number or the names of the cells checked. Stage defaults
    to the file's stage. `check` (a COVERAGE name) with `covered`, {corner: cells} or a list of
    cells, enters the coverage table."""
    def rec(stage=None, cells=0, errors=0, drills=0, check=None, covered=None):
        if not isinstance(cells, int):
            cells = sorted(set(cells))
        if covered is not None and not isinstance(covered, dict):
            covered = {"-": sorted(set(covered))}
        request.node.user_properties.append(
            (_KEY, {"stage": stage or stage_of(request.node.nodeid), "cells": cells,
                    "errors": int(errors), "drills": int(drills), "check": check,
                    "covered": {k: sorted(v) for k, v in (covered or {}).items()}}))
    return rec


def shared(tmp_path_factory, name, make):
    """make(work dir) computed once per run even across xdist workers (file lock + pickle in the
    run's common temp folder), e.g. the re-measurement that several tests compare against."""
    import fcntl
    import pickle
    base = tmp_path_factory.getbasetemp()
    root = base.parent if base.name.startswith("popen-gw") else base
    work = root / f"shared_{name}"
    work.mkdir(exist_ok=True)
    # the lock beside the work folder, not in it: `make` may lock files of its own in there
    # (belt.liberty._locked takes <work>/.lock), and a second flock on the same file from the
    # same process would wait for itself
    with open(root / f"shared_{name}.lock", "w") as lk:
        fcntl.flock(lk, fcntl.LOCK_EX)
        done = root / f"shared_{name}.pickle"
        if done.exists():
            return pickle.loads(done.read_bytes())
        value = make(work)
        done.write_bytes(pickle.dumps(value))
        return value


def remeasured(tmp_path_factory):
    """The re-measurement of every committed lib/*.lib of this library, once per run, in
    build/remeasure (its measured.pickle: what `belt remeasure --reuse` compares with)."""
    from belt import remeasure as rm
    return shared(tmp_path_factory, "remeasure", lambda work: rm.run(rm.lib_files(), None,
                                                                     rm.WORK))


@pytest.fixture
def saved_runs(tmp_path_factory):
    """This run's whole-library characterization (build/liberty/characterization.pickle, from
    the cache the regeneration test fills) and re-measurement (build/remeasure/measured.pickle):
    a writer drill writes from the one and is compared with the other ({BUILD} in the list).
    Each once per run."""
    from belt import liberty as ds

    def characterized(work):
        ds.characterize_library()
        return str(ds.WORK / ds.SAVED)
    shared(tmp_path_factory, "characterization", characterized)
    remeasured(tmp_path_factory)


# The longest tests, started first so that no worker is left with one of them at the end (a
# whole-library characterization alone is half of a 2-core run).
FIRST = ("test_liberty.py::test_committed_liberty_equals_regenerated",
         "test_remeasure.py::test_every_quantity_within_tolerance",
         "test_liberty.py::test_resimulated_arc_within_10_percent")


def pytest_ignore_collect(collection_path, config):
    if LIB_KEY != "16t" and collection_path.suffix == ".py" and \
            collection_path.name.startswith("test_") and collection_path.name not in TESTS_18T:
        return True
    return None


def pytest_configure(config):
    config.addinivalue_line("markers", "only16t: about cells only the 16-track library has "
                            "(deselected when BELT_LIB=18t)")
    global STAGES
    if LIB_KEY != "16t":
        STAGES = {s: tuple(f for f in fs if f in TESTS_18T) for s, fs in STAGES.items()}
        STAGES = {s: fs for s, fs in STAGES.items() if fs}


def pytest_collection_modifyitems(session, config, items):
    if LIB_KEY != "16t":
        out = [i for i in items if i.get_closest_marker("only16t")]
        if out:
            config.hook.pytest_deselected(items=out)
            items[:] = [i for i in items if not i.get_closest_marker("only16t")]

    late = {drill_nodeid(d).rsplit("/", 1)[-1] for d in DRILLS.values() if d.patch
            and uses_build(d)}

    def rank(item):     # the writer drills last: they read the saved runs of the long tests
        key = item.nodeid.rsplit("/", 1)[-1].split("[")[0]
        if item.nodeid.rsplit("/", 1)[-1] in late:
            return len(FIRST) + 1
        return FIRST.index(key) if key in FIRST else len(FIRST)
    items.sort(key=rank)          # stable: the rest keep their order


_TIMES = {}     # nodeid -> [seconds, outcome, CPU s] over setup, call and teardown (durations.csv)
_CPU = "belt_cpu"


def _cpu():
    """User + system CPU seconds of this process and its reaped children."""
    import resource
    a, b = (resource.getrusage(w) for w in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    return a.ru_utime + a.ru_stime + b.ru_utime + b.ru_stime


@pytest.hookimpl(tryfirst=True)
def pytest_runtest_setup(item):
    item._belt_cpu0 = _cpu()


@pytest.hookimpl(wrapper=True)
def pytest_runtest_makereport(item, call):
    """The teardown report carries the test's CPU seconds from its setup (on its worker)."""
    rep = yield
    if call.when == "teardown" and hasattr(item, "_belt_cpu0"):
        rep.user_properties.append((_CPU, _cpu() - item._belt_cpu0))
    return rep


def pytest_runtest_logreport(report):
    """Each test's time, outcome and CPU; on the controller this sees the xdist workers'
    reports."""
    t = _TIMES.setdefault(report.nodeid, [0.0, "passed", 0.0])
    t[0] += getattr(report, "duration", 0.0) or 0.0
    if report.failed or (report.skipped and t[1] == "passed"):
        t[1] = report.outcome
    if report.when == "teardown":
        t[2] += sum(v for k, v in report.user_properties if k == _CPU)


def pytest_sessionstart(session):
    session.config._belt_t0 = time.monotonic()


def _collect(reports):
    rows = {s: {"pass": 0, "fail": 0, "skip": 0, "time": 0.0, "names": set(), "ncells": 0,
                "errors": 0, "drills": 0} for s in list(STAGES) + ["other"]}
    drills = {d: [] for d in DRILLS}        # drill -> outcome of each of its items
    cover = {}                              # check -> {corner: set of cells}
    said = {}                               # patch drill -> what its checks printed
    for r in reports:
        row = rows[stage_of(r.nodeid)]
        row["time"] += getattr(r, "duration", 0.0) or 0.0
        failed = r.failed
        if r.when == "call" or failed or (r.when == "setup" and r.skipped):
            row["pass" if r.passed else "fail" if failed else "skip"] += 1
            d = drill_of(r.nodeid)
            if d:
                drills.setdefault(d, []).append("pass" if r.passed else "fail" if failed else "skip")
        for key, v in getattr(r, "user_properties", ()):
            if key == DRILL_SAID and r.when == "call":
                said[v[0]] = v[1]
            if key == _KEY and r.when == "call":
                tgt = rows.setdefault(v["stage"], dict(rows["other"], names=set(), time=0.0))
                if isinstance(v["cells"], int):
                    tgt["ncells"] = max(tgt["ncells"], v["cells"])
                else:
                    tgt["names"] |= set(v["cells"])
                tgt["errors"] += v["errors"]
                tgt["drills"] += v["drills"]
                if v.get("check"):
                    c = cover.setdefault(v["check"], {})
                    for corner, cells in v["covered"].items():
                        c.setdefault(corner, set()).update(cells)
    return rows, drills, cover, said


def coverage_rows(cover):
    """(lines of the coverage table, failed, incomplete)."""
    from belt import signoff
    cells, corners = signoff.library_set(ROOT)
    lines = ["", f"Coverage (library: {len(cells)} cells of the LEF/CDL, {len(corners)} corner "
             "files in lib/):", "", "| check | cells covered | corners covered | verdict | gaps |",
             "|---|---|---|---|---|"]
    fail = incomplete = False
    for check, per_corner in COVERAGE.items():
        got = cover.get(check)
        if not got:
            incomplete = True
            lines.append(f"| {check} | - | - | NOT RUN | |")
            continue
        gaps = signoff.coverage_gaps(got, True if per_corner else None, ROOT)
        fail |= bool(gaps)
        n = min(len(set(v) & cells) for v in got.values())
        nc = len(set(got) & corners) if per_corner else "-"
        lines.append(f"| {check} | {n}/{len(cells)} | {nc}{'/' + str(len(corners)) if per_corner else ''} "
                     f"| {'FAIL' if gaps else 'PASS'} | {'; '.join(gaps)[:300]} |")
    return lines, fail, incomplete


def summary(reports, wall, ncpu):
    """Markdown table of the run -> (text, verdict): PASS (every stage passed, every drill
    caught), FAIL, or INCOMPLETE (a stage or drill not run or skipped)."""
    rows, drills, cover, said = _collect(reports)
    ok = {d for d, o in drills.items() if o and all(x == "pass" for x in o)}
    listed = {d for d in ok if DRILLS.get(d) is not None and DRILLS[d].miss}  # still missed
    caught = len(ok) - len(listed)
    lines = ["# BELT sign-off summary", "",
             f"Whole run: **{wall:.1f} s** wall clock on {ncpu} CPUs "
             f"(stage time = sum of its tests' durations, across workers).", "",
             "| stage | verdict | tests pass/fail/skip | cells checked | errors found | "
             "drills recorded | time s |", "|---|---|---|---|---|---|---|"]
    fail = incomplete = False
    for s, r in rows.items():
        n = r["pass"] + r["fail"] + r["skip"]
        if not n and s == "other":
            continue
        verdict = "NOT RUN" if not n else "FAIL" if r["fail"] else "PASS" if r["pass"] else "SKIP"
        fail |= verdict == "FAIL"
        incomplete |= verdict in ("NOT RUN", "SKIP")
        cells = max(len(r["names"]), r["ncells"])
        lines.append(f"| {s} | {verdict} | {r['pass']}/{r['fail']}/{r['skip']} | {cells or '-'} | "
                     f"{r['errors']} | {r['drills'] or '-'} | {r['time']:.1f} |")
    done = [o for o in drills.values() if o]
    fail |= any("fail" in o for o in done)
    incomplete |= len(ok) < len(drills)
    dv = "PASS" if len(ok) == len(drills) else "FAIL" if any("fail" in o for o in done) else \
        "INCOMPLETE"
    lines.append(f"| **drills** | {dv} | caught **{caught}/{len(drills)}**"
                 + (f", {len(listed)} listed misses (`make unmet`)" if listed else "")
                 + " | | | | |")
    lines += ["", "| drill | kind | must be caught by | items | verdict | the check said |",
              "|---|---|---|---|---|---|"]
    for d, o in drills.items():
        miss = DRILLS.get(d) is not None and DRILLS[d].miss
        v = "listed miss" if d in listed else "caught" if d in ok else "NOT RUN" if not o \
            else "SKIPPED" if "fail" not in o else \
            "CAUGHT, BUT LISTED AS A MISS" if miss else "NOT CAUGHT"
        entry = DRILLS.get(d)
        kind = "-" if entry is None else "patch" if entry.patch else "data"
        by = "not in tests/drills/drills.toml" if entry is None else entry.catches
        msg = said.get(d, "-").replace("|", "\\|").replace("\n", "<br>")
        lines.append(f"| {d} | {kind} | {by} | {len(o)} | {v} | {msg} |")
    cov, cfail, cinc = coverage_rows(cover)
    lines += cov
    fail |= cfail
    incomplete |= cinc
    return "\n".join(lines) + "\n", "FAIL" if fail else "INCOMPLETE" if incomplete else "PASS"


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if hasattr(config, "workerinput"):
        return
    import os
    reports = [r for v in terminalreporter.stats.values() for r in v
               if hasattr(r, "when") and hasattr(r, "nodeid")]   # setup/teardown too: fixtures
    wall = time.monotonic() - getattr(config, "_belt_t0", time.monotonic())
    text, verdict = summary(reports, wall, len(os.sched_getaffinity(0)))
    text += f"\nsign-off: {verdict}\n"
    args = [Path(a).resolve() for a in config.option.file_or_dir or []]
    full = all(a == ROOT / "tests" for a in args) and not (config.option.keyword or
                                                           config.option.markexpr)
    config._belt_fail = full and verdict != "PASS"
    if full and verdict != "PASS":
        text += "A whole run must sign off PASS: this run exits with status 1.\n"
    terminalreporter.write_sep("=", "BELT sign-off summary")
    terminalreporter.write(text)
    try:
        out = SUMMARY if full else SUMMARY.with_name("summary_partial.md")
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
        terminalreporter.write_line(f"written to {out}")
    except OSError as e:
        terminalreporter.write_line(f"could not write the summary: {e}")
    from belt import bench
    try:
        out = SUMMARY.with_name("durations.csv" if full else "durations_partial.csv")
        out.write_text(bench.durations_csv(_TIMES, stage_of))
        terminalreporter.write_line(f"test durations written to {out}")
    except OSError as e:
        terminalreporter.write_line(f"could not write the test durations: {e}")


@pytest.hookimpl(wrapper=True, tryfirst=True)
def pytest_sessionfinish(session):
    """A whole run (no file, -k or -m selection) whose sign-off is not PASS exits with 1, e.g.
    when a drill or stage was skipped or never ran."""
    res = yield
    if getattr(session.config, "_belt_fail", False) and session.exitstatus == 0:
        session.exitstatus = 1
    return res
