"""Conversions across one major carry on the transistor-level macro, then the model on the same inputs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import carries  # noqa: E402
import dc_codes_bench  # noqa: E402
import dccodes  # noqa: E402
import gen_carries_deck  # noqa: E402
import model_bench  # noqa: E402
import model_char  # noqa: E402


def main(arguments):
    if len(arguments) != 1 or not arguments[0].isdigit():
        print("usage: carries_bench.py CARRY", file=sys.stderr)
        return 2
    carry = int(arguments[0])
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    name = f"carries_{carry}"

    try:
        inputs_v = carries.inputs_v(carry, corner)
        deck = model_char.corner_deck(gen_carries_deck.deck(carry, corner), header, netlist)
        _, cpu_macro = model_char.simulate(folder, name, deck)
        codes = dccodes.codes_from_waveform(folder / gen_carries_deck.waveform_file(carry), vdd, inputs_v)

        model_codes, cpu = dc_codes_bench.model_codes(folder, header, netlist, vdd, temperature, inputs_v)
        error = dc_codes_bench.model_error(codes, model_codes)
        transistors = carries.sweep(inputs_v, codes)
        model = carries.sweep(inputs_v, model_codes)
    except (model_char.SimulationError, model_bench.ModelError, ValueError, OSError) as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        return 1

    for frame, (vin, code, model_code) in enumerate(zip(inputs_v, codes, model_codes)):
        print(f"carry {carry} input {frame:2d} {vin:+.6f} V {vin / dccodes.LSB_V:+8.2f} LSB "
              f"code {code:4d} model {model_code:4d}")
    for line in carries.describe(transistors, carry, "transistors") + carries.describe(model, carry, "model"):
        print(line)
    print(f"missing_codes = {len(transistors['missing'])}")
    print(f"model_missing_codes = {len(model['missing'])}")
    print(f"model_error_lsb = {error}")
    print(f"cpu macro {cpu_macro:.1f} s")
    for part, seconds in cpu.items():
        print(f"cpu {part} {seconds:.1f} s")

    if not carries.window_covers(transistors, carry):
        print(f"{name}: the window at {corner} shows codes {transistors['seen'][0]} to {transistors['seen'][-1]}, "
              f"not {carry - 2} to {carry + 1}; centre it on the corner's present line of codes", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
