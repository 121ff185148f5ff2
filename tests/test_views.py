"""Release views in the tools a user runs: Yosys reads the models with plain `read_verilog`, the
black-box stubs with `read_verilog -lib` and every Liberty with `read_liberty -lib`; the
black-box file regenerates and has every cell; OpenSTA `report_power` runs on every corner
Liberty in lib/ (a clock tree and a data path, tests/cases/power) with a positive total and no
warning. Drills: an unguarded specify block stops Yosys; an old-style power template stops
report_power."""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from belt import LIBRARY, height_file

ROOT = Path(__file__).resolve().parent.parent
LIB = LIBRARY
MODELS = ROOT / "lib" / f"{LIB}.v"
BLACKBOX = ROOT / "lib" / f"{LIB}__blackbox.v"
LEF = ROOT / "lib" / f"{LIB}.lef"
LIBERTY = sorted((ROOT / "lib").glob(f"{LIBRARY}__*.lib"))
POWER = ROOT / "tests" / "cases" / "power"
POWER_V = POWER / height_file("belt_power.v")

needs_yosys = pytest.mark.skipif(not shutil.which("yosys"), reason="yosys missing")
needs_sta = pytest.mark.skipif(not shutil.which("sta"), reason="OpenSTA missing")


def yosys(script, tmp):
    """Run a Yosys script; (ok, log). ok needs exit 0, no ERROR line and the end marker."""
    (tmp / "y.ys").write_text(script + "\nlog BELT_YOSYS_DONE\n")
    p = subprocess.run(["yosys", "-s", str(tmp / "y.ys")], capture_output=True, text=True,
                       timeout=120)
    log = p.stdout + p.stderr
    ok = p.returncode == 0 and "BELT_YOSYS_DONE" in log and not re.search(r"ERROR", log)
    return ok, log


def modules(log):
    return set(re.findall(rf"Generating RTLIL representation for module `\\({LIB}__\w+)'", log))


def lef_macros():
    return set(re.findall(r"^MACRO (\S+)", LEF.read_text(), re.M))


def test_blackbox_regenerates_and_has_every_cell(tmp_path):
    out = tmp_path / "bb.v"
    r = subprocess.run([sys.executable, "-m", "belt", "verilog", "--blackbox", "-o", str(out)],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    assert out.read_text() == BLACKBOX.read_text()
    text = BLACKBOX.read_text()
    mods = re.findall(r"^\(\* blackbox \*\)\nmodule (\S+) \(", text, re.M)
    assert set(mods) == lef_macros() and len(mods) == len(set(mods))
    assert "assign" not in text and "specify" not in text and " buf " not in text


@needs_yosys
def test_yosys_reads_models_blackbox_and_liberty(tmp_path, record):
    ok, log = yosys(f"read_verilog {MODELS}", tmp_path)
    assert ok, log[-2000:]
    assert modules(log) == lef_macros()
    ok, log = yosys(f"read_verilog -lib {BLACKBOX}", tmp_path)
    assert ok, log[-2000:]
    assert modules(log) == lef_macros()
    ok, log = yosys(f"read_verilog -DUSE_POWER_PINS {MODELS}\n"
                    f"read_verilog -lib -overwrite -DUSE_POWER_PINS {BLACKBOX}", tmp_path)
    assert ok, log[-2000:]
    assert LIBERTY
    for lib in LIBERTY:
        ok, log = yosys(f"read_liberty -lib {lib}", tmp_path)
        assert ok, (lib.name, log[-2000:])
    record(cells=sorted(lef_macros()))


@needs_yosys
def test_drill_unguarded_specify_stops_yosys(tmp_path, record):
    """The guard is what lets Yosys read the models: remove it and plain read_verilog fails."""
    record(drills=1)
    text = MODELS.read_text()
    assert text.count("`ifndef SYNTHESIS\n    specify") >= 16
    bad = tmp_path / "bad.v"
    bad.write_text(text.replace("`ifndef SYNTHESIS\n    specify", "    specify")
                   .replace("    endspecify\n`endif", "    endspecify"))
    ok, log = yosys(f"read_verilog {bad}", tmp_path)
    assert not ok and "syntax error" in log
    ok, log = yosys(f"read_verilog -specify {bad}", tmp_path)   # -specify parses the paths
    assert ok, log[-2000:]


POWER_TCL = """read_liberty {lib}
read_verilog {v}
link_design belt_power
read_sdc {sdc}
report_power -digits 6
puts BELT_STA_DONE
"""


def report_power(lib, tmp):
    """{group: total W} from OpenSTA report_power on the power case, and the log."""
    tcl = tmp / "power.tcl"
    tcl.write_text(POWER_TCL.format(lib=lib, v=POWER_V, sdc=POWER / "belt_power.sdc"))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                       text=True, timeout=120)
    log = p.stdout + p.stderr
    groups = {g: float(t) for g, t in
              re.findall(r"^(\w+)\s+\S+\s+\S+\s+\S+\s+(\S+)\s+[\d.]+%$", log, re.M)}
    return groups, log


@needs_sta
@pytest.mark.parametrize("lib", LIBERTY, ids=[p.stem.split("__")[-1] for p in LIBERTY])
def test_report_power_every_corner(lib, tmp_path, record):
    groups, log = report_power(lib, tmp_path)
    assert "BELT_STA_DONE" in log, log
    assert not re.search(r"^(Warning|Error|Critical)", log, re.M), log
    assert {"Combinational", "Clock", "Total"} <= set(groups), log
    total = groups["Total"]
    assert math.isfinite(total) and total > 0
    assert groups["Clock"] > 0 and groups["Combinational"] > 0
    assert total == pytest.approx(sum(v for g, v in groups.items() if g != "Total"), rel=1e-3)
    record(cells=re.findall(rf"({LIB}__\w+) \w+ \(", POWER_V.read_text()))


@needs_sta
def test_drill_old_power_template_is_caught(tmp_path, record):
    """A power template on input_net_transition makes report_power fail."""
    record(drills=1)
    lib = LIBERTY[0]
    text = lib.read_text()
    bad = re.sub(r"(power_lut_template \(\S+\) \{\s*variable_1 : )input_transition_time",
                 r"\1input_net_transition", text)
    assert bad != text
    (tmp_path / lib.name).write_text(bad)
    groups, log = report_power(tmp_path / lib.name, tmp_path)
    assert re.search(r"^(Warning|Error|Critical)", log, re.M) or "Total" not in groups
