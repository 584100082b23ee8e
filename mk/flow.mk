# LOGIC FLOW
# ctrl through the kit's OpenROAD flow in a run folder outside the repository. FLOW_RUN is kept
# after the run, for the layout picture and for a look at the flow's own reports.
FLOW_RUN ?= /tmp/boxqlock-flow
FLOW_PLOT_PYTHON ?= /usr/bin/python3

.PHONY: flow flow-plot test-flow

flow:
	flow/run_flow.sh $(FLOW_RUN)

flow-plot:
	$(FLOW_PLOT_PYTHON) flow/route_png.py $(FLOW_RUN)/reports/sky130hd/ctrl/base/final_routing.webp.png \
	    doc/plots/layout_ctrl.png

test: test-flow

test-flow:
	./tests/test_flow_report.sh
