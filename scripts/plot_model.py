"""Datasheet plots of the model from a signoff run of the model bench.

Needs matplotlib, which CI does not install:
    python3 scripts/plot_model.py build/signoff/model_final/spec/model doc build/signoff/dc_codes_tt/spec/dc_codes/tt
"""

import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import adc_figures  # noqa: E402
import model_bench  # noqa: E402


def dnl_plot(runs, output):
    samples = sorted(runs.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not samples:
        raise SystemExit(f"{runs}: no mismatch samples")
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.2), gridspec_kw={"width_ratios": [2, 1]})
    worst = []
    for sample in samples:
        dnl = adc_figures.code_density(adc_figures.read_codes(sample / "ramp_codes.txt"))
        left.plot(range(1, 1023), dnl, linewidth=0.4)
        worst.append(max(abs(value) for value in dnl))
    left.set_xlabel("code")
    left.set_ylabel("DNL (LSB)")
    left.set_xlim(0, 1023)
    left.set_title(f"DNL of {len(samples)} mismatch samples at tt")
    right.bar(range(1, len(worst) + 1), worst, color="tab:blue")
    right.axhline(0.7, color="tab:red", linewidth=1)
    right.set_xlabel("sample")
    right.set_ylabel("worst |DNL| (LSB)")
    right.set_ylim(0, 0.8)
    figure.tight_layout()
    figure.savefig(output / "model_dnl.png", dpi=120)


def spectrum_plot(run, output):
    codes = adc_figures.read_codes(run / "sine_codes.txt", model_bench.SINE_POINTS)
    mean = sum(codes) / len(codes)
    spectrum = adc_figures.fft([code - mean for code in codes])[:len(codes) // 2 + 1]
    power = [abs(term) ** 2 for term in spectrum]
    signal = power[model_bench.SINE_CYCLES]
    decibels = [10 * math.log10(max(value, 1e-30) / signal) for value in power]
    figures = adc_figures.spectrum_figures(codes, model_bench.SINE_CYCLES)
    frequencies = [5.0 * k / len(codes) for k in range(len(power))]
    figure, axes = plt.subplots(figsize=(9, 3.2))
    axes.plot(frequencies[1:], decibels[1:], linewidth=0.5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-130, 5)
    axes.set_xlim(0, 2.5)
    axes.set_title(f"model at tt, 4096 samples, SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB")
    figure.tight_layout()
    figure.savefig(output / "model_spectrum.png", dpi=120)


def agreement_plot(run, output):
    rows = []
    for line in (run / "command.log").read_text().splitlines():
        fields = line.split()
        if fields and fields[0] == "dccode":
            rows.append((float(fields[3]), int(fields[6]), int(fields[8])))
    if len(rows) != 16:
        raise SystemExit(f"{run}: {len(rows)} DC codes, expected 16")
    rows.sort()
    figure, axes = plt.subplots(figsize=(9, 3.2))
    axes.plot([v for v, _, _ in rows], [m - t for _, t, m in rows], "o")
    axes.axhline(1, color="tab:red", linewidth=1)
    axes.axhline(-1, color="tab:red", linewidth=1)
    axes.set_ylim(-2, 2)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("model - transistors (LSB)")
    axes.set_title("model against the transistor-level macro at tt, 16 DC inputs")
    figure.tight_layout()
    figure.savefig(output / "model_agreement.png", dpi=120)


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_model.py RUNS OUTPUT [DC_CODES_RUN]")
    runs, output = Path(sys.argv[1]), Path(sys.argv[2])
    dnl_plot(runs, output)
    spectrum_plot(runs / "tt", output)
    if len(sys.argv) == 4:
        agreement_plot(Path(sys.argv[3]), output)


if __name__ == "__main__":
    main()
