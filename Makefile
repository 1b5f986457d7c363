# edtile build

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(abspath $(VENV))/bin/python
JOBS ?= $(shell nproc)
export PDK := ihp-sg13g2
export PDK_ROOT

CELLS := pfal_buf pfal_and2 pfal_xor2 pfal_mux2 spare_pfal_and2 tap tie fill
CELL_LEFS := build/lef/pal3v3_site.lef $(CELLS:%=build/lef/%.lef)
TECH_LEF = $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

# the routed block that stands for the macro until the macro exists
BLOCK := pal_chain4
BLOCK_DIR := build/$(BLOCK)

.PHONY: all check-env venv cells benches views extract char macro block place taps studies signoff test clean

all: signoff

# stop early on a missing kit or tool
check-env:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "error: kit $(PDK) not found under $(PDK_ROOT)"; exit 1; }
	@for tool in ngspice magic netgen klayout openroad signoff; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; done

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# layouts, LEF and the build report
cells: venv check-env
	$(PYTHON) -m edtile.cells --out build $(CELLS)
	$(PYTHON) -m edtile.views.lef --gds build/gds --out build/lef $(CELLS)

# generated sign-off benches, compared with the committed ones by signoff
benches: venv
	$(PYTHON) -m edtile.characterise.benches --out build/benches

# copy the rebuilt LEF, table, Liberty and datasheets into the committed views
views: char
	$(PYTHON) -m edtile.views.lef --out build/lef --copy-to views/lef
	mkdir -p views/tables
	cp build/tables/pfal_cells.csv views/tables/
	$(PYTHON) -m edtile.views.liberty --extracted build/extracted --lef views/lef --runs build/char/static \
	  --out build/lib --jobs $(JOBS) --copy-to views/lib
	$(PYTHON) -m edtile.views.datasheet --table build/tables/pfal_cells.csv --traces build/char/traces \
	  --out build/datasheets --copy-to doc/datasheets

# the row cells only: the block is extracted by signoff run
extract: cells benches
	signoff extract signoff/edtile.toml $(CELLS)

# measured table and datasheets of the power-clocked cells, Liberty of the static cells
char: extract
	$(PYTHON) -m edtile.characterise.pfal --extracted build/extracted --gds build/gds --out build/char \
	  --table build/tables/pfal_cells.csv --jobs $(JOBS)
	$(PYTHON) -m edtile.views.liberty --extracted build/extracted --lef views/lef --runs build/char/static \
	  --out build/lib --jobs $(JOBS)
	$(PYTHON) -m edtile.views.datasheet --table build/tables/pfal_cells.csv --traces build/char/traces \
	  --out build/datasheets

macro: char block

# tile, route and stream out the block; these steps need only built files, so a fault's copy can run them alone
block: place taps
	DESIGN=$(BLOCK) PLACED_DEF=$(BLOCK_DIR)/placed.def OUT_DIR=$(BLOCK_DIR) TECH_LEF=$(TECH_LEF) \
	  CELL_LEFS="$(CELL_LEFS)" THREADS=$(JOBS) openroad -no_init -exit edtile/tile/route.tcl > $(BLOCK_DIR)/route.log \
	  || { tail -20 $(BLOCK_DIR)/route.log; exit 1; }
	grep -E "detailed_route:|route.tcl:" $(BLOCK_DIR)/route.log
	$(PYTHON) -m edtile.tile.merge $(BLOCK_DIR)/$(BLOCK).def --lef $(CELL_LEFS) \
	  --gds $(CELLS:%=build/gds/%.gds) --out $(BLOCK_DIR)/$(BLOCK).gds
	$(PYTHON) -m edtile.tile.netlist macro/$(BLOCK).v --out $(BLOCK_DIR)/$(BLOCK).spice
	{ echo "# written by make block with OpenROAD's write_abstract_lef"; cat $(BLOCK_DIR)/$(BLOCK).lef; } > build/lef/$(BLOCK).lef

place:
	mkdir -p $(BLOCK_DIR)
	$(PYTHON) -m edtile.tile macro/$(BLOCK).v --lef $(CELL_LEFS) --out $(BLOCK_DIR)/placed.def

taps: place
	$(PYTHON) -m edtile.tile.taps $(BLOCK_DIR)/placed.def $(CELL_LEFS)

studies: venv check-env
	$(PYTHON) -m edtile.studies.schematic --out build/studies/schematic --jobs $(JOBS)

signoff: macro studies
	signoff run signoff/edtile.toml

test: venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build/gds build/lef build/report build/benches build/studies build/signoff build/extracted build/char \
	  build/tables build/lib build/datasheets $(BLOCK_DIR)
