# ------------------------------------------------------------------------------
# Makefile  pegsize flow from design request to sign-off
# ------------------------------------------------------------------------------
PYTHON  ?= python3
BUILD   ?= build
KITS    := sky130
TABLE_KITS := sky130 sg13g2
JOBS    ?= $(shell nproc)
DESIGN  := designs/vecmul.toml
CONFIGS := signoff/vecmul.toml signoff/vecmul_sg13g2.toml

SETUP   := $(BUILD)/.setup
PARAMS  := $(BUILD)/params/sky130/ppf3.spice
NETLIST := $(BUILD)/netlist/sky130/ppf3.spice
GDS     := $(BUILD)/gds/sky130/ppf3.gds
TABLES  := $(foreach kit,$(TABLE_KITS),$(BUILD)/tables/$(kit)/.built)
CHARTS  := $(foreach kit,$(TABLE_KITS),$(BUILD)/charts/$(kit)_tt.png)
TABLER  := pegsize/tables.py pegsize/rawfile.py pegsize/spice.py $(wildcard pegsize/kits/*.py)
SIZER   := $(filter-out pegsize/netlist.py pegsize/charts.py,$(wildcard pegsize/*.py pegsize/kits/*.py pegsize/measure/*.py))
DRAWER  := pegsize/netlist.py pegsize/params.py $(wildcard pegsize/layout/*.py)

.PHONY: all tables charts bench-tables size netlists layout test crosscheck parasitics signoff \
        pending check clean

all: tables charts size netlists layout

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
$(BUILD)/tables/%/.built: $(SETUP) $(TABLER) signoff/vecmul.limits.toml signoff/vecmul_sg13g2.limits.toml
	$(PYTHON) -m pegsize tables --kit $* --build $(BUILD) --jobs $(JOBS)
	@touch $@

charts: $(CHARTS)
$(BUILD)/charts/%_tt.png: $(BUILD)/tables/%/.built pegsize/charts.py pegsize/lookup.py
	$(PYTHON) -m pegsize charts --kit $* --build $(BUILD)

bench-tables: $(SETUP)
	@for kit in $(TABLE_KITS); do $(PYTHON) -m pegsize bench-tables --kit $$kit --build $(BUILD) || exit 1; done

size: $(PARAMS)
$(PARAMS): $(SETUP) $(DESIGN) $(SIZER) signoff/vecmul.limits.toml
	$(PYTHON) -m pegsize size --kit sky130 --design $(DESIGN) --build $(BUILD)

netlists: $(NETLIST)
$(NETLIST): $(PARAMS) pegsize/netlist.py pegsize/params.py
	$(PYTHON) -m pegsize netlists --kit sky130 --build $(BUILD)

layout: $(GDS)
$(GDS): $(NETLIST) $(DRAWER)
	$(PYTHON) -m pegsize.layout --kit sky130

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
test: $(SETUP)
	$(PYTHON) -m pytest -q

crosscheck: $(NETLIST)
	$(PYTHON) -m pegsize crosscheck --kit sky130 --build $(BUILD)

parasitics: $(GDS)
	signoff extract signoff/vecmul.toml ppf3
	$(PYTHON) -m pegsize parasitics --kit sky130

signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending, the open items:"
	@grep -v '^#' signoff/pending | grep -v '^ *$$' || echo "(none)"

check:
	@start=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory all crosscheck parasitics || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	echo "make check took $$(( $$(date +%s) - start )) s on $$(nproc) cores"; \
	exit $$status

clean:
	rm -rf $(BUILD)
