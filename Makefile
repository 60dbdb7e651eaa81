# ------------------------------------------------------------------------------
# Makefile  pegsize flow from design request to sign-off
# ------------------------------------------------------------------------------
PYTHON  ?= python3
BUILD   ?= build
KITS    := sky130 sg13g2
TABLE_KITS := sky130 sg13g2
JOBS    ?= $(shell nproc)
DESIGN  := designs/vecmul.toml
CONFIGS := signoff/vecmul.toml signoff/vecmul_sg13g2.toml

SETUP   := $(BUILD)/.setup
PARAMS  := $(foreach kit,$(KITS),$(BUILD)/params/$(kit)/.sized)
NETLIST := $(foreach kit,$(KITS),$(BUILD)/netlist/$(kit)/.written)
LAYOUT  := $(BUILD)/layout/sky130/.drawn
TABLES  := $(foreach kit,$(TABLE_KITS),$(BUILD)/tables/$(kit)/.built)
CHARTS  := $(foreach kit,$(TABLE_KITS),$(BUILD)/charts/$(kit)_tt.png)
TABLER  := pegsize/tables.py pegsize/rawfile.py pegsize/spice.py $(wildcard pegsize/kits/*.py)
DRAWINGS := $(wildcard xschem/*.sch xschem/*.sym xschem/*.tcl) xschem/xschemrc
SIZER   := $(filter-out pegsize/charts.py pegsize/proof.py pegsize/proofbench.py \
             pegsize/budget.py pegsize/crosscheck.py pegsize/parasitics.py,\
             $(wildcard pegsize/*.py pegsize/kits/*.py pegsize/sizing/*.py)) \
           pegsize/measure/__init__.py pegsize/measure/quad.py pegsize/measure/wrdata.py \
           benches/vm_top_conditions.sp \
           xschem/gilbert.sch xschem/nfet.sym xschem/pfet.sym xschem/pegsize.tcl xschem/netlist.tcl xschem/xschemrc
WRITER  := pegsize/xschem.py pegsize/netlist.py pegsize/params.py $(DRAWINGS)
DRAWER  := pegsize/netlist.py $(wildcard pegsize/layout/*.py)
FIGURES := $(foreach kit,$(KITS),$(BUILD)/figures/$(kit)/.drawn)

.PHONY: all tables charts bench-tables bench-size size netlists figures layout check-placement proof test crosscheck \
        parasitics extracted-op budget signoff pending check clean

all: tables charts size netlists figures layout

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------
$(SETUP): pyproject.toml
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest
	@mkdir -p $(@D) && touch $@

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# one ngspice process a corner, the corners of a kit side by side
tables: $(TABLES)
$(BUILD)/tables/%/.built: $(TABLER) signoff/vecmul.limits.toml signoff/vecmul_sg13g2.limits.toml | $(SETUP)
	$(PYTHON) -m pegsize tables --kit $* --build $(BUILD) --jobs $(JOBS)
	@touch $@

charts: $(CHARTS)
$(BUILD)/charts/%_tt.png: $(BUILD)/tables/%/.built pegsize/charts.py pegsize/lookup.py
	$(PYTHON) -m pegsize charts --kit $* --build $(BUILD)

bench-tables: $(SETUP)
	@for kit in $(TABLE_KITS); do $(PYTHON) -m pegsize bench-tables --kit $$kit --build $(BUILD) || exit 1; done

# the old and new path of the squaring trials and the matching run, one kit
# after the other, each new path on the jobs that make size gives it
bench-size: $(NETLIST)
	@for kit in $(KITS); do \
	  $(PYTHON) -m pegsize bench-size --kit $$kit --build $(BUILD) --design $(DESIGN) --jobs $(SIZE_JOBS) || exit 1; \
	done

# One sizer a kit, each with every core for its squaring trials and its ngspice
# runs, so that the kit that finishes later takes them all; make check runs the
# two side by side. The matching run netlists every drawing, while the sizes
# depend on the Gilbert cell's alone, so a change to another drawing leaves the
# sizing report's matching table as it was until the next make size.
SIZE_JOBS := $(JOBS)
size: $(PARAMS)
$(BUILD)/params/%/.sized: $(BUILD)/tables/%/.built $(DESIGN) $(SIZER) signoff/vecmul.limits.toml \
                          signoff/vecmul_sg13g2.limits.toml
	$(PYTHON) -m pegsize size --kit $* --design $(DESIGN) --build $(BUILD) --jobs $(SIZE_JOBS)
	@touch $@

# xschem in batch, one drawing for both kits
netlists: $(NETLIST)
$(BUILD)/netlist/%/.written: $(BUILD)/params/%/.sized $(WRITER)
	$(PYTHON) -m pegsize netlists --kit $* --build $(BUILD)
	@touch $@

figures: $(FIGURES)
$(BUILD)/figures/%/.drawn: $(BUILD)/params/%/.sized $(WRITER)
	$(PYTHON) -m pegsize figures --kit $* --build $(BUILD)
	@touch $@

# Magic in batch, then the placement check of the matched rows, the supply drop
# of the drawn straps and KLayout's pictures of every drawn cell
layout: $(LAYOUT)
$(LAYOUT): $(BUILD)/netlist/sky130/.written $(DRAWER)
	$(PYTHON) -m pegsize.layout --kit sky130 --build $(BUILD)
	$(PYTHON) -m pegsize.layout.placement $(BUILD)/layout/sky130/gilbert.placement.json
	$(PYTHON) -m pegsize.layout.drop --kit sky130 --cell gilbert --build $(BUILD)
	$(PYTHON) -m pegsize.layout.render --kit sky130 --build $(BUILD)
	@touch $@

check-placement: $(LAYOUT)
	$(PYTHON) -m pegsize.layout.placement $(BUILD)/layout/sky130/gilbert.placement.json

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
# some tests read the sized design and its netlists
test: $(SETUP) $(NETLIST)
	$(PYTHON) -m pytest -q

crosscheck: $(BUILD)/netlist/sky130/.written
	$(PYTHON) -m pegsize crosscheck --kit sky130 --build $(BUILD)

proof: $(NETLIST)
	@status=0; for kit in $(KITS); do \
	  $(PYTHON) -m pegsize proof --kit $$kit --build $(BUILD) || status=1; \
	done; exit $$status

budget: $(BUILD)/netlist/sky130/.written
	$(PYTHON) -m pegsize budget --kit sky130 --build $(BUILD)

# the wiring of each drawn cell against the sizer's allowance
parasitics: $(LAYOUT)
	signoff extract signoff/vecmul.toml ppf3 gilbert
	$(PYTHON) -m pegsize parasitics --kit sky130
	$(PYTHON) -m pegsize parasitics --kit sky130 --cell gilbert

# the proof's operating point of gilbert on its extraction with resistance, at
# tt and at ff_hot, against the schematic
extracted-op: $(LAYOUT)
	signoff extract signoff/vecmul.toml gilbert
	$(PYTHON) -m pegsize extracted-op --kit sky130 --cell gilbert --build $(BUILD)

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending, the open items:"
	@grep -v '^#' signoff/pending | grep -v '^ *$$' || echo "(none)"

# the two kits' tables and sizers side by side, then the tests that read them
check:
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory -j2 netlists || status=1; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory all crosscheck proof parasitics extracted-op budget || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	echo "make check took $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	exit $$status

clean:
	rm -rf $(BUILD)
