"""OpenROAD repair_design with our buffers (belt.block.repair_case), at every corner Liberty of
the library at once: a net with about 1 pF of pin load and a net with fan-out 64
(tests/cases/repair) start with slew, capacitance and fan-out violators and end with none
(report_check_types -violators, parsed) after buffers were inserted; a 1 pF output-port load is
repaired when the library rates a buffer for it. What OpenROAD leaves is exactly what the
committed reports/repair.csv says (`make repair`), and the `repair-*` target rows list it as not
met. Drill (tests/drills/repair-design-dropped.patch): repair.tcl without repair_design fails
test_repair_design_clears_1pF_and_fanout_64 against the committed CSV."""
import csv
import re
import shutil
from pathlib import Path

import pytest

from belt import LIB_KEY, LIBRARY, REPORTS, block

ROOT = Path(__file__).resolve().parent.parent
LIB = LIBRARY
LIBERTY = sorted((ROOT / "lib").glob(f"{LIBRARY}__*.lib"))
BIG, N_BIG = ("inv_16", 28) if LIB_KEY == "16t" else ("inv_20", 17)   # the n_cap loads

pytestmark = pytest.mark.skipif(not shutil.which("openroad"), reason="openroad missing")


def repair(top, tmp):
    """belt.block.repair_case, the log kept in tmp."""
    return block.repair_case(top, tmp)


clean = block.repair_clean


def committed_rows():
    """{(case, check): row} of the committed reports/repair.csv (this library's)."""
    with open(REPORTS / "repair.csv") as f:
        return {(r["cell"], r["check"]): r for r in csv.DictReader(f)}


def max_capacitance():
    """{cell: smallest output-pin max_capacitance over every corner file} (pF) of the buffers
    (buf, clkbuf: repair_design inserts buffers, not inverter pairs)."""
    out = {}
    for lib in LIBERTY:
        parts = re.split(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', lib.read_text(), flags=re.M)
        for name, body in zip(parts[1::2], parts[2::2]):
            caps = [float(v) for v in re.findall(r"max_capacitance\s*:\s*([\d.eE+-]+)", body)]
            if caps and re.search(r"__(clk)?buf_\d+$", name):
                out[name] = min(out.get(name, 1e9), min(caps))
    return out


@pytest.fixture(scope="module")
def cap_fanout(tmp_path_factory):
    return repair("belt_repair", tmp_path_factory.mktemp("repair"))


def test_repair_design_clears_1pF_and_fanout_64(cap_fanout, record):
    r = cap_fanout
    assert r["done"] and not r["errors"], r["errors"]
    # before: the 1 pF net and the fan-out-64 net are violators of each kind
    b = r["before"]
    assert "d_cap/Y" in b["cap"] and "d_fo/Y" in b["fanout"] and "d_cap/Y" in b["fanout"]
    assert "d_cap/Y" in b["slew"]
    # after: none left (or, where OpenROAD leaves some, exactly those in the committed
    # reports/repair.csv, whose `repair` target row then lists them as not met), buffers of our
    # library inserted, every original cell still there
    left_behind(r, "belt_repair")
    assert r["after"]["slew"] == r["after"]["cap"] == []       # the 1 pF net: repaired
    assert r["inserted"] > 0 and r["insts_after"] > r["insts_before"]
    assert r["masters"][BIG] == N_BIG and r["masters"]["inv_1"] >= 64
    kinds = {m.rsplit("_", 1)[0].replace("_hvt", "") for m in r["masters"]}   # hvt twins too
    assert kinds <= {"inv", "buf", "clkbuf", "clkinv"}, kinds
    assert sum(n for m, n in r["masters"].items() if m.startswith("buf")) > 0
    record(cells=[f"{LIB}__{m}" for m in r["masters"]], errors=sum(map(len, r["after"].values())))


def test_repair_design_1pF_port_load(tmp_path, record):
    """inv_1 driving 1 pF on an output port. With a buffer rated for >= 1 pF at every corner
    (per-cell max_capacitance; the 18-track buf_20 and up) repair_design clears
    it. While no buffer is rated for 1 pF (16 tracks: buf_16 0.921 pF), the one violator left
    is the buffer driving the port, by capacitance (and slew)."""
    r = repair("belt_repair_port", tmp_path)
    assert r["done"] and not r["errors"], r["errors"]
    assert r["before"]["cap"] == ["d_port/Y"] and r["inserted"] > 0
    rated = {c: v for c, v in max_capacitance().items() if v >= 1.0}
    record(errors=sum(map(len, r["after"].values())))
    left_behind(r, "belt_repair_port")
    if rated:
        assert clean(r), (r["after"], rated)
    else:
        assert len(r["after"]["cap"]) == 1 and not r["after"]["fanout"], r["after"]
        assert r["after"]["slew"] in ([], r["after"]["cap"]), r["after"]


def left_behind(r, case):
    """The run's violators after repair_design equal the committed reports/repair.csv rows of the
    case (rerun with `make repair`); clean when the CSV says 0."""
    rows = committed_rows()
    for k in block.REPAIR_CHECKS.values():
        row, got = rows[(case, k)], r["after"][k]
        csv_rel = (REPORTS / "repair.csv").relative_to(ROOT)
        assert got == row["pins_after"].split(), (
            f"{case} {k}: {len(got)} violator(s) left after repair_design "
            f"({' '.join(got[:8])}{' ...' if len(got) > 8 else ''}), but the committed {csv_rel} "
            f"says {row['violators_after']} ({row['pins_after'] or 'none'}); rerun `make repair`")
        assert len(r["before"][k]) == int(row["violators_before"]), (case, k)
    if all(int(rows[(case, k)]["violators_after"]) == 0 for k in block.REPAIR_CHECKS.values()):
        assert clean(r), r["after"]

