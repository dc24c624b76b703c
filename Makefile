# Makefile of the read-DFE lane. Plain `make` lists the targets.
# Variables: CORNER (typ_1p20V_25C, slow_1p14V_105C, fast_1p26V_0C), BENCH (a bench of
# signoff/lane.toml), PYTHON (python3).
CORNER ?= typ_1p20V_25C
BENCH  ?= lane
PYTHON ?= python3
# the layout scripts need the klayout module (in $PYTHON_EXE where that is set; .ci/setup installs it)
KLAYOUT_PY ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))
TAPS_PARTS ?= 1
MEMORY_ARGS ?=
TAPS_CORNERS := typ_1p20V_25C slow_1p14V_105C fast_1p26V_0C
PYTESTS := tests/test_ci_cpu.py tests/test_datasheet_results.py tests/test_model.py tests/test_model_lane.py tests/test_pinmodel_h1sign.py tests/test_stretch_sign.py tests/test_pinmodel_kat.py tests/logic/test_train_pin.py tests/test_model_channel.py tests/test_model_fitbench.py tests/test_h1_table.py tests/logic/test_lanecheck.py tests/logic/test_tap_rank.py tests/logic/test_stretch_faults.py tests/test_pdk_root.py tests/test_margin_maps.py
LOGICTESTS := tests/logic/test_synth.tcl tests/logic/test_reset.tcl
TESTS  := tests/test_lane_model.tcl tests/test_lanemeas.tcl tests/test_lanecalc.tcl tests/test_prbs.tcl tests/test_lane_streams.tcl tests/test_channel.tcl tests/test_lane_inputs.tcl tests/test_modelbench.tcl tests/test_pad_ac.tcl tests/test_strobe.tcl tests/test_threshold.tcl tests/test_threshold_gain.tcl tests/test_ngspice_pipe.tcl tests/test_taps.tcl tests/test_taps_main.tcl tests/test_lane_prbs.tcl tests/test_offset_main.tcl tests/test_offset_core.tcl tests/test_dfe_core_memory.tcl

.PHONY: help setup test tests signoff layout lane sim taps-full memory channel plots clean FORCE

help:
	@echo "make setup    install what the project uses (apt by name, pip pinned; as .ci/run does)"
	@echo "make test     the own tests beside signoff run on each signoff/*.toml, the layouts built first (what CI runs)"
	@echo "make layout   build/layout/*.gds from the layout scripts (layout/*.py); make plots draws docs/img/dfe_core_layout.png"
	@echo "make tests    the own tests alone (measurement code, PRBS source, channel loss, the model)"
	@echo "make signoff  signoff run, whole, on each signoff/*.toml, one after the other (the drawn block's first)"
	@echo "make lane     the lane bench at one corner: CORNER=$(CORNER) (20 to 30 CPU minutes)"
	@echo "make sim      any bench at one corner: BENCH=$(BENCH) CORNER=$(CORNER)"
	@echo "make taps-full  the taps bench over every code 0 to 63 at each of TAPS_CORNERS (the three), into"
	@echo "              build/taps-full/; docs/taps-full.md gets each corner's signoff sim output as it printed it and"
	@echo "              the bench's table (about 45 CPU minutes a corner; TAPS_PARTS=N sessions a corner side by"
	@echo "              side, now $(TAPS_PARTS); make -j3 runs the corners side by side)"
	@echo "'make test' runs the taps bench on 20 of its 64 codes; the full sweep is taps-full alone."
	@echo "make memory   the slicers' memory (benches/blocks/dfe_core_memory.tcl) at CORNER=$(CORNER), into build/memory/;"
	@echo "              MEMORY_ARGS=loop closes the h2 sign's loop through unroll_mux, h2code=N sets the h2 DAC;"
	@echo "              MEMORY_ARGS='delivery h2code=N': the h2 tap in the loop against the held sign at code N"
	@echo "              (a block bench, not in CI: 6 to 8 minutes on the wall clock a run)"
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

# signoff run on every configuration, one after the other, each with every core (signoff runs as many bench
# commands at once as the machine has cores): the drawn block's short configuration first, then the lane's, so
# that no more simulations run than there are cores (side by side, the two took 17 to 19 processes on 8 cores,
# each ngspice at 43 % of a core: docs/attempts/ci-time.md, attempt 22). Each into build/signoff-NAME.log, printed
# in turn when all have ended; a configuration whose run failed fails the target, after every one has run.
SIGNOFF_CONFIGS := signoff/dfe_core.toml signoff/lane.toml
SIGNOFF_ALL := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layout
	@mkdir -p build; \
	for c in $(SIGNOFF_ALL); do case " $(SIGNOFF_CONFIGS) " in *" $$c "*) ;; *) echo "signoff: $$c is not in SIGNOFF_CONFIGS"; exit 1;; esac; done; \
	for c in $(SIGNOFF_CONFIGS); do n=$$(basename $$c .toml); rm -f build/signoff-$$n.rc; \
	  signoff run $$c > build/signoff-$$n.log 2>&1; echo $$? > build/signoff-$$n.rc; \
	done; rc=0; \
	for c in $(SIGNOFF_CONFIGS); do n=$$(basename $$c .toml); echo "==== signoff run $$c"; cat build/signoff-$$n.log; \
	  r=$$(cat build/signoff-$$n.rc 2>/dev/null || echo missing); echo "==== $$c: exit $$r"; \
	  [ "$$r" = 0 ] || rc=1; done; exit $$rc

# The own tests beside the sign-off (two jobs; -Otarget keeps each one's output together): the tests take one
# core for their minutes while the first configuration runs.
test:
	@$(MAKE) --no-print-directory -j2 -Otarget tests signoff

# The drawn blocks' GDS, from their scripts (never committed).
layout: build/layout/dfe_core.gds

build/layout/dfe_core.gds: layout/dfe_core.py FORCE
	@mkdir -p build/layout
	$(KLAYOUT_PY) layout/dfe_core.py
	@test -s $@ || { echo "layout: $@ was not written"; exit 1; }

lane:
	signoff sim signoff/lane.toml lane --corner $(CORNER)

sim:
	signoff sim signoff/lane.toml $(BENCH) --corner $(CORNER)

# The taps bench's full sweep (benches/taps.tcl full): a copy of signoff/lane.toml whose taps
# bench runs the full mode, one signoff sim a corner (its output and exit code kept, failures
# too), then docs/taps-full.md: each corner's signoff sim output copied as it printed it (the
# figures and each row's verdict are signoff sim's; nothing here judges a row) and the bench's
# table as the run wrote it. A corner whose signoff sim exited non-zero fails the target, after
# the file is written.
TAPS_FULL_TOML := build/taps-full/lane_taps_full.toml

$(TAPS_FULL_TOML): FORCE
	@mkdir -p build/taps-full
	sed -e '/^name = "taps"/,/^minutes/{s|^command = .*|command = "tclsh benches/taps.tcl full --parts $(TAPS_PARTS)"|;s|^minutes = .*|minutes = 240|;}' signoff/lane.toml > $@
	@grep -q 'command = "tclsh benches/taps.tcl full --parts $(TAPS_PARTS)"' $@ || { echo "taps-full: no taps bench found in signoff/lane.toml"; rm -f $@; exit 1; }

build/taps-full/%.rc: $(TAPS_FULL_TOML)
	-signoff sim $(TAPS_FULL_TOML) taps --corner $* --out build/taps-full/$* > build/taps-full/$*.log 2>&1; echo $$? > $@
	@tail -12 build/taps-full/$*.log

taps-full: $(foreach c,$(TAPS_CORNERS),build/taps-full/$(c).rc)
	@{ echo "<!-- generated by make taps-full, $$(date -u '+%Y-%m-%d %H:%M UTC'), tree $$(git describe --always --dirty 2>/dev/null || echo 'not read'); do not edit -->"; \
	  echo "# The taps bench's full sweep: every code 0 to 63 of both taps"; echo; \
	  echo "Both tap DACs over all 64 codes and all 63 adjacent steps (\`tclsh benches/taps.tcl full --parts $(TAPS_PARTS)\`, the"; \
	  echo "method in that file's header), one \`signoff sim\` a corner. Each corner's signoff sim output is copied as it"; \
	  echo "printed it (the figures and each row's verdict are signoff sim's), then the bench's table as the run wrote it."; \
	  for c in $(TAPS_CORNERS); do \
	    echo; echo "## $$c"; echo; \
	    echo "\`signoff sim\` exit code $$(cat build/taps-full/$$c.rc 2>/dev/null || echo '(none recorded)'); its output (build/taps-full/$$c.log):"; echo; \
	    echo '```'; cat build/taps-full/$$c.log 2>/dev/null || echo '(no output recorded)'; echo '```'; echo; \
	    t=build/taps-full/$$c/spec/taps/$$c/taps_table.txt; \
	    if [ -s $$t ]; then echo "The bench's table ($$t):"; echo; echo '```'; cat $$t; echo '```'; \
	    else echo "No table: $$t was not written."; fi; \
	  done; } > docs/taps-full.md
	@echo "taps-full: docs/taps-full.md written"; rc=0; \
	for c in $(TAPS_CORNERS); do r=$$(cat build/taps-full/$$c.rc 2>/dev/null || echo none); \
	  [ "$$r" = 0 ] || { echo "taps-full: signoff sim at $$c exited $$r"; rc=1; }; done; \
	rm -f $^; exit $$rc

# The slicers' memory, a block bench (benches/blocks/dfe_core_memory.tcl): a copy of
# signoff/lane.toml with the bench added, one signoff sim at CORNER.
MEMORY_TOML := build/memory/lane_memory.toml

$(MEMORY_TOML): FORCE
	@mkdir -p build/memory
	cp signoff/lane.toml $@
	printf '\n[[bench]]\nname = "memory"\ncommand = "tclsh benches/blocks/dfe_core_memory.tcl $(MEMORY_ARGS)"\ncell = ["gm_deg", "dfe_core", "tap_dac", "trim_dac", "bias_gen", "unroll_mux"]\nminutes = 60\n' >> $@

memory: $(MEMORY_TOML)
	signoff sim $(MEMORY_TOML) memory --corner $(CORNER) --out build/memory/$(CORNER)

channel:
	tclsh channel/gen_channel.tcl

plots: layout
	$(PYTHON) scripts/plot_channel.py
	$(KLAYOUT_PY) scripts/layout_png.py build/layout/dfe_core.gds dfe_core docs/img/dfe_core_layout.png 900
	$(PYTHON) scripts/plot_eye.py build/signoff/lane.sim.lane/spec/lane/$(CORNER)/eye_samples.txt docs/img/eye_$(CORNER).png

clean:
	rm -rf build
