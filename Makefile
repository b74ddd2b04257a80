# coshift: build the library views and run the sign-off gates.
#   make            build every cell from source and publish views/ (LEF, Liberty, Verilog)
#   make test       rebuild into build/ and run every gate (tests/run.py); views/ is not touched
#   make drc|lvs|pex|lib|lef|verilog|report|mc|block [CELLS="CELL ..."]   one step, for all cells or the named ones
SHELL := /bin/bash
PY    ?= python3
ALL_CELLS := $(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.json))))
CELLS ?= $(ALL_CELLS)
# An unknown name stops make before anything is built, with the flow's own message.
ifneq ($(filter-out $(ALL_CELLS),$(CELLS)),)
$(error $(shell $(PY) flow/common.py --check-cells $(CELLS) 2>&1))
endif
KPY   ?= $(or $(PYTHON_EXE),python3)
MAGIC  = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
TEMPLATE = template/coshift_template.tcl
CORNERS  = $(shell $(PY) -c 'import sys; sys.path.insert(0, "flow"); import spice; print(*spice.CORNERS)')

export PDK = ihp-sg13g2

.PHONY: all views gds netlist drc lvs pex lib lef verilog report mc block test clean kitcheck
.DELETE_ON_ERROR:

all: views

kitcheck:
	@$(PY) flow/kitcheck.py

# --- per-cell build products (build/ is never committed) ---
# Second expansion: a plain `cells/%/%.tcl` substitutes only the first %, so
# the rule never matched and an edited source did not rebuild.
.SECONDEXPANSION:
build/gds/%.gds: cells/$$*/$$*.tcl $(TEMPLATE) flow/layout.tcl flow/layout.py | kitcheck
	@$(PY) flow/layout.py $*

build/sch/%.spice: cells/$$*/$$*.sch flow/netlist.py | kitcheck
	@$(PY) flow/netlist.py $*

build/pex/%.spice: build/gds/%.gds flow/pex.tcl flow/pex.py
	@$(PY) flow/pex.py $*

gds:     $(CELLS:%=build/gds/%.gds)
netlist: $(CELLS:%=build/sch/%.spice)
pex:     $(CELLS:%=build/pex/%.spice)

drc: gds
	@$(PY) flow/drc.py $(CELLS)

lvs: gds netlist
	@$(PY) flow/lvs.py $(CELLS)

# --- library views: built into build/views, published to views/ by `make` ---
build/views/coshift.lef: $(CELLS:%=build/gds/%.gds) flow/lef.py $(foreach c,$(CELLS),cells/$(c)/$(c).v)
	@$(PY) flow/lef.py --out $@ $(CELLS)

build/views/coshift_%.lib: $(CELLS:%=build/pex/%.spice) flow/char.py flow/spice.py flow/celldef.py $(foreach c,$(CELLS),cells/$(c)/$(c).json)
	@$(PY) flow/char.py --corner $* --out $@ $(CELLS)

build/views/coshift.v: build/views/coshift_typ_1p20V_3p30V_25C.lib flow/verilog.py flow/bench.py $(foreach c,$(CELLS),cells/$(c)/$(c).v)
	@$(PY) flow/verilog.py --lib $< --out $@ $(CELLS)

lef:     build/views/coshift.lef
lib:     $(CORNERS:%=build/views/coshift_%.lib)
verilog: build/views/coshift.v

views: lef lib verilog
	@mkdir -p views && cp build/views/coshift.lef build/views/coshift.v $(CORNERS:%=build/views/coshift_%.lib) views/

# reports/CELL.md and the CELL rows of tests/unmet.tsv (versus the kit's sg13g2_LevelUp)
report: pex
	@$(PY) flow/report.py $(CELLS)

# 200 Monte-Carlo samples per cell and its kit cell (slow, VDDL 0.9 V): build/mc/CELL.md only
mc: pex
	@$(PY) flow/report.py --mc 200 $(CELLS)

block: gds netlist lef lib
	@$(PY) flow/block.py

# A failed build step fails the test run: no gate runs on what an earlier build left.
test:
	@$(MAKE) --no-print-directory -j$$(nproc) gds netlist pex lef lib verilog || \
	  { echo "FAIL  build: a build step failed (its error line above names its log)"; \
	    echo "0 passed, 1 failed"; exit 1; }
	@$(PY) tests/run.py -j$$(nproc)

# tests/fixtures/roadmap.tsv: the deliverables table of ../shared/ROADMAP.md with its origin;
# then one row of tests/unmet.tsv per deliverable not built (decided from the tree)
.PHONY: roadmap
roadmap:
	@$(PY) flow/roadmap.py

clean:
	rm -rf build
