ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD   := $(ROOT)/build/logic
RTL     := $(ROOT)/rtl/sar_logic.sv
WRAPPER := $(ROOT)/rtl/sar_logic_cosim.v
BENCH   := $(ROOT)/tests/logic/tb_sar_logic.sv

ifndef PDK_ROOT
$(error PDK_ROOT must point at the directory holding ihp-sg13g2)
endif
STDCELL   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
KIT_SPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
LIBERTY   := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_MODELS := $(STDCELL)/verilog/sg13g2_stdcell.v $(STDCELL)/verilog/sg13g2_udp.v

.PHONY: all cosim gates test test-gates clean
.DELETE_ON_ERROR:

all: cosim gates

cosim: $(BUILD)/sar_logic_cosim.so $(BUILD)/sar_logic_cosim.spice $(BUILD)/stdcells.spice

gates: $(BUILD)/sar_logic_gates.spice $(BUILD)/stdcells.spice

$(BUILD):
	@mkdir -p $@

# verilated library
# vlnggen names the library after its first .v argument and returns zero
# even when Verilator fails, so the library is checked after the run.
$(BUILD)/sar_logic_cosim.so: $(WRAPPER) $(RTL) | $(BUILD)
	@echo "vlnggen   build/logic/sar_logic_cosim.so"
	@rm -rf $@ $(BUILD)/sar_logic_cosim_obj_dir
	@cd $(BUILD) && ngspice vlnggen -- -j 1 --top-module sar_logic_cosim \
		$(WRAPPER) $(RTL) > vlnggen.log 2>&1 </dev/null; \
		test -f $@ || { tail -n 30 vlnggen.log; exit 1; }

$(BUILD)/sar_logic_cosim.spice: $(ROOT)/cells/sar_logic_cosim.spice.in $(BUILD)/sar_logic_cosim.so
	@echo "generate  build/logic/sar_logic_cosim.spice"
	@sed 's|@COSIM_LIBRARY@|$(BUILD)/sar_logic_cosim.so|' $< > $@

$(BUILD)/stdcells.spice: | $(BUILD)
	@echo "generate  build/logic/stdcells.spice"
	@echo ".include $(KIT_SPICE)" > $@

# gate-level netlist
$(BUILD)/sar_logic_gates.json $(BUILD)/sar_logic_gates.v &: $(RTL) $(ROOT)/scripts/logic/synth.tcl | $(BUILD)
	@echo "yosys     build/logic/sar_logic_gates.json"
	@cd $(ROOT) && TMPDIR=/tmp LIBERTY=$(LIBERTY) SOURCE=$(RTL) OUTPUT=$(BUILD)/sar_logic_gates \
		yosys -q -l $(BUILD)/yosys.log -c scripts/logic/synth.tcl > /dev/null 2>&1 \
		|| { tail -n 30 $(BUILD)/yosys.log; exit 1; }

$(BUILD)/sar_logic_gates.spice: $(BUILD)/sar_logic_gates.json $(ROOT)/scripts/logic/gates_to_spice.py \
		$(ROOT)/cells/sar_logic_cosim.spice.in
	@echo "convert   build/logic/sar_logic_gates.spice"
	@python3 $(ROOT)/scripts/logic/gates_to_spice.py $< $@ --kit-spice $(KIT_SPICE) \
		--template $(ROOT)/cells/sar_logic_cosim.spice.in

# testbench on the RTL and on the gate-level netlist, converter tests
test: | $(BUILD)
	@PYTHONDONTWRITEBYTECODE=1 python3 $(ROOT)/tests/logic/test_gates_to_spice.py 2> $(BUILD)/unittest.log \
		|| { cat $(BUILD)/unittest.log; exit 1; }
	@iverilog -g2012 -o $(BUILD)/tb_rtl.vvp $(BENCH) $(RTL) > $(BUILD)/iverilog_rtl.log 2>&1 \
		|| { cat $(BUILD)/iverilog_rtl.log; exit 1; }
	@vvp -n $(BUILD)/tb_rtl.vvp > $(BUILD)/tb_rtl.log
	@grep -E '^(FAIL|[a-z_]+ = )' $(BUILD)/tb_rtl.log
	@grep -qx 'failures = 0' $(BUILD)/tb_rtl.log && grep -qx 'unknown_outputs = 0' $(BUILD)/tb_rtl.log

test-gates: $(BUILD)/sar_logic_gates.v
	@iverilog -g2012 -o $(BUILD)/tb_gates.vvp $(BENCH) $< $(KIT_MODELS) > $(BUILD)/iverilog_gates.log 2>&1 \
		|| { cat $(BUILD)/iverilog_gates.log; exit 1; }
	@vvp -n $(BUILD)/tb_gates.vvp > $(BUILD)/tb_gates.log
	@grep -E '^(FAIL|[a-z_]+ = )' $(BUILD)/tb_gates.log
	@grep -qx 'failures = 0' $(BUILD)/tb_gates.log && grep -qx 'unknown_outputs = 0' $(BUILD)/tb_gates.log

clean:
	@rm -rf $(BUILD)
