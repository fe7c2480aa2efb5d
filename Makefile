SHELL := /bin/bash
PYTHON ?= python3
VENV := build/venv
RUN := $(VENV)/bin/python
CELLS := yq_hv_inv_1 yq_hv_buf_1 yq_hv_nand2_1 yq_hv_nand3_1 yq_hv_aoi21_1 yq_hv_oai22_1 yq_hv_tiehi_1 yq_hv_tielo_1 yq_hv_antenna_1 yq_hv_tap_1 yq_hv_fill_1
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard cells/*.py)

.PHONY: all cells lef library extract waveform liberty verilog block picture antenna pin-access qa signoff test pending probes benchmark clean
.DELETE_ON_ERROR:

all: signoff

$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -e .
	touch $@

cells: $(GDS)

build/gds/%.gds: $(SOURCES) $(VENV)/ready
	$(RUN) -m cells.build $*

lef: $(GDS)
	$(RUN) -m cells.lef

# the library file through which the QA decks know yq_hv
library: $(VENV)/ready
	$(RUN) -m cells.library

# the flat netlists with parasitics that signoff simulates, which the characteriser reads too
extract: cells
	signoff extract signoff/yokeqa.toml

# the gate-shaped input edge, measured on the extracted inverter; the characteriser and
# signoff read the committed copy, signoff/waveform.toml, which signoff compares with this one
waveform: extract
	$(RUN) -m char.waveform

liberty: extract lef
	$(RUN) -m char.characterise

verilog: liberty
	$(RUN) -m char.verilog

# the routed block, through OpenROAD-flow-scripts on the platform overlay, in one run folder
BLOCK_RESULTS := build/block/run/results/ihp-sg13g2/yokeqa_block/base

block: cells lef liberty
	rm -rf build/block
	$(RUN) -m block.overlay
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/config.mk BLOCK_ROOT=$(CURDIR) \
		WORK_HOME=$(CURDIR)/build/block/run NUM_CORES=$$(nproc)
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/

picture: block
	klayout -zz -rd gds=build/block/6_final.gds -rd png=build/block/6_final.png -r block/picture.py
	@echo "wrote build/block/6_final.png"

# the antenna diode's insertion on the 1 mm wire of the antenna test, in its own OpenROAD run
# on the block's platform overlay
antenna: $(VENV)/ready
	$(RUN) -m block.overlay
	mkdir -p build/antenna
	PLATFORM_DIR=build/block/platform DEF=tests/cases/antenna/wire_with_room.def REPAIRED_DEF=build/antenna/repaired.def \
		openroad -exit -no_init block/antenna.tcl 2>&1 | tee build/antenna/antenna.log; test $${PIPESTATUS[0]} -eq 0

# OpenROAD's own pin access on the kit's LEF, the pin deck's second source, which CI does not run.
# Its output is committed in tests/fixtures. The odb wrappers warn of a leak for each bare pointer
# that the run reads, and the log leaves those lines out.
pin-access:
	mkdir -p build/pin_access
	openroad -python -exit kit/pin_access.py tests/fixtures/sg13g2_stdcell_pin_access.txt 2>&1 \
		| grep -v "^swig/python detected a memory leak" | tee build/pin_access/pin_access.log; test $${PIPESTATUS[0]} -eq 0

# the whole run; its last line is the verdict, which is kept for the end of make test
signoff: cells lef library waveform liberty verilog block
	signoff run signoff/yokeqa.toml 2>&1 | tee build/signoff.txt; test $${PIPESTATUS[0]} -eq 0

# the QA decks: yq_hv gates, the kit's library is reported with only an undecided cell failing
qa: cells library
	$(VENV)/bin/yokeqa check yq_hv
	$(VENV)/bin/yokeqa check sg13g2_stdcell

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: signoff qa
	$(RUN) -m pytest -q
	@$(MAKE) --no-print-directory pending
	@tail -n 1 build/signoff.txt

clean:
	rm -rf build

# characterisation of the whole library at both corners on two workers, in runs of its own
benchmark: extract lef
	$(RUN) -m char.characterise --jobs 2 --runs build/benchmark/runs --out build/benchmark/liberty

# one template number at a time moved past its bound, each in a copy under build/probe;
# the row-end probes run the block's flow in their copies, on the committed Liberty
probes: cells
	$(RUN) -m cells.probe
