# Loop benches

.PHONY: lock loop-transistor loop-behavioural

# Typical-corner lock on transistors, with the plot of its transient
lock: build
	$(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plot_lock.py build/signoff/roavel.sim.loop/spec/loop/tt doc/lock_transient.png \
	  "Settling run at tt, N = 16: transistor detector, pump, bias and filter, fitted oscillator and divider"

# Whole loop on transistors, longer than the bench's minutes; the result is recorded
loop-transistor: build
	mkdir -p build/record/loop_$(CORNER)_transistor
	SIGNOFF_DIR=build/record/loop_$(CORNER)_transistor SIGNOFF_CORNER=$(CORNER) ROAVEL_LOOP=whole $(PYTHON) benches/loop.py

# Whole loop with behavioural stand-ins, for design runs only
loop-behavioural: build
	SIGNOFF_CORNER=$(CORNER) ROAVEL_LOOP=whole ROAVEL_BEHAVIOURAL=bias,pfd,cp,ring,div2,div79,phase_buffer $(PYTHON) benches/loop.py

