# IMPAIRED CLOCKS
# The lane with every phase at 48 % or 52 % duty and ck90 and ck270 3 ps late, in the
# cases that CI leaves out (CI runs 48 % at ss_100c). Outside make all and make test.
IMPAIRED_CASES := ss_100c-52 tt_25c-48 tt_25c-52 ff_0c-48 ff_0c-52

.PHONY: lane-impaired $(addprefix lane-impaired-,$(IMPAIRED_CASES))

lane-impaired: $(addprefix lane-impaired-,$(IMPAIRED_CASES))

$(addprefix lane-impaired-,$(IMPAIRED_CASES)): lane-impaired-%: deps all
	LANE_PLOT=$(CURDIR)/build/eye_impaired_$*.png signoff sim $(CONFIG) lane \
	    --corner $(word 1,$(subst -, ,$*)) --at wirescale=1.0 --at duty=0.$(word 2,$(subst -, ,$*)) --at qskew=3e-12 \
	    --out build/signoff/lane_impaired_$*
