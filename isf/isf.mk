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

-include $(wildcard $(ISF_BUILD)/core/*.d $(ISF_BUILD)/tests/*.d)
