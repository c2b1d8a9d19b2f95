# Oscillator core layout

LAYOUT_DIR := $(BUILD)/layout
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc
CORE_SCHEMATICS := spice/xo_core.spice $(BUILD)/xschem/xo_bias.spice \
	$(BUILD)/xschem/xo_amp.spice $(BUILD)/xschem/xo_boost.spice
CORE_PEX := $(BUILD)/pex/xo_core.spice

.PHONY: layout lvs pex

# Every bench simulates the drawn core, so the build draws and extracts it
build: layout pex

layout: $(LAYOUT_DIR)/xo_core.gds

pex: $(CORE_PEX)

# Draw the core from the kit's device generators
$(LAYOUT_DIR)/xo_core.gds: layout/xo_core.tcl
	@mkdir -p $(@D)
	@echo "draw xo_core"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/xo_core.tcl > $(@D)/magic.log 2>&1 \
	  || { cat $(@D)/magic.log; exit 1; }
	@grep -E "size|wrote" $(@D)/magic.log
	@test -s $@ || { cat $(@D)/magic.log; echo "magic wrote no GDS"; exit 1; }

# Match Magic's extraction of the core against its schematic
lvs: $(LAYOUT_DIR)/xo_core.gds $(CORE_SCHEMATICS)
	@echo "match xo_core"
	@signoff extract signoff/xo_core.toml xo_core -D pex=

$(BUILD)/extracted/xo_core.spice: $(LAYOUT_DIR)/xo_core.gds $(CORE_SCHEMATICS)
	@$(MAKE) --no-print-directory lvs

# Merge the extracted fingers so that the whole-macro benches run in their budget
$(CORE_PEX): $(BUILD)/extracted/xo_core.spice scripts/merge_fingers.py
	@mkdir -p $(@D)
	@python3 scripts/merge_fingers.py $< -o $@
