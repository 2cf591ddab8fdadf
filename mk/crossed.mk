# CROSSED CORNERS
# The block benches once at each crossing of supply, temperature and passive spread
# that the specification allows beside the locked corners. Outside make all and make test.
CROSSED_RUNS := $(shell bash benches/crossed.sh runs)
CROSSED_EXTRA := $(shell bash benches/crossed.sh runs extra)

.PHONY: crossed crossed-model crossed-lane crossed-table $(addprefix crossed-,$(CROSSED_RUNS) $(CROSSED_EXTRA))

crossed: $(addprefix crossed-,$(CROSSED_RUNS))
	bash benches/crossed.sh table

crossed-model: $(addprefix crossed-,$(filter %.model,$(CROSSED_EXTRA)))
	bash benches/crossed.sh table

crossed-lane: $(addprefix crossed-,$(filter %.lane,$(CROSSED_EXTRA)))
	bash benches/crossed.sh table

crossed-table:
	bash benches/crossed.sh table

$(addprefix crossed-,$(CROSSED_RUNS) $(CROSSED_EXTRA)): crossed-%: deps all
	bash benches/crossed.sh run $(subst ., ,$*)
