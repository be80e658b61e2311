# Controller targets

RTL_WORK := build/rtl

.PHONY: synth synth-sim reset-test rtl-sequence rtl-lint rtl-check

# Synthesise to the kit's cells and refuse latches
synth:
	$(PYTHON) tests/rtl/synth_check.py --work $(RTL_WORK)/synth

# Run the reset and sequence testbenches on the mapped netlist with the kit's cell models
synth-sim: synth
	$(PYTHON) tests/rtl/run_bench.py reset --netlist $(RTL_WORK)/synth/roavel_ctrl_mapped.v --work $(RTL_WORK)/gate
	$(PYTHON) tests/rtl/run_bench.py sequence --netlist $(RTL_WORK)/synth/roavel_ctrl_mapped.v --work $(RTL_WORK)/gate

# Count outputs still unknown one reference cycle after reset
reset-test:
	$(PYTHON) tests/rtl/run_bench.py reset --work $(RTL_WORK)

# Run the sequence cases with a behavioural VCO, and the pump code over every difference
rtl-sequence:
	$(PYTHON) tests/rtl/run_bench.py sequence --work $(RTL_WORK)
	$(PYTHON) tests/rtl/run_bench.py gain --work $(RTL_WORK)

# Lint for the Verilated model
rtl-lint:
	verilator --lint-only -Wall --top-module roavel_ctrl rtl/*.sv

rtl-check: rtl-lint rtl-sequence

TEST_TARGETS += rtl-check
