# Loop benches

.PHONY: lock loop-transistor model-params psij-motion psij-rates phase-noise tuning-plot preset-box track-range

LOCK_RUN = build/signoff/$(basename $(notdir $(CONFIG))).sim.loop/spec/loop/tt
LOOP_PARAMS := tt ss ff
MODEL_RUN = build/signoff/$(basename $(notdir $(CONFIG))).sim.model/spec/model/tt

# Typical-corner loop bench, its progress as it runs, then the plot of its run
lock: build model
	@rm -rf $(LOCK_RUN)
	@start=$$(date +%s); \
	$(SIGNOFF) sim $(CONFIG) loop --corner tt > build/lock_sim.log 2>&1 & sim=$$!; \
	while kill -0 $$sim 2>/dev/null && [ ! -f $(LOCK_RUN)/command.log ]; do sleep 2; done; \
	if [ -f $(LOCK_RUN)/command.log ]; then tail -n +1 --pid=$$sim -f $(LOCK_RUN)/command.log; fi; \
	wait $$sim; status=$$?; \
	cat build/lock_sim.log; \
	echo "lock: signoff sim took $$(( $$(date +%s) - start )) s and exited with $$status"; \
	if [ -f $(LOCK_RUN)/phase_error.csv ]; then \
	  $(PYTHON) benches/plot_lock.py $(LOCK_RUN) doc/lock_transient.png \
	    "Settling run of the loop bench at tt, N = 16, from the preset with the reference 50 ps late (signoff sim $(CONFIG) loop --corner tt on $$(git rev-parse --short HEAD)): schematic transistor bias, detector, pump and filter, oscillator and divider fitted to the transistor ring and dividers, with the model from the same start" || exit 1; \
	else echo "lock: the loop bench wrote no phase_error.csv, so there is no plot"; fi; \
	if [ $$status -eq 1 ] && grep -q "^cpu_s = " $(LOCK_RUN)/command.log; then \
	  echo "lock: the bench ran to its end; the rows marked fail above are not met"; status=0; fi; \
	exit $$status

# Loop bench at one corner outside sign-off, kept in build/record
loop-transistor: build model
	mkdir -p build/record/loop_$(CORNER)_transistor
	SIGNOFF_DIR=build/record/loop_$(CORNER)_transistor SIGNOFF_CORNER=$(CORNER) \
	  $(PYTHON) benches/pll_bench.py whole
	$(PYTHON) benches/plot_lock.py build/record/loop_$(CORNER)_transistor \
	  build/record/loop_$(CORNER)_transistor/lock_transistor.png \
	  "Whole transistor loop at $(CORNER) (make loop-transistor on $$(git rev-parse --short HEAD)), N = 16, 100 ps reference step at the detector after 4 cycles, 24 cycles after it, with the model's step command started from the transistors' state at the step"

# Model parameter files of the three corners, from the block benches
model-params: build
	@mkdir -p tests/cases
	for corner in $(LOOP_PARAMS); do \
	  mkdir -p build/loop/params_$$corner; \
	  SIGNOFF_DIR=build/loop/params_$$corner SIGNOFF_CORNER=$$corner \
	    $(PYTHON) benches/pll_blocks.py --out tests/cases/params_$$corner.txt || exit 1; \
	done

# Preset level, C1's settling, bias start-up and power at the 16 points of the box and the corners
preset-box: build
	mkdir -p build/preset_box
	$(PYTHON) benches/preset_box.py --folder build/preset_box --out build/preset_box/table.md

# Supply-induced jitter at one rate with the ring node's own movement, outside sign-off
psij-motion: build
	mkdir -p build/record/psij_$(CORNER)_motion
	SIGNOFF_DIR=build/record/psij_$(CORNER)_motion SIGNOFF_CORNER=$(CORNER) \
	  $(PYTHON) benches/psij.py --rates 16 --ring-motion

# The psij bench with every tone at every rate, outside sign-off, kept in build/record
psij-rates: build
	mkdir -p build/record/psij_$(CORNER)_rates
	SIGNOFF_DIR=build/record/psij_$(CORNER)_rates SIGNOFF_CORNER=$(CORNER) \
	  $(PYTHON) benches/psij.py --all-tones

# Tracking range, its gain and the main loop's Kvco at one corner, outside sign-off, kept in build/record
track-range: build
	mkdir -p build/record/track_range_$(CORNER)
	SIGNOFF_DIR=build/record/track_range_$(CORNER) SIGNOFF_CORNER=$(CORNER) \
	  $(PYTHON) benches/track_range.py

# Phase noise by source from the last model bench run at tt, made on the commit checked out
phase-noise:
	$(PYTHON) benches/plot_phase_noise.py $(MODEL_RUN)/phase_noise_tt.csv doc/phase_noise_tt.png \
	  --title "Closed-loop phase noise by source at tt, N = 16 (signoff sim $(CONFIG) model --corner tt on $$(git rev-parse --short HEAD)): estimate, schematic block benches and model"

# Tuning curves from the ring tables of the model bench at the five corners, from a sign-off
# run whose spec folder is SPEC_RUN (build/signoff/roavel/spec after signoff run)
SPEC_RUN ?= build/signoff/roavel/spec
SPEC_COMMIT ?= $(shell git rev-parse --short HEAD)
TUNING_CORNERS := tt ss ss_cold ss_lowrc ff_hot
tuning-plot:
	$(PYTHON) benches/plot_tuning.py doc/tuning_corners.png \
	  "Tuning curves at the five corners (signoff run on $(SPEC_COMMIT)): ring table of the model bench, schematic ring with bias, tracking path at its preset, div2, buffers and sampler clock loads" \
	  $(foreach corner,$(TUNING_CORNERS),$(corner)=$(SPEC_RUN)/model/$(corner))
