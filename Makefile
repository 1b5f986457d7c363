# edtile build

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

BASE_PYTHON ?= python3
VENV := build/venv
PYTHON := $(abspath $(VENV))/bin/python
JOBS ?= $(shell nproc)
export PDK := ihp-sg13g2
export PDK_ROOT

CELLS := pfal_buf pfal_and2 tap tie fill

.PHONY: all check-env venv cells benches views extract char macro studies signoff test clean

all: signoff

# stop early on a missing kit or tool
check-env:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set"; exit 1; }
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "error: kit $(PDK) not found under $(PDK_ROOT)"; exit 1; }
	@for tool in ngspice magic netgen klayout signoff; do \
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

# copy the rebuilt LEF into the committed views
views: cells
	$(PYTHON) -m edtile.views.lef --out build/lef --copy-to views/lef

extract: cells benches
	signoff extract signoff/edtile.toml

# stages that are not built yet print so and stand on signoff/pending
char: extract
	@echo "char: no characterisation yet; see signoff/pending"

macro: char
	@echo "macro: no routed block yet; see signoff/pending"

studies: venv check-env
	$(PYTHON) -m edtile.studies.schematic --out build/studies/schematic --jobs $(JOBS)

signoff: macro studies
	signoff run signoff/edtile.toml

test: venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build/gds build/lef build/report build/benches build/studies build/signoff build/extracted
