# BELT flow. Each target is one step; `make lib` runs them all, `make test` verifies.
PY      ?= python3
VENV    := .venv
BELT    := $(VENV)/bin/python -m belt
SPEC    := cells/belt.prs
CONFIG  := configs/sky130.conf
LIBNAME := sky130_belt_sc_16t
STAMP   := $(VENV)/.installed

.PHONY: lib setup config netlist gds lef check-netlist verilog lvs extract drc pictures char bench block test clean
lib: setup config netlist check-netlist verilog gds drc lvs pictures

$(STAMP): pyproject.toml
	$(PY) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@
setup: $(STAMP)

config: setup
	$(BELT) config --check -c $(CONFIG) -o reports/config_check.md

netlist: setup
	$(BELT) netlist $(SPEC) -c $(CONFIG) -o lib/$(LIBNAME).cdl

check-netlist: setup
	$(BELT) check-netlist $(SPEC) lib/$(LIBNAME).cdl -c $(CONFIG)

verilog: setup
	$(BELT) verilog $(SPEC) -c $(CONFIG) -o lib/$(LIBNAME).v

char: setup   # FO4 reports per corner, ours beside the kit (reports/char_*.md/.csv, build/char/*.png)
	$(BELT) char

bench: setup  # time the characterization sessions (not a test)
	$(BELT) bench

block: setup  # routed block of every cell + DRC/LVS/STA sign-off (reports/block.md, build/block/)
	$(BELT) block -o reports/block.md

gds: setup
	$(BELT) layout $(SPEC) -c $(CONFIG) -o build/gds

lef: gds
	$(BELT) lef -o lib/$(LIBNAME).lef

lvs: gds
	$(BELT) lvs -o reports/lvs.md

drc: gds
	$(BELT) drc -o reports/drc.md

pictures: gds
	$(BELT) pictures -o build/png

extract: gds
	$(BELT) extract
	$(BELT) extract --kit

test: setup
	$(VENV)/bin/python -m pytest -q -n $(shell nproc)

clean:
	rm -rf build
