"""Limits from experiments in the same run, not from the constants that drew them: the latch-up
span measured with Magic drc(full) against the block flow's tap spacing and the README; the
README's Template numbers against the freshly built GDS and the committed LEF. Drills: a GDS or
LEF off the README is caught here; LU_SPAN, the nwell edge in rules.py and the README's statements
moved are patch drills (tests/drills/)."""
import re
import shutil
import subprocess
import sys

import pytest

from belt import LIBRARY, limits, signoff
from conftest import shared

needs_magic = pytest.mark.skipif(not shutil.which("magic"), reason="magic missing")


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    def build(out):
        r = subprocess.run([sys.executable, "-m", "belt", "layout", "-o", str(out)],
                           cwd=limits.ROOT, capture_output=True, text=True)
        assert r.returncode == 0, r.stderr
        return out / f"{LIBRARY}.gds"
    return shared(tmp_path_factory, "gds", build)


@pytest.fixture(scope="module")
def lu(gds, tmp_path_factory):
    return shared(tmp_path_factory, "latch_up", lambda work: limits.latch_up(gds, work))


@needs_magic
def test_tap_spacing_within_the_measured_latch_up_span(lu, record):
    print(f"latch-up: clean up to {lu.clean_sites} sites ({lu.clean_um} um), fails at "
          f"{lu.fail_sites} sites ({lu.fail_um} um): {sorted(lu.rules)}; {lu.runs} Magic runs")
    bad = limits.tap_spacing_problems(lu)
    record(errors=len(bad))
    assert any("(LU.2)" in r for r in lu.rules) and any("(LU.3)" in r for r in lu.rules)
    assert lu.fail_sites == lu.clean_sites + 1
    assert bad == [], bad


def test_template_numbers_read_back_from_gds_and_lef(gds, record):
    bad, checked = limits.template_problems(gds)
    record(cells=checked, errors=len(bad), check="template read-back (GDS, LEF)", covered=checked)
    assert signoff.coverage_gaps({"-": checked}, corners=None) == []
    assert bad == [], "\n".join(bad)


def test_drill_template_gds_lef(gds, tmp_path, record):
    """Data drills: a damaged copy of the built GDS and of the committed LEF (the README and
    source faults are patch drills in tests/drills/)."""
    record(drills=1)
    import klayout.db as db
    # one cell's nwell drawn 0.05 higher in the GDS
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(f"{LIBRARY}__inv_4")
    nw = ly.layer(64, 20)
    reg = db.Region(cell.shapes(nw))
    assert not reg.is_empty()
    cell.shapes(nw).clear()
    cell.shapes(nw).insert(reg - db.Region(db.Box(-1000, 2400, 10000, 2460)))
    ly.write(str(tmp_path / "bad.gds"))
    bad, _ = limits.template_problems(tmp_path / "bad.gds")
    assert len(bad) == 1 and bad[0].startswith(f"{LIBRARY}__inv_4: GDS nwell bottom edge"), bad
    # one LEF pin moved by 0.1 off the pin grid
    lef = limits.LEF.read_text()
    i = lef.index(f"MACRO {LIBRARY}__buf_8")
    m = re.compile(r"RECT ([\d.]+) ").search(lef, lef.index("LAYER li1", i))
    x = float(m.group(1))
    (tmp_path / "bad.lef").write_text(lef[:m.start(1)] + f"{x + 0.1:.3f}" + lef[m.end(1):])
    bad, _ = limits.template_problems(gds, lef=tmp_path / "bad.lef")
    assert len(bad) == 1 and "LEF pin" in bad[0] and "buf_8" in bad[0], bad
