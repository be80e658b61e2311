# Controller targets

RTL_WORK := build/rtl

.PHONY: synth reset-test rtl-sequence rtl-lint rtl-check

# Synthesise to the kit's cells and refuse latches
synth:
	$(PYTHON) tests/rtl/synth_check.py --work $(RTL_WORK)/synth

# Count outputs still unknown one reference cycle after reset
reset-test:
	$(PYTHON) tests/rtl/run_bench.py reset --work $(RTL_WORK)

# Run the sequence cases with a behavioural VCO
rtl-sequence:
	$(PYTHON) tests/rtl/run_bench.py sequence --work $(RTL_WORK)

# Lint for the Verilated model
rtl-lint:
	verilator --lint-only -Wall --top-module roavel_ctrl rtl/*.sv

rtl-check: rtl-lint rtl-sequence

TEST_TARGETS += rtl-check
