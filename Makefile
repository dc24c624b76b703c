# Makefile of the read-DFE lane. Plain `make` lists the targets.
# Variables: CORNER (typ_1p20V_25C, slow_1p14V_105C, fast_1p26V_0C), BENCH (a bench of
# signoff/lane.toml), PYTHON (python3).
CORNER ?= typ_1p20V_25C
BENCH  ?= lane
PYTHON ?= python3
PYTESTS := tests/test_model.py tests/test_model_lane.py tests/test_pinmodel_h1sign.py tests/logic/test_train_pin.py tests/test_model_channel.py tests/test_model_fitbench.py tests/logic/test_lanecheck.py
LOGICTESTS := tests/logic/test_synth.tcl tests/logic/test_reset.tcl
TESTS  := tests/test_lane_model.tcl tests/test_lanemeas.tcl tests/test_lanecalc.tcl tests/test_prbs.tcl tests/test_lane_streams.tcl tests/test_channel.tcl tests/test_lane_inputs.tcl tests/test_modelbench.tcl tests/test_pad_ac.tcl tests/test_strobe.tcl tests/test_threshold.tcl

.PHONY: help setup test tests signoff lane sim channel plots clean

help:
	@echo "make setup    install what the project uses (apt and pip, pinned; as .ci/run does)"
	@echo "make test     the own tests, then signoff run on each signoff/*.toml (what CI runs)"
	@echo "make tests    the own tests alone (measurement code, PRBS source, channel loss, the model)"
	@echo "make signoff  signoff run, whole, on each signoff/*.toml"
	@echo "make lane     the lane bench at one corner: CORNER=$(CORNER) (about 35 CPU minutes, 2 cores)"
	@echo "make sim      any bench at one corner: BENCH=$(BENCH) CORNER=$(CORNER)"
	@echo "make channel  regenerate channel/route_dq.spice and channel/route_dqs.spice"
	@echo "make plots    the PNGs of docs/img (channel loss; eye from the last 'make lane' run)"
	@echo "make clean    remove build/"
	@echo "'make test' leaves out nothing that CI runs; the plots are not part of it."

setup:
	bash .ci/setup

tests:
	@pass=0; fail=0; for t in $(TESTS) $(LOGICTESTS); do \
	  if tclsh $$t; then pass=$$((pass+1)); else fail=$$((fail+1)); echo "FAILED: $$t"; fi; \
	done; \
	for t in $(PYTESTS); do \
	  if $(PYTHON) $$t; then pass=$$((pass+1)); else fail=$$((fail+1)); echo "FAILED: $$t"; fi; \
	done; echo "test files: $$pass passed, $$fail failed"; test $$fail -eq 0

signoff:
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  signoff run $$c || exit 1; done

test: tests signoff

lane:
	signoff sim signoff/lane.toml lane --corner $(CORNER)

sim:
	signoff sim signoff/lane.toml $(BENCH) --corner $(CORNER)

channel:
	tclsh channel/gen_channel.tcl

plots:
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py build/signoff/lane.sim.lane/spec/lane/$(CORNER)/eye_samples.txt docs/img/eye_$(CORNER).png

clean:
	rm -rf build
