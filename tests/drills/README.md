# Deliberate test bugs: the planted faults of BELT

Every file here but this one and `drills.toml` is a deliberate test bug: a patch in `git diff`
format that breaks the product on purpose. None of them is ever applied to the tree.
`tests/drill_runner.py` copies the tree's files to a scratch folder, applies one patch there with
`git apply`, runs the regeneration steps the list gives (e.g. `belt verilog` after a Verilog
writer fault) and then the check that must catch the fault. `tests/test_drills.py` runs every
patch drill of the list on every landing, on each library the list names for it, and fails when

- a patch no longer applies to the tree (`git apply --check`, the test names the patch),
- a patch file is not in the list, or a listed one is missing, or its header is not the one below,
- a check passes on the damaged copy, crashes, or fails without printing its stated reason.

## The list

`drills.toml` is the one list of planted faults: every patch drill and every data drill (below),
the check that must catch it and the libraries it runs on. The sign-off table at the end of
`make test` counts a drill as caught when its test items all pass; a listed drill that did not
run makes the run INCOMPLETE.

## A patch file's header

The lines before the first `diff --git` line:

    # DELIBERATE TEST BUG: <what the fault does, in one sentence>
    # Not a change to land: tests/drill_runner.py applies it to a scratch copy of the tree only.
    # Must be caught by: <the check, as in the list's `catches`> (<test or command>)
    # Expected message: <each check's `expect` regular expression, verbatim>

To write one: copy the file to break outside the tree, edit the copy, then
`.venv/bin/python tests/drill_runner.py --diff <path in the tree> <edited copy>` prints the patch;
put the header above it and add the entry to `drills.toml`. Run it with
`.venv/bin/python tests/drill_runner.py --lib 16t <name>` (the log is in `build/drills/`).

## The unpatched side

Each check of a patch drill is a check the suite also runs on the tree as it is, where it must
pass: the full-library DRC and LVS, `belt check-netlist`, the pytest tests the list names, the
re-measurement of every committed Liberty file. So the stated reason a check prints on the
damaged copy comes from the patch. Two checks read inputs the suite does not otherwise use, and
each has a test of its own: the lvt case (`tests/test_netlist.py::
test_check_netlist_passes_on_the_lvt_case`) and a file written by `belt liberty --cell inv_1`,
whose inv_1 group equals the committed file's (`tests/test_liberty.py::
test_cell_option_writes_the_named_cells_with_the_library_numbers`).

## Data drills: damage to data stays in test functions

A fault in the source is a patch here. Damage to data stays a small test-side function (listed in
`drills.toml` with `test` and `why`, so the sign-off still counts it):

- **Generated views** (`lib/*.lef`, `lib/*.lib`, `lib/*.v`, `lib/*.cdl`): files the writers
  produce. A writer bug is a patch drill (`verilog-ignores-vgnd`, `liberty-pin-cap`,
  `liberty-energy`, `liberty-leakage`); a hand edit of a committed view is caught by the
  regeneration tests. The data drills show that the checks reading a view (LEF pins against the
  GDS, the Verilog models against the spec, the Liberty re-simulation and re-measurement,
  OpenSTA, Yosys, the antenna check, netgen's property check, `check-netlist`) catch damage in
  it whatever wrote it. The LVS drills on a copy of the library CDL (`lvs-ports-swapped`,
  `lvs-w-just-past-tolerance`, `lvs-l-just-past-tolerance`, `lvs-diode-just-past-tolerance`)
  compute their values when they run, from the CDL and from the tolerance the netgen setup file
  gives, so they stay one grid step past the tolerance whatever the setup says; a patch would
  carry fixed numbers.
- **A GDS built in the run** (`lvs-buf8-contact-removed`, `lvs-hvt-without-hvtp`): one licon or
  the hvtp shapes deleted from a fresh build; the generator has no single line that drops one
  contact, and a patch per shape would repeat the generator faults above (`layout-*`).
- **Kit data** (`lvs-kit-contact-removed`, `lvs-kit-finger-count`, and the DRC test layout of
  `drc-damage-in-a-test-layout-cell`, which holds kit cells): not our source.
- **Results and logs** (`remeasure-coverage-cut-short`: the run's coverage record;
  `targets-csv-damaged`: a committed report CSV; `orfs-results-damaged`: the flow's logs).

The full list with each drill's libraries and check is the table in the project README
(*Planted faults*).
