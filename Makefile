# ------------------------------------------------------------------------------
# Makefile : Dewsar build, tests and sign-off
# ------------------------------------------------------------------------------

SHELL       := /bin/bash
.SHELLFLAGS := -o pipefail -c

PYTHON  ?= python3
CONFIG  := signoff/dewsar.toml
CONFIGS  = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
COSIM   := build/cosim
CORNER  ?= typical

.PHONY: all deps cosim layout plots sizing test sim model flow review crossed mismatch signoff check clean

all: cosim layout

# ---- packages the project imports
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir numpy pytest matplotlib gdstk

# ---- controller for d_cosim
# vlnggen names its library after the first .v file and writes outputs.h in
# the order it found the ports. --x-initial-edge gives EN's low level at time
# zero the effect of a falling edge, so the controller starts in power-down as
# its asynchronous clear makes it do on silicon. The harness lists out_word
# ahead of out_control, so any other order stops the build. The clock gates
# are the kit's own dlclkp_1 model, read with zero delay.
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
COSIM_RTL   := rtl/sar_cosim.v rtl/sar_ctrl.sv rtl/openroad_clkgate.v

cosim: $(COSIM)/sar_cosim.so

$(COSIM)/sar_cosim.so: $(COSIM_RTL)
	test -n "$(PDK_ROOT)" -a -f $(KIT_VERILOG)/sky130_fd_sc_hd.v || (echo "no kit Verilog models under PDK_ROOT"; exit 1)
	rm -rf $(COSIM) && mkdir -p $(COSIM)
	cp $(COSIM_RTL) $(COSIM)/
	cd $(COSIM) && ngspice vlnggen -- --x-initial-edge -Wno-TIMESCALEMOD -DFUNCTIONAL -DUNIT_DELAY= \
		$(notdir $(COSIM_RTL)) $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v \
		> vlnggen.log 2>&1 || (tail -20 vlnggen.log; exit 1)
	grep -o 'out_[a-z]*' $(COSIM)/sar_cosim_obj_dir/outputs.h | tr '\n' ' ' | grep -qx 'out_word out_control ' \
		|| (echo "vlnggen changed the order of the output vectors"; cat $(COSIM)/sar_cosim_obj_dir/outputs.h; exit 1)
	test -f $@

# ---- drawn core: bootstrap, comparator and reset switches (GDS is never committed)
layout:
	$(PYTHON) layout/core.py build/layout

# ---- layout plots in doc/plots (KLayout's Python module, from $PYTHON_EXE)
plots: layout
	test -n "$(PYTHON_EXE)" || (echo "PYTHON_EXE names no Python with the klayout module"; exit 1)
	for cell in bootstrap comparator tp_reset; do \
		$(PYTHON_EXE) tools/plot_layout.py build/layout/$$cell.gds doc/plots/layout_$$cell.png || exit 1; \
	done

# ---- gm/ID and inverter tables (generated, committed with tools/sizing.py)
sizing:
	$(PYTHON) tools/sizing.py

# ---- project tests
test:
	$(PYTHON) -m pytest -q tests

# ---- whole channel at one corner, with its spectrum
sim: deps cosim
	signoff sim $(CONFIG) sine --corner $(CORNER)
	$(PYTHON) tools/plot_spectrum.py build/signoff/dewsar.sim.sine/spec/sine/$(CORNER)/codes.txt doc/plots/spectrum_$(CORNER).png \
		"Sine bench at $(CORNER), core extracted, model weights"

# ---- calibrated model at one corner, nominal sample, with its datasheet plots
model: cosim layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model
	$(PYTHON) tools/plot_model.py build/model/spec/model/$(CORNER) doc/plots $(CORNER)

# ---- OpenROAD flow of sar_ctrl outside sign-off (output in build/flow)
flow:
	$(PYTHON) flow/run.py

# ---- design-review runs outside the rows (results in doc/design_review.rst)
LOCKED := typical,slow_cold,fast_hot,fast_hot_low

review: cosim layout
	signoff sim $(CONFIG) arrays --corner $(LOCKED) -j $(JOBS)
	signoff sim $(CONFIG) sampling --corner $(LOCKED) -j $(JOBS)
	signoff sim $(CONFIG) driver --corner $(LOCKED) -j $(JOBS)
	signoff sim $(CONFIG) bootstrap --corner $(LOCKED) -j $(JOBS)
	signoff sim $(CONFIG) vcmstart --corner $(LOCKED) -j $(JOBS)
	signoff sim $(CONFIG) metastable --corner slow_cold
	signoff sim $(CONFIG) calibration --corner typical

# ---- crossed corners, drawn blocks extracted, outside CI (results in doc/crossed_corners.md)
CROSSED := slow_hot_low,fast_cold_high,fast_hot_low,typical_cold,typical_hot,slow_passives_low,fast_passives_high
JOBS    ?= 2

crossed: cosim layout
	mkdir -p build/crossed
	for bench in bootstrap arrays sampling driver comparator cmpnoise vcmstart powerdown; do \
		signoff sim sweeps/crossed.toml $$bench --corner $(CROSSED) -j $(JOBS) --out build/crossed/$$bench \
			2>&1 | tee build/crossed/$$bench.log; \
	done

# ---- mismatch at fixed seeds, schematic, outside CI (results in doc/mismatch.md)
mismatch:
	mkdir -p build/mismatch
	signoff sim $(CONFIG) offset --schematic --corner typical,slow_cold,fast_hot --samples 30 -j $(JOBS) \
		--out build/mismatch/offset 2>&1 | tee build/mismatch/offset.log
	signoff sim $(CONFIG) arrays --schematic --corner typical,slow_cold,fast_hot --samples 8 -j $(JOBS) \
		--out build/mismatch/arrays 2>&1 | tee build/mismatch/arrays.log

# ---- sign-off
# The configurations run side by side, since the channel's sine transient
# leaves most cores idle in its last minutes. Each log is printed whole once
# all have ended, and any configuration that fails fails the target.
signoff: cosim layout
	mkdir -p build/logs
	pids=(); for config in $(CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids+=($$!); \
	done; \
	status=0; for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

check: deps cosim layout test signoff

clean:
	rm -rf build
