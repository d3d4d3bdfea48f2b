# grove-cells build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
BUILD := build
export GROVE_BUILD := $(BUILD)

CELLS := tc_ring_p tc_ring_n tc_mirror_n tc_mirror_p tc_diffpair tc_cascode tc_transistor tc_mimarray
LIBRARY := $(wildcard lib/*.tcl)

GDS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEF := $(CELLS:%=$(BUILD)/lef/%.lef)
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

.PHONY: all layouts netlists test test-extracted check clean
all: layouts netlists

include mk/xschem.mk

layouts: $(GDS)

# Draw one test cell, its GDS and LEF together
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: cells/%.tcl $(LIBRARY)
	@mkdir -p $(BUILD)/gds $(BUILD)/lef $(BUILD)/magic
	@echo "magic: drawing $*"
	@$(MAGIC) cells/$*.tcl < /dev/null > $(BUILD)/magic/$*.log 2>&1 || { tail -20 $(BUILD)/magic/$*.log; exit 1; }
	@grep -q "grove: wrote $*" $(BUILD)/magic/$*.log || { tail -20 $(BUILD)/magic/$*.log; exit 1; }

test: all
	tclsh tests/run.tcl

check: test
	signoff run signoff/csa.toml
	$(MAKE) --no-print-directory test-extracted

# Run the tests that read signoff's extracted netlists
test-extracted:
	tclsh tests/run.tcl extracted

clean:
	rm -rf $(BUILD)
