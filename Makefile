SHELL := /bin/bash
PYTHON ?= python3
LEAVES := pixel col_bias wake_bias ramp_gen col_out
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
SEQ_VVP := build/seq/salpix_seq.vvp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists seq column unit test tools clean

all: netlists seq

# TOOLS
tools:
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "error: PDK_ROOT must point at a folder holding ihp-sg13g2"; exit 1; }
	@for tool in xschem ngspice iverilog signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH (.ci/run lists what to install)"; exit 1; }; done

# SCHEMATICS
netlists: tools $(NETLISTS)

build/netlist/%.spice: design/%.sch design/xschemrc design/sym/lv_nmos.sym design/sym/lv_pmos.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	cd design && xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o ../build/netlist $*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ holds no .subckt $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "error: $@ has a missing symbol"; rm -f $@; exit 1; }

# SEQUENCER
seq: tools $(SEQ_VVP)

$(SEQ_VVP): rtl/salpix_seq.sv
	@mkdir -p build/seq
	iverilog -g2012 -o $@ $<

# MAIN JOB
column: all
	signoff sim signoff/salpix.toml column --corner tt

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

test: all unit
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

clean:
	rm -rf build
