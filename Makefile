# NEVE-SAR build and checks
SHELL := bash
PYTHON ?= python3
CONFIG := signoff/neve_sar.toml
RTL := rtl/clock_gate.sv rtl/frame_flop.sv rtl/rlsb_encode.sv rtl/rlsb_decode.sv rtl/sar_logic.sv

.PHONY: all cosim netlists layout layout-picture met5-cost rtl-tests search-exhaustive logic-bench reset-test logic-equivalence logic-budget logic-spice python-deps pytest test demo signoff blocks frame-time crossings clean

all: netlists cosim layout

cosim: build/cosim/sar_cosim.so

build/cosim/sar_cosim.so: $(RTL) rtl/sar_cosim.sv scripts/build_cosim.sh
	mkdir -p build
	scripts/build_cosim.sh > build/cosim.log 2>&1 || { tail -30 build/cosim.log; exit 1; }

# generated netlist, committed beside its generator; the rebuild must leave it unchanged
netlists:
	mkdir -p build
	$(PYTHON) scripts/cdac_map.py --spice build/cdac_array.spice
	cmp build/cdac_array.spice cells/cdac_array.spice

# drawn array, from the same unit map as the netlist; GDS and .mag in build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/cdac_array.gds build/layout/comparator.gds build/layout/boot_switch.gds

build/layout/cdac_array.gds: scripts/cdac_layout.tcl scripts/layout_common.tcl scripts/cdac_map.py scripts/cdac_keepout.py | python-deps
	mkdir -p build/layout
	$(PYTHON) scripts/cdac_map.py --map build/layout/cdac_map.txt
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/cdac_layout.tcl < /dev/null > build/layout.log 2>&1 \
	    || { tail -20 build/layout.log; exit 1; }
	$(PYTHON) scripts/cdac_keepout.py --gds $@ --lef build/layout/cdac_array.lef || { rm -f $@; exit 1; }

# comparator and sampling switch, kit device generators wired in straight lines; each
# works in its own folder under build/layout and writes its GDS beside the array's
build/layout/comparator.gds build/layout/boot_switch.gds: build/layout/%.gds: scripts/%_layout.tcl scripts/layout_common.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) scripts/$*_layout.tcl < /dev/null > build/layout/$*.log 2>&1 \
	    || { tail -20 build/layout/$*.log; exit 1; }
	test -f $@

# top-plate load of a met5 plane over one array, the cost that the keep-out avoids; outside CI
met5-cost: build/layout/cdac_array.gds
	$(PYTHON) scripts/cdac_met5_cost.py --gds build/layout/cdac_array.gds --out build/layout/met5

# pictures of the drawn cells for the block documents
layout-picture: layout
	$(PYTHON) scripts/layout_picture.py build/layout/cdac_array.gds doc/blocks/cdac_layout.png
	$(PYTHON) scripts/layout_picture.py build/layout/comparator.gds doc/blocks/comparator_layout.png
	$(PYTHON) scripts/layout_picture.py build/layout/boot_switch.gds doc/blocks/boot_switch_layout.png

build/rtl/tb_codec: rtl/rlsb_encode.sv rtl/rlsb_decode.sv tests/rtl/tb_codec.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/rlsb_encode.sv rtl/rlsb_decode.sv tests/rtl/tb_codec.sv

build/rtl/search/tb_search: $(RTL) tests/rtl/tb_search.sv
	mkdir -p build/rtl
	verilator --binary --timing -Wno-fatal --top-module tb_search -Mdir build/rtl/search \
	    $(RTL) tests/rtl/tb_search.sv -o tb_search > build/rtl/search.log 2>&1 || { tail -30 build/rtl/search.log; exit 1; }

# comparator of the search runs: mean plus 3 sigma of offset (offset bench on the extracted
# comparator, 20 draws at tt: mean 1.55 mV, sigma 8.09 mV) and the worst noise estimate
# (noise bench on the extracted comparator at ff_hot: 285 uV rms), both from the CI run of
# 0ce28a2, in LSB of 2.344 mV
OFFSET_HIGH := +offset_lsb=11.03 +noise_lsb=0.122 +seed=1
OFFSET_LOW := +offset_lsb=-11.03 +noise_lsb=0.122 +seed=2

# encoder and decoder in Icarus, the search in Verilator (every eighth previous code)
rtl-tests: build/rtl/tb_codec build/rtl/search/tb_search
	vvp -n build/rtl/tb_codec | tee build/rtl/tb_codec.log | grep -v '^\S*: \$$finish'
	grep -q '^1 passed, 0 failed' build/rtl/tb_codec.log
	build/rtl/search/tb_search +step=8 | tee build/rtl/tb_search.log | grep -E 'search:|control:|passed'
	grep -q '^1 passed, 0 failed' build/rtl/tb_search.log
	build/rtl/search/tb_search +step=8 $(OFFSET_HIGH) | tee build/rtl/tb_search_offset_high.log | grep -E 'comparator:|search:|control:|passed'
	grep -q '^1 passed, 0 failed' build/rtl/tb_search_offset_high.log
	build/rtl/search/tb_search +step=8 $(OFFSET_LOW) | tee build/rtl/tb_search_offset_low.log | grep -E 'comparator:|search:|control:|passed'
	grep -q '^1 passed, 0 failed' build/rtl/tb_search_offset_low.log

# every previous code to every input, about a minute
search-exhaustive: build/rtl/search/tb_search
	build/rtl/search/tb_search +step=1 | grep -E 'search:|control:|passed'

# logic bench around the model, about 90 s; reset test, a few seconds
logic-bench:
	tests/logic/run_logic.sh build/logic

reset-test:
	tests/logic/run_reset.sh build/logic

# gated logic against the ungated RTL before the gating, in Icarus, Verilator and d_cosim
logic-equivalence:
	tests/logic/run_equivalence.sh build/logic

# energy per frame of the logic from the tt Liberty, with the RTL's events on the step sequence
TT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

logic-budget:
	mkdir -p build/events
	iverilog -g2012 -s tb_events -o build/events/tb_events.vvp $(RTL) flow/tb_activity.sv flow/tb_events.sv
	vvp -n build/events/tb_events.vvp +mode=rlsb +vcd=build/events/activity.vcd | grep '^events'
	$(PYTHON) flow/energy_budget.py $(TT_LIB) flow/energy_budget.csv

# the routed logic on transistors: the step sequence and power-down at tt, on a flow work folder
# (flow/run_flow.sh FLOW_WORK first); hours, outside CI
FLOW_WORK ?= build/flow
FRAMES ?= 9

logic-spice:
	$(PYTHON) flow/spice_power.py $(FLOW_WORK) step pd_tt --frames $(FRAMES)

# Python packages that the tests and the bench posts import, installed where missing
PYTHON_PACKAGES := pytest numpy klayout

python-deps:
	@$(PYTHON) -c 'import pytest, numpy, klayout.db' 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	@$(PYTHON) -c 'import pytest, numpy, klayout.db'

pytest: python-deps layout
	$(PYTHON) -m pytest -q tests

test: rtl-tests pytest

# one RLSB-first conversion sequence on transistors at typical, each code as it comes
demo: all python-deps
	scripts/demo.sh

signoff: all
	signoff run $(CONFIG)

# block benches, which no row of the specification uses, at the three corners
blocks:
	signoff sim $(CONFIG) comparator noise boot driver divider cdac_dnl --corner tt,ss_cold,ff_hot --out build/signoff/blocks

# CPU time of one frame of the whole circuit at tt and ss_cold
frame-time: all
	scripts/frame_time.sh

# shortest benches at the crossings of the ranges, outside CI; rewrites doc/crossings.md
crossings: all
	scripts/crossings.sh

clean:
	rm -rf build

# Real-number model in Icarus: DNL and INL over every code from a slow ramp, and a long spectrum.
# PARAMS selects the parameter file; model/ideal.params is the binary-weighted ideal.
PARAMS ?= model/ideal.params

.PHONY: model model-linearity model-spectrum

model:
	$(PYTHON) model/run_model.py --params $(PARAMS) --out build/model/runs

model-linearity:
	$(PYTHON) model/run_model.py --params $(PARAMS) --out build/model/linearity linearity
	@if $(PYTHON) -c 'import matplotlib' 2>/dev/null; then \
	    $(PYTHON) model/plot_linearity.py build/model/linearity/linearity_rlsb.csv \
	        build/model/linearity/linearity_msb.csv --output build/model/linearity/linearity.png; \
	else echo "model-linearity: matplotlib is not installed in $(PYTHON), DNL/INL plot skipped"; fi

model-spectrum:
	$(PYTHON) model/run_model.py --params $(PARAMS) --out build/model/spectrum spectrum --samples 16384

# Datasheet plots from the run folders of `make signoff` (matplotlib needed, not part of CI)
RUNS ?= build/signoff/neve_sar/spec

.PHONY: plots
plots:
	$(PYTHON) model/run_model.py --params $(RUNS)/model/tt/model.params --out build/model/datasheet linearity
	$(PYTHON) model/plot_linearity.py build/model/datasheet/linearity_rlsb.csv build/model/datasheet/linearity_msb.csv \
	    --output doc/plots/model_linearity.png
	$(PYTHON) doc/plots/charge_vs_code.py tt=$(RUNS)/model/tt/command.log ss_cold=$(RUNS)/model/ss_cold/command.log \
	    ff_hot=$(RUNS)/model/ff_hot/command.log --output doc/plots/charge_vs_code.png
	$(PYTHON) doc/plots/wake.py tt=$(RUNS)/wake/tt ss_cold=$(RUNS)/wake/ss_cold ff_hot=$(RUNS)/wake/ff_hot \
	    --output doc/plots/wake.png
	$(PYTHON) doc/plots/power.py $(RUNS)/step/tt/frames.txt $(RUNS)/flow/tt/command.log --output doc/plots/power.png

# the logic through the stock OpenROAD flow, with power from gate-level activity; build/flow
.PHONY: flow rtl-list
flow:
	flow/run_flow.sh

rtl-list:
	@echo $(RTL)
