# kahlevel build

PYTHON ?= python3
CONFIG := signoff/kahlevel.toml
CELLS := $(filter-out sym,$(notdir $(patsubst %/,%,$(dir $(wildcard cells/*/*.sch)))))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))
XSCHEM_FLAGS := -n -s -q -x --rcfile $(CURDIR)/xschemrc --tcl 'set lvs_netlist 1; set undo_type memory'

.PHONY: all deps cells channel test lane lane-startup lane-mixed-start study signoff clean

# Each block adds its build and test targets to these lists in its own fragment.
BUILD_TARGETS :=
TEST_TARGETS :=
include $(sort $(wildcard mk/*.mk))

all: cells channel $(BUILD_TARGETS)

# PYTHON PACKAGES
deps:
	@$(PYTHON) -c 'import numpy, matplotlib, pytest, pyibisami' 2>/dev/null || \
	    $(PYTHON) -m pip install --quiet --disable-pip-version-check numpy matplotlib pytest pyibis-ami

# LEAF CELLS
cells: $(NETLISTS)

.SECONDEXPANSION:
build/cells/%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym $(wildcard cells/sym/*.sym) $(wildcard cells/*/*.sch) $(wildcard cells/*/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o $(@D) -N $(notdir $@) cells/$*/$*.sch
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }

# CHANNEL
channel: channel/channel.sp

channel/channel.sp: channel/make_channel.py | deps
	$(PYTHON) channel/make_channel.py --output $@

# TESTS
test: deps all $(TEST_TARGETS)
	$(PYTHON) -m pytest -q tests

# LANE AT TYPICAL
lane: deps all
	LANE_PLOT=$(CURDIR)/doc/plots/eye_tt.png signoff sim $(CONFIG) lane --corner tt_25c --at wirescale=1.0

# DIVIDER START STATE
lane-startup: deps all
	LANE_DIVIDER_STATE=1 LANE_PLOT=$(CURDIR)/build/eye_startup.png \
	    signoff sim $(CONFIG) lane --corner tt_25c --at wirescale=1.0 --out build/signoff/lane_startup

# MIXED DIVIDER START STATES
lane-mixed-start: lane-mixed-start-2 lane-mixed-start-3

lane-mixed-start-%: deps all
	LANE_DIVIDER_STATE=$* LANE_PLOT=$(CURDIR)/build/eye_mixed_start_$*.png \
	    signoff sim $(CONFIG) lane --corner tt_25c --at wirescale=1.0 --out build/signoff/lane_mixed_start_$*

# LINEAR CHANNEL STUDY
study: deps all
	$(PYTHON) channel/linear_study.py

signoff: deps all
	signoff run $(CONFIG)

clean:
	rm -rf build
