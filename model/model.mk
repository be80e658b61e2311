# Loop model around the Verilated controller

MODEL_BUILD := build/model
MODEL_CXX := g++
MODEL_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -MMD -MP
VERILATOR ?= verilator
VERILATOR_ROOT_DIR = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)

MODEL_CORE := params filter loop linear analysis noise
MODEL_TOOL := controller report logic_bench main
MODEL_TESTS := test_linear test_filter test_step test_figures test_params test_noise test_pulse
MODEL_RTL := $(wildcard rtl/*.sv)
MODEL_VERILATED := $(MODEL_BUILD)/verilated
MODEL_CONTROLLER_LIB := $(MODEL_VERILATED)/libVroavel_ctrl.a $(MODEL_VERILATED)/libverilated.a

.PHONY: model model-test
TEST_TARGETS += model-test

model: $(MODEL_BUILD)/roavel_model

# Verilate the controller with g++
$(MODEL_CONTROLLER_LIB) &: $(MODEL_RTL)
	@test -f rtl/roavel_ctrl.sv || { echo "rtl/roavel_ctrl.sv is missing"; exit 1; }
	$(VERILATOR) --cc --build -j 2 --top-module roavel_ctrl -Mdir $(MODEL_VERILATED) \
	  -MAKEFLAGS "CXX=$(MODEL_CXX) LINK=$(MODEL_CXX)" $(MODEL_RTL)

$(MODEL_BUILD)/core/%.o: model/%.cpp
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(MODEL_BUILD)/tool/%.o: model/%.cpp $(MODEL_CONTROLLER_LIB)
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -I$(MODEL_VERILATED) -isystem $(VERILATOR_ROOT_DIR)/include \
	  -isystem $(VERILATOR_ROOT_DIR)/include/vltstd -c $< -o $@

$(MODEL_BUILD)/roavel_model: $(MODEL_CORE:%=$(MODEL_BUILD)/core/%.o) $(MODEL_TOOL:%=$(MODEL_BUILD)/tool/%.o) \
  $(MODEL_CONTROLLER_LIB)
	$(MODEL_CXX) -o $@ $^ -pthread

$(MODEL_BUILD)/tests/%.o: tests/model/%.cpp
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -Imodel -c $< -o $@

$(MODEL_BUILD)/tests/%: $(MODEL_BUILD)/tests/%.o $(MODEL_CORE:%=$(MODEL_BUILD)/core/%.o)
	$(MODEL_CXX) -o $@ $^

.PRECIOUS: $(MODEL_BUILD)/tests/%.o

# Run each test; the parameter test also runs the program on bad files
model-test: $(MODEL_TESTS:%=$(MODEL_BUILD)/tests/%) $(MODEL_BUILD)/roavel_model
	@set -e; for t in $(MODEL_TESTS); do echo "== $$t"; $(MODEL_BUILD)/tests/$$t; done

-include $(wildcard $(MODEL_BUILD)/core/*.d $(MODEL_BUILD)/tool/*.d $(MODEL_BUILD)/tests/*.d)
