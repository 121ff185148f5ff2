"""Source mutations: one bad commit per class of independent check, applied to a scratch copy of
the tree under build/mutate/<name>/, with the views regenerated there the way a developer
would; the check that class belongs to must then fail, for the stated reason.

`belt mutate` runs the cheap ones (what `make test` runs too), `belt mutate --all` adds the
ones that re-characterize a Liberty corner (`make mutate`, minutes).
"""
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, LIBRARY
from .errors import BeltError

ROOT = Path(__file__).resolve().parent.parent
WORK = BUILD / "mutate"
LIBV = f"lib/{LIBRARY}.v"
TT = f"lib/{LIBRARY}__tt_025C_1v80.lib"


@dataclass(frozen=True)
class Mutation:
    name: str
    check: str           # the class of check that must catch it
    file: str
    old: str
    new: str
    regen: tuple         # belt commands run in the scratch copy after the edit
    run: tuple           # the check: a command run in the scratch copy, must exit non-zero
    expect: str          # regex its output must contain (the reason)
    cheap: bool = True


def _pytest(test):
    return ("-m", "pytest", "-q", "-p", "no:cacheprovider", "-p", "no:randomly", test)


MUTATIONS = (
    Mutation("liberty-pin-cap", "Liberty re-measurement", "belt/liberty.py",
             '{inp: (mid["cin_r"] / PF, mid["cin_f"] / PF)}',
             '{inp: (1.3 * mid["cin_r"] / PF, mid["cin_f"] / PF)}',
             (("liberty", "--corner", "tt", "--no-cache"),), ("-m", "belt", "remeasure"),
             r"MISMATCH tt_025C_1v80 \S+ A rise_capacitance", cheap=False),
    Mutation("liberty-energy", "Liberty re-measurement", "belt/liberty.py",
             "lambda r, _: r / PJ) for q in", "lambda r, _: 1.3 * r / PJ) for q in",
             (("liberty", "--corner", "tt", "--no-cache"),), ("-m", "belt", "remeasure"),
             r"MISMATCH tt_025C_1v80 \S+ \S+ (rise|fall)_power", cheap=False),
    Mutation("liberty-leakage", "Liberty re-measurement", "belt/liberty.py",
             '(when(s), x / NW) for s, x in zip(dc_states(c), d["leak"])',
             '(when(s), 1.3 * x / NW) for s, x in zip(dc_states(c), d["leak"])',
             (("liberty", "--corner", "tt", "--no-cache"),), ("-m", "belt", "remeasure"),
             r"MISMATCH tt_025C_1v80 \S+ leakage when A", cheap=False),
    Mutation("coverage-corner-dropped", "coverage accounting", "belt/remeasure.py",
             'return sorted(Path(lib_dir).glob(f"{LIBRARY}__*.lib"))',
             'return sorted(Path(lib_dir).glob(f"{LIBRARY}__*.lib"))[:-1]',
             (), ("-m", "belt", "remeasure"), r"COVERAGE corner \S+: not covered", cheap=False),
    Mutation("verilog-ignores-vgnd", "Verilog power-pin states", "belt/views.py",
             "(VPWR === 1'b1 && VGND === 1'b0)", "(VPWR === 1'b1)",
             (("verilog", "-o", LIBV),), _pytest("tests/test_powerpins.py::test_power_pin_states"),
             r"FAIL \S+ 1[1x][01x]{2} \S+ \w+: [01], expected x"),
    Mutation("coverage-cell-dropped", "coverage accounting", "tests/test_powerpins.py",
             "        out[name] = (list(dict.fromkeys(ins)), outs)\n    return out",
             "        out[name] = (list(dict.fromkeys(ins)), outs)\n    return dict(list(out.items())[1:])",
             (), _pytest("tests/test_powerpins.py::test_power_pin_states"),
             r"1 of \d+ cells not covered"),
    Mutation("tap-spacing-moved", "limits from experiments", "belt/block.py",
             "LU_SPAN = 28.98 ", "LU_SPAN = 35.0 ", (),
             _pytest("tests/test_limits.py::test_tap_spacing_within_the_measured_latch_up_span"),
             r"LU_SPAN = 35.0 um, but Magic drc\(full\) fails"),
    Mutation("template-nwell-moved", "limits from experiments", "belt/rules.py",
             "NWELL_Y = snap(YN_TOP + 0.625)", "NWELL_Y = snap(YN_TOP + 0.66)", (),
             _pytest("tests/test_limits.py::test_template_numbers_read_back_from_gds_and_lef"),
             r"GDS nwell bottom edge \(full width\) at \[2\.445\], README y = 2\.41"),
    Mutation("rule-entry-wrong", "rule table vs kit", "belt/rules.py",
             '"poly.2": 0.21,', '"poly.2": 0.20,', (),
             _pytest("tests/test_kitrules.py::test_rule_table_equals_the_kit"),
             r"R\['poly\.2'\] = 0\.2 but the kit says 0\.21"),
)


def scratch_copy(dest):
    """Copy the tree's tracked and untracked (not ignored) files to dest."""
    r = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=ROOT,
                       capture_output=True, text=True)
    if r.returncode:
        raise BeltError(f"git ls-files failed: {r.stderr}")
    if dest.exists():
        shutil.rmtree(dest)
    for rel in filter(None, r.stdout.split("\0")):
        src = ROOT / rel
        if src.is_file():
            (dest / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dest / rel)


def run_one(m, work=WORK):
    """Apply one mutation in a scratch copy and run its check -> (caught, why, seconds)."""
    t0 = time.monotonic()
    d = Path(work) / m.name
    scratch_copy(d)
    f = d / m.file
    text = f.read_text()
    if text.count(m.old) != 1:
        return False, (f"mutation not applicable: `{m.old}` occurs {text.count(m.old)} times in "
                       f"{m.file} (update belt/mutate.py)"), time.monotonic() - t0
    f.write_text(text.replace(m.old, m.new))
    env = dict(os.environ, PYTHONPATH=str(d), PYTHONDONTWRITEBYTECODE="1")
    log = []
    for cmd in m.regen:
        r = subprocess.run([sys.executable, "-m", "belt", *cmd], cwd=d, env=env,
                           capture_output=True, text=True)
        log.append(r.stdout + r.stderr)
        if r.returncode:
            return False, f"regeneration `belt {' '.join(cmd)}` failed:\n{log[-1][-2000:]}", \
                time.monotonic() - t0
    r = subprocess.run([sys.executable, *m.run], cwd=d, env=env, capture_output=True, text=True)
    out = r.stdout + r.stderr
    (d / "mutate.log").write_text("\n".join(log) + out)
    if r.returncode == 0:
        return False, "the check passed on the mutated tree", time.monotonic() - t0
    hit = re.search(m.expect, out)
    if not hit:
        return False, (f"the check failed, but not for the expected reason /{m.expect}/ "
                       f"(see {d / 'mutate.log'})"), time.monotonic() - t0
    line = out[out.rfind("\n", 0, hit.start()) + 1:out.find("\n", hit.end())]
    return True, line.strip()[:300], time.monotonic() - t0


def cmd_mutate(a):
    chosen = [m for m in MUTATIONS if (a.all or m.cheap) and (not a.name or m.name in a.name)]
    if a.name and len(chosen) != len(a.name):
        raise BeltError(f"unknown mutation(s); known: {', '.join(m.name for m in MUTATIONS)}")
    missed = 0
    for m in chosen:
        caught, why, secs = run_one(m)
        missed += not caught
        print(f"{'CAUGHT' if caught else 'MISSED'} {m.name} [{m.check}] ({m.file}: "
              f"{m.old!r} -> {m.new!r}), {secs:.0f} s\n    {why}")
    print(f"mutate: {len(chosen) - missed}/{len(chosen)} caught")
    return 1 if missed else 0


def add_commands(sub):
    s = sub.add_parser("mutate", help="apply source mutations to scratch copies; each must be caught")
    s.add_argument("name", nargs="*", help="mutations to run (default: the cheap ones)")
    s.add_argument("--all", action="store_true", help="also the Liberty re-characterizations")
    s.set_defaults(func=cmd_mutate)
