"""SKY130 layout rules (um, kit rule names) and the row template derived from them, with the track
count as its parameter (16 tracks: 5.44 um rows, 18 tracks: 6.12 um; BELT_LIB selects one).

Values: Magic sky130A.tech drc(full) (checked against $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech)
and the KLayout sky130A_mr.drc deck; see the notes *SKY130 sign-off tool flow probe*, section 5
(Rule numbers).
"""
import math

GRID = 0.005  # manufacturing grid
DBU = 0.001   # GDS database unit (um)

R = {
    # poly
    "poly.1a": 0.15,    # width
    "poly.2": 0.21,     # spacing
    "poly.4": 0.075,    # poly to diff
    "poly.7": 0.25,     # diff extension past gate
    "poly.8": 0.13,     # poly endcap past diff
    # diff / tap / well
    "difftap.1": 0.15,  # width
    "difftap.2": 0.36,  # transistor width inside areaid.sc (0.42 outside, and for lvt)
    "difftap.2.lvt": 0.42,
    "difftap.2.out": 0.42,  # transistor width outside areaid.sc (general rule)
    "difftap.3": 0.27,  # diff/tap spacing
    "difftap.8": 0.18,  # nwell encloses pdiff
    "difftap.9": 0.34,  # ndiff to nwell
    "difftap.10": 0.18,  # nwell encloses N-tap
    "difftap.11": 0.13,  # P-tap to nwell
    "nsd.10b": 0.07011,  # min tap area (um^2)
    "nwell.1": 0.84,
    "nwell.2a": 1.27,
    "nsd.5a": 0.125,    # nsdm/psdm enclosure of diff/tap
    "nsd.1": 0.38,      # implant width (and spacing nsd.2)
    # licon
    "licon.1": 0.17,    # size
    "licon.2": 0.17,    # spacing
    "licon.5a": 0.04,   # diff enclosure, all sides
    "licon.5c": 0.06,   # diff enclosure, one pair of sides
    "licon.7": 0.12,    # tap enclosure, one direction
    "licon.8": 0.05,    # poly enclosure, all sides
    "licon.8a": 0.08,   # poly enclosure, one pair of sides
    "licon.11": 0.055,  # diff licon to gate (0.05 in areaid.sc; the general value is used)
    "licon.14": 0.19,   # poly licon to diff
    "licon.9": 0.235,   # poly licon to pdiff (licon.9 + psdm.5a in Magic)
    "licon.9.psdm": 0.11,  # poly licon to psdm
    "licon.15": 0.10,   # npc enclosure of poly licon
    "licon.4": 0.09,    # diff licon to npc
    "npc.1": 0.27,
    # li1
    "li.1": 0.17,
    "li.3": 0.17,
    "li.5": 0.08,       # licon enclosure, one pair of sides
    "li.6": 0.0561,     # area
    # mcon / met1
    "ct.1": 0.17,
    "ct.2": 0.19,
    "ct.4": 0.0,        # li1 enclosure of mcon
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,
    "m1.5": 0.06,
    # threshold implants
    "lvtn.1a": 0.38,
    "lvtn.4b": 0.18,    # implant grown around the gate (as Magic writes it)
    "hvtp.1": 0.38,
    "hvtp.2": 0.38,
    # latch-up: diff to tap contact
    "LU.2": 15.0,
}

# GDS layers (layer, datatype)
L = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "hvtp": (78, 44), "areaid_sc": (81, 4),
    "areaid_diode": (81, 23),
    "prbnd": (236, 0),
    "li1_label": (67, 5), "li1_pin": (67, 16), "met1_label": (68, 5), "met1_pin": (68, 16),
    "nwell_label": (64, 5), "nwell_pin": (64, 16), "pwell_label": (64, 59), "pwell_pin": (122, 16),
}


def snap_up(x):
    return round(math.ceil(round(x / GRID, 6)) * GRID, 4)


def snap(x):
    return round(round(x / GRID) * GRID, 4)


def template(tracks):
  class TEMPLATE:
    """The row of `tracks` tracks: every number is derived from R and stated in README "Template".
    The N region is the same at every height (WN_MAX); the extra height goes to the P fingers."""
    TRACK = 0.34
    TRACKS = tracks
    ROW_H = snap(TRACKS * TRACK)            # 5.44 (16), 6.12 (18)
    SITE = 0.46
    SITE_NAME = f"belt_{tracks}t"
    RAIL_W = 0.48                           # met1 rails centred on y=0 (VGND) and y=ROW_H (VPWR)
    RAIL_LI_W = R["li.1"]                   # li1 under the rail, stitched by mcon at 0.23 + 0.46k
    # Half-spacings kept from the left/right cell edges (abutment with any cell, also mirrored).
    EDGE_DIFF = R["difftap.3"] / 2 + 0.0    # 0.135
    EDGE_POLY = snap_up(R["poly.2"] / 2)    # 0.105
    EDGE_LI = snap_up(R["li.3"] / 2)        # 0.085
    # Contacted S/D column: licon.11 + licon.1 + licon.11; end column adds licon.5c outside.
    SD_IN = snap(2 * R["licon.11"] + R["licon.1"])                  # 0.28
    SD_END = snap(R["licon.11"] + R["licon.1"] + R["licon.5c"])     # 0.285 (>= poly.7)
    # Vertical stack (y, um). N region [YN_BOT, YN_TOP]; gap with two li1 tracks; P region.
    # YN_BOT: drain li1 (licon - li.5) keeps li.3 from the VGND rail li1.
    YN_BOT = snap(RAIL_LI_W / 2 + R["li.3"] + R["li.5"] - R["licon.5a"])           # 0.295
    # Gap, from YN_TOP: source li1 top (+licon.5a overhang of li.5) -> li.3 -> A-track pad
    # (li1 = poly pad = licon +- 0.08) -> li.3 -> Y-track (li.1) -> li.3 -> P source li1.
    _src_over = R["li.5"] - R["licon.5a"]                          # 0.04: li1 past diff edge
    A_LICON = snap(_src_over + R["li.3"] + R["li.5"])              # 0.29: licon bottom - YN_TOP
    A_LO = snap(A_LICON - R["li.5"])                               # pad li1/poly bottom - YN_TOP
    A_HI = snap(A_LICON + R["licon.1"] + R["li.5"])                # 0.54
    Y_LO = snap(A_HI + R["li.3"])                                  # 0.71
    Y_HI = snap(Y_LO + R["li.1"])                                  # 0.88
    GAP = snap(Y_HI + R["li.3"] + _src_over)                       # 1.09: YP_BOT - YN_TOP
    W_SUM = snap(ROW_H - 2 * YN_BOT - GAP)                         # 3.76 (16): WN_MAX + WP_MAX
    WN_MAX = 1.49
    WP_MAX = snap(W_SUM - WN_MAX)                                  # 2.27 (16), 2.95 (18)
    YN_TOP = snap(YN_BOT + WN_MAX)                                 # 1.785 (narrow N fingers hang here)
    YP_BOT = snap(YN_TOP + GAP)                                    # 2.875 (narrow P fingers sit here)
    YP_TOP = snap(YP_BOT + WP_MAX)                                 # 5.145
    NWELL_Y = snap(YN_TOP + 0.625)                                 # 2.41: nwell bottom, to ROW_H
    IMP_Y = snap(YN_TOP + 0.76)                                    # 2.545: nsdm below, psdm above
    # hvt cells: one hvtp band, full width, from the implant edge to hvtp.2 / 2 below the row
    # top, so the bands of two mirrored rows stay hvtp.2 apart (a band to the top, as the kit
    # draws it in every cell, touched a neighbour row's band at one corner: hvtp.1 / hvtp.2);
    # hvt pfet fingers end lvtn.4b below it.
    HVTP_Y = IMP_Y                                                 # 2.545
    HVTP_TOP = snap(ROW_H - R["hvtp.2"] / 2)                       # 5.25
    WP_MAX_HVT = snap(HVTP_TOP - R["lvtn.4b"] - YP_BOT)           # 2.195
    NPC = (snap(YN_TOP + A_LICON - R["licon.15"]),
           snap(YN_TOP + A_LICON + R["licon.1"] + R["licon.15"]))  # NPC strip, full width
    # Implant band at each rail, uniform in every cell and reaching 0.19 past the box, so two
    # mirrored rows share a band nsd.1 wide (VGND: nsdm, VPWR: psdm), as in the kit.
    IMP_BAND = snap(R["nsd.1"] / 2)                                # 0.19
    # nwell reaches this far past the left/right edges (as the kit's hd cells do), so a lone
    # cell's pdiff (EDGE_DIFF from the edge) keeps difftap.8; abutting cells overlap it.
    NWELL_EXT = 0.19
    TAP_H = 0.5                 # tap strip height (x 0.17 wide >= nsd.10b area)
    TAP_W = R["licon.1"]
    # Default / tie-cell transistor: the general minimum W and L (FET PCell default).
    W_MIN = R["difftap.2.out"]                                     # 0.42
    L_MIN = R["poly.1a"]                                           # 0.15
    LI_HALF = snap(R["li.1"] / 2)                                  # 0.085: half li1 column
    # Well pins (VPB, VNB): one li1 column at the first rail mcon (x = SITE/2); VPB from the
    # cell top down li.1, VNB centred on VGND.
    WELL_PIN_X = SITE / 2                                          # 0.23
    # Gate-pad search in a logic stage: the stage slides right on GRID by up to PAD_SLIDE,
    # and pad grid points are tried from PAD_SLIDE left of the diff.
    PAD_SLIDE = 1.0
  return TEMPLATE


def _check_template(t):
    assert t.SD_END >= R["poly.7"]
    assert t.NWELL_Y - t.YN_TOP >= R["difftap.9"] and t.YP_BOT - t.NWELL_Y >= R["difftap.8"]
    assert t.IMP_Y - t.YN_TOP >= R["nsd.5a"] and t.YP_BOT - t.IMP_Y >= R["nsd.5a"]
    assert t.IMP_Y - (t.YN_TOP + t.A_LICON + R["licon.1"]) >= R["licon.9.psdm"]
    assert t.A_LICON >= R["licon.14"] and t.GAP - t.A_LICON - R["licon.1"] >= R["licon.9"]
    assert t.A_LO >= R["poly.4"]
    assert t.NPC[0] - (t.YN_TOP - R["licon.5a"]) >= R["licon.4"]
    assert t.NPC[1] - t.NPC[0] >= R["npc.1"]
    assert 2 * (t.YN_BOT - R["poly.8"]) >= R["poly.2"]
    assert t.ROW_H - t.YP_TOP >= t.YN_BOT - 1e-9 and t.WP_MAX > 0
    assert t.ROW_H - t.NWELL_Y >= R["nwell.1"]
    assert t.YP_BOT - t.HVTP_Y >= R["lvtn.4b"] and t.HVTP_Y >= t.NWELL_Y   # gate enclosure
    assert t.HVTP_TOP - (t.YP_BOT + t.WP_MAX_HVT) >= R["lvtn.4b"] - 1e-9 and t.WP_MAX_HVT <= t.WP_MAX
    assert 2 * (t.ROW_H - t.HVTP_TOP) >= R["hvtp.2"] and t.HVTP_TOP - t.HVTP_Y >= R["hvtp.1"]
    assert t.EDGE_DIFF + t.NWELL_EXT >= R["difftap.8"]



TEMPLATES = {}
for _n in (16, 18):
    TEMPLATES[_n] = template(_n)
    _check_template(TEMPLATES[_n])


HEIGHTS = {"16t": 16, "18t": 18}     # BELT_LIB value -> tracks (belt/__init__.py checks it)


def _active():
    """The template of BELT_LIB (read here, not from the package: belt/kitrules.py loads this
    file on its own)."""
    import os
    return TEMPLATES[HEIGHTS.get(os.environ.get("BELT_LIB") or "16t", 16)]


TEMPLATE = _active()
