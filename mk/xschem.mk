# Netlists from xschem

XSCHEM ?= xschem
XSCHEM_RC ?= $(PDK_ROOT)/$(or $(PDK),sky130A)/libs.tech/xschem/xschemrc
XSCHEM_DIR := $(CURDIR)/xschem
XSCHEM_NETLIST_DIR := build/netlist
XSCHEM_NETLISTS := $(CELLS:%=$(XSCHEM_NETLIST_DIR)/%.spice) $(XSCHEM_NETLIST_DIR)/csa.spice

# Keep undo in memory and open no wave-viewer port so that parallel runs stay apart
XSCHEM_TCL := set undo_type memory; set bespice_listen_port {}; set top_is_subckt 1; \
	append XSCHEM_LIBRARY_PATH :$(XSCHEM_DIR)

.PHONY: netlists
netlists: $(XSCHEM_NETLISTS)

# Netlist one test cell
$(XSCHEM_NETLIST_DIR)/%.spice: xschem/%.sch $(wildcard xschem/*.sym xschem/*.sch)
	@test -f "$(XSCHEM_RC)" || { echo "xschem: no xschemrc at '$(XSCHEM_RC)', check PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(HOME)/.xschem $(@D)
	@echo "xschem: netlisting $*"
	@$(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) --tcl '$(XSCHEM_TCL)' \
		-o $(abspath $(@D)) -N $(@F) -l $(@D)/$*.log $< >/dev/null 2>&1 \
		|| { cat $(@D)/$*.log >&2; rm -f $@; exit 1; }

# Record the name of the sizes file
# Rewrite the record only when the name changes, so that pointing CSA_SIZES back at an older file netlists the CSA again.
$(XSCHEM_NETLIST_DIR)/csa.inputs: csa-inputs
	@mkdir -p $(@D)
	@echo '$(CSA_SIZES)' | cmp -s - $@ || echo '$(CSA_SIZES)' > $@

.PHONY: csa-inputs
csa-inputs:

# Netlist the CSA with the committed sizes
# Check the sizes first and read the netlist after, because xschem writes a question mark for a value it cannot evaluate and goes on.
# Remove the netlist when the sizes fail, so that none made from other sizes is left behind.
$(XSCHEM_NETLIST_DIR)/csa.spice: xschem/csa.sch xschem/csa_values.tcl $(CSA_SIZES) $(XSCHEM_NETLIST_DIR)/csa.inputs $(wildcard xschem/*.sym xschem/*.sch)
	@test -f "$(XSCHEM_RC)" || { echo "xschem: no xschemrc at '$(XSCHEM_RC)', check PDK_ROOT" >&2; exit 1; }
	@mkdir -p $(HOME)/.xschem $(@D)
	@echo "xschem: netlisting csa with $(CSA_SIZES)"
	@tclsh xschem/csa_values.tcl $(CSA_SIZES) || { rm -f $@; exit 1; }
	@$(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) \
		--tcl '$(XSCHEM_TCL); source $(XSCHEM_DIR)/csa_values.tcl; csa_values::load $(abspath $(CSA_SIZES))' \
		-o $(abspath $(@D)) -N $(@F) -l $(@D)/csa.log $< >/dev/null 2>&1 \
		|| { cat $(@D)/csa.log >&2; rm -f $@; exit 1; }
	@! grep -n '?' $@ >&2 || { echo "xschem: $@ holds values that did not evaluate" >&2; rm -f $@; exit 1; }
