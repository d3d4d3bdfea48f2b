# Core check of the sized CSA

CSA_PREDICTIONS ?= $(BUILD)/sizing/predictions.csv
CORE_CORNERS := tt tt_hot fs_hot ff_hot
CORE_FOLDERS := $(CORE_CORNERS:%=$(BUILD)/sizing/check/%)
CORE_INPUTS := $(BUILD)/sizing/check/inputs

.PHONY: core-check core-inputs
core-check: $(BUILD)/sizing/core_check.csv

# Record the names of the three inputs
# Rewrite the record only when a name changes, so that figures made from other inputs, such as the test cases, are made again.
$(CORE_INPUTS): core-inputs
	@mkdir -p $(@D)
	@echo '$(CSA_SIZES) $(CSA_PREDICTIONS) $(CSA_WIRING)' | cmp -s - $@ || echo '$(CSA_SIZES) $(CSA_PREDICTIONS) $(CSA_WIRING)' > $@

# Check one corner
$(BUILD)/sizing/check/%/figures.txt: sizing/check_core.tcl benches/step.tcl sizing/models.tcl sizing/files.tcl $(CSA_SIZES) $(CSA_PREDICTIONS) $(CSA_WIRING) $(CORE_INPUTS)
	@mkdir -p $(@D)
	@echo "core: checking $*"
	@tclsh sizing/check_core.tcl $* $(CSA_SIZES) $(CSA_PREDICTIONS) $(CSA_WIRING) $(@D) > $(@D)/check.log 2>&1 \
		|| { cat $(@D)/check.log; exit 1; }

# Collect the corners
$(BUILD)/sizing/core_check.csv: sizing/core_table.tcl sizing/check_core.tcl benches/step.tcl sizing/files.tcl $(CSA_PREDICTIONS) $(CORE_FOLDERS:%=%/figures.txt)
	@tclsh sizing/core_table.tcl $(CSA_PREDICTIONS) $@ $(CORE_FOLDERS) > $(BUILD)/sizing/core_check.log 2>&1 \
		|| { cat $(BUILD)/sizing/core_check.log; exit 1; }
	@echo "core: wrote $@"
