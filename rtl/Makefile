# Rastim logic build and tests

BUILD   := $(abspath ../build)
TESTS   := $(abspath ../tests/logic)
RUN     := $(BUILD)/tests/logic
LIBERTY  = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

SPICE   := $(BUILD)/spice/rastim_logic.spice
NETLIST := $(BUILD)/rtl/rastim_logic.v

.PHONY: all test test_netlist clean

all: $(SPICE) $(NETLIST)

# Synthesise to the kit's cells
$(SPICE) $(NETLIST) &: rastim_logic.sv synth.tcl
	$(if $(PDK_ROOT),,$(error PDK_ROOT is not set))
	mkdir -p $(BUILD)/rtl $(BUILD)/spice
	BUILD_DIR=$(BUILD) TMPDIR=/tmp yosys -q -l $(BUILD)/rtl/synth.log -c synth.tcl

# Run the testbench on the SystemVerilog
test:
	mkdir -p $(RUN)
	iverilog -g2012 -o $(RUN)/tb_rastim_logic.vvp $(TESTS)/tb_rastim_logic.sv rastim_logic.sv
	vvp -n $(RUN)/tb_rastim_logic.vvp

# Run the testbench on the gate netlist, with cell functions taken from the Liberty file.
# The kit's own Verilog cell models need specify support that Icarus lacks.
test_netlist: $(NETLIST)
	mkdir -p $(RUN)
	yosys -q -p "read_liberty -ignore_miss_func $(LIBERTY); read_verilog $(NETLIST); \
		hierarchy -check -top rastim_logic; flatten; opt_clean; \
		write_verilog -noattr $(RUN)/rastim_logic_cells.v"
	iverilog -g2012 -DGATE_NETLIST -o $(RUN)/tb_rastim_logic_cells.vvp \
		$(TESTS)/tb_rastim_logic.sv $(RUN)/rastim_logic_cells.v
	vvp -n $(RUN)/tb_rastim_logic_cells.vvp

clean:
	rm -f $(SPICE) $(NETLIST) $(BUILD)/rtl/synth.log $(BUILD)/rtl/rastim_logic.stat
	rm -f $(RUN)/tb_rastim_logic.vvp $(RUN)/tb_rastim_logic_cells.vvp $(RUN)/rastim_logic_cells.v
