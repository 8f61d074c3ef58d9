# Oravo build and checks
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := core bias buffer div2 divreset
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists layout coil check-coil model logic cosim flow clock blocks hot110 crossings plots rules test clean

all: clock

netlists: $(NETLISTS)

# xschem needs absolute paths and its own folder under HOME
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(CURDIR)/build/xschem $(CURDIR)/$<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -q '#net' $@ || { echo "$@ has unnamed nets"; exit 1; }

# Magic draws the core between two KLayout steps: the varactor PCell before, EXTBlock after
build/gds/core.gds: layout/core.tcl layout/kit.py
	@mkdir -p build/layout build/gds
	klayout -b -r layout/kit.py -rd step=cells -rd output=build/layout/kit_cells.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -q "core.tcl finished" build/layout/magic.log || { echo "Magic stopped early, see build/layout/magic.log"; exit 1; }
	@! grep -n "Error\|can't\|invalid command" build/layout/magic.log
	klayout -b -r layout/kit.py -rd step=finish -rd source=build/layout/core_magic.gds -rd output=$@

build/extracted/core_own.spice: build/gds/core.gds build/xschem/core.spice layout/extract.py
	$(PYTHON) layout/extract.py

layout: build/gds/core.gds build/extracted/core_own.spice

doc/core_layout.png: build/gds/core.gds layout/plot.py
	$(PYTHON) layout/plot.py

# LU.b and wide-metal spacing of the core
rules: build/gds/core.gds
	$(PYTHON) layout/rules.py $< --cell core

coil:
	$(PYTHON) -m coil write spice/coil.spice

check-coil:
	$(PYTHON) -m coil check spice/coil.spice

# Verilog-A model; a generic target cpu, because OpenVAF compiles for the host's by default
model: build/model/oravo_vco.osdi

build/model/oravo_vco.osdi: model/oravo_vco.va
	@mkdir -p build/model
	openvaf --target_cpu generic -o $@ $<

# band search testbench for Icarus, run by benches/logic.py
logic: build/logic/logic_tb.vvp

build/logic/logic_tb.vvp: $(wildcard rtl/*.sv) benches/logic_tb.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

# band search for ngspice's d_cosim, in the search and searchmodel benches
cosim: build/logic/search_cosim.vvp

build/logic/search_cosim.vvp: benches/search_cosim.sv $(wildcard rtl/*.sv)
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

# main job: the output clock at the typical corner
clock: netlists layout
	signoff sim signoff/oravo.toml clock --corner tt --samples 0

# block benches for the design review, not run by signoff run because no row reads them
blocks: netlists layout
	for bench in bias cv tank loss headroom; do for corner in tt slow fast_50c; do \
	  signoff sim signoff/oravo.toml $$bench --corner $$corner --out build/blocks/$$bench.$$corner || exit 1; \
	done; done

# 110 C estimate on a copy with the varactor well diode bypassed, outside CI
hot110: netlists layout model
	bash benches/hot110.sh

# Each block's shortest bench at every crossing of process, supply, temperature
# and passives, the 110 C ones in the copy that hot110 uses, outside CI
crossings: netlists layout model
	bash benches/crossings.sh

# Datasheet plots from a signoff run tree and the model's tuning curves, outside CI.
# A failed curves run is kept going so the other plots are still drawn and the
# failure lands in doc/plots.rst.
RUN ?= build/signoff/oravo
PLOT_CORNERS := tt slow fast_50c

plots: netlists layout model doc/core_layout.png
	status=0; pids=""; \
	for corner in $(PLOT_CORNERS); do \
	  signoff sim signoff/oravo.toml curves --corner $$corner --out build/plots/curves.$$corner & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	$(PYTHON) doc/plots.py $(RUN) --curves build/plots || status=1; \
	exit $$status

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Each run tree gets the commit it was run from, with any tracked file that differs,
# so the datasheet's figures and plots can name it.
test: netlists check-coil layout rules model logic cosim flow
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do \
	  signoff run $$config || exit 1; \
	  tree=build/signoff/$$(basename $$config .toml); \
	  { git rev-parse HEAD && git status --porcelain --untracked-files=no; } > $$tree/commit.txt || exit 1; \
	done

# Stock OpenROAD flow on the band search, into build/flow
flow:
	bash flow/run.sh

clean:
	rm -rf build
