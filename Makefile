# estuary-sizer

HOST_PYTHON ?= python3
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
CONFIG := signoff/estuary.toml
STAGE := tools/stage

# The packages of requirements.txt go into a virtual environment under build/, which also
# sees the host's own packages, so nothing is installed where a pinned version is present.
VENV := build/venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed

CELLS := $(shell $(HOST_PYTHON) -m estuary.topology)
GDS := $(CELLS:%=build/gds/%.gds)
SCHEMATICS := $(CELLS:%=build/cells/%.spice)
LEFS := $(CELLS:%=build/lef/%.lef) build/lef/estuary_site.lef
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
BENCHES := $(shell echo $(CELLS) | tr A-Z a-z)
LAYOUT_SOURCES := $(wildcard layout/*.rb) template/double_row.json cells/topologies.py
VARIANTS := tests/cases/sizes/variants.json
TYPICAL_LIB := lib/estuary_typ_1p20V_3p30V_25C.lib
VERILOG := $(CELLS:%=build/verilog/%.v)

.PHONY: all sweep views extract report test build variants signoff oxide block pytest pending probes clean verilog lib characterise packages datasheets
.DELETE_ON_ERROR:

# every cell with a size vector, its committed views, area and figures
all: views extract report lib verilog datasheets

# pinned Python packages
packages: $(INSTALLED)

$(INSTALLED): requirements.txt
	$(HOST_PYTHON) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

# main job: the sizing loop picks each central cell's size vector, then the views follow
SWEPT := LSUP_X1 LSDN_X1 LSUP_ISO0_X1 ISO_AND_X1 LSDN_CC_X1
sweep: $(INSTALLED)
	for cell in $(SWEPT); do $(PYTHON) -m estuary sweep $$cell -j $(JOBS) || exit 1; done
	$(MAKE) --no-print-directory all

build: $(GDS) $(SCHEMATICS) $(LEFS)

build/gds/%.gds: cells/sizes/%.json $(LAYOUT_SOURCES) | $(INSTALLED)
	$(PYTHON) -m estuary layout $*

build/cells/%.spice: cells/sizes/%.json cells/topologies.py template/double_row.json | $(INSTALLED)
	$(PYTHON) -m estuary schematic $* --to build/cells

build/lef/%.lef: build/gds/%.gds build/cells/%.spice estuary/lef.py template/double_row.json
	$(PYTHON) -m estuary.lef $* --gds $< --schematic build/cells/$*.spice --to build/lef

build/lef/estuary_site.lef: template/double_row.json | $(INSTALLED)
	$(PYTHON) -m estuary.lef --site --to build/lef

# copy the views that are committed
views: build
	cp $(SCHEMATICS) cells/
	cp $(LEFS) lef/

# Verilog models from the committed typical Liberty, copied into the committed view
$(VERILOG): build/verilog/%.v: $(TYPICAL_LIB) estuary/verilog.py | $(INSTALLED)
	$(PYTHON) -m estuary verilog $* --lib $(TYPICAL_LIB) --to build/verilog

verilog: $(VERILOG)
	mkdir -p verilog
	cp $(VERILOG) verilog/

extract: build
	$(SIGNOFF) extract $(CONFIG) $(CELLS) -j $(JOBS)

# Liberty of every cell at every corner, from the extracted netlists, copied into the committed view
characterise: $(INSTALLED)
	$(PYTHON) -m estuary characterise $(CELLS) -j $(JOBS)

lib: extract
	$(MAKE) --no-print-directory characterise
	mkdir -p lib
	cp build/lib/estuary_*.lib lib/

report: extract
	$(PYTHON) -m estuary report $(CELLS)
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) -j $(JOBS) --out build/signoff/report

# what CI runs: rebuild into build/, sign off against the committed views, then the own tests
test:
	@$(STAGE) packages $(MAKE) --no-print-directory packages
	@$(STAGE) layout $(MAKE) --no-print-directory build extract
	@$(STAGE) lib $(MAKE) --no-print-directory characterise
	@$(STAGE) oxide $(MAKE) --no-print-directory oxide
	@$(STAGE) block $(MAKE) --no-print-directory block
	@$(STAGE) variants $(MAKE) --no-print-directory variants
	@$(STAGE) signoff $(MAKE) --no-print-directory signoff
	@$(STAGE) tests $(MAKE) --no-print-directory pytest

# the generators over their whole range: draw every variant and judge its drc and lvs
variants: $(INSTALLED)
	$(PYTHON) -m estuary variants $(VARIANTS) --to build/variants
	$(SIGNOFF) run signoff/variants.toml --only drc,lvs --out build/signoff/variants -j $(JOBS)

signoff: build $(VERILOG)
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

# thin-oxide devices that can see 3.3 V, one report per cell in build/oxide
oxide: $(GDS)
	$(PYTHON) -m estuary oxide $(CELLS)

# the afe_ctrl block through ORFS from the committed views and the drawn GDS, its final
# database and GDS in build/block, its supplies and oxide checked
FLOW_HOME ?= /opt/orfs/flow
BLOCK_WORK := build/block/orfs
BLOCK_RESULTS := $(BLOCK_WORK)/results/ihp-sg13g2/afe_ctrl/base
HIGH_PORTS := hv_in[0],hv_in[1],hv_in[2],hv_in[3],hv_out[0],hv_out[1],hv_out[2],hv_out[3],hv_out[4],hv_out[5]

block: $(GDS)
	rm -rf $(BLOCK_WORK) build/block/6_final.odb build/block/6_final.gds
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/afe_ctrl/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_WORK) NUM_CORES=$(JOBS)
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds build/block/
	BLOCK_ODB=build/block/6_final.odb openroad -no_init -exit block/afe_ctrl/check_grid.tcl > build/block/check_grid.log 2>&1; \
	  status=$$?; cat build/block/check_grid.log; exit $$status
	$(PYTHON) -m estuary oxide-layout build/block/6_final.gds --cell afe_ctrl --high "$(HIGH_PORTS)"

pytest: $(INSTALLED)
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadfile tests --deselect $(MAIN_JOB_TESTS)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# one page for each built cell in doc/datasheets, from its benches after extraction and on the
# schematic, the kit benches beside it, the committed Liberty and the LEF and GDS in build/
DATASHEET_RUNS := build/datasheet
# the check of the committed table against the runs that made it, which only make datasheets has
MAIN_JOB_TESTS := tests/test_comparison.py::test_real_page_equals_its_sources
DATASHEET_BENCHES := $(BENCHES) lsup_iso0_x1_power lsup_x1_vs_kit
KIT_BENCHES := $(BENCHES:%=kit_buf_vs_%) lsup_x1_vs_kit kit_leveldown_vs_lsdn_x1 kit_leveldown_vs_lsdn_cc_x1 \
  kit_levelup_vs_lsup_iso0_x1

datasheets: build $(INSTALLED)
	$(SIGNOFF) sim $(CONFIG) $(DATASHEET_BENCHES) -j $(JOBS) --out $(DATASHEET_RUNS)/extracted
	$(SIGNOFF) sim $(CONFIG) $(DATASHEET_BENCHES) --schematic --corner typ_1p20V_3p30V_25C --samples 0 -j $(JOBS) \
	  --out $(DATASHEET_RUNS)/schematic
	$(SIGNOFF) sim $(CONFIG) $(KIT_BENCHES) --corner typ_1p20V_3p30V_25C --at temp=25 -j $(JOBS) --out $(DATASHEET_RUNS)/kit
	$(PYTHON) -m estuary datasheet $(CELLS) --runs $(DATASHEET_RUNS)/extracted \
	  --schematic-runs $(DATASHEET_RUNS)/schematic --kit $(DATASHEET_RUNS)/kit --to doc/datasheets
	$(PYTHON) -m estuary comparison $(DATASHEET_RUNS)/extracted $(DATASHEET_RUNS)/kit
	$(PYTHON) -m pytest -q $(MAIN_JOB_TESTS)

# schematic probes behind the figures in the documents
probes:
	benches/probes/run

clean:
	rm -rf build
