# Wire-load margins of the model and in-lock rows

.PHONY: wire-margins wire-runs

WIRE_BENCHES := model inlock
WIRE_CORNERS := tt ss ss_cold ss_lowrc ff_hot
WIRE_LOADS_FF := 0.15 0.30
WIRE := build/wire
WIRE_RECORDS := $(foreach bench,$(WIRE_BENCHES),$(foreach corner,$(WIRE_CORNERS),\
  $(foreach load,$(WIRE_LOADS_FF),$(WIRE)/records/$(bench)_$(corner)_$(load).txt)))

# Files that the benches read; a run stands for a commit only if none of them differ
WIRE_INPUTS := spice benches/decks benches/loads benches/behavioural benches/inlock.py \
  benches/pll_bench.py benches/pll_blocks.py benches/pump_charge.py benches/ring_figures.py \
  benches/ngspice_run.py benches/measure.py benches/kit_cells.py benches/netlist_stats.py model rtl isf \
  signoff/roavel.toml signoff/roavel.limits.toml

# Table of every run, then the exit status of the rows at the doubled load
wire-margins: wire-runs
	$(PYTHON) benches/wire_margins.py --runs $(WIRE) --limits signoff/roavel.limits.toml \
	  --benches "$(WIRE_BENCHES)" --out doc/wire_margins.md --command "make wire-margins" \
	  --inputs "$(WIRE_INPUTS)"

wire-runs: $(WIRE_RECORDS)

# Run one bench at one corner and wire load in its own --out folder.
# signoff sim locks and empties build/signoff/roavel.sim.BENCH, so two runs of one
# bench there would refuse each other. Exit 1 is kept, because it also means that a
# row missed its limit; the table fails a run whose values are missing.
$(WIRE)/records/%.txt: | build
	@mkdir -p $(WIRE)/records $(WIRE)/logs
	@rm -rf $(WIRE)/$* $@
	@set -- $(subst _, ,$*); bench=$$1; corner=$$2; load=$$3; \
	command="$(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --at cwire=$${load}e-15 --out $(WIRE)/$*"; \
	commit=$$(git rev-parse HEAD); \
	dirty=$$(git status --porcelain -- $(WIRE_INPUTS) | wc -l); \
	started=$$(date -u +%Y-%m-%dT%H:%M:%SZ); \
	echo "wire run $*: $$command"; \
	/usr/bin/time -f "%U %S %e" -o $(WIRE)/logs/$*.time $$command > $(WIRE)/logs/$*.log 2>&1; \
	status=$$?; \
	echo "wire run $*: exit $$status, user system wall s $$(tail -n 1 $(WIRE)/logs/$*.time)"; \
	if [ $$status -gt 1 ] || [ ! -s $(WIRE)/$*/spec/values.csv ]; then \
	  tail -n 20 $(WIRE)/logs/$*.log; echo "wire run $* failed"; exit 1; fi; \
	{ echo "bench = $$bench"; echo "corner = $$corner"; echo "cwire_ff = $$load"; \
	  echo "command = $$command"; echo "commit = $$commit"; echo "dirty_inputs = $$dirty"; \
	  echo "started = $$started"; echo "exit = $$status"; \
	  echo "cpu_s = $$(tail -n 1 $(WIRE)/logs/$*.time | awk '{print $$1 + $$2}')"; \
	  echo "wall_s = $$(tail -n 1 $(WIRE)/logs/$*.time | awk '{print $$3}')"; \
	  echo "values = $(WIRE)/$*/spec/values.csv"; echo "log = $(WIRE)/logs/$*.log"; } > $@
