"""DRC runners: test layouts, damage in a test layout's cell reaching every layout using it, the
full library DRC. (Spacing faults of the generator are patch drills: tests/drills/layout-*.patch.)"""
import itertools
import shutil

import klayout.db as db
import pytest

from belt import BUILD, LIBRARY, REPORTS, ROOT, verify
from belt.rules import TEMPLATE
from belt.errors import BeltError

HD = "sky130_fd_sc_hd__"
TAP = HD + "tapvpwrvgnd_1"
CELLS = [HD + "inv_1", HD + "inv_4", HD + "buf_2"]
tools = pytest.mark.skipif(not (shutil.which("magic") and shutil.which("klayout")),
                           reason="magic/klayout not on PATH")


@pytest.mark.parametrize("n", range(1, 8))
def test_pair_walk_covers_every_ordered_pair(n):
    w = verify.pair_walk(n)
    assert len(w) == n * n + 1
    assert set(zip(w, w[1:])) == set(itertools.product(range(n), repeat=2))


def test_array_segments_keep_every_pair_and_the_span(tmp_path):
    gds = tmp_path / "t.gds"
    tops = verify.test_layouts(verify.kit_hd_gds(), CELLS, TAP, 2.72, gds, span=5.0, block=2)
    ly = db.Layout()
    ly.read(str(gds))
    pairs, dbu = {False: set(), True: set()}, ly.dbu
    for t in tops:
        if not t.startswith("ARRAY_"):
            continue
        rows = {}
        for inst in ly.cell(t).each_inst():
            rows.setdefault((inst.trans.disp.y, inst.trans.is_mirror()), []).append(
                (inst.trans.disp.x, inst.cell.name))
        for key, row in rows.items():
            names = [n for _, n in sorted(row)]
            assert names[0] == names[-1] == TAP
            inner = names[1:-1]
            assert TAP not in inner
            width = sum(verify._pr_box(ly, ly.cell(n), 2.72).width() for n in inner) * dbu
            assert width <= 5.0 + 1e-9
            pairs[key[1]] |= set(zip(inner, inner[1:]))
    assert pairs[False] == pairs[True] == set(itertools.product(CELLS, repeat=2))
    assert f"T_{CELLS[0]}" in tops


def test_wrong_row_height_is_a_belt_error(tmp_path):
    with pytest.raises(BeltError, match="row height"):
        verify.test_layouts(verify.kit_hd_gds(), CELLS, TAP, 5.44, tmp_path / "t.gds")


@tools
def test_damage_inside_a_cell_reaches_every_layout_using_it(tmp_path):
    gds = tmp_path / "t.gds"
    tops = verify.test_layouts(verify.kit_hd_gds(), CELLS, TAP, 2.72, gds, block=1)
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(CELLS[1])
    li = ly.layer(67, 20)
    c.shapes(li).insert(db.DBox(0.5, 1.2, 0.8, 1.5))      # 0.10 um from the next one
    c.shapes(li).insert(db.DBox(0.9, 1.2, 1.2, 1.5))
    ly.write(str(gds))
    res = verify.run_drc(gds, tops, tmp_path / "drc", jobs=4)
    uses = {t for t in tops if CELLS[1] in {ly.cell(i).name for i in ly.cell(t).called_cells()}}
    assert uses and len(uses) < len(tops)
    for t in tops:
        for tool in ("magic", "klayout"):
            assert (res[t][tool]["count"] > 0) == (t in uses), (t, tool, res[t][tool])


@tools
def test_magic_without_a_count_is_a_failure(tmp_path):
    gds = tmp_path / "t.gds"
    verify.test_layouts(verify.kit_hd_gds(), CELLS[:1], TAP, 2.72, gds)
    with pytest.raises(BeltError, match="no DRC count"):
        verify.magic_drc(gds, ["NO_SUCH_TOP"], tmp_path)


@tools
def test_full_library_drc_is_clean(tmp_path, record):
    from belt import cells
    cells.build_library(tmp_path / "gds")
    gds = tmp_path / "gds" / f"{LIBRARY}.gds"
    problems, text = verify.check_library(gds, f"{LIBRARY}__tap", TEMPLATE.ROW_H, tmp_path / "drc",
                                          tmp_path / "png")
    names = verify.library_cells(gds, LIBRARY + "__")
    record(cells=names, errors=len(problems), check="DRC (Magic, KLayout)", covered=names)
    assert problems == []
    # the committed report is this run's, word for word (`make drc` writes it)
    # (but for where the pictures went: build/png there)
    assert text.replace(str(tmp_path / "png"), f"{BUILD.relative_to(ROOT)}/png") == \
        (REPORTS / "drc.md").read_text(), "run `make drc`"

    assert len(names) >= 13
    for n in names:
        assert f"| {n} (" in text
        assert (tmp_path / "png" / f"{n}.png").stat().st_size > 1000
    assert "## Wall times" not in text and "| DRC," not in text  # run times go to build/timing


@tools
def test_lone_cell_check_allows_only_tap_rules(tmp_path):
    """A kit cell alone fails only the tap rules; with its nwell cut back to 0.10 um inside the
    cell boundary (pdiff then 0.085 um from the nwell edge) it fails diff/tap.8 as well."""
    ly = db.Layout()
    ly.read(str(verify.kit_hd_gds()))
    c = ly.cell(CELLS[1])
    cut = ly.create_cell("CUT")
    for li in ly.layer_indexes():
        cut.shapes(li).insert(c.shapes(li))
    nw = ly.layer(64, 20)
    r = db.Region(cut.shapes(nw)) & db.Region(c.bbox_per_layer(ly.layer(236, 0)).enlarged(-100, 0))
    cut.shapes(nw).clear()
    cut.shapes(nw).insert(r)
    ly.write(str(tmp_path / "cut.gds"))
    res = verify.magic_drc(tmp_path / "cut.gds", [CELLS[1], "CUT"], tmp_path)
    other = {t: [w for w, n in res[t]["why"].items()
                 if n and not any(f"({k})" in w for k in verify.TAP_RULES)] for t in res}
    assert res[CELLS[1]]["count"] > 0 and other[CELLS[1]] == []
    assert any("diff/tap.8" in w for w in other["CUT"])
