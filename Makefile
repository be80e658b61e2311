# Roavel build and runs

PYTHON := /usr/bin/python3
SIGNOFF := signoff
CONFIG := signoff/roavel.toml
CORNER ?= tt
APT_PACKAGES := python3-numpy python3-pytest python3-matplotlib

.PHONY: all setup build test ring blocks signoff clean

all: build

# Targets of the controller, its flow, the model, the loop benches, the wire-load and crossing
# runs, the spacing bench and the ISF tool
-include rtl/rtl.mk benches/flow.mk model/model.mk benches/benches.mk benches/wire.mk benches/crossings.mk benches/spacing.mk isf/isf.mk

# Install what the benches and tests import
setup:
	@missing=""; for p in $(APT_PACKAGES); do dpkg -s $$p >/dev/null 2>&1 || missing="$$missing $$p"; done; \
	if [ -n "$$missing" ]; then \
	  echo "installing$$missing"; \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $$missing; \
	fi
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@command -v $(SIGNOFF) >/dev/null || { echo "signoff is not on PATH; the project needs it"; exit 1; }
	@test -f $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi || { echo "ASAP7 OSDI model missing under PDK_ROOT"; exit 1; }
	@for tool in yosys openroad klayout; do command -v $$tool >/dev/null || { echo "$$tool is not on PATH; the controller flow needs it"; exit 1; }; done
	@test -f "$(FLOW_HOME)/Makefile" || { echo "FLOW_HOME does not point to the OpenROAD flow"; exit 1; }

# Kit cells for design runs outside sign-off, and the model, which the model, loop
# and logic benches share; building it here keeps their parallel runs from racing on it
build: setup model isf
	@mkdir -p build/kit
	$(PYTHON) benches/kit_cells.py build/kit/cells.sp --from-spice spice/pfd.sp spice/div79.sp

# Each included file adds its own tests to TEST_TARGETS
test: setup $(TEST_TARGETS)
	$(PYTHON) -m pytest -q tests

ring: build
	$(SIGNOFF) sim $(CONFIG) ring --corner $(CORNER)

blocks: build
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/blocks/cp_check.py
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/blocks/pfd_check.py
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/blocks/div_check.py

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
