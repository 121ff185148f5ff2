"""Targets, `belt unmet`, `belt release` and the version: every row of targets.toml evaluates
from the committed reports; a damaged CSV value flips a row to not met (drill); a row without
cells is pending only when marked so; the CI-time row reads the last 2-core run of
reports/ci_time.csv (met at 3600 s, not at 3601 s; a missing, garbled or unparsed CSV is not a
pass); a release is refused with a non-empty list, a dirty tree
or an existing tag (scratch clones, never the real tree); version sources agree; the committed
re-simulation report regenerates; report writers emit no run times."""
import csv
import importlib.metadata
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from belt import LIBRARY, __version__, block, lvs, release, targets
from belt.errors import BeltError

ROOT = Path(__file__).resolve().parent.parent
needs_sim = pytest.mark.skipif(not all(shutil.which(t) for t in ("magic", "ngspice")),
                               reason="magic or ngspice missing")


def belt(*args, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "belt", *args], capture_output=True, text=True,
                          cwd=cwd)


def copy_tree(dst):
    """The committed files the targets read: reports/*.csv and reports/18t/*.csv (the rows of
    both libraries) and the library CDL."""
    (dst / "reports" / "18t").mkdir(parents=True)
    (dst / "lib").mkdir()
    for p in (ROOT / "reports").glob("*.csv"):
        shutil.copy(p, dst / "reports" / p.name)
    for p in (ROOT / "reports" / "18t").glob("*.csv"):
        shutil.copy(p, dst / "reports" / "18t" / p.name)
    shutil.copy(ROOT / "lib" / f"{LIBRARY}.cdl", dst / "lib")
    return dst


def one_row(path, **kw):
    """A targets file with one row (TOML written by the test)."""
    row = dict(id="t", what="test row", source="reports/postlayout_{corner}.csv",
               corners=["tt", "ss"], cells="^(inv|buf|clkinv|clkbuf)_16$", value="d500_ps",
               reference="kit_d500_ps", ratio=0.9)
    row.update(kw)
    row = {k: v for k, v in row.items() if v is not None}

    def val(v):
        if isinstance(v, bool):
            return "true" if v else "false"
        if isinstance(v, str):
            return "'" + v + "'"
        if isinstance(v, list):
            return "[" + ", ".join(val(x) for x in v) + "]"
        return repr(v)
    path.write_text("[[target]]\n" + "".join(f"{k} = {val(v)}\n" for k, v in row.items()))
    return path


# ---------------------------------------------------------------- the committed targets
def test_every_row_evaluates_from_committed_reports(record):
    rows = targets.evaluate(targets.load())
    ids = [r.id for r in rows]
    assert ids == ["fo4-hd", "fo4-hs", "d500-hd", "d500-hs", "energy-hd", "area-hd",
                   "leak-hvt-hd", "fo4-hvt-hd", "energy-hvt-hd", "fo4-rc-hd", "resim-10pct",
                   "char-time-8", "cts-skew", "cts-latency", "cts-power", "d1000-hd-buf16",
                   "d1000-hd-clkbuf16", "area-per-drive", "char-time-8-18t", "resim-10pct-18t", "repair-16t",
                   "repair-18t", "ci-2core", "drill-misses", "drill-corners"]
    by = {r.id: r for r in rows}
    for r in rows:
        assert r.status in ("met", "not met", "pending")
        assert (r.status == "not met") == bool(r.misses)
        if r.status != "pending":
            assert r.checked > 0 or r.misses, r.id       # something was compared
        assert not any("missing" in m for m in r.misses), r.misses
    # 16 logic cells x 2 corners; hs lacks inv_12/buf_12; 3 drive-16 cells; 9 cells of drive >= 8
    assert by["fo4-hd"].checked == 32
    assert by["fo4-hs"].checked == 28
    assert sorted(by["fo4-hs"].not_compared) == ["buf_12 ss", "buf_12 tt", "inv_12 ss", "inv_12 tt"]
    assert by["d500-hd"].checked == by["d500-hs"].checked == 6
    assert by["area-hd"].checked == 9 and by["energy-hd"].checked == 16
    assert by["fo4-rc-hd"].checked == 8
    # 18 tracks: the 12 cells of drive 20, 24, 32, at tt and ss (area: tt)
    assert by["d1000-hd-buf16"].checked == by["d1000-hd-clkbuf16"].checked == 24
    assert by["area-per-drive"].checked == 12
    # repair_design: 2 cases x 3 checks per library
    assert by["repair-16t"].checked == by["repair-18t"].checked == 6
    # CI time: the last 2-core run of reports/ci_time.csv decides
    with open(ROOT / "reports" / "ci_time.csv") as f:
        last = [r for r in csv.DictReader(f) if r["cores"] == "2"][-1]
    assert by["ci-2core"].checked == 1
    # one row per library of each Liberty re-measurement drill, of each listed miss
    # (reports/drill_corners.csv, reports/drill_misses.csv: tests/test_drills.py holds them
    # equal to their regeneration from tests/drills/drills.toml); every listed miss not met
    def n_rows(name):
        with open(ROOT / "reports" / name) as f:
            return len(list(csv.DictReader(f)))
    assert by["drill-corners"].checked == n_rows("drill_corners.csv") == 75
    assert by["drill-misses"].checked == n_rows("drill_misses.csv") == 2
    assert len(by["drill-misses"].misses) == 2
    assert (by["ci-2core"].status == "met") == (float(last["wall_s"]) <= 3600)
    # CTS trials: every trial x setting at tt and ss (reports/cts.csv, belt cts)
    from belt import cts
    n_cts = len(cts.TRIALS) * len(cts.SETTINGS) * 2
    assert by["cts-skew"].checked == by["cts-latency"].checked == by["cts-power"].checked == n_cts
    # every corner file x (2 table points + 1 interpolated) x every arc with a delay table
    # (read from the tt file: one per input of a gate, the clock arcs) x 6 tables
    from belt import liberty as lb
    tt = lb.lib_path("tt")
    arcs = [k for k, d in lb.lib_arcs(lb.read_liberty(tt.read_text(), str(tt))).items()
            if "cell_rise" in d]
    assert len(arcs) >= 16 + 2 * 6 + 5
    assert by["resim-10pct"].checked == len(lb.CORNER_NAMES) * 3 * len(arcs) * 6
    # the 16 hvt variants, compared with the kit hd cell of the same name
    hvt = targets.flavored_cells("hvt")
    assert len(hvt) == 16 and all("_hvt_" in c for c in hvt)
    assert by["leak-hvt-hd"].checked == by["fo4-hvt-hd"].checked == 32
    assert by["leak-hvt-hd"].below_noise == []        # every value above the stated noise
    assert by["energy-hvt-hd"].checked == 16
    text = targets.listing(rows)
    assert "PENDING" not in text
    for r in rows:
        for m in r.misses:
            assert m in text
    # cells evaluated; a target not met is information (make unmet), not a sign-off error
    record(cells=len({m.split()[0] for r in rows for m in r.misses}))


def test_unmet_command_prints_the_list():
    r = belt("unmet")
    assert r.returncode == 0 and "Traceback" not in r.stderr
    rows, miss = targets.unmet()
    assert f"{len(miss)} (cell, corner) not met" in r.stdout
    for rid, m in miss:
        assert m in r.stdout
    # make's target runs the same command
    assert re.search(r"^unmet:.*\n\t@\$\(BELT\) unmet$", (ROOT / "Makefile").read_text(), re.M)
    ci = (ROOT / ".ci" / "run").read_text()
    assert ci.index("make test") < ci.index("make -s unmet") and "exit $rc" in ci


@pytest.mark.parametrize("row_id,csv_file,cell,col,ref,target", [
    ("d500-hd", "reports/postlayout_tt.csv", "inv_16", "d500_ps", "kit_d500_ps", "0.90"),
    ("d1000-hd-buf16", "reports/18t/postlayout_tt.csv", "buf_20", "d1000_ps", "kit_buf_16_d1000_ps",
     "0.90"),
], ids=["16t", "18t"])
def test_drill_damaged_csv_value_flips_a_row(tmp_path, row_id, csv_file, cell, col, ref, target):
    """A met row of each library (16 tracks: d500-hd, 18 tracks: d1000-hd-buf16): one cell's
    value at tt raised above the target in a copy of the committed CSV is caught, with the cell,
    the corner, the value and the target; every other row keeps its status. (targets.toml reads
    both libraries' reports in one run, whatever BELT_LIB says.)"""
    root = copy_tree(tmp_path)
    rows = targets.load()
    before = {r.id: r for r in targets.evaluate(rows, root)}
    assert before[row_id].status == "met"
    path = root / csv_file
    with open(path) as f:
        table = list(csv.DictReader(f))
    row = next(r for r in table if r["cell"] == cell and r["corner"] == "tt")
    row[col] = f"{float(row[ref]) * 0.95:.4g}"
    with open(path, "w") as f:
        w = csv.DictWriter(f, fieldnames=list(table[0]), lineterminator="\n")
        w.writeheader()
        w.writerows(table)
    after = {r.id: r for r in targets.evaluate(rows, root)}
    assert after[row_id].status == "not met"
    (m,) = after[row_id].misses
    assert m.startswith(f"{cell} tt: {col} = ") and f"target <= {target} x {ref}" in m, m
    assert "(measured 0.950 x)" in m
    # the other rows are untouched
    assert {k: v.status for k, v in after.items() if k != row_id} == \
        {k: v.status for k, v in before.items() if k != row_id}


def test_empty_value_and_missing_source_are_not_met(tmp_path):
    root = copy_tree(tmp_path)
    path = root / "reports" / "postlayout_ss.csv"
    text = path.read_text().splitlines()
    k = next(i for i, ln in enumerate(text) if ln.startswith("ss,buf_16,"))
    cols = text[0].split(",")
    vals = text[k].split(",")
    vals[cols.index("d500_ps")] = ""
    text[k] = ",".join(vals)
    path.write_text("\n".join(text) + "\n")
    (r,) = targets.evaluate(targets.load(one_row(tmp_path / "t.toml")), root)
    assert r.status == "not met" and r.misses == [
        f"buf_16 ss: no value in d500_ps (reports/postlayout_ss.csv:{k + 1})"]
    (r,) = targets.evaluate(targets.load(one_row(tmp_path / "t.toml", corners=["ff"])), root)
    assert r.status == "not met" and "source reports/postlayout_ff.csv missing" in r.misses[0]


@pytest.mark.parametrize("side", ["value", "reference"])
def test_values_below_the_noise_are_not_compared(tmp_path, side):
    """A row with `noise`: a (cell, corner) whose value (or reference) is just below it is
    listed as not compared, one just above is compared; a worse-than-target value below the
    noise does not fail the row, the same value above it does."""
    root = copy_tree(tmp_path)
    path = root / "reports" / "postlayout_tt.csv"
    text = path.read_text().splitlines()
    cols = text[0].split(",")
    k = next(i for i, ln in enumerate(text) if ln.startswith("tt,inv_hvt_1,"))
    noise = 1e-9

    def row_with(x):
        """Our two leakage columns (side value) or the kit's (side reference) at x nW, the
        other side's at 1 nW."""
        vals = text[k].split(",")
        ours, kit = ("leak_a0_nW", "leak_a1_nW"), ("kit_leak_a0_nW", "kit_leak_a1_nW")
        low, high = (ours, kit) if side == "value" else (kit, ours)
        for c in low:
            vals[cols.index(c)] = f"{x:.6g}"
        for c in high:
            vals[cols.index(c)] = "1"
        path.write_text("\n".join(text[:k] + [",".join(vals)] + text[k + 1:]) + "\n")
    toml = one_row(tmp_path / "t.toml", corners=["tt"], cells="^inv_hvt_1$",
                   value=["leak_a0_nW", "leak_a1_nW"], reference=["kit_leak_a0_nW",
                                                                  "kit_leak_a1_nW"],
                   ratio=1.0, noise=noise)
    row_with(noise * 0.999)
    (r,) = targets.evaluate(targets.load(toml), root)
    assert r.checked == 0 and len(r.below_noise) == 1 and "inv_hvt_1 tt" in r.below_noise[0]
    assert r.misses == [] and "below the row's stated noise" in targets.listing([r])
    row_with(noise * 1.001)
    (r,) = targets.evaluate(targets.load(toml), root)
    assert r.checked == 1 and r.below_noise == []
    # above the noise the comparison counts: 1 nW against a reference of 1.001e-9 nW fails
    assert r.status == ("not met" if side == "reference" else "met")


def test_noise_must_be_positive(tmp_path):
    for bad in (0, -1e-9, "'x'"):
        path = one_row(tmp_path / "t.toml")
        path.write_text(path.read_text() + f"noise = {bad}\n")
        with pytest.raises(BeltError, match="noise must be a positive number"):
            targets.load(path)


def test_row_without_cells_pending_only_when_marked(tmp_path):
    root = copy_tree(tmp_path)
    plain = one_row(tmp_path / "a.toml", flavor="hvt")
    (r,) = targets.evaluate(targets.load(plain), root)
    assert r.status == "not met" and "no cell selected" in r.misses[0]
    marked = one_row(tmp_path / "b.toml", flavor="hvt", pending_without_cells=True)
    (r,) = targets.evaluate(targets.load(marked), root)
    assert r.status == "pending" and r.misses == []
    # once a cell has an hvt device the row is evaluated (inv_16: 0.5 pF value present, met)
    cdl = root / "lib" / f"{LIBRARY}.cdl"
    text = cdl.read_text()
    a = text.index(f".subckt {LIBRARY}__inv_16 ")
    b = text.index(".ends", a)
    cdl.write_text(text[:a] + text[a:b].replace("pfet_01v8 ", "pfet_01v8_hvt ") + text[b:])
    assert targets.flavored_cells("hvt", root) == targets.flavored_cells("hvt") | {"inv_16"}
    (r,) = targets.evaluate(targets.load(marked), root)
    assert r.status == "met" and r.checked == 2


def ci_time(root, *runs):
    """reports/ci_time.csv under `root`, one run per (cores, wall_s), in order."""
    p = root / "reports" / "ci_time.csv"
    p.parent.mkdir(parents=True, exist_ok=True)
    p.write_text("commit,command,cores,wall_s,cpu_s,note\n" + "".join(
        f'c{k},"CI=true HOME=<empty> taskset -c 0,1 bash .ci/run",{n},{w},,alone\n'
        for k, (n, w) in enumerate(runs)))
    return p


def ci_row():
    (row,) = [r for r in targets.load() if r["id"] == "ci-2core"]
    return row


@pytest.mark.parametrize("runs,status", [
    ([(2, 3601)], "not met"), ([(2, 3600)], "met"),
    ([(2, 3600), (2, 3601)], "not met"), ([(2, 3601), (2, 3600)], "met"),
    ([(2, 3601), (2, 3600), (4, 9000)], "met"), ([(2, 3600), (8, 100), (2, 3601)], "not met"),
], ids=["3601s", "3600s", "met-then-unmet", "unmet-then-met", "4-core-after", "8-core-between"])
def test_ci_2core_reads_the_last_2core_run(tmp_path, runs, status):
    """ci-2core: wall_s <= 3600 of the last 2-core row; rows of other core counts do not count."""
    ci_time(tmp_path, *runs)
    (r,) = targets.evaluate([ci_row()], tmp_path)
    assert r.status == status and r.checked == 1
    k = max(i for i, (n, _) in enumerate(runs) if n == 2)
    assert r.misses == ([] if status == "met" else
                        [f"2 c{k} all: |wall_s| = {runs[k][1]} , target <= 3600 "])


def test_ci_2core_missing_or_garbled_csv_fails(tmp_path):
    """Never a pass: no CSV, an empty one or an empty wall_s is not met; a CSV without the
    cores column or a wall_s that is not a number is a file:line error (belt unmet: exit 2)."""
    (r,) = targets.evaluate([ci_row()], tmp_path)
    assert r.status == "not met" and r.misses == ["all: source reports/ci_time.csv missing"]
    p = ci_time(tmp_path)
    p.write_text("")
    (r,) = targets.evaluate([ci_row()], tmp_path)
    assert r.status == "not met" and "no cell selected" in r.misses[0]
    p.write_text("commit,command,cores,wall_s,cpu_s,note\nc0,x,2,,,alone\n")
    (r,) = targets.evaluate([ci_row()], tmp_path)
    assert r.status == "not met" and r.misses == [
        "2 c0 all: no value in wall_s (reports/ci_time.csv:2)"]
    p.write_text("commit;cores;wall_s\nc0;2;3000\n")
    with pytest.raises(BeltError) as e:
        targets.evaluate([ci_row()], tmp_path)
    assert str(e.value) == f"{p}:1: error: target ci-2core: no column cores in ci_time.csv"
    ci_time(tmp_path, (2, 3000), (2, "62 min 51 s"))
    with pytest.raises(BeltError) as e:
        targets.evaluate([ci_row()], tmp_path)
    assert str(e.value) == f"{p}:3: error: target ci-2core: not a number: wall_s = '62 min 51 s'"
    t = one_row(tmp_path / "t.toml", **dict(ci_row(), what="ci time"), reference=None,
                ratio=None)
    r = belt("unmet", "--targets", str(t), "--root", str(tmp_path))
    assert r.returncode == 2 and "Traceback" not in r.stderr
    assert r.stderr.startswith(f"{p}:3: error: target ci-2core: not a number")


def test_bad_targets_file_is_a_clear_error(tmp_path):
    bad = one_row(tmp_path / "bad.toml", colour="red")
    with pytest.raises(BeltError) as e:
        targets.load(bad)
    assert str(e.value) == f"{bad}:2: error: target t: unknown key(s) colour"
    bad = one_row(tmp_path / "bad2.toml", limit=10)
    with pytest.raises(BeltError, match="either reference \\+ ratio or limit"):
        targets.load(bad)
    (tmp_path / "bad3.toml").write_text("[[target]]\nid = \n")
    r = belt("unmet", "--targets", str(tmp_path / "bad3.toml"))
    assert r.returncode == 2 and "Traceback" not in r.stderr
    assert r.stderr.startswith(f"{tmp_path / 'bad3.toml'}:2: error: not valid TOML")


# ---------------------------------------------------------------- release and version
def test_version_sources_agree():
    v = release.versions()
    assert set(v.values()) == {__version__}, v
    assert set(v) >= {"pyproject.toml", f"lib/{LIBRARY}.lef",
                      f"lib/{LIBRARY}__tt_025C_1v80.lib"}
    assert importlib.metadata.version("belt") == __version__      # what pip installed


def scratch_clone(tmp_path):
    """A clone of the committed tree, with a git identity of its own (tags stay in it)."""
    dst = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(dst)], check=True)
    for k, v in (("user.name", "belt test"), ("user.email", "test@belt.invalid")):
        subprocess.run(["git", "-C", str(dst), "config", k, v], check=True)
    return dst


def git(root, *args):
    return subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True,
                          check=True).stdout


def test_release_refused_while_targets_not_met(tmp_path):
    clone = scratch_clone(tmp_path)
    _, miss = targets.unmet(clone / "targets.toml", clone)
    assert miss                             # the committed list is not empty today
    r = belt("release", "--root", str(clone))
    assert r.returncode == 2 and "Traceback" not in r.stderr
    assert "release refused" in r.stderr and f"{len(miss)} target(s) not met" in r.stderr
    assert git(clone, "tag", "--list") == "" and not (clone / release.MANIFEST).exists()
    assert git(clone, "status", "--porcelain") == ""


def test_release_tags_when_met_and_refuses_dirty_or_again(tmp_path):
    clone = scratch_clone(tmp_path)
    one_row(clone / "met.toml", cells=r"^(inv|buf|clkinv|clkbuf)_\d+$", value="fo4_ps",
            reference="kit_fo4_ps")                 # fo4-hd's definition: met today
    git(clone, "add", "met.toml")
    git(clone, "commit", "-q", "-m", "a targets file that is met")
    (clone / "stray.txt").write_text("x")
    with pytest.raises(BeltError, match="the git tree is not clean"):
        release.release(clone, clone / "met.toml")
    (clone / "stray.txt").unlink()
    tag = release.release(clone, clone / "met.toml")
    assert tag == f"v{__version__}" and git(clone, "tag", "--list").split() == [tag]
    assert git(clone, "status", "--porcelain") == ""
    man = (clone / release.MANIFEST).read_text()
    assert git(clone, "log", "-1", "--format=%s").startswith(f"release {tag}")
    for p in (clone / "lib").iterdir():
        import hashlib
        assert f"| lib/{p.name} | {hashlib.sha256(p.read_bytes()).hexdigest()} |" in man
    assert "tt_025C_1v80" in man and "inv_16" in man
    with pytest.raises(BeltError, match=f"tag {tag} exists already"):
        release.release(clone, clone / "met.toml")


# ---------------------------------------------------------------- rebuilds leave the tree clean
def test_report_writers_emit_no_run_times():
    res = [dict(cell="c1", ok=True, reason="match uniquely", layout_devices=2, ref_devices=2,
                seconds=12.345)]
    text = lvs.report(res, "g.gds", "c.cdl")
    assert "12.3" not in text and "netgen s |" not in text and "jobs" not in text
    assert "12.3" in lvs.timing_report(res, 4.567, 9.876)
    r = dict(pnr=dict(drvs=0, unrouted=[], noap=["0"], die=(1, 1), core=(1, 1), wirelength=1,
                      insts=[]),
             magic={"count": 0}, klayout={"count": 0}, lvs={"ok": True, "reason": "x"},
             before={}, after={}, tap_gap=1.0, taps=2, util=0.5, placed={}, sta={}, cts={},
             threads=77, times={"openroad place": 23.456, "total": 98.765})
    text = block.report(r)
    assert "23.4" not in text and "98.7" not in text and "77" not in text
    assert "23.46" in block.timing_report(r) and "77 threads" in block.timing_report(r)
