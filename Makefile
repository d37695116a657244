LOGIC := $(MAKE) --no-print-directory -f mk/logic.mk
LAYOUT := $(MAKE) --no-print-directory -f mk/layout.mk
MODEL := $(MAKE) --no-print-directory -f mk/model.mk
SIGNOFF_CONFIG := signoff/sar_adc.toml

.PHONY: all logic layout model plots generated test dc_codes signoff clean

all: logic layout model generated

logic:
	@$(LOGIC) all

# drawn cells, written to build/layout
layout:
	@$(LAYOUT) all

# real-number model with its characterisation testbench, written to build/model
model:
	@$(MODEL) all

plots:
	@$(LAYOUT) plots

# generated sources are committed; this rewrites them and fails if they were stale
generated:
	@python3 scripts/gen_cdac_array.py
	@python3 scripts/gen_dc_codes_deck.py
	@git diff --quiet -- cells/cdac_array.spice benches/dc_codes.sp benches/dc_codes_second.sp 2>/dev/null \
		|| { echo "generated files differ from their generators"; git diff --stat; exit 1; }

test: all
	@python3 -m unittest discover -s tests
	@$(LOGIC) test test-gates

# the 16 DC conversions at the typical corner
dc_codes: all
	@signoff sim $(SIGNOFF_CONFIG) dc_codes --corner tt

signoff: all
	@signoff run $(SIGNOFF_CONFIG)

clean:
	@$(LOGIC) clean
	@$(LAYOUT) clean
	@$(MODEL) clean
	@rm -rf build/signoff

# sweeps outside CI, recorded in doc/
SWEEPS := sweeps/sweeps.toml
CROSSINGS := ss_hot_low,ff_hot_low,ff_cold,ss_cold_bcs,ff_hot_wcs
CROSSING_BENCHES := bootstrap_tracking cdac_settling cdac_span kickback comparator_decision comparator_memory \
	opamp_loop ref_settling bias_startup

.PHONY: dc_codes_second dc_codes_mismatch carries crossings supply_order vdda_late stress kickback_dummies pd_edge_sweep

dc_codes_second: all
	@signoff sim $(SWEEPS) dc_codes_second --corner tt,ss_cold,ff_hot -j 3 --out build/signoff/dc_codes_second

dc_codes_mismatch: all
	@signoff sim $(SWEEPS) dc_codes --corner tt --samples 3 -j 4 --out build/signoff/dc_codes_mismatch

# conversions across T(256), T(512) and T(768), three decks a corner
CARRY_CORNERS := tt,ss_cold,ff_hot
CARRY_JOBS := 2
carries: all
	@signoff sim $(SWEEPS) carries_256 carries_512 carries_768 --corner $(CARRY_CORNERS) -j $(CARRY_JOBS) --out build/signoff/carries

crossings: all
	@signoff sim $(SWEEPS) $(CROSSING_BENCHES) --corner $(CROSSINGS) -j 6 --out build/signoff/crossings

supply_order: all
	@signoff sim $(SWEEPS) supply_order --corner ss_cold,ff_hot --at ramp=1e-6,1e-3 -j 4 --out build/signoff/supply_order

vdda_late: all
	@signoff sim $(SWEEPS) vdda_late --corner tt,ss_cold,ff_hot -j 3 --out build/signoff/vdda_late

stress: all
	@signoff sim $(SWEEPS) stress_wakeup --corner ff_hot --at vdda_on=1e-9 --at stop=2.75e-6 --out build/signoff/stress

# kickback with the comparator's dummy gates on VSS, a review run on a patched copy
DUMMIES_COPY := build/review/dummies_on_vss
kickback_dummies:
	@rm -rf $(DUMMIES_COPY) && mkdir -p $(DUMMIES_COPY)
	@tar -cf - --exclude=./build --exclude=./.git . | tar -xf - -C $(DUMMIES_COPY)
	@cd $(DUMMIES_COPY) && patch -s -p1 < sweeps/dummies_on_vss.patch && $(MAKE) --no-print-directory layout
	@cd $(DUMMIES_COPY) && signoff sim signoff/sar_adc.toml kickback --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
		--out build/signoff/kickback

# PD and RESET edges across a CLKB period, gate level with the flow's delays
pd_edge_sweep: all
	@sh scripts/logic/pd_edge_sweep.sh
