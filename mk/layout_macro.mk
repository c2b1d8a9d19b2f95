# Macro layout: the analog part, then the macro with the routed qualifier

MACRO_LEAVES := $(LAYOUT_DIR)/xo_core.gds $(LAYOUT_DIR)/xo_caps.gds $(LAYOUT_DIR)/xo_slicer.gds \
	$(LAYOUT_DIR)/xo_edge_timer.gds

layout: $(LAYOUT_DIR)/xo_analog.gds

# Join the drawn leaves into the analog part
$(LAYOUT_DIR)/xo_analog.gds: layout/xo_analog.tcl layout/paint.tcl $(MACRO_LEAVES)
	@echo "draw xo_analog"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/xo_analog.tcl > $(@D)/xo_analog.log 2>&1 \
	  || { cat $(@D)/xo_analog.log; exit 1; }
	@grep -E "size|wrote" $(@D)/xo_analog.log
	@test -s $@ || { cat $(@D)/xo_analog.log; echo "magic wrote no GDS"; exit 1; }

# Gather the analog part's netlist for its match
MACRO_DIR := $(BUILD)/macro
ANALOG_SOURCES := spice/xo_analog.spice spice/xo_core.spice $(BUILD)/xschem/xo_bias.spice \
	$(BUILD)/xschem/xo_amp.spice $(BUILD)/xschem/xo_boost.spice $(BUILD)/xschem/xo_caps.spice \
	$(BUILD)/xschem/xo_slicer.spice $(BUILD)/xschem/xo_edge_timer.spice

build: $(MACRO_DIR)/xo_analog.spice

$(MACRO_DIR)/xo_analog.spice: $(ANALOG_SOURCES)
	@mkdir -p $(@D)
	@cat $^ > $@

# Place the analog part and the routed qualifier, and write the macro's abstract
QUAL_ROUTED := $(BUILD)/flow/results/sky130hd/xo_qual/base/6_final.gds

layout: $(LAYOUT_DIR)/radiant_quartz.gds

$(LAYOUT_DIR)/radiant_quartz.gds: layout/radiant_quartz.tcl layout/paint.tcl $(LAYOUT_DIR)/xo_analog.gds $(FLOW_DONE)
	@echo "draw radiant_quartz"
	@magic -dnull -noconsole -rcfile $(MAGICRC) layout/radiant_quartz.tcl > $(@D)/radiant_quartz.log 2>&1 \
	  || { cat $(@D)/radiant_quartz.log; exit 1; }
	@grep -E "size|wrote" $(@D)/radiant_quartz.log
	@test -s $@ || { cat $(@D)/radiant_quartz.log; echo "magic wrote no GDS"; exit 1; }
	@test -s $(@D)/radiant_quartz.lef || { echo "magic wrote no LEF"; exit 1; }

# Take the qualifier as the flow routed it, taps and buffers included, for the macro's match
QUAL_ROUTED_V := $(BUILD)/flow/results/sky130hd/xo_qual/base/6_final.v

build: $(MACRO_DIR)/radiant_quartz.spice

$(MACRO_DIR)/xo_qual_routed.spice: $(FLOW_DONE) scripts/qual_spice.py
	@mkdir -p $(@D)
	@python3 scripts/qual_spice.py $(QUAL_ROUTED_V) -o $@ \
	  --kit-spice $(QUAL_CELLS)/spice/sky130_fd_sc_hd.spice

$(MACRO_DIR)/radiant_quartz.spice: spice/radiant_quartz.spice $(ANALOG_SOURCES) $(MACRO_DIR)/xo_qual_routed.spice
	@mkdir -p $(@D)
	@cat $^ > $@

# Extract the drawn wiring between the leaves alone, for the benches
build: $(BUILD)/pex/xo_analog_wires.spice

$(BUILD)/pex/wiring/xo_analog_wiring.spice: $(LAYOUT_DIR)/xo_analog.gds scripts/extract_wiring.tcl
	@mkdir -p $(@D)
	@echo "extract the analog part's wiring"
	@magic -dnull -noconsole -rcfile $(MAGICRC) scripts/extract_wiring.tcl > $(@D)/extract.log 2>&1 \
	  || { cat $(@D)/extract.log; exit 1; }
	@test -s $@ || { cat $(@D)/extract.log; echo "magic wrote no wiring netlist"; exit 1; }

$(BUILD)/pex/xo_analog_wires.spice: $(BUILD)/pex/wiring/xo_analog_wiring.spice scripts/wires_spice.py
	@python3 scripts/wires_spice.py $< -o $@

# Draw the macro's picture for the README and the datasheet
.PHONY: layout-picture
layout-picture: $(LAYOUT_DIR)/radiant_quartz.gds
	@$(PYTHON_EXE) scripts/layout_png.py $< doc/radiant_quartz_layout.png --width 700
