FLOW_DIR ?= build/flow

.PHONY: flow

# trim_search through the kit's ORFS flow, then OpenSTA at each Liberty corner
flow:
	$(PYTHON) benches/flow.py --work $(FLOW_DIR)
