# OpenROAD flow on the qualifier

FLOW_WORK := $(BUILD)/flow
FLOW_REPORTS := $(FLOW_WORK)/reports/sky130hd/xo_qual/base
FLOW_LOGS := $(FLOW_WORK)/logs/sky130hd/xo_qual/base
FLOW_DONE := $(FLOW_WORK)/flow.done
FLOW_INPUTS := rtl/xo_qual.sv flow/config.mk flow/constraint.sdc flow/corner_slack.tcl flow/run_flow.sh

.PHONY: flow-figures

# Run the whole flow every time it is asked for by name
flow:
	@flow/run_flow.sh
	@touch $(FLOW_DONE)
	@$(MAKE) -s --no-print-directory flow-figures

# Run the flow only when an input has changed
$(FLOW_DONE): $(FLOW_INPUTS)
	@flow/run_flow.sh
	@touch $@

# Require both corners, whatever the flow's own settings name
flow-figures: $(FLOW_DONE)
	@python3 flow/flow_figures.py --reports $(FLOW_REPORTS) --logs $(FLOW_LOGS) \
	  --corners "slow fast"
