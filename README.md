# BELT — Buffer Engine for Large-drive Tracks

A Python generator of SKY130 standard cells (library `sky130_belt_sc_16t`): inverters, buffers,
clock inverters and clock buffers in many drives, each also as a low-leakage variant with
`pfet_01v8_hvt` pull-ups (`inv_hvt_4` beside `inv_4`), two-input NAND/NOR gates, a positive-edge D
flip-flop (`dfxtp_1/2`) and an integrated clock gate (`dlclkp_1/2/4`), from one-line
production-rule specs. For drives beyond 16, an **18-track library** `sky130_belt_sc_18t` (6.12 um
rows, site `belt_18t`): inv, buf, clkinv and clkbuf in drives 20, 24 and 32, the smaller drives a
block needs to feed them, and the tap, fill, decap, tie and diode cells (see *18-track template*).

**Two heights, one flow.** `BELT_LIB=16t` (default) or `BELT_LIB=18t` selects the library every
`belt` command and Makefile step works on; an unknown value stops with an error. The 18-track
library has its own spec `cells/belt_18t.prs`, physical CDL `cells/physical_18t.cdl`, reports in
`reports/18t/`, datasheets in `docs/datasheets/18t/`, block case `tests/cases/block/18t/` and build
folder `build/18t/`; `lib/` holds the views of both, by library name. `make lib` and `make test`
do both heights (`make lib-16t`, `BELT_LIB=18t make lib-18t` one).

## Set-up on a fresh machine: two commands

    make lib     # checks the tools, creates .venv from PyPI, builds and verifies every cell (both heights)
    make test    # runs the test suite on both heights (what .ci/run calls)

Tools used from PATH, at these versions. `python3 belt/toolcheck.py` (run first by `make lib` and
`.ci/run`) reads this table, runs each command with stdin closed and at most 15 s, and wants the
version in what it prints:

| tool | version | command |
|---|---|---|
| magic | 8.3.629 | `magic --version` |
| netgen | 1.5.321 | `netgen -batch quit` |
| klayout | 0.30.8 | `klayout -v` |
| ngspice | ngspice-45 | `ngspice -v` |
| openroad | 26Q2 | `openroad -version` |
| sta | 3.1.0 | `sta -version` |
| yosys | 0.69 | `yosys -V` |
| iverilog | 13.0 | `iverilog -V` |
| vvp | 13.0 | `vvp -V` |

It also wants `$PDK_ROOT/sky130A` (`libs.tech/` magic, netgen, klayout and combined,
`libs.ref/sky130_fd_sc_hd`) and `$FLOW_HOME`, the ORFS flow folder (`platforms/sky130hd`,
`platforms/sky130hs`). A tool missing, at another version or over 15 s, a folder missing, a
garbled table: one line `error: <tool>: <cause>` (`README.md:<line>: error: <cause>`), exit 2.
Before it `.ci/run` installs, with `apt-get install -y --no-install-recommends` as root or through
sudo, the Debian packages of the system programs the run uses that are missing: python3 and
python3-venv, git, make, util-linux (taskset), coreutils (nproc), time (ORFS). When it cannot, it
stops with exit 2 and one line naming the package and the reason.

## Layout of the tree

| path | what |
|---|---|
| `cells/belt.prs` | the spec: one production-rule line per cell (inv, buf, clkinv, clkbuf and their `_hvt_` variants; nand2, nor2, dfxtp, dlclkp) |
| `cells/belt_18t.prs`, `cells/physical_18t.cdl` | the same for the 18-track library |
| `cells/physical.cdl` | CDL of tap (its two rail-to-well joins as 0-ohm resistors), fill_1/2/4 (empty subckts), tiehi, tielo, decap_4, decap_8, diode_2 (written by `belt layout --physical-cdl`, appended to the library CDL) |
| `configs/sky130.conf` | prs2net-style config (lambda 75 nm, N 6 / P 10 lambda, L 2 lambda, p_n_ratio 1.512) |
| `belt/` | the package, one module per flow step (below) |
| `lib/` | committed views of both libraries: `.cdl`, `.v`, `__blackbox.v`, `.lef`, one `sky130_belt_sc_<16t/18t>__<corner>.lib` per corner |
| `platform/belt16/` | ORFS platform of the library (see ORFS platform below) |
| `reports/` | short committed reports, each stating how its figures were obtained (`reports/18t/`: the 18-track library's) |
| `docs/datasheets/` | one datasheet per cell with its layout picture (`docs/datasheets/18t/`) |
| `targets.toml` | the figures the library promises, one row each, computed from committed reports |
| `docs/release.md` | the manifest of the last release (written by `make release`) |
| `build/` | everything built (GDS in `build/gds/`, extraction, decks, routed block); git-ignored |
| `tests/cases/` | inputs we wrote; `tests/fixtures/` files from elsewhere (the prs2net reference page, see its README) |
| `tests/drills/` | the planted faults: deliberate test bugs as patch files and the fixed list `drills.toml` (see *Planted faults*); `tests/drill_runner.py` applies one to a scratch copy |

| module | step |
|---|---|
| `config`, `spec`, `switch`, `netlist`, `netcheck` | config file, spec parser, switch-level evaluation (state holding, sequential models), CDL writer, independent CDL-vs-spec check |
| `rules`, `pcells`, `cells`, `stacks`, `route` | kit rule table and template, our klayout.db PCells, cell assembly and GDS, stack cells (placement) and their in-cell router |
| `verify`, `extract`, `lvs`, `signoff` | DRC (Magic, KLayout), kit XOR, pictures; Magic extraction; netgen LVS; gate helpers |
| `characterize`, `leakage`, `postlayout`, `sizing` | ngspice engine and FO4 reports; how every leakage point is solved and read (gmin, where the current leaves the cell); extracted ours vs kit; best-delay search |
| `views`, `antenna`, `liberty`, `seqchar`, `datasheet` | Verilog and LEF writers; antenna areas traced on the layout (and the diode's pin-capacitance bench); Liberty characterization, writer and reader; flip-flop and clock-gate benches, their Liberty groups and the kit comparison; datasheets |
| `block` | OpenROAD place and route of a block using every cell, and its sign-off; OpenROAD `repair_design` on the repair cases (`belt repair`) |
| `orfs` | ORFS run of the same block on `platform/belt16` and its verdict |
| `cts` | CTS trials: one register-heavy RTL on our library and on the kit's, OpenROAD CTS, route, RCX, STA; clock figures side by side |
| `resim`, `targets`, `release` | Liberty arcs re-simulated; targets evaluated (`belt unmet`); release |
| `tools`, `toolcheck`, `bench` | kit paths and running a tool (with its CPU seconds); the tools of the set-up table at their versions (standard library only, run before the venv); where the time goes (`belt bench-report`: CPU per characterization step and family, slowest tests, the README's time tables) |
| `remeasure`, `limits`, `kitrules` | checks that do not trust the writer: Liberty re-measured by an own bench, limits from experiments, rule table vs the kit |

Flow steps are Makefile targets in order: `toolcheck setup config netlist check-netlist verilog gds drc lvs
lef pictures char postlayout liberty resim kit-compare datasheets block repair` (`make lib` runs all
of them for the 16-track library, then `netlist check-netlist verilog gds drc lvs lef pictures
postlayout liberty resim datasheets block repair` with `BELT_LIB=18t`); `make orfs`
runs the block in ORFS, `make cts` the clock tree trials (ours beside the kit), `make size` reruns the sizing search and `make bench` measures where the time goes (see *Characterization time*). `make unmet` lists the
targets not met and `make release` tags a release (see *Targets* below). `make remeasure` runs the
Liberty re-measurement on its own (it keeps its measurement in `build/remeasure/measured.pickle`:
`belt remeasure --lib-dir DIR --reuse build/remeasure/measured.pickle` judges other files of the
same layouts against it, simulating only what differs); `belt liberty` keeps the numbers of a
whole-library run in `build/liberty/characterization.pickle` and `belt liberty --from` writes the
files from them without simulating (a writer change seen in seconds); the planted faults run in `make test`
(`tests/test_drills.py`), one at a time with `tests/drill_runner.py` (see *Planted faults*).

**Rebuilds leave the tree clean.** Every report `make lib` writes is a function of the sources:
run times, core and thread counts go to `build/timing/<step>.md` (DRC, LVS, block), never into
those reports. The records of timed runs (`reports/liberty_time.csv`, `liberty_cpu.csv`,
`slowest_tests.csv`, `ci_time.csv`) are written only by `make bench` (`ci_time.csv`: a row added
for each measured CI run), each row naming its commit, command and cores. 
After `make lib` on a clean clone, `git status` shows nothing (checked at commit e547778: a fresh
`git clone`, `taskset -c 2-7 make lib`, both heights, venv from PyPI and the tool check included,
20 min 20 s on 6 cores, a re-measurement on the other two for its first minutes; exit 0, `git
status --short` empty); `tests/test_lvs.py` and `tests/test_block.py`
assert that `reports/lvs.md` and `reports/block.md` equal a rerun word for word (the block's
placement, fill and decap counts included: OpenROAD gives the same result with 2, 4 and 8
threads), and `tests/test_targets.py` that the report writers emit no run time.

## Spec syntax

One cell per line, `name : rule ; rule ...`; `//`, or `#` not followed by `>`, start a comment.

    inv_4    : A<36> => Y-{2}
    buf_8    : A<18> => n1- ; n1<72> => X-{4}
    clkinv_4 : A<36> -> Y-{3} ; ~A<72> -> Y+{3}

- Rules follow prs2net: `->` builds one network; `=>` also builds the complementary one (the De
  Morgan dual). `&` is series, `|` parallel, `~` a pfet gate literal, parentheses group.
- **Gate order from the supply**: the leftmost literal of a series chain sits next to VGND (pull-down)
  or VPWR (pull-up); the output node is last. Internal nodes are named `<cell>_n<k>`.
- **Size specifiers** `<w>`, `<w,l>`, `<w,flavor>`, `<w,l,flavor>` (lambda units) stay in force for
  the following literals of the same rule. Without one, the config's std widths and lengths apply.
  In a `=>` rule the complementary devices get `w × p_n_ratio` (pfets) or `w / p_n_ratio` (nfets);
  with no specifier they get the std width of their type.
- **Folds**: `{k}` right after the output's `+`/`-` splits every device of that rule into `k`
  fingers (`nf=k`), like the sizing example's `out{-2,svt,2}`. W stays the total; each finger is
  `W/k` snapped to the 5 nm grid, and the CDL writes `w = finger × k`.
- **Flavors**: `svt` → `sky130_fd_pr__nfet_01v8`/`pfet_01v8`; `lvt` → `..._lvt`; `hvt` →
  `sky130_fd_pr__pfet_01v8_hvt` only (an hvt nfet is an error); `od18`, `od25` and unknown words are
  errors. An lvt pfet shorter than 0.35 um (poly.1b) is **raised** to L = 0.35 um, and the CDL
  carries a `* note:` line saying so; the W is kept.
- Finger widths below the kit minimum (0.36 um in areaid.standardc; 0.42 um for lvt) are errors;
  an svt nfet or hvt pfet finger below 0.42 um is written with the kit's `special_` model name,
  as Magic extracts it inside areaid.standardc. A **0.415 um** finger of those is an error: Magic
  8.3.629 extracts it as the wide device (its `w < 0.42` test rounds 0.415 up; 0.41 is extracted
  `special_`), whose models have no bin below 0.42 um, so LVS and ngspice would both fail
  (`tests/cases/bad/magic_rounds_up.prs`; found by the hvt clkbuf search).
- **`#>`** builds the rule and its mirror (every literal inverted, same structure): `a & b #> x-`
  is the C-element `a & b -> x- ; ~a & ~b -> x+`.
- **State holding** (prs2net): a driven node that floats for some gate vector (vectors that
  contradict an inverter pair of the cell, y = not x, do not count) holds state; one that is
  pulled both ways is an error. Rule attributes `[...]` say how it keeps its state:
  - default: the staticizer: VPWR - weak pfet (gate VGND) - pfet (gate x_b) - x and the nfet mirror,
    x_b the first inverter of x in the cell (a std-size one is added when there is none), weak
    devices std W and L = std L / weak_to_strong_ratio (1.5 um), the others std size;
  - `[comb=1]`: combinational feedback: VPWR - pfet (x_b) - Bp - x and VGND - nfet (x_b) - Bn - x
    (std size), Bp/Bn the smallest series chains of the node's own gate nets (one gate, then two)
    that conduct whenever it floats and never while the opposite network conducts. For a latch
    node `D & ckb -> m- ; ~D & ~ck -> m+` this is the clocked inverter (pfet ckb, nfet ck);
    without such a chain, prs2net's dual of the opposite network;
  - `[keeper=0]`: none (a dynamic node).
  An inverter that only feeds a keeper is not a cell output.
- **Pass transistors**: `passn<size>(g, s, d)`, `passp<size>(g, s, d)`, `transgate<size>(n, p, s, d)`
  (std size without a specifier); `[output=v]` marks the source (bit 0) / drain (bit 1) as
  outputs; pass drains count as driven, sources that nothing drives are inputs.
- Errors print `file:line:col: error: cause`, exit with status 2 and leave no output file.

## CDL

`belt netlist cells/belt.prs -o lib/sky130_belt_sc_16t.cdl`: one `.subckt` per cell, ports in the
order inputs, outputs, `VPWR VGND VPB VNB` (signal pins A, Y for inverters, A, X for buffers); each
device `XM<k> drain gate source bulk sky130_fd_pr__<model> w=<total um> l=<um> nf=<k>`.
`cells/physical.cdl` is appended: the fill cells as empty subckts with their power pins, the tap
with its two joins (`R0 VPWR VPB 0`, `R1 VGND VNB 0`: see *LVS*), ties and decaps with their
devices, so the CDL has every cell of the LEF (`tests/test_lef.py`).

`belt check-netlist [SPEC] [CDL]` (`make check-netlist`) checks a CDL against the spec with its own
reading of spec and config (`belt/netcheck.py`, no code shared with the parser): ports, model, W,
L, nf, bulks, the conduction function of every network, series gate order and the lvt `* note:`.
For state-holding nodes (found with its own inverter pairs) it checks the keeper by function: the
rule networks with the feedback's inverter switched off, the node holding 0 and 1 whenever its
rules float, comb feedback never conducting against the rule network that is on, the staticizer's
weak devices by size, and no feedback on a `[keeper=0]` node.
Exit 0 with a one-line verdict, 2 with every mismatch on stderr.

## LVS

`belt lvs` (`make lvs`, report `reports/lvs.md`) extracts every cell of the built GDS in one Magic
session (`ext2spice lvs`, `ext2spice short resistor`) and compares each with its `.subckt` in
`lib/<library>.cdl`. A cell passes when all three hold:

- **Port order.** The CDL's `.subckt` ports are in the library's order: the module ports of
  `lib/<library>.v`, power pins (`USE_POWER_PINS`) included; the Liberty lists its pins in the same
  order, the LEF alphabetically. netgen pairs pins by name, so a `.subckt` line with two ports
  exchanged passes netgen (`Cell pin lists are equivalent`, `Circuits match uniquely`) and fails
  here with both orders, e.g. `FAIL sky130_belt_sc_16t__inv_4: CDL port order Y A VPWR VGND VPB VNB
  is not the library's A Y VPWR VGND VPB VNB`. The routed block's LVS (`belt/block.py`) makes the
  same comparison for every cell of the CDL it reads, since its netlist connects cells by name.
- **Joins.** With `short resistor`, Magic writes two ports that are one net in the layout as a
  0-ohm resistor between them instead of merging them. The tap's CDL states its joins the same way;
  no other cell joins two ports. A join on one side only fails and names the ports: the tap
  without its N-tap contact gives `VPWR and VPB are not one net in the layout (the CDL joins them)`,
  a fill cell with a met1 strap across the rails `VPWR and VGND are one net in the layout (the CDL
  keeps them apart)`. A subckt without devices (tap, fill) passes only when Magic extracts no
  device; netgen is not run on it (it answers `has no elements and/or nodes. Not checked`).
- **netgen** with the kit's setup (`sky130A_setup.tcl`): the report must be whole, with the cell's
  subcircuit summary, `Device classes <cell> and <cell> are equivalent.` and `Final result:
  Circuits match uniquely.` last (only netgen's list of cells with property errors may follow it),
  no `Property errors were found` and no pin-matching failure. An empty report, none at all, one
  cut in half, one without its `Final result` line, one without its summary, another cell's, one
  with text after the verdict, and a missing extracted netlist each fail `belt lvs`
  (`tests/test_lvs.py`, with stand-in netgen and Magic programs).

Property tolerances, read from the setup file (`belt.lvs.setup_tolerances`: each `property ...
tolerance` line applies to the devices listed before it; circuit1 and circuit2 must agree), for
the devices of each library. 16 tracks: diode_pw2nd_05v5: area 2 %, perim 2 %; nfet_01v8,
pfet_01v8, pfet_01v8_hvt, special_nfet_01v8: l 1 %, w 1 %. 18 tracks: diode_pw2nd_05v5: area 2 %,
perim 2 %; nfet_01v8, pfet_01v8, special_nfet_01v8: l 1 %, w 1 %. netgen's delta is the
difference over the mean of the two values (W 0.675 against 0.6818 um: `delta=1%`, an error;
0.6817 passes).

The tolerances are proven from both sides on every landing, in both libraries, with values
computed from the tolerance the setup gives (`tests/test_lvs.py`; the past-tolerance cases are
data drills of *Planted faults*). Each past case fails with a property error naming both values;
each inside case passes:

| property (device) | drawn | one step past: fails | one step inside: passes |
|---|---|---|---|
| W (inv_1 nfet) | 0.675 um | 0.685, 0.665 (first 5 nm grid value beyond x1.01, x0.99) | 0.68, 0.67 |
| L (inv_1 nfet) | 0.15 um | 0.155, 0.145 | none: no grid value within 1 % but 0.15 |
| L (decap_8 nfet) | 2.48 um | 2.505, 2.455 | 2.50, 2.46 |
| area (diode_2) | 0.9685 um^2 | x(1 +- 0.02) +- 0.00325 um^2 (5 nm x 0.65 um: the 1.49 um side one grid step longer) | x(1 +- 0.02) -+ 0.00325 |
| perimeter (diode_2) | 4.28 um | x(1 +- 0.02) +- 0.01 um | x(1 +- 0.02) -+ 0.01 |

## Verilog

`belt verilog -o lib/sky130_belt_sc_16t.v` (`make verilog`): one module per spec cell plus tap,
fill_1/2/4, decap_4/8 (power pins only), tiehi (HI = 1) and tielo (LO = 0). Each function is
derived switch-level from the transistor networks, not from the cell name. Ports in CDL order;
`` `ifdef USE_POWER_PINS `` adds `input VPWR VGND VPB VNB` (as in the kit), and then outputs are x
unless VPWR = 1 and VGND = 0. `specify` paths are zero (`(A -=> Y) = (0:0:0, 0:0:0)`); real delays
come from Liberty/SDF. The specify blocks sit inside `` `ifndef SYNTHESIS ``: Yosys defines
`SYNTHESIS` and parses `-=>` only with `read_verilog -specify`, so plain `read_verilog` reads the
models (the kit hides its timing blocks behind `` `ifdef FUNCTIONAL `` instead); Icarus sees them.
`tests/test_verilog.py` simulates every cell exhaustively in Icarus.

`belt verilog --blackbox -o lib/sky130_belt_sc_16t__blackbox.v` (also `make verilog`): every cell
as a `(* blackbox *)` module with its ports only (as the kit's `__blackbox.v`; power ports under
`USE_POWER_PINS`). `tests/test_views.py`: Yosys `read_verilog` (no `-specify`) of the models,
`read_verilog -lib` of the black boxes and `read_liberty -lib` of every `lib/*.lib` succeed with
every LEF cell; OpenSTA `report_power` on every `lib/*.lib` (a clock tree and a data path,
`tests/cases/power/`, 200 MHz clock, input activity 0.2) gives a finite positive total and no
warning. Drills: the models with the guard removed stop Yosys; a power template on
`input_net_transition` stops `report_power`.

Sequential cells (a state-holding node, a pass transistor or a loop) are simulated switch-level
(`belt/switch.py`: unit delay, 0/1/X, keeper paths weaker than the rule networks, floating nodes
hold) and compared, under every single-input change from every reachable state, with a few
textbook behaviours (`views.SEQ_KINDS`: positive/negative-edge D flip-flop, D latch transparent
high/low, latch_posedge clock gate, C-element) for both assignments of clock and data pins. The
one that matches is written as a small behavioural model (an `always @(posedge CLK)` flip-flop, or
the latch open while CLK is low and `and (GCLK, CLK, q)`), named in the module comment; a cell that
matches none is an error. The models are X-accurate like the kit's UDPs: a clean edge (0->1)
takes D, an uncertain one (0->x, x->1) keeps the state only where D equals it and gives x
otherwise; a latch whose enable is x (perhaps open) likewise keeps its state only where the data
equals it (a C-element with an input x, only where both ways agree with it).

## LEF

`belt lef -o lib/sky130_belt_sc_16t.lef` (`make lef`) reads the library GDS: SITE `belt_16t`
(0.46 x 5.44, CORE, SYMMETRY Y), then one MACRO per cell with SIZE from prBoundary, pins from the
labelled pin shapes (li1 signals, met1 VPWR/VGND rails with SHAPE ABUTMENT, VPB on nwell, VNB on
pwell), directions from the CDL `*.PININFO`, OBS = the other li1/met1. Classes: CORE, CORE WELLTAP
(tap), CORE TIEHIGH/TIELOW, CORE ANTENNACELL (diode_2), CORE SPACER (fill and decap: LEF 5.8 has
no decap class; note that OpenROAD then treats decaps as fillers). Read it after the unchanged
`$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef`; `tests/test_lef.py` routes every cell in
OpenROAD (0 DRT violations, no pin without access).

**Antenna data** (`belt/antenna.py`, written by `belt lef`). Each signal pin carries the kit's
statements, in um^2 with 6 decimals and no `LAYER` (as `sky130_fd_sc_hd.lef` writes them; the
ratios they are checked against are in the tech LEF): `ANTENNAGATEAREA` = the poly of the pin's
net over diff (the channels it drives, W x L summed over every finger), `ANTENNADIFFAREA` = the
source/drain diffusion of the pin's net (diff not under poly; for the diode its whole N+ diff).
Nets are traced on the cell's own layout with klayout.db `LayoutToNetlist` from the labelled li1
pin through li1, licon, poly and source/drain diff (mcon and met1 too), not read from the spec.
Inputs get a gate area, outputs a diff area, the tie outputs both (their net also gates the
other device), the diode its diff area. E.g. inv_1: A 0.303750 (0.675 + 1.35 um x 0.15 um),
Y 0.577125. `tests/test_antenna.py` checks every pin's gate area against the W x L of the
devices gated by it in `lib/*.cdl`, every diff area against the AD/AS that Magic extracts on that
net (the diode: its extracted area), and, in OpenROAD with the sky130hd tech LEF
(`tests/cases/antenna/`: an input port drives inv_1 over a met1-only route, routing on met1-met2):
a 300 um wire is flagged by `check_antennas` (met1 side-area ratio 714 > 400), and
`repair_antennas sky130_belt_sc_16t__diode_2` inserts a diode on the net, after which
`check_antennas` reports 0 and detailed route 0 violations; a 20 um wire passes without repair;
drill: the same LEF with its `ANTENNAGATEAREA` lines removed lets the 300 um wire pass.

## Template

Layout: `make gds` (`belt layout`) writes `build/gds/<cell>.gds` for each cell and
`build/gds/sky130_belt_sc_16t.gds` with all of them. The layout is drawn with our own klayout.db PCells
(`belt/pcells.py`: FET, TAP, CUTS, RAIL), built up in `belt/cells.py` and then flattened. Every number
comes from `belt/rules.py` (`R`: values with the kit's rule names; `TEMPLATE`: the numbers below,
worked out from `R`). All values are in um, with y measured from the cell's bottom edge.

| item | value |
|---|---|
| row height | 16 tracks x 0.34 = **5.44**; site `belt_16t` 0.46 x 5.44; cell width = a whole number of sites |
| cell box | prBoundary 236/0 = areaid.sc 81/4 = (0, 0)-(W, 5.44) |
| rails | met1 0.48 wide centred on y = 0 (VGND) and y = 5.44 (VPWR), full width; li1 0.17 under them, mcon at x = 0.23 + 0.46k; pins 68/16 on the rail, labels 68/5 |
| N region | diff from y 0.295 to 1.785 (largest finger **1.49**); narrower fingers hang from y 1.785 |
| P region | diff from y 2.875 to 5.145 (largest finger **2.27**); narrower fingers sit on y 2.875 |
| gap 1.785-2.875 | A-track (gate contacts: poly pad, licon, li1 at 1.995-2.325) and Y-track (output li1 at 2.495-2.665) |
| nwell | from **y = 2.41** to 5.44, full width plus 0.19 past the left and right edges (as in the kit; abutting cells overlap) (VPB: label 64/5 and pin 64/16 near (0.23, 5.355)) |
| implants | nsdm from -0.19 up to **y = 2.545**, psdm from there to 5.63, full width; the bands at the rails reach 0.19 past the box (like the kit), so mirrored rows share them. VNB: label 64/59 and pin 122/16 at (0.23, 0) |
| NPC | a full-width strip from 1.975 to 2.345 in every cell that has gate contacts |
| hvtp (hvt cells) | one band 78/44 from **y = 2.545** (the implant edge) to **5.25** (hvtp.2 / 2 below the row top), full width: abutting hvt cells merge it, and the bands of mirrored rows stay 0.38 apart (hvtp.2). hvt pfet fingers are at most **2.195** um (P diff 2.875-5.07), so the band encloses every hvt gate by 0.18 (lvtn.4b) in y |
| pins | signal pins on li1 (67/16 + 67/5 text), 0.17 wide, x centred on 0.23 + 0.46k, at least mcon-sized |
| edges | diff/tap at least 0.135, poly at least 0.105, and li1 at least 0.085 from the left and right edges (half the spacing rules), so any cell can abut any other, also when mirrored |
| gates | pitch L + 0.28 (licon.11 + licon + licon.11); outer S/D 0.285; each finger's S/D is S D S D ...; drains are strapped in li1 from N to P, sources go to the rails |

Cells whose every device has its source on its supply (chains of inverter stages) are drawn
left to right with the template above. A buffer's stage-1 output goes on the Y-track to the
stage-2 gate contact. The following cannot be drawn and stop with a `BeltError` (file:line,
cell, rule):
- a finger wider than the region (e.g. `A<30>`, which is 2.25 um, when N allows 1.49), or narrower than difftap.2;
- different fold counts for N and P in one stage.

An N and a P gate with different L (an lvt pfet raised to 0.35) are centred on one another. The
lvt flavor adds lvtn around the gates; a cell with an hvt device gets the hvtp band of the table.
Two drafts failed and taught the band's shape: per-gate hvtp boxes left gaps below hvtp.2
between abutting hvt cells (KLayout: 134 in the abutment arrays), and a band up to the row top,
as the kit draws it in every cell (fill and tap included, so its rows carry one stripe), made an
hvt cell's band touch the band of an hvt cell of the mirrored row at one corner wherever the two
cells met diagonally (routed block: 6 hvtp.1 and 6 hvtp.2 in KLayout).

**Stack cells** (`belt/stacks.py`, `belt/route.py`): every other cell (series stacks, state-holding
feedback, pass transistors). Same row, rails, wells, implants and edge margins; every number from
`belt/rules.py`:
- x grid 0.23 (half a site): gate columns and S/D contacts sit on it, so pins land on the site
  grid; y rows are the met1 tracks 0.17 + 0.34 r, r = 1..14 (the rails take 0 and 15).
- N fingers hang from y = 1.235 (the top of row 3's li1 less licon.5a), at most **0.94** um wide
  (wider devices fold); P fingers sit on 2.875 as above. Gate pads (poly 0.27 x 0.33, licon, li1
  0.33 x 0.17) are centred on row 4 (1.53) or row 6 (2.21); one NPC strip 1.345-2.395 covers both.
- Each driven node's networks are one cluster; its nfets (fingers as parallel edges) and pfets
  are each one Euler trail of the diffusion graph, so series devices share diffusion in the spec's
  gate order and parallel ones share contacts. The two trails are aligned column by column
  (minimum columns; a column whose N and P gates differ puts the N pad on row 4 and the P pad on
  row 6; else a column on one row only). Consecutive same-net columns share a poly bar and one
  pad; same-row pads keep 3 grid steps (poly.2). Neighbouring clusters share a supply contact when
  both rows meet on the same net, else a diffusion break (contacts 3 steps apart, difftap.3). Gates
  of different finger widths keep poly.4 + poly.7 apart and the contact goes in the taller part.
- S/D regions whose net is used elsewhere get contacts; supply contacts run in li1 to their rail.
  Every other net (S/D contacts, pads, gates tied to a supply) is routed by an A* router on the
  grid on li1 and met1 with mcon vias, each piece checked against the exact shapes of other nets
  (li.3, m1.2, ct.2 from every mcon, met1 landing m1.4/m1.5); same-net gaps below the spacing are
  filled. A net that fails is routed first on the next attempt (16 attempts, the last 8 one site
  wider).
- Pins: an li1 node of the port's net on an odd column (the site grid, a met1 track) with no cell
  met1 within 0.14 of a 0.29 x 0.29 via landing and no mcon within 0.19 (room for the P&R tool's
  li1-met1 via); ports without one get a pin node on row 5 or 7 fixed before routing.

Physical cells:
- `tap` (2 sites): a P+ tap to VGND above the VGND implant band and an N+ tap in the nwell to VPWR below the VPWR band.
- `fill_1/2/4`: rails, wells and implants only.
- `tiehi`/`tielo` (4 sites): a cross-coupled nfet and pfet, both 0.42/0.15.
- `decap_4/8`: an nfet with its gate on VPWR and a pfet with its gate on VGND. The two gates are offset by 0.36 so that their contacts do not meet. L is 0.64 in decap_4 and 2.48 in decap_8; W is 1.49 (N) and 2.27 (P).
- `diode_2` (2 sites, named like the kit's `sky130_fd_sc_hd__diode_2`; LEF `CLASS CORE ANTENNACELL`): the antenna diode. An N+ diff in the p-well filling the N region between the half-spacing edges (x 0.135-0.785, y 0.295-1.785: 0.65 x 1.49 = 0.9685 um^2, perimeter 4.28 um) under nsdm, marked with areaid.diode 81/23 (DIODE PCell in `belt/pcells.py`): Magic reads diff AND nsdm AND areaid.diode without poly as `ndiode` and extracts `sky130_fd_pr__diode_pw2nd_05v5` from VNB (anode) to DIODE (cathode), the kit diode cell's device. 2 x 4 licons, li1 over them joined to two li1 pin columns at x = 0.23 and 0.69 running from y 0.365 to 5.185 (pin `DIODE`, `ANTENNADIFFAREA 0.968500`). CDL `XD0 VNB DIODE sky130_fd_pr__diode_pw2nd_05v5 area=9.685e+11 perim=4.28e+06` (pm^2 and pm: the units Magic extracts and the kit's spice uses; netgen's kit setup compares area and perim within 2 %, and a 10 % area error is a drill in `tests/test_lvs.py`). For ngspice the extracted card is rewritten to um^2/um (`antenna.ngspice_diode_units`). Verilog: `input DIODE`, no function. Liberty: pin DIODE `direction : "input"` with its capacitance measured like the logic pins' (charge per 0-VDD swing / VDD through a 0.2 ns ramp, ngspice on the C-extracted cell, VNB = 0: the reverse-biased junction plus wiring), e.g. 1.71 fF at tt; not `dont_use` (as in the kit; it has no function, so synthesis does not pick it).

Their CDL is in `cells/physical.cdl`, written by `belt layout --physical-cdl` from the same tables
(`PHYSICAL`, `DIODES` in `belt/cells.py`) that draw them.

**Latch-up (LU.2/LU.3, measured with Magic drc(full)).** A row of the form
`tap | inv_1 ... fill_1 | tap` is clean with up to 63 sites (28.98 um) between two tap cells. At 64
sites (29.44 um) it fails. So place tap cells at most every 28.98 um + 0.92 um, i.e. about every 29 um.

### 18-track template

The same template with 18 tracks (`belt/rules.py` `template(18)`; `BELT_LIB=18t`), library
`sky130_belt_sc_18t`. Every number is derived from `R` as above; the N region, the gap and its
tracks, the nwell and implant edges keep their y, and the extra 0.68 um goes to the P fingers
(the output stages of the large clock cells want P/N 2.5-4, so P is what runs out first). Before
any re-sizing, the 16-track GDS, CDL, Verilog and LEF regenerated byte-identical from the
parameterized template (`cmp` of all 53 GDS files and `git diff` of the views).

| item | value |
|---|---|
| row height | 18 tracks x 0.34 = **6.12**; site `belt_18t` 0.46 x 6.12; cell width = a whole number of sites |
| cell box | prBoundary 236/0 = areaid.sc 81/4 = (0, 0)-(W, 6.12) |
| rails | met1 0.48 wide centred on y = 0 (VGND) and y = 6.12 (VPWR), full width; li1 0.17 under them, mcon at x = 0.23 + 0.46k; pins 68/16 on the rail, labels 68/5 |
| N region | diff from y 0.295 to 1.785 (largest finger **1.49**), as at 16 tracks |
| P region | diff from y 2.875 to 5.825 (largest finger **2.95**); narrower fingers sit on y 2.875 |
| nwell | from **y = 2.41** to 6.12, full width plus 0.19 past the left and right edges |
| implants | nsdm from -0.19 up to **y = 2.545**, psdm from there to 6.31, full width; bands at the rails as at 16 tracks |
| hvtp (hvt cells) | band from y = 2.545 to 5.93 (hvt P fingers at most 2.875); the 18-track library has no hvt cell yet |
| pins | signal pins on li1 (67/16 + 67/5 text), 0.17 wide, x centred on 0.23 + 0.46k, at least mcon-sized |

Physical cells as at 16 tracks (`cells/physical_18t.cdl`); the decaps' pfet is 2.95 wide.

**Latch-up, 18 tracks (LU.2/LU.3, measured with Magic drc(full)).** A row of the form
`tap | inv_1 ... fill_1 | tap` is clean with up to 63 sites (28.98 um) between two tap cells. At 64
sites (29.44 um) it fails, as at 16 tracks (the tap's diffusion reaches the same distance).

## Routed block

`make block` (`belt block -o reports/block.md`) proves the library in a routed block: the
fan-out tree `tests/cases/block/belt_block.v` (every logic cell, tiehi/tielo on spare inverters;
regenerate with `belt block --verilog`) is placed and routed by OpenROAD with
`tests/cases/block/pnr.tcl` (site `belt_16t`, or `belt_18t` through `BELT_SITE`; sky130hd tech LEF and tracks, taps at both row ends
and at most 28.98 um apart, met1 followpins + met4/met5 straps from `pdn.tcl`, fill/decap by
`filler_placement`, routing on met1-met3, extraction and the result lines from `route.tcl`),
merged to GDS with ORFS `util/def2stream.py`, and checked with Magic drc(full), the kit KLayout
deck, netgen LVS (`tests/cases/block/netgen_setup.tcl` adds our tap/fill/decap rules to the kit's)
and, once `lib/*.lib` exist, OpenSTA at tt and ss. Everything goes to `build/block/`.
The tree is built of the one-input cells; each two-input gate takes two tree nets and drives the
D of a flip-flop, and each clock gate takes port `clk` and a tree net as enable and clocks the
flip-flops in turn (their Q are ports `q[k]`). The SDC puts clock `clk` on the port (5 ns) and
times the tree against a virtual clock. With the Liberty read, OpenROAD's `clock_tree_synthesis`
(our clkbuf_4/8/16, root clkbuf_16, sky130hd `setRC.tcl`) builds the tree of `clk` (its sinks:
the clock gates, recognised from their Liberty) and of each gated clock (its sinks: flip-flops),
then `set_propagated_clock`; the buffers it adds are listed in the report and left out of the
"netlist unchanged" check.

**Signals on met1-met3.** With met4 open to signals, OpenROAD 26Q2's detailed router left, after
the rated-load re-sizing moved the placement, a 0.19 um2 met3 piece between a via2 and a via3 0.23
um apart (met3.6 needs 0.24 um2: Magic 5, KLayout 1) while reporting 0 violations; it is a
router miss, not a conversion effect (the DEF holds the same two vias and 0.23 um wire). Signals
now route on met1-met3 (met4/met5 carry the PDN straps; the CTS trials share `route.tcl`), and
both blocks sign off clean. **DEF to GDS:** OpenROAD writes an extension value on a path's corner
point for the segment that ends there (`M1M2_PR ( * 131100 0 ) ( 90850 * )`); KLayout's DEF
reader applies it to the next segment as well, which then starts flush at the corner and leaves
a 0.07 um notch (met2.1 in the 18-track block: Magic 2, KLayout 4, router 0). `block.merge_gds`
hands def2stream the DEF with the values of inner path points dropped (`def_for_stream`: each
segment keeps its default half-width extension there, as in the router's geometry; the first and
last points, pins at the die edge among them, keep theirs; `tests/test_block.py` checks it).

**The 18-track block** (`BELT_LIB=18t make block`, `reports/18t/block.md`): the same flow on site
`belt_18t` (the Tcl is shared; the site comes from `BELT_SITE`) with the tree of the 19 logic
cells of `cells/belt_18t.prs` (`tests/cases/block/18t/belt_block.v`, 252 logic and tie
instances) and its SDC (`tests/cases/block/18t/belt_block.sdc`: the virtual clock only, as the
18-track library has no register), the 18-track taps at most 28.98 um apart (the latch-up span
measured for that row), fill and decap of the 18-track library; signed off like the 16-track
one (0 route violations, Magic and KLayout DRC 0, LVS match, STA at tt and ss).

**repair_design** (`make repair`: `belt repair -o reports/repair.csv`, `belt/block.py`
`repair_case`; `tests/test_repair.py`; cases in `tests/cases/repair/`): OpenROAD reads every corner
Liberty of the library as one corner each, places the case (sky130hd tech LEF, `platform/belt16`
tracks and RC, the library's site) and runs `repair_design -slew_margin 10 -cap_margin 10`, then
legalizes and re-estimates the wires; `report_check_types -max_slew -max_capacitance
-max_fanout -violators` before and after is parsed, and `reports/repair.csv` (`reports/18t/`)
lists per case and check the violators before and after and the buffers inserted; the
`repair-16t` / `repair-18t` target rows require 0 after, and the test requires a rerun to leave
exactly what the CSV says (clean where it says 0). Cases: `belt_repair.v`, an inv_1 driving 28
inv_16 inputs (about 1.4 pF; 18 tracks `belt_repair_18t.v`: 17 inv_20, about 1.06 pF) and an inv_1
driving 64 inv_1 inputs (SDC `set_max_fanout 16`); `belt_repair_port.v`, inv_1 driving 1 pF on an
output port. Measured: with the 16-track library the 1.4 pF net and the
fan-out-64 net end clean (22 buffers, the hvt buf_8/16 among them), but the 1 pF port keeps one
violator (the buffer OpenROAD puts there, by slew and capacitance): no 16-track buffer is rated
for 1 pF (buf_16 0.921 pF, clkbuf_16 0.812 pF; inv_16's 1.31 pF does not help, repair_design
inserts buffers). With the 18-track library the 1 pF port and the 1.06 pF net end clean (buf_20
and up are rated 1.3-2.08 pF), but OpenROAD leaves the fan-out-64 net with three buffers at fan-out
17-18 (its split counts the 16 loads, not the buffer it chains on; further `repair_design`
passes find them and insert nothing). So each library meets two of the three cases: rows
`repair-16t` and `repair-18t` stay in the unmet list. Planted fault `repair-design-dropped`
(`tests/drills/`): `repair.tcl` without its `repair_design` line; the test comparing the run with
the committed `reports/repair.csv` fails, naming the case, the check and the violators left.

## ORFS platform

`platform/belt16/` is an OpenROAD-flow-scripts platform for the library (`PLATFORM=belt16`,
`PLATFORM_DIR=<repo>/platform/belt16`):

| file | what, origin |
|---|---|
| `config.mk` | ours: `SC_LEF` `lib/sky130_belt_sc_16t.lef`, `LIB_FILES` `lib/sky130_belt_sc_16t__$(BELT_CORNER).lib` (tt by default), `GDS_FILES` `build/gds/sky130_belt_sc_16t.gds` (built by `make gds`, never committed; `BELT_GDS` overrides), `CDL_FILE`, site `belt_16t`, tie cells, `MIN_BUF_CELL_AND_PORTS` buf_2, tap/fill/decap as `DONT_USE_CELLS`, fill/decap as `FILL_CELLS`; tech LEF and `rcx_patterns.rules` referenced unchanged from `$FLOW_HOME/platforms/sky130hd` |
| `tapcell.tcl` | ours: `tapcell -distance $BELT_TAP_DISTANCE`, taps at the row ends too. The distance is `belt block --tap-distance` (14.72 um, from `LU_SPAN` = 28.98 um in `belt/block.py`, the measured latch-up span); `make orfs` passes it, `config.mk` computes it once for a hand run |
| `pdn.tcl` | ours: met1 followpins 0.48 (the LEF rail), met4/met5 straps at 13.8/13.6 um (as the block flow) |
| `make_tracks.tcl`, `setRC.tcl`, `fastroute.tcl` | copied from `$FLOW_HOME/platforms/sky130hd/` with a header added (flow data for the SKY130 metal stack we share) |
| `belt16.lyt` | `$FLOW_HOME/platforms/sky130hd/sky130hd.lyt` with its base path changed and no layer-properties file (the flow needs only the LEF/DEF reader options; colours for viewing: the PDK's `sky130A.lyp`) |

`make orfs` (`belt orfs`) builds the GDS, then runs
`make -f $FLOW_HOME/Makefile DESIGN_CONFIG=tests/cases/block/orfs.mk WORK_HOME=build/orfs finish`
(with `OMP_WAIT_POLICY=PASSIVE`) on the block tree of `tests/cases/block` (the netlist goes in as
the synthesis result; `GPL_TIMING_DRIVEN=0`, `DONT_BUFFER_PORTS=1`). The verdict is read from the
flow's own files: exit status and no `[ERROR` line in the logs, `DRT-0199 Number of violations = 0`
in `5_2_route.log` and an empty `5_route_drc.rpt`, max slew/fanout/cap and setup/hold violation
counts 0 in `6_finish.rpt`, `6_final.gds` merged with every LEF cell, and no gap between taps in a
row of `6_final.def` above 28.98 um. The summary goes to `build/orfs/orfs.md`. `tests/test_orfs.py`
runs the same (so CI runs it) with drills on damaged copies of the route log, the finish report and
the DEF. Measured with `make orfs` on this 8-core machine (shared, load average about 15): the ORFS
run takes 44 s wall on 8 cores and 43 s with `taskset -c 0,1` (the stages themselves 19-20 s; the
rest is ORFS's per-stage start-up), plus 13 s for `make gds`. `tests/test_orfs.py` (GDS build in a
temporary folder, one ORFS run shared by the test and its drills) took 54 s with
`taskset -c 0,1 pytest -n 2` (load average about 22). The flow adds one buf_16 (repair_design
on the root net, whose load exceeds the driver's max_capacitance).

## CTS trials: our clock buffers beside the kit's

`make cts` (`belt cts -o reports/cts.md --csv reports/cts.csv`; 12 min 10 s with `--jobs 4` on 4
shared cores (`taskset -c 4-7`, uncommitted tree at 9c4867e; the kit's large-trial detailed
route alone 468-550 s)) runs one RTL through
OpenROAD clock tree synthesis twice, on our library and on the kit's `sky130_fd_sc_hd`, with the
same settings, and writes every figure a clock designer compares, both sides in one table:
`reports/cts.md` (with how each figure was obtained) and `reports/cts.csv` (one row per trial,
CTS setting and corner; ours, then `kit_` columns). Inputs in `tests/cases/cts/`:

| file | what |
|---|---|
| `cts_trial.v` | pipelined datapath, DEPTH stages x WIDTH bits: input register and valid pipeline on the free clock, each stage's register behind a clock gate enabled by its valid bit; (DEPTH + 1) x WIDTH + DEPTH + 1 flip-flops, DEPTH clock gates |
| `gate_belt.v`, `gate_hd.v` | the neutral `cts_clock_gate` mapped to our `dlclkp_1` / the kit's `dlclkp_1` |
| `synth.ys` | Yosys (`dfflibmap`, `abc` on the side's tt Liberty); the kit side is kept to our cell functions (inv, buf, nand2, nor2, dfxtp, dlclkp; the rest `-dont_use`, also in OpenROAD) |
| `pnr_belt.tcl`, `pnr_hd.tcl` | per side: read (`trial_read` of `flow.tcl`), floorplan (site `belt_16t` / `unithd`), taps, PDN (ours: the block's `tests/cases/block/pdn.tcl`; the kit's `platforms/sky130hd` tracks, tapcell and `pdn.tcl`) |
| `flow.tcl` | the shared steps: placement, `repair_design`, `clock_tree_synthesis` (our clkbuf_4/8/16, root clkbuf_16; the kit's clkbuf_4/8/16, root clkbuf_16), `repair_clock_nets`, `repair_timing`, fill, then the block's `tests/cases/block/route.tcl` (global and detailed route, OpenRCX with `rcx_patterns.rules`, the result lines) |
| `cts_trial.sdc` | 5 ns clock on `clk`, IO delays 1 ns |

Trials (`belt.cts.TRIALS`): `ff289` (WIDTH 16, DEPTH 16) and `ff1617` (32 x 48); CTS settings
(`belt.cts.SETTINGS`): `plain` and `cluster` (`-sink_clustering_enable`). STA (OpenSTA, SPEF) at
tt (`tt_025C_1v80`, both sides) and ss (`ss_100C_1v60`: ours from `lib/`, the kit's from
`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/`). Our routed trials are signed off like the
block (merged GDS, Magic drc(full), KLayout deck, netgen LVS against the netlist after CTS).
A probe run per setting gives CTS our clkinv cells too (`build/cts/probe_clkinv_<setting>`; the
side `probe` of `belt cts --side`, an experiment for the report, not a check):
OpenROAD takes every list cell as a buffer (with `cluster` it inverts the clock of 256 of 289
flip-flops), so the trials use clkbufs only.
Rerun the sweep: `make cts` (all trials, settings and sides; `--jobs N` runs N at a time,
`--threads` OpenROAD threads per run, `--cpus 6,7` pins it); one part:
`belt cts --trial ff289 --setting cluster`; the report again from the saved results:
`belt cts --report-only -o reports/cts.md --csv reports/cts.csv`. Products in `build/cts/`,
run times in `build/timing/cts.md`. Two sweeps before the clock-pin power gave identical CSVs
(not re-checked with it); the sweep of the uncommitted tree at 9c4867e left every timing, tree
and `kit_` column as committed at 9c4867e and moved only our power columns.

What it found (details and numbers in `reports/cts.md`; sweep of the uncommitted tree at 9c4867e,
with our dfxtp/dlclkp Liberty carrying clock-pin internal power): our insertion latency is 0.59-0.71
x the kit's (clkbuf_16 stage 90.1-97.2 ps against 132.7-145.3 ps rising at tt), so `cts-latency` is
met in all 8 rows (2 trials x 2 settings x tt/ss). Our skew is at most the kit's in all 8 rows, so
`cts-skew` is met too: on the 1617-flip-flop trial ours is 59.8-116.7 ps against the kit's
72.4-149.6 ps, and on the 289-flip-flop trial 21.8-43.7 ps against 28.1-54.4 ps. What is left is the
offset that CTS's whole-buffer balancing leaves between the gated and the free-running flip-flops
(gated − free, mid-range, ours 12.1-83.4 ps). Our clock power is 1.07-1.11 x the kit's, so
`cts-power` is met in no row. Our die side is 1.58-1.62 x the kit's (dfxtp_1 55.05 um² against 20.02
um²), which makes the clock wire 1.65-1.68 x and the clock switching power 1.17-1.22 x the kit's.
`plain` beats `cluster` on skew, latency, power, wire and tree buffers on both sides. OpenROAD
builds every tree from clkbuf_16 (clkbuf_4/8 only as dummy loads) and cannot use clock inverters
(the probe: with `cluster` 256 of 289 flip-flops get an inverted clock). Both Liberty files now
carry clock-pin internal power on the CLK of dfxtp and dlclkp: the energy of a clock edge that
leaves the state unchanged. At tt and a 0.1 ns input transition, rise + fall, our dfxtp_1 draws 20.1
+ 27.2 fJ against the kit's 17.4 + 22.4 fJ (1.19 x), and our dlclkp_1 9.4 + 25.1 fJ against 6.0 +
19.7 fJ (1.34 x). With that term on both sides, our flip-flop (Sequential) power is 1.23-1.29 x the
kit's and our total power 1.14-1.18 x. Like for like, with the clock gates' clock-pin term left out
on both sides, clock power ours/kit is 1.06-1.10. Up to commit 9c4867e our Liberty had no such
group, and these read: clock power 1.02-1.07 x, Sequential 0.09-0.22 x, total 0.63-0.75 x, like for
like 1.06-1.10.

`tests/test_cts.py` runs the smallest trial with the `cluster` setting on both sides (CI). It checks
0 route violations, DRC 0 in both tools and an LVS match on our side. It checks that skew and
latency are parsed and finite (and `report_clock_latency` equal to the flip-flops' own arrivals),
and that the `without ... clock-pin` Clock and Sequential power are below the measured ones on each
side whose Liberty has the term. The committed `reports/cts.csv` rows of that trial and setting must
equal the rerun (tolerance 0.15 ps / 0.2 % for the last printed digit; OpenROAD gave identical
results with 1 and 2 threads). Without the tools, it checks that the clock-pin energies of dfxtp_1
and dlclkp_1 are read from both tt Liberty files and are gone from the stripped copies (a copy left
by an earlier Liberty of the same name is written again), and that finding 6 of the committed
`reports/cts.md` quotes the energies of the Liberty files as they are.

## Characterization (ngspice)

Every ngspice run has one thread: each deck's folder gets a `.spiceinit` with `set
num_threads=1` (`characterize.SPICEINIT`; `tests/test_characterize.py` names any `.spiceinit`
write without it). Without it ngspice-45 evaluates the devices on 2 OpenMP threads, its own
default whatever `OMP_NUM_THREADS` says: the flip-flops' and clock gates' 40 leakage points at
ss_n40C_1v28 took 9.2 s of CPU on 2 cores so and 6.8 s with one thread, the same values to the
printed digits; the function check, the post-layout DC deck and those leakage points ran so up to
commit 42235ad.

`make char` (`belt char`) simulates every inv/buf/clkinv/clkbuf cell of the CDL and the kit's
nearest-drive `sky130_fd_sc_hd` cell (read from `$PDK_ROOT`, M cards converted on the fly) at tt
(1.80 V, 25 C) and ss (1.60 V, 100 C), per corner one ngspice session of the transient benches
and one of the leakage points (with the points solved over the transient benches' circuits the
ss run took 417 s of one core, apart 36.5 s), and writes
`reports/char_{tt,ss}.{md,csv}` and `build/char/delay_vs_drive.png`. Benches: FO4 (the cell driving
4 copies, its input from a copy of itself), an ideal 60 ps ramp into 20 fF, and leakage in both
input states (`LeakLow`, `LeakHigh`: the cell alone, output open, its input held at 0 (A0) and at
VDD (A1), an operating point in the second session, see *Leakage* under *Liberty and
datasheets*); a last table names each cell's worst state. Delays at 50 %,
transitions 20-80 %, switching energy from the cell's own supply, input capacitance from the
input charge. The FO4 window is 1 ns per edge, 1 ns more per two stages beyond two
(`characterize.fo4_bench`: a 4-stage chain with its shaper and driver copies needs 2 ns at ss;
the first hvt sizing pass drew one). `make bench` (`belt bench [--cpus 0,1]`) times the sessions (model load vs
transient). The engine (`belt/characterize.py`: `Cell`, `Corner`, `FO4`, `Load`, `run_session`)
connects cells by pin name, so it also runs on Magic-extracted netlists.

## Post-layout characterization and sizing

`make postlayout` (`belt postlayout`, ~3 min uncached, cached reruns ~5 s) builds the GDS from the
spec, C-extracts our inv/buf/clkinv/clkbuf cells, the kit's `sky130_fd_sc_hd` cells of the same name
and the kit's high-speed `sky130_fd_sc_hs` cells of the same name (GDS
`$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds`, area from its merged LEF; hs has no
inv_12/buf_12) with one Magic recipe (cthresh 0, no R; RC also for inv_16, buf_16, clkinv_8,
clkbuf_16), runs the FO4 bench at tt and ss, the 0.5 pF bench on the drive-16 cells (`BigLoad`: the
cell drives 0.5 pF, its input from a copy of itself) and a DC deck with every cell alone in both
input states (leakage A0/A1, worst named: the leakage points of *Leakage* under *Liberty and
datasheets*; `tests/test_postlayout.py` solves them again with gmin 100 x smaller: every value
within 1 %), and writes `reports/postlayout_{tt,ss}.md/.csv`: ours
beside hd and beside hs (area, FO4, tpLH/tpHL, slews, energy, Cin, ratios), pre-layout vs
extracted vs RC, the 0.5 pF delays, leakage per input state, and the measured P/N strength of the
inverters. It also writes `reports/physical_cells.md` (tie levels under load, decap capacitance and
leakage, no devices in fill/tap). `tests/test_postlayout.py` regenerates them and compares.

`make size` (`belt size [CELL...]`, about 6 min on 8 cores; `belt size --hvt` for the hvt variants; not part of `make test`) searches
P/N, folds and the buffer first stage of every inv/buf/clkinv (and clkbuf_8/16) on extracted
layouts (output nfet width fixed by the drive) and writes `reports/sizing.md`; `cells/belt.prs`
holds the winners (`belt.sizing.CELL_WINNERS`, `WINNERS`). `belt size --report-only` rewrites
the report from `build/sizing/search/*/results.json`. `BELT_LIB=18t belt size` does the same for
the 18-track cells (`reports/18t/sizing.md`, winners in `cells/belt_18t.prs`).

**Rated loads.** Drives below 8 are scored as before (FO4 for inverters, delay into
d x 10 fF for buffers). Every standard-Vt drive d >= 8 has a **rated load C_r = d x 50 fF**
(400 fF for drive 8, 800 fF for drive 16, 1.6 pF for drive 32) and is scored by
**sqrt(FO4 x delay into C_r)** (100 ps input ramp), so neither the self-loaded speed nor the
loaded one is given up; a candidate takes part only if its slower output transition into C_r
with a 1.5 ns (max_transition) input at ss_n40C_1v28, the corner that binds the max_capacitance
rule, stays within 0.98 x max_transition, so its Liberty max_capacitance is at least C_r. The
16-track drives 8-16 were re-sized by this objective (inverters went from P/N 1.5 to 2.5, 6-12
folds; clkbuf_16's output stage from Wn 4.65 / Wp 12.6 um to 6.08 / 16.65 um); the hvt variants
keep their FO4 sizing. The kit comparison in `reports/sizing.md` uses the same score on the
kit's cell.

## The 18-track library

`sky130_belt_sc_18t` (`BELT_LIB=18t`): inv, buf, clkinv and clkbuf in drives **20, 24, 32**, the
smaller drives a block needs to feed them (inv_1/4, buf_2/4/8, clkbuf_4/8), and tap, fill_1/2/4,
tiehi, tielo, decap_4/8 and diode_2: 19 logic and 9 physical cells on the 6.12 um row of
*18-track template* (spec `cells/belt_18t.prs`). Every cell was sized by `BELT_LIB=18t belt size`
on its extracted 18-track layout with the rated-load objective above (`reports/18t/sizing.md`;
the full grids: 21 inverter, 180 buffer and 245 clock-buffer candidates per cell; beyond the
kit's drive 16 the buffer's first stage is bounded by the kit's buf_16 / clkbuf_16 input width x
d / 16). The search made inv_24/32 and clkinv_24/32 the same cell (P/N 3, 18 and 24 folds);
inv_20 took P/N 2.5 (12 folds), clkinv_20 P/N 3 (15 folds); the clock buffers are 2 stages of
taper 4 and P/N 3 / 3 (clkbuf_20: Wn 7.1 / Wp 21.4 um output).

Views: `lib/sky130_belt_sc_18t.{cdl,v,lef}`, `__blackbox.v` and the 16 corner Liberty files (the
same engine and max_capacitance rule: inv_20 1.62, inv_24 2.36, inv_32 3.14, buf_20 1.3, buf_24
1.56, buf_32 2.08, clkinv_20 1.96, clkbuf_20 1.03, clkbuf_24 1.23, clkbuf_32 1.64 pF, each at least
its rated load), datasheets in `docs/datasheets/18t/`. Reports in `reports/18t/`: `drc.md`,
`lvs.md`, `sizing.md`, `postlayout_{tt,ss}.{md,csv}` (below), `physical_cells.md`, `resim.*`,
`block.md`, `repair.csv`.

**Measured (C-extracted, `BELT_LIB=18t belt postlayout`, BigLoad bench: input from a copy of the
same cell, delay (tpLH + tpHL) / 2 at 50 %):** into 1 pF at tt every drive >= 20 takes 108-361 ps,
0.26-0.85 x the kit's hd buf_16 (423 ps) and 0.21-0.71 x its clkbuf_16 (512 ps); at ss 0.25-0.84 x
and 0.20-0.66 x (rows `d1000-hd-buf16`, `d1000-hd-clkbuf16`: met; the slowest is clkbuf_20, 361 ps
at tt). Against hs, clkbuf_20 and clkbuf_24 are 1.21 and 1.08 x its buf_16 at 1 pF, the others
faster. Area per unit drive (row `area-per-drive`, against the 16-track drive-16 cell of the
family, clkinv against clkinv_8): buf 0.88-0.96 x, clkbuf 0.74-0.90 x, clkinv 0.42-0.45 x,
inv_20 0.90 x, but inv_24 1.10 x and inv_32 1.04 x (P/N 3 for their rated load, where the
16-track inv_16 is P/N 2.5): **not met** for those two.

**Checks.** `make test` runs a second pytest with `BELT_LIB=18t` over the files that check a
library's cells and views (`tests/conftest.py` `TESTS_18T`: netlist, layout, DRC, XOR, LVS with
property check and drills, extraction and ngspice function at tt and ss, LEF, Verilog and
power pins, Liberty with the 10 % re-simulation and the independent re-measurement, datasheets,
views in Yosys and OpenSTA `report_power`, antenna data and the diode in OpenROAD, limits and
the template read-back, the routed 18-track block, repair_design, the sign-off gate). Tests
about cells the 18-track library does not have (flip-flops, clock gates, NAND/NOR, hvt and lvt
variants) and about the spec language on `tests/cases` inputs are marked `only16t` and
deselected there (listed as deselected, not skipped); the drills they hold run in the 16-track
pass. The planted faults (`tests/drills/drills.toml`) name their libraries: each runs on every
library that has the cells it touches.

## Low-leakage (hvt) variants

Every inv, buf, clkinv and clkbuf drive has a low-leakage twin named `<family>_hvt_<drive>`
(`inv_hvt_4` beside `inv_4`; the drive stays the last field, as in the kit's names, and the
variants sort right after their family). Spec lines use the prs2net flavor specifier on every
pull-up, `~A<54,hvt>`, which netlists as `sky130_fd_pr__pfet_01v8_hvt` (an hvt nfet stays an
error). **Device choice**: the pfets are `pfet_01v8_hvt` like the kit's hd cells; the nfets
stay `nfet_01v8` at L 0.15 um, as in hd, because with the pull-ups hvt the nfet-off state
(input low of an inverter) leaks like the kit cell's in proportion to Wn, which the drive fixes
(9 lambda per unit, 0.675 um against hd inv_1's 0.65 um); a longer nfet L was not searched.
Layout: the hvtp band of the template table. Sizing: `belt size --hvt` (about 5 min on 8 cores,
2537 candidates on extracted layouts, reports/sizing_hvt.md) runs the standard grids and
objectives with hvt pull-ups; its winners are `belt.sizing.HVT_WINNERS` and the spec lines.
Two findings of that search: no hvt clock inverter reaches the 10 % delay balance at FO4 (the
hvt pfet turns on later in the input swing and a wider one loads its input as much; 20-22 %
at P/N 3.5-6, the kit's own hd clkinv_4 has 19.5 % on the same bench), so for them the
candidates with balanced rise/fall and the least delay skew stand in for balanced ones; and
2-stage clkbuf_hvt_4 and clkbuf_hvt_8 do not reach it either (skew 13.8 % and 13.0 %: the small
first stage's hvt pull-up rises late; clkbuf_hvt_16 does, 7.7 %). 4 stages do, but a first pass that allowed them made clkbuf_hvt_4 and
clkbuf_hvt_8 4-stage cells (clkbuf_hvt_4: 15 sites, 1.34 x the kit's FO4, 2.3 x its energy, up
to 3 x its leakage), so the hvt clkbuf grid keeps 2 stages, like the standard winners and the
kit's clkbufs (whose hd cells have 31-32 % rise/fall mismatch on this bench), with the same
stand-in rule.

Every check the standard cells have covers the variants (they are spec cells like any other):
CDL and `check-netlist`, layout, DRC in both tools between taps and in the all-pairs abutment
arrays in both orientations, LVS with property check, extraction, Liberty in all 16 corners
with leakage per input state, LEF with antenna data, Verilog, datasheets, kit XOR and the routed
block. **Comparison** (reports/postlayout_{tt,ss}.md, C-extracted, same benches): each hvt cell
beside the kit hd cell of the same name (pfet_01v8_hvt both) and each standard cell beside the
kit hs cell (standard Vt both, section "Ours beside the kit's high-speed cells"): FO4, delay into
0.5 pF of the drive-16 cells, energy, Cin, leakage in both input states, area. Measured at tt
(ss in brackets): worst-state leakage of the hvt variants 0.41-0.89 x hd's [0.87-1.85 x] and
196-481 x [196-1542 x] below our standard cells' (with the leakage points of *Leakage* below;
with ngspice's default gmin, up to commit 9c4867e, these read 0.46-0.95 x [0.75-1.13 x] and
68-124 x [149-470 x]: gmin's share was larger in the kit's cells, most at ss, where clkbuf_hvt_4
now leaks 1.85 x hd's clkbuf_4); FO4 0.86-1.00 x hd [0.83-0.98 x]; energy
0.85-1.42 x hd (the clock inverters' P/N 3.5 costs 1.42 x); 0.5 pF delay of inv_hvt_16 and
buf_hvt_16 0.94 x hd [0.91 x], clkbuf_hvt_16 1.08 x [1.08 x]. Targets (rows of `make unmet`):
`leak-hvt-hd` (worst state <= 1.00 x hd, tt and ss), `fo4-hvt-hd` (<= 0.90 x hd, tt and ss),
`energy-hvt-hd` (<= 1.00 x, tt).
**Drills**: the planted fault `spec-hvt-dropped-to-svt` (`tests/drills/`: `belt/spec.py`'s
flavor table maps hvt to the svt pfet; the CDL regenerated from it fails `belt check-netlist` on
the hvt variants) and `tests/test_lvs.py::test_drill_hvt_cell_without_hvtp` (inv_hvt_4 with its
hvtp deleted: Magic extracts pfet_01v8, LVS fails).

## Liberty and datasheets

`make liberty` (`belt liberty [--corner C ...] [--cell SHORT ...] [--out-dir D] [--no-cache] [--bench] [--step-check C] [--cpus 0,1]`)
rebuilds the GDS from the spec, C-extracts every cell (Magic, cthresh 0, no R; card order
canonicalised) and writes one `lib/sky130_belt_sc_16t__<corner>.lib` for **every PVT corner the
kit ships for sky130_fd_sc_hd**, named like the kit's: `tt_025C_1v80`, `tt_100C_1v80`;
`ss_100C_1v40`, `ss_100C_1v60`, `ss_n40C_1v28`, `ss_n40C_1v35`, `ss_n40C_1v40`, `ss_n40C_1v44`,
`ss_n40C_1v60`, `ss_n40C_1v76`; `ff_100C_1v65`, `ff_100C_1v95`, `ff_n40C_1v56`, `ff_n40C_1v65`,
`ff_n40C_1v76`, `ff_n40C_1v95` (section, temperature and VDD read from the name; `tt`, `ss`, `ff`
are aliases of tt_025C_1v80, ss_100C_1v60, ff_n40C_1v95).

Cells whose extracted netlists are equal but for the subcircuit's name (the 18-track `inv_24` and
`clkinv_24`, `inv_32` and `clkinv_32`: one spec line, one layout) are characterized once
(`liberty.twin_cells`): the later one in the spec carries the first one's numbers in every
corner file. Before (commit 28bdd38) each was simulated in its own family's session, and the
same circuit came out up to 0.8 % apart in transition and 8 fJ in a fall energy (clkinv_32 and
inv_32, ss_100C_1v40), the sessions' shared time steps differing; the clock-inverter session
without clkinv_24 moved clkinv_20's and clkinv_32's numbers by as much.

- **max_capacitance rule.** For each output: the load at which its slower output transition
  (20-80 %) reaches `max_transition` (1.5 ns) with a 1.5 ns input, the smallest over the 16
  corners, x 0.99, rounded down to 3 digits. Found by secant steps on ngspice runs (until within
  0.5 %) at ss_n40C_1v28 (the slowest corner, `liberty.BINDING`); every other corner is then
  simulated at that load: where an arc's transition there comes within 0.5 % of 1.5 ns, that
  corner is searched to convergence too and the smaller load wins (today no other corner
  does: ss_n40C_1v28 binds every cell). The **same** value is written in every corner
  file, so no legal load at any corner breaks `max_transition` (`tests/test_liberty.py` reads the
  transition tables at the slowest input and the highest load of every cell in every file: all
  <= 1.5 ns, and >= 1.47 ns at the binding corner, so the limit is also tight). Today: inv_1
  0.0666 pF ... inv_16 1.31 pF, buf_16 0.921 pF, clkbuf_16 0.812 pF (18 tracks: up to 3.14 pF,
  inv_32). Tie cells: max_transition / (2.2 x R_out), the
  10-90 % RC time of the tie's output resistance (measured with 10 uA at every corner, worst
  taken) into that load equal to max_transition (tiehi 0.013 pF, tielo 0.137 pF).
- **Tables.** NLDM 9x7 per arc: input transition 0.01-1.5 ns (ideal ramp, measured 20-80 %): the
  kit's seven steps of x 2.3 with 0.282-0.651 split in three (0.372, 0.493), where light-load
  delays bend towards zero at ff. With the kit's axis a bilinear point of inv_hvt_8 there was
  2.7 ps off at ff_n40C_1v95, with one point added (0.43) one of inv_16 2.2 ps: beyond 10 % of
  the 20 ps floor of the re-simulation check, so the axis grew, not the floor; x
  each cell's **own load axis**, 7 geometric steps from 0.0005 pF to its max_capacitance (the
  templates carry a generic index; every table states its own `index_2`). cell_rise/cell_fall at
  50 %, rise/fall_transition 20-80 % (`slew_*_threshold_pct` 20/80, `slew_derate_from_library` 1).
- **Internal energy** (pJ; `rise_power`/`fall_power` on `power_lut_template`s over
  `input_transition_time` x `total_output_net_capacitance`, which OpenSTA's `report_power`
  accepts): the energy VPWR and VPB (one supply source) deliver while the output rises minus
  C_load V^2 (charging the load;
  STA adds C V^2/2 per edge as switching energy), and while it falls as it is, each minus the
  leakage over the window of the state the cell is in: the first window starts 0.1 ns before
  the input's rise, in the input-low state, the rest of each window is in the state the edge
  ends in (so the settling window adds nothing; with the final state's leakage over the whole
  window, inv_24's fall_power at ff_100C_1v65 was 0.6 fJ, 22 %, below the re-measurement's,
  whose windows start at the edge). **Pin capacitance** = input charge per swing / VDD at table point (3, 3) (rise and
  fall separately). **Leakage** per input state = power from VPWR and from the inputs held high
  at the state's DC point (nW; how it is solved: *Leakage* below), and `cell_leakage_power`
  their mean. Units 1ns, 1pF, 1V, 1mA,
  1kohm, 1nW. Area from the LEF SIZE (run `make lef` first after a layout change).
  tap/fill/decap are `dont_use`; tiehi/tielo have functions "1"/"0"; diode_2 has an input pin
  DIODE with its measured capacitance and leakage per state.
- **Leakage that measures the devices** (`belt/leakage.py`). ngspice puts its `gmin` across every
  junction; at the default 1e-12 S that adds about gmin x VDD^2 per junction, which at the cold
  corners was the whole value: up to commit 9c4867e every leakage value of ss_n40C_1v28 was 1 to
  20 times 1.6384e-3 nW (1e-12 S x 1.28 V^2), where the cells draw 2.8e-9 to 2.3e-4 nW. Every
  leakage point is now solved with gmin 1e-21 S (`leakage.GMIN`) and ngspice's reltol 1e-3
  (with the sweeps' 1e-4 an operating point of several cells failed its gmin and source
  stepping and ngspice's fallback gave -141 nW), the power read where the current leaves the
  cell: VDD x the current out through VGND, VNB and the inputs held low, by KCL the power VPWR
  and the inputs held high deliver (read at VPWR the current is quantized: inv_1, input low,
  ss_n40C_1v28: 4.2e-17 A against 3.38e-17 A leaving through VGND; that side stays as a
  cross-check, within 0.1 % or 1e-13 W). A point ngspice gave up on (source stepping failed, its
  "Transient op"), a negative power or a cross-check out of bounds is an error. Logic cells: one
  deck of operating points per (corner, family), apart from the sweeps (two 0-V sources more per
  instance in the transients' circuit moved table values by up to 0.4 %). Flip-flops, clock
  gates and the antenna diode (`seqchar.leak_session`): each state set by a transient at
  ngspice's default gmin (1 ms, gear), then a circuit of its own that holds the nodes this
  transient left within 50 mV of a rail (`.ic`) for its initial point, releases them and
  integrates (gear, gshunt 1e-18 S) to 100 s, where the power has settled (the last two points
  within 0.1 %) and every held node must still be where it was (an `op` steered by nodesets
  came out in the other state for 9 of the 40 states of ss_n40C_1v28: gmin stepping drops the
  nodesets). **It does not move with gmin**: `tests/test_leakage.py` solves every leakage value
  of the tt_025C_1v80, ss_n40C_1v28 and ff_n40C_1v95 files again with gmin 1e-23 S (372 values
  of the 16-track library): the largest move 0.70 % (nand2_4, both inputs low, ss_n40C_1v28,
  1.11e-8 nW), every value within 1 % or 1e-11 nW (`leakage.NOISE`: the antenna diode reverse
  biased at ff_n40C_1v95, 3.26e-10 nW, moved by 3.8e-12 nW); the post-layout, kit-comparison
  and re-measurement benches are tried the same way in their tests. Changes against 9c4867e
  (`belt liberty`, both libraries, uncommitted tree, 6 cores), old / new per value of the
  logic cells, flip-flops and clock gates: ss_n40C_1v28 99 to 6.4e5 (16 tracks; clkinv_8 with
  its input low 0.0246 to 3.8e-8 nW), 92 to 5.5e4 (18 tracks); the other -40 C corners 1.0 to
  7.6e5; tt_025C_1v80 1.0 to 120 (inv_16, input low: 0.0429 to 0.0040 nW; inv_hvt_4's
  `cell_leakage_power` 0.0095 to 0.0030 nW; dfxtp_1's 1.147 to 1.107 nW); ff_n40C_1v95: dfxtp_1's
  0.272 to 0.226 nW; the 100 C corners 1.0 to 3.2 (clkinv_8, input low, ss_100C_1v60). The
  antenna diode reverse biased: 0.0032-0.0038 nW before, now 5.1e-6 nW at tt and 2.9e-10 to
  3.3e-10 nW at the cold corners. Delay, transition and constraint tables are bit-identical;
  internal-energy tables moved by at most 1e-5 pJ (the leakage they subtract).
- **Clock pin of flip-flops and clock gates.** An `internal_power` group on CLK without
  related pin (`rise_power`/`fall_power`, template `belt_pin_energy_5` over the clock's
  transition 0.01, 0.053, 0.282, 0.651, 1.5 ns; no `when`, as the kit writes it): the energy of a
  clock edge with the stored state unchanged. Bench (`characterize.IdleClockArc`, one sweep per
  (corner, family), the window and step of the table point of the same transition): a clock
  pulse with the data at a level stores it, then the measured rise and fall of a running clock;
  flip-flops: the mean of D = Q = 0 and D = Q = 1; clock gates: GATE = 0 (GCLK stays low); the
  output (0.5 fF) checked before and after; energy from VPWR and VPB minus the state's leakage
  over the window. dfxtp_1 at tt: 20.6 / 27.5 fJ rising / falling at 0.01 ns (the kit's
  dfxtp_1: 17.8 / 22.7 fJ), dlclkp_1 10.1 / 25.8 fJ. STA adds this energy at every clock edge
  and the output pin's table (clock and output edge together, as before) at each output edge.
  **min_pulse_width** on CLK: `rise_constraint` the narrowest high pulse, `fall_constraint` the
  narrowest low pulse, over the clock transition 0.01, 0.122, 0.651 ns (template
  `belt_pulse_3`), between the 50 % points of the pulse's two edges (full ramps of the table's
  transition), by a search in ngspice to 4 ps (`seqchar.PulseCheck`, `pulse_widths`; the cells
  of a family in drive order, each next one started from the width of the one before). No pulse
  is narrower than its own ramp (transition / 0.6): the search starts there and, when that
  passes, writes it (as the kit writes 0.8333 ns at 0.5 ns). Pass: the output edge the pulse's
  rising clock edge causes is past 50 % of VDD at 1.1 x its nominal delay (the tables at
  3.7 fF) and then at 90 % of VDD (a clock gate's high pulse: at its peak). dfxtp_1: 136 / 158
  ps high / low at 0.01 ns at tt (the kit's: 169 / 208 ps), 455 / 646 ps at ss_n40C_1v28.
- **Engine.** One ngspice process per (corner, cell family: inv, buf, clkinv, clkbuf, nand2,
  nor2, dfxtp, dlclkp; every arc of the family's cells is one instance), models
  loaded once; each table point is its own transient in the session's `.control` loop (sources
  and loads altered between runs), so every transient lasts only as long as its point needs:
  the window after each edge and the maximum time step come from the corner's max_capacitance
  probes (0.4 x the point's fastest output transition, up to 100 ps and at least a floor: the
  input ramp / 50 within 10-20 ps, `liberty.STEP_FLOOR`; with a flat 20 ps floor a large
  inverter's internal energy while its output falls, the small difference of its short-circuit
  charge and the charge its input ramp couples back into VPWR, came out +0.26 fJ where 9.4 ps
  and 2 ps steps give -0.29 and -0.35 fJ: inv_20 at ff_n40C_1v95, 0.282 ns, 0.5 fF, caught by
  the re-measurement at -0.22 fJ) under a tight truncation-error
  control (`trtol=0.3 reltol=1e-4`, `characterize.SIM_OPTIONS`): small steps on the edges, long
  ones between them. Against 1 ps steps everywhere this is within 2.1 % on delay and transition
  (the former `trtol=1` with 5-50 ps steps: 22 % on a 7 ps transition) and three times faster.
  The constraint searches use the same control with 100 ps steps (tau within 7 ps of `trtol=1`
  with 10 ps steps; `trtol=1` with 50 ps steps, 1.75 x faster, was 11 ps off). The window after
  each edge ends 1 ns after the output has settled, and an edge's energy runs to the next
  edge, so rise + fall is the supply energy of one cycle. The inner node of a series stack
  keeps relaxing long after (subthreshold conduction; its coupling charge comes from VPWR):
  at -40 C about 1 fJ per decade of window until its DC point after ~10 us (nor2_4 A falling
  at ff_n40C_1v95: -3.9 fJ when the edge is over, -2.1 fJ at the 1.5 ns window, +0.5 fJ at
  DC), so a stack's internal energy is a convention within that range. A family
  never shares a session with another, so adding a family does not move another family's
  numbers; adding a cell to a family can (the session's windows and time steps come from all
  its arcs). `--cell SHORT` (repeatable, with an `--out-dir` other than `lib/`) writes files
  holding only the named cells, with the numbers of a whole-library run: it simulates every
  cell of their families and those families' max_capacitance probes at every shipped corner
  (inv_1 alone at tt: 25-40 s; the planted Liberty faults use it).
  Results are cached under `build/liberty/` keyed on the deck text (the extracted netlists), so
  an unchanged layout reruns in seconds. `belt liberty --bench` times an uncached run of every
  corner and says where the time goes (per family, slowest sessions, ngspice CPU per step; `belt
  bench-report --liberty` does the same and writes the CPU per step and family); `belt liberty
  --step-check C` compares one corner's tables with 5 ps steps everywhere (`make bench` runs
  `bench-report --liberty` and the step check).
  Measured: see *Characterization time* below.

`make resim` (`belt resim`, 3 min on 3 cores, 7.5 CPU-minutes) re-simulates, without cache, every
cell's timing and power arc (cell_rise/fall, rise/fall_transition, rise/fall_power) of each of the
16 `lib/*.lib` at three points: an inner table point, the highest load at a middle slew (the
cell's max_capacitance) and a mid-square point (bilinear, as STA) (belt.liberty
`check_points`/`resimulate`), and writes `reports/resim.{md,csv}` with the table value, the
simulated value and the error of each: err = (table - simulated) / max(|simulated|, base), base
20 ps for delays and transitions and 3 fJ for energies (10 % of the base is the 2 ps / 0.3 fJ
floor of `belt remeasure`: near zero a relative error says nothing). Nothing is taken from the
table sweep's step choice (5 ps maximum step everywhere); each point's window is twice the
settling allowance of the table's own delay and transition there (`liberty.resim_half`), points
of similar windows share a transient, and a table too optimistic for its window fails the
end-value check instead of passing. The rows beyond 10 % are internal-energy points (fall_power of
inverters and series stacks, mostly at mid-square points, where bilinear interpolation of a
quantity near zero is poorest); they stay in the `resim-10pct` row of `make unmet`.

`make datasheets` (`belt datasheet`) writes `docs/datasheets/<cell>.md` and `<cell>.png` (layout,
320x420, ~7-16 KB) and an index: pins and capacitance, area, FO4 at tt and ss beside the kit's
nearest cell (both extracted), the FO4 the Liberty tables predict, output-stage Wp/Wn read from
the extracted netlist, tpHL/tpLH at FO4, skew and rise/fall difference at the rated load (the
clock cells' 10 % target), cell_rise/cell_fall tables at tt and ss, internal energy, and the
leakage of every input state at tt and ss with the worst one named.

**Two-input gates, flip-flops and clock gates** go through the same engine. A two-input
gate has one arc per input (the other input held, by its own source, at the first value that
lets it through; `characterize.Arc` with side inputs), its leakage in all four states, and its
max_capacitance is the smaller of its arcs'. A flip-flop's CLK -> Q `rising_edge` arc is a
`characterize.ClockArc`: per table point a fast set-up pulse (D = 0) puts Q at 0, D rises, the
measured clock rise (the table's slew) makes Q rise, D falls and the clock falls, and the second
measured rise makes Q fall; every set-up edge waits the point's window, and data and the falling
clock move outside the two measured windows, so each window's supply energy is that of the
clock edge and the Q edge (internal energy as above, minus the leakage of the state the window
ends in). A clock gate's CLK -> GCLK arc is an `Arc` with GATE held high (`latch_posedge`,
`clock_gate_*_pin` attributes, `statetable`). `belt/seqchar.py` adds what the sweeps cannot do:
leakage per (state, clock, data), the state set through the clock (*Leakage* above); the clock
pin's energy and min_pulse_width (*Clock pin* above); the D / GATE
pin capacitance (pin toggled with the clock low); and `setup_rising`/`hold_rising` 3x3 tables
(clock x data transition 0.01/0.122/0.651 ns, 3.7 fF on the output), each found by a search
inside ngspice's `.control` loop (`characterize.run_searches`: one circuit per search, since
searches advancing together in one circuit pay for each other's time steps; the searches of one
cell at one corner run one after the other in one ngspice process, which loads the models once,
the bench's sources re-programmed between searches). Bench (`seqchar.Check`): from the
DC point a clock pulse latches the state opposite to the one the checked edge must produce (for
hold the data then goes to the value to catch), settled 2 ns before any data or clock ramp of
the searched range; the clock stays high max(2 ns, 4 x the nominal delay) after the edge (at
-40 C a clock gate's latch near its hold boundary resolves after more than 1 ns). Pass = the
output past 50 % at 1.1 x the nominal clock-to-output delay (read from the cell's own tables at
the clock slew and 3.7 fF) and still right just before the clock falls (a clock gate that must
stay off: below 10 % of VDD). Search (`seqchar.constraint_search`): the answer is the passing end
of a bracket (one candidate failing, one passing) no wider than 4 ps (`characterize.SEARCH_TOL`;
2 ps costs one transient more per search). A search starts either from the whole range (both
ends simulated first and required to fail / pass) or from a guess, stepping away from it (8 or
4 ps, doubling) until one candidate fails and one passes; inside the bracket it halves while the
bracket is wider than 64 ps (x the slow-corner scale: far from the boundary the pass margin is
flat) and then cuts at the zero of the margin's line through the bracket's ends, moved 2 ps past
it (or to 4 ps from the near end), so that a right estimate closes the bracket in two
transients. What starts where, per (corner, family), the cells in the order of their drive: the
first cell's three points of each table (the fastest, and the slowest clock or data ramp) from
the whole range, its six others from the plane through those three in the clock and data ramps
(8 ps steps); each next cell's three points from the cell before it, its six others from its own
plane plus that cell's distance from its plane (4 ps steps). A guess only starts a search; the
bracket is the search's own, so the answers keep the 4 ps resolution: over all 16 corners the
constraint tables of commit 28bdd38 (bisection from +-32 ps brackets and from the whole range, 8.3
transients a search) and of this search (4.9 a search, 14,101 transients for the 2880 searches)
differ by 3.9 ps at most. At slow corners the
bench's set-up times and search range stretch with that delay (`seqchar.scale_of`).
`make kit-compare` (`belt kit-compare`) runs the same benches on these cells and on the kit's
`nand2_*`, `nor2_*`, `dfxtp_*`, `dlclkp_*`, C-extracted the same way, at tt, and writes
`reports/seq_vs_kit.md` (delay, clock-to-Q, setup, hold, pin capacitances, energy per clock edge,
leakage, area; the leakage of both sides from the Liberty's leakage points, which
`tests/test_seqchar.py` solves again at gmin / 100: every value within 1 %). Their datasheets
(`seqchar.datasheet_md`) come from `lib/*.lib`: pins and capacitance, the arcs' delay tables,
setup/hold tables, min_pulse_width, internal energy (the clock pin's included), leakage; no FO4
bench.

`tests/test_liberty.py`: committed files equal a regeneration (every corner, every table,
setup/hold included, uncached on a clean clone); every arc's delays and transitions from the same
re-simulation as `make resim` (computed once per test run, shared with `tests/test_targets.py`,
which compares it with the committed `reports/resim.*`) within 10 % at every corner; a copy with one delay table halved is caught; LEF and Liberty agree (cells, pins, area);
OpenSTA reads every file without warnings, and its path through a 5-cell chain
(`tests/cases/liberty/`) equals the tables walked stage by stage (`belt.liberty.interpolate`,
the test's own chain walk). `tests/test_datasheet.py`: pages
regenerate; FO4 within 10 % of the Liberty prediction; layout P/N = spec.

### Characterization time

`make bench` runs on both libraries: `belt bench` (the FO4 sessions), `belt bench-report
--liberty` (all 16 corners uncached: its wall per step as one row per CPU count in
`reports/liberty_time.csv`, 18 tracks `reports/18t/liberty_time.csv`, read by the `char-time-8`
and `char-time-8-18t` targets; the ngspice CPU seconds per step and family, from the wait4
accounting of each ngspice process, in `build/bench/<lib>/liberty_cpu.csv` and, with the commit,
the command and the cores, in `reports/liberty_cpu.csv`), `belt liberty --step-check
ss_n40C_1v28`, then `belt bench-report --tests`: the 25 slowest tests of the library's last whole
`make test` (`durations.csv` beside its `summary.md`: wall and CPU seconds of every test, the CPU
of the test's worker and of the programs it ran) in `build/bench/<lib>/slowest_tests.csv`, and
the 15 with the most CPU, with the commit, the command that ran them (`--command`) and its cores
(`--cores`), in `reports/slowest_tests.csv` (`reports/18t/`). Without a `durations.csv` that part
fails and writes no file (`make bench` then exits 1: the 15 below come from the clean-clone CI run
of 7512524, `--durations` pointed at its files). `belt bench-report --readme` renders the table
below (CPU seconds per step summed over families, one row per library, then the five costliest
family/step rows) and the slowest-tests table under *Sign-off gate* from these committed files;
`tests/test_bench.py` fails while they differ. A missing file is an error; with
`--allow-missing` the table says `(not measured yet: run make bench)` and names it. ("-dirty":
the run's tree held uncommitted changes, here report files only.)

<!-- liberty_cpu table: belt bench-report --readme -->
| library | commit | command | cores | limits | tables | seq | searches | total |
|---|---|---|---|---|---|---|---|---|
| 16 tracks | e30bcd1-dirty | `belt bench-report --liberty --cpus 2,3,4,5,6,7` | 6 | 170.1 | 1444.7 | 129.5 | 874.3 | 2618.6 |
| 18 tracks | 2f4582c-dirty | `BELT_LIB=18t belt bench-report --liberty` | 8 | 77.5 | 868.3 | - | - | 945.8 |

The 5 costliest families of each library (CPU s of one step, most first):

| library | family | step | CPU s |
|---|---|---|---|
| 16 tracks | dlclkp | searches | 470.0 |
| 16 tracks | dfxtp | searches | 404.3 |
| 16 tracks | dfxtp | tables | 329.4 |
| 16 tracks | buf | tables | 158.9 |
| 16 tracks | dlclkp | tables | 149.2 |
| 18 tracks | buf | tables | 313.7 |
| 18 tracks | inv | tables | 265.0 |
| 18 tracks | clkbuf | tables | 232.6 |
| 18 tracks | clkinv | tables | 57.0 |
| 18 tracks | buf | limits | 24.7 |
<!-- end liberty_cpu table -->

Wall of an uncached run of all 16 corners (`reports/liberty_time.csv`; the 8-CPU rows with
nothing else running; the machine named per row):

| CPUs | library, commit | wall | max_capacitance probes | table sweeps | sequential leakage, pin cap | setup/hold searches | transients |
|---|---|---|---|---|---|---|---|
| 8 | 16 tracks, 2f4582c (AMD EPYC VM, `belt bench-report --liberty`) | **325 s** | 26 s | 179 s | 7 s | 111 s | 12,096 + 14,101 in the searches |
| 8 | 16 tracks, 28bdd38, the same machine (`belt liberty --bench`) | 475 s | 26 s | 174 s | 11 s | 262 s | 12,096 + 23,801 in the searches |
| 8 | 18 tracks, 2f4582c (AMD EPYC VM) | **129 s** | 14 s | 114 s | - | - | 4,032 (the clock-inverter transients hold 2 cells, not 3) |
| 8 | 16 tracks before the twins and the search changes (Intel Xeon VM, an earlier machine) | 796 s | 44 s | 288 s | 20 s | 440 s | 12,096 + 23,796 |
| 8 | 18 tracks (Intel Xeon VM) | 254 s | 28 s | 224 s | - | - | 4,032 |
| 6 (`--cpus 2,3,4,5,6,7`) | 16 tracks, the code of 2b5ce83 (AMD EPYC VM, `belt bench-report --liberty`, short jobs on three of the six CPUs part of the time: an upper bound) | 468 s | 34 s | 246 s | 25 s | 160 s | 12,096 + 14,101 in the searches and 2,405 in the min_pulse_width searches |
| 2 (`--cpus 4,5`) | 27 cells, 7x7 tables, commit 87f418c (Intel Xeon VM, other jobs on the machine: an upper bound) | 1891 s | 66 s | 351 s | 45 s | 1426 s | 6,272 |

**With the clock pin and the leakage points** (commit 2b5ce83's characterization code, run from
the tree at e30bcd1 with that change uncommitted: `belt bench-report --liberty --cpus
2,3,4,5,6,7`, 6 CPUs, short single-core jobs on three of them part of the time, so the wall is an
upper bound): the row `6` of `reports/liberty_time.csv`, 468 s wall; ngspice CPU 2619 s (limits
170, tables 1445, sequential leakage and pin capacitance 129, searches 874 of which
min_pulse_width 125), against 2408 s at 2f4582c (153, 1394, 47, 814). The growth: the clock-pin
energy sweeps (dfxtp tables +48 s, dlclkp +10 s), the flip-flops' and clock gates' leakage
points (+82 s: 40 circuits a corner, each its own ngspice circuit held to 100 s), the 480
min_pulse_width searches (2405 transients, 5.0 a search). Not run on 8 cores alone since 2f4582c:
`char-time-8` still reads that row.

`char-time-8` (10 minutes on 8 cores) is met: 325 s. The setup/hold searches are what changed:
2880 searches (5 sequential cells x 16 corners x 9 points of the 3x3 tables, as the kit's
`vio_3_3_1` x setup/hold x data rise/fall) in 14,101 transients, 4.9 a search (28bdd38: 23,801,
8.3 a search, one ngspice process each), 160 ngspice processes (one per cell, corner and phase:
the first cell's three points, then the rest) instead of 2880, which saves the model load of
each (0.09 s a process, a quarter of a search's CPU at 4.9 transients), and the finished
transient's plot freed. Their ngspice CPU: 814 s (28bdd38 on the same machine: 1846 s of
ngspice run time). Not changed: the bench's time line (46 % of a search transient's time points
at ss_n40C_1v28 fall between the initialising pulse and the data edge, where nothing moves), the
table sweeps (one session per family and corner: the inverters at tt in six sessions of one arc
each cost the same CPU as in one, 7.5 s, so nothing is lost to the shared time steps). The two
heights share no characterization: their cells are other layouts. Earlier steps, measured with
`make bench` before each (8 cores, Intel Xeon VM): 961 s at the start (searches 677 s: four
searches per circuit, whose unaligned data edges made each transient take the union of their
time steps, 3.5 x the cost at ss_n40C_1v28; the fast-input max_capacitance probes at 5 ps steps
over 19 ns windows, 852 of 973 ngspice-seconds of the limits), then one search per circuit,
windows and steps of the fast probes from the slow-input samples, guessed brackets around the
plane of three anchor points per table, a 4 ps bracket (one transient fewer than 2 ps) and a
0.3 ns window margin (19 % of the sweep time). The accurate error control (`trtol=0.3
reltol=1e-4`) was kept: `trtol=1 reltol=1e-3` is 2.5 x faster but moved boundaries by up to
20 ps against 2 ps steps, and 100 ps maximum steps in the sweeps moved transitions by up to 5 %.

## Independent checks (checks that do not trust the writer)

A regeneration test says the files match the code; these say the code is right. Each is the
check of one or more planted faults (see *Planted faults*): a damaged view in a test function or
a patch of the source applied to a scratch copy.

| check | what it measures | tolerance / criterion | test |
|---|---|---|---|
| Liberty re-measurement (`belt remeasure`, `belt/remeasure.py`) | every `lib/*.lib`, every cell, with its own Liberty reader, own Magic C-extraction (cthresh 0, no R) of a fresh `belt layout`, own ngspice decks; no code shared with `belt.liberty`/`belt.characterize`/`belt.seqchar`/`belt.leakage`/`belt.views`. Corner from each file's header: library name suffix `<section>_<temp>C_<v>v<vv>` (model section of `sky130.lib.spice`), cross-checked with `nom_voltage`/`nom_temperature`; axes and thresholds from each table and the file. Per arc: **delay** (50 %) and **transition** (file thresholds, 20-80 %) at (2nd slew, **highest load**), (middle slew, lowest load) and (slowest slew, highest load); **timing_sense** from the output's level after each input edge; **max_capacitance** (the slower transition at the input's max_transition and the output's max_capacitance, at most max_transition at each corner and at least 0.97 x it at the binding corner over the 16 files; ties: 2.2 x R_out at 10 uA x max_capacitance); **internal energy** of both edges at (middle slew, lowest load) = energy from VPWR (VPB on the same source) over the window minus the leakage of the state it ends in over the window, minus C V^2 when the output rises (the file's definition); **pin capacitance** rise, fall and mean = input charge of a full edge / VDD; **leakage** of every `when` state and `cell_leakage_power` = their mean: the DC point at gmin 1e-21 S (reltol 1e-3, itl1 2000), the power read where the current leaves the cell (VGND, VNB, inputs held at 0 V), one cell instance per circuit with its states set by `alter` (several cells in one circuit failed their stepping at reltol 1e-3 too), any ngspice fallback or error line failing the run; inputs without a timing arc (the antenna diode) get their pin capacitance from a ramp of their own. Two ngspice sessions per corner file (the transients, then the leakage points); cells with no value in the file (tap, fill, decap) are listed as such. Flip-flops and clock gates (`belt/remeasure_seq.py`, own benches): clock-to-output delay and transition at the highest load, internal energy of the clock edge, clock and data pin capacitance, **the clock pin's energy** (each clock edge with the state unchanged, after a clock pulse in that state, at the table's middle and last transition; a flip-flop: the mean of D = Q = 0 and 1; a clock gate: GATE = 0), **min_pulse_width** (each table's middle point and one end: a pulse of table + margin must pass and one of table - margin fail, the second only where it is no narrower than its own ramp; a value below the ramp is wrong), leakage of every `when` state (a transient sets the state, then the DC point of the one instance at gmin 1e-21 S steered by `.nodeset` on the nodes within 50 mV of a rail, with ngspice's rshunt at 1e17 ohm on every node; the output must be at the state's value), and setup/hold: each checked table point (the middle and one corner of every table) as two transients from the DC point, tau = table + margin must pass and table - margin fail | delay and transition 10 % (floor 2 ps); pin capacitance 5 % (floor 0.1 fF); energy and clock-pin energy 10 % (floor 0.3 fJ), accepted within the interval between the energy over the edge (output settled and input ramp over) and over the full window, because a series stack's inner node relaxes for microseconds at -40 C (`TOLERANCES['energy']`); leakage 10 % (floor 1e-11 nW, below half the smallest nonzero leakage of every `lib/*.lib`: `tests/test_remeasure.py` reads them; at gmin 1e-23 S its own values move by at most 1.2 %); setup/hold and min_pulse_width margin max(5 % of the value, 10 ps) against a search resolution of 4 ps. Why: the two benches agree far closer (worst over the 16 files of each library with this code, printed by `belt remeasure`: transition 4.1 %, pin cap 2.5 %, leakage 0.9 % (nand2_4, both inputs low, ss_n40C_1v28, 1.1e-8 nW), flip-flop and clock-gate leakage 0.2 %, clock-pin energy 4.1 %, no pass/fail transient on the wrong side), so an error above the limit is the writer's; 10 % is the accuracy the tables claim; the floors are below which values are step noise or below what the library resolves (reasons printed with the list of points) | `tests/test_remeasure.py`: all within limits; the leakage floor below half the smallest value of every committed file; its own leakage at ss_n40C_1v28 solved again at gmin 1e-23 S within 1 %; data drill: copies of the tt file with one `rise_capacitance`, one `rise_power` table, one leakage value x1.3 are each caught, and of a sequential file with the clock pin's `rise_power` x2, its `fall_power` x0.5, a min_pulse_width x2 and one flip-flop state's leakage x30; planted faults: every Liberty entry type x2, x0.5, rise and fall swapped, senses swapped, the wrong end of a minimum or maximum, setup and hold swapped, a constraint table transposed, in all 16 corner files (and three in one file alone), and the leakage solved at ngspice's default gmin (`liberty-leakage-default-gmin`: inv_1 at tt, ss_n40C_1v28 and ff_n40C_1v95), listed in *The re-measurement, entry by entry*; a header contradicting its name or an unknown section is a `file:line` error |
| Verilog power pins (`tests/test_powerpins.py`) | every module of `lib/*.v` with `-DUSE_POWER_PINS` in Icarus: VPWR, VGND, VPB, VNB each at 0, 1, x (81 states) x every input at 0, 1, x (flip-flops and clock gates: old value x data/enable at 0, 1, x x clock edge 0->1, 0->x, x->1) | outputs = the spec's function (read from the spec text) when VPWR = 1 and VGND = 0 (x when a needed input is x; ties 1/0), x in every other VPWR/VGND state; VPB/VNB never change an output (body pins: thresholds, not logic, as in the kit's models); flip-flops and clock gates: from an old value 0/1/x, data/enable at 0/1/x, a clean (0->1) edge gives the data, an uncertain one (0->x, x->1) the old value if the data equals it, else x (x unless VPWR = 1 and VGND = 0); cells without outputs must elaborate | planted fault `verilog-ignores-vgnd` (the Verilog writer's power guard without VGND, views regenerated) and data drill (the same damage in a copy of `lib/*.v`): caught only in the VPWR = 1, VGND != 0 states; X-optimistic flip-flop and clock-gate models (`q <= D` on any posedge, a latch that holds at CLK = x) are caught, only on uncertain edges with the data unlike the old value |
| Latch-up span (`belt/limits.py`) | rows tap, inv_1 ... fill_1, tap with n sites between the taps, Magic drc(full) in the same run: n doubled from 8 until it fails, then every n in between (5 Magic runs, ~9 s) | `belt/block.py` LU_SPAN, the in-row gap of `tapcell -distance` (2 x distance - tap width), `belt/verify.py` TAP_SPAN <= the last clean span; `pnr.tcl` takes the distance from BELT_TAP_DIST; the README's Latch-up sentence states the measured spans (today: clean 63 sites = 28.98 um, fails at 64 = 29.44 um, LU.2 and LU.3) | `tests/test_limits.py`; planted faults: LU_SPAN at the failing span (`tap-spacing-moved`), the README sentence moved (`readme-latch-up-span-16t`, `-18t`) |
| Template read-back (`belt/limits.py`) | the Template table above (row height, site, rail width and centre, nwell bottom edge, nsdm/psdm boundary and extents, li1 pin width and x grid), parsed from this README, against a freshly built GDS (every cell: prBoundary, met1 rails, full-width nwell/implant edges, li1 pin shapes) and the committed LEF (SITE, SIZE, VPWR/VGND met1, li1 pin RECTs) | exact on the 5 nm grid (0.5 nm) | planted faults: the README nwell edge changed (`readme-nwell-edge-16t`, `-18t`: every cell flagged), `NWELL_Y` moved in `rules.py` (`template-nwell-moved`); data drill: one cell's nwell moved in the GDS, one LEF pin moved |
| Rule table vs kit (`belt/kitrules.py`) | every entry of `belt/rules.py` R mapped to its kit rule in `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech` (DRC statement value, units from the file's scalefactors) and/or `klayout/drc/sky130A_mr.drc` (value in the rule message); 60 comparisons for the 44 entries with a kit counterpart (49 in all) | equal; a mismatch names the entry, both values, the kit file:line and rule; the 5 entries without a kit counterpart (nsd.1, licon.9.psdm, licon.15, ct.4, lvtn.4b) are listed with the reason in `NO_KIT`; an entry in neither list is an error | planted faults: `poly.2`, `li.6`, `LU.2`, `difftap.2` wrong in `rules.py` and an entry with no kit rule (`rule-*`) |
| LVS beyond netgen's match (`belt/lvs.py`, see *LVS*) | every cell: the CDL's `.subckt` port order against the library Verilog's module ports; the ports Magic finds joined in the layout (`ext2spice short resistor`) against the CDL's joins; netgen's report whole (summary, the cell's device-class line, the verdict last); the property tolerances read from the setup file | a port order that differs, a join on one side only, or an incomplete report fails the cell | `tests/test_lvs.py`; drills `lvs-ports-swapped`, `layout-tap-ntap-contact-removed`, `layout-fill-met1-bridge`, `lvs-w-just-past-tolerance`, `lvs-l-just-past-tolerance`, `lvs-diode-just-past-tolerance` |
| Coverage accounting (`tests/conftest.py`, `belt/signoff.py`) | the re-measurement, power-pin, template, DRC (Magic and KLayout), LVS and Liberty-regeneration checks record which cells (and, for the Liberty ones, corners) they covered; the sign-off table "Coverage" compares with the library's full set: every MACRO of the LEF and subckt of the CDL, every Liberty file in `lib/` | less than the full set, or a check that recorded nothing, fails the sign-off | data drill: a corner or a cell removed from a re-measurement result; planted faults: a cell left out of the power-pin check (`coverage-cell-dropped`), the re-measurement's loop over corner files cut short (`coverage-corner-dropped`) |

Time of `belt remeasure` on the 16 files of the 16-track library (uncommitted tree at 9c4867e
with this code, `taskset -c 2-7`, 6 CPUs): 80 s wall, 402 s of user CPU (two ngspice sessions
per file, single-threaded, 6 at a time; 1424 combinational transient instances, 1440 leakage
states, 80 flip-flop and clock-gate instances). Before this code the test that runs it
(`tests/test_remeasure.py::test_every_quantity_within_tolerance`) took 271 s of CPU in the
clean-clone CI run of 7512524 on 2 cores (`reports/slowest_tests.csv`).

### The re-measurement, entry by entry

Every Liberty entry type the writer produces has its own bench in `belt remeasure` and planted
faults in the writer (`tests/drills/`, patches of `belt/liberty.py` or `belt/seqchar.py`) that
it must catch. A fault is judged on all 16 corner files written from the saved characterization
of the same run (`belt liberty --from build/liberty/characterization.pickle`) and compared with
the run's saved re-measurement of the committed files (`belt remeasure --reuse
build/remeasure/measured.pickle`): where a damaged file asks for the same points and stimuli the
saved values are compared, everything else is simulated again (a changed setup, hold or pulse
width is decided from the saved transients where they decide it: pass/fail does not fall as tau
or the width grows). Each drill's expected message names the entry and, for a fault in every
file, "in 16 of 16 corner files"; a fault in one file is caught in that file alone.
`max_capacitance` is one number across the files, judged over all of them together.

| Liberty entry | independent bench | tolerance (floor) | planted faults that prove it |
|---|---|---|---|
| `cell_rise`, `cell_fall` (logic cells) | input 50 % to output 50 %, both edges, at (2nd slew, highest load), (middle slew, lowest load), (slowest slew, highest load) | 10 % (2 ps) | `liberty-delay-x2`, `-x0.5`, `-rise-fall-swapped`, `-rise-fall-swapped-one-corner` (ss_n40C_1v44 alone) |
| the max_transition (1.5 ns) row | the (slowest slew, highest load) point, delay and transition | as delay and transition | `liberty-slowest-row-x2` (the last row of every `cell_rise`) |
| `rise_transition`, `fall_transition` | 20-80 % at the same points | 10 % (2 ps) | `liberty-transition-x2`, `-x0.5`, `-rise-fall-swapped`, `-x2-one-corner` (tt_100C_1v80 alone) |
| `timing_sense` | the output's level after each input edge of every point of the arc (a flip-flop: both output edges after rising clock edges, `non_unate`) | exact | `liberty-timing-sense-swapped`, `liberty-seq-timing-sense` |
| `max_capacitance` | the slower output transition at (the input's `max_transition`, the output's `max_capacitance`): at most `max_transition` at every corner, at least 0.97 x it at the corner where it is greatest (over the 16 files); tie cells: 2.2 x R_out at 10 uA (DC point) x `max_capacitance` | upper 1.0 x, binding corner 0.97 x (the writer's rule lands at 0.98-0.995) | `liberty-max-cap-x2`, `-x0.5`, `-max-over-arcs` (16 tracks: a two-input cell's largest limit over its inputs; the inputs' limits differ by at most 1.7 % at ss_n40C_1v28 (nor2_1: within the 3 digits written), so it is caught by one cell alone: nand2_1, the B arc's slower transition 1.501 ns at the A arc's limit), `liberty-tie-max-cap-min-resistance` (the smallest R_out over the corners). The largest load over the corners is no drill: a probe runs to convergence at the binding corner and at any other corner whose transition at that limit comes out above max_transition; in the committed characterization of 16 tracks that is the binding corner alone for each of the 49 arcs, so the smallest and largest over the corners are one value (`tests/test_liberty.py::test_limits_take_the_binding_corner` has both on unequal inputs) |
| `max_transition` | the same bench, the input at that transition and the output against it | as `max_capacitance` | `liberty-max-transition-x2`, `-x0.5` (buf_8) |
| `capacitance`, `rise_capacitance`, `fall_capacitance` | input charge of a full edge / VDD | 5 % (0.1 fF) | `liberty-pin-cap-x2`, `-x0.5`, `liberty-seq-pin-cap-x2` (clock pin); `-rise-fall-swapped` is a listed miss (target row `drill-misses`): an input's rise and fall values differ by at most 2.0 % in the written files (16 tracks; 18 tracks 0.3 %) and 1.5 % in the re-measurement, and the two benches do not agree on that difference (nand2_2 B at ss_100C_1v40: 2.0 % written, 0.02 % re-measured; nor2_2 A at ss_n40C_1v28: 0.4 % written, 1.5 % re-measured), so a swap stays inside the 5 % tolerance and no check of the difference could tell it from the benches' own spread (the committed files of both libraries judged against the saved re-measurement, `belt.remeasure.run(..., reuse=)`, at commit 305c792 on cores 2-7) |
| `rise_power`, `fall_power` (logic cells, clock-to-output) | VPWR energy over the edge minus the end state's leakage over the window, minus C V^2 for a rising output | 10 % (0.3 fJ), between the window to the end of the edge and the full window | `liberty-energy-x2`, `-x0.5`, `-rise-fall-swapped` |
| `leakage_power` (every `when`) | the state's DC point at gmin 1e-21 S, power where the current leaves the cell; flip-flops and clock gates: the state set through the clock | 10 % (1e-11 nW) | `liberty-leakage-x2`, `-x0.5`, `-x0.5-one-corner` (ff_100C_1v95 alone), `liberty-leakage-default-gmin` (the solver; inv_1 re-characterized at three corners), `liberty-seq-leakage-x2`, `-x0.5` |
| `cell_leakage_power` | the mean of the measured states | 10 % (1e-11 nW) | `liberty-cell-leakage-max-of-states`, `-min-of-states` |
| clock pin `rise_power`, `fall_power` | VPWR energy of a clock edge with the state unchanged, minus leakage | 10 % (0.3 fJ), window interval as energy | `liberty-clock-pin-power` (rise x2, fall x0.5), `-x0.5`, `-rise-fall-swapped` |
| `min_pulse_width` | a clock pulse of table + margin must pass and table - margin fail | margin max(5 %, 10 ps) | `liberty-min-pulse-width` (x2), `-x0.5`, `-high-low-swapped` |
| `setup_rising`, `hold_rising` (flip-flop D, clock gate GATE) | transients at tau = table + margin (must pass) and table - margin (must fail), middle and one corner point of every table | margin max(5 %, 10 ps) | `liberty-setup-x2`, `-x0.5`, `liberty-hold-x2`, `-x0.5`, `liberty-setup-hold-swapped`, `liberty-constraint-rise-fall-swapped`, `liberty-constraint-table-transposed` |
| clock-to-output (flip-flop `rising_edge`, clock gate CLK to GCLK) | clock 50 % to output 50 % at the three points and at 3.7 fF per checked clock slew | 10 % (2 ps) | `liberty-clock-to-q-x2`, `-x0.5`, `-rise-fall-swapped` |

## Sign-off gate

`make test` ends with a sign-off table (stage, PASS/FAIL, tests, cells checked, errors found,
time; drills caught / expected; coverage of the independent checks against every cell and
corner file), also in `build/signoff/summary.md` (the 18-track pass: `build/18t/signoff/`,
over that library's cells and corner files); a whole run that is not PASS
(a stage or drill failed, skipped or missing) exits 1. `tests/test_function.py`: ngspice on the
C-extracted netlists gives each cell's Verilog function at tt and ss, ties within 1 % of their
rail; the flip-flops and clock gates follow a clocked step sequence and keep their state 1 ms
with the clock stopped low and high (data flipped). The planted faults (below) are the gate's
drills: the table lists each with its kind, what it must be caught by, how many test items it had
and what the check printed.
`tests/test_yosys.py`: Yosys maps `tests/cases/yosys/counter.v` (counter with synchronous reset
and enable, shift register) with `dfflibmap -liberty` and `abc -liberty` on the tt Liberty; the
mapped netlist simulated in Icarus with `lib/*.v` equals the RTL every cycle after reset.

**CI budget** (our limit: 60 minutes on 2 cores; target row `ci-2core`). Each row below is one
run of a clean clone on cores 0 and 1 of an 8-vCPU machine, the planted faults as patches; each
exited 0 with both sign-offs PASS (the tests and time of each library: `reports/signoff.md`).
"alone": nothing else ran on those cores; "shared": the work named ran on the other cores. The
table is `reports/ci_time.csv`, written out by `belt bench-report --readme`
(`tests/test_bench.py` fails while they differ); a new run is a new row there, and `ci-2core`
(`make unmet`) reads the last 2-core row: met when `wall_s` <= 3600.

<!-- ci_time table: belt bench-report --readme -->
| commit | command | cores | wall | CPU (user) | note |
|---|---|---|---|---|---|
| cc6d9f1 | `CI=true HOME=<empty> taskset -c 0,1 bash .ci/run` | 2 | 85 min 56 s | 163 min | alone: nothing else on cores 0-1 |
| c2e0cf2 | `CI=true HOME=<empty> taskset -c 0,1 bash .ci/run` | 2 | 62 min 8 s | 118 min | shared: a clean-clone make lib on cores 2-7 for the first 23 min |
| 625794a | `CI=true HOME=<empty> taskset -c 0,1 bash .ci/run` | 2 | 70 min 4 s | - | shared: a clean-clone make test on cores 2-7 for the first 26 min |
| 633d1d5 | `CI=true HOME=<empty> taskset -c 0,1 bash .ci/run` | 2 | 62 min 51 s | - | alone: nothing else running on the machine |
| 2f4582c | `CI=true HOME=<empty> taskset -c 0,1 bash .ci/run` | 2 | 54 min 42 s | 107 min 31 s | alone: nothing else running on the machine; CPU: the sum over the tests (durations.csv), set-up not counted |
| 7512524 | `CI=true HOME=<empty> taskset -c 0,1 bash .ci/run` | 2 | 53 min 4 s | 104 min 9 s | alone: nothing else running on the machine; CPU: the sum over the tests (durations.csv), set-up not counted |
| e30bcd1 | `CI=true HOME=<empty> taskset -c 0,1 bash .ci/run` | 2 | 65 min 28 s | 128 min 30 s | shared: assumed, as whether cores 2-7 were idle was not recorded; CPU: the sum over the tests (durations.csv), set-up not counted |
| 2b5ce83 | `CI=true HOME=<empty> taskset -c 0,1 bash .ci/run` | 2 | 61 min | 119 min 46 s | shared: post-layout and datasheet runs, search and leakage experiments and single drills on cores 2-7 for parts of it; CPU: the sum over the tests |
| 42235ad | `CI=true HOME=<empty> taskset -c 0,1 bash .ci/run` | 2 | 64 min 45 s | 126 min 30 s | shared: an uncached 16-track Liberty run and tests on cores 2-7 during the 18-track part (its tests' CPU 2208 s against 1912 s at 2b5ce83); CPU: the sum over the tests |
| a357972 | `CI=true HOME=<empty> taskset -c 0,1 bash .ci/run` | 2 | 65 min 55 s | 128 min 40 s | alone: nothing else on the machine but one 20-s ngspice timing on core 4 near the end of the 16-track part; the host ran slower than in the 2b5ce83 run: one ngspice deck on one core took 18.7 s user during that run, 22.4 s during this one and 21.1 s after it, and this run's Liberty regeneration 3122 s CPU against 2645 s; CPU: the sum over the tests |
| 305c792 | `CI=true HOME=<empty> taskset -c 0,1 bash .ci/run` | 2 | 95 min 12 s | 186 min 57 s | alone: nothing else on the machine but short commands on cores 2-7; the re-measurement's new benches (timing_sense, max_capacitance at every corner, the 1.5 ns row, the ties) and 45 new Liberty drills (48 in all) added work, and tests whose code did not change took 30-68 % more CPU than at a357972 (the full-library DRC 151 s against 107 s; alone on one core after the run 121 s); CPU: the sum over the tests |
<!-- end ci_time table -->

**Not met since e30bcd1.** 2f4582c (54 min 42 s) and 7512524 (53 min 4 s) were within the
limit. The leakage operating points, the clock-pin energy and min_pulse_width (their sweeps,
searches, re-measurement, gmin tests and three drills) added about 24 CPU-minutes to the tests:
e30bcd1 took 65 min 28 s. Three changes since took CPU out without changing a check or a committed
Liberty value: `belt char`'s leakage points in a session of their own (2b5ce83; its test 541 to
62 s of CPU), the post-layout and datasheet FO4 benches one session per bench kind (42235ad), one
ngspice thread everywhere (a357972). a357972 alone on the machine still took 65 min 55 s: the
host was slower then (the same one-core ngspice deck 18.7 s user during the 2b5ce83 run, 22.4 s
during that one; the same uncached Liberty regeneration 2645 s of CPU at 2b5ce83, 3122 s at
a357972), so runs of one code differ by more than the margin left. The last run, 305c792, took
95 min 12 s: the re-measurement of every Liberty entry type (timing_sense, max_capacitance at
every corner, the 1.5 ns row and the ties, each a bench of its own) took its full run from 450
to 1083 s of CPU on 16 tracks and from 126 to 482 s on 18 tracks, and the 48 Liberty drills
(45 of them new) took 645 s of CPU in all; tests whose code did not change took 30-68 % more CPU than at
a357972 (the full-library DRC 151 s against 107 s; alone on one core after the run, 121 s), the
Liberty regeneration 4233 s against 3122 s. A pair run in one sitting (clean clones, `CI=true HOME=<empty> bash .ci/run`: 6e4c350 on cores 0-1, b935987, before those benches, on cores 2-3, a `make lib` on cores 4-7 for the first 39 min): the 16-track pass took 72 min 46 s against 68 min 56 s, its CPU 8588 s against 8075 s (`tests/test_remeasure.py` 1261 s against 792 s), the unchanged Liberty regeneration 4324 s against 4252 s: most of the rise since a357972 is the host's. `ci-2core` is not met. The runs before 2f4582c were
on an Intel Xeon VM, the later ones on an AMD EPYC VM.
The critical path is the uncached 16-track Liberty regeneration (all
16 corners, setup/hold searches included: the longest test, started first, `FIRST` in
`tests/conftest.py`): 34.5 minutes and 2560 CPU-seconds of the 40-minute 16-track pass of
2f4582c, 41.2 minutes and 3122 CPU-seconds of the 49-minute one of a357972, 63.1 minutes and
4233 CPU-seconds of the 71-minute one of 305c792. Each
test's wall and CPU seconds are in `durations.csv` beside the run's `summary.md`; `make bench`
keeps the 25 slowest of each library's last whole run in `build/bench/<lib>/slowest_tests.csv`
and the 15 with the most CPU in `reports/slowest_tests.csv` (`reports/18t/`), rendered here by
`belt bench-report --readme`:

<!-- slowest tests table: belt bench-report --readme -->
16 tracks: the 15 tests with the most CPU of the last whole run, commit 305c792-dirty, `CI=true HOME=<empty> taskset -c 0,1 bash .ci/run`, 2 cores:

| test | stage | wall s | CPU s |
|---|---|---|---|
| test_liberty.py::test_committed_liberty_equals_regenerated | views LEF/Verilog/Liberty | 3784.6 | 4232.7 |
| test_remeasure.py::test_drill_damaged_liberty_is_caught[pin_cap] | independent checks | 964.1 | 1082.8 |
| test_liberty.py::test_resimulated_arc_within_10_percent[table-tt_025C_1v80] | views LEF/Verilog/Liberty | 792.4 | 785.7 |
| test_cts.py::test_smallest_trial_routes_signs_off_and_matches_the_committed_rows | block | 300.8 | 318.3 |
| test_postlayout.py::test_committed_report_matches_regenerated[tt] | extraction/char | 223.1 | 204.1 |
| test_drc.py::test_full_library_drc_is_clean | DRC | 143.5 | 151.4 |
| test_characterize.py::test_library_and_kit_sets | extraction/char | 140.8 | 132.6 |
| test_seqchar.py::test_kit_comparison_leakage_does_not_move_when_gmin_drops_100x | views LEF/Verilog/Liberty | 103.8 | 103.4 |
| test_datasheet.py::test_committed_datasheets_regenerate | views LEF/Verilog/Liberty | 88.8 | 87.9 |
| test_orfs.py::test_orfs_finish | ORFS | 114.6 | 87.1 |
| test_drills.py::test_patch_drill_is_caught[coverage-corner-dropped] | planted faults (tests/drills) | 85.6 | 75.3 |
| test_drills.py::test_patch_drill_is_caught[liberty-leakage-default-gmin] | planted faults (tests/drills) | 100.5 | 73.1 |
| test_block.py::test_block_routes_and_signs_off | block | 88.7 | 69.0 |
| test_drills.py::test_patch_drill_is_caught[liberty-constraint-rise-fall-swapped] | planted faults (tests/drills) | 30.0 | 52.3 |
| test_leakage.py::test_leakage_does_not_move_when_gmin_drops_100x | independent checks | 69.8 | 50.0 |

18 tracks: the 15 tests with the most CPU of the last whole run, commit 305c792-dirty, `CI=true HOME=<empty> taskset -c 0,1 bash .ci/run`, 2 cores:

| test | stage | wall s | CPU s |
|---|---|---|---|
| test_liberty.py::test_committed_liberty_equals_regenerated | views LEF/Verilog/Liberty | 1122.2 | 1190.4 |
| test_remeasure.py::test_every_quantity_within_tolerance | independent checks | 485.9 | 482.5 |
| test_liberty.py::test_resimulated_arc_within_10_percent[table-tt_100C_1v80] | views LEF/Verilog/Liberty | 359.4 | 357.6 |
| test_postlayout.py::test_committed_report_matches_regenerated[tt] | extraction/char | 141.6 | 206.1 |
| test_drills.py::test_patch_drill_is_caught[liberty-leakage-default-gmin] | planted faults (tests/drills) | 76.0 | 99.5 |
| test_drc.py::test_full_library_drc_is_clean | DRC | 78.9 | 70.5 |
| test_datasheet.py::test_committed_datasheets_regenerate | views LEF/Verilog/Liberty | 61.5 | 55.9 |
| test_drills.py::test_patch_drill_is_caught[coverage-corner-dropped] | planted faults (tests/drills) | 41.5 | 25.9 |
| test_block.py::test_block_routes_and_signs_off | block | 27.9 | 25.3 |
| test_postlayout.py::test_physical_report_matches_regenerated | extraction/char | 148.7 | 18.7 |
| test_drills.py::test_patch_drill_is_caught[tap-spacing-moved] | planted faults (tests/drills) | 11.5 | 11.5 |
| test_leakage.py::test_leakage_does_not_move_when_gmin_drops_100x | independent checks | 11.0 | 11.0 |
| test_drills.py::test_patch_drill_is_caught[readme-latch-up-span-18t] | planted faults (tests/drills) | 17.0 | 10.6 |
| test_drills.py::test_patch_drill_is_caught[layout-li3-spacing] | planted faults (tests/drills) | 14.7 | 9.4 |
| test_drills.py::test_patch_drill_is_caught[layout-poly2-spacing] | planted faults (tests/drills) | 12.3 | 8.7 |
<!-- end slowest tests table -->

## Planted faults

A planted fault is a deliberate test bug that one check must catch. `tests/drills/drills.toml` is
the one list of them, each with the check that must catch it and the libraries it runs on (every
library that has the cells it touches); CI runs every entry on every landing, none chosen by
commit, count or chance. Two kinds:

- **Patch drills**: a bug in the source (generator, writers, checks, spec, README limits, test
  cases) kept as a `git diff` file in `tests/drills/`, whose first lines say that it is a
  deliberate test bug, which check must catch it and the message expected.
  `tests/drill_runner.py` copies the tree's files to a scratch folder, applies the patch there
  with `git apply` (never to the tree), runs the listed regeneration steps (e.g. `belt layout`,
  `belt verilog`, `belt liberty --from ...`) and then each check (a `belt` command
  or one pytest test); each must exit non-zero and print its stated reason. A check that passes,
  crashes or fails for another reason is a miss. `tests/test_drills.py` runs each patch drill of
  the library under test (both pytest passes of `make test`) and fails when a patch no longer
  applies (`git apply --check`, naming the patch), when a patch file is not listed or lacks the
  header, or when a test named `*drill*` is not in the list. One drill on its own:
  `.venv/bin/python tests/drill_runner.py --lib 18t layout-inner-node-cut` (log in
  `build/drills/`).
- **Data drills**: a test function that damages a generated view (LEF, Liberty, Verilog, CDL, a
  GDS built in the run, a report CSV, a tool log) or kit data in a temporary copy; the list says
  why each is data (`tests/drills/README.md`).

The Liberty writer drills write all 16 corner files from the run's saved characterization
(`belt liberty --from`) and judge all of them against the run's saved re-measurement
(`belt remeasure --lib-dir build/drill_lib --reuse`), see *The re-measurement, entry by entry*;
they run last in each pytest pass, after the two long tests that save those. The leakage-gmin
drill changes the solver, not the writer: it re-characterizes inv_1 at three corners; the target
row `drill-corners` lists the corner files not re-measured under each fault.

Nothing in `belt/` exists to plant a fault: no mutation command, no switch that turns a step
off for a drill. The table (`tests/drill_runner.py --table`; `tests/test_drills.py` checks that
this README holds it as printed):

| drill | kind | libraries | the fault | must be caught by |
|---|---|---|---|---|
| `spec-lvt-dropped-to-svt` | patch | 16t, 18t | the spec reader's FLAVORS maps the lvt flavor to the svt nfet and pfet models, so lvt gates are netlisted as svt. | independent netlist check |
| `spec-hvt-dropped-to-svt` | patch | 16t | the spec reader's FLAVORS maps the hvt flavor to the svt pfet model, so the library's hvt cells are netlisted as svt. | independent netlist check |
| `layout-inner-node-cut` | patch | 16t, 18t | the inverter-chain template draws an inner stage's drain li1 as an N pad and a P column stopping at the Y-track, so every two-stage cell's inner node (buf_8's n1) is cut in li1 between its nfet and pfet drains. | LVS of buf_8 against the library CDL |
| `layout-li3-spacing` | patch | 16t, 18t | the li1 column clearance PIN_CLEAR (gate contact to drain, centre to centre) adds li.3 to one li1 half width instead of two, so inv_1 and buf_8 (and other inverter-chain cells) get a gate contact's li1 0.085 um from a drain column. | DRC of inv_1, Magic and KLayout both naming li.3 |
| `layout-poly2-spacing` | patch | 16t, 18t | the inverter-chain template spaces a stage's poly from the previous stage's by poly.1a (0.15 um, the width rule) instead of poly.2 (0.21 um), so buf_8's two stages are drawn with their poly 0.19 um apart. | DRC of buf_8, Magic and KLayout both naming poly.2 |
| `layout-buf8-one-finger-fewer` | patch | 16t | cells/belt.prs gives buf_8 one output finger fewer (n1<56> -> X-{4} ; ~n1<112> -> X+{4}: 4 fingers of 14 / 28 lambda instead of 5 fingers of n1<72> / ~n1<144>), so the layout's output stage is narrower than the committed library CDL's. | LVS of buf_8 against the committed library CDL, W property error |
| `layout-buf8-one-finger-fewer-18t` | patch | 18t | cells/belt_18t.prs gives buf_8 one output finger fewer (n1<54> -> X-{3} ; ~n1<108> -> X+{3}: 3 fingers of 18 / 36 lambda instead of 4 fingers of n1<72> / ~n1<144>), so the layout's output stage is narrower than the committed library CDL's. | LVS of buf_8 against the committed library CDL, W property error |
| `layout-nand2-inputs-swapped` | patch | 16t | cells/belt.prs swaps nand2_1's inputs in its nfet stack (A & B: A next to VGND, B next to Y, where the library has B next to VGND), so the drawn cell has the gate order the committed CDL does not. | LVS of nand2_1 against the committed library CDL and the netlist check of the spec against it |
| `layout-dff-keeper-removed` | patch | 16t | cells/belt.prs removes the keeper of dfxtp_1's master latch ([keeper=0] on node m where the library has [comb=1]), so the drawn flip-flop lacks the 4 feedback devices of the committed CDL and its node m floats whenever the master latch is closed. | LVS of dfxtp_1 against the committed library CDL, the 1 ms state-retention bench at tt and ss and the netlist check of the spec against the CDL |
| `layout-tap-ntap-contact-removed` | patch | 16t, 18t | the TAP PCell draws no licon on an N tap, so the tap cell's N tap is not contacted and its li1 (VPWR) no longer reaches the n-well (VPB). | LVS of the tap, its rail-to-well joins against the CDL |
| `layout-fill-met1-bridge` | patch | 16t, 18t | the fill cells get a met1 strap from the VGND rail to the VPWR rail, so every fill cell shorts the supplies. | LVS of fill_1, its joins against the CDL |
| `verilog-ignores-vgnd` | patch | 16t, 18t | the Verilog writer's power-good condition ignores VGND, so a model drives its output when VPWR is 1 and VGND is 1 or x. | Verilog power-pin states |
| `liberty-leakage-default-gmin` | patch | 16t, 18t | the leakage operating points are solved at ngspice's default gmin (1e-12 S, belt/leakage.py GMIN) instead of 1e-21 S, so each leakage value carries about gmin x VDD^2 per junction. | Liberty re-measurement |
| `liberty-clock-pin-power` | patch | 16t | the Liberty writer doubles the clock pin's rise_power table and halves its fall_power table (internal energy of a clock edge with the state unchanged) of every flip-flop and clock gate. | Liberty re-measurement |
| `liberty-min-pulse-width` | patch | 16t | the Liberty writer doubles every min_pulse_width value (high and low pulse) of the clock pin of every flip-flop and clock gate. | Liberty re-measurement |
| `liberty-delay-x2` | patch | 16t, 18t | the Liberty writer doubles every cell_rise and cell_fall table of the combinational logic cells. | Liberty re-measurement |
| `liberty-delay-x0.5` | patch | 16t, 18t | the Liberty writer halves every cell_rise and cell_fall table of the combinational logic cells. | Liberty re-measurement |
| `liberty-delay-rise-fall-swapped` | patch | 16t, 18t | the Liberty writer puts the falling-output delays in cell_rise and the rising ones in cell_fall (combinational logic cells). | Liberty re-measurement |
| `liberty-slowest-row-x2` | patch | 16t, 18t | the Liberty writer doubles the last row (the slowest input transition, max_transition) of every cell_rise table of the combinational logic cells. | Liberty re-measurement |
| `liberty-transition-x2` | patch | 16t, 18t | the Liberty writer doubles every rise_transition and fall_transition table of the combinational logic cells. | Liberty re-measurement |
| `liberty-transition-x0.5` | patch | 16t, 18t | the Liberty writer halves every rise_transition and fall_transition table of the combinational logic cells. | Liberty re-measurement |
| `liberty-transition-rise-fall-swapped` | patch | 16t, 18t | the Liberty writer puts the falling-output transitions in rise_transition and the rising ones in fall_transition (combinational logic cells). | Liberty re-measurement |
| `liberty-energy-x2` | patch | 16t, 18t | the Liberty writer doubles every internal-energy table (rise_power, fall_power) of the combinational logic cells. | Liberty re-measurement |
| `liberty-energy-x0.5` | patch | 16t, 18t | the Liberty writer halves every internal-energy table (rise_power, fall_power) of the combinational logic cells. | Liberty re-measurement |
| `liberty-energy-rise-fall-swapped` | patch | 16t, 18t | the Liberty writer puts the falling-output internal energy in rise_power and the rising one in fall_power (combinational logic cells). | Liberty re-measurement |
| `liberty-pin-cap-x2` | patch | 16t, 18t | the Liberty writer doubles the rise and fall capacitance of every input of the combinational logic cells. | Liberty re-measurement |
| `liberty-pin-cap-x0.5` | patch | 16t, 18t | the Liberty writer halves the rise and fall capacitance of every input of the combinational logic cells. | Liberty re-measurement |
| `liberty-pin-cap-rise-fall-swapped` | patch | 16t, 18t | the Liberty writer puts each input's falling-edge capacitance in rise_capacitance and the rising one in fall_capacitance (combinational logic cells). | Liberty re-measurement (LISTED MISS: rise_capacitance and fall_capacitance of every input differ by at most 2.0 % in the committed files (16 tracks: nand2_2 B at ss_100C_1v40; 18 tracks: 0.3 %), inside the 5 % tolerance of pin_cap (the two benches differ by up to 2.3 %): swapped, every value is still within the limit) |
| `liberty-leakage-x2` | patch | 16t, 18t | the Liberty writer doubles every leakage_power value (and so cell_leakage_power) of the combinational logic cells. | Liberty re-measurement |
| `liberty-leakage-x0.5` | patch | 16t, 18t | the Liberty writer halves every leakage_power value (and so cell_leakage_power) of the combinational logic cells. | Liberty re-measurement |
| `liberty-cell-leakage-max-of-states` | patch | 16t, 18t | the Liberty writer gives each combinational logic cell the largest of its states' leakage as cell_leakage_power, where the mean of the states belongs. | Liberty re-measurement |
| `liberty-cell-leakage-min-of-states` | patch | 16t, 18t | the Liberty writer gives each combinational logic cell the smallest of its states' leakage as cell_leakage_power, where the mean of the states belongs. | Liberty re-measurement |
| `liberty-timing-sense-swapped` | patch | 16t, 18t | the Liberty writer writes positive_unate for the inverting arcs and negative_unate for the others (combinational logic cells). | Liberty re-measurement |
| `liberty-max-cap-x2` | patch | 16t, 18t | the Liberty writer doubles buf_8's max_capacitance (its load axis unchanged). | Liberty re-measurement |
| `liberty-max-cap-x0.5` | patch | 16t, 18t | the Liberty writer halves buf_8's max_capacitance (its load axis unchanged). | Liberty re-measurement |
| `liberty-max-cap-max-over-arcs` | patch | 16t | the Liberty writer takes a logic cell's max_capacitance from the arc with the largest limit (the largest over its inputs of each input's smallest load over the corners), where the smallest over the inputs belongs. | Liberty re-measurement |
| `liberty-tie-max-cap-min-resistance` | patch | 16t, 18t | the Liberty writer derives the tie cells' max_capacitance from their smallest output resistance over the corners (the largest limit over the corners), where the largest resistance (the smallest limit, the binding corner's) belongs. | Liberty re-measurement |
| `liberty-max-transition-x2` | patch | 16t, 18t | the Liberty writer doubles buf_8's max_transition (input and output pins). | Liberty re-measurement |
| `liberty-max-transition-x0.5` | patch | 16t, 18t | the Liberty writer halves buf_8's max_transition (input and output pins). | Liberty re-measurement |
| `liberty-delay-rise-fall-swapped-one-corner` | patch | 16t, 18t | the Liberty writer swaps cell_rise and cell_fall of the combinational logic cells in the ss_n40C_1v44 file only. | Liberty re-measurement |
| `liberty-leakage-x0.5-one-corner` | patch | 16t, 18t | the Liberty writer halves every leakage_power value of the combinational logic cells in the ff_100C_1v95 file only. | Liberty re-measurement |
| `liberty-transition-x2-one-corner` | patch | 16t, 18t | the Liberty writer doubles rise_transition and fall_transition of the combinational logic cells in the tt_100C_1v80 file only. | Liberty re-measurement |
| `liberty-clock-to-q-x2` | patch | 16t | the Liberty writer doubles the clock-to-output cell_rise and cell_fall tables of every flip-flop and clock gate. | Liberty re-measurement |
| `liberty-clock-to-q-x0.5` | patch | 16t | the Liberty writer halves the clock-to-output cell_rise and cell_fall tables of every flip-flop and clock gate. | Liberty re-measurement |
| `liberty-clock-to-q-rise-fall-swapped` | patch | 16t | the Liberty writer puts the falling-output clock-to-output delays in cell_rise and the rising ones in cell_fall (flip-flops and clock gates). | Liberty re-measurement |
| `liberty-clock-pin-power-x0.5` | patch | 16t | the Liberty writer halves the clock pin's rise_power and fall_power tables (internal energy of a clock edge with the state unchanged) of every flip-flop and clock gate. | Liberty re-measurement |
| `liberty-clock-pin-power-rise-fall-swapped` | patch | 16t | the Liberty writer puts the clock pin's falling-edge energy in rise_power and the rising-edge one in fall_power (flip-flops and clock gates). | Liberty re-measurement |
| `liberty-min-pulse-width-x0.5` | patch | 16t | the Liberty writer halves every min_pulse_width value (high and low pulse) of the clock pin of every flip-flop and clock gate. | Liberty re-measurement |
| `liberty-min-pulse-width-high-low-swapped` | patch | 16t | the Liberty writer puts the shortest low pulse in the clock pin's rise_constraint (high pulse) and the shortest high pulse in its fall_constraint (flip-flops and clock gates). | Liberty re-measurement |
| `liberty-setup-x2` | patch | 16t | the Liberty writer doubles every setup_rising table of every flip-flop and clock gate. | Liberty re-measurement |
| `liberty-setup-x0.5` | patch | 16t | the Liberty writer halves every setup_rising table of every flip-flop and clock gate. | Liberty re-measurement |
| `liberty-hold-x2` | patch | 16t | the Liberty writer doubles every hold_rising table of every flip-flop and clock gate. | Liberty re-measurement |
| `liberty-hold-x0.5` | patch | 16t | the Liberty writer halves every hold_rising table of every flip-flop and clock gate. | Liberty re-measurement |
| `liberty-setup-hold-swapped` | patch | 16t | the Liberty writer writes the hold tables as setup_rising and the setup tables as hold_rising (flip-flops and clock gates). | Liberty re-measurement |
| `liberty-constraint-rise-fall-swapped` | patch | 16t | the Liberty writer puts the data-falling setup and hold tables in rise_constraint and the data-rising ones in fall_constraint (flip-flops and clock gates). | Liberty re-measurement |
| `liberty-constraint-table-transposed` | patch | 16t | the Liberty writer writes every setup and hold table transposed: rows by data transition, where index_1 is the clock's (flip-flops and clock gates). | Liberty re-measurement |
| `liberty-seq-leakage-x2` | patch | 16t | the Liberty writer doubles every leakage_power value (and so cell_leakage_power) of every flip-flop and clock gate. | Liberty re-measurement |
| `liberty-seq-leakage-x0.5` | patch | 16t | the Liberty writer halves every leakage_power value (and so cell_leakage_power) of every flip-flop and clock gate. | Liberty re-measurement |
| `liberty-seq-timing-sense` | patch | 16t | the Liberty writer writes positive_unate for the flip-flops' clock-to-output arc (non_unate belongs) and negative_unate for the clock gates' (positive_unate belongs). | Liberty re-measurement |
| `liberty-seq-pin-cap-x2` | patch | 16t | the Liberty writer doubles the clock pin's capacitance, rise_capacitance and fall_capacitance of every flip-flop and clock gate. | Liberty re-measurement |
| `tap-spacing-moved` | patch | 16t, 18t | the block flow's tap spacing LU_SPAN is 29.44 um, the shortest span at which Magic drc(full) fails latch-up. | limits from experiments |
| `template-nwell-moved` | patch | 16t, 18t | the template's nwell bottom edge NWELL_Y moves from 2.41 to 2.445 um while the README still says 2.41. | limits from experiments |
| `readme-latch-up-span-16t` | patch | 16t | the README's Template section's Latch-up paragraph states a clean span of 30.36 um where Magic measures 28.98 um. | limits from experiments |
| `readme-latch-up-span-18t` | patch | 18t | the README's 18-track template's Latch-up paragraph states a clean span of 30.36 um where Magic measures 28.98 um. | limits from experiments |
| `readme-nwell-edge-16t` | patch | 16t | the README's Template table states the nwell bottom edge at y = 2.45; the cells draw it at 2.41. | limits from experiments |
| `readme-nwell-edge-18t` | patch | 18t | the README's 18-track template table states the nwell bottom edge at y = 2.45; the cells draw it at 2.41. | limits from experiments |
| `rule-poly2-wrong` | patch | 16t, 18t | the rule table's poly.2 (poly spacing) entry says 0.20 um; the kit says 0.21. | rule table vs kit |
| `rule-li6-wrong` | patch | 16t, 18t | the rule table's li.6 (li1 minimum area) entry says 0.05 um^2; the kit says 0.0561. | rule table vs kit |
| `rule-lu2-wrong` | patch | 16t, 18t | the rule table's LU.2 (diff to tap contact, latch-up) entry says 18.0 um; the kit says 15.0. | rule table vs kit |
| `rule-difftap2-wrong` | patch | 16t, 18t | the rule table's difftap.2 (transistor width inside areaid.sc) entry says 0.42 um; the kit says 0.36. | rule table vs kit |
| `rule-unmapped-entry` | patch | 16t, 18t | the rule table gains an entry xx.9 that is neither mapped to a kit rule nor listed in NO_KIT. | rule table vs kit |
| `coverage-cell-dropped` | patch | 16t, 18t | the power-pin check's module reader drops the first module of lib/<library>.v, so one cell goes unchecked. | coverage accounting |
| `coverage-corner-dropped` | patch | 16t, 18t | the re-measurement's loop over corner files skips the last file it is given. | coverage accounting |
| `repair-design-dropped` | patch | 16t, 18t | the repair case's OpenROAD script no longer runs repair_design, so the 1 pF and fan-out-64 nets keep their violators. | repair_design vs the committed reports/repair.csv |
| `cdl-edits` | data | 16t, 18t | edits of the library CDL, a view written by `belt netlist` | netlist check (belt check-netlist, spec vs CDL) |
| `lef-pin-moved` | data | 16t, 18t | a pin moved or two pins swapped in the LEF, a view written by `belt lef` | LEF pins vs the GDS pin shapes |
| `verilog-model-damaged` | data | 16t, 18t | edits of lib/*.v, a view written by `belt verilog` | Verilog models vs the spec's functions (Icarus) |
| `function-model-damaged` | data | 16t, 18t | buf_8's model made inverting in a copy of lib/*.v, a view | extracted cells in ngspice vs the Verilog models |
| `liberty-delay-halved` | data | 16t, 18t | a delay table halved in a copy of a lib/*.lib file, a view written by `belt liberty` | Liberty arcs re-simulated within 10 % |
| `antenna-area-damaged` | data | 16t, 18t | a gate area raised and a diff area deleted in the LEF text, a view | LEF antenna areas vs the CDL and layout |
| `antenna-gate-area-removed` | data | 16t, 18t | the LEF's ANTENNAGATEAREA lines removed in a copy, a view | OpenROAD antenna check on a long wire |
| `lvs-kit-contact-removed` | data | 16t, 18t | a licon deleted from a copy of the kit's buf_8 GDS (data of the kit, not our source) | LVS (Magic extraction, netgen) on a kit cell |
| `lvs-kit-finger-count` | data | 16t, 18t | m=7 for m=8 in a copy of the kit's buf_8 CDL (kit data) | LVS property check (netgen W) |
| `lvs-diode-area` | data | 16t, 18t | the diode's area 10 % short in a copy of the library CDL, a view | LVS property check (netgen diode area) |
| `lvs-ports-swapped` | data | 16t, 18t | two ports exchanged in a .subckt line of a copy of the library CDL, a view (inv_4 A and Y; nand2_1 B and A where the library has it) | LVS port order (the CDL against the library Verilog) |
| `lvs-w-just-past-tolerance` | data | 16t, 18t | inv_1's nfet W one grid step past the setup's tolerance, up and down, in a copy of the library CDL, a view; the values are computed from the tolerance the setup file gives | LVS property check (netgen W, tolerance read from the setup) |
| `lvs-l-just-past-tolerance` | data | 16t, 18t | inv_1's and decap_8's nfet L one 5 nm step past the setup's tolerance, up and down, in a copy of the library CDL, a view; the values are computed from the tolerance the setup file gives | LVS property check (netgen L, tolerance read from the setup) |
| `lvs-diode-just-past-tolerance` | data | 16t, 18t | diode_2's area and perimeter one grid step past the setup's tolerance, up and down, in a copy of the library CDL, a view; the values are computed from the tolerance the setup file gives | LVS property check (netgen diode area and perimeter, tolerance read from the setup) |
| `lvs-hvt-without-hvtp` | data | 16t | hvtp shapes deleted from a copy of the built GDS, generated data (16 tracks: the 18-track library has no hvt cell) | LVS (device type hvt vs svt) |
| `lvs-buf8-contact-removed` | data | 16t, 18t | buf_8's one inter-stage gate licon deleted from a copy of the built GDS, generated data | LVS (a node's only contact removed) |
| `orfs-results-damaged` | data | 16t | copies of the flow's logs and reports edited, tool output (the ORFS platform is the 16-track one) | ORFS verdict (route violations, slew, taps) |
| `powerpins-model-ignores-vgnd` | data | 16t, 18t | a copy of lib/*.v whose model ignores VGND, a view (the writer fault is the patch verilog-ignores-vgnd) | Verilog power-pin states |
| `powerpins-x-optimistic-sequential` | data | 16t | X-optimistic flip-flop and clock-gate models in a copy of lib/*.v, a view (16 tracks: the only sequential cells) | Verilog power-pin states (uncertain clock edges) |
| `remeasure-liberty-damaged` | data | 16t, 18t | a pin capacitance, a power table, a leakage value x1.3 in a copy of the tt Liberty, a view; compared with the run's own re-measurement | Liberty re-measurement |
| `remeasure-sequential-liberty-damaged` | data | 16t | sequential tables damaged in a copy of a Liberty file, a view (16 tracks: the only sequential cells): clock-to-output, setup, the clock pin rise_power x2 and fall_power x0.5, a min_pulse_width x2, one state leakage x30 | Liberty re-measurement (flip-flop and clock gate) |
| `remeasure-coverage-cut-short` | data | 16t, 18t | a corner and a cell removed from a copy of the run's coverage record, a result | coverage accounting of the re-measurement |
| `targets-csv-damaged` | data | 16t | a measured value raised in a copy of a committed report CSV, a result; targets.toml reads both libraries' reports in one run, so the 16-track pass damages a row of each | targets evaluation (make unmet) |
| `verilog-specify-unguarded` | data | 16t, 18t | the `ifndef SYNTHESIS guards removed from a copy of lib/*.v, a view | Yosys reads the Verilog models |
| `liberty-old-power-template` | data | 16t, 18t | a power template on input_net_transition in a copy of a lib/*.lib file, a view | OpenSTA report_power on the Liberty |
| `template-gds-lef-damaged` | data | 16t, 18t | one cell's nwell moved in a copy of the built GDS and one li1 pin moved off the pin grid in a copy of the committed LEF, both views | limits from experiments (template read-back) |
| `netcheck-keeperless-cdl` | data | 16t | deletes dfxtp_1's 4 master feedback devices from a copy of the library CDL: damage to a generated view (CDL), the opposite side of layout-dff-keeper-removed (a spec without the keeper against the CDL with it) | netlist check of the spec against the CDL (state node m does not keep) |
| `drc-damage-in-a-test-layout-cell` | data | 16t, 18t | adds two li1 boxes 0.10 um apart inside a kit cell of a DRC test GDS: an edit of test layout data | DRC, Magic and KLayout, of every test layout using the damaged cell |

The sign-off table of a run (`build/signoff/summary.md`) shows for each drill whether it was
caught and what its check printed; `reports/signoff.md` keeps that table from the landed commit's
run.

## Targets, `make unmet` and `make release`

`targets.toml` holds one row per figure the library promises; each row names its source (a
committed CSV), the corners, the cells (a regular expression on the CSV's `cell` column), the
measured column and either a reference column and a ratio (met when value <= ratio x reference,
same CSV row) or an absolute limit. `make unmet` (`belt unmet`, belt/targets.py) evaluates every
row from the committed files only (nothing is simulated) and prints each (cell, corner) not met
with the measured value, the target and the ratio; `.ci/run` prints this list after `make test`
(the run's exit status stays that of the tests). The rows and how each is measured:

| row | promise | measured by |
|---|---|---|
| `fo4-hd` | extracted FO4 <= 0.90 x hd, every inv/buf/clkinv/clkbuf, tt and ss | `reports/postlayout_<corner>.csv` `fo4_ps` vs `kit_fo4_ps`: both C-extracted by one Magic recipe, FO4 bench |
| `fo4-hs` | extracted FO4 <= 1.00 x hs, tt and ss, where hs has the cell | `fo4_ps` vs `hs_fo4_ps`, same extraction and bench; cells hs lacks (inv_12, buf_12) are named as not compared |
| `d500-hd`, `d500-hs` | delay into 0.5 pF of every drive-16 cell <= 0.90 x hd and <= 1.00 x hs, tt and ss | `d500_ps` vs `kit_d500_ps` / `hs_d500_ps`: (tpLH + tpHL) / 2 into 0.5 pF, input from a copy of the same cell (`postlayout.BigLoad`) |
| `energy-hd` | energy per transition <= 1.00 x hd, tt | `energy_fJ` vs `kit_energy_fJ`: supply energy per output transition on the FO4 bench (load charging included, so a larger Cin counts) |
| `area-hd` | area <= 1.00 x hd, drives 8 and up | `area_um2` (our prBoundary) vs `kit_area_um2` (kit LEF SIZE) |
| `leak-hvt-hd` | worst-input-state leakage of every hvt cell <= 1.00 x hd, tt and ss | the larger of `leak_a0_nW`/`leak_a1_nW` vs the kit hd cell of the same name (`inv_hvt_4` vs hd `inv_4`), both from the post-layout DC deck (*Leakage* under *Liberty and datasheets*); cells = the `_hvt_` ones whose CDL has a `pfet_01v8_hvt`; pending while there is none; a (cell, corner) whose value or the kit's is below the row's `noise`, 1e-9 nW (100 x `leakage.NOISE`, the largest move at gmin / 100 of a value above it was 7.7e-11 nW), is listed as not compared (today none: the smallest worst-state value of these rows is 2.2e-3 nW, inv_hvt_2 at tt) |
| `fo4-hvt-hd` | extracted FO4 of every hvt cell <= 0.90 x hd, tt and ss | `fo4_ps` vs `kit_fo4_ps` on the hvt rows (hvt pull-ups both) |
| `energy-hvt-hd` | energy per transition of every hvt cell <= 1.00 x hd, tt | `energy_fJ` vs `kit_energy_fJ` on the hvt rows |
| `fo4-rc-hd` | RC-extracted FO4 <= 0.90 x hd (RC-extracted), inv_16 buf_16 clkinv_8 clkbuf_16 | `rc_fo4_ps` vs `kit_rc_fo4_ps` (Magic `extresist all` on both) |
| `resim-10pct` | every timing and power arc within 10 % of its Liberty table, every corner file | `reports/resim.csv` `err_pct` (three points per arc, error relative to max(|simulated|, 20 ps / 3 fJ), see `make resim`) |
| `cts-skew`, `cts-latency`, `cts-power` | CTS trials, every trial and setting, tt and ss: our clock skew <= the kit's, insertion latency (max) <= 0.90 x the kit's, clock power <= 1.00 x the kit's | `reports/cts.csv` `skew_ps` (max − min rising-edge latency over all flip-flops), `latency_max_ps`, `clk_power_uW` (`report_power` group Clock) vs the `kit_` columns (`make cts`) |
| `char-time-8`, `char-time-8-18t` | all 16 corners characterized uncached within 10 minutes on 8 cores, each library | `reports/liberty_time.csv` and `reports/18t/liberty_time.csv` `wall_s`, written by `make bench` (`belt bench-report --liberty`; `belt liberty --bench` too): a measured run time, the one kept in `reports/` because the row reads it; `make lib` never writes it |
| `d1000-hd-buf16`, `d1000-hd-clkbuf16` | 18 tracks: delay into 1 pF of every drive >= 20 <= 0.90 x the kit hd buf_16 and <= 0.90 x its clkbuf_16, tt and ss | `reports/18t/postlayout_<corner>.csv` `d1000_ps` vs `kit_buf_16_d1000_ps` / `kit_clkbuf_16_d1000_ps`: the BigLoad bench with 1 pF on ours and on the kit's cells |
| `area-per-drive` | 18 tracks: area per unit drive of every drive >= 20 <= the 16-track drive-16 cell of its family (clkinv: clkinv_8), tt | `area_per_drive_um2` (prBoundary / drive) vs `ref16_area_per_drive_um2` (the committed 16-track LEF SIZE / drive) |
| `resim-10pct-18t` | as `resim-10pct`, the 18-track library | `reports/18t/resim.csv` |
| `repair-16t`, `repair-18t` | no slew, capacitance or fan-out violator left by OpenROAD `repair_design` on the 1 pF, fan-out-64 and 1 pF-port cases, each library | `reports/repair.csv`, `reports/18t/repair.csv` `violators_after` (`make repair`) |
| `drill-misses` | no listed miss: every planted fault of the drill list caught by its check, each library | `reports/drill_misses.csv` `missed` (`tests/drill_runner.py --misses`, from the drill list's `miss` entries; `tests/test_drills.py` fails while the file differs, and a drill with a `miss` entry must still be missed by its check). Not met: the pin-capacitance rise/fall swap (see *The re-measurement, entry by entry*) |
| `drill-corners` | every Liberty re-measurement drill caught in every corner file its patch touches, each library | `reports/drill_corners.csv` `files_not_checked` (`tests/drill_runner.py --corners`, from the drill list; `tests/test_drills.py` fails while the file differs): a patch to the Liberty writer or the leakage solver changes all 16 corner files of a library. The writer drills write and judge all 16 (from the saved characterization and re-measurement, see *The re-measurement, entry by entry*). Not met: the leakage-gmin drill changes the solver, so its files must be characterized again; it re-measures tt, ss_n40C_1v28 and ff_n40C_1v95 (one corner file more costs about 50 s of one core uncached, and the 2-core CI budget has no room for the other 13) |

**Not met, pending, not compared.** A (cell, corner) whose value is over its target, whose value
is empty, or whose source file is missing is *not met*. A row with `noise` compares only values
above it: a (cell, corner) whose value or reference is below it is printed as not compared,
with both values. A row that selects no cell is not met as
well, unless it is marked `pending_without_cells` (the hvt rows, for a library without hvt
cells); such a row is printed as PENDING and does not block a release. A cell whose optional
reference is empty (hs has no such cell) is listed as not compared. Nothing is skipped silently.

**Release.** `make release` (`belt release`) refuses, with the reasons and exit status 2, while
`make unmet` lists a row not met, while `git status` is not clean, while the version sources
disagree, or when the tag exists. Otherwise it writes `docs/release.md` (version, base commit,
corners, cells, sha256 of every committed view in `lib/`), commits it and tags `v<version>`. The
version is written once, in `belt/__init__.py` (`__version__`): `pyproject.toml` reads it
(`dynamic`), `belt liberty` writes it as the Liberty `revision` and `belt lef` into the LEF
header; `tests/test_targets.py` checks that they agree, that a release is refused with today's
non-empty list (in a scratch clone) and that a met list tags (in a scratch clone, never the real
tree).
