ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD   := $(ROOT)/build/model
SOURCES := $(ROOT)/model/model_bench.sv $(ROOT)/model/sar_adc_model.sv $(ROOT)/rtl/sar_logic.sv

.PHONY: all clean
.DELETE_ON_ERROR:

all: $(BUILD)/model_bench

# the characterisation runs this binary for every corner and sample, so it is built once here
$(BUILD)/model_bench: $(SOURCES)
	@mkdir -p $(BUILD)
	@echo "verilator build/model/model_bench"
	@rm -rf $(BUILD)/obj
	@verilator --binary --timing -j 1 --top-module model_bench -Mdir $(BUILD)/obj -o $@ \
		$(SOURCES) > $(BUILD)/verilator.log 2>&1 || { tail -n 30 $(BUILD)/verilator.log; exit 1; }

clean:
	@rm -rf $(BUILD)
