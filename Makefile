# grove-cells build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
BUILD := build
export GROVE_BUILD := $(BUILD)

CSA_SIZES ?= design/csa_sizes.tcl
CSA_WIRING ?= design/csa_wiring.tcl
CELLS := tc_ring_p tc_ring_n tc_mirror_n tc_mirror_p tc_diffpair tc_cascode tc_transistor tc_mimarray tc_well tc_gatecap
LIBRARY := $(wildcard lib/*.tcl)

GDS := $(CELLS:%=$(BUILD)/gds/%.gds) $(BUILD)/gds/csa.gds
LEF := $(CELLS:%=$(BUILD)/lef/%.lef) $(BUILD)/lef/csa.lef
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

GMID_DEVICES := nfet_g5v0d10v5 pfet_g5v0d10v5
GMID_CORNERS := tt tt_body tt_hot ss_hot ff_hot fs_hot
GMID := $(foreach device,$(GMID_DEVICES),$(GMID_CORNERS:%=$(BUILD)/gmid/$(device)_%.csv))
SIZING := $(BUILD)/sizing/csa_sizes.tcl $(BUILD)/sizing/predictions.csv $(BUILD)/sizing/bias_predictions.csv
GMID_PLOTS := efficiency gain frequency
GUIDE_PLOTS := $(foreach device,$(GMID_DEVICES),$(GMID_PLOTS:%=doc/sizing/$(device)_tt_%.png))

.PHONY: all layouts netlists extracted wiring tables plots sizing test trnoise check-layout test-extracted check clean
all: layouts netlists extracted wiring tables sizing core-check margins

include mk/xschem.mk
include mk/sizing.mk
include mk/margins.mk

layouts: $(GDS)

extracted: $(BUILD)/extraction/csa_merged.spice

wiring: $(BUILD)/wiring/csa_wiring.tcl

# Draw one test cell, its GDS and LEF together
$(BUILD)/gds/%.gds $(BUILD)/lef/%.lef: cells/%.tcl $(LIBRARY)
	@mkdir -p $(BUILD)/gds $(BUILD)/lef $(BUILD)/magic
	@echo "magic: drawing $*"
	@$(MAGIC) cells/$*.tcl < /dev/null > $(BUILD)/magic/$*.log 2>&1 || { tail -20 $(BUILD)/magic/$*.log; exit 1; }
	@grep -q "grove: wrote $*" $(BUILD)/magic/$*.log || { tail -20 $(BUILD)/magic/$*.log; exit 1; }

# Draw the CSA from the primitives at the committed sizes
$(BUILD)/gds/csa.gds $(BUILD)/lef/csa.lef &: cells/csa.tcl $(LIBRARY) $(CSA_SIZES)
	@mkdir -p $(BUILD)/gds $(BUILD)/lef $(BUILD)/magic
	@echo "magic: drawing csa"
	@$(MAGIC) cells/csa.tcl < /dev/null > $(BUILD)/magic/csa.log 2>&1 || { tail -20 $(BUILD)/magic/csa.log; exit 1; }
	@grep -q "grove: wrote csa" $(BUILD)/magic/csa.log || { tail -20 $(BUILD)/magic/csa.log; exit 1; }

# Extract the CSA in Magic and merge its identical parallel fingers for the sign-off
$(BUILD)/extraction/csa_merged.spice: $(BUILD)/gds/csa.gds cells/csa_extract.tcl checks/merge_fingers.tcl
	@mkdir -p $(BUILD)/extraction/magic
	@echo "magic: extracting csa"
	@$(MAGIC) cells/csa_extract.tcl < /dev/null > $(BUILD)/magic/csa_extract.log 2>&1 || { tail -20 $(BUILD)/magic/csa_extract.log; exit 1; }
	@grep -q "csa_extract: wrote" $(BUILD)/magic/csa_extract.log || { tail -20 $(BUILD)/magic/csa_extract.log; exit 1; }
	tclsh checks/merge_fingers.tcl $(BUILD)/extraction/magic/csa.spice $@ csa "vdd vss ibias in out"

# Measure the wiring of the extraction that the sizing takes as its input
$(BUILD)/wiring/csa_wiring.tcl: $(BUILD)/extraction/csa_merged.spice $(XSCHEM_NETLIST_DIR)/csa.spice checks/wiring.tcl benches/step.sp benches/step.tcl
	@mkdir -p $(BUILD)/wiring
	@tclsh checks/wiring.tcl $(BUILD)/extraction/csa_merged.spice $(XSCHEM_NETLIST_DIR)/csa.spice $@ $(BUILD)/wiring > $(BUILD)/wiring/wiring.log 2>&1 \
		|| { cat $(BUILD)/wiring/wiring.log; exit 1; }
	@tail -1 $(BUILD)/wiring/wiring.log

tables: $(GMID)

# Sweep one device at one corner, every length in its own deck, and plot the table
# The stem is the device's two words and then the corner's. The table and its plots come from one run, so name them all as targets of this rule.
$(BUILD)/gmid/%.csv $(GMID_PLOTS:%=$(BUILD)/gmid/plots/\%_%.png): sizing/gmid.tcl sizing/models.tcl sizing/files.tcl sizing/plots.tcl
	@mkdir -p $(BUILD)/gmid
	@tclsh sizing/gmid.tcl $(subst $(eval) ,_,$(wordlist 1,2,$(subst _, ,$*))) \
		$(subst $(eval) ,_,$(wordlist 3,9,$(subst _, ,$*))) $(BUILD)/gmid/$*.csv > $(BUILD)/gmid/$*.log 2>&1 \
		|| { cat $(BUILD)/gmid/$*.log; exit 1; }
	@echo "gmid: wrote $(BUILD)/gmid/$*.csv and its plots"

# Copy the plots that the sizing guide shows, plot the charge step and the loop gain at tt, and draw the floorplan
plots: $(GUIDE_PLOTS) doc/csa/step_tt.png doc/csa/loop_tt.png doc/csa/floorplan.png

doc/sizing/%.png: $(BUILD)/gmid/plots/%.png
	@mkdir -p $(@D)
	cp $< $@

# Step the merged extraction at tt through signoff and plot the run
doc/csa/step_tt.png: benches/step.sp benches/step.tcl benches/step_plot.tcl signoff/csa.toml $(BUILD)/extraction/csa_merged.spice
	signoff sim signoff/csa.toml step --corner tt --samples 0
	tclsh benches/step_plot.tcl $(BUILD)/signoff/csa.sim.step/spec/step/tt $@

# Render the CSA's floorplan from its GDS with KLayout's Python module
PYTHON_EXE ?= python3
doc/csa/floorplan.png: $(BUILD)/gds/csa.gds cells/csa_floorplan.py
	$(PYTHON_EXE) cells/csa_floorplan.py $< $@

# Probe the schematic's loop at tt through signoff and plot its Bode diagram
doc/csa/loop_tt.png: checks/probe.tcl benches/loop_plot.tcl signoff/csa.toml $(XSCHEM_NETLIST_DIR)/csa.spice
	signoff sim signoff/csa.toml loop --corner tt --schematic --samples 0
	tclsh benches/loop_plot.tcl $(BUILD)/signoff/csa.sim.loop/spec/loop/tt $@

sizing: $(SIZING)

# Size the CSA core from the tables
$(SIZING) &: sizing/size_csa.tcl sizing/models.tcl sizing/files.tcl signoff/csa.limits.toml $(CSA_WIRING) $(GMID)
	@mkdir -p $(BUILD)/sizing
	@tclsh sizing/size_csa.tcl $(BUILD)/gmid $(BUILD)/sizing/csa_sizes.tcl $(BUILD)/sizing/predictions.csv \
		signoff/csa.limits.toml $(CSA_WIRING)

test: all
	tclsh tests/run.tcl

# Compare the transient noise of trnoise sources with .noise at tt
trnoise: $(XSCHEM_NETLIST_DIR)/csa.spice
	tclsh checks/trnoise.tcl

# Check the rings around M1 and the load mirror's end dummies in the drawn CSA
check-layout: $(BUILD)/gds/csa.gds
	tclsh checks/layout_check.tcl $(BUILD)/gds/csa.gds

check: test trnoise check-layout
	signoff run signoff/csa.toml
	$(MAKE) --no-print-directory test-extracted

# Run the tests that read signoff's extracted netlists
test-extracted:
	tclsh tests/run.tcl extracted

clean:
	rm -rf $(BUILD)
