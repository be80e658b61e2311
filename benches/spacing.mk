# Phase spacing bench

.PHONY: spacing-rates

# Seeds and start-ups at every rate, outside sign-off, kept in build/record
spacing-rates: build
	mkdir -p build/record/spacing_$(CORNER)_rates
	SIGNOFF_DIR=build/record/spacing_$(CORNER)_rates SIGNOFF_CORNER=$(CORNER) \
	  $(PYTHON) benches/spacing.py --all-rates
