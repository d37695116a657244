"""Wake-up time and the error of the first code flagged READY."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from dccodes import FRAME_NS, READ_DELAY_NS, code_from_levels  # noqa: E402
from waveform import crossing, read_wrdata, value_at  # noqa: E402

BITS = [f"v(d{index})" for index in range(9, -1, -1)]
SETTLED_FRAMES = 2


def wakeup_figures(times, columns, vdd):
    missing = [name for name in ["v(pd)", "v(ready)"] + BITS if name not in columns]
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
    settled_time = ready_rise + (SETTLED_FRAMES * FRAME_NS + READ_DELAY_NS) * 1e-9
    if settled_time > times[-1]:
        raise ValueError("the run ends before the settled code")
    settled = code_at(settled_time)
    return {
        "wakeup_us": (ready_rise - pd_fall) * 1e6,
        "ready_error_lsb": abs(first - settled),
        "ready_code": first,
        "settled_code": settled,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else float(sys.argv[1])
    scale, columns = read_wrdata(os.path.join(folder, "wakeup.txt"))
    for name, value in wakeup_figures(columns[scale], columns, vdd).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
