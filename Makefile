# BELT flow. Each target is one step, in flow order; `make lib` runs them all, `make test` verifies.
PY      ?= python3
VENV    := .venv
BELT    := $(VENV)/bin/python -m belt
CONFIG  := configs/sky130.conf
STAMP   := $(VENV)/.installed
# Row height: 16t (default) or 18t; every step works on that library (`make lib` and `make test`
# run both). The 18-track library has its own spec, physical CDL, reports/18t and build/18t.
BELT_LIB ?= 16t
export BELT_LIB
LIBNAME := sky130_belt_sc_$(BELT_LIB)
ifeq ($(BELT_LIB),16t)
SPEC    := cells/belt.prs
REP     := reports
else
SPEC    := cells/belt_$(BELT_LIB).prs
REP     := reports/$(BELT_LIB)
endif

.PHONY: lib lib-16t lib-18t toolcheck setup config netlist check-netlist verilog gds drc lvs lef pictures extract char \
        postlayout liberty resim kit-compare datasheets block repair orfs cts size bench test unmet release \
        remeasure clean

# both heights: the 16-track library, then the 18-track one (inv/buf/clkinv/clkbuf, physical cells)
lib: toolcheck setup
	$(MAKE) BELT_LIB=16t lib-16t
	$(MAKE) BELT_LIB=18t lib-18t
lib-16t: setup config netlist check-netlist verilog gds drc lvs lef pictures char postlayout \
     liberty resim kit-compare datasheets block repair
lib-18t: setup netlist check-netlist verilog gds drc lvs lef pictures postlayout liberty resim \
     datasheets block repair

# 0. set-up: the tools of the README's table on PATH at their versions (stdlib Python, before the
# venv), then a local venv from PyPI
toolcheck:
	$(PY) belt/toolcheck.py
$(STAMP): pyproject.toml
	$(PY) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@
setup: $(STAMP)

# 1. netlist release: config check, spec -> CDL, independent check, Verilog models
config: setup
	$(BELT) config --check -c $(CONFIG) -o reports/config_check.md
netlist: setup
	$(BELT) netlist $(SPEC) -c $(CONFIG) -o lib/$(LIBNAME).cdl
check-netlist: netlist
	$(BELT) check-netlist $(SPEC) lib/$(LIBNAME).cdl -c $(CONFIG)
verilog: setup
	$(BELT) verilog $(SPEC) -c $(CONFIG) -o lib/$(LIBNAME).v
	$(BELT) verilog $(SPEC) -c $(CONFIG) --blackbox -o lib/$(LIBNAME)__blackbox.v

# 2. layout and physical verification
gds: setup
	$(BELT) layout $(SPEC) -c $(CONFIG)
drc: gds         # Magic drc(full) + KLayout mr deck, tapped cells and abutment arrays, kit XOR
	$(BELT) drc -o $(REP)/drc.md
lvs: gds         # Magic extraction + netgen against lib/*.cdl
	$(BELT) lvs -o $(REP)/lvs.md
lef: gds
	$(BELT) lef -o lib/$(LIBNAME).lef
pictures: gds
	$(BELT) pictures
extract: gds     # C and RC netlists of ours and the kit's cells into build/extract/
	$(BELT) extract
	$(BELT) extract --kit

# 3. characterization (ngspice, one session per corner)
char: setup      # pre-layout FO4 reports, ours beside the kit (reports/char_*)
	$(BELT) char
postlayout: gds  # extracted ours vs extracted kit hd and hs at tt/ss, 0.5 pF, leakage, P/N (reports/postlayout_*)
	$(BELT) postlayout
liberty: lef     # NLDM Liberty per corner from the extracted layouts (lib/*.lib)
	$(BELT) liberty
resim: liberty   # every Liberty arc re-simulated against its table (reports/resim.*)
	$(BELT) resim
kit-compare: liberty  # nand2/nor2/dfxtp/dlclkp beside the kit's (reports/seq_vs_kit.md)
	$(BELT) kit-compare -o reports/seq_vs_kit.md
datasheets: liberty pictures  # docs/datasheets/<cell>.md + .png
	$(BELT) datasheet

# 4. the library in a routed block (OpenROAD), DRC/LVS/STA sign-off
block: lef liberty
	$(BELT) block -o $(REP)/block.md

repair: lef liberty  # OpenROAD repair_design on tests/cases/repair: 1 pF, fan-out 64, 1 pF port
	$(BELT) repair -o $(REP)/repair.csv

orfs: gds        # ORFS (platform/belt16) on the block through finish, into build/orfs/
	$(BELT) orfs

cts: lef liberty # CTS trials in OpenROAD, our clock buffers beside the kit's (reports/cts.*)
	$(BELT) cts -o reports/cts.md --csv reports/cts.csv

# not part of lib or test
size: setup      # best-delay search on extracted layouts, minutes (reports/sizing.md)
	$(BELT) size
# where the time goes, both heights: FO4 sessions, all Liberty corners uncached (wall per step
# into reports/liberty_time.csv, CPU seconds per step and family), step check; then the slowest
# tests of each library's last `make test` (build/bench/<lib>/liberty_cpu.csv, slowest_tests.csv)
bench: setup
	set -e; for L in 16t 18t; do export BELT_LIB=$$L; \
	  $(BELT) bench; \
	  $(BELT) bench-report --liberty; \
	  $(BELT) liberty --step-check ss_n40C_1v28; \
	done
	rc=0; for L in 16t 18t; do BELT_LIB=$$L $(BELT) bench-report --tests || rc=1; done; exit $$rc
remeasure: setup # independent re-measurement of every lib/*.lib (also part of make test)
	$(BELT) remeasure

# both heights; the 18-track run collects the test files that check a library's cells and views
# (tests/conftest.py TESTS_18T), each over that library's cells
test: setup
	BELT_LIB=16t $(VENV)/bin/python -m pytest -q -n $(shell nproc)
	BELT_LIB=18t $(VENV)/bin/python -m pytest -q -n $(shell nproc)

# 5. targets and release (from the committed reports; see targets.toml)
unmet: setup     # print every target not met: value, target, cell, corner
	@$(BELT) unmet
release: setup   # refuses unless every target is met and the tree is clean; tags v<version>
	$(BELT) release

clean:
	rm -rf build
