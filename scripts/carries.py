"""Input schedule of the conversions across the major carries, and the codes that a stepped sweep shows."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import dccodes  # noqa: E402

CARRIES = (256, 512, 768)
STEP_LSB = 0.25
HALF_WINDOW_LSB = 3.0

# Each window is centred on the carry's transition on the line of the 16 DC codes at the corner (gain
# error in % and offset in LSB, dc_codes at commit b429029, the comparator's tail off while sampling),
# because the -5 % gain alone moves T(256) and T(768) by about 13 LSB from their ideal places and the
# corners move them by 2 LSB more.
CODE_LINES = {
    "tt": (-5.09, 0.0),
    "ss_cold": (-5.45, 0.06),
    "ff_hot": (-4.69, 0.0),
}


class SweepError(ValueError):
    pass


def transition_lsb(carry, corner):
    """Input in LSB of 1.0 V/1024 at which the corner's line of codes crosses from carry - 1 to carry."""
    if carry not in CARRIES:
        raise SweepError(f"no carry {carry}; the carries are {', '.join(map(str, CARRIES))}")
    if corner not in CODE_LINES:
        raise SweepError(f"no line of codes for corner {corner}; add its dc_codes gain and offset")
    gain_pct, offset_lsb = CODE_LINES[corner]
    return (carry - 0.5 - dccodes.MID_CODE_CENTRE - offset_lsb) / (1 + gain_pct / 100)


def inputs_v(carry, corner):
    """Differential inputs in ascending 0.25 LSB steps, centred on the transition's nearest grid point."""
    centre = round(transition_lsb(carry, corner) / STEP_LSB)
    half = round(HALF_WINDOW_LSB / STEP_LSB)
    return [(centre + step) * STEP_LSB * dccodes.LSB_V for step in range(-half, half + 1)]


def sweep(inputs, codes):
    """Codes seen in a stepped sweep, the missing ones between them, and the input width of each code.

    A code at either end of the window may reach beyond it, so its width is a lower bound.
    """
    if len(inputs) != len(codes):
        raise SweepError(f"{len(codes)} codes for {len(inputs)} inputs")
    if len(inputs) < 3:
        raise SweepError("a sweep needs at least three inputs")
    step = (inputs[1] - inputs[0]) / dccodes.LSB_V
    if step <= 0:
        raise SweepError("the inputs must rise")
    for before, after in zip(inputs, inputs[1:]):
        if abs((after - before) / dccodes.LSB_V - step) > 1e-3 * step:
            raise SweepError("the inputs are not equally stepped")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < dccodes.FULL_SCALE_CODES:
            raise SweepError(f"'{code}' is not a code")

    seen = sorted(set(codes))
    missing = [code for code in range(seen[0], seen[-1] + 1) if code not in seen]
    widths = {code: step * codes.count(code) for code in seen}
    partial = {codes[0], codes[-1]}
    backward = sum(1 for before, after in zip(codes, codes[1:]) if after < before)
    return {"seen": seen, "missing": missing, "widths": widths, "partial": partial,
            "backward": backward, "step_lsb": step}


def window_covers(summary, carry):
    """True when the sweep shows a code below carry - 1 and one above carry, so both neighbours lie inside."""
    return summary["seen"][0] <= carry - 2 and summary["seen"][-1] >= carry + 1


def describe(summary, carry, name):
    """Lines for one sweep: the codes seen, any missing code and the width of every code near the carry."""
    seen = summary["seen"]
    missing = " ".join(map(str, summary["missing"])) or "none"
    lines = [f"{name} T({carry}) codes seen {' '.join(map(str, seen))}",
             f"{name} T({carry}) missing {missing}"]
    near = [code for code in range(carry - 3, carry + 3) if code in seen or code in summary["missing"]]
    for code in near:
        width = summary["widths"].get(code, 0.0)
        bound = " or more, at the window's end" if code in summary["partial"] else ""
        lines.append(f"{name} T({carry}) code {code} width {width:.2f} LSB{bound}")
    if summary["backward"]:
        lines.append(f"{name} T({carry}) the code fell {summary['backward']} times as the input rose")
    return lines
