# amend-mux build and checks

VENV = $(CURDIR)/build/venv
PYTHON = $(VENV)/bin/python
SEQ = build/seq
SEQ_SOURCES = rtl/amux_seq.sv rtl/amux_clock_gate.sv
SEQ_PORTS = clk rst_n scan_en mask0 mask1 mask2 mask3 trk_req sel0 sel1 sel2 sel3 ch_id0 ch_id1 valid
ROUTED = build/flow/results/sky130hd/amux_seq/base
PYTHON_EXE ?= python3
export PYTHON_EXE
GDS = build/gds/amux_sw.gds
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(VENV)/bin:$(PATH)
export TMPDIR := /tmp

.PHONY: all seq seq-bench seq-reset venv layout layout-png test demo signoff crossings datasheet model-params clean

all: venv seq layout

# Python environment for the benches, the tests and the stock flow's scripts
venv: $(VENV)/.done

$(VENV)/.done:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy pytest matplotlib pyyaml
	touch $@

# Take the sequencer through the stock flow and write the routed netlist as
# kit cells with each net's routed capacitance
seq: $(SEQ)/amux_seq.spice

$(ROUTED)/6_final.v: $(SEQ_SOURCES) flow/config.mk flow/amux_seq.sdc flow/amux_seq_pins.tcl flow/pre_cts.tcl flow/post_cts.tcl flow/seq_flow.py | venv
	$(PYTHON) flow/seq_flow.py build

$(SEQ)/amux_seq.spice: $(ROUTED)/6_final.v amux/routed.py signoff/amend_mux.toml $(wildcard benches/*.sp)
	mkdir -p $(SEQ)
	$(PYTHON) -m amux.routed spice $(ROUTED)/6_final.v $(ROUTED)/6_final.spef $@ --ports "$(SEQ_PORTS)"
	$(PYTHON) -m amux.routed listed signoff/amend_mux.toml $@ $(wildcard benches/*.sp) || { rm -f $@; exit 1; }

# Sequencer testbench around the model, in Icarus
seq-bench: venv
	$(PYTHON) -m amux.seqbench bench

# Reset test on the sequencer's RTL and on its gate netlist
seq-reset: seq
	$(PYTHON) -m amux.seqbench reset

# Draw amux_sw, extract it and put back the kit's well junctions. A layout that
# does not match its schematic leaves no extraction; signoff's lvs check reports it.
layout:
	$(PYTHON_EXE) layout/amux_sw.py $(GDS)
	rm -f build/extracted/amux_sw.spice build/extracted/amux_sw_wells.spice
	if signoff extract signoff/amux_sw.toml amux_sw -D wells=; then \
	  $(PYTHON_EXE) layout/amux_sw_wells.py build/extracted/amux_sw.spice $(GDS) build/extracted/amux_sw_wells.spice; \
	else \
	  echo "layout: amux_sw does not match its schematic, so it has no extraction"; \
	fi

# Picture of the drawn cell for the docs
layout-png: layout
	$(PYTHON_EXE) layout/amux_sw_png.py $(GDS) doc/amux_sw_layout.png

# Unit tests of the measurements
test: venv
	$(PYTHON) -m pytest -q tests

# Whole multiplexer at typical, with its held samples
# One scan at 1.8 V and 27 C, without the rows' other supplies, temperatures and seeds
demo: all
	signoff sim signoff/amend_mux.toml scan --corner tt --samples 0 --at vdd=1.8 --at temp=27 -j 1
	cat build/signoff/amend_mux.sim.scan/spec/scan/*/post.log

# Model parameters at tt for the sequencer bench, from the model bench's own tt run
MODEL_RUN = build/signoff/amend_mux.sim.model/spec/model/tt
model-params: all
	signoff sim signoff/amend_mux.toml model --corner tt -j 1
	cp $(MODEL_RUN)/amux_params.txt model/params_tt.txt

# Every configuration in signoff/ at once, each with its own log, failing on a failed verdict
# The drawn cell's configuration needs only a core or two, so it runs beside the whole
# multiplexer's rather than after it.
signoff: all
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config -j 8 > build/signoff.$$(basename $$config .toml).log 2>&1 & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  log=build/signoff.$$(basename $$config .toml).log; \
	  echo "signoff run $$config:"; \
	  cat $$log; \
	  tail -n 1 $$log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	exit $$status

# Shortest benches at the crossings of the specification's ranges, outside CI
CROSS_CORNERS = ff_hot_1v62 ss_cold_rc_low ff_hot_rc_high ss_cold_1v98 tt_1v98_cold ff_1v98_cold ss_1v62_hot
CROSS_BENCHES = driver clkgen holdcv leak settle channel_stress first_track stress
CROSS_LOGS = $(foreach corner,$(CROSS_CORNERS),$(foreach bench,$(CROSS_BENCHES),build/crossings/$(bench).$(corner).log))

crossings: all
	rm -rf build/crossings
	mkdir -p build/crossings
	$(MAKE) --no-print-directory $(CROSS_LOGS)
	$(PYTHON) crossings/collect.py build/crossings doc/crossings.rst

# A missed row still writes its log, so the collector can record it
build/crossings/%.log:
	@echo "crossings: $(word 1,$(subst ., ,$*)) at $(word 2,$(subst ., ,$*))"
	-signoff sim crossings/crossings.toml $(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) --out build/crossings/$* > $@ 2>&1

# Datasheet, its plots and the README's results table from a whole signoff run
DATASHEET_RUN ?= build/signoff/amend_mux
DATASHEET_SW_RUN ?= build/signoff/amux_sw
DATASHEET_LABEL ?= the signoff run in $(DATASHEET_RUN)

datasheet: venv
	$(PYTHON) doc/datasheet.py --run $(DATASHEET_RUN) --sw-run $(DATASHEET_SW_RUN) --label "$(DATASHEET_LABEL)" --readme

clean:
	rm -rf build
