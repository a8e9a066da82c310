PYTHON ?= .venv/bin/python
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),/opt/eda/bin/python3)
SIZES := design/sizes.toml
CAPACITANCE := models/spiral_capacitance.toml
FAMILIES := design/spiral_families.toml
ITF := $(KIT)/libs.tech/parasitics/itf/sg13g2_typ.itf
JOBS ?= 1

# A centring round builds the notch of its own sizes in a folder of its own, so every
# path of the drawn notch below follows BUILD.
BUILD ?= build
LAYOUT_BUILD := $(BUILD)/layout
XSCHEM_BUILD := $(BUILD)/xschem
EXTRACTION_BUILD := $(BUILD)/extraction
MODEL_BUILD := $(BUILD)/models
CAPACITANCE_CHECKED := $(MODEL_BUILD)/spiral_capacitance.checked

# ENVIRONMENT
# A first run makes the venv, so that both README commands work on a fresh clone.
VENV := .venv/.installed

$(VENV): pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install -q numpy scipy scikit-rf jinja2 fastcap2 matplotlib pytest
	.venv/bin/pip install -q --no-deps -e .
	touch $@

.PHONY: all schematics layout extraction models drawn-notch spiral-cap bias-search centre stage1 mismatch benches tables \
	test-table plots signoff test clean

all: schematics layout extraction models benches

# SCHEMATICS
# stage1 joins the cells once the sizes hold it, as it does in hootir schematic.
CELLS := notch_core notch notch_bias $(shell grep -qs '^\[stage1[].]' $(SIZES) && echo stage1)
VIEWS := $(foreach cell,$(CELLS),$(cell).sch $(cell).sym $(cell).spice)
VIEW_SOURCES := $(SIZES) $(wildcard xschem/templates/*.j2) $(wildcard hootir/*.py)
XSCHEM_HOME := $(or $(HOME),$(CURDIR)/build/home)

.PHONY: views check-views

schematics: $(addprefix $(XSCHEM_BUILD)/,$(VIEWS)) $(LAYOUT_BUILD)/sizes.tcl

$(addprefix $(XSCHEM_BUILD)/,$(foreach cell,$(CELLS),$(cell).sch $(cell).sym)) &: $(VIEW_SOURCES) | $(VENV)
	$(PYTHON) -m hootir schematic --sizes $(SIZES) --out $(XSCHEM_BUILD)

# xschem stops without a word when HOME is unset or names a folder not made yet, as a fresh
# CI home may, so $HOME/.xschem is made first. Its raw netlist names this machine, so
# tidy-netlist rewrites it and checks the device lines against the sizes. The built
# folder joins the library path, so that a cell finds the views of the cells below it.
$(XSCHEM_BUILD)/notch.spice: $(XSCHEM_BUILD)/notch_core.sch $(XSCHEM_BUILD)/notch_core.sym

$(XSCHEM_BUILD)/%.spice: $(XSCHEM_BUILD)/%.sch $(XSCHEM_BUILD)/%.sym | $(VENV)
	mkdir -p "$(XSCHEM_HOME)/.xschem" $(XSCHEM_BUILD)/raw
	rm -f $(XSCHEM_BUILD)/raw/$*.spice
	HOME="$(XSCHEM_HOME)" xschem --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/$(XSCHEM_BUILD)' \
		-n -s -q -x -o $(XSCHEM_BUILD)/raw $(XSCHEM_BUILD)/$*.sch
	$(PYTHON) -m hootir tidy-netlist $(XSCHEM_BUILD)/raw/$*.spice \
		--source xschem/$*.sch --sizes $(SIZES) --cell $* --out $@

$(LAYOUT_BUILD)/sizes.tcl: $(SIZES) hootir/sizes.py | $(VENV)
	$(PYTHON) -m hootir layout-params --sizes $(SIZES) --out $@

views: $(addprefix $(XSCHEM_BUILD)/,$(VIEWS)) $(MODEL_BUILD)/inductor2.spice
	cp $(addprefix $(XSCHEM_BUILD)/,$(VIEWS)) xschem/
	cp $(MODEL_BUILD)/inductor2.spice models/

check-views: $(addprefix $(XSCHEM_BUILD)/,$(VIEWS))
	for view in $(VIEWS); do cmp $(XSCHEM_BUILD)/$$view xschem/$$view || exit 1; done

# LAYOUT
layout: $(LAYOUT_BUILD)/notch_core.gds $(LAYOUT_BUILD)/notch.gds

$(LAYOUT_BUILD)/notch_core.gds $(LAYOUT_BUILD)/notch_core.pins.tcl &: layout/notch_core.tcl layout/common.tcl \
		$(LAYOUT_BUILD)/sizes.tcl
	NOTCH_SIZES=$(LAYOUT_BUILD)/sizes.tcl NOTCH_GDS=$(LAYOUT_BUILD)/notch_core.gds \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/notch_core.tcl </dev/null

# Lf is drawn by the kit's KLayout PCell, which Magic then reads as it is.
$(LAYOUT_BUILD)/lf.gds $(LAYOUT_BUILD)/lf.pins.tcl &: layout/inductor2.py $(LAYOUT_BUILD)/sizes.tcl
	$(KLAYOUT_PYTHON) layout/inductor2.py --sizes $(LAYOUT_BUILD)/sizes.tcl --spiral lf \
		--out $(LAYOUT_BUILD)/lf.gds --pins $(LAYOUT_BUILD)/lf.pins.tcl

$(LAYOUT_BUILD)/notch.gds $(LAYOUT_BUILD)/notch.leads.tcl &: layout/notch.tcl layout/common.tcl \
		$(LAYOUT_BUILD)/sizes.tcl $(LAYOUT_BUILD)/notch_core.gds $(LAYOUT_BUILD)/notch_core.pins.tcl \
		$(LAYOUT_BUILD)/lf.gds $(LAYOUT_BUILD)/lf.pins.tcl
	NOTCH_SIZES=$(LAYOUT_BUILD)/sizes.tcl NOTCH_GDS=$(LAYOUT_BUILD)/notch.gds \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/notch.tcl </dev/null

# EXTRACTION
# The project's own netlist of notch: Magic's devices and wiring without the spiral,
# with one inductor2 instance, its outside leads and the spiral's metal capacitance
# at its ends.
$(EXTRACTION_BUILD)/notch.wiring.spice: layout/extract_notch.tcl layout/common.tcl $(LAYOUT_BUILD)/notch.gds
	NOTCH_GDS=$(LAYOUT_BUILD)/notch.gds NOTCH_WIRING=$@ \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract_notch.tcl </dev/null

$(EXTRACTION_BUILD)/notch.spice: $(EXTRACTION_BUILD)/notch.wiring.spice $(LAYOUT_BUILD)/lf.pins.tcl \
		$(LAYOUT_BUILD)/notch.leads.tcl $(CAPACITANCE_CHECKED) $(wildcard hootir/*.py) | $(VENV)
	$(PYTHON) -m hootir extract-notch --wiring $< --pins $(LAYOUT_BUILD)/lf.pins.tcl \
		--leads $(LAYOUT_BUILD)/notch.leads.tcl --sizes $(SIZES) --capacitance $(CAPACITANCE) --out $@

extraction: $(EXTRACTION_BUILD)/notch.spice

# MODELS
# The field solves of the spirals take about an hour, so their results are committed with
# the stack and the mesh counts they were made with. The build only checks that they still
# belong to the kit's stack, the mesh counts of hootir.capacitance, the families and the
# drawn spirals; make spiral-cap solves them again.
$(CAPACITANCE_CHECKED): $(CAPACITANCE) $(FAMILIES) $(SIZES) $(ITF) $(wildcard hootir/*.py) | $(VENV)
	$(PYTHON) -m hootir check-spiral-cap --capacitance $(CAPACITANCE) --sizes $(SIZES) \
		--families $(FAMILIES) --itf $(ITF)
	mkdir -p $(@D)
	touch $@

spiral-cap: | $(VENV)
	$(PYTHON) -m hootir spiral-cap --sizes $(SIZES) --families $(FAMILIES) --itf $(ITF) \
		--jobs $(JOBS) --out $(CAPACITANCE)

$(MODEL_BUILD)/inductor2.spice: $(SIZES) $(CAPACITANCE_CHECKED) hootir/model_lib.py hootir/inductor.py \
		hootir/templates/inductor2.spice.j2 | $(VENV)
	$(PYTHON) -m hootir model-lib --sizes $(SIZES) --capacitance $(CAPACITANCE) --out $@

models: $(MODEL_BUILD)/inductor2.spice

# The drawn notch of one sizes file, as a centring round measures it: the project's
# extraction of notch, the generator's netlist and the spiral model.
drawn-notch: $(EXTRACTION_BUILD)/notch.spice $(XSCHEM_BUILD)/notch_bias.spice $(MODEL_BUILD)/inductor2.spice

# BENCHES
BENCHES := build/benches/tb_core.spice build/benches/tb_zin.spice build/benches/tb_bias.spice \
	build/benches/tb_stage1.spice

benches: $(BENCHES)

# The testbench finds the cell symbols in xschem/, so that folder joins xschem's library path.
build/benches/%.spice: xschem/%.sch xschem/notch_core.sym xschem/notch.sym xschem/notch_bias.sym \
		xschem/stage1.sym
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

# BIAS SEARCH
# The search judges a few thousand candidates, about a minute on six workers, so its choice
# is committed. The build checks that the choice still follows from the design file, its
# first cut, the tables and the spiral solves, and still passes; make bias-search runs it again.
DESIGN := design/irlna.toml
CHOICE := design/notch_bias.toml
BIAS_CHECKED := build/design/notch_bias.checked

$(BIAS_CHECKED): $(CHOICE) $(DESIGN) $(CAPACITANCE_CHECKED) \
		$(TABLE_CORNERS:%=$(TABLE_DIR)/%.npz) $(wildcard hootir/*.py) | $(VENV)
	$(PYTHON) -m hootir check-bias --choice $(CHOICE) --design $(DESIGN) \
		--tables $(TABLE_DIR) --capacitance $(CAPACITANCE)
	mkdir -p $(@D)
	touch $@

bias-search: $(CAPACITANCE_CHECKED) tables | $(VENV)
	$(PYTHON) -m hootir bias-search --design $(DESIGN) --tables $(TABLE_DIR) \
		--capacitance $(CAPACITANCE) --jobs $(JOBS) --out $(CHOICE)

# CENTRING
# Each round of the centring draws and extracts the notch and runs ngspice at every
# corner, a few minutes a round, so its record and the sizes it draws are committed. The
# build replays the rounds on the recorded drawn nulls and checks that they still lead to
# the committed sizes; make centre draws them again.
CENTRING := design/centring.toml
CENTRING_CHECKED := build/design/centring.checked
CONFIG := signoff/irlna.toml

$(CENTRING_CHECKED): $(CENTRING) $(SIZES) $(CHOICE) $(DESIGN) $(CONFIG) $(CAPACITANCE_CHECKED) \
		$(TABLE_CORNERS:%=$(TABLE_DIR)/%.npz) $(wildcard hootir/*.py) | $(VENV)
	$(PYTHON) -m hootir check-centring --record $(CENTRING) --sizes $(SIZES) --design $(DESIGN) \
		--choice $(CHOICE) --config $(CONFIG) --tables $(TABLE_DIR) --capacitance $(CAPACITANCE)
	mkdir -p $(@D)
	touch $@

centre: $(CAPACITANCE_CHECKED) tables | $(VENV)
	$(PYTHON) -m hootir centre --design $(DESIGN) --choice $(CHOICE) --config $(CONFIG) \
		--tables $(TABLE_DIR) --capacitance $(CAPACITANCE) --jobs $(JOBS) --work build/centring \
		--out $(CENTRING) --sizes-out $(SIZES)

# STAGE 1
# The sizing report of stage 1 at Q 10, 7 and 14, its figures at every corner with the
# drawn notch as its schematic holds it and as extracted, and the check that the real part of its input impedance stays positive
# from 0.5 to 15 GHz with the notch at its maximum setting.
STAGE1_REPORT := build/stage1/report.txt

$(STAGE1_REPORT): $(DESIGN) $(CHOICE) $(CENTRING) $(SIZES) $(CAPACITANCE_CHECKED) \
		$(TABLE_CORNERS:%=$(TABLE_DIR)/%.npz) build/extraction/notch.spice \
		build/xschem/notch_bias.spice $(wildcard hootir/*.py) | $(VENV)
	$(PYTHON) -m hootir stage1 --design $(DESIGN) --choice $(CHOICE) --record $(CENTRING) \
		--sizes $(SIZES) --tables $(TABLE_DIR) --capacitance $(CAPACITANCE) --out $@

stage1: $(STAGE1_REPORT)

# SPREAD
# The tool's sigma of the null over the kit's local mismatch, term by term, on the notch as
# the zin bench simulates it, and again on the schematic's instances, where Mn is one
# device of many fingers.
mismatch: $(CENTRING_CHECKED) build/extraction/notch.spice build/xschem/notch.spice \
		build/xschem/notch_bias.spice | $(VENV)
	$(PYTHON) -m hootir mismatch --out build/mismatch/extracted.txt
	$(PYTHON) -m hootir mismatch --notch build/xschem/notch.spice --out build/mismatch/schematic.txt

# SIGN-OFF
signoff: all
	signoff run signoff/irlna.toml

# The form test reads the netlist that the sign-off simulates.
build/extracted/notch_core.spice: build/layout/notch_core.gds build/xschem/notch_core.spice signoff/irlna.toml
	signoff extract signoff/irlna.toml notch_core

# The tests of R4 and R5 read what the sign-off measured on notch: the d that the kit's
# LVS deck finds and Magic's own extraction. A full sign-off run leaves both too.
SIGNOFF_REPORT := build/signoff/irlna/report.json

$(SIGNOFF_REPORT): build/layout/notch.gds build/extraction/notch.spice build/xschem/notch.spice \
		signoff/irlna.toml
	signoff run signoff/irlna.toml --only lvs,pex

test: build/extracted/notch_core.spice $(SIGNOFF_REPORT) tables $(BIAS_CHECKED) $(CENTRING_CHECKED) \
		$(STAGE1_REPORT) | $(VENV)
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
