"""Set-up: belt/toolcheck.py against stand-in tools on a fake PATH (shell scripts printing the
tools' version banners) and against garbled copies of the README's table; the apt step of .ci/run
with stand-ins for apt-get, id and sudo; a part of the flow under an empty HOME."""
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from belt import toolcheck

ROOT = Path(__file__).resolve().parent.parent
README = ROOT / "README.md"
ROWS = toolcheck.read_table(README.read_text())
WANT = {tool: v for tool, v, _, _ in ROWS}
BANNER = {   # what each tool printed on the machine the table was measured on; {v}: its version
    "magic": "{v}",
    "netgen": "Netgen {v} compiled on Thu Jan  1 00:00:01 UTC 1970\n"
              "Warning: netgen command 'format' use fully-qualified name '::netgen::format'",
    "klayout": "KLayout {v}",
    "ngspice": "******\n** {v} : Circuit level simulation program\n** Copyright 2001-2025",
    "openroad": "{v} ",
    "sta": "{v}",
    "yosys": "Yosys {v}+post (git sha1 v{v}, Release, GNU /usr/bin/c++ 14.2.0)",
    "iverilog": "Icarus Verilog version {v} (stable) (v13_0)\n\nCopyright (c) 2000-2026",
    "vvp": "Icarus Verilog runtime version {v} (stable) (v13_0)",
}
SLEEP = shutil.which("sleep")


def script(path, body, shell="/bin/sh"):
    path.write_text(f"#!{shell}\n{body}\n")
    path.chmod(0o755)


def printing(text):
    return f"printf '%s\\n' {shlex.quote(text)}"


def world(tmp, skip=(), version=None, body=None):
    """bin/ with a stand-in per tool of the table, a fake $PDK_ROOT and $FLOW_HOME -> env."""
    b = tmp / "bin"
    b.mkdir(exist_ok=True)
    for tool, v, _, _ in ROWS:
        if tool not in skip:
            text = BANNER[tool].format(v=(version or {}).get(tool, v))
            script(b / tool, (body or {}).get(tool) or printing(text))
    for var, subs in toolcheck.FOLDERS.items():
        for s in subs:
            (tmp / var / s).mkdir(parents=True, exist_ok=True)
    return dict(os.environ, PATH=str(b), PDK_ROOT=str(tmp / "PDK_ROOT"),
                FLOW_HOME=str(tmp / "FLOW_HOME"))


def toolcheck_run(env, *args):
    return subprocess.run([sys.executable, str(ROOT / "belt" / "toolcheck.py"), *args], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=60)


def errors(r):
    return r.stderr.strip().splitlines()


def test_every_tool_present_at_its_version(tmp_path):
    r = toolcheck_run(world(tmp_path))
    assert r.returncode == 0, r.stderr
    ok = r.stdout.splitlines()
    assert [x.split()[:3] for x in ok[:len(ROWS)]] == [["ok", t, v] for t, v, _, _ in ROWS]
    assert [x.split()[:2] for x in ok[len(ROWS):]] == [["ok", v] for v in toolcheck.FOLDERS]
    assert r.stderr == ""


def test_table_lists_what_the_code_runs():
    """Every known tool has a row; the versions of the table are found in the banners."""
    assert sorted(WANT) == sorted(toolcheck.KNOWN)
    for tool, v in WANT.items():
        assert toolcheck.version_in(BANNER[tool].format(v=v), v) == v


@pytest.mark.parametrize("text,want,found", [
    ("Yosys 0.70+post (git sha1 v0.70, GNU /usr/bin/c++ 14.2.0)", "0.69", "0.70"),
    ("KLayout 0.30.10", "0.30.8", "0.30.10"),
    ("** ngspice-44 : Circuit level simulation program", "ngspice-45", "ngspice-44"),
    ("27Q1", "26Q2", "27Q1"),
    ("Netgen 1.5.3210 compiled on Thu Jan  1 00:00:01 UTC 1970", "1.5.321", "1.5.3210"),
    ("magic 8.3.629.1", "8.3.629", None),
    ("command not found", "13.0", None),
])
def test_version_word(text, want, found):
    assert toolcheck.version_in(text, want) == found


def test_missing_tool(tmp_path):
    r = toolcheck_run(world(tmp_path, skip=("sta",)))
    assert r.returncode == 2
    assert errors(r) == ["error: sta: not found on PATH"]


def test_other_version(tmp_path):
    r = toolcheck_run(world(tmp_path, version={"yosys": "0.70"}))
    assert r.returncode == 2
    assert len(errors(r)) == 1
    assert re.fullmatch(rf"error: yosys: version 0\.70 found \(.*\), README\.md wants "
                        rf"{re.escape(WANT['yosys'])}", errors(r)[0]), r.stderr


def test_output_without_version(tmp_path):
    r = toolcheck_run(world(tmp_path, body={"klayout": printing("error while loading shared "
                                                                "libraries: libQt5Core.so.5") +
                                            "\nexit 127"}))
    assert r.returncode == 2
    assert errors(r) == [f"error: klayout: `klayout -v` printed no version like "
                         f"{WANT['klayout']} (exit 127): error while loading shared libraries: "
                         "libQt5Core.so.5"]


def test_hanging_tool_times_out(tmp_path):
    """A version command that never ends (its child too) costs the timeout once; every other
    tool is still checked."""
    r0 = time.monotonic()
    r = toolcheck_run(world(tmp_path, body={"netgen": f"{SLEEP} 60", "magic": f"{SLEEP} 60"}),
                      "--timeout", "2")
    took = time.monotonic() - r0
    assert r.returncode == 2
    assert sorted(errors(r)) == ["error: magic: `magic --version` did not finish in 2 s",
                                 "error: netgen: `netgen -batch quit` did not finish in 2 s"]
    assert len(r.stdout.splitlines()) == len(ROWS) - 2 + len(toolcheck.FOLDERS)
    assert took < 10, took
    assert toolcheck.TIMEOUT * 2 < 60      # the default: done within the first minute


@pytest.mark.parametrize("var,cut,want", [
    ("PDK_ROOT", None, "error: PDK_ROOT: not set"),
    ("PDK_ROOT", "sky130A/libs.tech/netgen",
     "error: PDK_ROOT: {root} has no sky130A/libs.tech/netgen"),
    ("FLOW_HOME", "platforms/sky130hs", "error: FLOW_HOME: {root} has no platforms/sky130hs"),
])
def test_missing_folder(tmp_path, var, cut, want):
    env = world(tmp_path)
    if cut:
        (tmp_path / var / cut).rmdir()
    else:
        env.pop(var)
    r = toolcheck_run(env)
    assert r.returncode == 2
    assert errors(r) == [want.format(root=tmp_path / var)]


def _row(lines, tool):
    return next(i for i, s in enumerate(lines) if s.startswith(f"| {tool} |"))


def _head(lines):
    return next(i for i, s in enumerate(lines) if s.startswith("| tool | version | command |"))


def garble(lines, how):
    """(garbled README lines, 1-based line the error must name)."""
    h, s = _head(lines), _row(lines, "sta")
    sec = next(i for i, x in enumerate(lines) if x.startswith(toolcheck.SECTION))
    if how == "no table":
        return [x for x in lines if not x.startswith("| ")], sec + 1
    if how == "no section":
        return lines[:sec] + ["## Set-up"] + lines[sec + 1:], 1
    if how == "no separator":
        return lines[:h + 1] + lines[h + 2:], h + 2
    if how == "no version":
        return lines[:s] + ["| sta |  | `sta -version` |"] + lines[s + 1:], s + 1
    if how == "version without digits":
        return lines[:s] + ["| sta | latest | `sta -version` |"] + lines[s + 1:], s + 1
    if how == "unknown tool":
        return lines[:s] + ["| opensta | 3.1.0 | `opensta -version` |"] + lines[s + 1:], s + 1
    if how == "row missing":
        return lines[:s] + lines[s + 1:], h + 1
    if how == "row twice":
        return lines[:s + 1] + [lines[s]] + lines[s + 1:], s + 2
    if how == "two cells":
        return lines[:s] + ["| sta | `sta -version` |"] + lines[s + 1:], s + 1
    if how == "command of another tool":
        return lines[:s] + ["| sta | 3.1.0 | `openroad -version` |"] + lines[s + 1:], s + 1
    raise ValueError(how)


@pytest.mark.parametrize("how,cause", [
    ("no table", "no tool table"), ("no section", "no section"),
    ("no separator", "no |---|---|---| line"), ("no version", "sta: no version"),
    ("version without digits", "sta: version 'latest'"), ("unknown tool", "unknown tool 'opensta'"),
    ("row missing", "no row for sta"), ("row twice", "sta listed twice"),
    ("two cells", "3 cells"), ("command of another tool", "does not run sta"),
])
def test_garbled_readme_table(tmp_path, how, cause):
    """The table is the gate's input: removed or garbled, the check fails at README.md:line
    without running a tool."""
    lines, line = garble(README.read_text().splitlines(), how)
    readme = tmp_path / "README.md"
    readme.write_text("\n".join(lines) + "\n")
    r = toolcheck_run(world(tmp_path), "--readme", str(readme))
    assert r.returncode == 2
    assert len(errors(r)) == 1 and r.stdout == ""
    assert errors(r)[0].startswith(f"{readme}:{line}: error: "), r.stderr
    assert cause in errors(r)[0], r.stderr


# ---------------------------------------------------------------- .ci/run: the apt step
def system(tmp, gone=(), uid=0, sudo=False, apt_fails=False, install=True):
    """A fake machine for .ci/run: the stand-in tools, stand-ins for the system programs but
    `gone`, for id (uid), apt-get (logs; on install puts the programs back) and make (logs)."""
    env = world(tmp)
    b, pool, log = tmp / "bin", tmp / "pool", tmp / "log"
    log.write_text("")
    programs = {"git": "git", "make": "make", "taskset": "util-linux", "nproc": "coreutils",
                "time": "time", ".venv-ok": "python3-venv"}
    for prog, pkg in programs.items():
        where = pool / pkg if prog in gone else b
        where.mkdir(parents=True, exist_ok=True)
        script(where / prog, f"echo {prog} \"$@\" >> {log}")
    # python3: the test's Python; `import venv, ensurepip` fails until python3-venv is in
    script(b / "python3", f'case "$*" in *ensurepip*) [ -e {b}/.venv-ok ] || exit 1;; esac\n'
                          f'exec {sys.executable} "$@"')
    script(b / "id", f"echo {uid}")
    if sudo:
        script(b / "sudo", '[ "$1" = -n ] && shift; "$@"')
    script(b / "apt-get", f"""import os, sys
with open({str(log)!r}, "a") as f:
    f.write("apt-get " + " ".join(sys.argv[1:]) + "\\n")
if {apt_fails!r}:
    sys.exit(100)
if sys.argv[1] == "install" and {install!r}:
    for pkg in sys.argv[2:]:
        d = os.path.join({str(pool)!r}, pkg)
        for f in os.listdir(d) if os.path.isdir(d) else ():
            os.replace(os.path.join(d, f), os.path.join({str(b)!r}, f))""", shell=sys.executable)
    base = tmp / "base"          # the few real programs .ci/run itself calls
    base.mkdir()
    for prog in ("dirname", "env"):
        (base / prog).symlink_to(shutil.which(prog))
    env["PATH"] = f"{b}:{base}"
    return env, log


def ci_run(env):
    return subprocess.run([shutil.which("bash"), str(ROOT / ".ci" / "run")], env=env,
                          capture_output=True, text=True, timeout=120)


def test_ci_all_present_installs_nothing(tmp_path):
    env, log = system(tmp_path)
    r = ci_run(env)
    assert r.returncode == 0, r.stderr
    assert log.read_text().splitlines() == ["make test", "make -s unmet"]
    ok = [x for x in r.stdout.splitlines() if x.startswith("ok ")]
    assert len(ok) == len(ROWS) + len(toolcheck.FOLDERS)


@pytest.mark.parametrize("prog,pkg", [("git", "git"), ("taskset", "util-linux"),
                                      ("nproc", "coreutils"), ("time", "time"),
                                      (".venv-ok", "python3-venv")])
@pytest.mark.parametrize("uid,sudo", [(0, False), (1000, True)])
def test_ci_installs_the_missing_package(tmp_path, prog, pkg, uid, sudo):
    """One update, then an install of the package that provides the missing program; the run
    goes on (tool check, make test)."""
    env, log = system(tmp_path, gone=(prog,), uid=uid, sudo=sudo)
    r = ci_run(env)
    assert r.returncode == 0, r.stderr
    assert log.read_text().splitlines() == [
        "apt-get update -q", f"apt-get install -y --no-install-recommends {pkg}",
        "make test", "make -s unmet"]


@pytest.mark.parametrize("case,want", [
    ("no root", "error: missing git (package git): cannot install: not root and no sudo"),
    ("apt fails", "error: missing git (package git): cannot install: apt-get failed (exit 100)"),
    ("still missing", "error: missing git (package git): still missing after apt-get install git"),
])
def test_ci_cannot_install(tmp_path, case, want):
    env, log = system(tmp_path, gone=("git",), uid=1000 if case == "no root" else 0,
                      apt_fails=case == "apt fails", install=case != "still missing")
    r = ci_run(env)
    assert r.returncode == 2
    assert errors(r) == [want]
    assert not re.search(r"^make ", log.read_text(), re.M)
    assert not re.search(r"^ok ", r.stdout, re.M)      # stopped before the tool check


def test_ci_stops_on_tool_check(tmp_path):
    env, log = system(tmp_path)
    (tmp_path / "bin" / "ngspice").unlink()
    r = ci_run(env)
    assert r.returncode == 2
    assert errors(r) == ["error: ngspice: not found on PATH"]
    assert log.read_text() == ""


# ---------------------------------------------------------------- empty HOME
def test_flow_part_with_empty_home(tmp_path):
    """The tool check, netlist, Verilog and layout with HOME an empty folder (nothing else to
    fall back on): each succeeds and HOME stays empty."""
    home = tmp_path / "home"
    home.mkdir()
    env = {k: v for k, v in os.environ.items()
           if not k.startswith("XDG_") and k not in ("MPLCONFIGDIR", "PYTHONUSERBASE")}
    env.update(HOME=str(home), BELT_LIB="16t")
    spec = ["cells/belt.prs", "-c", "configs/sky130.conf"]
    for cmd in (["belt/toolcheck.py"],
                ["-m", "belt", "netlist", *spec, "-o", str(tmp_path / "x.cdl")],
                ["-m", "belt", "verilog", *spec, "-o", str(tmp_path / "x.v")],
                ["-m", "belt", "layout", *spec, "-o", str(tmp_path / "gds")]):
        r = subprocess.run([sys.executable, *cmd], cwd=ROOT, env=env, capture_output=True,
                           text=True, timeout=300)
        assert r.returncode == 0, f"{cmd}: {r.stderr}"
    assert (tmp_path / "x.cdl").stat().st_size and (tmp_path / "x.v").stat().st_size
    assert list((tmp_path / "gds").glob("*.gds"))
    assert list(home.rglob("*")) == []
