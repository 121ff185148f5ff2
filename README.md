# BELT — Buffer Engine for Large-drive Tracks

A Python generator of SKY130 standard cells (library `sky130_belt_sc_16t`): inverters, buffers,
clock inverters and clock buffers in many drives, from one-line production-rule specs.

## Set-up on a fresh machine: two commands

    make lib     # creates .venv from PyPI, then builds and verifies every cell
    make test    # runs the test suite (what .ci/run calls)

Tools used from PATH: magic, netgen, klayout, ngspice, openroad, sta, yosys; `$PDK_ROOT` with sky130A.

## Layout of the tree

| path | what |
|---|---|
| `cells/belt.prs` | the spec: one production-rule line per cell |
| `configs/sky130.conf` | prs2net-style config (lambda 75 nm, N 6 / P 10 lambda, L 2 lambda, p_n_ratio 1.512) |
| `belt/` | the package: `config` (config file), `spec` (parser), `netlist` (CDL writer), `cli` |
| `lib/` | committed views: `sky130_belt_sc_16t.cdl` (later .lef, .v, one .lib per corner) |
| `reports/` | short committed reports (`config_check.md`, ...) |
| `build/` | everything built (GDS in `build/gds/`); git-ignored |
| `tests/cases/` | inputs we wrote; `tests/fixtures/` files from elsewhere |

## Spec syntax

One cell per line, `name : rule ; rule ...`; `#` or `//` start a comment.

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
  as Magic extracts it inside areaid.standardc.
- Errors print `file:line:col: error: cause`, exit with status 2 and leave no output file.

## CDL

`belt netlist cells/belt.prs -o lib/sky130_belt_sc_16t.cdl`: one `.subckt` per cell, ports in the
order inputs, outputs, `VPWR VGND VPB VNB` (signal pins A, Y for inverters, A, X for buffers); each
device `XM<k> drain gate source bulk sky130_fd_pr__<model> w=<total um> l=<um> nf=<k>`.

`belt check-netlist [SPEC] [CDL]` (`make check-netlist`) checks a CDL against the spec with its own
reading of spec and config (`belt/netcheck.py`, no code shared with the parser): ports, model, W,
L, nf, bulks, the conduction function of every network, series gate order and the lvt `* note:`.
Exit 0 with a one-line verdict, 2 with every mismatch on stderr.

## Verilog

`belt verilog -o lib/sky130_belt_sc_16t.v` (`make verilog`): one module per spec cell plus tap,
fill_1/2/4, decap_4/8 (power pins only), tiehi (HI = 1) and tielo (LO = 0). Each function is
derived switch-level from the transistor networks, not from the cell name. Ports in CDL order;
`` `ifdef USE_POWER_PINS `` adds `input VPWR VGND VPB VNB` (as in the kit), and then outputs are x
unless VPWR = 1 and VGND = 0. `specify` paths are zero (`(A -=> Y) = (0:0:0, 0:0:0)`); real delays
come from Liberty/SDF. `tests/test_verilog.py` simulates every cell exhaustively in Icarus.
