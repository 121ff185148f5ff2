"""Clock buffers clkbuf_4/8/16: the spec holds the sizing search's winners, the CDL has their
sizes, the layouts pass DRC and LVS, and the extracted cells buffer with balanced edges."""
import re
import shutil
from pathlib import Path

import pytest

from belt import LIBRARY, SPEC, cells, config, extract, lvs, netcheck, sizing, spec, verify
from belt.rules import TEMPLATE

ROOT = Path(__file__).resolve().parent.parent
CONF = ROOT / "configs" / "sky130.conf"
CDL = ROOT / "lib" / f"{LIBRARY}.cdl"
DRIVES = (4, 8, 16)
NAMES = [f"{LIBRARY}__clkbuf_{d}" for d in DRIVES]
tools = pytest.mark.skipif(not all(shutil.which(t) for t in ("magic", "netgen", "klayout",
                                                             "ngspice")),
                           reason="magic/netgen/klayout/ngspice not on PATH")


def spec_lines():
    out = {}
    for line in SPEC.read_text().splitlines():
        m = re.match(r"\s*(clkbuf_\d+)\s*:\s*(.*?)\s*(#.*)?$", line)
        if m:
            out[m.group(1)] = m.group(2)
    return out


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    """Only the clkbuf cells (and the physical cells, tap among them) from the real spec lines."""
    d = tmp_path_factory.mktemp("clkbuf")
    s = d / "clkbuf.prs"
    s.write_text("".join(f"{k} : {v}\n" for k, v in spec_lines().items()))
    cells.build_library(d / "gds", spec=s)
    return d / "gds" / f"{LIBRARY}.gds"


@pytest.mark.parametrize("drive", DRIVES)
def test_spec_holds_the_winner(drive):
    assert spec_lines()[f"clkbuf_{drive}"] == sizing.chosen(drive).spec_rules()


@pytest.mark.parametrize("drive", DRIVES)
def test_cdl_has_winner_sizes(drive):
    c = sizing.chosen(drive)
    block = re.search(rf"(?ms)^\.subckt {LIBRARY}__clkbuf_{drive} (.*?)^\.ends", CDL.read_text())
    assert block, f"clkbuf_{drive} missing from {CDL}"
    header, *cards = [ln for ln in block.group(1).splitlines() if ln and not ln.startswith("*")]
    assert header.split() == ["A", "X", "VPWR", "VGND", "VPB", "VNB"]
    got = {}
    for card in cards:
        _, d, g, s, b, model, *kv = card.split()
        p = dict(x.split("=") for x in kv)
        got[(g, "n" if "nfet" in model else "p")] = (d, float(p["w"]), int(p["nf"]))
    want, inp = {}, "A"
    for i, (nf, fn, fp) in enumerate(c.widths()):
        out = "X" if i == c.stages - 1 else f"n{i + 1}"
        want[(inp, "n")] = (out, round(nf * fn, 4), nf)
        want[(inp, "p")] = (out, round(nf * fp, 4), nf)
        inp = out
    assert {k: (d, round(w, 4), nf) for k, (d, w, nf) in got.items()} == want
    assert c.stages % 2 == 0


def test_cdl_matches_spec_independent_check():
    n, bad = netcheck.check(str(SPEC), str(CDL), str(CONF))
    assert not bad and n >= len(DRIVES)


def test_spec_parses_as_buffers():
    cfg = config.load(CONF)
    parsed = {c.short: c for c in spec.parse_file(SPEC, cfg)}
    for d in DRIVES:
        c = parsed[f"clkbuf_{d}"]
        assert list(c.inputs) == ["A"] and list(c.outputs) == ["X"]


@tools
def test_lvs_passes(gds, tmp_path):
    results, _ = lvs.run_lvs(gds, CDL, NAMES, tmp_path / "lvs")
    assert [r["cell"] for r in results if r["ok"]] == NAMES, results


@tools
def test_drc_clean(gds, tmp_path):
    problems, text = verify.check_library(gds, f"{LIBRARY}__tap", TEMPLATE.ROW_H, tmp_path / "drc",
                                          tmp_path / "png", NAMES)
    assert problems == []
    for n in NAMES:   # the report has a zero Magic and KLayout count for each tapped cell
        assert re.search(rf"^\| {n} \([\d.]+\) \| 0 \| 0 \|", text, re.M), text


@tools
def test_extracted_cells_buffer_balanced(gds, tmp_path):
    ext = extract.extract_cells(gds, NAMES, "c", tmp_path / "ext")
    for d, n in zip(DRIVES, NAMES):
        # on the search's bench: d x 10 fF, or the rated load d x 50 fF for drives >= 8
        r = sizing.simulate({n: (ext[n][0], n)}, None, tmp_path / f"sim{d}", jobs=1,
                            bench=sizing.bench_for(f"clkbuf_{d}"))[n]
        # Load.reduce already raised if X did not follow A; a real, finite, balanced delay:
        assert 20e-12 < r["tplh"] < 1e-9 and 20e-12 < r["tphl"] < 1e-9
        assert r["skew"] <= sizing.BALANCE and r["rf"] <= sizing.BALANCE, (n, r)
