# LOGIC FLOW
# The detailed route takes about half an hour of CPU, so it stays out of all and test, and
# CI runs the same flow to global routing through its bench.
FLOW_DIR := build/flow
FLOW_CORES ?= 4

.PHONY: flow

flow:
	rm -rf $(FLOW_DIR)
	@mkdir -p $(FLOW_DIR)
	FLOW_ROUTE=detailed NUM_CORES=$(FLOW_CORES) SIGNOFF_DIR=$(CURDIR)/$(FLOW_DIR) bash benches/flow.sh > $(FLOW_DIR)/figures.txt
	@cat $(FLOW_DIR)/figures.txt
