"""Conversion schedule and linearity figures of the 16-input DC code test."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import read_wrdata, value_at  # noqa: E402

LSB_V = 1.0 / 1024
FULL_SCALE_CODES = 1024
MID_CODE_CENTRE = 511.5

CLKB_PERIOD_NS = 200.0 / 12
FRAME_NS = 200.0
RESET_END_NS = 20.0
# the logic needs one bit clock with CLKS low after reset before it takes a CLKS edge
CLKS_FIRST_RISE_NS = 4 * CLKB_PERIOD_NS
FIRST_FRAME_NS = CLKS_FIRST_RISE_NS + CLKB_PERIOD_NS / 2
READ_DELAY_NS = 8.0
COMMON_MODE_V = 0.8

# +1, -1, +3, -3, ... so that every conversion follows a large step
INPUTS_V = [sign * odd / 32 for odd in range(1, 16, 2) for sign in (1, -1)]

# a second set off the 1/32 grid, with near-full-scale inputs after ones of the other sign
SECOND_INPUTS_V = [v / 1000 for v in (487, -471, 455, -493, 23, -302, 311, -9,
                                      203, -433, 129, -167, 371, -251, 67, -113)]
INPUT_SETS = {"first": INPUTS_V, "second": SECOND_INPUTS_V}


def frame_start_ns(frame):
    return FIRST_FRAME_NS + FRAME_NS * frame


def read_time_ns(frame):
    """D carries frame k's code from the start of frame k + 1."""
    return frame_start_ns(frame + 1) + READ_DELAY_NS


def stop_time_ns(inputs_v=INPUTS_V):
    return read_time_ns(len(inputs_v) - 1) + 2.0


def code_from_levels(levels, vdd):
    """Offset-binary code from the voltages of D9..D0, MSB first."""
    if len(levels) != 10:
        raise ValueError(f"expected 10 bit levels, got {len(levels)}")
    code = 0
    for level in levels:
        if not math.isfinite(level):
            raise ValueError("bit level is not a number")
        if 0.2 * vdd < level < 0.8 * vdd:
            raise ValueError(f"bit level {level:.3f} V is neither low nor high")
        code = 2 * code + (1 if level > vdd / 2 else 0)
    return code


def fit_line(inputs_v, codes):
    """Least-squares line of code against input in LSB: (slope, intercept)."""
    if len(inputs_v) != len(codes) or len(codes) < 2:
        raise ValueError("need at least two inputs with one code each")
    x = [v / LSB_V for v in inputs_v]
    n = len(x)
    mean_x = sum(x) / n
    mean_y = sum(codes) / n
    sxx = sum((xi - mean_x) ** 2 for xi in x)
    if sxx == 0:
        raise ValueError("inputs do not span a range")
    sxy = sum((xi - mean_x) * (yi - mean_y) for xi, yi in zip(x, codes))
    slope = sxy / sxx
    return slope, mean_y - slope * mean_x


def linearity(inputs_v, codes):
    """Worst distance from the best-fit line, gain error and offset."""
    slope, intercept = fit_line(inputs_v, codes)
    inl = max(abs(code - (slope * v / LSB_V + intercept))
              for v, code in zip(inputs_v, codes))
    return {
        "inl_lsb": inl,
        "gain_error_pct": 100.0 * (slope - 1.0),
        "offset_lsb": intercept - MID_CODE_CENTRE,
    }


def codes_from_waveform(path, vdd, inputs_v=INPUTS_V):
    scale, columns = read_wrdata(path)
    times = columns[scale]
    bits = [f"v(d{index})" for index in range(9, -1, -1)]
    missing = [name for name in bits if name not in columns]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    codes = []
    for frame in range(len(inputs_v)):
        t = read_time_ns(frame) * 1e-9
        codes.append(code_from_levels([value_at(times, columns[name], t) for name in bits], vdd))
    return codes


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    name = sys.argv[1] if len(sys.argv) > 1 else "first"
    if name not in INPUT_SETS:
        raise SystemExit(f"dccodes: no input set {name}")
    inputs_v = INPUT_SETS[name]
    waveform_file = "dc_codes.txt" if name == "first" else f"dc_codes_{name}.txt"
    codes = codes_from_waveform(os.path.join(folder, waveform_file), vdd, inputs_v)
    for frame, (vin, code) in enumerate(zip(inputs_v, codes)):
        ideal = vin / LSB_V + MID_CODE_CENTRE
        print(f"dccode {frame:2d} input {vin:+.5f} V code {code:4d} ideal {ideal:6.1f}")
    for figure, value in linearity(inputs_v, codes).items():
        print(f"{figure} = {value:.4f}")


if __name__ == "__main__":
    main()
