ROOT   := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD  := $(ROOT)/build/layout
CELLS  := comparator cdac_array

ifndef PDK_ROOT
$(error PDK_ROOT must point at the directory holding ihp-sg13g2)
endif
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all plots clean
.DELETE_ON_ERROR:

all: $(CELLS:%=$(BUILD)/%.gds)

# each script draws one cell with the kit's PCells and writes it to $(output)
$(BUILD)/%.gds: $(ROOT)/layout/%.py
	@mkdir -p $(BUILD)
	@echo "klayout   build/layout/$*.gds"
	@cd $(ROOT) && $(KLAYOUT) -rd output=$@ -r $< > $(BUILD)/$*.log 2>&1 \
		|| { tail -n 30 $(BUILD)/$*.log; exit 1; }
	@test -s $@ || { echo "no layout written for $*"; exit 1; }

# datasheet plots of the drawn cells, committed under doc/
plots: $(CELLS:%=$(ROOT)/doc/%_layout.png)

$(ROOT)/doc/%_layout.png: $(BUILD)/%.gds $(ROOT)/layout/plot.py
	@echo "klayout   doc/$*_layout.png"
	@cd $(ROOT) && $(KLAYOUT) -rd input=$< -rd output=$@ -r layout/plot.py > $(BUILD)/$*.plot.log 2>&1 \
		|| { tail -n 30 $(BUILD)/$*.plot.log; exit 1; }

clean:
	@rm -rf $(BUILD)
