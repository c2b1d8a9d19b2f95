# Oscillator core layout

LAYOUT_DIR := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
CORE_SCHEMATICS := spice/xo_core.spice $(BUILD)/xschem/xo_bias.spice \
	$(BUILD)/xschem/xo_amp.spice $(BUILD)/xschem/xo_boost.spice
CORE_PEX := $(BUILD)/pex/xo_core.spice

.PHONY: layout lvs pex

# Every bench simulates the drawn core, so the build draws and extracts it
build: layout $(CORE_PEX)

layout: $(LAYOUT_DIR)/xo_core.gds

# Extract every drawn cell; the build needs only the merged core and the wiring
pex: $(CORE_PEX) $(BUILD)/pex/xo_analog_wires.spice lvs

# Draw the core from the kit's device generators
$(LAYOUT_DIR)/xo_core.gds: layout/xo_core.tcl layout/paint.tcl
	@mkdir -p $(@D)
	@echo "draw xo_core"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/xo_core.tcl > $(@D)/magic.log 2>&1 \
	  || { cat $(@D)/magic.log; exit 1; }
	@grep -E "size|wrote" $(@D)/magic.log
	@test -s $@ || { cat $(@D)/magic.log; echo "magic wrote no GDS"; exit 1; }

# Match Magic's extraction of every drawn cell against its schematic
lvs: layout $(CORE_SCHEMATICS) netlists $(BUILD)/macro/xo_analog.spice $(BUILD)/macro/radiant_quartz.spice
	@echo "match xo_core"
	@signoff extract signoff/xo_core.toml xo_core -D pex=
	@for leaf in xo_caps xo_edge_timer; do \
	  echo "match $$leaf"; signoff extract signoff/$$leaf.toml $$leaf || exit 1; done
	@echo "match xo_slicer"
	@signoff extract signoff/xo_slicer.toml xo_slicer -D pex=
	@echo "match xo_analog and radiant_quartz"
	@signoff extract signoff/radiant-quartz-macro.toml xo_analog radiant_quartz

$(BUILD)/extracted/xo_core.spice: $(LAYOUT_DIR)/xo_core.gds $(CORE_SCHEMATICS)
	@echo "match xo_core"
	@signoff extract signoff/xo_core.toml xo_core -D pex=

# Merge the extracted fingers so that the whole-macro benches run in their budget
$(CORE_PEX): $(BUILD)/extracted/xo_core.spice scripts/merge_fingers.py
	@mkdir -p $(@D)
	@python3 scripts/merge_fingers.py $< -o $@
