"""ngspice characterization engine: physics sanity on the library and the kit, error paths."""
import math
import re
from pathlib import Path

import pytest

from belt import characterize as ch, kit_short
from belt.errors import BeltError

CASES = Path(__file__).parent / "cases" / "char_cells.cdl"
TT, SS = ch.CORNERS["tt"], ch.CORNERS["ss"]


@pytest.fixture(scope="session")
def lib():
    """The full library run, both corners, one ngspice session each (cached under build/char)."""
    jobs, pairs = ch.library_jobs()
    return ch.run_corners([TT, SS], jobs, cache=True), pairs


def res(lib, corner, label, bench=ch.FO4()):
    return lib[0][corner].results[(label, bench.name)]


def family(lib, f, hvt=False):
    """Our cells of one family by drive: the standard ones, or the hvt variants."""
    return sorted((o for o, _ in lib[1] if o.kind[0] == f and ("_hvt_" in o.label) == hvt),
                  key=lambda c: c.kind[1])


def test_stage_count_and_fo4_window():
    """fo4_bench: 1 ns per edge up to two stages, 2 ns for a 4-stage chain (tests/cases)."""
    cells = {c.label: c for c in ch.our_cells()}
    assert [ch.stage_count(cells[c]) for c in ("inv_4", "buf_4", "clkbuf_hvt_16")] == [1, 2, 2]
    assert ch.fo4_bench(cells["buf_16"]) == ch.FO4() and ch.FO4().half == 1e-9
    chain = ch.cells_from(Path(__file__).parent / "cases" / "chain4.cdl", ["chain4"])[0]
    assert ch.stage_count(chain) == 4 and ch.fo4_bench(chain).half == 2e-9


def test_library_and_kit_sets(lib):
    ours = {o.label for o, _ in lib[1]}
    spec = {f"inv_{k}" for k in (1, 2, 4, 8, 12, 16)} | {f"buf_{k}" for k in (2, 4, 8, 12, 16)}
    assert spec | {"clkinv_4", "clkinv_8"} <= ours
    for o, k in lib[1]:
        assert k is not None and k.kind[0] == o.kind[0] and k.label == "hd:" + kit_short(o.label)


def test_all_numbers_physical(lib, record):
    record(cells=[o.subckt for o, _ in lib[1]])
    for cname in ("tt", "ss"):
        v = ch.CORNERS[cname].vdd
        for (label, bench), r in lib[0][cname].results.items():
            assert all(math.isfinite(x) for x in r.values()), (label, bench)
            if bench in (ch.LeakLow.name, ch.LeakHigh().name):   # leakage: one number
                assert r["leak"] > 0, label
                continue
            assert 5e-12 < r["tplh"] < 1e-9 and 5e-12 < r["tphl"] < 1e-9, (label, bench, r)
            assert 2e-12 < r["trise"] < 1e-9 and 2e-12 < r["tfall"] < 1e-9
            assert 0.5e-15 < r["cin"] < 100e-15
            assert r["energy"] > 0
            if bench == ch.FIXED.name:
                # a cell cannot draw less than the energy to charge its load: C V^2 per rise
                assert r["e_rise"] > ch.FIXED.cload * v * v, (label, r["e_rise"])


HEAVY = ch.Load(slew=60e-12, cload=100e-15, half=4e-9)


@pytest.fixture(scope="session")
def heavy():
    """Our cells into a heavy fixed load (100 fF, FO11 of buf_16), one session per corner."""
    jobs = [(c, HEAVY) for c in ch.our_cells()]
    return ch.run_corners([TT, SS], jobs, cache=True, root=ch.BUILD / "test_heavy")


@pytest.mark.parametrize("hvt", [False, True])
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("f", ["inv", "buf", "clkinv", "clkbuf"])
def test_delay_falls_as_drive_rises_at_fixed_load(lib, heavy, corner, f, hvt):
    cells = family(lib, f, hvt)
    d = [heavy[corner].results[(c.label, HEAVY.name)]["fo4"] for c in cells]
    assert len(d) >= 2 and all(a > b for a, b in zip(d, d[1:])), d


def test_inverters_faster_with_drive_even_at_light_load(lib):
    """Single-stage cells win at the report's 20 fF too (a buffer need not: its first stage)."""
    for corner in ("tt", "ss"):
        d = [res(lib, corner, c.label, ch.FIXED)["fo4"] for c in family(lib, "inv")]
        assert all(a > b for a, b in zip(d, d[1:])), d


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_fo4_nearly_drive_independent(lib, corner):
    """FO4 of a scaled inverter depends on the ratios, not the size: inv_2 within 15 % of inv_1."""
    a, b = res(lib, corner, "inv_1")["fo4"], res(lib, corner, "inv_2")["fo4"]
    assert abs(b / a - 1) < 0.15, (a, b)


def test_ss_slower_than_tt(lib):
    for (label, bench), r in lib[0]["tt"].results.items():
        s = lib[0]["ss"].results[(label, bench)]
        if bench in (ch.LeakLow.name, ch.LeakHigh().name):   # no delay (ss: hotter)
            continue
        assert s["fo4"] > 1.1 * r["fo4"], (label, bench, r["fo4"], s["fo4"])


def test_cin_and_energy_scale_with_drive(lib):
    """Input capacitance and FO4 energy scale with the inverter's gate width (N + P, from the
    sizing winners the spec holds; the rated drives >= 8 have P/N 2.5, the small ones 1.5)."""
    from belt import sizing
    inv = {c.kind[1]: res(lib, "tt", c.label) for c in family(lib, "inv")}
    width = {k: sum(n + p for _, n, p in sizing.CELL_WINNERS[f"inv_{k}"]) for k in inv}
    for k in (4, 8, 16):
        assert inv[k]["cin"] / inv[2]["cin"] == pytest.approx(width[k] / width[2], rel=0.1)
        assert inv[k]["energy"] / inv[2]["energy"] == pytest.approx(width[k] / width[2], rel=0.1)


def test_kit_inv_1_matches_independent_figure(lib):
    """notes/ngspice.md measured the kit inv_1 FO4 from its CDL at 83 ps (tt): within 10 %."""
    assert res(lib, "tt", "hd:inv_1")["fo4"] == pytest.approx(83e-12, rel=0.10)


def test_report_states_recipe(lib):
    md, text = ch.report(lib[0]["tt"], lib[1], "belt char")
    for s in ("FO4", "20%", "80%", "50 %", "1.80 V", "25 C", "section `tt`", "belt char"):
        assert s in md
    assert len(text.strip().splitlines()) == 1 + len(lib[1]) and len(lib[1]) >= 13


def test_report_shows_leakage_in_every_input_state(lib):
    """char_<corner>.md: leakage with the input low and high, and the worst state named; a
    buffer (two stages) leaks more with its input high than an inverter of its drive."""
    md, _ = ch.report(lib[0]["tt"], lib[1], "belt char")
    assert "leak A0 nW | leak A1 nW" in md and "## Leakage: worst input state" in md
    for o, _ in lib[1]:
        r = lib[0]["tt"].results
        lo, hi = r[(o.label, ch.LeakLow.name)]["leak"], r[(o.label, ch.LeakHigh().name)]["leak"]
        assert lo > 0 and hi > 0 and lo != hi, o.label
        state = "A1" if hi > lo else "A0"
        assert f"| {o.label} | {state} | {max(lo, hi) * 1e9:.3g} |" in md, o.label


def test_ports_connected_by_name():
    cells = ch.cells_from(CASES, ["test__ord_inv_1", "test__perm_inv_1"])
    s = ch.run_session(TT, [(c, ch.FO4()) for c in cells], ch.BUILD / "test" / "ports")
    a, b = (s.results[(c.label, "fo4")] for c in cells)
    for k in a:
        assert b[k] == pytest.approx(a[k], rel=1e-6, abs=1e-21), k


def test_pruned_models_identical():
    cell = ch.cells_from(CASES, ["test__ord_inv_1"])[0]
    kit = ch.kit_cells({("buf", 2)})[0]
    jobs = [(cell, ch.FO4()), (kit, ch.FIXED)]
    full = ch.run_session(TT, jobs, ch.BUILD / "test" / "full", prune=False)
    pruned = ch.run_session(TT, jobs, ch.BUILD / "test" / "pruned")
    assert pruned.raw == full.raw


def test_broken_netlist_measurement_fails():
    cells = ch.cells_from(CASES, ["test__ord_inv_1", "test__nopd_inv_1"])
    with pytest.raises(BeltError) as e:
        ch.run_session(SS, [(c, ch.FO4()) for c in cells], ch.BUILD / "test" / "nopd")
    msg = str(e.value)
    assert "cell nopd_inv_1" in msg and "corner ss" in msg and "measurement" in msg
    assert "did not trigger" in msg and "ord_inv_1" not in msg


def test_nonconvergence_names_cell():
    cells = ch.cells_from(CASES, ["test__ord_inv_1", "test__osc_inv_1"])
    with pytest.raises(BeltError) as e:
        ch.run_session(TT, [(c, ch.FO4()) for c in cells], ch.BUILD / "test" / "osc")
    msg = str(e.value)
    assert "did not converge" in msg and "cell osc_inv_1" in msg and "corner tt" in msg
    assert "ord_inv_1" not in msg


def test_missing_model_file(tmp_path):
    bad = ch.Corner("tt", "tt", 1.8, 25.0, tmp_path / "nope.lib.spice")
    cell = ch.cells_from(CASES, ["test__ord_inv_1"])[0]
    with pytest.raises(BeltError, match=r"corner tt: model library not found: .*nope\.lib\.spice"):
        ch.run_session(bad, [(cell, ch.FO4())], tmp_path)


def test_kit_m_cards_converted():
    out = ch.to_ngspice("MMIN2 X Ab VGND VNB nfet_01v8 m=3 w=0.65 l=0.15 mult=1 sa=0.265 area=0.063")
    assert out == [f"XMMIN2_{i} X Ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15" for i in range(3)]
    out = ch.to_ngspice("XM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=2.7 l=0.15 nf=2")
    assert out == [f"XM0_{i} Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.35 l=0.15" for i in range(2)]


def test_bad_netlist_is_belt_error(tmp_path):
    p = tmp_path / "bad.cdl"
    p.write_text(".subckt a A Y VPWR VGND VPB VNB\nXM0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(BeltError, match=r"bad\.cdl:1: error: \.subckt a has no \.ends"):
        ch.read_subckts(p)
    p.write_text(".subckt a A B VPWR VGND VPB VNB\n.ends\n")
    with pytest.raises(BeltError, match="exactly one output pin"):
        ch.cells_from(p)


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_committed_reports_regenerate(lib, corner):
    """reports/char_<corner>.md/.csv are exactly what `belt char` writes from this run."""
    md, text = ch.report(lib[0][corner], lib[1], "belt char")
    reports = Path(__file__).resolve().parent.parent / "reports"
    assert (reports / f"char_{corner}.csv").read_text() == text
    assert (reports / f"char_{corner}.md").read_text() == md


def test_run_cpu_counts_the_child_and_stops_at_the_timeout(tmp_path):
    """tools.run_cpu: the child's own CPU seconds (wait4) and its output; a child past its
    timeout is killed and reported, never returned as a result."""
    import sys
    from belt import tools
    busy = "x = 0\nfor i in range(4 * 10 ** 6):\n    x += i\nprint('done')"
    p, cpu = tools.run_cpu([sys.executable, "-c", busy], tmp_path, "busy loop")
    assert p.returncode == 0 and p.stdout.strip() == "done" and cpu > 0.05, (p, cpu)
    p, cpu = tools.run_cpu(["sleep", "0.3"], tmp_path, "sleep")
    assert p.returncode == 0 and cpu < 0.05, cpu          # waiting costs no CPU
    with pytest.raises(BeltError, match="sleeper timed out after 1 s"):
        tools.run_cpu(["sleep", "5"], tmp_path, "sleeper", timeout=1)


@pytest.mark.skipif(not __import__("shutil").which("ngspice"), reason="ngspice missing")
def test_ngspice_cpu_is_charged_to_the_threads_account(tmp_path):
    """Each ngspice process's CPU goes to the (step, family) its thread named; two threads
    with two accounts keep them apart; ledger(clear=True) starts again."""
    from concurrent.futures import ThreadPoolExecutor
    ch.ledger(clear=True)

    def one(k):
        ch.account("tables", f"fam{k}")
        wd = tmp_path / f"d{k}"
        wd.mkdir()
        deck = wd / "rc.sp"
        deck.write_text("* rc\nV1 a 0 pulse(0 1 0 10p 10p 1n 2n)\nR1 a b 1k\nC1 b 0 1p\n"
                        ".control\ntran 1p 200n\necho BELT_RAN\n.endc\n.end\n")
        log, _, cpu = ch._ngspice(deck, TT, 60, wd / "rc.log")
        assert "BELT_RAN" in log
        return cpu
    with ThreadPoolExecutor(2) as ex:
        cpus = list(ex.map(one, (1, 2)))
    got = ch.ledger(clear=True)
    assert set(got) == {("tables", "fam1"), ("tables", "fam2")}, got
    assert [got[("tables", f"fam{k}")] for k in (1, 2)] == cpus and min(cpus) > 0
    assert ch.ledger() == {}


WRITE = '.spice' + 'init").write_text('       # split: this file writes none


def _spiceinit_without_one_thread(text):
    """The writes of a .spiceinit file in a Python source (from WRITE to the call's end) not
    known to set one ngspice thread: ch.SPICEINIT, or a text holding `num_threads=1` or
    `num_threads={THREADS}` (remeasure.THREADS, 1)."""
    calls = re.findall(re.escape(WRITE) + r"(.*?)\)\n", text, re.S)
    return [c.strip() for c in calls
            if not re.fullmatch(r"(ch\.)?SPICEINIT", c.strip())
            and not re.search(r"num_threads=(1|\{THREADS\})\\n", c)]


def test_every_ngspice_run_has_one_thread():
    """The brief's one thread per ngspice run: every .spiceinit belt and the tests write is
    ch.SPICEINIT (or the re-measurement's own, with remeasure.THREADS = 1); a write without it
    is named (ngspice-45 otherwise runs 2 OpenMP threads whatever OMP_NUM_THREADS says)."""
    from belt import remeasure
    assert "set num_threads=1\n" in ch.SPICEINIT and remeasure.THREADS == 1
    root = Path(__file__).resolve().parent.parent
    files = sorted((root / "belt").glob("*.py")) + sorted((root / "tests").glob("*.py"))
    bad = {str(p.relative_to(root)): b for p in files
           if (b := _spiceinit_without_one_thread(p.read_text()))}
    assert bad == {}
    assert sum(p.read_text().count(WRITE) for p in files) >= 8


@pytest.mark.parametrize("call, caught", [
    ('write_text(ch.SPICEINIT)', False),
    ('write_text("set ngbehavior=hsa\\nset ng_nomodcheck\\n")', True),
    ('write_text("set ngbehavior=hsa\\nset num_threads=2\\n")', True),
    ('write_text(f"set ng_nomodcheck\\nset num_threads={THREADS}\\n")', False),
])
def test_one_thread_check_names_a_write_without_it(call, caught):
    line = f"(wd / {WRITE}{call[len('write_text('):]}\n"
    assert bool(_spiceinit_without_one_thread(line)) == caught
