SHELL := /bin/bash
PYTHON ?= python3
LEAVES := pixel col_bias wake_bias ramp_gen col_out
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
SEQ_VVP := build/seq/salpix_seq.vvp
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists seq column unit test tools clean

all: netlists seq layout

# TOOLS
tools:
	@test -n "$$PDK_ROOT" && test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "error: PDK_ROOT must point at a folder holding ihp-sg13g2"; exit 1; }
	@for tool in xschem ngspice iverilog magic signoff $(PYTHON); do \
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

# SEQUENCER BENCHES
.PHONY: seq-bench

seq-bench: tools
	$(PYTHON) verif/run.py tb --work build/seq/tb
	$(PYTHON) verif/run.py reset --work build/seq/reset

# FLOW
# The stock OpenROAD flow on the sequencer, then its own DRC and timing at the slow and fast corners
FLOW_OUT ?= build/flow
.PHONY: flow

flow:
	$(PYTHON) flow/run_flow.py $(FLOW_OUT)

# BLOCK BENCHES
# Outside CI: rows, col_out and scene print figures that no locked row holds, so signoff run skips them.
.PHONY: blocks

blocks: all
	signoff sim signoff/salpix.toml rows col_out scene --corner tt,ss_cold,ff_hot --out build/signoff/blocks

# MAIN JOB
column: all
	signoff sim signoff/salpix.toml column --corner tt

# LAYOUT
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
ARRAY_GDS := build/layout/pix_array.gds

.PHONY: layout kit-rules layout-png klayout-python

layout: tools $(ARRAY_GDS)

$(ARRAY_GDS): layout/pix_array.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/pix_array.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s $@ || { tail -20 build/layout/magic.log; echo "error: magic wrote no $@ (build/layout/magic.log)"; exit 1; }

klayout-python:
	@test -n "$(KLAYOUT_PYTHON)" && $(KLAYOUT_PYTHON) -c 'import klayout.db' || { echo "error: PYTHON_EXE must name a Python with the klayout module"; exit 1; }

kit-rules: layout klayout-python
	$(KLAYOUT_PYTHON) layout/kit_rules.py $(ARRAY_GDS)

# doc/pix_array.png is committed; remake it after a layout change
layout-png: layout klayout-python
	$(KLAYOUT_PYTHON) layout/render.py $(ARRAY_GDS) doc/pix_array.png

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

# Each configuration's wall-clock minutes are printed for the README's table.
test: all kit-rules unit
	@for config in $(CONFIGS); do echo "== signoff run $$config"; start=$$(date +%s); \
	  signoff run $$config || exit 1; \
	  echo "== $$config took $$(( ($$(date +%s) - start + 30) / 60 )) min"; done

clean:
	rm -rf build

# CROSSINGS
# Outside CI. The table is written whatever the verdict, and the run's own exit status is kept.
CROSSING_JOBS ?= 6
CROSSING_OUT ?= build/signoff/crossings

.PHONY: crossings

crossings: all
	signoff run crossings/crossings.toml -j $(CROSSING_JOBS) --out $(CROSSING_OUT); status=$$?; \
	$(PYTHON) crossings/table.py crossings/crossings.toml $(CROSSING_OUT)/spec/values.csv doc/crossings.md $(CROSSING_OUT)/report.json && exit $$status

# MODEL RECORDS
# Outside CI. The model bench and the fpn bench run at each corner in one run, whose fpn sigma the
# model's FPN is held to. The records are written from its figures whatever the verdict, and the
# run's own exit status is kept.
MODEL_JOBS ?= 2
MODEL_OUT ?= build/signoff/model_records

.PHONY: model-records

model-records: all
	signoff sim signoff/salpix.toml model fpn --corner tt,ss_cold,ff_hot -j $(MODEL_JOBS) --out $(MODEL_OUT); status=$$?; \
	$(PYTHON) model/records.py $(MODEL_OUT) doc/model_records.md doc/model && exit $$status

# MODEL UNDER THE SECOND RAMP SLIP
# Outside CI. The sink's long-unit patch goes onto a copy of the working tree in build/model_slip,
# never onto the tree itself, and the model bench runs there once at tt.
SLIP_PATCH := tests/faults/ramp_sink_long_units.patch
SLIP_DIR := build/model_slip

.PHONY: model-slip

model-slip: tools
	@for tool in rsync patch; do command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 1; }; done
	rm -rf $(SLIP_DIR)
	mkdir -p $(SLIP_DIR)/tree
	rsync -a --exclude /build/ --exclude /.git --exclude __pycache__ --exclude .pytest_cache ./ $(SLIP_DIR)/tree/
	patch -p1 --batch --forward -d $(SLIP_DIR)/tree < $(SLIP_PATCH)
	$(MAKE) -C $(SLIP_DIR)/tree netlists seq layout
	cd $(SLIP_DIR)/tree && signoff sim signoff/salpix.toml model --corner tt --out ../model_tt

# FPN OVER MISMATCH SEEDS
# Outside CI. The fpn bench runs at each corner on CI's own seed and on seeds 7 and 8, one run at a
# time (about 11 minutes on 8 cores), and doc/fpn_seeds.md is written from their figures whatever
# the verdicts; the make fails if any run failed.
FPN_SEEDS ?= ci 7 8
FPN_CORNERS := tt ss_cold ff_hot
FPN_JOBS ?= 7
FPN_OUT ?= build/fpn_seeds

.PHONY: fpn-seeds

fpn-seeds: all
	rm -rf $(FPN_OUT)
	status=0; for seed in $(FPN_SEEDS); do for corner in $(FPN_CORNERS); do \
	  if [ $$seed = ci ]; then choice=; else choice="--seed $$seed"; fi; \
	  signoff sim signoff/salpix.toml fpn --corner $$corner $$choice -j $(FPN_JOBS) --out $(FPN_OUT)/$$seed/$$corner || status=1; \
	done; done; \
	$(PYTHON) doc/fpn_seeds.py $(FPN_OUT) doc/fpn_seeds.md --seeds $(FPN_SEEDS) && exit $$status

# DATASHEET PLOTS
# Outside CI, after a whole run: doc/codes.png, doc/fpn.png and doc/wake.png from that run's folder
# and the model's records. matplotlib is needed here alone.
PLOT_RUN ?= build/signoff/salpix

.PHONY: plots

plots:
	$(PYTHON) doc/plots.py $(PLOT_RUN) doc/model doc
