LOGIC := $(MAKE) --no-print-directory -f mk/logic.mk
SIGNOFF_CONFIG := signoff/sar_adc.toml

.PHONY: all logic generated test dc_codes signoff clean

all: logic generated

logic:
	@$(LOGIC) all

# generated sources are committed; this rewrites them and fails if they were stale
generated:
	@python3 scripts/gen_cdac_array.py
	@python3 scripts/gen_dc_codes_deck.py
	@git diff --quiet -- cells/cdac_array.spice benches/dc_codes.sp 2>/dev/null \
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
	@rm -rf build/signoff
