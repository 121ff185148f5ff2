"""Magic extraction of cells from a GDS: LVS netlists and C / RC parasitic netlists."""
import re
from pathlib import Path

from .errors import BeltError
from .netlist import read_subckts
from .tools import magicrc, pdk_root, require, run_magic  # noqa: F401 (pdk_root, magicrc re-exported)

MODES = ("lvs", "c", "rc")
# ext2spice settings per mode; thresholds are stated in reports/lvs.md.
_SPICE_OPTS = {
    "lvs": "ext2spice lvs; ext2spice short resistor; ext2spice extresist off",
    "c": "ext2spice format ngspice; ext2spice cthresh 0; ext2spice rthresh 0; "
         "ext2spice subcircuit top on; ext2spice extresist off",
    "rc": "ext2spice format ngspice; ext2spice cthresh 0; ext2spice rthresh 0; "
          "ext2spice subcircuit top on; ext2spice extresist on",
}
SETTINGS = {
    "lvs": "ext2spice lvs (no parasitics), short resistor (two ports joined in the layout are "
           "written as a 0-ohm resistor between them, not merged into one port)",
    "c": "cthresh 0 (every substrate and coupling capacitance), no resistance",
    "rc": "extresist all (default tolerance), cthresh 0, rthresh 0",
}


def _tcl_str(s):
    return "{" + str(s) + "}"


def _script(gds, cells, modes, out_dir):
    lines = ["drc off", "gds readonly true", f"gds read {_tcl_str(gds)}",
             "set all [cellname list allcells]",
             f"file mkdir {_tcl_str(out_dir / 'ext')}"]
    for m in modes:
        lines.append(f"file mkdir {_tcl_str(out_dir / m)}")
    for c in cells:
        lines.append(f"if {{[lsearch -exact $all {c}] < 0}} {{puts \"BELT_MISSING {c}\"}} else {{")
        lines += [f"load {c}", "select top cell", f"extract path {_tcl_str(out_dir / 'ext')}",
                  "extract all"]
        if "rc" in modes:
            lines += ["extresist all"]
        for m in modes:
            out = out_dir / m / f"{c}.spice"
            lines += [_SPICE_OPTS[m], f"ext2spice -p {_tcl_str(out_dir / 'ext')} -o {_tcl_str(out)}",
                      f"puts \"BELT_DONE {m} {c}\""]
        lines.append("}")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def subckt_header(path, cell):
    """(name, ports) of the .subckt line for `cell` in a SPICE file (continuations joined)."""
    s = read_subckts(path).get(cell.lower())
    if not s:
        raise BeltError(f"no .subckt {cell} in extracted netlist", str(path))
    return s.name, list(s.ports)


def extract_cells(gds, cells, mode="c", out_dir="build/extract", modes=None):
    """Extract `cells` from `gds` in one Magic session.

    mode (or several `modes`) from "lvs", "c", "rc". Writes <out_dir>/<mode>/<cell>.spice.
    Returns {cell: (path, subckt, ports)} for the first mode (or {mode: {...}} when `modes` given).
    """
    modes_l = list(modes) if modes else [mode]
    for m in modes_l:
        if m not in MODES:
            raise BeltError(f"unknown extraction mode '{m}' (use one of {', '.join(MODES)})")
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise BeltError("GDS file not found", str(gds))
    require("magic")
    cells = list(cells)
    out_dir = Path(out_dir).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    for m in modes_l:
        for c in cells:
            (out_dir / m / f"{c}.spice").unlink(missing_ok=True)
    script = out_dir / "magic_extract.tcl"
    script.write_text(_script(gds, cells, modes_l, out_dir))
    r = run_magic(script, out_dir, timeout=3600, log=out_dir / "magic_extract.log",
                  what="magic extraction")
    log = r.stdout + r.stderr
    missing = re.findall(r"^BELT_MISSING (\S+)", log, re.M)
    if missing:
        raise BeltError(f"cell(s) not in GDS: {', '.join(missing)}", str(gds))
    done = set(re.findall(r"^BELT_DONE (\S+ \S+)", log, re.M))
    result = {}
    for m in modes_l:
        result[m] = {}
        for c in cells:
            path = out_dir / m / f"{c}.spice"
            if f"{m} {c}" not in done or not path.is_file():
                raise BeltError(f"Magic produced no {m} netlist for {c} "
                                f"(see {out_dir / 'magic_extract.log'})", str(gds))
            name, ports = subckt_header(path, c)
            result[m][c] = (path, name, ports)
    return result if modes else result[modes_l[0]]
