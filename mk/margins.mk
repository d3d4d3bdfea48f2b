# Operating point and saturation margins of the CSA

MARGINS_FOLDER := $(BUILD)/csa

.PHONY: margins
margins: $(MARGINS_FOLDER)/margins.csv

# Run every corner of the specification
$(MARGINS_FOLDER)/margins.csv $(MARGINS_FOLDER)/levels.csv &: checks/margins.tcl sizing/models.tcl sizing/files.tcl \
		signoff/csa.limits.toml signoff/csa.toml $(XSCHEM_NETLIST_DIR)/csa.spice
	@mkdir -p $(MARGINS_FOLDER)
	@echo "margins: running the CSA's operating point at every corner"
	@tclsh checks/margins.tcl signoff/csa.limits.toml signoff/csa.toml $(XSCHEM_NETLIST_DIR)/csa.spice $(MARGINS_FOLDER) \
		> $(MARGINS_FOLDER)/margins.log 2>&1 || { cat $(MARGINS_FOLDER)/margins.log; exit 1; }
	@grep -e '^margins: least' -e '^margins: wrote' $(MARGINS_FOLDER)/margins.log
