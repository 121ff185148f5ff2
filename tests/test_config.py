"""Config file: values read, kit minimums checked, bad files refused with file:line."""
import re
import subprocess
import sys
from pathlib import Path

import pytest

from belt import config

ROOT = Path(__file__).resolve().parent.parent
CONF = ROOT / "configs" / "sky130.conf"


def belt(*args):
    return subprocess.run([sys.executable, "-m", "belt", *args], cwd=ROOT, capture_output=True,
                          text=True, timeout=60)


def raw_values():
    """The config numbers, read by regex (not by the code under test)."""
    return {k: float(v) for k, v in
            re.findall(r"^(?:int|real)\s+(\w+)\s+(\S+)", CONF.read_text(), re.M)}


def test_values_match_file():
    v, cfg = raw_values(), config.load(CONF)
    assert cfg.lam == v["lambda"] and cfg.p_n_ratio == v["p_n_ratio"]
    for k in ("std_n_width", "std_p_width", "std_n_length", "std_p_length"):
        assert getattr(cfg, k) == v[k]
    assert cfg.um(v["std_n_width"]) == pytest.approx(v["std_n_width"] * v["lambda"] * 1e6)


def test_report_is_committed_and_current(tmp_path):
    """`make config` output: the committed report equals a fresh one."""
    out = tmp_path / "config_check.md"
    r = belt("config", "--check", "-c", "configs/sky130.conf", "-o", str(out))
    assert r.returncode == 0, r.stderr
    text = out.read_text()
    v = raw_values()
    assert f"Wn = {v['std_n_width'] * v['lambda'] * 1e6:.3f} um" in text
    assert f"Wp = {v['std_p_width'] * v['lambda'] * 1e6:.3f} um" in text
    assert "FAIL" not in text
    assert (ROOT / "reports" / "config_check.md").read_text() == text


BAD = [  # file, message fragment, location after the path
    ("missing_key", "missing key(s): p_n_ratio", ""),
    ("not_number", "`1.5x` is not a valid real for p_n_ratio", ":8:16"),
    ("below_min", "std_n_width = 0.300 um is below the kit minimum W 0.36 um", ":6"),
    ("short_length", "std_p_length = 0.075 um is below the kit minimum L 0.15 um", ":5"),
    ("int_as_real", "std_n_width must be an int", ":6:1"),
    ("duplicate_key", "std_p_width given twice", ":5:1"),
    ("negative", "weak_to_strong_ratio must be positive", ":9:27"),
    ("bad_lambda", "lambda 75.0 m is not a plausible length", ":3"),
    ("two_fields", "expected `type key value`", ":7:1"),
]


def test_every_bad_config_is_listed():
    assert {p.stem for p in (ROOT / "tests/cases/config").glob("*.conf")} == {b[0] for b in BAD}


@pytest.mark.parametrize("name,fragment,where", BAD, ids=[b[0] for b in BAD])
def test_bad_config(tmp_path, name, fragment, where):
    path = f"tests/cases/config/{name}.conf"
    out = tmp_path / "report.md"
    r = belt("config", "--check", "-c", path, "-o", str(out))
    assert r.returncode == 2 and r.stdout == "" and "Traceback" not in r.stderr
    assert r.stderr.startswith(f"{path}{where}: error: ") and fragment in r.stderr, r.stderr
    assert not out.exists()
    # the netlister refuses the same config
    r = belt("netlist", "cells/belt.prs", "-c", path, "-o", str(tmp_path / "x.cdl"))
    assert r.returncode == 2 and fragment in r.stderr and not (tmp_path / "x.cdl").exists()


def test_unknown_library_height_is_a_clear_error(tmp_path):
    """BELT_LIB selects the row height (16t, 18t); anything else stops every command with one
    line naming the variable and the value, and writes nothing."""
    import os
    out = tmp_path / "x.cdl"
    r = subprocess.run([sys.executable, "-m", "belt", "netlist", "-o", str(out)], cwd=ROOT,
                       capture_output=True, text=True, env=dict(os.environ, BELT_LIB="20t"))
    assert r.returncode == 2 and "Traceback" not in r.stderr and not out.exists()
    assert r.stderr.strip() == "BELT_LIB: error: unknown library height '20t' (one of 16t, 18t)"
