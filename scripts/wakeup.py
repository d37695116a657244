"""Wake-up time and the error of the first code flagged READY."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from dccodes import FRAME_NS, READ_DELAY_NS, code_from_levels  # noqa: E402
from waveform import crossing, read_wrdata, value_at  # noqa: E402

BITS = [f"v(d{index})" for index in range(9, -1, -1)]
SAMPLE = "v(xadc.sample)"
VREF1 = "v(xadc.vref1)"
MID_CODE_CENTRE = 511.5
# the settled code is read whole frames after READY, at least 1 us later
SETTLED_FRAMES = 5


def sampling_instant(times, columns, vdd, before):
    """Last falling edge of SAMPLE before a time: the instant that the code shown then was sampled."""
    sample = columns[SAMPLE]
    level = vdd / 2
    for index in range(len(times) - 1, 0, -1):
        if times[index - 1] >= before:
            continue
        if sample[index - 1] > level >= sample[index]:
            share = (level - sample[index - 1]) / (sample[index] - sample[index - 1])
            edge = times[index - 1] + share * (times[index] - times[index - 1])
            if edge < before:
                return edge
    raise ValueError(f"SAMPLE never falls before {before * 1e6:.3f} us")


def wakeup_figures(times, columns, vdd):
    missing = [name for name in ["v(pd)", "v(ready)", SAMPLE, VREF1] + BITS if name not in columns]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    pd_fall = crossing(times, columns["v(pd)"], vdd / 2, rising=False)
    if pd_fall is None:
        raise ValueError("PD never falls")
    ready_rise = crossing(times, columns["v(ready)"], vdd / 2, rising=True, after=pd_fall)
    if ready_rise is None:
        raise ValueError("READY never rises after PD falls")

    def code_at(t):
        return code_from_levels([value_at(times, columns[name], t) for name in BITS], vdd)

    first = code_at(ready_rise + READ_DELAY_NS * 1e-9)
    settled_shown = ready_rise + SETTLED_FRAMES * FRAME_NS * 1e-9
    settled_time = settled_shown + READ_DELAY_NS * 1e-9
    if settled_time > times[-1]:
        raise ValueError("the run ends before the settled code")
    settled = code_at(settled_time)

    # reference error of the READY frame, as a code error at this input
    vref_ready = value_at(times, columns[VREF1], sampling_instant(times, columns, vdd, ready_rise))
    vref_settled = value_at(times, columns[VREF1], sampling_instant(times, columns, vdd, settled_shown))
    if vref_settled <= 0:
        raise ValueError("VREF1 is not up at the settled frame")
    vref_error = abs(settled - MID_CODE_CENTRE) * abs(vref_ready - vref_settled) / vref_settled
    return {
        "wakeup_us": (ready_rise - pd_fall) * 1e6,
        "ready_error_lsb": abs(first - settled),
        "ready_code": first,
        "settled_code": settled,
        "vref_error_lsb": vref_error,
        "vref_ready_mv": 1e3 * vref_ready,
        "vref_settled_mv": 1e3 * vref_settled,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else float(sys.argv[1])
    scale, columns = read_wrdata(os.path.join(folder, "wakeup.txt"))
    for name, value in wakeup_figures(columns[scale], columns, vdd).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
