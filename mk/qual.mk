# Wake-up qualifier logic

QUAL_DIR := $(BUILD)/qual
QUAL_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd
QUAL_RTL := rtl/xo_qual.sv

.PHONY: qual model-test logic-figures logic-lint

qual: $(QUAL_DIR)/xo_qual.v $(QUAL_DIR)/xo_qual.spice

# Synthesise to sky130_fd_sc_hd. Yosys output goes to stderr so that
# logic-figures prints its figures alone.
$(QUAL_DIR)/xo_qual.v: $(QUAL_RTL) scripts/synth_qual.tcl
	@mkdir -p $(@D)
	@echo "synthesise $<" >&2
	@TMPDIR=/tmp PDK_ROOT=$(PDK_ROOT) QUAL_OUT=$(@D) \
	  yosys -q -l $(@D)/yosys.log -c scripts/synth_qual.tcl >&2 \
	  || { echo "yosys failed, see $(@D)/yosys.log" >&2; rm -f $@; exit 1; }
	@grep -E "cells$$" $(@D)/xo_qual.stat >&2

$(QUAL_DIR)/xo_qual.spice: $(QUAL_DIR)/xo_qual.v scripts/qual_spice.py
	@python3 scripts/qual_spice.py $< -o $@ \
	  --kit-spice $(QUAL_CELLS)/spice/sky130_fd_sc_hd.spice

# Run the reset test and the bench on RTL and gates
logic-figures: $(QUAL_DIR)/xo_qual.v
	@PDK_ROOT=$(PDK_ROOT) python3 tests/logic/run_logic.py --rtl $(QUAL_RTL) \
	  --netlist $(QUAL_DIR)/xo_qual.v --out $(QUAL_DIR)/sim --cells $(QUAL_CELLS)/verilog

logic-lint: $(QUAL_RTL)
	@echo "lint $<" >&2
	@verilator --lint-only -Wall --top-module xo_qual tests/logic/xo_qual_lint.vlt $< \
	  -v $(QUAL_CELLS)/verilog/sky130_fd_sc_hd__blackbox.v >&2

model-test: logic-lint model-check view-check $(QUAL_DIR)/xo_qual.spice
	@PDK_ROOT=$(PDK_ROOT) python3 tests/logic/run_logic.py --strict --rtl $(QUAL_RTL) \
	  --netlist $(QUAL_DIR)/xo_qual.v --out $(QUAL_DIR)/sim --cells $(QUAL_CELLS)/verilog
	@python3 -m pytest -q tests/test_qual_spice.py
