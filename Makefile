# Rastim build

CELLS := bias clock fstage rstage xnor gate order ring
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATICS := $(CELLS:%=xschem/rastim_%.sch)
NETLISTS := $(CELLS:%=build/spice/rastim_%.spice)
STIMULI := lin100 lin25 cmshift chain zerocross power tdc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all schematics netlists stimuli logic cosim test test-measure test-logic signoff check staircase clean
all: netlists logic cosim stimuli

schematics: $(SCHEMATICS)
netlists: $(NETLISTS)
stimuli: $(STIMULI:%=build/stimulus/%.inc)

# draw leaf schematics from their device tables
xschem/%.sch: xschem/src/%.cells tools/draw_schematic.py
	python3 tools/draw_schematic.py $< --out xschem

# netlist each leaf; xschem comments out the top subcircuit lines
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/spice $<
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# logic as standard cells, and as an Icarus image for d_cosim in the long whole-chain benches
logic:
	$(MAKE) -C rtl

cosim: build/cosim/rastim_logic.vvp
build/cosim/rastim_logic.vvp: benches/logic_cosim.sv rtl/rastim_logic.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ benches/logic_cosim.sv rtl/rastim_logic.sv

# column staircases for the benches
build/stimulus/lin100.inc: tools/stair.py
	@mkdir -p build/stimulus
	python3 tools/stair.py --levels 21 --start-mv -300 --stop-mv 300 --period-ns 10 --out $@
build/stimulus/lin25.inc: tools/stair.py
	@mkdir -p build/stimulus
	python3 tools/stair.py --levels 17 --start-mv -400 --stop-mv 400 --period-ns 40 --out $@
build/stimulus/cmshift.inc: tools/stair.py
	@mkdir -p build/stimulus
	python3 tools/stair.py --levels 2 --start-mv 0 --stop-mv 0 --cm 0.8,0.9 --period-ns 10 --out $@
build/stimulus/chain.inc: tools/stair.py
	@mkdir -p build/stimulus
	python3 tools/stair.py --levels 21 --start-mv -300 --stop-mv 300 --period-ns 10 --warmup 3 --out $@
build/stimulus/zerocross.inc: tools/stair.py
	@mkdir -p build/stimulus
	python3 tools/stair.py --levels 25 --start-mv -24 --stop-mv 24 --period-ns 10 --warmup 3 --out $@
build/stimulus/power.inc: tools/stair.py
	@mkdir -p build/stimulus
	python3 tools/stair.py --levels 2 --start-mv -300 --stop-mv 300 --period-ns 10 --out $@

build/stimulus/tdc.inc: tools/windows.py
	@mkdir -p build/stimulus
	python3 tools/windows.py --out $@

# the main job: whole converter at typical over a +-300 mV staircase
staircase: all
	signoff sim signoff/rastim.toml chain --corner tt
	@column -s, -t build/signoff/rastim.sim.chain/spec/chain/tt/chain.csv

test: test-measure test-logic

test-measure:
	python3 -m pytest -v tests/test_measure.py

test-logic:
	$(MAKE) -C rtl test

# every sign-off configuration, whole; only SIGNOFF PASS is signed off
signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf build
