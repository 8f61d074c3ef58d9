# Oravo build and checks
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := core bias buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists coil check-coil clock blocks test clean

all: clock

netlists: $(NETLISTS)

# xschem needs absolute paths and its own folder under HOME
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $(CURDIR)/$<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -q '#net' $@ || { echo "$@ has unnamed nets"; exit 1; }

coil:
	$(PYTHON) -m coil write spice/coil.spice

check-coil:
	$(PYTHON) -m coil check spice/coil.spice

# main job: the output clock at the typical corner
clock: netlists
	signoff sim signoff/oravo.toml clock --corner tt --samples 0

# block benches for the design review, not run by signoff run because no row reads them
blocks: netlists
	for bench in bias cv tank; do for corner in tt slow fast_50c; do \
	  signoff sim signoff/oravo.toml $$bench --corner $$corner --out build/blocks/$$bench.$$corner || exit 1; \
	done; done

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: netlists check-coil
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
