"""CDL writer: one .subckt per cell, kit model names, W/L in um, atomic file output."""
import os
import tempfile
from pathlib import Path

from . import LIBRARY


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
