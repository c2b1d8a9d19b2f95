# Load capacitor layout

layout: $(BUILD)/layout/xo_caps.gds

# Draw the load capacitors from the kit's MIM generator
$(BUILD)/layout/xo_caps.gds: layout/xo_caps.tcl layout/paint.tcl
	@mkdir -p $(@D)
	@echo "draw xo_caps"
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/sky130A.magicrc layout/xo_caps.tcl \
	  > $(@D)/xo_caps.log 2>&1 || { cat $(@D)/xo_caps.log; exit 1; }
	@grep -E "size|wrote" $(@D)/xo_caps.log
	@test -s $@ || { cat $(@D)/xo_caps.log; echo "magic wrote no GDS"; exit 1; }
