# coshift: build the library views and run the sign-off gates.
#   make            build every cell from source and publish views/ (LEF, Liberty, Verilog)
#   make test       rebuild into build/ and run every gate (tests/run.py); views/ is not touched
#   make drc|lvs|pex|lib|lef|verilog|report|mc|block [CELLS="CELL ..."]   one step, for all cells or the named ones
#   make kit-fixture   measure the kit cells the definitions compare with into tests/fixtures/kit_cells.json
SHELL := /bin/bash
PY    ?= python3
ALL_CELLS := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.json))))
CELLS ?= $(or $(COSHIFT_CELLS),$(ALL_CELLS))
# An unknown name stops make before anything is built, with the flow's own message.
ifneq ($(filter-out $(ALL_CELLS),$(CELLS)),)
$(error $(shell $(PY) flow/common.py --check-cells $(CELLS) 2>&1))
endif
KPY   ?= $(or $(PYTHON_EXE),python3)
MAGIC  = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
TEMPLATE = template/coshift_template.tcl
CORNERS  = $(shell $(PY) -c 'import sys; sys.path.insert(0, "flow"); import spice; print(*spice.CORNERS)')
# Every recipe runs as a recorded build step (flow/cost.py: wall time and core-seconds)
COST     = $(PY) flow/cost.py step
# The test stages (tests/run.py): the level shifters first, the other cells after
STAGE1   = $(shell COSHIFT_CELLS="$(CELLS)" $(PY) -c 'import sys; sys.path.insert(0, "flow"); import celldef, common; print(*[c for c in common.cells() if celldef.load(c).kind in ("LH", "HL")])')

export PDK = ihp-sg13g2

.PHONY: all views gds netlist drc lvs pex lib lef verilog report publish-reports kit-fixture mc block test cost clean kitcheck FORCE
.DELETE_ON_ERROR:

all: views publish-reports

kitcheck:
	@$(PY) flow/kitcheck.py

# --- per-cell build products (build/ is never committed) ---
# Second expansion: a plain `cells/%/%.tcl` substitutes only the first %, so
# the rule never matched and an edited source did not rebuild.
.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.tcl $(TEMPLATE) flow/layout.tcl flow/layout.py | kitcheck
	@$(COST) gds $* -- $(PY) flow/layout.py $*

build/sch/%.spice: cells/$$*/$$*.sch flow/netlist.py | kitcheck
	@$(COST) netlist $* -- $(PY) flow/netlist.py $*

build/pex/%.spice: build/gds/%.gds flow/pex.tcl flow/pex.py
	@$(COST) pex $* -- $(PY) flow/pex.py $*

gds:     $(CELLS:%=build/gds/%.gds)
netlist: $(CELLS:%=build/sch/%.spice)
pex:     $(CELLS:%=build/pex/%.spice)

drc: gds
	@$(PY) flow/drc.py $(CELLS)

lvs: gds netlist
	@$(PY) flow/lvs.py $(CELLS)

# --- library views: built into build/views, published to views/ by `make` ---
build/views/coshift.lef: $(CELLS:%=build/gds/%.gds) flow/lef.py $(foreach c,$(CELLS),cells/$(c)/$(c).v)
	@$(COST) lef -- $(PY) flow/lef.py --out $@ $(CELLS)

build/views/coshift_%.lib: $(CELLS:%=build/pex/%.spice) flow/char.py flow/bench.py flow/spice.py flow/celldef.py $(foreach c,$(CELLS),cells/$(c)/$(c).json)
	@$(COST) lib_$* -- $(PY) flow/char.py --corner $* --out $@ $(CELLS)

build/views/coshift.v: build/views/coshift_typ_1p20V_3p30V_25C.lib flow/verilog.py flow/bench.py $(foreach c,$(CELLS),cells/$(c)/$(c).v)
	@$(COST) verilog -- $(PY) flow/verilog.py --lib $< --out $@ $(CELLS)

lef:     build/views/coshift.lef
lib:     $(CORNERS:%=build/views/coshift_%.lib)
verilog: build/views/coshift.v

views: lef lib verilog
	@mkdir -p views && cp build/views/coshift.lef build/views/coshift.v $(CORNERS:%=build/views/coshift_%.lib) views/

# build/reports/: CELL.md, README.md (ranking), unmet.tsv (the cells' rows) and report.json,
# from the fresh Liberty, the kit fixture and the cells' own lowest-VDDL, Monte-Carlo and
# estimate runs; `make` publishes them to reports/ and merges the rows into tests/unmet.tsv.
# build/reports/cells holds the cell list, rewritten only when it changes.
REPORT_INPUTS = $(CORNERS:%=build/views/coshift_%.lib) $(CELLS:%=build/pex/%.spice) $(CELLS:%=build/gds/%.gds) \
  build/reports/cells tests/fixtures/kit_cells.json $(foreach c,$(CELLS),cells/$(c)/$(c).json) \
  flow/report.py flow/kitcells.py flow/estimate.py flow/bench.py flow/spice.py flow/verilog_model.py
build/reports/cells: FORCE
	@mkdir -p $(@D); echo "$(CELLS)" | cmp -s - $@ || echo "$(CELLS)" > $@
FORCE:
build/reports/report.json: $(REPORT_INPUTS)
	@$(COST) report -- $(PY) flow/report.py $(CELLS)
report: build/reports/report.json
publish-reports: report
	@$(PY) flow/report.py --publish $(CELLS)

# tests/fixtures/kit_cells.json: the kit cells the definitions name, measured once on the flow's bench
kit-fixture:
	@$(PY) flow/kitcells.py

# 200 Monte-Carlo samples per cell and its kit cell (slow, VDDL 0.9 V): build/mc/CELL.md only
mc: pex
	@$(PY) flow/report.py --mc 200 $(CELLS)

block: gds netlist lef lib
	@$(PY) flow/block.py

# The test run, in the user's order: stage 1 builds the level shifters (kinds LH,
# HL) and runs every gate on them, the routed block included; stage 2 builds the
# other cells and runs the gates on them.  A failed build step or a failed stage-1
# gate ends the run with the summary line.  build/cost/ records what each step and
# gate cost (`make cost`).
BUILD_STEPS = gds netlist pex lef lib verilog report
test:
	@rm -rf build/cost && mkdir -p build/cost; \
	export COSHIFT_COST_LOG=$(CURDIR)/build/cost/records.jsonl; start=$$(date +%s.%N); \
	COSHIFT_CELLS="$(STAGE1)" $(MAKE) --no-print-directory -j$$(nproc) $(BUILD_STEPS) || \
	  { echo "FAIL  build: a build step failed (its error line above names its log)"; \
	    echo "0 passed, 1 failed"; exit 1; }; \
	COSHIFT_CELLS="$(CELLS)" $(PY) tests/run.py --stage 1 -j$$(nproc) || \
	  { COSHIFT_CELLS="$(CELLS)" $(PY) flow/cost.py --total $$start; exit 1; }; \
	if [ "$(STAGE1)" != "$(CELLS)" ]; then \
	  COSHIFT_CELLS="$(CELLS)" $(MAKE) --no-print-directory -j$$(nproc) $(BUILD_STEPS) || \
	    { $(PY) tests/run.py --stage 2 --build-failed; exit 1; }; \
	fi; \
	COSHIFT_CELLS="$(CELLS)" $(PY) tests/run.py --stage 2 -j$$(nproc); status=$$?; \
	COSHIFT_CELLS="$(CELLS)" $(PY) flow/cost.py --total $$start; exit $$status

# What the last `make test` cost, per step and gate, and projected to 12 and 25 cells
cost:
	@$(PY) flow/cost.py

# The flow's ngspice settings against 0.25 ps references, worst error per entry type
# and time (flow/accuracy.py; not in CI: about 40 min on 2 cores): build/accuracy/accuracy.md
.PHONY: accuracy
accuracy: pex
	@$(PY) flow/accuracy.py $(CELLS)

# tests/fixtures/roadmap.tsv: the deliverables table of ../shared/ROADMAP.md with its origin;
# then one row of tests/unmet.tsv per deliverable not built (decided from the tree)
.PHONY: roadmap
roadmap:
	@$(PY) flow/roadmap.py

clean:
	rm -rf build
