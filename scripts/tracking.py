"""Spectrum of the held top-plate samples of the bootstrap tracking bench."""

import cmath
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import read_wrdata, value_at  # noqa: E402

POINTS = 64
CYCLES = 31
FIRST_READ_NS = 48.4
FRAME_NS = 200.0


def spectrum_figures(samples, cycles):
    """SNDR, SFDR and the 3rd harmonic of a coherent record, in dB below the signal."""
    count = len(samples)
    if count < 8 or not 0 < cycles < count // 2:
        raise ValueError("record too short for the signal bin")
    if math.gcd(count, cycles) != 1:
        raise ValueError("record is not coherent with one bin per harmonic")
    mean = sum(samples) / count
    power = []
    for k in range(count // 2 + 1):
        term = sum((x - mean) * cmath.exp(-2j * math.pi * k * n / count) for n, x in enumerate(samples))
        power.append(abs(term) ** 2)
    signal = power[cycles]
    if signal == 0:
        raise ValueError("no signal in the record")
    rest = [p for k, p in enumerate(power) if k not in (0, cycles)]
    noise_and_distortion = sum(rest)

    def harmonic_bin(order):
        k = (order * cycles) % count
        return count - k if k > count // 2 else k

    third = power[harmonic_bin(3)]
    return {
        "sndr_db": 10 * math.log10(signal / noise_and_distortion) if noise_and_distortion else math.inf,
        "sfdr_db": 10 * math.log10(signal / max(rest)) if max(rest) else math.inf,
        "hd3_db": 10 * math.log10(third / signal) if third else -math.inf,
    }


def held_samples(path):
    scale, columns = read_wrdata(path)
    if "vdiff" not in columns:
        raise ValueError(f"{path}: no vdiff column")
    times = columns[scale]
    return [value_at(times, columns["vdiff"], (FIRST_READ_NS + FRAME_NS * k) * 1e-9) for k in range(POINTS)]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = spectrum_figures(held_samples(os.path.join(folder, "tracking.txt")), CYCLES)
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
