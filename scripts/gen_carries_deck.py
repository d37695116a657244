"""Writes the whole-macro decks of the conversions across the major carries into build/carries."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import carries  # noqa: E402
import gen_dc_codes_deck  # noqa: E402


def waveform_file(carry):
    return f"carries_{carry}.txt"


def deck(carry, corner):
    inputs_v = carries.inputs_v(carry, corner)
    title = (f"sar_adc {len(inputs_v)} conversions across T({carry}) at {corner}, "
             f"{inputs_v[0]:+.6f} to {inputs_v[-1]:+.6f} V in {carries.STEP_LSB} LSB steps")
    return gen_dc_codes_deck.conversions(title, "scripts/gen_carries_deck.py from the windows in scripts/carries.py",
                                        inputs_v, waveform_file(carry))


if __name__ == "__main__":
    folder = Path(__file__).resolve().parent.parent / "build" / "carries"
    folder.mkdir(parents=True, exist_ok=True)
    for corner in carries.CODE_LINES:
        for carry in carries.CARRIES:
            (folder / f"carries_{carry}_{corner}.sp").write_text(deck(carry, corner))
