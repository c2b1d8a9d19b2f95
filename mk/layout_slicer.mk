# Slicer layout

layout: $(BUILD)/layout/xo_slicer.gds

# Draw the slicer from the kit's device generators and standard cells
$(BUILD)/layout/xo_slicer.gds: layout/xo_slicer.tcl layout/paint.tcl
	@mkdir -p $(@D)
	@echo "draw xo_slicer"
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc layout/xo_slicer.tcl \
	  > $(@D)/xo_slicer.log 2>&1 || { cat $(@D)/xo_slicer.log; exit 1; }
	@grep -E "size|wrote" $(@D)/xo_slicer.log
	@test -s $@ || { cat $(@D)/xo_slicer.log; echo "magic wrote no GDS"; exit 1; }

# Merge the extracted slicer's fingers, as for the core, so that its benches run in their budget
build: $(BUILD)/pex/xo_slicer.spice

$(BUILD)/extracted/xo_slicer.spice: $(BUILD)/layout/xo_slicer.gds $(BUILD)/xschem/xo_slicer.spice
	@echo "match xo_slicer"
	@signoff extract signoff/xo_slicer.toml xo_slicer -D pex=

$(BUILD)/pex/xo_slicer.spice: $(BUILD)/extracted/xo_slicer.spice scripts/merge_fingers.py
	@mkdir -p $(@D)
	@python3 scripts/merge_fingers.py $< -o $@
