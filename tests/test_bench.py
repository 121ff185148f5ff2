"""`belt bench-report` and `make bench`: the README's CI-time, liberty_cpu and slowest-tests
tables equal the rendering of the committed CSVs (a missing CSV only with the README's
not-measured note for it) and are rewritten in place; bad CSVs are file:line errors; durations.csv
is read back and cut to the slowest tests with the commit and to the 15 with the most CPU with
the commit, command and cores (no durations file: that part fails, nothing written); the CPU
table of an uncached characterization needs stats["cpu"] (absent or not numbers: an error, no
file); `make bench` runs every part on both libraries."""
import os
import re
import shutil
import subprocess
import sys
import warnings
from pathlib import Path

import pytest

from belt import LIB_KEY, bench
from belt.errors import BeltError
from belt.rules import HEIGHTS

ROOT = Path(__file__).resolve().parent.parent
HEAD = "commit,command,cores,wall_s,cpu_s,note\n"


def belt(*args):
    return subprocess.run([sys.executable, "-m", "belt", *args], capture_output=True, text=True,
                          cwd=ROOT)


# ---------------------------------------------------------------- CI time table
def test_readme_table_equals_the_committed_csv():
    """A new row of reports/ci_time.csv without `belt bench-report --readme` fails here."""
    rows = bench.read_ci()
    assert bench.readme_table(bench.README.read_text()) == bench.ci_table(rows)
    assert all(r["cores"] == "2" and r["note"].split(":")[0] in ("alone", "shared")
               for r in rows)


def test_ci_table_renders_each_run():
    rows = [dict(commit="abc1234", command="CI=true bash .ci/run", cores="2", wall_s="3771",
                 cpu_s="", note="alone"),
            dict(commit="def5678", command="x", cores="4", wall_s="3600", cpu_s="7080",
                 note="shared: a | b")]
    assert bench.ci_table(rows).splitlines()[2:] == [
        "| abc1234 | `CI=true bash .ci/run` | 2 | 62 min 51 s | - | alone |",
        "| def5678 | `x` | 4 | 60 min | 118 min | shared: a / b |"]


# sample committed reports of both libraries (tests write them under tmp_path only)
LIB_RUNS = {"16t": ({"limits": {"inv": 3.0, "physical": 1.5}, "tables": {"inv": 40.0,
                                                                         "clkbuf": 55.25},
                     "seq": {"dfxtp": 2.0}, "searches": {"dfxtp": 300.0, "dlclkp": 90.0}},
                    "abc1234", 8, "belt bench-report --liberty"),
            "18t": ({"limits": {"inv": 2.0}, "tables": {"inv": 20.0, "buf": 30.5}},
                    "def5678-dirty", 2, "BELT_LIB=18t belt bench-report --liberty --cpus 0,1")}
SLOW_HEAD = "commit,command,cores,nodeid,stage,seconds,cpu_s,outcome\n"
SLOW_ROWS = {"16t": "abc1234,make test,2,tests/test_liberty.py::test_regen[tt],liberty,900.000,"
                    "1700.500,passed\nabc1234,make test,2,tests/test_lvs.py::test_lvs,lvs,"
                    "1000.000,950.000,passed\n",
             "18t": 'def5678,"CI=true taskset -c 0,1 bash .ci/run",2,tests/test_drc.py::test_drc,'
                    "drc,120.250,130.000,failed\n"}


def write_reports(root, skip=()):
    """The sample liberty_cpu.csv and slowest_tests.csv of both libraries under root, but
    the (lib, file name) pairs in skip."""
    for lib, (cpu, rev, cores, cmd) in LIB_RUNS.items():
        d = bench.reports_of(lib, root)
        d.mkdir(parents=True, exist_ok=True)
        if (lib, bench.LIBERTY_CPU) not in skip:
            rows = bench.cpu_rows({"cpu": cpu})
            (d / bench.LIBERTY_CPU).write_text(bench.cpu_csv(rows, rev, cores, cmd))
        if (lib, bench.SLOWEST_TESTS) not in skip:
            (d / bench.SLOWEST_TESTS).write_text(SLOW_HEAD + SLOW_ROWS[lib])
    return root


def test_readme_rewritten_in_place(tmp_path):
    readme, csv_path = tmp_path / "README.md", tmp_path / "ci_time.csv"
    reports = write_reports(tmp_path / "reports")
    shutil.copy(bench.README, readme)
    shutil.copy(bench.CI_TIME, csv_path)
    before = readme.read_text()
    with open(csv_path, "a") as f:
        f.write('abc1234,"CI=true HOME=<empty> taskset -c 0,1 bash .ci/run",2,3500,,alone\n')
    assert bench.readme_table(before) != bench.ci_table(bench.read_ci(csv_path))
    args = ("bench-report", "--readme", str(readme), "--ci-csv", str(csv_path), "--reports-dir",
            str(reports))
    r = belt(*args)
    assert r.returncode == 0 and r.stdout.startswith("rewrote"), r.stderr
    after = readme.read_text()
    assert bench.readme_table(after) == bench.ci_table(bench.read_ci(csv_path))
    assert "| abc1234 | " in after
    for name in ("liberty_cpu", "slowest tests"):
        assert bench.readme_table(after, name=name) == bench.render_section(name, reports)[0]
        assert bench.NOT_MEASURED not in bench.readme_table(after, name=name)
    marks = sorted((before.index(m), m) for pair in bench.SECTIONS.values() for m in pair)
    for (i, m), (j, n) in zip(marks, marks[1:]):                   # the rest is untouched
        if m.startswith("<!-- end"):
            assert before[i:j] in after, (m, n)
    assert after.startswith(before[:marks[0][0]]) and after.endswith(before[marks[-1][0]:])
    r = belt(*args)
    assert r.returncode == 0 and r.stdout.startswith("unchanged") and readme.read_text() == after
    for begin, end in bench.SECTIONS.values():
        readme.write_text(after.replace(end, ""))
        r = belt(*args)
        line = after[:after.index(begin)].count("\n") + 1
        assert r.returncode == 2 and r.stderr.startswith(f"{readme}:{line}: error: needs one")
        assert readme.read_text() == after.replace(end, "")        # nothing written


# ---------------------------------------------------------------- CPU tables (README)
@pytest.mark.parametrize("name,fname", [("liberty_cpu", bench.LIBERTY_CPU),
                                        ("slowest tests", bench.SLOWEST_TESTS)])
def test_readme_table_equals_the_committed_csvs(name, fname):
    """README and the committed CSVs of both libraries agree; a CSV not measured yet is only
    accepted with the README's note naming it, and is then listed as a gap (a warning)."""
    section = bench.readme_table(bench.README.read_text(), name=name)
    missing = [bench._rel(bench.reports_of(lib) / fname) for lib in HEIGHTS
               if not (bench.reports_of(lib) / fname).is_file()]
    for rel in missing:
        if bench.NOT_MEASURED not in section or f"`{rel}`" not in section:
            pytest.fail(f"{rel} is absent and the README's {name} table lacks the note "
                        f"{bench.NOT_MEASURED} for it")
    assert section == bench.render_section(name, allow_missing=True)[0]
    if missing:
        warnings.warn(f"README {name} table: not measured yet ({', '.join(missing)}): "
                      "a listed gap, not a measurement; `make bench` writes them")


def test_liberty_cpu_table_sums_steps_and_ranks_families(tmp_path):
    text, missing = bench.render_section("liberty_cpu", write_reports(tmp_path))
    assert missing == []
    assert text.splitlines() == [
        "| library | commit | command | cores | limits | tables | seq | searches | total |",
        "|---|---|---|---|---|---|---|---|---|",
        "| 16 tracks | abc1234 | `belt bench-report --liberty` | 8 | 4.5 | 95.2 | 2.0 | 390.0 "
        "| 491.7 |",
        "| 18 tracks | def5678-dirty | `BELT_LIB=18t belt bench-report --liberty --cpus 0,1` | 2 "
        "| 2.0 | 50.5 | - | - | 52.5 |",
        "", "The 5 costliest families of each library (CPU s of one step, most first):", "",
        "| library | family | step | CPU s |", "|---|---|---|---|",
        "| 16 tracks | dfxtp | searches | 300.0 |", "| 16 tracks | dlclkp | searches | 90.0 |",
        "| 16 tracks | clkbuf | tables | 55.2 |", "| 16 tracks | inv | tables | 40.0 |",
        "| 16 tracks | inv | limits | 3.0 |",
        "| 18 tracks | buf | tables | 30.5 |", "| 18 tracks | inv | tables | 20.0 |",
        "| 18 tracks | inv | limits | 2.0 |"]


@pytest.mark.parametrize("order", ["cpu-first", "wall-first"])
def test_slowest_table_orders_by_cpu(tmp_path, order):
    """Two tests whose wall and CPU rank them oppositely: 5.0 CPU s first in either input
    order, each row with its own wall and CPU seconds (not min/max swapped)."""
    rows = ["c1,make test,2,tests/test_a.py::test_more_cpu[x-1],netlist,1.000,5.000,passed",
            "c1,make test,2,tests/test_b.py::test_long_wall,drc,9.000,3.000,passed"]
    p = tmp_path / "slowest_tests.csv"
    p.write_text(SLOW_HEAD + "\n".join(rows if order == "cpu-first" else rows[::-1]) + "\n")
    lines = bench.slowest_md([("16t", bench.read_slowest(p))]).splitlines()
    assert lines[0] == ("16 tracks: the 2 tests with the most CPU of the last whole run, commit "
                        "c1, `make test`, 2 cores:")
    assert lines[2:] == ["| test | stage | wall s | CPU s |", "|---|---|---|---|",
                         "| test_a.py::test_more_cpu[x-1] | netlist | 1.0 | 5.0 |",
                         "| test_b.py::test_long_wall | drc | 9.0 | 3.0 |"]


def test_missing_csv_is_an_error_or_the_note(tmp_path):
    readme = tmp_path / "README.md"
    shutil.copy(bench.README, readme)
    before = readme.read_text()
    reports = write_reports(tmp_path / "reports", skip={("18t", bench.SLOWEST_TESTS)})
    gone = bench.reports_of("18t", reports) / bench.SLOWEST_TESTS
    args = ("bench-report", "--readme", str(readme), "--reports-dir", str(reports))
    r = belt(*args)
    assert r.returncode == 2 and "Traceback" not in r.stderr
    assert r.stderr.count("\n") == 1 and r.stderr.startswith(f"{gone}: error: not measured")
    assert readme.read_text() == before                            # nothing written
    r = belt(*args, "--allow-missing")
    assert r.returncode == 0, r.stderr
    assert f"{gone}: not measured" in r.stdout
    after = readme.read_text()
    assert bench.NOT_MEASURED not in bench.readme_table(after, name="liberty_cpu")
    slow = bench.readme_table(after, name="slowest tests").splitlines()
    assert slow[0] == f"{bench.NOT_MEASURED}: `{gone}`" and slow[1] == ""
    assert slow[2].startswith("16 tracks: the 2 tests with the most CPU") and \
        not any(x.startswith("18 tracks") for x in slow)
    with pytest.raises(BeltError, match="not measured"):
        bench.render_section("slowest tests", reports)


GOOD_LIB = ("commit,command,cores,step,family,cpu_s\n"
            "abc,belt bench-report --liberty,8,tables,inv,4.0\n")


@pytest.mark.parametrize("fname,text,err", [
    (bench.LIBERTY_CPU, "commit,cores,step,family,cpu_s\nabc,8,tables,inv,4.0\n",
     ":1: error: header"),
    (bench.LIBERTY_CPU, GOOD_LIB + "abc,belt bench-report --liberty,8,seq,dfxtp,fast\n",
     ":3: error: cpu_s 'fast' is not a number >= 0"),
    (bench.LIBERTY_CPU, GOOD_LIB + "abc,belt bench-report --liberty,8,extract,inv,1.0\n",
     ":3: error: step 'extract' is not one of"),
    (bench.LIBERTY_CPU, GOOD_LIB + "abd,belt bench-report --liberty,8,seq,dfxtp,1.0\n",
     ":3: error: commit, command or cores differ from line 2"),
    (bench.LIBERTY_CPU, GOOD_LIB + "abc,belt bench-report --liberty,8,tables,inv,5.0\n",
     ":3: error: tables/inv again (line 2)"),
    (bench.SLOWEST_TESTS, SLOW_HEAD + "abc,make test,2,tests/t.py::x,netlist,-1.000,1.0,passed\n",
     ":2: error: seconds '-1.000' is not a number >= 0"),
    (bench.SLOWEST_TESTS, SLOW_HEAD + "abc,make test,2,tests/t.py::x,netlist,1.0,nan,passed\n",
     ":2: error: cpu_s 'nan' is not a number >= 0"),
    (bench.SLOWEST_TESTS, SLOW_HEAD + "abc,make test,two,tests/t.py::x,netlist,1.0,1.0,passed\n",
     ":2: error: cores 'two' is not a whole number > 0"),
    (bench.SLOWEST_TESTS, SLOW_HEAD + "abc,make test,2,tests/t.py::x,netlist,1.0,passed\n",
     ":2: error: 7 fields, not 8"),
    (bench.SLOWEST_TESTS, SLOW_HEAD, ": error: no measured row"),
], ids=["header", "cpu-text", "step", "two-runs", "twice", "negative-wall", "cpu-nan", "cores",
        "fields", "empty"])
def test_bad_report_csv_is_a_file_line_error(tmp_path, fname, text, err):
    readme = tmp_path / "README.md"
    shutil.copy(bench.README, readme)
    reports = write_reports(tmp_path / "reports")
    bad = bench.reports_of("18t", reports) / fname
    bad.write_text(text)
    r = belt("bench-report", "--readme", str(readme), "--reports-dir", str(reports),
             "--allow-missing")
    assert r.returncode == 2 and "Traceback" not in r.stderr
    assert r.stderr.startswith(f"{bad}{err}"), r.stderr
    assert readme.read_text() == bench.README.read_text()


@pytest.mark.parametrize("text,err", [
    ("commit;cores;wall_s\n", ":1: error: header"),
    (HEAD + 'a,"c",2,3600,,alone\nb,"c",2,62 min,,alone\n', ":3: error: wall_s '62 min' is not"),
    (HEAD + 'a,"c",two,3600,,alone\n', ":2: error: cores 'two' is not"),
    (HEAD + 'a,"c",2,3600,alone\n', ":2: error: 5 fields, not 6"),
    (HEAD, ": error: no measured run"),
], ids=["header", "wall", "cores", "fields", "empty"])
def test_bad_ci_csv_is_a_file_line_error(tmp_path, text, err):
    p = tmp_path / "ci_time.csv"
    p.write_text(text)
    with pytest.raises(BeltError) as e:
        bench.read_ci(p)
    assert str(e.value).startswith(f"{p}{err}"), str(e.value)


# ---------------------------------------------------------------- test durations
def test_durations_read_back_and_slowest_25(tmp_path):
    times = {f"tests/test_a.py::test_{k}": [float(k), "failed" if k == 29 else "passed",
                                             2.0 * k] for k in range(30)}
    text = bench.durations_csv(times, lambda n: "netlist")
    lines = text.splitlines()
    assert lines[0] == "nodeid,stage,seconds,cpu_s,outcome" and len(lines) == 31
    assert lines[1] == "tests/test_a.py::test_29,netlist,29.000,58.000,failed"
    assert lines[-1] == "tests/test_a.py::test_0,netlist,0.000,0.000,passed"
    p = tmp_path / "durations.csv"
    p.write_text(text)
    rows = bench.read_durations(p)
    out = bench.slowest_csv(rows, "abc1234-dirty").splitlines()
    assert out[0] == "commit,nodeid,stage,seconds,cpu_s,outcome" and len(out) == 1 + bench.SLOWEST
    assert out[1] == "abc1234-dirty,tests/test_a.py::test_29,netlist,29.000,58.000,failed"
    assert out[-1].startswith("abc1234-dirty,tests/test_a.py::test_5,")


def test_slowest_tests_without_durations_fails(tmp_path):
    out, reports = tmp_path / "out", tmp_path / "reports"
    out.mkdir()
    reports.mkdir()
    (out / "slowest_tests.csv").write_text("stale\n")
    missing = tmp_path / "durations.csv"
    args = ("bench-report", "--tests", "--durations", str(missing), "--out-dir", str(out),
            "--reports-dir", str(reports))
    r = belt(*args)
    assert r.returncode == 2 and "Traceback" not in r.stderr
    assert r.stderr.count("\n") == 1 and r.stderr.startswith(f"{missing}: error: no durations")
    assert list(out.iterdir()) == []                # neither an empty nor a stale file
    missing.write_text("nodeid,stage,seconds,cpu_s,outcome\ntests/t.py::x,netlist,fast,1,passed\n")
    r = belt(*args)
    assert r.returncode == 2 and r.stderr.startswith(f"{missing}:2: error: seconds 'fast'")
    missing.write_text("nodeid,stage,seconds,cpu_s,outcome\ntests/t.py::x,netlist,1,-1,passed\n")
    r = belt(*args)
    assert r.returncode == 2 and r.stderr.startswith(f"{missing}:2: error: cpu_s '-1'")
    assert list(reports.rglob("*")) == []           # no committed file either
    missing.write_text("nodeid,stage,seconds,cpu_s,outcome\n")
    with pytest.raises(BeltError, match="no test in the durations file"):
        bench.read_durations(missing)


def test_tests_part_keeps_the_15_with_most_cpu(tmp_path):
    """Wall and CPU rank the 20 tests oppositely: the committed file holds the 15 with the
    most CPU, most first, with the commit, --command and --cores (default: this process's CPU
    count); the build/ copy stays the 25 slowest by wall."""
    times = {f"tests/test_a.py::test_{k:02}": [20.0 - k, "passed", 1.5 * k] for k in range(20)}
    durations, out, reports = tmp_path / "durations.csv", tmp_path / "out", tmp_path / "reports"
    durations.write_text(bench.durations_csv(times, lambda n: "netlist"))
    args = ("bench-report", "--tests", "--durations", str(durations), "--out-dir", str(out),
            "--reports-dir", str(reports))
    r = belt(*args, "--command", "CI=true taskset -c 0,1 bash .ci/run", "--cores", "2")
    assert r.returncode == 0, r.stderr
    rev = bench.commit()
    kept = bench.reports_of(LIB_KEY, reports) / bench.SLOWEST_TESTS
    lines = kept.read_text().splitlines()
    assert lines[0] == "commit,command,cores,nodeid,stage,seconds,cpu_s,outcome"
    assert len(lines) == 1 + bench.MOST_CPU == 16
    assert lines[1] == (f'{rev},"CI=true taskset -c 0,1 bash .ci/run",2,tests/test_a.py::test_19,'
                        "netlist,1.000,28.500,passed")
    assert [ln.split(",")[-5] for ln in lines[1:]] == [
        f"tests/test_a.py::test_{k:02}" for k in range(19, 4, -1)]
    assert [r["cpu_s"] for r in bench.read_slowest(kept)] == [1.5 * k for k in range(19, 4, -1)]
    assert (out / "slowest_tests.csv").read_text().splitlines()[1].startswith(
        f"{rev},tests/test_a.py::test_00,netlist,20.000,0.000,")
    assert [p.name for p in kept.parent.iterdir()] == [bench.SLOWEST_TESTS]   # no temp file
    r = belt(*args)
    assert r.returncode == 0, r.stderr
    assert kept.read_text().splitlines()[1].startswith(
        f"{rev},make test,{len(os.sched_getaffinity(0))},tests/test_a.py::test_19,")


def test_commit_marks_a_dirty_tree(tmp_path):
    def git(*a):
        return subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=t",
                               "-c", "user.email=t@belt.invalid", *a], capture_output=True,
                              text=True, check=True).stdout.strip()
    git("init", "-q")
    (tmp_path / "f").write_text("1")
    git("add", "f")
    git("commit", "-q", "-m", "x")
    head = git("rev-parse", "--short", "HEAD")
    assert bench.commit(tmp_path) == head
    (tmp_path / "f").write_text("2")
    assert bench.commit(tmp_path) == f"{head}-dirty"
    with pytest.raises(BeltError, match="cannot read the commit"):
        bench.commit(tmp_path / "nowhere")


# ---------------------------------------------------------------- characterization CPU time
STATS = {"cpus": 8, "cpu": {"limits": {"inv": 3.0, "physical": 1.5},
                            "tables": {"inv": 40.0, "clkbuf": 55.25},
                            "seq": {"dfxtp": 2.0}, "searches": {"dfxtp": 300.0, "dlclkp": 90.0}}}


def test_cpu_rows_table_and_csv():
    rows = bench.cpu_rows(STATS)
    assert rows == [("limits", "inv", 3.0), ("limits", "physical", 1.5),
                    ("tables", "clkbuf", 55.25), ("tables", "inv", 40.0), ("seq", "dfxtp", 2.0),
                    ("searches", "dfxtp", 300.0), ("searches", "dlclkp", 90.0)]
    assert bench.cpu_csv(rows, "abc1234", 8).splitlines()[:2] == [
        "commit,cores,step,family,cpu_s", "abc1234,8,limits,inv,3.0"]
    table = bench.cpu_table(rows).splitlines()
    assert table[0].split() == ["family", "limits", "tables", "seq", "searches", "total"]
    assert table[2].split() == ["dfxtp", "-", "-", "2", "300", "302"]
    assert table[-1].split() == ["total", "4", "95", "2", "390", "492"]


@pytest.mark.parametrize("cpu,err", [
    (None, 'returned no stats["cpu"]'), ({}, "holds no family"),
    ({"tables": {"inv": "12"}}, 'stats["cpu"]["tables"]["inv"] = \'12\' is not seconds'),
    ({"tables": {"inv": float("nan")}}, "is not seconds"),
    ({"tables": [1.0]}, "is a list"), ({"extract": {"inv": 1.0}}, "unknown step(s) extract"),
], ids=["absent", "empty", "text", "nan", "list", "step"])
def test_cpu_rows_refuse_a_missing_or_bad_interface(cpu, err):
    with pytest.raises(BeltError) as e:
        bench.cpu_rows({"cpus": 8} if cpu is None else {"cpus": 8, "cpu": cpu})
    assert err in str(e.value)


def test_liberty_part_writes_nothing_without_cpu(tmp_path, monkeypatch):
    """run_liberty on a stand-in characterization: the CSV with stats["cpu"], none without."""
    from belt import liberty
    seen = {}

    def fake(corners, work, cache):
        seen.update(corners=corners, cache=cache)
        return None, None, None, dict(stats)
    monkeypatch.setattr(liberty, "characterize_library", fake)
    monkeypatch.setattr(liberty, "WORK", tmp_path / "work")
    monkeypatch.setattr(liberty, "bench_text", lambda stats, corners: "liberty bench text")
    monkeypatch.setattr(liberty, "write_bench_csv", lambda stats: tmp_path / "liberty_time.csv")
    stats = STATS
    reports = tmp_path / "reports"
    bench.run_liberty(tmp_path / "out", reports, "belt bench-report --liberty --cpus 0,1")
    assert seen == {"corners": liberty.CORNER_NAMES, "cache": False}
    text = (tmp_path / "out" / "liberty_cpu.csv").read_text()
    assert re.match(r"commit,cores,step,family,cpu_s\n\w+(-dirty)?,8,limits,inv,3\.0\n", text)
    kept = bench.reports_of(bench.LIB_KEY, reports) / bench.LIBERTY_CPU
    assert re.match(r"commit,command,cores,step,family,cpu_s\n\w+(-dirty)?,"
                    r'"belt bench-report --liberty --cpus 0,1",8,limits,inv,3\.0\n',
                    kept.read_text())
    assert len(bench.read_liberty_cpu(kept)) == 7
    shutil.rmtree(reports)
    stats = {"cpus": 8}
    with pytest.raises(BeltError, match='no stats\\["cpu"\\]'):
        bench.run_liberty(tmp_path / "out", reports)
    assert not (tmp_path / "out" / "liberty_cpu.csv").exists()
    assert not reports.exists()                     # no committed file on a failure


# ---------------------------------------------------------------- make bench
def test_make_bench_runs_every_part_on_both_libraries():
    r = subprocess.run(["make", "-n", "bench"], capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 0, r.stderr
    text = r.stdout
    for part in ("belt bench;", "belt bench-report --liberty;",
                 "belt liberty --step-check ss_n40C_1v28;", "belt bench-report --tests"):
        assert part in text, part
    assert text.count("for L in 16t 18t") == 2
