# Controller flow targets

FLOW_WORK := build/flow
FLOW_RESULTS = $(FLOW_WORK)/results/asap7/roavel_ctrl/base

.PHONY: flow flow-image

# Run the stock flow on the controller, then draw the routed layout
flow:
	$(PYTHON) benches/flow.py --work $(FLOW_WORK)
	$(MAKE) --no-print-directory flow-image

# Draw the routed controller from the last run's GDS
flow-image:
	@test -f $(FLOW_RESULTS)/6_final.gds || { echo "flow-image: no $(FLOW_RESULTS)/6_final.gds; run make flow"; exit 1; }
	klayout -b -r benches/flow_image.py -rd gds=$(FLOW_RESULTS)/6_final.gds \
	  -rd lyp=$(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp -rd png=doc/controller_routed.png
