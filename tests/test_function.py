"""Issue 8 item 4: ngspice on the Magic-extracted (C-only parasitic) netlist of every logic and tie
cell gives the function of its Verilog model at tt and ss; tie outputs within 1 % of their rail.
Sequential cells (flip-flops, clock gates) follow a clocked step sequence (signoff.SEQ_STEPS), and
hold their state 1 ms with the clock stopped low or high (signoff.retention)."""
import re
import shutil
from pathlib import Path

import pytest

from belt import LIBRARY, SPEC, cells, config, extract, signoff, spec, views
from belt import characterize as ch
from conftest import shared

ROOT = Path(__file__).resolve().parent.parent
CDL = ROOT / "lib" / f"{LIBRARY}.cdl"
LIBV = ROOT / "lib" / f"{LIBRARY}.v"

pytestmark = pytest.mark.skipif(bool(signoff.tools_missing("magic", "ngspice", "iverilog", "vvp")),
                                reason="magic/ngspice/iverilog not on PATH")


@pytest.fixture(scope="module")
def pins():
    return signoff.cell_pins(CDL)


@pytest.fixture(scope="module")
def seqs():
    """{cell: SEQ_STEPS} for the library's sequential cells."""
    scells = spec.parse_file(SPEC, config.load(ROOT / "configs/sky130.conf"))
    return {c.name: signoff.SEQ_STEPS for c in scells if views.is_sequential(c)}


@pytest.fixture(scope="module")
def netlists(tmp_path_factory, pins):
    """Built and extracted once per test run (xdist workers share it)."""
    def make(d):
        cells.build_library(d / "gds")
        ext = extract.extract_cells(d / "gds" / f"{LIBRARY}.gds", list(pins), mode="c",
                                    out_dir=d / "ext")
        return {c: v[0] for c, v in ext.items()}
    return shared(tmp_path_factory, "function_netlists", make)


@pytest.fixture(scope="module")
def levels(tmp_path_factory, netlists, pins, seqs):
    return shared(tmp_path_factory, "function_levels", lambda d: {
        k: signoff.spice_levels(netlists, pins, c, d / k, seqs) for k, c in ch.CORNERS.items()})


@pytest.fixture(scope="module")
def truth(tmp_path_factory, pins, seqs):
    return signoff.known_from(signoff.verilog_truth(LIBV, pins, tmp_path_factory.mktemp("iverilog"),
                                                    seqs))


def test_every_logic_and_tie_cell_is_covered(pins, netlists, truth):
    short = {c.split("__")[1] for c in pins}
    spec = {l.split(":")[0].strip() for l in SPEC.read_text().splitlines()
            if l.split("#")[0].strip()}
    assert spec | {"tiehi", "tielo"} <= short
    assert set(truth) == set(pins)
    for c, path in netlists.items():        # C-only extraction: caps, no resistors
        text = path.read_text()
        assert re.search(r"(?m)^C\d+ ", text) and not re.search(r"(?m)^R\d+ ", text), c


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_extracted_function_matches_verilog(levels, truth, corner, record, seqs):
    vdd = ch.CORNERS[corner].vdd
    bad = signoff.mismatches(levels[corner], truth, vdd)
    n = sum(len(v) for v in levels[corner].values())
    record(cells=levels[corner], errors=len(bad))
    assert n >= 2 * 16 + 2 and bad == []
    for c in seqs:       # the sequence is compared from its second step on (state known)
        assert len(truth[c]) >= len(signoff.SEQ_STEPS) - 2, c


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_tie_cells_at_the_rails(levels, corner):
    vdd = ch.CORNERS[corner].vdd
    hi = levels[corner][f"{LIBRARY}__tiehi"][""]["HI"]
    lo = levels[corner][f"{LIBRARY}__tielo"][""]["LO"]
    assert abs(hi - vdd) <= 0.01 * vdd and abs(lo) <= 0.01 * vdd, (hi, lo)


@pytest.mark.only16t    # no sequential cell at 18 tracks
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_sequential_cells_hold_their_state(netlists, pins, seqs, corner, tmp_path, record):
    """Each flip-flop and clock gate set to 0 and 1, then held 1 ms with the clock low and high
    and the data flipped: the output is the model's (within 1 % of the rail) at the end."""
    seq = {c: netlists[c] for c in seqs}
    bad = signoff.retention(seq, pins, ch.CORNERS[corner], tmp_path, LIBV)
    record(cells=list(seq), errors=len(bad))
    assert len(seq) >= 5 and bad == []


def test_drill_damaged_model_is_caught(levels, pins, tmp_path, record):
    """buf_8's model made inverting: the same simulated levels now mismatch buf_8, only it."""
    head, rest = LIBV.read_text().split(f"module {LIBRARY}__buf_8 ", 1)
    body, tail = rest.split("endmodule", 1)
    assert body.count("not g_X (f_X, n1);") == 1
    bad = tmp_path / "bad.v"
    bad.write_text(head + f"module {LIBRARY}__buf_8 " + body.replace("not g_X", "buf g_X")
                   + "endmodule" + tail)
    found = signoff.mismatches(levels["tt"], signoff.verilog_truth(bad, pins, tmp_path), 1.8)
    record(drills=1)
    assert {(c, v) for c, v, *_ in found} == {(f"{LIBRARY}__buf_8", "0"), (f"{LIBRARY}__buf_8", "1")}
