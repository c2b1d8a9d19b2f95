# radiant-quartz

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
CONFIG := signoff/radiant-quartz.toml
CORE_CONFIG := signoff/xo_core.toml
MACRO_CONFIG := signoff/radiant-quartz-macro.toml
CORNER ?= tt
TEMP ?= 27

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists build check-corner test duty-clk qual-tran loss osc rneg psr gsup stab startup ipd edge-timer hand wake layout lvs pex flow

all: build

-include mk/*.mk

build: netlists qual $(BUILD)/qual/xo_qual_cosim.vvp

netlists: $(NETLISTS)

# Netlist each leaf as a subcircuit. xschem exits 1 without a netlist when
# HOME has no .xschem folder, so make one first.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) "$${HOME:-/tmp}/.xschem"
	@echo "netlist $<"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(@D) $< > $(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "xschem wrote no netlist for $<"; exit 1; }

# Compile the qualifier for the osc bench's mixed-mode run
KIT_VERILOG := $(PDK_ROOT)/$(PDK)/libs.ref/sky130_fd_sc_hd/verilog
$(BUILD)/qual/xo_qual_cosim.vvp: benches/lib/xo_qual_cosim.sv rtl/xo_qual.sv
	@mkdir -p $(@D)
	@echo "compile $@"
	@iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s xo_qual_cosim -o $@ $^ \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

# Map CORNER and TEMP onto the specification's corners
corner = case "$(CORNER):$(TEMP)" in \
	tt:27) echo tt ;; ss:85) echo ss_hot ;; ss:-40) echo ss_cold ;; ff:85) echo ff_hot ;; fs:85) echo fs_hot ;; \
	*) echo "unknown corner CORNER=$(CORNER) TEMP=$(TEMP); use tt 27, ss 85, ss -40, ff 85 or fs 85" >&2; exit 1 ;; \
	esac

# One bench at one corner
check-corner:
	@$(corner) > /dev/null

rneg gsup stab startup ipd hand: check-corner build
	@name=$$($(corner)) && signoff sim $(CONFIG) $@ --corner $$name

# The whole macro prints nothing until its run ends
osc: check-corner build
	@name=$$($(corner)) && \
	  echo "osc at $$name: the whole macro to READY and 7.5 us after, 10 CPU minutes at tt on one idle core;" && \
	  echo "its log grows in build/signoff/radiant-quartz.sim.osc/spec/osc/$$name/run.log" && \
	  signoff sim $(CONFIG) osc --corner $$name

psr: check-corner build
	@name=$$($(corner)) && signoff sim $(CONFIG) ripple --corner $$name

edge-timer: check-corner build
	@name=$$($(corner)) && signoff sim $(CONFIG) edge_timer --corner $$name

# CLK_OUT duty against XIN swing through the slicer, the clock gate and the driver
duty-clk: check-corner build
	@name=$$($(corner)) && signoff sim benches/long.toml duty_clk --corner $$name

# Gate-level qualifier alone, 68 us, too long for CI
qual-tran: check-corner build
	@name=$$($(corner)) && signoff sim benches/long.toml qual_tran --corner $$name

# Whole macro released, then the crystal opened in a low and in a high SCLK phase,
# about 16 CPU minutes each, too long for CI
loss: check-corner build
	@name=$$($(corner)) && signoff sim benches/long.toml loss loss_high -j 2 --corner $$name

# Project tests, then the whole sign-off
test: build
	@echo "== project tests"
	python3 -m pytest -q tests
	@echo "== signoff/pending"
	@cat signoff/pending
	@echo "== signoff run, drawn core"
	signoff run $(CORE_CONFIG)
	@for leaf in xo_caps xo_edge_timer xo_slicer; do \
	  echo "== signoff run, drawn $$leaf"; \
	  signoff run signoff/$$leaf.toml || exit 1; \
	done
	@echo "== signoff run, drawn macro"
	signoff run $(MACRO_CONFIG)
	@echo "== signoff run, whole macro"
	signoff run $(CONFIG)
