"""Shared plumbing: kit paths under $PDK_ROOT, tool lookup, running a tool (Magic) with a log."""
import os
import shutil
import subprocess
from pathlib import Path

from . import BUILD
from .errors import BeltError

TIMEOUT = 900
ROOT = Path(__file__).resolve().parent.parent
TIMING = BUILD / "timing"   # run times and thread counts: they change run to run


def write_timing(name, text):
    """Write a run's wall times to build/timing/<name>.md (never into a committed report)."""
    TIMING.mkdir(parents=True, exist_ok=True)
    path = TIMING / f"{name}.md"
    path.write_text(text)
    return path


def pdk_root():
    """$PDK_ROOT (the folder holding sky130A)."""
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise BeltError("PDK_ROOT is not set or has no sky130A")
    return Path(root)


def pdk_path(*parts):
    """An existing file or folder under $PDK_ROOT/sky130A."""
    p = pdk_root().joinpath("sky130A", *parts)
    if not p.exists():
        raise BeltError(f"kit file missing: {p}")
    return p


def magicrc():
    return pdk_path("libs.tech", "magic", "sky130A.magicrc")


def nproc():
    """CPUs this process may use."""
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1


def pin_cpus(spec):
    """Run this process (and what it starts) on the CPUs of `spec`, e.g. "0,1" (--cpus)."""
    if not spec:
        return
    try:
        os.sched_setaffinity(0, {int(c) for c in spec.split(",")})
    except (ValueError, OSError) as e:
        raise BeltError(f"--cpus {spec}: {e}")


def require(tool):
    """Full path of `tool`, or a BeltError if it is not on PATH."""
    path = shutil.which(tool)
    if not path:
        raise BeltError(f"{tool} not found on PATH")
    return path


def run(cmd, cwd, what, timeout=TIMEOUT, log=None, env=None):
    """Run `cmd` (stdin closed) -> CompletedProcess; stdout+stderr go to `log` when given."""
    try:
        p = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                           stdin=subprocess.DEVNULL, env=env)
    except FileNotFoundError:
        raise BeltError(f"{cmd[0]} not found on PATH")
    except subprocess.TimeoutExpired:
        raise BeltError(f"{what} timed out after {timeout} s")
    if log:
        Path(log).write_text(p.stdout + p.stderr)
    return p


def run_cpu(cmd, cwd, what, timeout=TIMEOUT, env=None):
    """run() for one child whose CPU time is wanted -> (CompletedProcess, user + system CPU
    seconds of that child, from wait4)."""
    import threading
    try:
        p = subprocess.Popen(cmd, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                             stdin=subprocess.DEVNULL, text=True, env=env)
    except FileNotFoundError:
        raise BeltError(f"{cmd[0]} not found on PATH")
    out = {}
    readers = [threading.Thread(target=lambda k=k, f=f: out.__setitem__(k, f.read()))
               for k, f in (("stdout", p.stdout), ("stderr", p.stderr))]
    for t in readers:
        t.start()
    fired = []
    timer = threading.Timer(timeout, lambda: (fired.append(1), p.kill()))
    timer.start()
    try:
        _, status, ru = os.wait4(p.pid, 0)
    finally:
        timer.cancel()
    for t in readers:
        t.join()
    p.stdout.close()
    p.stderr.close()
    p.returncode = os.waitstatus_to_exitcode(status)
    if fired:
        raise BeltError(f"{what} timed out after {timeout} s")
    return (subprocess.CompletedProcess(cmd, p.returncode, out.get("stdout", ""),
                                        out.get("stderr", "")), ru.ru_utime + ru.ru_stime)


def run_magic(script, cwd, timeout=TIMEOUT, log=None, what=None):
    """Magic in batch (-dnull -noconsole) with the kit magicrc, running Tcl `script`."""
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)],
               cwd, what or f"magic {script}", timeout, log)
