# radiant-quartz

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build
CONFIG := signoff/radiant-quartz.toml

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,$(BUILD)/xschem/%.spice,$(SCHEMATICS))

.PHONY: all netlists

-include mk/*.mk
all: netlists

netlists: $(NETLISTS)

# Netlist each leaf as a subcircuit. xschem exits 1 without a netlist when
# HOME has no .xschem folder, so make one first.
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) "$${HOME:-/tmp}/.xschem"
	@echo "netlist $<"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(@D) $< > $(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "xschem wrote no netlist for $<"; exit 1; }
