# WIRE-LOAD STUDY
# These runs take about 20 minutes a lane, so they stay out of all and test. Every run is
# started from a serial sub-make, because a lane run already takes three ngspice processes.
WIRES_DIR := build/wires
WIRES_CORNERS := tt_25c ss_100c ff_0c
WIRES_SCAN := 1.0 1.5 2.0 3.0
# A run is redone when a circuit or the logic's words change, and wires-clean clears every run.
WIRES_INPUTS := $(NETLISTS) $(wildcard lane/*.sp lane/*.txt build/logic/words.txt)

wires_bench = $(word 1,$(subst _, ,$1))
wires_corner = $(word 2,$(subst _, ,$1))_$(word 3,$(subst _, ,$1))
wires_scale = $(patsubst ws%,%,$(word 4,$(subst _, ,$1)))

.PHONY: wires wire-scan wires-clean

# ONE RUN
# The status file holds signoff's exit code, and a failed run still makes it, so that a scan
# goes on and the table records the failure from the run's own log.
$(WIRES_DIR)/%.status: $(WIRES_INPUTS)
	@mkdir -p $(WIRES_DIR)
	rm -rf $(WIRES_DIR)/$*
	status=0; signoff sim $(CONFIG) $(call wires_bench,$*) --corner $(call wires_corner,$*) \
	    --at wirescale=$(call wires_scale,$*) --out $(WIRES_DIR)/$* > $(WIRES_DIR)/$*.log 2>&1 \
	    || status=$$?; echo $$status > $@

# DOUBLED WIRES AT EVERY CORNER
wires: deps all
	for corner in $(WIRES_CORNERS); do \
	    $(MAKE) -j1 --no-print-directory $(WIRES_DIR)/serializer_$${corner}_ws2.0.status \
	        $(WIRES_DIR)/lane_$${corner}_ws2.0.status || exit 1; \
	done
	$(PYTHON) benches/wire_scan.py table --dir $(WIRES_DIR) --corner $(WIRES_CORNERS) \
	    --wirescale 2.0 --out $(WIRES_DIR)/wires.txt

# SCAN AT THE SLOW CORNER
# The scan stops at the first wire scale where the lane makes a bit error or gives no figures.
wire-scan: deps all
	scanned=; for scale in $(WIRES_SCAN); do \
	    $(MAKE) -j1 --no-print-directory $(WIRES_DIR)/serializer_ss_100c_ws$$scale.status \
	        $(WIRES_DIR)/lane_ss_100c_ws$$scale.status || exit 1; \
	    scanned="$$scanned $$scale"; \
	    $(PYTHON) benches/wire_scan.py lane-ok --dir $(WIRES_DIR) --corner ss_100c --wirescale $$scale || break; \
	done; \
	$(PYTHON) benches/wire_scan.py scan --dir $(WIRES_DIR) --corner ss_100c --wirescale $$scanned \
	    --table $(WIRES_DIR)/wire_scan.txt --plot doc/plots/wire_margin.png

wires-clean:
	rm -rf $(WIRES_DIR)
