"""Characterises the blocks at one corner or sample, then runs the real-number model on them."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import adc_figures  # noqa: E402
import model_char  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL_BINARY = ROOT / "build" / "model" / "model_bench"

# coherent sine near Nyquist at -0.5 dBFS of the 1.0 Vpp span
SINE_POINTS = 4096
SINE_CYCLES = 2039
SINE_AMPLITUDE_V = 0.5 * 10 ** (-0.5 / 20) / 2
SINE_SEED = 1

# ramp past both ends of the span, 128 steps per LSB of 1.0 V/1024
RAMP_LIMIT_V = 0.6
RAMP_STEPS_PER_LSB = 128


class ModelError(RuntimeError):
    pass


def run_model(folder, name, parameters_path, arguments, count):
    """Runs the model's testbench and returns its codes."""
    if not MODEL_BINARY.exists():
        raise ModelError(f"{MODEL_BINARY} is missing; make all builds it")
    codes_path = Path(folder) / f"{name}_codes.txt"
    command = [str(MODEL_BINARY), f"+model_params={parameters_path}", f"+codes={codes_path}", *arguments]
    before = os.times()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    after = os.times()
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"model run {name} failed, see {name}.log")
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return adc_figures.read_codes(codes_path, count), cpu


def write_model_parameters(folder, parameters):
    """The parameter file as characterised, and a copy with the noise off."""
    noisy = Path(folder) / "model_params.txt"
    quiet = Path(folder) / "model_params_noiseless.txt"
    model_char.write_parameters(noisy, {**parameters, "noise_on": 1.0})
    model_char.write_parameters(quiet, {**parameters, "noise_on": 0.0})
    return noisy, quiet


def ramp_arguments():
    step = 1.0 / 1024 / RAMP_STEPS_PER_LSB
    points = int(round(2 * RAMP_LIMIT_V / step)) + 1
    return [f"+mode=ramp", f"+points={points}", f"+start={-RAMP_LIMIT_V:.6f}", f"+step={step:.9e}"], points


def sine_arguments():
    return [f"+mode=sine", f"+points={SINE_POINTS}", f"+cycles={SINE_CYCLES}",
            f"+amplitude={SINE_AMPLITUDE_V:.6f}", f"+model_seed={SINE_SEED}"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    # signoff sets a seed only in a mismatch sample
    sample_run = bool(os.environ.get("SIGNOFF_SEED", "").strip())

    try:
        parameters, cpu = model_char.characterise(folder, header, netlist, vdd, temperature, full=not sample_run)
        noisy, quiet = write_model_parameters(folder, parameters)

        arguments, points = ramp_arguments()
        codes, cpu["model_ramp"] = run_model(folder, "ramp", quiet, arguments, points)
        dnl, code = adc_figures.worst_dnl(codes)
        print(f"worst DNL at code {code}")
        print(f"dnl_lsb = {dnl:.4f}")

        if not sample_run:
            codes, cpu["model_sine"] = run_model(folder, "sine", noisy, sine_arguments(), SINE_POINTS)
            figures = adc_figures.spectrum_figures(codes, SINE_CYCLES)
            print(f"comparator noise {parameters['comparator_noise'] * 1e6:.1f} uV rms, estimated from .noise,"
                  f" and sampled kT/C noise {parameters['sample_noise'] * 1e6:.1f} uV rms a side in the SNDR record")
            print(f"largest harmonic {figures['harmonic_db']:.2f} dB")
            print(f"sndr_db = {figures['sndr_db']:.2f}")
            print(f"sfdr_db = {figures['sfdr_db']:.2f}")
    except (model_char.SimulationError, ModelError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for part, seconds in cpu.items():
        print(f"cpu {part} {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
