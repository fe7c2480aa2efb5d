SHELL := /bin/bash
PYTHON ?= python3
VENV := build/venv
RUN := $(VENV)/bin/python
# the one list of cells is signoff/yokeqa.toml's [library] cells
CELLS := $(shell $(PYTHON) -c 'import tomllib; print(*tomllib.load(open("signoff/yokeqa.toml", "rb"))["library"]["cells"])')
$(if $(CELLS),,$(error signoff/yokeqa.toml gives no [library] cells))
GDS := $(CELLS:%=build/gds/%.gds)
SOURCES := $(wildcard cells/*.py)

.PHONY: all cells lef library extract waveform liberty verilog block picture antenna pin-access qa package report pictures signoff test pending probes benchmark clean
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

# the routed block as make block left it, drawn with the kit's layer properties
KIT_LAYERS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

picture:
	@test -f build/block/6_final.gds || { echo "build/block/6_final.gds is missing; run make block first"; exit 1; }
	klayout -zz -rd gds=build/block/6_final.gds -rd png=build/block/6_final.png -rd layer_map=$(KIT_LAYERS) \
		-r block/picture.py
	@echo "wrote build/block/6_final.png"

# the antenna diode's insertion on the 1 mm wire of the antenna test, in its own OpenROAD run
# on the block's platform overlay
antenna: $(VENV)/ready
	$(RUN) -m block.overlay
	mkdir -p build/antenna
	PLATFORM_DIR=build/block/platform DEF=tests/cases/antenna/wire_with_room.def REPAIRED_DEF=build/antenna/repaired.def \
		openroad -exit -no_init block/antenna.tcl 2>&1 | tee build/antenna/antenna.log; test $${PIPESTATUS[0]} -eq 0

# the tables of the kit findings report, from the decks' report, the kit's typical Liberty and the
# committed output of make pin-access
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
report: qa
	$(VENV)/bin/yokeqa report sg13g2_stdcell --liberty $(KIT_LIBERTY) --access tests/fixtures/sg13g2_stdcell_pin_access.txt

# OpenROAD's own pin access on the kit's LEF, the pin deck's second source, which CI does not run.
# Its output is committed in tests/fixtures. The odb wrappers warn of a leak for each bare pointer
# that the run reads, and the log leaves those lines out.
pin-access:
	mkdir -p build/pin_access
	openroad -python -exit benches/pin_access.py tests/fixtures/sg13g2_stdcell_pin_access.txt 2>&1 \
		| grep -v "^swig/python detected a memory leak" | tee build/pin_access/pin_access.log; test $${PIPESTATUS[0]} -eq 0

# the whole run; its last line is the verdict, which is kept for the end of make test
signoff: cells lef library waveform liberty verilog block report
	signoff run signoff/yokeqa.toml 2>&1 | tee build/signoff.txt; test $${PIPESTATUS[0]} -eq 0

# the QA decks: yq_hv gates, the kit's two libraries are reported with only an undecided cell failing
qa: cells library
	$(VENV)/bin/yokeqa check yq_hv
	$(VENV)/bin/yokeqa check sg13g2_stdcell
	$(VENV)/bin/yokeqa check sg13g2_io

# the wheel, built from a copy of the package's sources so that no earlier build reaches it, installed in a
# fresh environment outside the repository, one for each checkout, and run from a folder of its own on the
# kit's library file by path. build/package.folder names that folder for tests/test_package.py, which
# compares its report with the one that make qa wrote.
PACKAGE := $(or $(TMPDIR),/tmp)/yokeqa-package-$(shell printf '%s' '$(CURDIR)' | md5sum | cut -c1-12)
package: qa
	rm -rf $(PACKAGE)
	mkdir -p $(PACKAGE)/source $(PACKAGE)/run build
	cp -r pyproject.toml yokeqa $(PACKAGE)/source/
	$(RUN) -m pip wheel --quiet --no-deps -w $(PACKAGE) $(PACKAGE)/source
	$(PYTHON) -m venv $(PACKAGE)/venv
	$(PACKAGE)/venv/bin/pip install --quiet $(PACKAGE)/yokeqa-*.whl
	cd $(PACKAGE)/run && ../venv/bin/yokeqa check $(CURDIR)/libraries/sg13g2_stdcell.toml --out . --junit junit.xml
	echo $(PACKAGE) > build/package.folder
	$(RUN) -m pytest -q tests/test_package.py

# every cell of the kit's library with a finding in any deck, from the report that make qa left
pictures: $(VENV)/ready
	rm -rf build/qa/sg13g2_stdcell/pictures
	$(VENV)/bin/yokeqa picture sg13g2_stdcell --findings

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: signoff qa package
	$(RUN) -m pytest -q
	@$(MAKE) --no-print-directory pending
	@tail -n 1 build/signoff.txt

clean:
	rm -rf build

# characterisation of the whole library at both corners on two workers, in runs of its own, and the
# three decks on the kit's cells against the kit's DRC on the same cells
benchmark: extract lef library
	$(RUN) -m char.characterise --jobs 2 --runs build/benchmark/runs --out build/benchmark/liberty
	$(RUN) -m benches.decks_speed --out build/benchmark/decks

# one template number at a time moved past its bound, each in a copy under build/probe;
# the row-end probes run the block's flow in their copies, on the committed Liberty
probes: cells
	$(RUN) -m cells.probe
