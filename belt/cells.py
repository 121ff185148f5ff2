"""Cell assembly on the row template (16 or 18 tracks) and the GDS build (`belt layout`).

Logic cells are chains of inverter stages (N and P of a stage share the gate and the drain),
placed left to right: FET PCells, a poly bar with the gate contact on the A-track, drains strapped
in li1 and joined on the Y-track, sources to the rails. Physical cells: tap, tiehi, tielo,
fill_1/2/4, decap_4/8, diode_2 (their CDL is cells/physical.cdl, written from PHYSICAL and
DIODES below)."""
import math
import os
import tempfile
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import LIBRARY, PHYS_CDL, SPEC, cell_name
from . import config as config_mod
from . import spec as spec_mod
from .errors import BeltError
from .pcells import box, diode_geometry, fet_geometry, insert, place
from .rules import DBU, GRID, L, R, TEMPLATE, snap

T = TEMPLATE
ROOT = Path(__file__).resolve().parent.parent
PAD_HALF = snap(R["licon.1"] / 2 + R["licon.8"])      # poly pad half width in x: 0.135
LI_HALF = T.LI_HALF                                   # 0.085
PIN_CLEAR = snap(2 * LI_HALF + R["li.3"])             # li1 column centre to centre: 0.34
YA = (snap(T.YN_TOP + T.A_LO), snap(T.YN_TOP + T.A_HI))  # A-track (gate pads)
YY = (snap(T.YN_TOP + T.Y_LO), snap(T.YN_TOP + T.Y_HI))  # Y-track (outputs)
YA_LICON = snap(T.YN_TOP + T.A_LICON)

# Physical cells: name -> (sites, devices (name, d, g, s, b, model, w, l), pins).
TIE_W, TIE_L = T.W_MIN, T.L_MIN
DECAP_D = snap(R["poly.1a"] + R["poly.2"])            # N/P gate offset in a decap: 0.36


def _decap_l(sites):
    return snap(sites * T.SITE - 2 * (T.EDGE_DIFF + T.SD_END) - DECAP_D)


PHYSICAL = {
    "tap": (2, [], []), "fill_1": (1, [], []), "fill_2": (2, [], []), "fill_4": (4, [], []),
    "tiehi": (4, [("XM0", "lo", "HI", "VGND", "VNB", "n", TIE_W, TIE_L),
                  ("XM1", "HI", "lo", "VPWR", "VPB", "p", TIE_W, TIE_L)], ["HI"]),
    "tielo": (4, [("XM0", "LO", "hi", "VGND", "VNB", "n", TIE_W, TIE_L),
                  ("XM1", "hi", "LO", "VPWR", "VPB", "p", TIE_W, TIE_L)], ["LO"]),
    "decap_4": (4, [("XM0", "VGND", "VPWR", "VGND", "VNB", "n", T.WN_MAX, _decap_l(4)),
                    ("XM1", "VPWR", "VGND", "VPWR", "VPB", "p", T.WP_MAX, _decap_l(4))], []),
    "decap_8": (8, [("XM0", "VGND", "VPWR", "VGND", "VNB", "n", T.WN_MAX, _decap_l(8)),
                    ("XM1", "VPWR", "VGND", "VPWR", "VPB", "p", T.WP_MAX, _decap_l(8))], []),
    "diode_2": (2, [], ["DIODE"]),
}
# Nets a physical cell joins: the tap's N tap joins VPWR to the n-well (VPB), its P tap VGND to
# the p-well (VNB). The CDL states each join as a 0-ohm resistor, as Magic's `ext2spice short
# resistor` writes two ports joined in the layout, and `belt lvs` compares the two.
JOINS = {"tap": [("VPWR", "VPB"), ("VGND", "VNB")]}
MODELS = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
# Antenna diode cells: name -> (diff x0, diff y0, w, h) in um. An N+ diff in the p-well (VNB)
# filling the N region between the half-spacing edges; cathode DIODE, anode VNB.
DIODE_MODEL = "sky130_fd_pr__diode_pw2nd_05v5"


def _diode_box(sites):
    return (T.EDGE_DIFF, T.YN_BOT, snap(sites * T.SITE - 2 * T.EDGE_DIFF), T.WN_MAX)


DIODES = {"diode_2": _diode_box(PHYSICAL["diode_2"][0])}


def physical_cdl() -> str:
    """CDL of the physical cells (the content of cells/physical.cdl); tap and fill hold no
    device: the fill is an empty subckt with its power pins, the tap states its rail-to-well
    joins (JOINS), so the CDL has every cell of the LEF."""
    out = [f"* Physical cells of {LIBRARY} (tap, fill, tie, decap, diode), as drawn by "
           "belt/cells.py.",
           f"* Regenerate: python -m belt layout --physical-cdl {PHYS_CDL.relative_to(ROOT)} (then make netlist)", ""]
    for short, (_, devs, pins) in PHYSICAL.items():
        if short in DIODES:
            continue
        out.append(f".subckt {cell_name(short)} {' '.join(pins + ['VPWR', 'VGND', 'VPB', 'VNB'])}")
        out.append(" ".join(["*.PININFO"] + [f"{p}:O" for p in pins] + ["VPWR:P VGND:G VPB:P VNB:G"]))
        for name, d, g, s, b, typ, w, l in devs:
            out.append(f"{name} {d} {g} {s} {b} {MODELS[typ]} w={w:g} l={l:g} nf=1")
        if short in JOINS:
            out.append("* joined through the taps: 0-ohm, as Magic writes ports joined in the layout")
        out += [f"R{i} {a} {b} 0" for i, (a, b) in enumerate(JOINS.get(short, []))]
        out += [".ends", ""]
    for short, (_, _, w, h) in DIODES.items():
        pins = PHYSICAL[short][2]
        out.append(f".subckt {cell_name(short)} {' '.join(pins + ['VPWR', 'VGND', 'VPB', 'VNB'])}")
        out.append(" ".join(["*.PININFO"] + [f"{p}:I" for p in pins] + ["VPWR:P VGND:G VPB:P VNB:G"]))
        # area in pm^2 and perim in pm: the units Magic extracts and the kit's spice uses
        # (the model scales by area = 1e12)
        out.append(f"XD0 VNB {pins[0]} {DIODE_MODEL} area={round(w * h * 1e12):.6g} "
                   f"perim={round(2 * (w + h) * 1e6):.6g}")
        out += [".ends", ""]
    return "\n".join(out)


class _Draw:
    """Shapes of one cell (layer name, DBox) plus PCell instances and pin labels."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.shapes, self.pins = [], []

    def add(self, layer, x0, y0, x1, y1):
        self.shapes.append((layer, box(x0, y0, x1, y1)))

    def pcell(self, kind, params, x, y):
        place(self.layout, self.cell, kind, params, x, y)

    def li_col(self, x, y0, y1):
        self.add("li1", x - LI_HALF, y0, x + LI_HALF, y1)

    def poly_contact(self, x):
        """Gate contact on the A-track at x: poly pad, licon (CUTS PCell), li1 pad."""
        self.add("poly", x - PAD_HALF, YA[0], x + PAD_HALF, YA[1])
        self.pcell("CUTS", {"layer": "licon", "w": 2 * PAD_HALF, "h": snap(YA[1] - YA[0]),
                            "enc_x": R["licon.8"], "enc_y": R["licon.8a"]}, x - PAD_HALF, YA[0])
        self.li_col(x, YA[0], YA[1])

    def pin(self, net, x, y0, y1):
        self.pins.append((net, box(x - LI_HALF, y0, x + LI_HALF, y1)))

    def finish(self, sites, implants=True, npc=False):
        w = snap(sites * T.SITE)
        top, h = self.cell, T.ROW_H
        for y in (0.0, h):
            self.pcell("RAIL", {"length": w, "y": y}, 0, 0)
        self.add("nwell", -T.NWELL_EXT, T.NWELL_Y, w + T.NWELL_EXT, h)
        if implants:
            self.add("nsdm", 0, -T.IMP_BAND, w, T.IMP_Y)
            self.add("psdm", 0, T.IMP_Y, w, h + T.IMP_BAND)
        if npc:
            lo, hi = npc if isinstance(npc, tuple) else T.NPC
            self.add("npc", 0, lo, w, hi)
        self.add("areaid_sc", 0, 0, w, h)
        self.add("prbnd", 0, 0, w, h)
        insert(self.layout, top, self.shapes)
        top.flatten(True)
        hv = self.layout.layer(*L["hvtp"])
        if not top.shapes(hv).is_empty():
            # hvt cells: one hvtp band over the full width (HVTP_Y to HVTP_TOP), so abutting hvt
            # cells merge and mirrored rows keep hvtp.2 (rules.TEMPLATE)
            top.shapes(hv).clear()
            top.shapes(hv).insert(box(0, T.HVTP_Y, w, T.HVTP_TOP))
        # Merge drawn layers into clean polygons (deterministic order).
        for name in ("nwell", "diff", "tap", "poly", "li1", "met1", "nsdm", "psdm", "npc",
                     "lvtn", "hvtp", "areaid_sc"):
            li = self.layout.layer(*L[name])
            reg = db.Region(top.shapes(li)).merged()
            top.shapes(li).clear()
            top.shapes(li).insert(reg)
        lab = lambda n: self.layout.layer(*L[n])
        for net, b in self.pins:
            top.shapes(lab("li1_pin")).insert(b)
            top.shapes(lab("li1_label")).insert(db.DText(net, db.DTrans(b.center() - db.DPoint())))
        for net, y in (("VGND", 0.0), ("VPWR", h)):
            r = box(0, y - T.RAIL_W / 2, w, y + T.RAIL_W / 2)
            top.shapes(lab("met1_pin")).insert(r)
            top.shapes(lab("met1_label")).insert(db.DText(net, db.DTrans(db.DVector(T.SITE / 2, y))))
        px, ph = T.WELL_PIN_X, LI_HALF
        top.shapes(lab("nwell_pin")).insert(box(px - ph, h - 2 * ph, px + ph, h))
        top.shapes(lab("nwell_label")).insert(db.DText("VPB", db.DTrans(db.DVector(px, h - ph))))
        top.shapes(lab("pwell_pin")).insert(box(px - ph, -ph, px + ph, ph))
        top.shapes(lab("pwell_label")).insert(db.DText("VNB", db.DTrans(db.DVector(px, 0))))
        return top


def _grid_points(lo, hi):
    """Pin x positions (0.23 + 0.46k) in [lo, hi]."""
    k0 = math.ceil(round((lo - T.SITE / 2) / T.SITE, 6))
    k1 = math.floor(round((hi - T.SITE / 2) / T.SITE, 6))
    return [snap(T.SITE / 2 + k * T.SITE) for k in range(k0, k1 + 1)]


@dataclass
class _Stage:
    inp: str
    out: str
    n: object
    p: object


def _stages(cell):
    """Split a spec cell into inverter stages, in signal order; anything else is a BeltError."""
    err = lambda m: BeltError(f"cell {cell.short}: {m}")
    pairs = {}
    for d in cell.devices:
        supply = "VGND" if d.type == "n" else "VPWR"
        if d.source != supply:
            raise err(f"device {d.name} is in a series stack; only inverter stages can be drawn")
        key = (d.gate, d.drain)
        if d.type in pairs.setdefault(key, {}):
            raise err(f"two {d.type}fets with gate {d.gate} and drain {d.drain}")
        pairs[key][d.type] = d
    stages = []
    for (g, dn), pr in pairs.items():
        if set(pr) != {"n", "p"}:
            raise err(f"gate {g} -> {dn} has no complementary device; only inverters can be drawn")
        if pr["n"].nf != pr["p"].nf:
            raise err(f"stage {g} -> {dn}: nfet nf={pr['n'].nf} and pfet nf={pr['p'].nf} differ "
                      f"(the template aligns N and P fingers; use the same fold count)")
        stages.append(_Stage(g, dn, pr["n"], pr["p"]))
    order, known = [], set(cell.inputs)
    while stages:
        nxt = [s for s in stages if s.inp in known]
        if not nxt:
            raise err("stages do not form a chain from the inputs")
        for s in nxt:
            order.append(s)
            known.add(s.out)
            stages.remove(s)
    drivers = [s.out for s in order]
    if len(set(drivers)) != len(drivers):
        raise err("a node is driven by two stages; only one stage per node can be drawn")
    return order


def _check_device(cell, d):
    wmax = T.WN_MAX if d.type == "n" else T.WP_MAX_HVT if d.flavor == "hvt" else T.WP_MAX
    region = "N" if d.type == "n" else "hvt P" if d.flavor == "hvt" else "P"
    wmin = R["difftap.2.lvt"] if d.flavor == "lvt" else R["difftap.2"]
    if d.wf > wmax + 1e-9:
        raise BeltError(f"cell {cell.short}: {d.name} finger W {d.wf} um exceeds the {region} "
                        f"region of the {T.TRACKS}-track template ({wmax} um); fold it (more fingers)")
    if d.wf < wmin - 1e-9:
        raise BeltError(f"cell {cell.short}: {d.name} finger W {d.wf} um is below the kit minimum "
                        f"{wmin} um (difftap.2)")
    if d.l < R["poly.1a"] - 1e-9:
        raise BeltError(f"cell {cell.short}: {d.name} L {d.l} um is below poly.1a {R['poly.1a']} um")


def _logic(layout, cell, file=None):
    try:
        return _logic_cell(layout, cell)
    except BeltError as e:
        if e.file is None:
            e.file, e.line = file, cell.line
        raise


def is_inverter_chain(cell):
    """Every device's source on its supply and no state or pass transistor: the inverter-stage
    template draws it (its own errors for fold mismatches etc.); anything else is a stack cell."""
    supply = {"n": "VGND", "p": "VPWR"}
    return not getattr(cell, "state", None) and all(d.source == supply[d.type] for d in cell.devices)


def _logic_cell(layout, cell):
    if not is_inverter_chain(cell):
        from . import stacks
        dr = _Draw(layout, cell.name)
        sites = stacks.draw(dr, cell)
        return dr.finish(sites, npc=stacks.NPC_S)
    stages = _stages(cell)
    dr = _Draw(layout, cell.name)
    prev = None       # right-hand limits of the previous stage
    link = None       # (net, x of first drain) of the previous stage's output bar
    right = 0.0
    for k, st in enumerate(stages):
        for d in (st.n, st.p):
            _check_device(cell, d)
        nf, l = st.n.nf, max(st.n.l, st.p.l)   # the shorter gate is centred on the longer
        pitch = snap(l + T.SD_IN)
        width = snap(2 * T.SD_END + nf * l + (nf - 1) * T.SD_IN)
        sd_rel = [snap(T.SD_END - R["licon.11"] - R["licon.1"] / 2 + i * pitch)
                  for i in range(nf + 1)]
        sd_rel[-1] = snap(width - (T.SD_END - R["licon.11"] - R["licon.1"] / 2))
        diff_min = T.EDGE_DIFF if prev is None else snap(prev["diff"] + R["difftap.3"])
        poly_min = T.EDGE_POLY if prev is None else snap(prev["poly"] + R["poly.2"])
        li_min = T.EDGE_LI if prev is None else snap(prev["li"] + R["li.3"])
        s = max(diff_min, snap(poly_min - T.SD_END))
        found = None
        for step in range(round(T.PAD_SLIDE / GRID)):   # slide right on the grid until a pad fits
            x0 = snap(s + step * GRID)
            sd = [snap(x0 + r) for r in sd_rel]
            drains = sd[1::2]
            g0, g1 = snap(x0 + T.SD_END), snap(x0 + width - T.SD_END)
            for g in _grid_points(x0 - T.PAD_SLIDE, x0 + width):
                bar_l = min(g - PAD_HALF, g0)
                if bar_l < poly_min - 1e-9 or g - LI_HALF < li_min - 1e-9:
                    continue
                if any(abs(g - d) < PIN_CLEAR - 1e-9 for d in drains):
                    continue
                if link is not None and g > drains[0]:
                    continue          # the incoming bar must not cross this stage's drains
                found = (x0, sd, g)
                break
            if found:
                break
        if not found:
            raise BeltError(f"cell {cell.short}: no place for the gate contact of stage "
                            f"{st.inp} -> {st.out}")
        x0, sd, g = found
        g0, g1 = snap(x0 + T.SD_END), snap(x0 + width - T.SD_END)
        # Devices: N hangs from YN_TOP, P sits on YP_BOT; poly runs to the A-track bar.
        cols = {}
        for d, y0 in ((st.n, T.YN_TOP - st.n.wf), (st.p, T.YP_BOT)):
            pb, pt = (R["poly.8"], T.A_HI) if d.type == "n" else (snap(T.GAP - T.A_LO), R["poly.8"])
            off = snap((l - d.l) / 2)
            params = {"typ": d.type, "w": d.wf, "l": d.l, "nf": nf, "sd": snap(pitch - d.l),
                      "flavor": d.flavor, "poly_bot": pb, "poly_top": pt, "implant": False,
                      "end": snap(T.SD_END + off)}
            _, info = fet_geometry(**params)
            dr.pcell("FET", params, x0, snap(y0))
            cols[d.type] = [(snap(y0 + lo), snap(y0 + hi)) for lo, hi in info["cols"]]
        bar = (min(g - PAD_HALF, g0), max(g + PAD_HALF, g1))
        dr.add("poly", bar[0], YA[0], bar[1], YA[1])
        dr.poly_contact(g)
        for i, x in enumerate(sd):
            (nlo, nhi), (plo, phi) = cols["n"][i], cols["p"][i]
            if i % 2:                                   # drain: N to P through the gap
                dr.li_col(x, nlo, phi)
            else:                                       # source: to the rails
                dr.li_col(x, 0, nhi)
                dr.li_col(x, plo, T.ROW_H)
        if k == 0:
            dr.pin(st.inp, g, YA[0], YA[1])
        if link is not None:                            # previous output bar -> this pad
            dr.add("li1", link - LI_HALF, YY[0], g + LI_HALF, YY[1])
            dr.li_col(g, YA[0], YY[1])
        drains = sd[1::2]
        if st.out in cell.outputs:
            gx = [p for p in _grid_points(drains[0], drains[-1] + T.SITE)][0]
            dr.add("li1", drains[0] - LI_HALF, YY[0], max(drains[-1], gx) + LI_HALF, YY[1])
            dr.pin(st.out, gx, YY[0], YY[1])
            right = max(right, gx + LI_HALF)
            link = None
        else:
            link = drains[0]
            if len(drains) > 1:
                dr.add("li1", drains[0] - LI_HALF, YY[0], drains[-1] + LI_HALF, YY[1])
        prev = {"diff": snap(x0 + width), "poly": bar[1],
                "li": max(g + LI_HALF, drains[-1] + LI_HALF)}
        right = max(right, prev["diff"] + T.EDGE_DIFF, bar[1] + T.EDGE_POLY,
                    prev["li"] + T.EDGE_LI)
    sites = math.ceil(round(right / T.SITE, 6))
    return dr.finish(sites, npc=True)


def _tap(layout, short):
    sites = PHYSICAL[short][0]
    dr = _Draw(layout, cell_name(short))
    w, e, h = snap(sites * T.SITE), R["nsd.5a"], T.ROW_H
    x = snap((w - T.TAP_W) / 2)
    b = T.IMP_BAND
    yp = snap(b + e)                           # P tap just above the VGND implant band
    yn = snap(h - b - e - T.TAP_H)             # N tap just below the VPWR band
    dr.pcell("TAP", {"typ": "p", "implant": False, "well": False}, x, yp)
    dr.pcell("TAP", {"typ": "n", "implant": False, "well": False}, x, yn)
    dr.li_col(x + T.TAP_W / 2, 0, yp + T.TAP_H - R["licon.7"] + R["li.5"])
    dr.li_col(x + T.TAP_W / 2, yn + R["licon.7"] - R["li.5"], h)
    dr.add("nsdm", 0, -b, w, b)
    dr.add("psdm", 0, b, w, yp + T.TAP_H + e)
    dr.add("nsdm", 0, yp + T.TAP_H + e, w, T.IMP_Y)
    dr.add("psdm", 0, T.IMP_Y, w, yn - e)
    dr.add("nsdm", 0, yn - e, w, h - b)
    dr.add("psdm", 0, h - b, w, h + b)
    return dr.finish(sites, implants=False)


def _fill(layout, short):
    dr = _Draw(layout, cell_name(short))
    return dr.finish(PHYSICAL[short][0])


def _fet(dr, typ, w, l, x0, y0, poly_bot=R["poly.8"], poly_top=R["poly.8"]):
    params = {"typ": typ, "w": w, "l": l, "nf": 1, "implant": False,
              "poly_bot": poly_bot, "poly_top": poly_top}
    _, info = fet_geometry(**params)
    dr.pcell("FET", params, x0, y0)
    return info


def _tie(layout, short):
    """N (left) gate G1 = pad over its source, P (right) gate on the A-track; cross-coupled."""
    sites, devs, pins = PHYSICAL[short]
    dr = _Draw(layout, cell_name(short))
    wn, wp = devs[0][6], devs[1][6]
    l = devs[0][7]
    end_c = snap(T.SD_END - R["licon.11"] - R["licon.1"] / 2)     # S/D centre from diff edge
    x_ns = snap(T.EDGE_DIFF + end_c)
    xn0 = snap(x_ns - end_c)
    x_nc = snap(xn0 + T.SD_END + l / 2)
    x_nd = snap(x_nc + l / 2 + R["licon.11"] + R["licon.1"] / 2)
    xp_c = _grid_points(x_nc + l / 2 + R["poly.2"] + PAD_HALF, 99)[0]
    x_pd = snap(xp_c - l / 2 - R["licon.11"] - R["licon.1"] / 2)
    xp0 = snap(x_pd - end_c)
    yn0 = snap(T.YN_TOP - wn)
    ni = _fet(dr, "n", wn, l, xn0, yn0, poly_top=T.A_HI)
    pi = _fet(dr, "p", wp, l, xp0, T.YP_BOT, poly_bot=snap(T.GAP - T.A_LO))
    (ns_lo, ns_hi), (nd_lo, _) = [(snap(yn0 + a), snap(yn0 + b)) for a, b in ni["cols"]]
    (pd_lo, pd_hi), (ps_lo, _) = [(snap(T.YP_BOT + a), snap(T.YP_BOT + b)) for a, b in pi["cols"]]
    # N gate: poly bar left to a pad over the N source; its li1 goes up to the Y-track.
    dr.add("poly", x_ns - PAD_HALF, YA[0], x_nc + l / 2, YA[1])
    dr.poly_contact(x_ns)
    dr.poly_contact(xp_c)
    dr.li_col(x_ns, 0, ns_hi)                               # N source -> VGND
    dr.li_col(x_ns, YA[0], YY[1])                           # N gate up
    dr.add("li1", x_ns - LI_HALF, YY[0], x_pd + LI_HALF, YY[1])   # N gate -> P drain
    dr.li_col(x_pd, YY[0], pd_hi)
    dr.li_col(snap(xp0 + pi["sd_x"][1]), ps_lo, T.ROW_H)   # P source -> VPWR
    dr.li_col(x_nd, nd_lo, YA[1])                           # N drain up to the A-track
    dr.add("li1", x_nd - LI_HALF, YA[0], xp_c + LI_HALF, YA[1])   # N drain -> P gate
    gate_net, drain_net = devs[0][2], devs[0][1]            # N gate net, N drain net
    if pins[0] == gate_net:
        g = _grid_points(x_ns, x_pd)[0]
        dr.pin(pins[0], g, YY[0], YY[1])
    else:
        g = _grid_points(x_nd, xp_c)[-1]
        dr.pin(pins[0], g, YA[0], YA[1])
    return dr.finish(sites, npc=True)


def _decap(layout, short):
    """N and P gates offset by DECAP_D; N gate pad (right) to VPWR, P gate pad (left) to VGND."""
    sites, devs, _ = PHYSICAL[short]
    dr = _Draw(layout, cell_name(short))
    w = snap(sites * T.SITE)
    wn, wp, l = devs[0][6], devs[1][6], devs[0][7]
    g0 = snap(T.EDGE_DIFF + T.SD_END)                  # P gate left edge
    g1 = snap(w - T.EDGE_DIFF - T.SD_END)              # N gate right edge
    end_c = snap(T.SD_END - R["licon.11"] - R["licon.1"] / 2)
    yn0 = snap(T.YN_TOP - wn)
    ni = _fet(dr, "n", wn, l, snap(g1 - l - T.SD_END), yn0)
    pi = _fet(dr, "p", wp, l, snap(g0 - T.SD_END), T.YP_BOT)
    tab = R["poly.1a"]
    # N gate: tab up at its right end, pad over the N right S/D, li1 up to VPWR.
    xr = snap(g1 + T.SD_END - end_c)
    dr.add("poly", g1 - tab, T.YN_TOP, g1, YA[1])
    dr.add("poly", g1 - tab, YA[0], xr, YA[1])
    dr.poly_contact(xr)
    dr.li_col(xr, YA[0], T.ROW_H)
    # P gate: tab down at its left end, pad left of the N diff, li1 down to VGND.
    xl = snap(g0 - T.SD_END + end_c)
    dr.add("poly", g0, YA[0], g0 + tab, T.YP_BOT)
    dr.add("poly", xl, YA[0], g0 + tab, YA[1])
    dr.poly_contact(xl)
    dr.li_col(xl, 0, YA[1])
    for info, y0 in ((ni, yn0), (pi, T.YP_BOT)):
        x0 = snap(g1 - l - T.SD_END) if info is ni else snap(g0 - T.SD_END)
        for x, (lo, hi) in zip(info["sd_x"], info["cols"]):
            if info is ni:
                dr.li_col(snap(x0 + x), 0, snap(y0 + hi))
            else:
                dr.li_col(snap(x0 + x), snap(y0 + lo), T.ROW_H)
    return dr.finish(sites, npc=True)


def _diode(layout, short):
    """N+ diode in the N region; li1 over its licons joins two pin columns on the site grid
    (x = 0.23 + 0.46k) that run up to li.3 below the VPWR rail li1."""
    sites, _, pins = PHYSICAL[short]
    x0, y0, w, h = DIODES[short]
    dr = _Draw(layout, cell_name(short))
    cols = _grid_points(x0, x0 + w)
    params = {"w": w, "h": h, "li_x0": snap(cols[0] - LI_HALF - x0),
              "li_x1": snap(cols[-1] + LI_HALF - x0)}
    _, info = diode_geometry(**params)
    dr.pcell("DIODE", params, x0, y0)
    lo = snap(y0 + info["li"][0])
    top = snap(T.ROW_H - T.RAIL_LI_W / 2 - R["li.3"])
    for x in cols:
        dr.li_col(x, lo, top)
        dr.pin(pins[0], x, lo, top)
    return dr.finish(sites)


def layouts(spec=None, config=None):
    """Build every cell in memory: returns (Layout, [full cell names in order])."""
    spec = spec or SPEC
    cfg = config_mod.load(config or ROOT / "configs" / "sky130.conf")
    cells = spec_mod.parse_file(spec, cfg)
    layout = db.Layout()
    layout.dbu = DBU
    names = []
    for c in cells:
        names.append(_logic(layout, c, str(spec)).name)
    for short in PHYSICAL:
        f = _tap if short == "tap" else _tie if short.startswith("tie") else \
            _decap if short.startswith("decap") else _diode if short in DIODES else _fill
        names.append(f(layout, short).name)
    # Drop the PCell library proxies left after flattening.
    for ci in [c.cell_index() for c in layout.each_cell() if c.name not in names]:
        if layout.is_valid_cell_index(ci):
            layout.delete_cell(ci)
    return layout, names


def _save_opts():
    o = db.SaveLayoutOptions()
    o.format = "GDS2"
    o.gds2_write_timestamps = False
    o.write_context_info = False
    o.gds2_libname = LIBRARY
    return o


def _write(layout, cells, path):
    """Write the given cells (by index) to path atomically (temp + rename)."""
    path = Path(path)
    fd, tmp = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".gds")
    os.close(fd)
    try:
        o = _save_opts()
        o.select_all_cells() if cells is None else (o.clear_cells(), [o.add_cell(c) for c in cells])
        layout.write(tmp, o)
        os.replace(tmp, path)
    except BaseException:
        os.unlink(tmp)
        raise


def build_library(out_dir, spec=None, config=None):
    """Build every cell; write <out_dir>/<cell>.gds and <out_dir>/sky130_belt_sc_16t.gds.
    Returns {full cell name: path}. On a BeltError nothing is written."""
    layout, names = layouts(spec, config)
    out = Path(out_dir)
    out.mkdir(parents=True, exist_ok=True)
    paths = {}
    for n in names:
        paths[n] = out / f"{n}.gds"
        _write(layout, [layout.cell(n).cell_index()], paths[n])
    _write(layout, None, out / f"{LIBRARY}.gds")
    return paths
