"""Planted faults: the fixed list `tests/drills/drills.toml` and the runner of its patch drills.

A patch drill is a deliberate test bug kept as a `git diff` file in tests/drills/. The runner
copies the tree's files (tracked and untracked, not ignored) to a scratch folder, applies the
patch there with `git apply`, runs the entry's regeneration commands in the copy and then each
of its checks. The fault is caught when every check exits non-zero and prints the stated reason
(the entry's `expect` regular expression); a check that passes, crashes (a Python traceback, a
pytest error) or fails without that reason is a miss. The tree itself is never patched.

A data drill is a test function that damages a generated view (LEF, Liberty, Verilog, CDL, GDS,
a report CSV, a tool log) in a temporary copy; the list names it with the reason it stays a test
function (`why`). tests/conftest.py reads the list for the sign-off's drill table.

Run one or more drills from the command line:
    .venv/bin/python tests/drill_runner.py [--lib 16t|18t] [--list FILE] [NAME ...]
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DRILLS = ROOT / "tests" / "drills"
LIST = DRILLS / "drills.toml"
HEADER = "# DELIBERATE TEST BUG:"          # first line of every patch file
LIBS = ("16t", "18t")
TIMEOUT = 3600                            # a hang guard only: a time-out is a miss, never a pass
KEYS = {"name", "catches", "libs", "patch", "regen", "check", "test", "why", "miss"}


class ListError(Exception):
    """A malformed drill list: `file: error: cause`."""


@dataclass(frozen=True)
class Check:
    run: tuple          # command words ("belt ..." or "pytest ..."), placeholders {LIB} {lib}
    expect: str         # regular expression the check's output must contain (the reason)


@dataclass(frozen=True)
class Drill:
    name: str
    catches: str        # the check that must catch the fault, in words
    libs: tuple         # libraries ("16t", "18t") it runs on
    patch: str = None   # patch drill: file name in tests/drills/
    regen: tuple = ()   # patch drill: commands run in the scratch copy after the patch
    checks: tuple = ()  # patch drill: (Check, ...), each must fail for its reason
    test: str = None    # data drill: "test_file.py::test_function" (fnmatch pattern)
    why: str = None     # data drill: why it is a test-side edit of data, not a patch
    miss: str = None    # patch drill: a listed miss, why its check does not catch it (the drill
                        # still runs: caught, it fails until the entry loses `miss`)


def load(path=LIST):
    """The drill list -> [Drill]; ListError on anything malformed."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as e:
        raise ListError(f"{path}: error: cannot read the drill list: {e.strerror}")
    except tomllib.TOMLDecodeError as e:
        raise ListError(f"{path}: error: {e}")
    out, seen = [], set()
    for k, d in enumerate(data.get("drill", [])):
        where = f"{path}: error: drill #{k + 1} ({d.get('name', '?')})"
        extra = set(d) - KEYS
        if extra:
            raise ListError(f"{where}: unknown key(s) {', '.join(sorted(extra))}")
        for key in ("name", "catches", "libs"):
            if not d.get(key):
                raise ListError(f"{where}: `{key}` missing")
        if d["name"] in seen:
            raise ListError(f"{where}: name used twice")
        seen.add(d["name"])
        if not re.fullmatch(r"[a-z0-9][a-z0-9.-]*", d["name"]):
            raise ListError(f"{where}: a name is lower-case letters, digits, '.' and '-'")
        bad = [x for x in d["libs"] if x not in LIBS]
        if bad:
            raise ListError(f"{where}: unknown library {bad[0]!r} (one of {', '.join(LIBS)})")
        if bool(d.get("patch")) == bool(d.get("test")):
            raise ListError(f"{where}: give either `patch` (a patch drill) or `test` (a data drill)")
        if d.get("patch"):
            if d.get("why"):
                raise ListError(f"{where}: `why` is for data drills")
            if not (path.parent / d["patch"]).is_file():
                raise ListError(f"{where}: patch file {path.parent / d['patch']} missing")
            checks = d.get("check") or []
            if not checks:
                raise ListError(f"{where}: a patch drill needs at least one [[drill.check]]")
            cs = []
            for c in checks:
                if set(c) - {"run", "expect"} or not c.get("run") or not c.get("expect"):
                    raise ListError(f"{where}: a check has `run` (command words) and `expect`")
                if c["run"][0] not in ("belt", "pytest"):
                    raise ListError(f"{where}: a check runs `belt ...` or `pytest ...`")
                try:
                    re.compile(c["expect"])
                except re.error as e:
                    raise ListError(f"{where}: expect /{c['expect']}/: {e}")
                cs.append(Check(tuple(c["run"]), c["expect"]))
            for r in d.get("regen", []):
                if not r or r[0] != "belt":
                    raise ListError(f"{where}: a regeneration step runs `belt ...`")
            out.append(Drill(d["name"], d["catches"], tuple(d["libs"]), patch=d["patch"],
                             regen=tuple(tuple(r) for r in d.get("regen", [])),
                             checks=tuple(cs), miss=d.get("miss")))
        else:
            if d.get("regen") or d.get("check") or d.get("miss"):
                raise ListError(f"{where}: `regen`, `check` and `miss` are for patch drills")
            if not d.get("why"):
                raise ListError(f"{where}: a data drill says `why` it is not a patch")
            out.append(Drill(d["name"], d["catches"], tuple(d["libs"]), test=d["test"],
                             why=d["why"]))
    if not out:
        raise ListError(f"{path}: error: no [[drill]] entries")
    return out


# ---------------------------------------------------------------- scratch copy and patch
def scratch_copy(dest, root=ROOT):
    """Copy the tree's tracked and untracked (not ignored) files to dest (emptied first)."""
    r = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=root,
                       capture_output=True, text=True)
    if r.returncode:
        raise RuntimeError(f"git ls-files failed in {root}: {r.stderr.strip()}")
    dest = Path(dest)
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    for rel in filter(None, r.stdout.split("\0")):
        src = Path(root) / rel
        if src.is_file():
            (dest / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dest / rel)


def git_apply(patch, tree, check=False):
    """`git apply [--check] patch` with `tree` as the folder the patch's paths start from ->
    (ok, message). Outside the tree's own repository git applies like `patch -p1`; the ceiling
    keeps git from finding a repository above a scratch copy."""
    tree = Path(tree).resolve()
    env = dict(os.environ, GIT_CEILING_DIRECTORIES=str(tree.parent))
    cmd = ["git", "apply", *(["--check"] if check else []), str(Path(patch).resolve())]
    r = subprocess.run(cmd, cwd=tree, capture_output=True, text=True, env=env)
    return r.returncode == 0, (r.stdout + r.stderr).strip()


def make_patch(rel, new_text, root=ROOT):
    """A `git diff`-format patch turning the tree's file `rel` into `new_text` (to write a drill:
    edit a copy of the file outside the tree, then `drill_runner.py --diff rel copy`)."""
    import difflib
    old = (Path(root) / rel).read_text().splitlines(keepends=True)
    new = new_text.splitlines(keepends=True)
    body = "".join(difflib.unified_diff(old, new, f"a/{rel}", f"b/{rel}", n=3))
    if not body:
        raise ValueError(f"{rel}: the copy equals the tree's file")
    return f"diff --git a/{rel} b/{rel}\n" + body


def header(patch):
    """The comment lines before the first `diff --git` line of a patch file."""
    lines = []
    for line in Path(patch).read_text().splitlines():
        if line.startswith("diff --git "):
            break
        lines.append(line)
    return lines


def table(drills):
    """The README's table of the list (README *Planted faults*; `drill_runner.py --table`)."""
    rows = ["| drill | kind | libraries | the fault | must be caught by |", "|---|---|---|---|---|"]
    for d in drills:
        what = header(DRILLS / d.patch)[0][len(HEADER):].strip() if d.patch else d.why
        by = d.catches + (f" (LISTED MISS: {d.miss})" if d.miss else "")
        rows.append(f"| `{d.name}` | {'patch' if d.patch else 'data'} | {', '.join(d.libs)} | "
                    f"{what.replace('|', '/')} | {by.replace('|', '/')} |")
    return "\n".join(rows) + "\n"


CORNER_CHECK = "Liberty re-measurement"    # the drills whose faults sit in every corner file


def misses(drills):
    """reports/drill_misses.csv (`drill_runner.py --misses`): one row per library and listed
    miss (a drill whose check does not catch it, kept in the list with the reason); the target
    drill-misses is met when there is none."""
    rows = ["corner,cell,missed,why"]
    for d in drills:
        for lib in (d.libs if d.miss else ()):
            why = d.miss.replace('"', "'")
            rows.append(f'all,{lib}:{d.name},1,"{why}"')
    return "\n".join(rows) + "\n"


def corners(drills, root=ROOT):
    """reports/drill_corners.csv (`drill_runner.py --corners`): per library and Liberty
    re-measurement drill, the corner files its patch touches (the writer and the leakage
    solver write every corner file: all lib/*.lib of that library) against those its checks
    re-measure (`belt remeasure --lib <file>`); files_not_checked > 0 is the target
    drill-corners not met."""
    rows = ["corner,cell,files_touched,files_checked,files_not_checked,checked"]
    for d in drills:
        if not d.patch or d.catches != CORNER_CHECK:
            continue
        for lib in d.libs:
            every = sorted(p.name for p in (Path(root) / "lib").glob(f"sky130_belt_sc_{lib}__*.lib"))
            got = sorted({Path(w[k + 1]).name for c in d.checks for w in [fill(c.run, lib)]
                          for k, x in enumerate(w[:-1]) if x == "--lib"} & set(every))
            if any("--lib-dir" in c.run for c in d.checks) and any(
                    "--from" in r and "--corner" not in r for r in d.regen):
                got = every        # every corner file written from the saved numbers
            short = [re.sub(r"^sky130_belt_sc_\w+?__|\.lib$", "", n) for n in got]
            rows.append(f"all,{lib}:{d.name},{len(every)},{len(got)},{len(every) - len(got)},"
                        f"{' '.join(short)}")
    return "\n".join(rows) + "\n"


# ---------------------------------------------------------------- running a drill
def build_of(lib, root=ROOT):
    """The build folder of a library in the (unpatched) tree: build/ (16t), build/<lib>."""
    return Path(root) / "build" / ("" if lib == "16t" else lib)


def fill(words, lib, root=ROOT, build=None):
    """Command words with {LIB} (library name), {lib} (16t/18t) and {BUILD} (the unpatched
    tree's build folder of the library: its saved characterization and re-measurement, which a
    writer fault is regenerated from and compared with) filled in."""
    from_lib = {"{LIB}": f"sky130_belt_sc_{lib}", "{lib}": lib,
                "{BUILD}": build or str(build_of(lib, root)).rstrip("/")}
    return [re.sub(r"\{LIB\}|\{lib\}|\{BUILD\}", lambda m: from_lib[m.group(0)], x)
            for x in words]


def printed(words, lib):
    """A command as the logs and reports print it: {LIB} and {lib} filled, {BUILD} kept (the
    folder is each run's own: no path of one machine goes into a report)."""
    return " ".join(fill(words, lib, build="{BUILD}"))


def uses_build(drill):
    """The drill's commands read the tree's build folder ({BUILD})."""
    return any("{BUILD}" in w for c in (*drill.regen, *(k.run for k in drill.checks)) for w in c)


def command(words, lib, root=ROOT):
    """Command words of the list -> argv: `belt ...` and `pytest ...` run with this Python."""
    w = fill(words, lib, root)
    if w[0] == "belt":
        return [sys.executable, "-m", "belt", *w[1:]]
    return [sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", *w[1:]]


def scratch_env(tree, lib):
    env = {k: v for k, v in os.environ.items() if not k.startswith("PYTEST_")}
    env.update(PYTHONPATH=str(tree), BELT_LIB=lib, PYTHONDONTWRITEBYTECODE="1",
               GIT_CEILING_DIRECTORIES=str(Path(tree).parent))
    return env


def _run(argv, tree, env):
    try:
        p = subprocess.run(argv, cwd=tree, env=env, capture_output=True, text=True,
                           stdin=subprocess.DEVNULL, timeout=TIMEOUT)
        return p.returncode, p.stdout + p.stderr
    except subprocess.TimeoutExpired as e:
        out = (e.stdout or b"").decode(errors="replace") if isinstance(e.stdout, bytes) else (e.stdout or "")
        return None, out + f"\n[drill runner: timed out after {TIMEOUT} s]"


def judge(check, rc, out, lib="16t"):
    """(caught, why) of one check's exit status and output."""
    shown = printed(check.run, lib)
    if rc is None:
        return False, f"`{shown}` timed out (an undecided check is a miss)"
    if rc == 0:
        return False, f"`{shown}` passed on the damaged copy"
    if check.run[0] == "belt" and "Traceback (most recent call last)" in out:
        return False, f"`{shown}` crashed (exit {rc}, Python traceback) instead of failing"
    if check.run[0] == "pytest":
        tail = out.strip().splitlines()[-1] if out.strip() else ""
        if not re.search(r"\b\d+ failed\b", tail) or re.search(r"\b\d+ errors?\b", tail) \
                or "INTERNALERROR" in out or "no tests ran" in tail:
            return False, f"`{shown}` did not fail a test cleanly (exit {rc}): {tail!r}"
    hit = re.search(check.expect, out, re.M)
    if not hit:
        return False, (f"`{shown}` failed (exit {rc}), but not for the stated reason "
                       f"/{check.expect}/")
    end = out.find("\n", hit.end())
    line = out[out.rfind("\n", 0, hit.start()) + 1:end if end >= 0 else len(out)]
    return True, line.strip()


@dataclass
class Verdict:
    caught: bool
    why: str            # the miss's reason, or the caught lines (one per check)
    log: Path
    seconds: float


def run(drill, lib, work, root=ROOT):
    """Apply a patch drill in a scratch copy under `work` and run its checks -> Verdict."""
    t0 = time.monotonic()
    work = Path(work)
    tree = work / "tree"
    log = work / "drill.log"
    parts = []

    def done(caught, why):
        log.write_text("\n".join(parts) + f"\n\n== verdict: {'CAUGHT' if caught else 'MISSED'}"
                       f"\n{why}\n")
        return Verdict(caught, why, log, time.monotonic() - t0)

    if lib not in drill.libs:
        raise ValueError(f"drill {drill.name} is not listed for library {lib}")
    if not drill.patch:
        raise ValueError(f"drill {drill.name} is a data drill (a test function)")
    work.mkdir(parents=True, exist_ok=True)
    scratch_copy(tree, root)
    ok, msg = git_apply(Path(root) / "tests" / "drills" / drill.patch, tree)
    parts.append(f"== git apply {drill.patch}\n{msg}")
    if not ok:
        return done(False, f"patch tests/drills/{drill.patch} does not apply: {msg}")
    env = scratch_env(tree, lib)
    for words in drill.regen:
        shown = printed(words, lib)
        rc, out = _run(command(words, lib, root), tree, env)
        parts.append(f"== regenerate: {shown} (exit {rc})\n{out}")
        if rc != 0:
            return done(False, f"regeneration `{shown}` failed (exit {rc}): {out.strip()[-500:]}")
    said = []
    for c in drill.checks:
        shown = printed(c.run, lib)
        rc, out = _run(command(c.run, lib, root), tree, env)
        parts.append(f"== check: {shown} (exit {rc})\n{out}")
        caught, why = judge(c, rc, out, lib)
        if not caught:
            return done(False, why)
        lines = why.replace(str(tree.resolve()), "<scratch>").splitlines()
        more = f" (+{len(lines) - 1} lines)" if len(lines) > 1 else ""
        said.append(f"`{shown}`: {lines[0][:300]}{more}")
    return done(True, "\n".join(said))


def main(argv=None):
    p = argparse.ArgumentParser(description="run patch drills of the drill list on scratch copies")
    p.add_argument("name", nargs="*", help="drills to run (default: every patch drill of --lib)")
    p.add_argument("--lib", default=os.environ.get("BELT_LIB", "16t"), choices=LIBS)
    p.add_argument("--list", default=str(LIST))
    p.add_argument("--work", default=str(ROOT / "build" / "drills"))
    p.add_argument("--table", action="store_true", help="print the README's table of the list")
    p.add_argument("--corners", action="store_true",
                   help="print reports/drill_corners.csv (corner files each Liberty drill checks)")
    p.add_argument("--misses", action="store_true",
                   help="print reports/drill_misses.csv (the listed misses)")
    p.add_argument("--diff", nargs=2, metavar=("REL", "COPY"),
                   help="print the patch turning the tree's file REL into the edited COPY")
    a = p.parse_args(argv)
    if a.diff:
        print(make_patch(a.diff[0], Path(a.diff[1]).read_text()), end="")
        return 0
    try:
        drills = load(a.list)
    except ListError as e:
        print(e, file=sys.stderr)
        return 2
    if a.table:
        print(table(drills), end="")
        return 0
    if a.corners:
        print(corners(drills), end="")
        return 0
    if a.misses:
        print(misses(drills), end="")
        return 0
    known = {d.name: d for d in drills}
    unknown = [n for n in a.name if n not in known]
    if unknown:
        print(f"{a.list}: error: unknown drill(s) {', '.join(unknown)}", file=sys.stderr)
        return 2
    chosen = [known[n] for n in a.name] if a.name else \
        [d for d in drills if d.patch and a.lib in d.libs]
    missed = 0
    for d in chosen:
        if not d.patch or a.lib not in d.libs:
            print(f"SKIPPED {d.name}: {'a data drill' if not d.patch else 'not listed for ' + a.lib}")
            missed += 1
            continue
        v = run(d, a.lib, Path(a.work) / a.lib / d.name)
        missed += not v.caught
        print(f"{'CAUGHT' if v.caught else 'MISSED'}{' (LISTED MISS)' if d.miss else ''} "
              f"{d.name} [{d.catches}] {v.seconds:.0f} s "
              f"(log {v.log})\n    " + v.why.replace("\n", "\n    "), flush=True)
    print(f"drills: {len(chosen) - missed}/{len(chosen)} caught ({a.lib})")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
