# Real-number model

MODEL_DIR := $(BUILD)/model
MODEL_CHECK := tests/model/model_check.sv model/xo_model.sv
MODEL_ARGS := $(shell cat tests/cases/model_check.args)

.PHONY: wake model-check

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
