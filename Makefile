PYTHON ?= /usr/bin/python3
PDK_ROOT ?= /opt/pdk
VENV := .venv
PY := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
export TMPDIR := /tmp

CELLS := abr_inv_1
TECH := $(wildcard tech/*.py) tech/sky130.yaml

.PHONY: all setup cells lef signoff test pytest pending clean
.DELETE_ON_ERROR:

all: signoff

# python environment
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@$(PYTHON) -c "import ensurepip, venv" 2>/dev/null || (apt-get update -q && apt-get install -y -q python3-venv)
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# layouts
cells: $(CELLS:%=build/gds/%.gds)

build/gds/abr_inv_%.gds: cells/abr_inv.py $(TECH) | setup
	$(PY) cells/abr_inv.py --drive $* --out build/gds

# abstracts
lef: $(CELLS:%=build/lef/%.lef)

build/lef/%.lef: build/gds/%.gds cells/%.spice tech/write_lef.tcl
	@mkdir -p build/lef
	CELL=$* GDS=$< SPICE=cells/$*.spice OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) tech/write_lef.tcl > build/lef/$*.log 2>&1 \
		|| (tail -20 build/lef/$*.log; exit 1)
	@test -s $@ || (echo "magic wrote no LEF for $*, see build/lef/$*.log"; exit 1)

# sign-off of what was just built
signoff: cells lef
	signoff run signoff/abr.toml

pending:
	@echo "signoff/pending:"
	@grep -v -E '^\s*(#|$$)' signoff/pending

pytest: setup
	$(PY) -m pytest -q tests

test: signoff pending pytest

clean:
	rm -rf build
