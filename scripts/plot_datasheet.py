"""Datasheet plots of the transistor runs: DC transfer and INL, wake-up waveform.

Usage: python3 scripts/plot_datasheet.py SPEC_FOLDER WAKEUP_FOLDER LABEL

SPEC_FOLDER is the spec folder of a whole signoff run (build/signoff/sar_adc/spec),
whose dc_codes runs keep their codes in command.log. WAKEUP_FOLDER is a wakeup run
that kept its waveform (signoff sim ... wakeup --corner tt). LABEL names the runs. Needs matplotlib, which the project does not
use elsewhere: pip install matplotlib==3.10.8.
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from dccodes import LSB_V, fit_line  # noqa: E402
from waveform import read_wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
DCCODE = re.compile(r"^dccode\s+(\d+)\s+input\s+([-+0-9.]+)\s+V\s+code\s+(\d+)")


def read_dc_codes(path):
    inputs, codes = [], []
    with open(path) as handle:
        for line in handle:
            match = DCCODE.match(line.strip())
            if match:
                inputs.append(float(match.group(2)))
                codes.append(int(match.group(3)))
    if len(codes) != 16:
        raise ValueError(f"{path}: {len(codes)} DC codes, expected 16")
    return inputs, codes


def dc_codes_plot(run_folder, label, output):
    figure, (transfer, inl) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in CORNERS:
        inputs, codes = read_dc_codes(os.path.join(run_folder, "dc_codes", corner, "command.log"))
        order = sorted(range(len(inputs)), key=lambda index: inputs[index])
        x = [inputs[index] for index in order]
        y = [codes[index] for index in order]
        slope, intercept = fit_line(x, y)
        transfer.plot(x, y, "o-", markersize=3, label=corner)
        inl.plot(x, [code - (slope * vin / LSB_V + intercept) for vin, code in zip(x, y)], "o-",
                 markersize=3, label=corner)
    ideal = [-0.5, 0.5]
    transfer.plot(ideal, [v / LSB_V + 511.5 for v in ideal], "k:", linewidth=0.8, label="ideal")
    transfer.set_ylabel("code")
    transfer.legend(fontsize=8)
    transfer.grid(alpha=0.3)
    inl.set_ylabel("distance from best-fit line (LSB)")
    inl.set_xlabel("differential input (V)")
    inl.grid(alpha=0.3)
    figure.suptitle(f"16 DC conversions, transistors ({label})", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def wakeup_plot(wakeup_folder, label, output, corner="tt"):
    scale, columns = read_wrdata(os.path.join(wakeup_folder, "wakeup.txt"))
    times = [t * 1e6 for t in columns[scale]]
    figure, axes = plt.subplots(3, 1, figsize=(6, 5), sharex=True)
    axes[0].plot(times, columns["v(pd)"], label="PD")
    axes[0].plot(times, columns["v(ready)"], label="READY")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8)
    axes[1].plot(times, columns["v(xadc.vref1)"])
    axes[1].set_ylabel("VREF1 (V)")
    code = []
    for index in range(len(times)):
        value = 0
        for bit in range(9, -1, -1):
            value = 2 * value + (1 if columns[f"v(d{bit})"][index] > 0.6 else 0)
        code.append(value)
    axes[2].plot(times, code)
    axes[2].set_ylabel("D")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(alpha=0.3)
    figure.suptitle(f"Wake-up at {corner}, +15/32 V input, transistors ({label})", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_datasheet.py SPEC_FOLDER WAKEUP_FOLDER LABEL")
    spec_folder, wakeup_folder, label = sys.argv[1:]
    dc_codes_plot(spec_folder, label, "doc/dc_codes.png")
    wakeup_plot(wakeup_folder, label, "doc/wakeup.png")


if __name__ == "__main__":
    main()
