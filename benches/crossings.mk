# Shortest block benches at the crossings of the corners' ranges

.PHONY: crossings crossing-runs

CROSS_BENCHES := ring pump div tuning
CROSSINGS := ss_cold ff_hot_low ss_passives_low ff_passives_high
CROSS := build/crossings
CROSS_RECORDS := $(foreach bench,$(CROSS_BENCHES),$(foreach crossing,$(CROSSINGS),\
  $(CROSS)/records/$(bench)_$(crossing).txt))

# Corner and parameter changes of each crossing
CROSS_CORNER_ss_cold := ss
CROSS_AT_ss_cold := temp=-20
CROSS_CORNER_ff_hot_low := ff
CROSS_AT_ff_hot_low := temp=105 vdd=0.665 vdd_lane=0.665
CROSS_CORNER_ss_passives_low := ss
CROSS_AT_ss_passives_low := rscale=0.85 cscale=0.85
CROSS_CORNER_ff_passives_high := ff
CROSS_AT_ff_passives_high := rscale=1.15 cscale=1.15
# Band 0 at 0.2 V runs near 2.2 GHz slow and cold and with fast devices and passives at 1.15,
# too slow for two periods after the ring table's settling within its 1.95 ns levels
CROSS_TUNING_ARGS_ss_cold := --level-ns 2.6
CROSS_TUNING_ARGS_ff_passives_high := --level-ns 2.6

# Files that each bench reads; a run stands for a commit only if none of them differ
CROSS_COMMON := spice benches/decks benches/loads benches/ngspice_run.py benches/measure.py \
  benches/kit_cells.py signoff/roavel.toml signoff/roavel.limits.toml
CROSS_INPUTS_ring := $(CROSS_COMMON) benches/ring.py benches/ring_figures.py
CROSS_INPUTS_pump := $(CROSS_COMMON) benches/pump.py benches/pump_charge.py benches/pll_blocks.py
CROSS_INPUTS_div := $(CROSS_COMMON) benches/blocks/div_check.py
CROSS_INPUTS_tuning := $(CROSS_COMMON) benches/crossing_tuning.py benches/pll_bench.py \
  benches/pll_blocks.py benches/ring_figures.py benches/netlist_stats.py

# Table of every run, then the exit status of the budgets at the crossings
crossings: crossing-runs
	$(PYTHON) benches/crossings.py --runs $(CROSS) --limits signoff/roavel.limits.toml \
	  --out doc/crossings.md --command "make crossings" \
	  $(foreach bench,$(CROSS_BENCHES),--inputs "$(bench): $(CROSS_INPUTS_$(bench))")

crossing-runs: $(CROSS_RECORDS)

# Run one bench at one crossing in its own folder.
# The ring and pump benches go through signoff sim with --out, because it locks and empties
# build/signoff/roavel.sim.BENCH and two runs there would refuse each other. The divider
# check and the ring table are no sign-off benches, so they get the crossing through the
# SIGNOFF_* environment that benches/ngspice_run.py reads outside sign-off. Exit 1 of signoff
# sim is kept, because it also means that a row missed; the table fails a run whose figures
# are missing.
$(CROSS)/records/%.txt: | build
	@mkdir -p $(CROSS)/records $(CROSS)/logs
	@rm -rf $(CROSS)/$* $@
	@bench=$(firstword $(subst _, ,$*)); crossing=$(patsubst $(firstword $(subst _, ,$*))_%,%,$*); \
	corner="$(CROSS_CORNER_$(patsubst $(firstword $(subst _, ,$*))_%,%,$*))"; \
	at="$(CROSS_AT_$(patsubst $(firstword $(subst _, ,$*))_%,%,$*))"; \
	if [ -z "$$corner" ] || [ -z "$$at" ]; then echo "crossing $$crossing is not defined"; exit 1; fi; \
	if [ "$$bench" = div ] || [ "$$bench" = tuning ]; then \
	  environment="SIGNOFF_CORNER=$$corner SIGNOFF_DIR=$(CROSS)/$*"; \
	  for change in $$at; do \
	    environment="$$environment SIGNOFF_$$(echo $${change%%=*} | tr a-z A-Z)=$${change#*=}"; done; \
	  script=benches/blocks/div_check.py; [ "$$bench" = tuning ] && script=benches/crossing_tuning.py; \
	  command="env $$environment $(PYTHON) $$script"; \
	  [ "$$bench" = tuning ] && command="$$command $(CROSS_TUNING_ARGS_$(patsubst $(firstword $(subst _, ,$*))_%,%,$*))"; \
	else \
	  command="$(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner"; \
	  for change in $$at; do command="$$command --at $$change"; done; \
	  command="$$command --out $(CROSS)/$*"; \
	fi; \
	commit=$$(git rev-parse HEAD); \
	dirty=$$(git status --porcelain -- $(CROSS_INPUTS_$(firstword $(subst _, ,$*))) | wc -l); \
	started=$$(date -u +%Y-%m-%dT%H:%M:%SZ); \
	echo "crossing run $*: $$command"; \
	/usr/bin/time -f "%U %S %e" -o $(CROSS)/logs/$*.time $$command > $(CROSS)/logs/$*.log 2>&1; \
	status=$$?; \
	echo "crossing run $*: exit $$status, user system wall s $$(tail -n 1 $(CROSS)/logs/$*.time)"; \
	if [ "$$bench" = div ]; then \
	  header=$$(ls $(CROSS)/$*/div_stopped.sp 2>/dev/null); figures=$(CROSS)/logs/$*.log; \
	elif [ "$$bench" = tuning ]; then \
	  header=$$(ls $(CROSS)/$*/ring_b00_0.sp 2>/dev/null); figures=$(CROSS)/logs/$*.log; \
	else \
	  header=$$(ls $(CROSS)/$*/spec/$$bench/*/header.spice 2>/dev/null); \
	  figures=$$(ls $(CROSS)/$*/spec/$$bench/*/command.log 2>/dev/null); \
	fi; \
	if [ $$status -gt 1 ] || [ $$(echo "$$header" | wc -w) -ne 1 ] || [ $$(echo "$$figures" | wc -w) -ne 1 ]; then \
	  tail -n 20 $(CROSS)/logs/$*.log; echo "crossing run $* failed"; exit 1; fi; \
	{ echo "bench = $$bench"; echo "crossing = $$crossing"; echo "corner = $$corner"; echo "at = $$at"; \
	  echo "command = $$command"; echo "commit = $$commit"; echo "dirty_inputs = $$dirty"; \
	  echo "started = $$started"; echo "exit = $$status"; \
	  echo "cpu_s = $$(tail -n 1 $(CROSS)/logs/$*.time | awk '{print $$1 + $$2}')"; \
	  echo "wall_s = $$(tail -n 1 $(CROSS)/logs/$*.time | awk '{print $$3}')"; \
	  echo "header = $$header"; echo "figures = $$figures"; echo "log = $(CROSS)/logs/$*.log"; } > $@
