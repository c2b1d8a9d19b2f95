# Slicer layout

layout: $(BUILD)/layout/xo_slicer.gds

# Draw the slicer from the kit's device generators and standard cells
$(BUILD)/layout/xo_slicer.gds: layout/xo_slicer.tcl
	@mkdir -p $(@D)
	@echo "draw xo_slicer"
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc layout/xo_slicer.tcl \
	  > $(@D)/xo_slicer.log 2>&1 || { cat $(@D)/xo_slicer.log; exit 1; }
	@grep -E "size|wrote" $(@D)/xo_slicer.log
	@test -s $@ || { cat $(@D)/xo_slicer.log; echo "magic wrote no GDS"; exit 1; }
