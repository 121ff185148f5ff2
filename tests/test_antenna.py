"""Antenna data and the diode cell: the LEF's ANTENNAGATEAREA / ANTENNADIFFAREA agree with two
other sources (gate W*L of the CDL, Magic's extracted AD/AS), and OpenROAD uses them: a long
met1 wire into an inv_1 input is flagged by check_antennas and cleared by repair_antennas with
our diode_2; a short wire passes; with the gate areas removed from the LEF the violation is
missed (drill)."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from belt import LIBRARY, height_file
from belt.rules import TEMPLATE as T

ROOT = Path(__file__).resolve().parent.parent
LIB = LIBRARY
LEF = ROOT / "lib" / f"{LIB}.lef"
CDL = ROOT / "lib" / f"{LIB}.cdl"
CASE = ROOT / "tests" / "cases" / "antenna" / "antenna.tcl"
FLOW = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
TLEF = FLOW / "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"
DIODE = f"{LIB}__diode_2"
POWER = {"VPWR", "VGND", "VPB", "VNB"}
LONG, SHORT = 300.0, 20.0       # um of met1 from the input port to inv_1/A (see the OpenROAD tests)

needs_openroad = pytest.mark.skipif(not (shutil.which("openroad") and TLEF.exists()),
                                    reason="openroad or the sky130hd tech LEF missing")


# ---------------------------------------------------------------- readers written here
def lef_antenna(text):
    """{(macro, pin): {"gate": um2, "diff": um2}} and {macro: class} of a LEF text."""
    out, cls, macro, pin = {}, {}, None, None
    for line in text.splitlines():
        w = line.split()
        if not w:
            continue
        if w[0] == "MACRO":
            macro, pin = w[1], None
        elif w[0] == "CLASS" and macro:
            cls[macro] = " ".join(w[1:]).rstrip(" ;")
        elif w[0] == "PIN":
            pin = w[1]
            out[(macro, pin)] = {}
        elif w[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") and pin:
            assert w[2] == ";", line         # no LAYER: the kit's form
            out[(macro, pin)]["gate" if "GATE" in w[0] else "diff"] = float(w[1])
        elif w[0] == "END" and len(w) > 1 and w[1] == pin:
            pin = None
    return out, cls


def cdl_cells(text):
    """{cell: (pininfo {pin: dir}, [(d, g, s, model, {param: value})])} of a CDL text."""
    cells, cur = {}, None
    for line in text.replace("\n+", " ").splitlines():
        w = line.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            cur = cells.setdefault(w[1], ({}, []))
        elif w[0].upper() == "*.PININFO" and cur:
            cur[0].update(x.split(":") for x in w[1:])
        elif w[0][0] in "Xx" and cur:
            p = {k.lower(): float(v) for k, v in (x.split("=") for x in w if "=" in x)}
            if "diode" in line:
                cur[1].append((w[2], None, w[1], w[3], p))
            else:
                cur[1].append((w[1], w[2], w[3], w[5], p))
    return cells


def ant_problems(lef_text, cdl_text):
    """Every signal pin's ANTENNAGATEAREA against the CDL gate W*L on its net (W is the total
    of all fingers), and every pin of a cell with a pin net on a drain/source or diode carrying
    an ANTENNADIFFAREA. Returns mismatch strings."""
    ant, _ = lef_antenna(lef_text)
    bad = []
    for cell, (pins, devs) in cdl_cells(cdl_text).items():
        for pin, d in pins.items():
            if pin in POWER:
                continue
            got = ant.get((cell, pin))
            if got is None:
                bad.append(f"{cell}/{pin}: no PIN in the LEF")
                continue
            want = sum(p["w"] * p["l"] for _, g, _, _, p in devs if g == pin)
            if abs(got.get("gate", 0.0) - want) > 1e-6:
                bad.append(f"{cell}/{pin}: ANTENNAGATEAREA {got.get('gate', 0.0):g}, "
                           f"CDL gate W*L {want:g}")
            if d == "I" and want == 0 and "diff" not in got:
                bad.append(f"{cell}/{pin}: input with neither gate nor diff area")
            on_diff = any(pin in (dr, s) for dr, g, s, _, _ in devs)
            if on_diff and not got.get("diff"):
                bad.append(f"{cell}/{pin}: on a diffusion in the CDL but no ANTENNADIFFAREA")
    return bad


def test_lef_gate_areas_match_cdl(record):
    """Gate area of every signal pin = sum of W*L of the CDL devices gated by it (a source
    independent of the layout trace), and every input pin has antenna data."""
    lef, cdl = LEF.read_text(), CDL.read_text()
    ant, cls = lef_antenna(lef)
    bad = ant_problems(lef, cdl)
    record(cells={c for c, _ in ant}, errors=len(bad))
    assert bad == []
    inputs = [(c, p) for c, (pins, devs) in cdl_cells(cdl).items() for p, d in pins.items()
              if d == "I" and devs]
    assert len(inputs) >= 16 and all("gate" in ant[k] or "diff" in ant[k] for k in inputs)
    assert ant[(f"{LIB}__inv_1", "A")]["gate"] > 0.1 and "diff" not in ant[(f"{LIB}__inv_1", "A")]
    assert cls[DIODE] == "CORE ANTENNACELL" and set(ant[(DIODE, "DIODE")]) == {"diff"}


def test_drill_damaged_antenna_area_is_caught(record):
    """Drill: inv_1/A's gate area 10 % high and buf_4/X's diff area deleted -> both reported."""
    record(drills=1)
    text = LEF.read_text()
    head, body = text.split(f"MACRO {LIB}__inv_1\n", 1)
    m = re.search(r"ANTENNAGATEAREA (\S+) ;", body)
    body = body[:m.start(1)] + f"{float(m.group(1)) * 1.1:.6f}" + body[m.end(1):]
    text = head + f"MACRO {LIB}__inv_1\n" + body
    head, body = text.split(f"MACRO {LIB}__buf_4\n", 1)
    pin_x = body.index("PIN X")
    body = body[:pin_x] + re.sub(r"\n\s*ANTENNADIFFAREA \S+ ;", "", body[pin_x:], count=1)
    bad = ant_problems(head + f"MACRO {LIB}__buf_4\n" + body, CDL.read_text())
    assert len(bad) == 2, bad
    assert bad[0].startswith(f"{LIB}__buf_4/X: on a diffusion") or \
        bad[1].startswith(f"{LIB}__buf_4/X: on a diffusion"), bad
    assert any(b.startswith(f"{LIB}__inv_1/A: ANTENNAGATEAREA") for b in bad), bad


@pytest.mark.skipif(not shutil.which("magic"), reason="magic not on PATH")
def test_lef_diff_areas_match_magic_extraction(tmp_path, record):
    """ANTENNADIFFAREA of every pin = the AD/AS Magic extracts on that net (device terminals on
    the pin, summed), and the diode's = its extracted area (pm^2 in Magic's card)."""
    from belt import cells, extract
    paths = cells.build_library(tmp_path / "gds")
    names = sorted(paths)
    ext = extract.extract_cells(tmp_path / "gds" / f"{LIB}.gds", names, "lvs", tmp_path / "ext")
    ant, _ = lef_antenna(LEF.read_text())
    bad, n = [], 0
    for cell in names:
        text = Path(ext[cell][0]).read_text().replace("\n+", " ")
        ports = ext[cell][2]
        area = {}
        for line in text.splitlines():
            w = line.split()
            if not w or w[0][0] not in "Xx":
                continue
            p = dict(x.split("=") for x in w if "=" in x)
            if "diode" in line:
                area[w[2]] = area.get(w[2], 0.0) + float(p["area"]) * 1e-12
            else:
                area[w[1]] = area.get(w[1], 0.0) + float(p["ad"])
                area[w[3]] = area.get(w[3], 0.0) + float(p["as"])
        for pin in ports:
            if pin in POWER:
                continue
            n += 1
            got = ant.get((cell, pin), {}).get("diff", 0.0)
            # the LEF rounds to 4 decimals (0.5e-4), Magic prints 5 significant digits (0.5e-4
            # above 1 um^2): equal within the two roundings
            if abs(got - area.get(pin, 0.0)) > 1e-4 + 1e-9:
                bad.append(f"{cell}/{pin}: LEF {got:g}, Magic {area.get(pin, 0.0):g}")
    record(cells=names, errors=len(bad))
    assert n >= 20 and bad == []
    assert ant[(DIODE, "DIODE")]["diff"] == pytest.approx(0.9685, abs=1e-6)


# ---------------------------------------------------------------- OpenROAD
def run_case(tmp_path, wire, lef=LEF, diode=None):
    """antenna.tcl with a wire of `wire` um -> (violations, {inst: (master, {pin: net})},
    detailed-route violations, output)."""
    env = dict(os.environ, OMP_WAIT_POLICY="PASSIVE", BELT_TLEF=str(TLEF), BELT_LEF=str(lef),
               BELT_WIRE=str(wire), FLOW_HOME=str(FLOW), BELT_SITE=T.SITE_NAME,
               BELT_ROW=str(T.ROW_H),
               BELT_TOPV=height_file("antenna_top.v"))
    if diode:     # repair_antennas with this diode master
        env["BELT_ANTENNA_DIODE"] = diode
    r = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(CASE)],
                       cwd=tmp_path, capture_output=True, text=True, timeout=600, env=env)
    out = r.stdout + r.stderr
    ant = re.search(r"^BELT_ANTENNA (\d+)$", out, re.M)
    drvs = re.search(r"^BELT_DRVS (\d+)$", out, re.M)
    assert ant and drvs and "[ERROR" not in out, out[-3000:]
    insts = {}
    for name, master, pin, net in re.findall(r"^BELT_INST (\S+) (\S+) (\S+) (\S+)$", out, re.M):
        insts.setdefault(name, (master, {}))[1][pin] = net
    return int(ant.group(1)), insts, int(drvs.group(1)), out


@needs_openroad
def test_long_wire_flagged_and_repaired_with_our_diode(tmp_path, record):
    record(cells=[f"{LIB}__inv_1", DIODE])
    (tmp_path / "check").mkdir()
    n, insts, drvs, out = run_case(tmp_path / "check", LONG)
    assert n == 1 and drvs == 0, out[-3000:]
    # the violation is the met1 side-area ratio on net a, at inv_1's gate
    blocks = re.split(r"^\s*Layer: ", out.split("Net: a", 1)[-1], flags=re.M)[1:]
    viol = [b.split()[0] for b in blocks if "(VIOLATED)" in b.split("[INFO ANT", 1)[0]]
    assert viol == ["met1"], out[-3000:]
    assert "Net: a" in out and "u1/A" in out
    (tmp_path / "repair").mkdir()
    n, insts, drvs, out = run_case(tmp_path / "repair", LONG, diode=DIODE)
    assert n == 0 and drvs == 0, out[-3000:]
    diodes = {k: v for k, v in insts.items() if v[0] == DIODE}
    assert len(diodes) >= 1 and all(v[1] == {"DIODE": "a"} for v in diodes.values()), insts
    assert re.search(r"Inserted [1-9]\d* diodes", out), out[-3000:]


@needs_openroad
def test_short_wire_passes_without_repair(tmp_path):
    n, insts, drvs, out = run_case(tmp_path, SHORT)
    assert n == 0 and drvs == 0, out[-3000:]
    assert [v[0] for v in insts.values()] == [f"{LIB}__inv_1"]


@needs_openroad
def test_drill_lef_without_gate_area_misses_the_violation(tmp_path, record):
    """The LEF with its ANTENNAGATEAREA lines removed: the same long wire passes, so the
    violation above comes from our gate areas."""
    record(drills=1)
    text = LEF.read_text()
    stripped = re.sub(r"(?m)^\s*ANTENNAGATEAREA .*\n", "", text)
    assert stripped != text and not re.search(r"ANTENNAGATEAREA [\d.]+ ;", stripped)
    lef = tmp_path / "no_gate.lef"
    lef.write_text(stripped)
    n, _, drvs, out = run_case(tmp_path, LONG, lef=lef)
    assert n == 0 and drvs == 0, out[-3000:]
