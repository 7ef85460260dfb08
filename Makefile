SHELL := /bin/bash
PYTHON := .venv/bin/python
CONFIG := signoff/hardcells.toml

# Each stage prints its wall time, so that the CI budget can be read from the log.
STAGE = start=$$(date +%s); trap 'echo "stage $@: $$(( $$(date +%s) - start )) s"' EXIT;

CORNERS := tt_1p20V_27C ss_1p08V_125C
LOGIC_CELLS := hc_dff_basic_1 hc_celem_1 hc_latch_dice_1
# Kit cells extracted for the study beside ours.
KIT_CELLS := sg13g2_dfrbp_1

.PHONY: all check test keeper layout views extract lib verilog signoff handcheck pictures report datasheet refresh trials flow block clean

all: pictures signoff

# The hand check reads the signoff run, so it runs after all, and the verdict is printed again last.
# The block comes first, because tests/test_block.py reads the routed block.
check: block test keeper all
	@$(MAKE) --no-print-directory handcheck
	@echo "signed off by this run: $$(tail -n 1 build/signoff.txt)"

.venv/installed: pyproject.toml
	python3 -m venv .venv
	.venv/bin/pip install --quiet --upgrade pip
	.venv/bin/pip install --quiet -e .
	touch $@

test: .venv/installed
	@$(STAGE) $(PYTHON) -m pytest -q

# The keeper of hc_celem_1 against its stack in the schematic, at seven corners.
keeper: .venv/installed
	@$(STAGE) $(PYTHON) -m hardcells.keeper --to build/keeper

layout: .venv/installed
	@$(STAGE) $(PYTHON) -m hardcells.build gds build/gds

views: layout
	@$(STAGE) $(PYTHON) -m hardcells.build site build/lef && $(PYTHON) -m hardcells.build lef build/lef

# Netlists that signoff itself simulates, so that Liberty is characterised on the same ones.
extract: views
	@$(STAGE) signoff extract $(CONFIG) $(LOGIC_CELLS) $(KIT_CELLS) --to build/extracted

# Liberty at the CI corners from our own ngspice runs; signoff holds lib/ equal to build/lib/.
WORKERS ?= $(shell nproc)
lib: extract
	@$(STAGE) for corner in $(CORNERS); do $(PYTHON) -m hardcells.characterise $$corner --workers $(WORKERS) || exit 1; done

# Verilog models whose specify blocks come from the typical Liberty.
verilog: .venv/installed
	@$(STAGE) $(PYTHON) -m hardcells.views.verilog lib/hardcells_tt_1p20V_27C.lib build/verilog

# The verdict is signoff's last line; only SIGNOFF PASS is signed off.
signoff: views lib verilog datasheet block
	@$(STAGE) signoff run $(CONFIG) | tee build/signoff.txt; status=$${PIPESTATUS[0]}; \
	  echo "signed off by this run: $$(tail -n 1 build/signoff.txt)"; exit $$status

# Hand sum of the switched capacitance of hc_dff_basic_1 against the supply power that the
# bench clock_to_q gave at tt_1p20V_27C, and the bench's clock-to-Q against the tt Liberty.
# Both read the last signoff run and simulate nothing. The third strikes one node of the
# extracted hc_dff_basic_1 for 1 ps at tt_1p20V_27C and holds its critical charge against
# C x VDD from the extracted capacitance. It runs ngspice for about 80 s. The fourth re-simulates
# GATE to Q of the extracted hc_latch_dice_1 at ss_1p08V_125C, 18.6 ps and 300 fF, with Q settled
# before the edge, against the committed Liberty. Each runs even when one before it fails.
handcheck: .venv/installed
	@$(STAGE) status=0; \
	  $(PYTHON) -m hardcells.characterise.power || status=1; \
	  $(PYTHON) -m hardcells.characterise.liberty_delay || status=1; \
	  $(PYTHON) -m hardcells.seu.handcheck || status=1; \
	  $(PYTHON) -m hardcells.characterise.resimulate || status=1; \
	  exit $$status

# Layout pictures for the datasheets; they stay under build/ and are never committed.
pictures: layout
	@$(STAGE) $(PYTHON) -m hardcells.views.picture --to build/doc

# The study table of doc/study.md, from the last signoff run, its bench outputs and freshly
# extracted netlists.
report: extract
	@$(STAGE) $(PYTHON) -m hardcells.study

# One page for every cell with signal pins in the Liberty files at both CI corners, found in the
# files themselves. Tap and fill cells have supply pins only and get none. The pages are committed,
# and signoff holds them equal to the ones written under build/.
datasheet: .venv/installed
	@$(STAGE) $(PYTHON) -m hardcells.views.datasheet --to build/datasheets

# Copy freshly built views over the committed ones after a deliberate change.
refresh: views lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(MAKE) --no-print-directory verilog
	cp build/verilog/*.v verilog/
	$(MAKE) --no-print-directory datasheet
	cp build/datasheets/*.md doc/datasheets/

# The generator 1 and 2 attempts recorded in doc/cells.md; not part of CI. Each attempt is staged
# under build/trials/NAME/ and judged alone beside hc_tap_dh by signoff's drc, one after another.
trials: layout
	@$(STAGE) $(PYTHON) -m hardcells.trials.drc build/trials

# The Liberty view that yosys reads in a flow through flow/hardcells.mk, written beside the GDS.
flow: layout
	@$(STAGE) $(PYTHON) -m hardcells.views.synthesis lib/hardcells_tt_1p20V_27C.lib build/flow/hardcells_tt_1p20V_27C.lib

# The routed test block from OpenROAD-flow-scripts. HC_CELEM=kit puts the kit stand-in in
# place of hc_celem_1. The final database, GDS, DEF and netlist are copied to build/block.
# The flow is called as plain make, because a recipe that names $(MAKE) runs under make -n
# too and would wipe build/block.
HC_CELEM ?= cell
BLOCK_THREADS := 4
BLOCK_RESULTS := build/block/results/ihp-sg13g2/hc_block/$(HC_CELEM)

block: flow
	@$(STAGE) test -n "$(FLOW_HOME)" || { echo "FLOW_HOME is not set" >&2; exit 1; }; \
	  rm -rf build/block && mkdir -p build/block; \
	  echo "block: C-element form $(HC_CELEM), $(BLOCK_THREADS) threads"; \
	  make --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	    WORK_HOME=$(CURDIR)/build/block FLOW_VARIANT=$(HC_CELEM) HC_CELEM=$(HC_CELEM) \
	    NUM_CORES=$(BLOCK_THREADS) > build/block/flow.txt 2>&1 \
	    || { tail -n 40 build/block/flow.txt; echo "block: the flow failed, see build/block/flow.txt" >&2; exit 1; }; \
	  cp $(addprefix $(BLOCK_RESULTS)/6_final.,odb gds def v) build/block/ || exit 1; \
	  echo "$(HC_CELEM)" > build/block/celem_form.txt; \
	  logs=build/block/logs/ihp-sg13g2/hc_block/$(HC_CELEM); \
	  grep -h "TAP-0004\|FLW-090[13]\|DPL-0001" $$logs/*.log; \
	  grep -h "DRT-0199" $$logs/5_2_route.log | tail -n 1; \
	  $(PYTHON) -m hardcells.block --form $(HC_CELEM)

clean:
	rm -rf build
