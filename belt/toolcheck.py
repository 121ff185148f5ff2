"""The tools of README.md's table (*Set-up on a fresh machine*) on PATH at their versions, and the
kit and ORFS folders. Standard library only: `python3 belt/toolcheck.py` runs before the venv.
One `ok` line per check; otherwise `error: <tool>: <cause>` lines and exit status 2."""
import argparse
import os
import re
import shlex
import shutil
import signal
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SECTION = "## Set-up on a fresh machine"
HEADER = ["tool", "version", "command"]
TIMEOUT = 15      # s per version command (README *Set-up on a fresh machine*)
# the programs belt/ and tests/ run: the README's table lists each once
KNOWN = ("magic", "netgen", "klayout", "ngspice", "openroad", "sta", "yosys", "iverilog", "vvp")
FOLDERS = {   # variable -> folders under it the flow reads
    "PDK_ROOT": ("sky130A/libs.tech/magic", "sky130A/libs.tech/netgen", "sky130A/libs.tech/klayout",
                 "sky130A/libs.tech/combined", "sky130A/libs.ref/sky130_fd_sc_hd"),
    "FLOW_HOME": ("platforms/sky130hd", "platforms/sky130hs"),
}


class TableError(Exception):
    def __init__(self, line, cause):
        super().__init__(cause)
        self.line, self.cause = line, cause


def _cells(line):
    return [c.strip().strip("`").strip() for c in line.strip().strip("|").split("|")]


def read_table(text):
    """README text -> [(tool, version, argv, line)]; TableError on a missing or garbled table."""
    lines = text.splitlines()
    start = next((i for i, s in enumerate(lines) if s.startswith(SECTION)), None)
    if start is None:
        raise TableError(1, f"no section '{SECTION}'")
    end = next((i for i in range(start + 1, len(lines)) if lines[i].startswith("#")), len(lines))
    head = next((i for i in range(start + 1, end) if lines[i].lstrip().startswith("|")
                 and [c.lower() for c in _cells(lines[i])] == HEADER), None)
    if head is None:
        raise TableError(start + 1, "no tool table (| tool | version | command |) in this section")
    if head + 1 >= end or not re.fullmatch(r"\s*\|?(\s*:?-+:?\s*\|){2}\s*:?-+:?\s*\|?\s*",
                                           lines[head + 1]):
        raise TableError(head + 2, "the tool table has no |---|---|---| line under its header")
    rows, seen = [], {}
    for i in range(head + 2, end):
        if not lines[i].lstrip().startswith("|"):
            break
        n, c = i + 1, _cells(lines[i])
        if len(c) != 3:
            raise TableError(n, f"a row has 3 cells (tool, version, command), this one {len(c)}")
        tool, version, command = c
        if tool not in KNOWN:
            raise TableError(n, f"unknown tool '{tool}' (known: {', '.join(KNOWN)})")
        if tool in seen:
            raise TableError(n, f"{tool} listed twice (first on line {seen[tool]})")
        if not version:
            raise TableError(n, f"{tool}: no version")
        if not re.search(r"\d", version) or re.search(r"\s", version):
            raise TableError(n, f"{tool}: version '{version}' is not one word with digits")
        try:
            argv = shlex.split(command)
        except ValueError as e:
            raise TableError(n, f"{tool}: command `{command}`: {e}")
        if not argv or argv[0] != tool:
            raise TableError(n, f"{tool}: the command `{command}` does not run {tool}")
        seen[tool] = n
        rows.append((tool, version, argv, n))
    for tool in KNOWN:
        if tool not in seen:
            raise TableError(head + 1, f"no row for {tool}")
    return rows


def version_in(text, want):
    """The first word of `text` shaped like `want` (its digits free: 0.69 -> 0.70), or None."""
    body = "".join(r"\d+" if p.isdigit() else re.escape(p) for p in re.split(r"(\d+)", want) if p)
    m = re.search(rf"(?<![\w.]){body}(?!\w|\.\d)", text)
    return m.group(0) if m else None


def run(argv, timeout):
    """(exit status, output) of `argv`, stdin closed; None as status when it ran over `timeout`
    s (its process group is killed)."""
    with tempfile.TemporaryFile() as out:
        p = subprocess.Popen(argv, stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT,
                             start_new_session=True)
        try:
            rc = p.wait(timeout)
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGKILL)
            p.wait()
            rc = None
        out.seek(0)
        return rc, out.read().decode(errors="replace")


def check_tool(tool, want, argv, timeout=TIMEOUT):
    """(True, ok line) or (False, error line) of one table row."""
    path = shutil.which(tool)
    if not path:
        return False, f"error: {tool}: not found on PATH"
    cmd = shlex.join(argv)
    try:
        rc, out = run([path, *argv[1:]], timeout)
    except OSError as e:
        return False, f"error: {tool}: `{cmd}` could not run: {e}"
    if rc is None:
        return False, f"error: {tool}: `{cmd}` did not finish in {timeout} s"
    got = version_in(out, want)
    if got is None:
        first = next((s.strip() for s in out.splitlines() if s.strip()), "nothing")
        return False, (f"error: {tool}: `{cmd}` printed no version like {want} (exit {rc}): "
                       f"{first[:100]}")
    if got != want:
        return False, f"error: {tool}: version {got} found ({path}), README.md wants {want}"
    return True, f"ok {tool} {got} ({path})"


def check_folders(var, subs):
    root = os.environ.get(var)
    if not root:
        return False, f"error: {var}: not set"
    gone = [s for s in subs if not Path(root, s).is_dir()]
    if gone:
        return False, f"error: {var}: {root} has no {', '.join(gone)}"
    return True, f"ok {var} {root}"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--readme", default=str(ROOT / "README.md"), help="README with the table")
    ap.add_argument("--timeout", type=float, default=TIMEOUT, help="s per version command")
    a = ap.parse_args(argv)
    readme = Path(a.readme)
    shown = "README.md" if readme.resolve() == ROOT / "README.md" else str(readme)
    try:
        rows = read_table(readme.read_text())
    except OSError as e:
        print(f"{shown}: error: {e.strerror}", file=sys.stderr)
        return 2
    except TableError as e:
        print(f"{shown}:{e.line}: error: {e.cause}", file=sys.stderr)
        return 2
    timeout = int(a.timeout) if a.timeout == int(a.timeout) else a.timeout
    with ThreadPoolExecutor(len(rows)) as pool:      # together: a hang costs `timeout` once
        results = list(pool.map(lambda r: check_tool(r[0], r[1], r[2], timeout), rows))
    results += [check_folders(v, s) for v, s in FOLDERS.items()]
    for good, line in results:
        print(line, file=sys.stdout if good else sys.stderr)
    return 0 if all(good for good, _ in results) else 2


if __name__ == "__main__":
    sys.exit(main())
