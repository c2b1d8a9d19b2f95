# Oscillator core layout

LAYOUT_DIR := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
CORE_SCHEMATICS := spice/xo_core.spice $(BUILD)/xschem/xo_bias.spice \
	$(BUILD)/xschem/xo_amp.spice $(BUILD)/xschem/xo_boost.spice

.PHONY: layout lvs pex

layout: $(LAYOUT_DIR)/xo_core.gds

# Draw the core from the kit's device generators
$(LAYOUT_DIR)/xo_core.gds: layout/xo_core.tcl
	@mkdir -p $(@D)
	@echo "draw xo_core"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/xo_core.tcl > $(@D)/magic.log 2>&1 \
	  || { cat $(@D)/magic.log; exit 1; }
	@grep -E "size|wrote" $(@D)/magic.log
	@test -s $@ || { cat $(@D)/magic.log; echo "magic wrote no GDS"; exit 1; }

# Match the extracted core against its schematic, then write the netlist
lvs pex: $(LAYOUT_DIR)/xo_core.gds $(CORE_SCHEMATICS)
	@echo "match xo_core"
	@signoff extract signoff/xo_core.toml xo_core
	@test -s $(BUILD)/extracted/xo_core.spice
