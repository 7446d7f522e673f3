CONFIG := signoff/snetapclock.toml
CORNER := tt
RUNS := build/signoff
TUNING := build/tuning
PLOTS := doc/plots

# The kit's magicrc finds the technology through PDK_ROOT, so it is exported for a bare environment.
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout_plot loop transients ringing lines crossings tuning regions kick block steps logic reset params flow flow_plot jitter phase_noise test unit signoff

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)
	python3 benches/plot_loop.py $(RUNS)/snetapclock.sim.loop/spec/loop/$(CORNER) build/lock_transient_$(CORNER).png

# The lock transient at the three corners for the datasheet, and one run at the highest code calibration can keep.
CORNERS := tt ss_125C_1v71 ff_n40C_1v89
transients:
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) loop --corner $$corner --out $(RUNS)/transients/$$corner || exit 1; \
	done
	python3 benches/plot_loop.py $(foreach c,$(CORNERS),$(RUNS)/transients/$(c)/spec/loop/$(c)) $(PLOTS)/lock_transient.png

ringing:
	signoff sim benches/review.toml ringing --corner $(CORNER)

lines:
	signoff sim $(CONFIG) lines --corner $(CORNER)

# The lines bench at every crossing of tt, ss and ff with 1.71 and 1.89 V and -40 and 125 C, outside CI (40 minutes
# on 8 cores). Each ngspice on the drawn pair holds about 1.3 GB, so two crossings of a corner run at a time.
crossings: layout
	@status=0; \
	for corner in tt ss_125C_1v71 ff_n40C_1v89; do \
	  signoff sim $(CONFIG) lines --corner $$corner --at temp=-40,125 --at vdd=1.71,1.89 -j 2 \
	    --out $(RUNS)/crossings/$$corner || status=1; \
	done; \
	exit $$status

# Tuning curves of both lines at the three corners, from the line sweep bench on the extracted pair.
tuning: layout
	for corner in tt ss_125C_1v71 ff_n40C_1v89; do \
	  signoff sim benches/blocks/tuning.toml dline_sweep --corner $$corner --out $(TUNING)/$$corner || exit 1; \
	done
	python3 benches/plot_lines.py $(TUNING) $(PLOTS)/tuning_curves.png

# The random-jitter estimate at one corner, and the phase-noise plot from the three corners.
jitter:
	signoff sim $(CONFIG) jitter --corner $(CORNER)

phase_noise: layout
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) jitter --corner $$corner --out $(RUNS)/jitter/$$corner -j 2 || exit 1; \
	done
	python3 benches/jitter.py --plot $(foreach c,$(CORNERS),$(RUNS)/jitter/$(c)/spec/jitter/$(c)/phase_noise.csv) $(PLOTS)/phase_noise.png

# Design review benches, outside CI: the AFLC decode driven by the line, and the calibration kick.
regions kick:
	signoff sim benches/review.toml $@ --corner $(CORNER)

# One block bench at one corner: make block BENCH=pfd_transfer CORNER=ss_125C_1v71
block:
	signoff sim benches/blocks/blocks.toml $(BENCH) --corner $(CORNER)

# Development decks: the loop with behavioural blocks swapped for transistors one at a time.
steps:
	for step in step0 step1 step2 step3; do \
	  signoff sim benches/loop_steps/steps.toml $$step --corner tt || exit 1; \
	done

# The logic's Verilator bench around the loop model, and its Icarus reset test.
logic:
	python3 tb/run_logic.py

reset:
	python3 tb/run_reset.py

# The logic through the stock OpenROAD flow, timed at the slow and fast Liberty corners (build/flow).
flow:
	python3 flow/flow.py

flow_plot:
	test -s build/flow/results/sky130hd/dll_ctrl/base/6_final.gds || $(MAKE) flow
	$(PYTHON_EXE) layout/plot.py build/flow/results/sky130hd/dll_ctrl/base/6_final.gds dll_ctrl $(PLOTS)/layout_dll_ctrl.png 640

# The model's parameter files, fitted to the block simulations at each corner; the logic bench reads them.
params: layout
	for corner in tt ss_125C_1v71 ff_n40C_1v89; do \
	  signoff sim model/params.toml params --corner $$corner --out $(RUNS)/params -j 2 || exit 1; \
	  cp $(RUNS)/params/spec/params/$$corner/params.spice model/params/$$corner.spice; \
	done

# The drawn line pair: Magic cells under build/layout, GDS in build/gds (never committed), and its plot.
layout: build/gds/dline_pair.gds

build/gds/dline_pair.gds: layout/*.tcl
	magic -dnull -noconsole -rcfile $(LAYOUT_RC) layout/dline_pair.tcl </dev/null
	test -s $@

layout_plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/dline_pair.gds dline_pair $(PLOTS)/layout_dline_pair.png

unit:
	python3 -m pytest -q tests

# Each ngspice on the drawn pair holds about 1.3 GB and a bench runs up to two side by side, so six benches at a time
# stay inside 24 GB.
SIGNOFF_JOBS := 6

signoff: layout
	@status=0; \
	for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

test: unit signoff
