PYTHON ?=      # forces the interpreter of .venv
PYTHON_HDL ?=  # forces the interpreter of .venv-hdl
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
export KLAYOUT_PATH = $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export PYTHONPATH = $(CURDIR)
export OMP_NUM_THREADS = 1
JOBS ?= $(shell env -u OMP_NUM_THREADS nproc)

VENV = .venv
VENV_HDL = .venv-hdl
PY = $(VENV)/bin/python
PY_HDL = $(VENV_HDL)/bin/python

LAYOUTS = $(wildcard cells/*/layout.py)
SCHEMATICS = $(wildcard cells/*/schematic.py)
ENGINE = keenlift/template.py keenlift/stick.py keenlift/layout.py keenlift/sources.py
CHARACTERISER = keenlift/characterise.py keenlift/liberty.py keenlift/logic.py \
  keenlift/rawfile.py keenlift/waveform.py keenlift/library.py
BUILT = build/views
TYPICAL = lift_typ_0p60V_25C

.PHONY: all venvs gds extract views spice lef lib verilog update-views sizing platform block test clean

all: venvs gds extract views block

# VENVS
# Each venv records its interpreter in .python. The stamp is rewritten only when the choice
# changes, so a new interpreter rebuilds the venv and an unchanged one does not.
SELECT = python3 keenlift/python_select.py

venvs: $(VENV)/.installed $(VENV_HDL)/.installed

$(VENV)/.python: FORCE
	@$(SELECT) --venv $(VENV) --low 3.11 --high 3.13 --variable PYTHON --force "$(PYTHON)" \
	  --reason "tomllib needs 3.11 or newer" --stamp $@

$(VENV_HDL)/.python: FORCE
	@$(SELECT) --venv $(VENV_HDL) --low 3.11 --high 3.12 --variable PYTHON_HDL --force "$(PYTHON_HDL)" \
	  --reason "hdl21 7.0.0 needs below 3.13 and pandas 3.1.2 needs 3.11 or newer" --stamp $@

$(VENV)/.installed: requirements.txt $(VENV)/.python
	find $(VENV) -mindepth 1 -maxdepth 1 ! -name .python -exec rm -rf {} +
	$$(head -n 1 $(VENV)/.python) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

$(VENV_HDL)/.installed: requirements-hdl.txt $(VENV_HDL)/.python
	find $(VENV_HDL) -mindepth 1 -maxdepth 1 ! -name .python -exec rm -rf {} +
	$$(head -n 1 $(VENV_HDL)/.python) -m venv $(VENV_HDL)
	$(VENV_HDL)/bin/pip install --quiet --disable-pip-version-check -r requirements-hdl.txt
	touch $@

FORCE:

# LAYOUT
gds: build/gds/.drawn

build/gds/.drawn: $(LAYOUTS) $(ENGINE) $(VENV)/.installed
	$(PY) -m keenlift.layout $(LAYOUTS) --out build/gds
	touch $@

# One family only, for the planted faults of signoff/lift.toml.
gds-%: $(VENV)/.installed
	$(PY) -m keenlift.layout cells/$*/layout.py --out build/gds

# EXTRACTION
# The characteriser and every signoff check simulate the netlists that signoff extract
# writes.
extract: build/extracted/.written

build/extracted/.written: build/gds/.drawn $(wildcard views/spice/*.spice) signoff/lift.toml
	signoff extract signoff/lift.toml
	touch $@

# VIEWS
# Views are built under build/views; update-views copies them into views/ for a commit,
# and signoff's rebuilt check compares the two.
views: spice lef lib verilog

spice: $(BUILT)/spice/.written

$(BUILT)/spice/.written: $(SCHEMATICS) $(wildcard cells/*/circuit.py) keenlift/hdl.py keenlift/netlist.py keenlift/spice.py keenlift/sources.py $(VENV_HDL)/.installed
	$(PY_HDL) -m keenlift.netlist $(SCHEMATICS) --out $(BUILT)/spice
	touch $@

lef: $(BUILT)/lef/.written

$(BUILT)/lef/.written: build/gds/.drawn keenlift/lef.py keenlift/library.py
	$(PY) -m keenlift.views lef --gds build/gds --out $(BUILT)/lef
	touch $@

lib: $(BUILT)/lib/.written

$(BUILT)/lib/.written: build/extracted/.written $(BUILT)/lef/.written $(CHARACTERISER) signoff/lift.limits.toml
	$(PY) -m keenlift.characterise -j $(JOBS) --lef $(BUILT)/lef --out $(BUILT)/lib
	touch $@

verilog: $(BUILT)/verilog/.written

$(BUILT)/verilog/.written: $(BUILT)/lib/.written keenlift/verilog.py keenlift/liberty_reader.py keenlift/logic.py
	$(PY) -m keenlift.verilog --lib $(BUILT)/lib/$(TYPICAL).lib --out $(BUILT)/verilog
	touch $@

update-views: views
	for kind in spice lef lib verilog; do \
	  mkdir -p views/$$kind && cp $(BUILT)/$$kind/*.* views/$$kind/; \
	done

# PLATFORM AND BLOCK
# ORFS runs the block on a platform assembled here from the kit's technology LEF, the ORFS
# IHP platform's RC and KLayout files, and the library's built views. Nothing of it is
# committed.
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME
KIT_LEF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
IHP_PLATFORM = $(FLOW_HOME)/platforms/ihp-sg13g2
PLATFORM_DIR = build/platform
BLOCK_DIR = build/block
BLOCK_RESULTS = $(BLOCK_DIR)/results/lift/lift_block/base
BLOCK_SOURCES = $(wildcard block/*.v block/*.tcl block/*.sdc block/*.mk)

platform: $(PLATFORM_DIR)/.written

$(PLATFORM_DIR)/.written: $(wildcard block/platform/*) $(BUILT)/lef/.written $(BUILT)/lib/.written build/gds/.drawn
	rm -rf $(PLATFORM_DIR)
	mkdir -p $(PLATFORM_DIR)/lef $(PLATFORM_DIR)/lib $(PLATFORM_DIR)/gds
	cp block/platform/* $(PLATFORM_DIR)/
	cp $(KIT_LEF) $(BUILT)/lef/*.lef $(PLATFORM_DIR)/lef/
	cp $(BUILT)/lib/$(TYPICAL).lib $(PLATFORM_DIR)/lib/
	cp build/gds/*.gds $(PLATFORM_DIR)/gds/
	cp $(IHP_PLATFORM)/setRC.tcl $(IHP_PLATFORM)/rcx_patterns.rules $(IHP_PLATFORM)/sg13g2.lyp $(IHP_PLATFORM)/sg13g2.map $(PLATFORM_DIR)/
	sed 's|<map-file>sg13g2.map</map-file>|<map-file>$(CURDIR)/$(PLATFORM_DIR)/sg13g2.map</map-file>|' \
	  $(IHP_PLATFORM)/sg13g2.lyt > $(PLATFORM_DIR)/sg13g2.lyt
	touch $@

block: $(BLOCK_DIR)/.routed

$(BLOCK_DIR)/.routed: $(PLATFORM_DIR)/.written $(BLOCK_SOURCES)
	rm -rf $(BLOCK_DIR)
	mkdir -p $(BLOCK_DIR)
	cd $(BLOCK_DIR) && env -u PYTHONPATH $(MAKE) -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(CURDIR)/block/config.mk LIFT_ROOT=$(CURDIR) NUM_CORES=$(JOBS) \
	  > flow.log 2>&1 || { tail -n 40 flow.log; exit 1; }
	touch $@

# SIZING
# Not part of the build; the committed shifter sizes are its result (doc/shifter.rst). It
# simulates the shifter benches on the extracted netlists.
sizing: $(VENV)/.installed build/extracted/.written
	$(PY) -m cells.shift_mirror.sizing --jobs $(JOBS)

# DOCUMENTS
# Both outputs are committed. readme-table reads the committed views, so run it after
# update-views.
.PHONY: pictures readme-table

pictures: build/gds/.drawn keenlift/pictures.py keenlift/library.py
	$(PY) -m keenlift.pictures --gds build/gds --out doc/pictures

readme-table: $(VENV)/.installed keenlift/celltable.py keenlift/liberty_reader.py
	$(PY) -m keenlift.celltable --lib views/lib/$(TYPICAL).lib --lef views/lef --readme README.md

# TESTS AND SIGN-OFF
test: all
	$(PY) -m pytest -q tests
	signoff run signoff/lift.toml

clean:
	rm -rf build
