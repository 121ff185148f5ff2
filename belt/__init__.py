"""BELT: Buffer Engine for Large-drive Tracks, a SKY130 standard-cell generator."""
import os
import re
import sys
from pathlib import Path

__version__ = "0.1.0"
ROOT = Path(__file__).resolve().parent.parent

# Row heights: BELT_LIB=16t (default) or 18t selects the library every command works on. The 16-track
# library keeps its folders; the 18-track one has its own spec, physical CDL, reports, datasheets,
# block case and build folder (lib/ holds both, by library name).
from .rules import HEIGHTS  # noqa: E402  (BELT_LIB value -> tracks)
LIB_KEY = os.environ.get("BELT_LIB", "16t") or "16t"
if LIB_KEY not in HEIGHTS:
    print(f"BELT_LIB: error: unknown library height {LIB_KEY!r} (one of {', '.join(HEIGHTS)})",
          file=sys.stderr)
    sys.exit(2)
TRACKS = HEIGHTS[LIB_KEY]
LIBRARY = f"sky130_belt_sc_{LIB_KEY}"
_SUB = "" if LIB_KEY == "16t" else LIB_KEY


def height_dir(*parts):
    """ROOT/parts/<18t>: this height's folder of a tree (build, reports, docs/datasheets,
    tests/cases/block); the 16-track library uses the folder itself."""
    p = ROOT.joinpath(*parts)
    return p / _SUB if _SUB else p


def height_file(name):
    """This height's variant of a file name: belt.prs (16t), belt_18t.prs (18t)."""
    stem, dot, ext = name.partition(".")
    return name if not _SUB else f"{stem}_{_SUB}{dot}{ext}"


BUILD = height_dir("build")
REPORTS = height_dir("reports")
SPEC = ROOT / "cells" / height_file("belt.prs")
PHYS_CDL = ROOT / "cells" / height_file("physical.cdl")

# Low-leakage variants: <family>_hvt_<drive> (pfet_01v8_hvt pull-ups), e.g. inv_hvt_4 beside inv_4.
# inv / buf / clkinv / clkbuf of any drive, standard or hvt (the cells the FO4 reports cover)
DRIVE_CELL = r"(inv|buf|clkinv|clkbuf)(?:_hvt)?_\d+"


def cell_name(short: str) -> str:
    """Full library name of a cell, e.g. inv_4 -> sky130_belt_sc_16t__inv_4 (16t)."""
    return f"{LIBRARY}__{short}"


def is_hvt(short: str) -> bool:
    """inv_hvt_4 -> True (the low-leakage variant of inv_4)."""
    return bool(re.search(r"_hvt_\d+$", short))


def kit_short(short: str) -> str:
    """The kit cell of the same name: inv_hvt_4 -> inv_4 (the kit's hd cells are hvt)."""
    return re.sub(r"_hvt(?=_\d+$)", "", short)
