PYTHON ?= .venv/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
SIZES := design/sizes.toml

# ENVIRONMENT
# A first run makes the venv, so that both README commands work on a fresh clone.
VENV := .venv/.installed

$(VENV): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q numpy scipy scikit-rf jinja2 matplotlib pytest
	.venv/bin/pip install -q --no-deps -e .
	touch $@

.PHONY: all schematics layout benches tables test-table plots signoff test clean

all: schematics layout benches

# SCHEMATICS
XSCHEM_BUILD := build/xschem
VIEWS := notch_core.sch notch_core.sym notch_core.spice
VIEW_SOURCES := $(SIZES) $(wildcard xschem/templates/*.j2) $(wildcard hootir/*.py)
XSCHEM_HOME := $(or $(HOME),$(CURDIR)/build/home)

.PHONY: views check-views

schematics: $(addprefix $(XSCHEM_BUILD)/,$(VIEWS)) build/layout/sizes.tcl

$(XSCHEM_BUILD)/notch_core.sch $(XSCHEM_BUILD)/notch_core.sym &: $(VIEW_SOURCES) | $(VENV)
	$(PYTHON) -m hootir schematic --sizes $(SIZES) --out $(XSCHEM_BUILD)

# xschem stops without a word when HOME is unset or names a folder not made yet, as a fresh
# CI home may, so $HOME/.xschem is made first. Its raw netlist names this machine, so
# tidy-netlist rewrites it and checks the device lines against the sizes.
$(XSCHEM_BUILD)/notch_core.spice: $(XSCHEM_BUILD)/notch_core.sch $(XSCHEM_BUILD)/notch_core.sym | $(VENV)
	mkdir -p "$(XSCHEM_HOME)/.xschem" $(XSCHEM_BUILD)/raw
	rm -f $(XSCHEM_BUILD)/raw/notch_core.spice
	HOME="$(XSCHEM_HOME)" xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-n -s -q -x -o $(XSCHEM_BUILD)/raw $(XSCHEM_BUILD)/notch_core.sch
	$(PYTHON) -m hootir tidy-netlist $(XSCHEM_BUILD)/raw/notch_core.spice \
		--source xschem/notch_core.sch --sizes $(SIZES) --out $@

build/layout/sizes.tcl: $(SIZES) hootir/sizes.py | $(VENV)
	$(PYTHON) -m hootir layout-params --sizes $(SIZES) --out $@

views: $(addprefix $(XSCHEM_BUILD)/,$(VIEWS))
	cp $^ xschem/

check-views: $(addprefix $(XSCHEM_BUILD)/,$(VIEWS))
	for view in $(VIEWS); do cmp $(XSCHEM_BUILD)/$$view xschem/$$view || exit 1; done

# LAYOUT
layout: build/layout/notch_core.gds

build/layout/notch_core.gds: layout/notch_core.tcl build/layout/sizes.tcl
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/notch_core.tcl </dev/null

# BENCHES
BENCHES := build/benches/tb_core.spice

benches: $(BENCHES)

# The testbench finds the cell symbols in xschem/, so that folder joins xschem's library path.
build/benches/%.spice: xschem/%.sch xschem/notch_core.sym
	mkdir -p "$(XSCHEM_HOME)/.xschem" $(@D)
	rm -f $@
	HOME="$(XSCHEM_HOME)" xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
		-n -s -q -x -o $(CURDIR)/$(@D) $<
	test -s $@

# TABLES
# One ngspice run a corner, each in its own folder, so that make -j runs corners side by side.
# The raw file of a sweep is large, so it is removed once its table is written.
SWEEP := design/tables.toml
TABLE_DIR := build/tables
TABLE_RUNS := build/runs/tables
TABLE_CORNERS := tt slow_hot fast_cold sf fs
TABLE_SOURCES := hootir/tables.py hootir/templates/tables.sp.j2
SPICEINIT := $(KIT)/libs.tech/ngspice/.spiceinit

tables: $(TABLE_CORNERS:%=$(TABLE_DIR)/%.npz)

.PRECIOUS: $(TABLE_RUNS)/%/sweep.sp

$(TABLE_RUNS)/%/sweep.sp: $(SWEEP) $(TABLE_SOURCES) | $(VENV)
	$(PYTHON) -m hootir tables-deck --sweep $(SWEEP) --corner $* --out $@
	cp $(SPICEINIT) $(@D)/.spiceinit

$(TABLE_DIR)/%.npz: $(TABLE_RUNS)/%/sweep.sp
	rm -f $(<D)/sweep.raw $(<D)/ngspice.log
	cd $(<D) && ngspice -b sweep.sp > ngspice.log 2>&1
	$(PYTHON) -m hootir tables-pack --sweep $(SWEEP) --corner $* --raw $(<D)/sweep.raw \
		--log $(<D)/ngspice.log --out $@
	rm -f $(<D)/sweep.raw

# The small table of the unit tests is committed; this remakes it after a change of format.
test-table:
	$(MAKE) tables SWEEP=tests/cases/tables_small.toml TABLE_DIR=tests/cases/tables_small \
		TABLE_RUNS=build/runs/tables_small TABLE_CORNERS=tt

plots: tables | $(VENV)
	$(PYTHON) -m hootir plot --tables $(TABLE_DIR) --out build/plots

# SIGN-OFF
signoff: all
	signoff run signoff/irlna.toml

# The form test reads the netlist that the sign-off simulates.
build/extracted/notch_core.spice: build/layout/notch_core.gds build/xschem/notch_core.spice signoff/irlna.toml
	signoff extract signoff/irlna.toml notch_core

test: build/extracted/notch_core.spice tables | $(VENV)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
