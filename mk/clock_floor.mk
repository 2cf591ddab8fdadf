# CLOCK FLOOR
# The serializer path at slower and slower clocks, for the datasheet's lowest clock
# frequency. Outside make all and make test.
CLOCK_FLOOR_CORNERS := tt_25c ss_100c ff_0c

.PHONY: clock-floor $(addprefix clock-floor-,$(CLOCK_FLOOR_CORNERS))

clock-floor: $(addprefix clock-floor-,$(CLOCK_FLOOR_CORNERS))

$(addprefix clock-floor-,$(CLOCK_FLOOR_CORNERS)): clock-floor-%: deps all
	signoff sim $(CONFIG) clock_floor --corner $* --at wirescale=1.0 --out build/signoff/clock_floor_$*
