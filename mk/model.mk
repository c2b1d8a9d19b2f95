# Real-number model

MODEL_DIR := $(BUILD)/model
MODEL_CHECK := tests/model/model_check.sv model/xo_model.sv
MODEL_ARGS := $(shell cat tests/cases/model_check.args)

.PHONY: wake model-check view-params view-check

# Wake-up on the model at one corner
wake: check-corner build
	@name=$$($(corner)) && signoff sim $(CONFIG) wake --corner $$name

# Check the model against its own equations, in Icarus and as a Verilator build
model-check: $(MODEL_CHECK) tests/cases/model_check.args
	@mkdir -p $(MODEL_DIR)
	@echo "model check in Icarus"
	@iverilog -g2012 -s model_check -o $(MODEL_DIR)/model_check.vvp $(MODEL_CHECK)
	@vvp -n $(MODEL_DIR)/model_check.vvp $(MODEL_ARGS) | tee $(MODEL_DIR)/model_check_icarus.log
	@grep -q "^model_failures = 0$$" $(MODEL_DIR)/model_check_icarus.log
	@echo "model check built by Verilator"
	@verilator --binary --timing -Wno-fatal --top-module model_check -Mdir $(MODEL_DIR)/verilator \
	  -o model_check $(MODEL_CHECK) > $(MODEL_DIR)/verilator.log 2>&1 \
	  || { cat $(MODEL_DIR)/verilator.log; exit 1; }
	@$(MODEL_DIR)/verilator/model_check $(MODEL_ARGS) | tee $(MODEL_DIR)/model_check_verilator.log
	@grep -q "^model_failures = 0$$" $(MODEL_DIR)/model_check_verilator.log

# Macro view, with its figures from a wake run at tt
VIEW_PARAMS := model/radiant_quartz_tt.svh
VIEW_CHECK := tests/model/view_check.sv model/radiant_quartz.sv model/xo_model.sv \
  model/xo_edge_timer_model.sv rtl/xo_qual.sv
VIEW_CELLS = $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog
VIEW_SOURCES = $(VIEW_CHECK) $(VIEW_CELLS)/primitives.v $(VIEW_CELLS)/sky130_fd_sc_hd.v
VIEW_DEFINES := -DFUNCTIONAL -DUNIT_DELAY=\#1

# Regenerate the view's figures after make wake, or from RUN, a signoff sim --out folder
view-params:
	@python3 scripts/view_params.py $(or $(RUN),$(BUILD)/signoff/radiant-quartz)/spec/wake/tt \
	  -o $(VIEW_PARAMS)

# Check the view at its pins, in Icarus and as a Verilator build
view-check: $(VIEW_CHECK) $(VIEW_PARAMS)
	@mkdir -p $(MODEL_DIR)
	@echo "view check in Icarus"
	@iverilog -g2012 $(VIEW_DEFINES) -Imodel -s view_check -o $(MODEL_DIR)/view_check.vvp $(VIEW_SOURCES)
	@vvp -n $(MODEL_DIR)/view_check.vvp | tee $(MODEL_DIR)/view_check_icarus.log
	@grep -q "^view_failures = 0$$" $(MODEL_DIR)/view_check_icarus.log \
	  || { echo "view check failed in Icarus"; exit 1; }
	@echo "view check built by Verilator"
	@verilator --binary --timing -Wno-fatal $(VIEW_DEFINES) -Imodel --top-module view_check \
	  -Mdir $(MODEL_DIR)/view_verilator -o view_check $(VIEW_SOURCES) \
	  > $(MODEL_DIR)/view_verilator.log 2>&1 \
	  || { cat $(MODEL_DIR)/view_verilator.log; exit 1; }
	@$(MODEL_DIR)/view_verilator/view_check | tee $(MODEL_DIR)/view_check_verilator.log
	@grep -q "^view_failures = 0$$" $(MODEL_DIR)/view_check_verilator.log \
	  || { echo "view check failed in Verilator"; exit 1; }
