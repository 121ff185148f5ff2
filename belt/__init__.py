"""BELT: Buffer Engine for Large-drive Tracks, a SKY130 standard-cell generator."""

LIBRARY = "sky130_belt_sc_16t"
__version__ = "0.1.0"


def cell_name(short: str) -> str:
    """Full library name of a cell, e.g. inv_4 -> sky130_belt_sc_16t__inv_4."""
    return f"{LIBRARY}__{short}"
