# The logic through the kit's stock OpenROAD flow, and the drawing of its routed layout
.PHONY: flow flow-plot

FLOW_RUNS := $(BUILD)/signoff/namskewring.sim.flow

# The flow bench through signoff: flow, timing at the slow and fast corners, cells and area
flow:
	signoff sim $(CONFIG) flow

# doc/plots/logic_layout.png from the last make flow's final GDS
flow-plot:
	gds=$$(find $(FLOW_RUNS) -name 6_final.gds | head -n 1); \
	test -n "$$gds" || { echo "flow-plot: no final GDS under $(FLOW_RUNS) (make flow)" >&2; exit 1; }; \
	klayout -zz -rd gds=$$gds -rd lyp=$(FLOW_HOME)/platforms/asap7/KLayout/asap7.lyp \
	  -rd png=doc/plots/logic_layout.png -r scripts/layout-plot.py
