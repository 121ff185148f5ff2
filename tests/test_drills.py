"""Planted faults (tests/drills/, the fixed list drills.toml, run by tests/drill_runner.py): every
patch still applies to the tree, carries the deliberate-test-bug header and is listed; every
patch drill of this library is caught for its stated reason on a scratch copy; every test
function named *drill* is in the list. The runner's verdicts are tried on a small tree of its own
(a harmless patch, a wrong reason, a crash, a stale patch, a failed regeneration: all misses)."""
import hashlib
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import drill_runner as dr
from belt import LIB_KEY
from conftest import DRILL_SAID

ROOT = Path(__file__).resolve().parent.parent
LISTED = dr.load()
PATCHES = [d for d in LISTED if d.patch]
HERE = [d for d in PATCHES if LIB_KEY in d.libs]
SECOND = "# Not a change to land: tests/drill_runner.py applies it to a scratch copy of the tree only."


def patched_files(patch):
    return re.findall(r"^diff --git a/(\S+) b/", (dr.DRILLS / patch).read_text(), re.M)


def test_every_patch_file_is_listed_once():
    files = sorted(p.name for p in dr.DRILLS.glob("*.patch"))
    named = sorted(d.patch for d in PATCHES)
    assert named == sorted(set(named)), "a patch file is named by two drills"
    assert files == named, (f"in tests/drills but not listed: {sorted(set(files) - set(named))}; "
                            f"listed but missing: {sorted(set(named) - set(files))}")
    other = sorted(p.name for p in dr.DRILLS.iterdir() if p.suffix != ".patch")
    assert other == ["README.md", "drills.toml"], other
    for d in LISTED:
        assert set(d.libs) <= set(dr.LIBS) and d.libs, d.name


def test_every_file_starts_with_the_deliberate_test_bug_header():
    for d in PATCHES:
        head = dr.header(dr.DRILLS / d.patch)
        where = f"tests/drills/{d.patch}"
        assert len(head) >= 4 and head[0].startswith(dr.HEADER) and len(head[0]) > len(dr.HEADER) + 5, \
            f"{where}: first line must be `{dr.HEADER} <what the fault does>`"
        assert head[1] == SECOND, f"{where}: second line must be: {SECOND}"
        assert head[2].startswith(f"# Must be caught by: {d.catches} ("), \
            f"{where}: third line must be `# Must be caught by: {d.catches} (...)`"
        assert head[3].startswith("# Expected message: "), f"{where}: fourth line"
        said = " ".join(h[2:] for h in head[3:])
        for c in d.checks:
            assert c.expect in said, f"{where}: the header does not state /{c.expect}/"
        assert all(h.startswith("#") for h in head), f"{where}: header lines start with #"
        assert patched_files(d.patch), f"{where}: no `diff --git` section"
    for name in ("README.md", "drills.toml"):
        first = (dr.DRILLS / name).read_text().splitlines()[0]
        assert first.startswith("# Deliberate test bugs"), (name, first)


@pytest.mark.skipif(not shutil.which("git"), reason="git missing")
@pytest.mark.parametrize("d", PATCHES, ids=[d.name for d in PATCHES])
def test_patch_still_applies_to_the_tree(d):
    ok, msg = dr.git_apply(dr.DRILLS / d.patch, ROOT, check=True)
    assert ok, f"tests/drills/{d.patch} no longer applies to the tree (rewrite it): {msg}"


def test_readme_and_signoff_report_list_every_drill():
    """The README's *Planted faults* table is the list as `drill_runner.py --table` prints it;
    reports/signoff.md names every drill of the list."""
    readme = (ROOT / "README.md").read_text()
    assert dr.table(LISTED) in readme, "README table of planted faults is stale: paste " \
        "`.venv/bin/python tests/drill_runner.py --table` into README *Planted faults*"
    report = (ROOT / "reports" / "signoff.md").read_text()
    missing = [d.name for d in LISTED if f"| {d.name} |" not in report]
    assert missing == [], f"reports/signoff.md does not list: {missing}"


def test_drill_corner_report_is_the_list():
    """reports/drill_corners.csv (target drill-corners) is what `drill_runner.py --corners`
    derives from the list: one row per library of every Liberty re-measurement drill."""
    text = dr.corners(LISTED)
    assert (ROOT / "reports" / "drill_corners.csv").read_text() == text, \
        "reports/drill_corners.csv is stale: `.venv/bin/python tests/drill_runner.py --corners`"
    rows = text.splitlines()[1:]
    assert len(rows) == sum(len(d.libs) for d in LISTED if d.patch and d.catches == dr.CORNER_CHECK)
    for r in rows:
        _, _, touched, checked, left, names = r.split(",")
        assert int(touched) == 16 and int(left) == 16 - int(checked) == 16 - len(names.split())


def test_drill_miss_report_is_the_list():
    """reports/drill_misses.csv (target drill-misses) is what `drill_runner.py --misses` derives
    from the list: one row per library of every listed miss."""
    assert (ROOT / "reports" / "drill_misses.csv").read_text() == dr.misses(LISTED), \
        "reports/drill_misses.csv is stale: `.venv/bin/python tests/drill_runner.py --misses`"
    rows = dr.misses(LISTED).splitlines()[1:]
    assert len(rows) == sum(len(d.libs) for d in LISTED if d.miss)


def test_drill_corner_count_reads_only_remeasured_files(tmp_path):
    """A check re-measuring two corner files counts two; a `--lib` outside lib/'s names (a
    typo) counts none."""
    patch = tmp_path / "x.patch"
    patch.write_text(dr.HEADER + " test\n")
    mk = lambda files: dr.Drill("x", dr.CORNER_CHECK, ("16t",), patch=str(patch), checks=tuple(
        dr.Check(("belt", "remeasure", "--lib", f"build/drill_lib/{{LIB}}__{f}.lib"), "M")
        for f in files))
    two = dr.corners([mk(["tt_025C_1v80", "ss_n40C_1v28"])]).splitlines()[1]
    assert two.split(",")[2:5] == ["16", "2", "14"]
    typo = dr.corners([mk(["tt_025C_1v8"])]).splitlines()[1]
    assert typo.split(",")[2:5] == ["16", "0", "16"]


def test_commands_run_with_the_build_folder_and_print_without_it():
    """{BUILD} is the library's build folder of the tree in the command run, and stays
    `{BUILD}` in what the logs and reports print (no path of one machine in a report)."""
    words = ("belt", "remeasure", "--lib-dir", "build/drill_lib", "--reuse",
             "{BUILD}/remeasure/measured.pickle", "--lib", "{LIB}__tt.lib")
    for lib, sub in (("16t", "build"), ("18t", "build/18t")):
        run = dr.fill(words, lib, root=Path("/r"))
        assert run[5] == f"/r/{sub}/remeasure/measured.pickle"
        assert run[7] == f"sky130_belt_sc_{lib}__tt.lib"
        assert dr.printed(words, lib) == ("belt remeasure --lib-dir build/drill_lib --reuse "
                                          "{BUILD}/remeasure/measured.pickle --lib "
                                          f"sky130_belt_sc_{lib}__tt.lib")


def test_every_drill_test_function_is_listed():
    """Each test function named *drill* (outside this file) belongs to a data drill of the list,
    and each data drill's pattern names a test function that exists."""
    funcs = {}
    for f in sorted((ROOT / "tests").glob("test_*.py")):
        if f.name == "test_drills.py":
            continue
        for fn in re.findall(r"^def (test_\w+)\(", f.read_text(), re.M):
            funcs[f"{f.name}::{fn}"] = fn
    from fnmatch import fnmatch
    data = [d for d in LISTED if d.test]
    unlisted = [k for k, fn in funcs.items() if "drill" in fn
                and not any(fnmatch(k, d.test) for d in data)]
    assert unlisted == [], f"drill tests not in tests/drills/drills.toml: {unlisted}"
    stale = [d.name for d in data if not any(fnmatch(k, d.test) for k in funcs)]
    assert stale == [], f"data drills whose test function is gone: {stale}"


@pytest.mark.skipif(not shutil.which("git"), reason="git missing")
@pytest.mark.parametrize("d", HERE, ids=[d.name for d in HERE])
def test_patch_drill_is_caught(d, tmp_path, record, request):
    record(drills=1)
    if dr.uses_build(d):          # a writer fault: this run's saved characterization and
        request.getfixturevalue("saved_runs")     # re-measurement
    files = patched_files(d.patch)
    digest = lambda: {f: hashlib.sha256((ROOT / f).read_bytes()).hexdigest()  # noqa: E731
                      for f in files if (ROOT / f).exists()}
    before = digest()
    v = dr.run(d, LIB_KEY, tmp_path)
    assert digest() == before, "the tree itself changed"
    print(f"{d.name} ({LIB_KEY}, {v.seconds:.0f} s):\n{v.why}")
    if d.miss:        # a listed miss: it must still be missed, for the reason listed
        request.node.user_properties.append((DRILL_SAID, (d.name, f"LISTED MISS ({d.miss}): "
                                                          f"{v.why[:400]}")))
        assert not v.caught, (f"{d.name} is listed as a miss but was caught on {LIB_KEY}: "
                              f"remove its `miss` from tests/drills/drills.toml ({v.why})")
        return
    if v.caught:      # for the sign-off table: what each check printed as its reason
        request.node.user_properties.append((DRILL_SAID, (d.name, v.why[:600])))
    assert v.caught, f"{d.name} [{d.catches}] not caught on {LIB_KEY}: {v.why} (log {v.log})"


# ---------------------------------------------------------------- the runner on a tree of its own
FAKE_MAIN = '''import sys
from pathlib import Path
mode = (Path(__file__).parent / "mode.txt").read_text().strip()
if sys.argv[1:] == ["regen"]:
    sys.exit(3 if mode == "regen-fails" else 0)
if mode == "crash":
    raise KeyError("boom")
print({"pass": "all fine", "reason": "CHECK FAILED: the stated reason",
       "other": "CHECK FAILED: another reason"}.get(mode, "?"))
sys.exit(0 if mode == "pass" else 1)
'''


@pytest.fixture
def fake_root(tmp_path):
    """A git tree with a `belt` package whose command prints and exits as belt/mode.txt says,
    and one patch per mode in tests/drills/."""
    root = tmp_path / "root"
    (root / "belt").mkdir(parents=True)
    (root / "belt" / "__init__.py").write_text("")
    (root / "belt" / "__main__.py").write_text(FAKE_MAIN)
    (root / "belt" / "mode.txt").write_text("pass\n")
    (root / "tests" / "drills").mkdir(parents=True)
    for mode in ("reason", "other", "crash", "regen-fails", "pass"):
        body = dr.make_patch("belt/mode.txt", f"{mode}\n", root) if mode != "pass" else \
            dr.make_patch("belt/__init__.py", "# harmless\n", root)
        (root / "tests" / "drills" / f"{mode}.patch").write_text(f"{dr.HEADER} {mode}\n" + body)
    stale = dr.make_patch("belt/mode.txt", "reason\n", root).replace("-pass", "-passed")
    (root / "tests" / "drills" / "stale.patch").write_text(f"{dr.HEADER} stale\n" + stale)
    subprocess.run(["git", "init", "-q"], cwd=root, check=True)
    return root


def fake_drill(patch, regen=()):
    return dr.Drill(patch, "the fake check", ("16t", "18t"), patch=f"{patch}.patch",
                    regen=tuple(regen), checks=(dr.Check(("belt", "check"), r"the stated reason"),))


@pytest.mark.skipif(not shutil.which("git"), reason="git missing")
@pytest.mark.parametrize("patch,caught,why", [
    ("reason", True, "CHECK FAILED: the stated reason"),
    ("pass", False, "passed on the damaged copy"),
    ("other", False, "not for the stated reason /the stated reason/"),
    ("crash", False, "crashed"),
    ("stale", False, "does not apply"),
    ("regen-fails", False, "regeneration `belt regen` failed (exit 3)"),
])
def test_runner_verdicts(fake_root, tmp_path, patch, caught, why):
    v = dr.run(fake_drill(patch, [("belt", "regen")]), "16t", tmp_path / "w", root=fake_root)
    assert v.caught is caught and why in v.why, v.why
    assert (fake_root / "belt" / "mode.txt").read_text() == "pass\n"     # the tree untouched
    assert (tmp_path / "w" / "drill.log").is_file()


def test_runner_judges_pytest_output():
    c = dr.Check(("pytest", "tests/x.py"), r"assert 1 == 2")
    assert dr.judge(c, 1, "E   assert 1 == 2\n1 failed in 0.1s")[0]
    assert not dr.judge(c, 1, "E   assert 1 == 2\n1 failed, 1 error in 0.1s")[0]
    assert not dr.judge(c, 5, "no tests ran in 0.01s")[0]
    assert not dr.judge(c, 1, "E   assert 1 == 2\nINTERNALERROR\n1 failed in 0.1s")[0]
    assert not dr.judge(c, 0, "1 passed in 0.1s")[0]
    assert not dr.judge(c, None, "")[0]


@pytest.mark.parametrize("entry,msg", [
    ('name = "a"\ncatches = "x"\nlibs = ["16t"]\npatch = "p.patch"\ncolour = 1', "unknown key(s) colour"),
    ('name = "a"\ncatches = "x"\nlibs = ["17t"]\ntest = "t.py::f"\nwhy = "w"', "unknown library '17t'"),
    ('name = "a"\ncatches = "x"\nlibs = ["16t"]\ntest = "t.py::f"', "says `why`"),
    ('name = "a"\ncatches = "x"\nlibs = ["16t"]', "either `patch`"),
    ('name = "a"\ncatches = "x"\nlibs = ["16t"]\npatch = "p.patch"', "at least one [[drill.check]]"),
    ('name = "a"\ncatches = "x"\nlibs = ["16t"]\npatch = "p.patch"\n[[drill.check]]\nrun = ["make"]\n'
     'expect = "x"', "runs `belt ...` or `pytest ...`"),
    ('name = "a"\ncatches = "x"\nlibs = ["16t"]\npatch = "p.patch"\n[[drill.check]]\nrun = ["belt"]\n'
     'expect = "("', "expect /(/"),
    ('name = "A b"\ncatches = "x"\nlibs = ["16t"]\ntest = "t.py::f"\nwhy = "w"', "lower-case"),
    ('name = "a"\ncatches = "x"\nlibs = ["16t"]\npatch = "q.patch"\n[[drill.check]]\nrun = ["belt"]\n'
     'expect = "x"', "q.patch missing"),
])
def test_malformed_list_is_a_clear_error(tmp_path, entry, msg):
    f = tmp_path / "list.toml"
    (tmp_path / "p.patch").write_text("")      # the patch the entries name (if they name one)
    f.write_text("[[drill]]\n" + entry + "\n")
    with pytest.raises(dr.ListError) as e:
        dr.load(f)
    assert str(e.value).startswith(f"{f}: error: ") and msg in str(e.value), str(e.value)
    f.write_text("[[drill]\n")
    with pytest.raises(dr.ListError, match="error: "):
        dr.load(f)


def test_runner_command_line(tmp_path):
    r = subprocess.run([sys.executable, str(ROOT / "tests" / "drill_runner.py"), "no-such-drill"],
                       capture_output=True, text=True, cwd=ROOT)
    assert r.returncode == 2 and "unknown drill(s) no-such-drill" in r.stderr
    assert "Traceback" not in r.stderr
