PYTHON ?= /usr/bin/python3
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
NPROC := $(shell nproc)
VENV := .venv
PY := $(VENV)/bin/python
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
# a long TMPDIR hangs yosys abc, so /tmp is the default where the user sets none
TMPDIR ?= /tmp
export TMPDIR

CELLS := abr_inv_1 abr_inv_4 abr_clkbuf_8 abr_fa_cmc_1
TECH := $(wildcard tech/*.py) tech/sky130.yaml

.PHONY: all setup cells lef extract extract-rc lib views fo4 optimism carry sweep-cmc sweep-check eec-example block rings structures picture grid grid-check figures signoff test pytest pending clean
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

build/gds/abr_inv_%.gds: cells/abr_inv.py cells/stages.py $(TECH) | setup
	$(PY) cells/abr_inv.py --drive $* --out build/gds

build/gds/abr_clkbuf_%.gds: cells/abr_clkbuf.py cells/stages.py $(TECH) | setup
	$(PY) cells/abr_clkbuf.py --drive $* --out build/gds

build/gds/abr_fa_cmc_1.gds: cells/abr_fa_cmc.py cells/adder_rows.py cells/stages.py $(TECH) | setup
	$(PY) cells/abr_fa_cmc.py --k-c1 1 --k-c2 1 --out build/gds

# schematics filled from a template, compared with the committed ones
SCHEMATICS := build/cells/abr_fa_cmc_1.spice

build/cells/abr_fa_cmc_1.spice: cells/schematic.py cells/abr_fa_cmc.spice.template | setup
	@mkdir -p build/cells
	$(PY) cells/schematic.py --k-c1 1 --k-c2 1 --out build/cells

# abstracts
lef: $(CELLS:%=build/lef/%.lef)

build/lef/%.lef: build/gds/%.gds cells/%.spice tech/write_lef.tcl
	@mkdir -p build/lef
	CELL=$* GDS=$< SPICE=cells/$*.spice OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) tech/write_lef.tcl > build/lef/$*.log 2>&1 \
		|| (tail -20 build/lef/$*.log; exit 1)
	@test -s $@ || (echo "magic wrote no LEF for $*, see build/lef/$*.log"; exit 1)

# extraction and characterisation
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
CORNERS := tt_025C_1v80 ss_100C_1v60
LIBS := $(CORNERS:%=build/lib/abr__%.lib)

extract: $(EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/%.spice signoff/abr.toml
	signoff extract signoff/abr.toml $*

# the resistive extraction of the library and of the kit cells measured beside it, for every figure set beside silicon
RESISTIVE := build/extracted_rc
KIT_REFERENCES := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__clkbuf_8 sky130_fd_sc_hd__fa_1 \
	sky130_fd_sc_hd__fa_2 sky130_fd_sc_hd__fa_4
EXTRACTED_RC := $(CELLS:%=$(RESISTIVE)/%.spice) $(KIT_REFERENCES:%=$(RESISTIVE)/%.spice)

extract-rc: $(EXTRACTED_RC)

$(EXTRACTED_RC) &: $(CELLS:%=build/gds/%.gds) $(CELLS:%=cells/%.spice) signoff/resistive.toml
	signoff extract signoff/resistive.toml $(CELLS) $(KIT_REFERENCES) --to $(RESISTIVE) --out build/signoff/resistive -j $(NPROC)

# the kit's tie cell, which the oscillation check stitches into the rings
TIE_EXTRACTED := build/extracted/sky130_fd_sc_hd__conb_1.spice

$(TIE_EXTRACTED): signoff/abr.toml
	signoff extract signoff/abr.toml sky130_fd_sc_hd__conb_1

lib: $(LIBS)

$(LIBS) &: $(EXTRACTED) abrisk/characterise.py abrisk/spice.py abrisk/liberty.py abrisk/library.py abrisk/logic.py lef/*.lef | setup
	$(PY) -m abrisk.characterise $(CELLS) --corners $(CORNERS) --out build/lib

# copy fresh views over the committed ones, after a change that moves them
views: lef lib
	cp $(CELLS:%=build/lef/%.lef) lef/
	cp $(LIBS) lib/
	$(PY) cells/specify.py $(CELLS:%=cells/%.v)

# fo4 delay and switching energy beside the kit inverter on both extractions; the resistive tables are the sweep's
# reference at each corner
fo4: $(EXTRACTED) $(EXTRACTED_RC) | setup
	signoff extract signoff/abr.toml sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_4 sky130_fd_sc_hd__clkbuf_8
	$(PY) -m abrisk.fo4 --corner tt_025C_1v80 --extraction rc --out runs/fo4_tt.txt
	$(PY) -m abrisk.fo4 --corner ss_100C_1v60 --extraction rc --out runs/fo4_ss.txt
	$(PY) -m abrisk.fo4 --corner tt_025C_1v80 --extraction c --out runs/fo4_tt_c.txt
	$(PY) -m abrisk.fo4 --corner ss_100C_1v60 --extraction c --out runs/fo4_ss_c.txt
	$(PY) -m abrisk.fo4 --corner tt_025C_1v80 --extraction rc --pairs abr_inv_4:sky130_fd_sc_hd__inv_4 \
		abr_clkbuf_8:sky130_fd_sc_hd__clkbuf_8 --out runs/fo4_drivers_tt.txt
	$(PY) -m abrisk.fo4 --corner tt_025C_1v80 --extraction c --pairs abr_inv_4:sky130_fd_sc_hd__inv_4 \
		abr_clkbuf_8:sky130_fd_sc_hd__clkbuf_8 --out runs/fo4_drivers_tt_c.txt

# one arc of each cell of the tt Liberty against the c and rc netlists
optimism: $(EXTRACTED) $(EXTRACTED_RC) | setup
	$(PY) -m abrisk.optimism --out runs/liberty_optimism_tt.md

# carry stage delay and energy beside the kit full adder, on each extraction
CARRY_RC := runs/carry_tt_rc.txt

carry: build/extracted/abr_fa_cmc_1.spice $(EXTRACTED_RC) | setup
	signoff extract signoff/abr.toml sky130_fd_sc_hd__fa_1
	$(PY) -m abrisk.carry --corner tt_025C_1v80 --extraction c --out runs/carry_tt.txt
	$(PY) -m abrisk.carry --corner tt_025C_1v80 --extraction rc --out $(CARRY_RC)

# energy-delay sweep of the mirror adder after extraction, and the three points that CI simulates again
SWEEP := runs/sweep_cmc_tt.csv

sweep-cmc: $(EXTRACTED) | setup
	$(PY) -m abrisk.sweep --corner tt_025C_1v80 --out $(SWEEP)
	$(PY) -m abrisk.eec $(SWEEP) --delay d --out-dir runs
	$(PY) -m abrisk.eec $(SWEEP) --delay ring_d --out-dir runs

sweep-check: $(EXTRACTED) | setup
	rm -rf build/sweep/check
	$(PY) -m abrisk.sweep --points 1,1 4,4 10,10 --corner tt_025C_1v80 --folder build/sweep/check --compare $(SWEEP)

# example of the fit on points generated from the curve's equation
eec-example: | setup
	$(PY) tests/cases/eec/make_cases.py
	$(PY) -m abrisk.eec tests/cases/eec/eec_example.csv --out-dir doc

# views of the densest table point of the mirror adder, for the dense block alone
DENSE := abr_fa_cmc_k4p5_k9p5
DENSE_DIR := build/dense
DENSE_LIB := $(DENSE_DIR)/lib/abr__tt_025C_1v80.lib

$(DENSE_DIR)/gds/$(DENSE).gds: cells/abr_fa_cmc.py cells/adder_rows.py cells/stages.py $(TECH) | setup
	$(PY) cells/abr_fa_cmc.py --k-c1 4.5 --k-c2 9.5 --out $(DENSE_DIR)/gds

$(DENSE_DIR)/cells/$(DENSE).spice: cells/schematic.py cells/abr_fa_cmc.spice.template | setup
	@mkdir -p $(DENSE_DIR)/cells
	$(PY) cells/schematic.py --k-c1 4.5 --k-c2 9.5 --out $(DENSE_DIR)/cells

$(DENSE_DIR)/lef/$(DENSE).lef: $(DENSE_DIR)/gds/$(DENSE).gds $(DENSE_DIR)/cells/$(DENSE).spice tech/write_lef.tcl
	@mkdir -p $(DENSE_DIR)/lef
	CELL=$(DENSE) GDS=$< SPICE=$(DENSE_DIR)/cells/$(DENSE).spice OUT=$@ magic -dnull -noconsole -rcfile $(MAGICRC) \
		tech/write_lef.tcl > $(DENSE_DIR)/lef/$(DENSE).log 2>&1 || (tail -20 $(DENSE_DIR)/lef/$(DENSE).log; exit 1)
	@test -s $@ || (echo "magic wrote no LEF for $(DENSE), see $(DENSE_DIR)/lef/$(DENSE).log"; exit 1)

$(DENSE_DIR)/extracted/$(DENSE).spice: $(DENSE_DIR)/gds/$(DENSE).gds $(DENSE_DIR)/cells/$(DENSE).spice \
		$(DENSE_DIR)/lef/$(DENSE).lef flow/dense/cell.toml
	signoff extract flow/dense/cell.toml $(DENSE) --to $(DENSE_DIR)/extracted --out $(DENSE_DIR)/signoff -j $(NPROC)

$(DENSE_LIB): $(DENSE_DIR)/extracted/$(DENSE).spice $(DENSE_DIR)/lef/$(DENSE).lef abrisk/characterise.py abrisk/spice.py \
		abrisk/liberty.py abrisk/library.py abrisk/logic.py | setup
	$(PY) -m abrisk.characterise $(DENSE) --corners tt_025C_1v80 --extracted $(DENSE_DIR)/extracted --lef $(DENSE_DIR)/lef \
		--out $(DENSE_DIR)/lib --build $(DENSE_DIR)/characterise --jobs $(NPROC)

# routed block on abr_dbl and hd rows, from a clean folder; BLOCK=dense routes four stages of the dense point
BLOCK := drivers
BLOCK_DIR := build/flow/$(BLOCK)
BLOCK_GDS := $(BLOCK_DIR)/results/sky130hd/$(BLOCK)/base/6_final.gds
BLOCK_VIEWS_drivers := $(CELLS:%=build/lef/%.lef) $(LIBS)
BLOCK_VIEWS_dense := $(DENSE_DIR)/lef/$(DENSE).lef $(DENSE_DIR)/gds/$(DENSE).gds $(DENSE_DIR)/cells/$(DENSE).spice $(DENSE_LIB) \
	flow/dense/dont_touch.tcl

block: $(BLOCK_GDS)

$(BLOCK_GDS): $(CELLS:%=build/gds/%.gds) $(BLOCK_VIEWS_$(BLOCK)) flow/$(BLOCK)/config.mk flow/library.mk flow/$(BLOCK)/constraint.sdc flow/pdn_rows_off.tcl flow/pdn_rows_on.tcl abrisk/structures.py
	rm -rf $(BLOCK_DIR)
	$(PY) -m abrisk.structures $(BLOCK) --out $(BLOCK_DIR)/src
	@echo "block: OpenROAD flow for $(BLOCK) on $(NPROC) cores, log in $(BLOCK_DIR)/flow.log"
	cd $(BLOCK_DIR) && $(MAKE) -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/$(BLOCK)/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK_DIR) NUM_CORES=$(NPROC) > flow.log 2>&1 || (tail -30 flow.log; exit 1)
	@test -s $@ || (echo "block: the flow wrote no $@"; exit 1)

# ring oscillators, each routed as a block of its own; CI routes ring_cmc31 alone
RINGS := ring_cmc31 ring_kitfa31 ring_kitinv31
CI_RING := build/rings/ring_cmc31.gds

rings: $(RINGS:%=build/rings/%.gds)

build/rings/%.gds: $(CELLS:%=build/gds/%.gds) lef/abr_site.lef $(CELLS:%=lef/%.lef) lib/abr__tt_025C_1v80.lib flow/rings/config.mk flow/library.mk \
		flow/rings/constraint.sdc flow/rings/dont_touch.tcl flow/pdn_rows_off.tcl flow/pdn_rows_on.tcl flow/pin_shapes.py abrisk/structures.py | setup
	rm -rf build/flow/$*
	$(PY) -m abrisk.structures $* --out build/flow/$*/src
	@echo "rings: OpenROAD flow for $* on $(NPROC) cores, log in build/flow/$*/flow.log"
	cd build/flow/$* && MAKEFLAGS= $(MAKE) -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/rings/config.mk \
		RING=$* WORK_HOME=$(CURDIR)/build/flow/$* NUM_CORES=$(NPROC) > flow.log 2>&1 || (tail -30 flow.log; exit 1)
	@mkdir -p build/rings
	$(PY) flow/pin_shapes.py build/flow/$*/results/sky130hd/$*/base/6_final.gds $@ --top $*
	cp build/flow/$*/src/$*.spice build/rings/$*.spice

# picture of the placed block
picture: $(BLOCK_GDS)
	@mkdir -p build/placement
	openroad -python -exit flow/dump_placement.py $(BLOCK_DIR)/results/sky130hd/$(BLOCK)/base/3_place.odb build/placement/$(BLOCK)_3_place.json
	$(PY) -m abrisk.placement_plot build/placement/$(BLOCK)_3_place.json doc/$(BLOCK)_placement.png

# drc, lvs and lef of every point of the mirror adder's K grid, in a configuration of its own, with the layout
# figures of each point; POLY_RUN=fail also fails the target on a gate past the poly run limit
GRID := build/grid
POLY_RUN ?= report

grid: | setup
	rm -rf $(GRID)
	$(PY) cells/cmc_grid.py --out $(GRID) $(if $(GRID_POINTS),--points $(GRID_POINTS))
	@mkdir -p $(GRID)/lef
	xargs -P $(NPROC) -I {} sh -c 'CELL={} GDS=$(GRID)/gds/{}.gds SPICE=$(GRID)/cells/{}.spice OUT=$(GRID)/lef/{}.lef \
		magic -dnull -noconsole -rcfile $(MAGICRC) tech/write_lef.tcl > $(GRID)/lef/{}.log 2>&1; \
		test -s $(GRID)/lef/{}.lef || (echo "magic wrote no LEF for {}"; tail -5 $(GRID)/lef/{}.log; exit 1)' < $(GRID)/cells.txt
	$(PY) -m abrisk.pins $(GRID)/lef/*.lef > $(GRID)/pins.txt || touch $(GRID)/pins.failed
	$(PY) cells/cmc_grid.py --figures --out $(GRID) $(if $(filter fail,$(POLY_RUN)),--fail-past-limit) \
		|| touch $(GRID)/figures.failed
	signoff run $(GRID)/grid.toml --only drc,lvs,lef
	@status=0; \
	if [ -e $(GRID)/pins.failed ]; then \
		echo "grid: $$(grep -c ': FAIL' $(GRID)/pins.txt) of $$(wc -l < $(GRID)/cells.txt) points break the pin rule ($(GRID)/pins.txt)"; \
		status=1; \
	else echo "grid: the pin rule holds on every point ($(GRID)/pins.txt)"; fi; \
	if [ -e $(GRID)/figures.failed ]; then echo "grid: the layout figures failed ($(GRID)/figures.txt)"; status=1; fi; \
	exit $$status

# the grid's checks on the five table points, one floorplan of each kind, in make test
grid-check:
	$(MAKE) grid GRID=build/grid-check GRID_POINTS="1,1 2,2 4.5,9.5 10,1 10,10"

# layout figures of five points of the mirror adder beside the kit's full adders
FIGURES ?= runs/layout_figures.md

figures: | setup
	$(PY) cells/cmc_grid.py --table $(FIGURES) --out build/figures

# sign-off of what was just built
signoff: cells lef lib block $(CI_RING) $(SCHEMATICS) $(EXTRACTED) $(TIE_EXTRACTED)
	signoff run signoff/abr.toml

# the three rings on the resistive extraction in the second configuration, and their table beside the carry bench
structures: rings | setup
	signoff run signoff/structures.toml -j $(NPROC)
	$(PY) -m abrisk.rings build/signoff/structures/report.json --carry $(CARRY_RC) --out runs/structures.md

pending:
	@echo "signoff/pending:"
	@grep -v -E '^\s*(#|$$)' signoff/pending

# the rings are routed for the test that holds each final netlist equal to its description
pytest: setup $(EXTRACTED_RC) rings
	$(PY) -m pytest -q tests

test: signoff pending pytest sweep-check grid-check

clean:
	rm -rf build
