# Missing-edge timer layout

layout: $(BUILD)/layout/xo_edge_timer.gds

# Draw the timer from the kit's device generators and standard cells
$(BUILD)/layout/xo_edge_timer.gds: layout/xo_edge_timer.tcl layout/paint.tcl
	@mkdir -p $(@D)
	@echo "draw xo_edge_timer"
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc layout/xo_edge_timer.tcl \
	  > $(@D)/xo_edge_timer.log 2>&1 || { cat $(@D)/xo_edge_timer.log; exit 1; }
	@grep -E "size|wrote" $(@D)/xo_edge_timer.log
	@test -s $@ || { cat $(@D)/xo_edge_timer.log; echo "magic wrote no GDS"; exit 1; }
