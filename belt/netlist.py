"""CDL writer (one .subckt per cell, kit model names, W/L in um, atomic file output) and reader."""
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

from . import LIBRARY
from .errors import BeltError


def cell_cdl(cell) -> str:
    """The .subckt text of one cell (ports: inputs, outputs, VPWR VGND VPB VNB)."""
    pins = " ".join(f"{p}:I" for p in cell.inputs) + " " + " ".join(f"{p}:O" for p in cell.outputs)
    lines = [f"* {cell.short}: {cell.text}", f".subckt {cell.name} {' '.join(cell.ports)}",
             f"*.PININFO {pins} VPWR:P VGND:G VPB:P VNB:G"]
    lines += [f"* note: {n}" for n in cell.notes]
    for d in cell.devices:
        lines.append(f"{d.name} {d.drain} {d.gate} {d.source} {d.bulk} {d.model} "
                     f"w={d.w:g} l={d.l:g} nf={d.nf}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def library_cdl(cells, spec_name, cfg_name) -> str:
    head = [f"* {LIBRARY} netlist, written by `belt netlist` from {spec_name} with {cfg_name}.",
            "* Devices: X <drain> <gate> <source> <bulk> <kit model> w=<total um> l=<um> nf=<fingers>",
            "* Do not edit: regenerate with `make netlist`.", ""]
    return "\n".join(head) + "\n".join(cell_cdl(c) for c in cells)


def write_atomic(path, text):
    """Write a file whole or not at all (temp file + rename)."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, path)
    except BaseException:
        os.unlink(tmp)
        raise


@dataclass
class Subckt:
    name: str
    ports: tuple
    body: list                   # joined card lines (no .subckt/.ends)
    file: Path
    line: int


_cache = {}


def read_subckts(path) -> dict:
    """All .subckt blocks of a SPICE/CDL file, keyed by lower-case name (continuations joined)."""
    path = Path(path)
    try:
        st = path.stat()
        key = (str(path), st.st_mtime_ns, st.st_size)
        if key in _cache:
            return _cache[key]
        text = path.read_text(errors="replace")
    except OSError as e:
        raise BeltError(f"cannot read netlist: {e.strerror}", str(path))
    cards = []                   # (line number, text)
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.strip()
        if s.startswith("+") and cards:
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + s[1:].strip())
        elif s and not s.startswith("*"):
            cards.append((n, s))
    out, cur = {}, None
    for n, s in cards:
        low = s.lower()
        if low.startswith(".subckt"):
            if cur:
                raise BeltError(f"nested .subckt inside {cur.name}", str(path), n)
            tok = s.split()
            if len(tok) < 2:
                raise BeltError(".subckt without a name", str(path), n)
            ports = tuple(t for t in tok[2:] if "=" not in t)
            cur = Subckt(tok[1], ports, [], path, n)
        elif low.startswith(".ends"):
            if not cur:
                raise BeltError(".ends without .subckt", str(path), n)
            out[cur.name.lower()] = cur
            cur = None
        elif cur:
            cur.body.append(s)
    if cur:
        raise BeltError(f".subckt {cur.name} has no .ends", str(path), cur.line)
    _cache[key] = out
    return out
