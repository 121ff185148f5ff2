# Sign-off gate (issue 8)

`make test` ends with a sign-off table (`tests/conftest.py`, hook `pytest_terminal_summary`), also
written to `build/signoff/summary.md` (a run of selected files or `-k`/`-m`: `summary_partial.md`).
One row per stage (stage = test files, see `STAGES`), its verdict, tests passed/failed/skipped,
cells checked and errors found (from the `record` fixture the main whole-library checks call),
drills recorded, and the stage time (sum of its tests' setup+call+teardown durations over all
workers), plus the wall clock of the whole run. A drills row shows **drills caught / drills
expected**: the issue 8 drills listed in `DRILLS` (a Liberty pattern `test_liberty.py::*drill*`)
plus any test named `*drill*`. A drill is caught when all its items pass.
Verdict: PASS (every stage passed, every drill caught), FAIL, or INCOMPLETE (a stage or drill
skipped or not run). **A whole run whose verdict is not PASS exits with status 1**, so a skipped
tool or a deleted drill test fails CI even though no test failed.

Table of a fresh clone, `make lib && make test`, 8 CPUs (227 tests):

| stage | verdict | tests pass/fail/skip | cells checked | errors found | drills recorded | time s |
|---|---|---|---|---|---|---|
| netlist | PASS | 68/0/0 | 16 | 0 | 9 | 46.1 |
| layout | PASS | 11/0/0 | 24 | 0 | - | 2.3 |
| DRC | PASS | 15/0/0 | 24 | 0 | 2 | 59.3 |
| XOR | PASS | 2/0/0 | - | 0 | - | 0.8 |
| LVS | PASS | 9/0/0 | 24 | 0 | 2 | 22.0 |
| extraction/char | PASS | 80/0/0 | 16 | 0 | - | 247.5 |
| function (ngspice vs Verilog) | PASS | 6/0/0 | 18 | 0 | 1 | 3.5 |
| views LEF/Verilog/Liberty | PASS | 29/0/0 | 18 | 0 | 4 | 237.6 |
| block | PASS | 3/0/0 | 23 | 0 | - | 18.1 |
| sign-off gate | PASS | 4/0/0 | 18 | 0 | 1 | 2.7 |
| **drills** | PASS | caught **12/12** | | | | |

## Drills added here

- **Inner node cut (LVS)**, `tests/test_signoff.py::test_drill_inner_node_cut_fails_lvs`:
  `belt.signoff.cut_inner_node` finds buf_8's inter-stage li1 (the li1 holding a poly gate contact
  but no input label), cuts a 0.2 um slit across it just above the N diffusion (y 1.785-1.985) in
  a GDS copy, and checks the node is now 2 li1 pieces (stage-1 nfet drain vs pfet drain + stage-2
  gates). netgen: "Netlists do not match", 10/10 devices, one more extracted net; the same copy
  with no slit matches.
- **Two inputs of an asymmetric cell swapped** (issue 15), `tests/test_signoff.py::
  test_drill_nand2_inputs_swapped`: nand2_1 with the input next to the output moved to the supply
  side (`tests/cases/drill_nand2_swapped.prs`) is caught by the netlist check (gate order from the
  supply) and by LVS (netgen matches the transistors with A and B exchanged, then fails pin
  matching).
- **A flip-flop's keeper removed** (issue 15), `tests/test_signoff.py::
  test_drill_flip_flop_keeper_removed`: dfxtp_1 with `[keeper=0]` on its master
  (`tests/cases/drill_dff_no_keeper.prs`) is caught by the netlist check (the node no longer keeps
  its state), by LVS (4 devices fewer) and by the 1 ms retention bench at tt and ss.

## Function of the extracted cells (issue 8 item 4)

`tests/test_function.py`: the GDS is built, every cell with an output pin in the CDL (16 logic,
tiehi, tielo) is Magic-extracted C-only (cthresh 0, no R: caps checked present, no R cards),
and all go into one ngspice transient per corner (tt 1.80 V 25 C, ss 1.60 V 100 C), each input
vector held 2 ns (0.1 ns ramps), outputs read 0.1 ns before the vector ends. The reference is
the Verilog model, run in Icarus over the same vectors (`belt.signoff.verilog_truth`). A level
passes only within 1 % of VDD of the model's rail (x/z never passes). Measured: all 34 logic
points and both ties pass at both corners; worst logic low 0.44 uV (tt) / 3.8 uV (ss), highs at
VDD to the printed digits; tiehi = 1.8 / 1.6 V, tielo ~1e-16 V. Drill: buf_8's model made
inverting is caught on exactly buf_8's two vectors. Timing vs Liberty is test_liberty's job.
Runtime ~4 s (extraction 0.5 s, each corner 0.7 s).

## CI budget

Measured with `git clone` of the repository and `CI=true taskset -c 0,1 bash .ci/run` (venv from
PyPI, `make test` with `pytest -n 2`, then `make unmet`), on this 8-vCPU machine:

| commit | tests | sign-off | wall | note |
|---|---|---|---|---|
| 87f418c | 386 passed | PASS | 40 min 25 s | other jobs (a Liberty run, sizing searches, OpenROAD) shared the machine's other 6 cores: an upper bound |
| 2c6c818 (hvt variants) | 428 passed | PASS | 43 min 24 s | a CTS sweep ran on cores 2-7 for part of it |
| d242c32 (hvt variants, CTS trials) | 434 passed | PASS | 51 min 35 s | nothing else running; limit 60 min |
| fe2b764 (18-track library, issue 14) | 16t 438 passed; 18t 205 passed | 16t PASS; 18t INCOMPLETE (drill list: fixed after, then PASS) | 16t 78 min 8 s + 18t 26 min 24 s = **105 min 4 s** (user CPU 199 min) | a clean-clone `make lib` ran on cores 2-7 during the first 38 min; the unchanged setup/hold searches ran 1.7 x slower than at the d242c32 bench: over the 60-min limit and over CI's 90 here |

The suite regenerates and compares every committed file, all 16 corner files included; the
uncached Liberty regeneration (16 corners, setup/hold searches included) is the longest test and
starts first. Its cost by step is in the README (*Characterization time*). An earlier run of the
same suite before the search and window changes took 52 min 51 s (386 tests, sign-off PASS).

`make test` alone on a fresh clone works: `test: setup` creates the venv and every test builds
the GDS and extractions it needs under its own temp dir; the committed `lib/` views are the
references.

**Blocker found (not in my files):** on a fresh clone at 8 workers, `belt/characterize.py`
`run_session` wrote the deck and the pruned model file (`_write_deck`) *before* taking the
`.lock`, so two xdist workers sharing `build/char/<corner>` overwrote each other's files while
ngspice read them ("unknown subckt ... nfet_01v8", "fatal error in ngspice"): 1-7 errors in 4 of
4 fresh 8-core runs, never on 2 cores or a warm tree. Taking the lock before `_write_deck`
(`build/signoff/characterize_lock.patch`, 6 lines) fixed it; the 8-core and 2-core figures above
are with that patch applied in the clone.

## Independent checks (issue 17)

Stage "independent checks" (`tests/test_remeasure.py`, `test_powerpins.py`, `test_limits.py`,
`test_kitrules.py`, `test_mutate.py`; 26 tests, 16 drill items) and a "Coverage" table at the end
of the sign-off (see README, "Independent checks"). Times measured on this 8-core machine on
2026-12-16 while other engineers' jobs ran (load average 9-22, so about 2x noise):

| command | 8 cores | 2 cores (`taskset -c 0,1`) |
|---|---|---|
| `belt remeasure` (3 corner files; one ngspice session per file, 7 s model load + ~9 s transient, run in parallel) | 18.7 s | 25.9 s |
| `pytest -n 4` (8 cores) / `-n 2` (2 cores) on the five files above | 56.5 s | 60.0 s |
| whole `make test` (255 tests), warm `build/liberty` cache | 277 s, sign-off PASS | not measured |
| `belt mutate --all` extra Liberty mutations (tt re-characterized uncached, then `belt remeasure`) | 110-163 s each | not measured |

With the 16 PVT corner files the lead is moving to, `belt remeasure` grows by one session per
file (~16 s each, single-threaded): about 16 x 16 s / 2 = ~2.2 min on 2 cores (an estimate from
the per-session time above, not a measurement; per-cell load axes up to max_capacitance lengthen
the quiet tail of the window, which costs few time points).
