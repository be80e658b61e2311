# ISF tool

ISF_BUILD := build/isf
ISF_CXX := g++
ISF_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -MMD -MP
ISF_SOURCES := $(filter-out isf/main.cpp,$(wildcard isf/*.cpp))
ISF_OBJECTS := $(ISF_SOURCES:isf/%.cpp=$(ISF_BUILD)/core/%.o)
ISF_TESTS := $(basename $(notdir $(wildcard tests/isf/test_*.cpp)))

.PHONY: isf isf-test
TEST_TARGETS += isf-test

isf: $(ISF_BUILD)/roavel_isf

$(ISF_BUILD)/core/%.o: isf/%.cpp
	@mkdir -p $(dir $@)
	$(ISF_CXX) $(ISF_CXXFLAGS) -c $< -o $@

$(ISF_BUILD)/roavel_isf: $(ISF_BUILD)/core/main.o $(ISF_OBJECTS)
	$(ISF_CXX) -o $@ $^

$(ISF_BUILD)/core/main.o: isf/main.cpp
	@mkdir -p $(dir $@)
	$(ISF_CXX) $(ISF_CXXFLAGS) -c $< -o $@

$(ISF_BUILD)/tests/%.o: tests/isf/%.cpp
	@mkdir -p $(dir $@)
	$(ISF_CXX) $(ISF_CXXFLAGS) -Iisf -Itests/model -c $< -o $@

$(ISF_BUILD)/tests/%: $(ISF_BUILD)/tests/%.o $(ISF_OBJECTS)
	$(ISF_CXX) -o $@ $^

.PRECIOUS: $(ISF_BUILD)/tests/%.o

# Run each test from the top folder, where it finds tests/cases
isf-test: $(ISF_TESTS:%=$(ISF_BUILD)/tests/%) $(ISF_BUILD)/roavel_isf
	@set -e; for t in $(ISF_TESTS); do echo "== $$t"; $(ISF_BUILD)/tests/$$t; done


# Design run of the ring at tt (band 4 near 4.0 GHz) with the zero-charge check, and its plot
ISF_RUN := build/isf/design/tt
ISF_NETLISTS := spice/bias.sp spice/ring.sp spice/track.sp spice/div2.sp spice/phase_buffer.sp \
  benches/loads/sampler_clock_load.sp benches/loads/sampler_loads.sp benches/loads/ring_pll_loads.sp
ISF_BAND ?= 4
ISF_VCTRL ?= 0.367

.PHONY: isf-tt
isf-tt: $(ISF_BUILD)/roavel_isf
	@mkdir -p $(ISF_RUN)
	env -u SIGNOFF_HEADER SIGNOFF_CORNER=tt $(PYTHON) -c "import sys; sys.path.insert(0, 'benches'); \
	  import ngspice_run as ng; print('\n'.join(ng.header_lines()))" > $(ISF_RUN)/header.sp
	$(ISF_BUILD)/roavel_isf ring --header $(ISF_RUN)/header.sp $(ISF_NETLISTS:%=--netlist %) \
	  --band $(ISF_BAND) --vctrl $(ISF_VCTRL) --f0-guess 4e9 --work $(ISF_RUN) --zero-check > $(ISF_RUN)/figures.txt; \
	  status=$$?; cat $(ISF_RUN)/figures.txt; exit $$status
	$(PYTHON) isf/plot_isf.py $(ISF_RUN) doc/isf_tt.png \
	  "Ring ISF at tt, band $(ISF_BAND), vctrl $(ISF_VCTRL) V, schematic (make isf-tt on $$(git rev-parse --short HEAD))"

-include $(wildcard $(ISF_BUILD)/core/*.d $(ISF_BUILD)/tests/*.d)
