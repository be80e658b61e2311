# Roavel build and runs

PYTHON := /usr/bin/python3
SIGNOFF := signoff
CONFIG := signoff/roavel.toml
CORNER ?= tt
APT_PACKAGES := python3-numpy python3-pytest python3-matplotlib

.PHONY: all setup build test lock ring loop-transistor loop-behavioural blocks signoff clean

all: build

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

# Kit cells for design runs outside sign-off
build: setup
	@mkdir -p build/kit
	$(PYTHON) benches/kit_cells.py build/kit/cells.sp --from-spice spice/pfd.sp spice/div79.sp

test: setup
	$(PYTHON) -m pytest -q tests

# Typical-corner lock on transistors, with the plot of its transient
lock: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_lock.py build/signoff/roavel.sim.loop/spec/loop/tt doc/lock_transient.png \
	  "Settling run at tt, N = 16: transistor detector, pump, bias and filter, fitted oscillator and divider"

ring: build
	$(SIGNOFF) sim $(CONFIG) ring --corner $(CORNER)

# Whole loop on transistors, longer than the bench's minutes; the result is recorded
loop-transistor: build
	mkdir -p build/record/loop_$(CORNER)_transistor
	SIGNOFF_DIR=build/record/loop_$(CORNER)_transistor SIGNOFF_CORNER=$(CORNER) ROAVEL_LOOP=whole $(PYTHON) benches/loop.py

# Whole loop with behavioural stand-ins, for design runs only
loop-behavioural: build
	SIGNOFF_CORNER=$(CORNER) ROAVEL_LOOP=whole ROAVEL_BEHAVIOURAL=bias,pfd,cp,ring,div2,div79,phase_buffer $(PYTHON) benches/loop.py

blocks: build
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/blocks/cp_check.py
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/blocks/pfd_check.py
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) benches/blocks/div_check.py

signoff: build
	$(SIGNOFF) run $(CONFIG)

clean:
	rm -rf build
