# Shortest block benches at the points of the box of the corners' ranges

.PHONY: crossings crossing-runs

# The ring bench is optional here: add it with CROSS_BENCHES="tuning pump div ring"
CROSS_BENCHES := tuning pump div
CROSS_POINTS := $(foreach process,ss ff,$(foreach temp,m20 105,$(foreach supply,0p665 0p735,\
  $(foreach passives,r0p85 r1p15,$(process)_$(temp)_$(supply)_$(passives)))))
CROSS := build/crossings
CROSS_DOC := doc/crossings.md
CROSS_RECORDS := $(foreach bench,$(CROSS_BENCHES),$(foreach point,$(CROSS_POINTS),\
  $(CROSS)/records/$(bench)_$(point).txt))

# Sign-off corner that each process starts from; every value of the point is then set
CROSS_BASE_ss := ss
CROSS_BASE_ff := ff_hot

# Files that each bench reads; a run stands for a commit only if none of them differ
CROSS_COMMON := spice benches/decks benches/loads benches/ngspice_run.py benches/measure.py \
  benches/kit_cells.py signoff/roavel.toml signoff/roavel.limits.toml
CROSS_INPUTS_ring := $(CROSS_COMMON) benches/ring.py benches/ring_figures.py
CROSS_INPUTS_pump := $(CROSS_COMMON) benches/pump.py benches/pump_charge.py benches/pll_blocks.py
# The divider check builds its decks from these files alone, so its runs stand while
# the other blocks change
CROSS_INPUTS_div := benches/blocks/div_check.py benches/ngspice_run.py benches/measure.py \
  benches/kit_cells.py spice/div2.sp spice/div79.sp benches/loads/reference_driver.sp
CROSS_INPUTS_tuning := $(CROSS_COMMON) benches/crossing_tuning.py benches/pll_bench.py \
  benches/pll_blocks.py benches/ring_figures.py benches/netlist_stats.py

# Table of every run, then the exit status of the budgets at the points
crossings: crossing-runs
	$(PYTHON) benches/crossings.py --runs $(CROSS) --limits signoff/roavel.limits.toml \
	  --out $(CROSS_DOC) --command "make crossings" --benches $(CROSS_BENCHES) --points $(CROSS_POINTS) \
	  $(foreach bench,$(CROSS_BENCHES),--inputs "$(bench): $(CROSS_INPUTS_$(bench))")

crossing-runs: $(CROSS_RECORDS)

# Run one bench at one point in its own folder.
# A point's name gives its process, temperature (m20 for -20 C), supply and passives, such
# as ss_m20_0p665_r1p15. The pump and ring benches go through signoff sim with --out,
# because it locks and empties build/signoff/roavel.sim.BENCH and two runs there would
# refuse each other. The divider check and the ring table are no sign-off benches, so
# they get the point through the SIGNOFF_* environment that benches/ngspice_run.py reads
# outside sign-off. Exit 1 of signoff sim is kept, because it also means that a row
# missed; the table fails a run whose figures are missing.
$(CROSS)/records/%.txt: | build
	@mkdir -p $(CROSS)/records $(CROSS)/logs
	@rm -rf $(CROSS)/$* $@
	@bench=$(firstword $(subst _, ,$*)); point=$(patsubst $(firstword $(subst _, ,$*))_%,%,$*); \
	set -- $$(echo $$point | tr _ ' '); \
	if [ $$# -ne 4 ]; then echo "$$point is no point of the box"; exit 1; fi; \
	process=$$1; temp=$$(echo $$2 | sed 's/^m/-/'); supply=$$(echo $$3 | tr p .); \
	passives=$$(echo $$4 | sed 's/^r//' | tr p .); \
	case $$process in ss) corner=$(CROSS_BASE_ss);; ff) corner=$(CROSS_BASE_ff);; \
	  *) echo "$$point has no process ss or ff"; exit 1;; esac; \
	at="temp=$$temp vdd=$$supply vdd_lane=$$supply rscale=$$passives cscale=$$passives"; \
	if [ "$$bench" = div ] || [ "$$bench" = tuning ]; then \
	  environment="SIGNOFF_CORNER=$$corner SIGNOFF_DIR=$(CROSS)/$*"; \
	  for change in $$at; do \
	    environment="$$environment SIGNOFF_$$(echo $${change%%=*} | tr a-z A-Z)=$${change#*=}"; done; \
	  script=benches/blocks/div_check.py; [ "$$bench" = tuning ] && script=benches/crossing_tuning.py; \
	  command="env $$environment $(PYTHON) $$script"; \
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
	  header=$$(ls $(CROSS)/$*/ring_b15_0.sp 2>/dev/null); figures=$(CROSS)/logs/$*.log; \
	else \
	  header=$$(ls $(CROSS)/$*/spec/$$bench/*/header.spice 2>/dev/null); \
	  figures=$$(ls $(CROSS)/$*/spec/$$bench/*/command.log 2>/dev/null); \
	fi; \
	if [ $$status -gt 1 ] || [ $$(echo "$$header" | wc -w) -ne 1 ] || [ $$(echo "$$figures" | wc -w) -ne 1 ]; then \
	  tail -n 20 $(CROSS)/logs/$*.log; echo "crossing run $* failed"; exit 1; fi; \
	{ echo "bench = $$bench"; echo "point = $$point"; echo "corner = $$corner"; echo "at = $$at"; \
	  echo "command = $$command"; echo "commit = $$commit"; echo "dirty_inputs = $$dirty"; \
	  echo "started = $$started"; echo "exit = $$status"; \
	  echo "cpu_s = $$(tail -n 1 $(CROSS)/logs/$*.time | awk '{print $$1 + $$2}')"; \
	  echo "wall_s = $$(tail -n 1 $(CROSS)/logs/$*.time | awk '{print $$3}')"; \
	  echo "header = $$header"; echo "figures = $$figures"; echo "log = $(CROSS)/logs/$*.log"; } > $@
