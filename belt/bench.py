"""Where the time goes (`belt bench-report`, `make bench`): per library, into build/bench/<lib>/,
the CPU seconds of an uncached characterization per step and family (liberty_cpu.csv) and the
slowest tests of the last whole `make test` run (slowest_tests.csv, from the durations.csv that
tests/conftest.py writes); the same CPU rows and the tests with the most CPU, with the commit,
command and cores, into the committed reports/[18t/]liberty_cpu.csv and slowest_tests.csv; and
the README's CI-time, characterization-CPU and slowest-tests tables rendered from reports/."""
import csv
import io
import math
import os
import shutil
import subprocess
import time
from pathlib import Path

from . import BUILD, LIB_KEY, ROOT
from .errors import BeltError
from .rules import HEIGHTS

OUT = ROOT / "build" / "bench" / LIB_KEY
DURATIONS = BUILD / "signoff" / "durations.csv"
DURATION_COLS = ["nodeid", "stage", "seconds", "cpu_s", "outcome"]
SLOWEST = 25
STEPS = ("limits", "tables", "seq", "searches")    # characterize_library's stats["cpu"] keys
CI_TIME = ROOT / "reports" / "ci_time.csv"
CI_COLS = ["commit", "command", "cores", "wall_s", "cpu_s", "note"]
README = ROOT / "README.md"
BEGIN = "<!-- ci_time table: belt bench-report --readme -->"
END = "<!-- end ci_time table -->"
REPORTS_ROOT = ROOT / "reports"                    # the 18-track library's files in its 18t/
LIBERTY_CPU, SLOWEST_TESTS = "liberty_cpu.csv", "slowest_tests.csv"
LIBERTY_CPU_COLS = ["commit", "command", "cores", "step", "family", "cpu_s"]
SLOWEST_COLS = ["commit", "command", "cores"] + DURATION_COLS
MOST_CPU = 15                                      # tests in the committed slowest_tests.csv
TOP_FAMILIES = 5
NOT_MEASURED = "(not measured yet: run make bench)"
SECTIONS = {                                       # README table -> its marker pair
    "ci_time": (BEGIN, END),
    "liberty_cpu": ("<!-- liberty_cpu table: belt bench-report --readme -->",
                    "<!-- end liberty_cpu table -->"),
    "slowest tests": ("<!-- slowest tests table: belt bench-report --readme -->",
                      "<!-- end slowest tests table -->"),
}


def _rel(p):
    p = Path(p)
    try:
        return str(p.resolve().relative_to(ROOT))
    except ValueError:
        return str(p)


def reports_of(lib, root=REPORTS_ROOT):
    """A library's reports folder: root (16t) or root/<lib>."""
    return Path(root) if lib == "16t" else Path(root) / lib


def _write(path, text):
    """Write through a temporary name and rename: a failure leaves no new or partial file."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(path.name + ".tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def _csv(cols, rows):
    out = io.StringIO()
    w = csv.writer(out, lineterminator="\n")
    w.writerow(cols)
    w.writerows(rows)
    return out.getvalue()


def _number(text, what, where, ok, need):
    """float(text) when ok() accepts it; otherwise BeltError at `where` (file, line): `what`
    'text' is not a number `need`."""
    try:
        v = float(text)
    except ValueError:
        v = math.nan
    if not ok(v):
        raise BeltError(f"{what} {text!r} is not a number {need}", *where)
    return v


def commit(root=ROOT):
    """`git rev-parse --short HEAD`, plus -dirty when `git status --porcelain` lists a file."""
    def git(*args):
        return subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True,
                              check=True).stdout.strip()
    try:
        head, dirty = git("rev-parse", "--short", "HEAD"), git("status", "--porcelain")
    except (OSError, subprocess.CalledProcessError) as e:
        raise BeltError(f"cannot read the commit: {getattr(e, 'stderr', '') or e}".strip(),
                        str(root))
    return head + ("-dirty" if dirty else "")


# ---------------------------------------------------------------- test durations
def durations_csv(times, stage_of):
    """durations.csv text of {nodeid: [seconds, outcome, CPU s]}, slowest first. CPU: the
    test worker's own and its reaped children's (ngspice, Magic, ...) user + system time from
    the test's setup to its teardown, charged to the test that ran a shared fixture first."""
    rows = sorted(times.items(), key=lambda x: (-x[1][0], x[0]))
    return _csv(DURATION_COLS, [(n, stage_of(n), f"{s:.3f}", f"{c:.3f}", o)
                                for n, (s, o, c) in rows])


def read_durations(path=DURATIONS):
    """[(nodeid, stage, seconds, outcome)] of a durations.csv; BeltError file:line when it is
    missing, empty or garbled."""
    path = Path(path)
    if not path.is_file():
        raise BeltError("no durations file: a whole `make test` run of this library writes it",
                        _rel(path))
    with open(path, newline="") as f:
        r = csv.reader(f)
        try:
            head = next(r, None)
            if head != DURATION_COLS:
                raise BeltError(f"header {head} is not {','.join(DURATION_COLS)}", _rel(path), 1)
            rows = []
            for row in r:
                if len(row) != len(DURATION_COLS):
                    raise BeltError(f"{len(row)} fields, not {len(DURATION_COLS)}", _rel(path),
                                    r.line_num)
                s, c = (_number(row[k], what, (_rel(path), r.line_num), lambda v: v >= 0,
                                ">= 0") for k, what in ((2, "seconds"), (3, "cpu_s")))
                rows.append((row[0], row[1], s, c, row[4]))
        except csv.Error as e:
            raise BeltError(f"not a readable CSV: {e}", _rel(path), r.line_num)
    if not rows:
        raise BeltError("no test in the durations file", _rel(path))
    return rows


def slowest_csv(rows, rev, n=SLOWEST):
    """slowest_tests.csv text: the n slowest rows, each with the commit."""
    top = sorted(rows, key=lambda x: (-x[2], x[0]))[:n]
    return _csv(["commit"] + DURATION_COLS, [(rev, a, b, f"{s:.3f}", f"{c:.3f}", o)
                                             for a, b, s, c, o in top])


def most_cpu_csv(rows, rev, command, cores, n=MOST_CPU):
    """The committed slowest_tests.csv text: the n rows with the most CPU, most first, each
    with the commit, the command that ran the tests and its cores."""
    top = sorted(rows, key=lambda x: (-x[3], -x[2], x[0]))[:n]
    return _csv(SLOWEST_COLS, [(rev, command, cores, a, b, f"{s:.3f}", f"{c:.3f}", o)
                               for a, b, s, c, o in top])


# ---------------------------------------------------------------- characterization CPU time
def cpu_rows(stats):
    """[(step, family, CPU s)] of characterize_library's stats["cpu"] ({step: {family: s}}),
    steps in STEPS order, the costliest family first; BeltError when absent or not numbers."""
    cpu = stats.get("cpu")
    if cpu is None:
        raise BeltError('belt.liberty.characterize_library returned no stats["cpu"] (CPU '
                        "seconds per step and family): liberty_cpu.csv not written")
    if not isinstance(cpu, dict):
        raise BeltError(f'stats["cpu"] is a {type(cpu).__name__}, not {{step: {{family: s}}}}')
    extra = set(cpu) - set(STEPS)
    if extra:
        raise BeltError(f'stats["cpu"]: unknown step(s) {", ".join(sorted(map(str, extra)))} '
                        f"(known: {', '.join(STEPS)})")
    rows = []
    for step in STEPS:
        fams = cpu.get(step, {})
        if not isinstance(fams, dict):
            raise BeltError(f'stats["cpu"]["{step}"] is a {type(fams).__name__}, not '
                            "{family: s}")
        for fam, s in fams.items():
            if isinstance(s, bool) or not isinstance(s, (int, float)) or not s >= 0:
                raise BeltError(f'stats["cpu"]["{step}"]["{fam}"] = {s!r} is not seconds >= 0')
        rows += [(step, f, float(s)) for f, s in sorted(fams.items(), key=lambda x: (-x[1], x[0]))]
    if not rows:
        raise BeltError('stats["cpu"] holds no family: liberty_cpu.csv not written')
    return rows


def cpu_csv(rows, rev, cores, command=None):
    """liberty_cpu.csv text; with the command: the committed report's columns."""
    if command is None:
        return _csv(["commit", "cores", "step", "family", "cpu_s"],
                    [(rev, cores, st, f, f"{s:.1f}") for st, f, s in rows])
    return _csv(LIBERTY_CPU_COLS, [(rev, command, cores, st, f, f"{s:.1f}") for st, f, s in rows])


def cpu_table(rows):
    """Plain-text table: one line per family (costliest first), a column per step, totals."""
    steps = [s for s in STEPS if any(r[0] == s for r in rows)]
    fam = {}
    for st, f, s in rows:
        fam.setdefault(f, {})[st] = s
    order = sorted(fam, key=lambda f: (-sum(fam[f].values()), f))
    w = max(len("family"), *(len(f) for f in order))
    head = f"{'family':<{w}}" + "".join(f"{s:>10}" for s in steps) + f"{'total':>10}"
    lines = [head, "-" * len(head)]

    def line(name, v):
        return (f"{name:<{w}}" + "".join(f"{'-' if x is None else f'{x:.0f}':>10}" for x in v)
                + f"{sum(x or 0 for x in v):>10.0f}")
    lines += [line(f, [fam[f].get(s) for s in steps]) for f in order]
    lines.append(line("total", [sum(r[2] for r in rows if r[0] == s) for s in steps]))
    return "\n".join(lines)


def liberty_command(cpus=None):
    """The command line of `belt bench-report --liberty` as run for this library."""
    return ("" if LIB_KEY == "16t" else f"BELT_LIB={LIB_KEY} ") + \
        "belt bench-report --liberty" + (f" --cpus {cpus}" if cpus else "")


def run_liberty(out=OUT, reports=REPORTS_ROOT, command=None):
    """An uncached characterization of every corner -> liberty_cpu.csv in `out` and, with the
    command, in the library's reports folder under `reports`, and its wall times into the
    library's liberty_time.csv (the row of this CPU count)."""
    from . import liberty
    rev = commit()
    command = command or liberty_command()
    (Path(out) / "liberty_cpu.csv").unlink(missing_ok=True)       # no stale file on a failure
    work = liberty.WORK / "bench-report"
    shutil.rmtree(work, ignore_errors=True)
    t = time.monotonic()
    _, _, _, stats = liberty.characterize_library(liberty.CORNER_NAMES, work=work, cache=False)
    wall = time.monotonic() - t
    rows = cpu_rows(stats)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "liberty_cpu.csv").write_text(cpu_csv(rows, rev, stats["cpus"]))
    kept = reports_of(LIB_KEY, reports) / LIBERTY_CPU
    _write(kept, cpu_csv(rows, rev, stats["cpus"], command))
    print(liberty.bench_text(stats, liberty.CORNER_NAMES))
    print(f"belt bench-report: {LIB_KEY}, commit {rev}, {len(liberty.CORNER_NAMES)} corners "
          f"uncached on {stats['cpus']} CPUs, wall {wall:.0f} s; CPU seconds per step and "
          f"family:\n{cpu_table(rows)}\nwrote {_rel(out / 'liberty_cpu.csv')}\n"
          f"wrote {_rel(kept)}\nwrote {_rel(liberty.write_bench_csv(stats))}")


# ---------------------------------------------------------------- CI time (README table)
def read_ci(path=CI_TIME):
    """Rows (dicts) of reports/ci_time.csv, checked; BeltError file:line on a bad one."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise BeltError(f"cannot read: {e.strerror}", _rel(path))
    r = csv.reader(io.StringIO(text))
    try:
        head = next(r, None)
        if head != CI_COLS:
            raise BeltError(f"header {head} is not {','.join(CI_COLS)}", _rel(path), 1)
        rows = []
        for row in r:
            where = (_rel(path), r.line_num)
            if len(row) != len(CI_COLS):
                raise BeltError(f"{len(row)} fields, not {len(CI_COLS)}", *where)
            d = dict(zip(CI_COLS, row))
            if not d["commit"] or not d["command"]:
                raise BeltError("commit and command must be given", *where)
            for k in ("cores", "wall_s", "cpu_s"):
                if k != "cpu_s" or d[k] != "":
                    _number(d[k], k, where, lambda v: v > 0, "> 0")
            rows.append(d)
    except csv.Error as e:
        raise BeltError(f"not a readable CSV: {e}", _rel(path), r.line_num)
    if not rows:
        raise BeltError("no measured run", _rel(path))
    return rows


def _minutes(s):
    m, s = divmod(round(float(s)), 60)
    return f"{m} min" + (f" {s} s" if s else "")


def ci_table(rows):
    """The README's Markdown table of the measured CI runs, in the CSV's order."""
    lines = ["| commit | command | cores | wall | CPU (user) | note |", "|---|---|---|---|---|---|"]
    for d in rows:
        cpu = _minutes(d["cpu_s"]) if d["cpu_s"] else "-"
        lines.append(f"| {d['commit']} | `{d['command']}` | {d['cores']} | "
                     f"{_minutes(d['wall_s'])} | {cpu} | {d['note'].replace('|', '/')} |")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- committed CPU reports
def _read_run(path, cols, nums, key):
    """Rows (dicts, `nums` as floats) of a committed report of one run: the header `cols`,
    commit and command given, cores a whole number > 0, the same commit, command and cores on
    every row, `key` unique; BeltError file:line on a bad one, file when it is missing."""
    path = Path(path)
    if not path.is_file():
        raise BeltError("not measured: `make bench` writes it (`belt bench-report --readme "
                        "--allow-missing` renders a note instead)", _rel(path))
    r = csv.reader(io.StringIO(path.read_text()))
    rows, seen = [], {}
    try:
        head = next(r, None)
        if head != cols:
            raise BeltError(f"header {head} is not {','.join(cols)}", _rel(path), 1)
        for row in r:
            where = (_rel(path), r.line_num)
            if len(row) != len(cols):
                raise BeltError(f"{len(row)} fields, not {len(cols)}", *where)
            d = dict(zip(cols, row))
            if not d["commit"] or not d["command"]:
                raise BeltError("commit and command must be given", *where)
            if not (d["cores"].isdigit() and int(d["cores"]) > 0):
                raise BeltError(f"cores {d['cores']!r} is not a whole number > 0", *where)
            if rows and any(d[k] != rows[0][k] for k in ("commit", "command", "cores")):
                raise BeltError("commit, command or cores differ from line 2: one run per file",
                                *where)
            for k in nums:
                d[k] = _number(d[k], k, where, lambda v: v >= 0 and math.isfinite(v), ">= 0")
            if "step" in key and d["step"] not in STEPS:
                raise BeltError(f"step {d['step']!r} is not one of {', '.join(STEPS)}", *where)
            k = tuple(d[c] for c in key)
            if not all(k):
                raise BeltError(f"{' and '.join(key)} must be given", *where)
            if k in seen:
                raise BeltError(f"{'/'.join(k)} again (line {seen[k]})", *where)
            seen[k] = r.line_num
            rows.append(d)
    except csv.Error as e:
        raise BeltError(f"not a readable CSV: {e}", _rel(path), r.line_num)
    if not rows:
        raise BeltError("no measured row", _rel(path))
    return rows


def read_liberty_cpu(path):
    """Rows of a committed liberty_cpu.csv, checked."""
    return _read_run(path, LIBERTY_CPU_COLS, ("cpu_s",), ("step", "family"))


def read_slowest(path):
    """Rows of a committed slowest_tests.csv, checked."""
    return _read_run(path, SLOWEST_COLS, ("seconds", "cpu_s"), ("nodeid",))


def _cell(s):
    return str(s).replace("|", "\\|")


def _lib(lib):
    return f"{HEIGHTS[lib]} tracks"


def short_nodeid(nodeid):
    """tests/test_a.py::test_x[p] -> test_a.py::test_x[p]."""
    file, sep, rest = nodeid.partition("::")
    return f"{Path(file).name}::{rest}" if sep else nodeid


def liberty_cpu_md(runs):
    """Markdown of [(lib, rows)]: CPU s per step summed over families, one row per library
    ("-": no family in that step), then the TOP_FAMILIES costliest family/step rows of each."""
    lines = ["| library | commit | command | cores | " + " | ".join(STEPS) + " | total |",
             "|---" * (5 + len(STEPS)) + "|"]
    for lib, rows in runs:
        r0 = rows[0]
        per = [[r["cpu_s"] for r in rows if r["step"] == s] for s in STEPS]
        cells = [f"{sum(v):.1f}" if v else "-" for v in per]
        lines.append(f"| {_lib(lib)} | {_cell(r0['commit'])} | `{_cell(r0['command'])}` | "
                     f"{r0['cores']} | " + " | ".join(cells) +
                     f" | {sum(r['cpu_s'] for r in rows):.1f} |")
    lines += ["", f"The {TOP_FAMILIES} costliest families of each library (CPU s of one step, "
              "most first):", "", "| library | family | step | CPU s |", "|---|---|---|---|"]
    for lib, rows in runs:
        top = sorted(rows, key=lambda r: (-r["cpu_s"], r["family"], STEPS.index(r["step"])))
        lines += [f"| {_lib(lib)} | {_cell(r['family'])} | {r['step']} | {r['cpu_s']:.1f} |"
                  for r in top[:TOP_FAMILIES]]
    return "\n".join(lines)


def slowest_md(runs):
    """Markdown of [(lib, rows)]: per library a caption line (commit, command, cores) and its
    tests, the most CPU first."""
    blocks = []
    for lib, rows in runs:
        r0 = rows[0]
        top = sorted(rows, key=lambda r: (-r["cpu_s"], -r["seconds"], r["nodeid"]))
        blocks.append("\n".join(
            [f"{_lib(lib)}: the {len(rows)} tests with the most CPU of the last whole run, "
             f"commit {r0['commit']}, `{r0['command']}`, {r0['cores']} cores:", "",
             "| test | stage | wall s | CPU s |", "|---|---|---|---|"] +
            [f"| {_cell(short_nodeid(r['nodeid']))} | {_cell(r['stage'])} | "
             f"{r['seconds']:.1f} | {r['cpu_s']:.1f} |" for r in top]))
    return "\n\n".join(blocks)


def render_section(name, root=REPORTS_ROOT, allow_missing=False):
    """The text between a README marker pair (liberty_cpu, slowest tests) from both libraries'
    committed CSVs under `root`; a missing CSV is an error, or with allow_missing one
    NOT_MEASURED line naming the missing files -> (text, missing paths)."""
    read, draw, fname = {"liberty_cpu": (read_liberty_cpu, liberty_cpu_md, LIBERTY_CPU),
                         "slowest tests": (read_slowest, slowest_md, SLOWEST_TESTS)}[name]
    runs, missing = [], []
    for lib in HEIGHTS:
        p = reports_of(lib, root) / fname
        if allow_missing and not p.exists():
            missing.append(p)
        else:
            runs.append((lib, read(p)))
    blocks = [f"{NOT_MEASURED}: " + ", ".join(f"`{_rel(p)}`" for p in missing)] if missing else []
    return "\n\n".join(blocks + ([draw(runs)] if runs else [])) + "\n", missing


# ---------------------------------------------------------------- README
def _span(text, path, name="ci_time"):
    begin, end = SECTIONS[name]
    a, b = text.count(begin), text.count(end)
    if a != 1 or b != 1 or text.index(begin) > text.index(end):
        line = text[:text.find(begin)].count("\n") + 1 if a else 0
        raise BeltError(f"needs one `{begin}` line followed by one `{end}` line", _rel(path),
                        line or None)
    return text.index(begin) + len(begin) + 1, text.index(end)


def readme_table(text, path=README, name="ci_time"):
    """The table between the README's markers of `name` (SECTIONS)."""
    a, b = _span(text, path, name)
    return text[a:b]


def write_readme(path=README, csv_path=CI_TIME, root=REPORTS_ROOT, allow_missing=False):
    """Rewrite the README's tables from the CSVs -> (True when the file changed, the missing
    CSVs noted). Nothing is written when a CSV or a marker pair is bad."""
    path = Path(path)
    text = path.read_text()
    new = {"ci_time": ci_table(read_ci(csv_path))}
    missing = []
    for name in ("liberty_cpu", "slowest tests"):
        new[name], m = render_section(name, root, allow_missing)
        missing += m
    out = text
    for name in SECTIONS:
        a, b = _span(out, path, name)
        out = out[:a] + new[name] + out[b:]
    if out != text:
        path.write_text(out)
    return out != text, missing


def cmd_bench_report(a):
    if not (a.liberty or a.tests or a.readme):
        raise BeltError("give --liberty, --tests or --readme")
    if a.readme:
        changed, missing = write_readme(a.readme, a.ci_csv, a.reports_dir, a.allow_missing)
        print(f"{'rewrote' if changed else 'unchanged:'} the CI-time, liberty_cpu and slowest "
              f"tests tables of {_rel(a.readme)}")
        for p in missing:
            print(f"{_rel(p)}: not measured: the README says {NOT_MEASURED}")
    if a.tests:
        if a.cores is not None and a.cores < 1:
            raise BeltError(f"--cores {a.cores} is not a whole number > 0")
        if not a.command.strip():
            raise BeltError("--command must name the command that ran the tests")
        out = Path(a.out_dir) / "slowest_tests.csv"
        out.unlink(missing_ok=True)                                # no stale file on a failure
        rows = read_durations(a.durations)
        rev = commit()
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(slowest_csv(rows, rev))
        kept = reports_of(LIB_KEY, a.reports_dir) / SLOWEST_TESTS
        cores = a.cores or len(os.sched_getaffinity(0))
        _write(kept, most_cpu_csv(rows, rev, a.command, cores))
        print(f"wrote {_rel(out)}: the {min(SLOWEST, len(rows))} slowest of {len(rows)} tests "
              f"in {_rel(a.durations)}\nwrote {_rel(kept)}: the {min(MOST_CPU, len(rows))} "
              f"with the most CPU (`{a.command}`, {cores} cores)")
    if a.liberty:
        from . import tools
        tools.pin_cpus(a.cpus)
        run_liberty(a.out_dir, a.reports_dir, liberty_command(a.cpus))
    return 0


def add_commands(sub):
    s = sub.add_parser("bench-report", help="CPU time per characterization step and family, "
                                            "slowest tests, the README's time tables")
    s.add_argument("--liberty", action="store_true",
                   help="characterize every corner uncached -> <out-dir>/liberty_cpu.csv and "
                        "the library's liberty_cpu.csv under --reports-dir")
    s.add_argument("--tests", action="store_true",
                   help=f"the {SLOWEST} slowest tests of --durations -> "
                        f"<out-dir>/slowest_tests.csv, the {MOST_CPU} with the most CPU -> "
                        "the library's slowest_tests.csv under --reports-dir")
    s.add_argument("--readme", nargs="?", const=str(README), metavar="FILE",
                   help="rewrite the README's CI-time, liberty_cpu and slowest tests tables "
                        "from --ci-csv and both libraries' CSVs under --reports-dir")
    s.add_argument("--allow-missing", action="store_true",
                   help=f"--readme: a missing CSV gives the note {NOT_MEASURED!r}, not an error")
    s.add_argument("--command", default="make test",
                   help="--tests: the command that wrote --durations (default: make test)")
    s.add_argument("--cores", type=int,
                   help="--tests: the cores it ran on (default: this process's CPU count)")
    s.add_argument("--out-dir", default=str(OUT))
    s.add_argument("--reports-dir", default=str(REPORTS_ROOT),
                   help="the committed reports (18 tracks: its 18t/ folder)")
    s.add_argument("--durations", default=str(DURATIONS))
    s.add_argument("--ci-csv", default=str(CI_TIME))
    s.add_argument("--cpus", help="run on these CPUs only, e.g. 0,1")
    s.set_defaults(func=cmd_bench_report)
