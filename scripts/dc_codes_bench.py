"""The 16 DC conversions on the transistor-level macro, then the model on the same inputs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dccodes  # noqa: E402
import model_bench  # noqa: E402
import model_char  # noqa: E402


def model_error(transistor_codes, model_codes):
    """Largest code difference between the model and the transistors, input by input."""
    if len(transistor_codes) != len(model_codes) or not transistor_codes:
        raise ValueError(f"{len(model_codes)} model codes against {len(transistor_codes)} transistor codes")
    return max(abs(model - transistor) for model, transistor in zip(model_codes, transistor_codes))


def model_codes(folder, header, netlist, vdd, temperature, inputs_v):
    """The model's noiseless codes of inputs_v, characterised at the run's corner; returns them and the CPU times.

    The model takes nothing from the macro's conversions, only from its own block benches.
    """
    parameters, cpu = model_char.characterise(folder, header, netlist, vdd, temperature)
    _, quiet = model_bench.write_model_parameters(folder, parameters)
    inputs_path = Path(folder) / "model_inputs.txt"
    inputs_path.write_text("".join(f"{value:.9f}\n" for value in inputs_v))
    codes, cpu["model_dc"] = model_bench.run_model(folder, "model_dc", quiet,
                                                   ["+mode=dc", f"+inputs={inputs_path}"], len(inputs_v))
    return codes, cpu


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    inputs_v = dccodes.INPUTS_V

    try:
        _, cpu_macro = model_char.simulate(folder, "dc_codes", model_char.tree_deck("dc_codes", header, netlist))
        codes = dccodes.codes_from_waveform(folder / "dc_codes.txt", vdd, inputs_v)

        model, cpu = model_codes(folder, header, netlist, vdd, temperature, inputs_v)
        error = model_error(codes, model)
    except (model_char.SimulationError, model_bench.ModelError, ValueError, OSError) as failure:
        print(f"dc_codes: {failure}", file=sys.stderr)
        return 1

    for frame, (vin, code, model_code) in enumerate(zip(inputs_v, codes, model)):
        ideal = vin / dccodes.LSB_V + dccodes.MID_CODE_CENTRE
        print(f"dccode {frame:2d} input {vin:+.5f} V code {code:4d} model {model_code:4d} ideal {ideal:6.1f}")
    for figure, value in dccodes.linearity(inputs_v, codes).items():
        print(f"{figure} = {value:.4f}")
    print(f"model_error_lsb = {error}")
    print(f"cpu macro {cpu_macro:.1f} s")
    for part, seconds in cpu.items():
        print(f"cpu {part} {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
