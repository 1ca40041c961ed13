# Rastim build

CELLS := bias clock fstage rstage xnor gate order ring
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/spice/rastim_%.spice)
STIMULI := lin100 lin25 cmshift chain chain25 zerocross power vtc tdc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# a half-written netlist must not look up to date
.DELETE_ON_ERROR:

.PHONY: all netlists stimuli logic cosim layout layout-png test test-measure test-logic signoff check staircase crossed clean
all: netlists logic cosim stimuli layout

netlists: $(NETLISTS)
stimuli: $(STIMULI:%=build/stimulus/%.inc)

# netlist each drawn cell with the stages it instances; xschem comments out the top subcircuit lines
build/spice/rastim_ring.spice: xschem/rastim_ring_stage.sch xschem/rastim_ring_stage.sym
build/spice/rastim_clock.spice: xschem/rastim_delay_stage.sch xschem/rastim_delay_stage.sym
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o build/spice $<
	sed -i 's/^\*\*\.subckt/.subckt/; s/^\*\*\.ends/.ends/' $@
	@grep -q '^\.subckt' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "a symbol of $< was not found"; rm -f $@; exit 1; }

# drawn VTC core and the netlist that LVS compares it with
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
VTC_LEAVES := fstage rstage xnor gate order
layout: build/layout/rastim_vtc.gds build/lvs/rastim_vtc.spice

build/layout/rastim_vtc.gds: layout/rastim_vtc.tcl spice/rastim_vtc.spice $(VTC_LEAVES:%=build/spice/rastim_%.spice)
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/rastim_vtc.log 2>&1 || { tail -20 build/layout/rastim_vtc.log; exit 1; }
	@grep '^layout:' build/layout/rastim_vtc.log
	@test -s $@

# picture of the drawn core for the documents
layout-png: build/layout/rastim_vtc.gds
	$(PYTHON_EXE) tools/layout_png.py $< doc/rastim_vtc.png

# the estimated wire loads (Cw) are ideal capacitors, which LVS must not see
build/lvs/rastim_vtc.spice: spice/rastim_vtc.spice $(VTC_LEAVES:%=build/spice/rastim_%.spice)
	@mkdir -p build/lvs
	cat $^ | grep -v '^Cw' | grep -v '^\.end$$' > $@

# logic as standard cells, and as an Icarus image for d_cosim in the long whole-chain benches
logic:
	$(MAKE) -C rtl

cosim: build/cosim/rastim_logic.vvp
build/cosim/rastim_logic.vvp: benches/logic_cosim.sv rtl/rastim_logic.sv
	@mkdir -p build/cosim
	iverilog -g2012 -o $@ benches/logic_cosim.sv rtl/rastim_logic.sv

# column staircases for the benches
build/stimulus/lin100.inc: tools/stair.py Makefile
	@mkdir -p build/stimulus
	python3 tools/stair.py --levels 21 --start-mv -300 --stop-mv 300 --period-ns 10 --warmup 3 --out $@
build/stimulus/vtc.inc: tools/stair.py Makefile
	@mkdir -p build/stimulus
	python3 tools/stair.py --levels 2 --start-mv -300 --stop-mv 300 --period-ns 10 --out $@
build/stimulus/lin25.inc: tools/stair.py Makefile
	@mkdir -p build/stimulus
	python3 tools/stair.py --levels 17 --start-mv -400 --stop-mv 400 --period-ns 40 --out $@
build/stimulus/cmshift.inc: tools/stair.py Makefile
	@mkdir -p build/stimulus
	python3 tools/stair.py --levels 2 --start-mv 0 --stop-mv 0 --cm 0.8,0.9 --period-ns 10 --out $@
build/stimulus/chain.inc: tools/stair.py Makefile
	@mkdir -p build/stimulus
	python3 tools/stair.py --levels 21 --start-mv -300 --stop-mv 300 --period-ns 10 --warmup 3 --out $@
build/stimulus/chain25.inc: tools/stair.py Makefile
	@mkdir -p build/stimulus
	python3 tools/stair.py --levels 9 --start-mv -400 --stop-mv 400 --also-mv=-150,150 --period-ns 40 --delay-ns 10 --warmup 1 --out $@
build/stimulus/zerocross.inc: tools/stair.py Makefile
	@mkdir -p build/stimulus
	python3 tools/stair.py --levels 25 --start-mv -24 --stop-mv 24 --period-ns 10 --lead 2 --lead-mv -300 --warmup 1 --out $@
build/stimulus/power.inc: tools/stair.py Makefile
	@mkdir -p build/stimulus
	python3 tools/stair.py --levels 2 --start-mv -300 --stop-mv 300 --period-ns 10 --out $@

# pulse pairs of set windows for the TDC bench
build/stimulus/tdc.inc: tools/windows.py Makefile
	@mkdir -p build/stimulus
	python3 tools/windows.py --out $@

# the main job: whole converter at typical over a +-300 mV staircase
# print the table even when a row misses, then return the run's status
staircase: all
	@status=0; signoff sim signoff/rastim.toml chain --corner tt || status=$$?; \
	cut -d, -f2,13- build/signoff/rastim.sim.chain/spec/chain/tt/chain.csv | column -s, -t || status=1; \
	exit $$status

# transfer, TDC and ring at crossings of process, supply, temperature and parasitics, outside CI
CROSSED := ss_hot_low,ss_cold_high,ff_cold_low,ff_cold_high,ff_hot_wcs,ss_cold_bcs,sf_tt,fs_tt,sf_hot_low,fs_cold_high
crossed: all
	-signoff sim tests/crossed/rastim_crossed.toml lin100 tdc ring --corner $(CROSSED) -j 2 --out build/signoff/crossed
	@column -s, -t build/signoff/crossed/spec/values.csv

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

# real-number model and the logic bench around it, with the tt parameters of the model bench
MODEL_PARAMS := model/rastim_model_tt.params
.PHONY: model-bench logic-bench logic-vcd test-model
all: build/logic/tb_model_logic.vvp
test: test-model

build/logic/tb_model_logic.vvp: tests/logic/tb_model_logic.sv model/rastim_model.sv rtl/rastim_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

logic-bench: build/logic/tb_model_logic.vvp
	vvp -n $< +model_params=$(MODEL_PARAMS)

# RTL activity over a +-300 mV staircase for the power report
logic-vcd: build/logic/tb_model_logic.vvp
	vvp -n $< +model_params=$(MODEL_PARAMS) +vcd=build/logic/rastim_logic.vcd

# the model bench at typical, outside sign-off
model-bench: all
	signoff sim signoff/rastim.toml model --corner tt --out build/signoff/model

test-model:
	python3 -m pytest -v tests/test_model_bench.py

# logic through the stock OpenROAD flow, timed at the slow and fast corners
.PHONY: flow
flow:
	sh flow/run_flow.sh

# datasheet table and curves from the spec folder of a sign-off run
RUN ?= build/signoff/rastim/spec
.PHONY: datasheet
datasheet: layout-png
	@mkdir -p doc/plots
	python3 tools/datasheet.py --run $(RUN) --config signoff/rastim.limits.toml --config signoff/rastim.toml \
		--table doc/datasheet_rows.rst --plots doc/plots --spectrum $(RUN)/model/tt/model_sine.trace
