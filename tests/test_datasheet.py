"""Datasheets: the committed pages regenerate, their FO4 agrees with the Liberty tables, the P/N
read from the extracted layout is the spec's, and the kit cell beside each is the nearest."""
import re
import shutil

import pytest

from belt import cell_name, datasheet as ds
from belt.liberty import CONFIG, SPEC, lib_arcs, lib_path, read_liberty
from belt.config import load
from belt.spec import parse_file

needs_sim = pytest.mark.skipif(not all(shutil.which(t) for t in ("magic", "ngspice")),
                               reason="magic or ngspice missing")


@pytest.fixture(scope="module")
def fo4():
    return ds.fo4_data()


@needs_sim
def test_committed_datasheets_regenerate(tmp_path):
    ds.write_datasheets(tmp_path, pictures=False)
    made = sorted(p.name for p in tmp_path.glob("*.md"))
    assert made == sorted(p.name for p in ds.DOCS.glob("*.md"))
    for name in made:
        assert (tmp_path / name).read_text() == (ds.DOCS / name).read_text(), \
            f"docs/datasheets/{name} is stale: run `make datasheets`"


def test_every_logic_cell_has_a_page_and_a_small_picture():
    from belt import seqchar
    for sc in parse_file(str(SPEC), load(str(CONFIG))):
        page = (ds.DOCS / f"{sc.short}.md").read_text()
        assert f"![layout of {sc.short}]({sc.short}.png)" in page
        png = ds.DOCS / f"{sc.short}.png"
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 2000 < png.stat().st_size < 50_000
        words = (("## Pins", "## Timing", "**tt**", "**ss**", "## Energy", "seq_vs_kit",
                  "Leakage per input state", "Worst state at tt", "Worst state at ss")
                 if seqchar.handles(sc) else
                 ("## Pins", "## FO4", "**tt**", "**ss**", "Balance target", "## Energy",
                  "## Leakage", "when !A", "when A", "worst"))
        for word in words:
            assert word in page, (sc.short, word)
        if seqchar.handles(sc):          # every `when` state of the tt file is listed
            lib = read_liberty(lib_path("tt").read_text())
            cell = next(g for g in lib.find("cell") if g.args[0] == sc.name)
            for g in cell.find("leakage_power"):
                assert f"| `{g.attrs['when'].strip(chr(34))}` |" in page, (sc.short, g.attrs)
        if sc.short.startswith(("dfxtp", "dlclkp")):
            assert "setup_rising" in page and "hold_rising" in page


@needs_sim
def test_fo4_agrees_with_the_liberty_tables(fo4):
    """An independent bench (real waveforms, loads of real cells) against the NLDM tables."""
    scells, sim, _, res, _ = fo4
    for corner in ("tt", "ss"):
        arcs = lib_arcs(read_liberty(lib_path(corner).read_text()))
        for sc in scells:
            c = sim[sc.name]
            r = res[corner][(c.label, "fo4")]
            pred = ds.fo4_from_tables(arcs[(sc.name, c.outputs[0], "A")], r)
            assert pred == pytest.approx(r["fo4"], rel=0.10), (corner, sc.short)


@needs_sim
def test_pn_on_the_layout_is_the_spec_and_kit_is_nearest(fo4):
    scells, sim, pairs, _, widths = fo4
    for sc in scells:
        out = sc.outputs[0]
        on = [d for d in sc.devices if out in (d.drain, d.source)]
        wn = sum(d.w for d in on if d.type == "n")
        wp = sum(d.w for d in on if d.type == "p")
        got_n, got_p = widths[sc.name]
        assert (got_n, got_p) == (pytest.approx(wn, abs=1e-3), pytest.approx(wp, abs=1e-3)), sc.short
        page = (ds.DOCS / f"{sc.short}.md").read_text()
        assert re.search(rf"= \*\*{wp / wn:.2f}\*\*", page), sc.short
    for ours, kit in pairs:
        f, d = ours.kind
        assert kit.kind[0] == f and kit.subckt.startswith("sky130_fd_sc_hd__")
        assert kit.subckt.endswith(f"_{kit.kind[1]}")
        assert cell_name(ours.label) == ours.subckt
