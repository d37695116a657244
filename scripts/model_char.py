"""Model parameters from block simulations at one corner or mismatch sample."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from waveform import read_wrdata, value_at  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

COMMON_MODE_V = 0.8
VREFIN_V = 0.6
FRAME_NS = 200.0
BIT_NS = 200.0 / 12
# control edges follow the bit-clock edge by about the logic's delay
EDGE_DELAY_NS = 0.5
SAMPLE_FALL_NS = 2 * BIT_NS + EDGE_DELAY_NS
TRACK_SLOPE_V_PER_NS = 3e-3
UNITS = {9: 32, 8: 16, 7: 8, 6: 4, 5: 2, 4: 1, 3: 1, 2: 1, 1: 1}
BOLTZMANN = 1.380649e-23
# kit cap_cmim: area and perimeter terms
CMIM_F_PER_UM2 = 1.5e-15
CMIM_F_PER_UM = 0.04e-15

# Weight frames: inputs and the order in which groups leave their references. The first two follow
# a conversion near mid-scale on either side, the next two a conversion near each end of the span,
# so every group is stepped on a plate that falls from 0.8 V to 0.5 V and the MSB also from 1.05 V.
WEIGHT_FRAMES = [
    (0.8, 0.8, [("p", 9)] + [("n", group) for group in range(8, 0, -1)]),
    (0.8, 0.8, [("n", 9)] + [("p", group) for group in range(8, 0, -1)]),
    (1.05, 0.55, [("p", group) for group in range(9, 0, -1)]),
    (0.55, 1.05, [("n", group) for group in range(9, 0, -1)]),
]
# Tracking frames: each side passes a level at the sampling instant with a known slope.
TRACK_FRAMES = [(0.925, 0.675, 1.0), (0.675, 0.925, -1.0)]
TRACK_FRAME_NS = 50.0


class SimulationError(RuntimeError):
    pass


def sample_time_ns(frame):
    return FRAME_NS * frame + SAMPLE_FALL_NS


def track_start_ns(index):
    return FRAME_NS * len(WEIGHT_FRAMES) + TRACK_FRAME_NS * index


def decision_time_ns(frame, decision):
    """Just before decision k (0 to 9) of a frame, where the comparator would take the plates."""
    return sample_time_ns(frame) + BIT_NS / 2 - EDGE_DELAY_NS - 0.2 + BIT_NS * decision


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v:.6g}" for t, v in points) + ")"


def square_wave(high_windows, high, low=0.0, edge_ns=0.1):
    points = [(0.0, low)]
    for start, stop in high_windows:
        points += [(start, low), (start + edge_ns, high), (stop, high), (stop + edge_ns, low)]
    return pwl(points)


def input_waveform(side):
    """Source voltage of one input: a level held through each weight frame, then the ramps."""
    index = 0 if side == "p" else 1
    points = [(0.0, WEIGHT_FRAMES[0][index])]
    for frame, spec in enumerate(WEIGHT_FRAMES[1:], start=1):
        start = FRAME_NS * frame + 1.0
        points += [(start, points[-1][1]), (start + 0.1, spec[index])]
    for number, (level_p, level_n, sign) in enumerate(TRACK_FRAMES):
        level = level_p if side == "p" else level_n
        slope = sign * TRACK_SLOPE_V_PER_NS * (1 if side == "p" else -1)
        start = track_start_ns(number) + 1.0
        sample = track_start_ns(number) + SAMPLE_FALL_NS
        stop = sample + 10.0
        points += [(start, points[-1][1]), (start + 0.1, level + slope * (start + 0.1 - sample)),
                   (stop, level + slope * (stop - sample))]
    return pwl(points)


def switch_windows(side, group):
    windows = []
    for frame, (_, _, order) in enumerate(WEIGHT_FRAMES):
        if (side, group) in order:
            step = order.index((side, group))
            start = FRAME_NS * frame + BIT_NS * (step + 3) + EDGE_DELAY_NS
            windows.append((start, FRAME_NS * (frame + 1) + EDGE_DELAY_NS))
    return windows


def stop_time_ns():
    return track_start_ns(len(TRACK_FRAMES) - 1) + SAMPLE_FALL_NS + 9.0


def weight_deck(header, netlist, vdd):
    sample_windows = [(FRAME_NS * frame + EDGE_DELAY_NS, sample_time_ns(frame))
                      for frame in range(len(WEIGHT_FRAMES))]
    sample_windows += [(track_start_ns(number) + EDGE_DELAY_NS, track_start_ns(number) + SAMPLE_FALL_NS)
                       for number in range(len(TRACK_FRAMES))]
    lines = [
        "group weights, references and sampling transfer in place",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT}/cells/ref_buffer.spice",
        "vdd vdd 0 {vdd}",
        "vdda vdda 0 {vdda}",
        "",
        "* power-down released, references from the reference buffer",
        "vpd pd_source 0 0",
        "rpd pd_source pd 1k",
        "xpdshift pd pdh pdhb vdd vdda 0 level_shifter cu=6u",
        "xbias pdh iopamp ifollow biasok vdd vdda 0 bias_gen",
        "xokload biasok 0 cparasitic c=5f",
        f"vrefin refin_source 0 {VREFIN_V}",
        "rrefin refin_source vrefin 1k",
        "xref vrefin iopamp ifollow pd pdh vref1 vref2p vref3p vref4p vref2n vref3n vref4n vdd vdda 0 ref_buffer",
        "xwvref1 vref1 0 cparasitic c=50f",
        "",
        "* inputs through 1 kohm",
        f"vinp inp_source 0 {input_waveform('p')}",
        "rinp inp_source vinp 1k",
        f"vinn inn_source 0 {input_waveform('n')}",
        "rinn inn_source vinn 1k",
        "",
        "* sampling",
        f"vsample sample_source 0 {square_wave(sample_windows, vdd)}",
        "rsample sample_source sample 200",
        "xwsample sample 0 cparasitic c=8f",
        "xsamplep vinp topp sample pd vdd 0 bootstrap_switch",
        "xsamplen vinn topn sample pd vdd 0 bootstrap_switch",
        "",
        "* array and bottom-plate drivers, switch controls from 200 ohm with 100 ps edges",
        "xarray topp topn bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 0 cdac_array",
        "xdriverp swp9 swp8 swp7 swp6 swp5 swp4 swp3 swp2 swp1 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1",
        "+ vref1 vref2p vref3p vref4p vdd vdda 0 cdac_driver",
        "xdrivern swn9 swn8 swn7 swn6 swn5 swn4 swn3 swn2 swn1 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1",
        "+ vref1 vref2n vref3n vref4n vdd vdda 0 cdac_driver",
    ]
    for side in ("p", "n"):
        for group in range(9, 0, -1):
            name = f"sw{side}{group}"
            lines.append(f"v{name} {name}_source 0 {square_wave(switch_windows(side, group), vdd)}")
            lines.append(f"r{name} {name}_source {name} 200")
    lines += [
        "",
        "* comparator in reset with its tail off (EN low), as at the sampling instant, register inputs as",
        "* its load. The thresholds follow the array's steps with the pair's charge as it was held, since",
        "* the charge that the pair draws once its tail conducts is equal on both plates whenever they are",
        "* balanced. With the tail on, the pair steers its current with each step and its input",
        "* capacitance moves by up to 6 fF, which moved the MSB's weight against the others.",
        "vclkc clkc 0 0",
        "xcomparator topp topn clkc 0 compp compn vdd 0 comparator",
        "xlpn yp compp 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u",
        "xlpp yp compp vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u",
        "xlnn yn compn 0 0 sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u",
        "xlnp yn compn vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u",
        "",
        ".ic v(topp)=0.8 v(topn)=0.8",
        ".control",
        "save v(topp) v(topn) v(vref1) v(vref2p) v(vref3p) v(vref4p) v(vref2n) v(vref3n) v(vref4n)"
        " v(inp_source) v(inn_source)",
        # the plates are read where they have settled, so the step is left to the truncation error
        f"tran 0.5n {stop_time_ns():.3f}n",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata weights.txt v(topp) v(topn) v(vref1) v(vref2p) v(vref3p) v(vref4p) v(vref2n) v(vref3n) v(vref4n)"
        " v(inp_source) v(inn_source)",
        "rusage all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def tree_deck(name, header, netlist):
    """A bench deck of the project as it stands, with the corner's header and netlist included."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    if not text.strip():
        raise ValueError(f"benches/{name}.sp is empty")
    return corner_deck(text, header, netlist)


def corner_deck(text, header, netlist):
    """A deck's text with the corner's header and netlist included and its own includes made absolute."""
    lines = text.splitlines()
    body = [re.sub(r"^\.include\s+(?!/)(\S+)", lambda m: f".include {ROOT / m.group(1)}", line)
            for line in lines[1:]]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def simulate(folder, name, text, defines=()):
    """Runs one ngspice deck, returns its output and its CPU time.

    Each entry of defines is set as a control variable (ngspice -D), which a deck may test with $?name.
    """
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    command = ["ngspice", "-b"]
    for define in defines:
        command += ["-D", define]
    before = os.times()
    result = subprocess.run([*command, deck.name], cwd=folder, capture_output=True, text=True)
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    output = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    failed = re.search(r"^\s*(error|.*simulation interrupted|.*timestep too small)", output,
                       re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or failed:
        raise SimulationError(f"ngspice failed on {deck}, see {name}.log")
    return output, cpu


def printed_value(output, name):
    """The value of 'name = number' in an ngspice log; a missing or doubled figure is an error."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"{name} is printed {len(values)} times, expected once")
    value = float(values[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} is not a number")
    return value


def fit_polynomial(points, order):
    """Least-squares polynomial through (x, y) points, coefficients from the constant up."""
    size = order + 1
    if len(points) < size:
        raise ValueError(f"{len(points)} points for a polynomial of order {order}")
    matrix = [[sum(x ** (row + column) for x, _ in points) for column in range(size)] for row in range(size)]
    vector = [sum(y * x ** row for x, y in points) for row in range(size)]
    for pivot in range(size):
        best = max(range(pivot, size), key=lambda row: abs(matrix[row][pivot]))
        if abs(matrix[best][pivot]) < 1e-30:
            raise ValueError("points do not fix the polynomial")
        matrix[pivot], matrix[best] = matrix[best], matrix[pivot]
        vector[pivot], vector[best] = vector[best], vector[pivot]
        for row in range(size):
            if row != pivot:
                factor = matrix[row][pivot] / matrix[pivot][pivot]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[pivot])]
                vector[row] -= factor * vector[pivot]
    return [vector[row] / matrix[row][row] for row in range(size)]


def reference_column(side, group):
    if group >= 4:
        return "v(vref1)"
    return f"v(vref{5 - group}{side})"


def weight_steps(columns, scale):
    """Every group step of the weight frames.

    Each is (side, group, step of its own plate, reference, mid level of its plate, step of the
    other plate).
    """
    times = columns[scale]
    steps = []
    for frame, (_, _, order) in enumerate(WEIGHT_FRAMES):
        for decision, (side, group) in enumerate(order):
            before_ns = decision_time_ns(frame, decision)
            after_ns = decision_time_ns(frame, decision + 1)
            plate = columns[f"v(top{side})"]
            other = columns["v(topn)" if side == "p" else "v(topp)"]
            before = value_at(times, plate, before_ns * 1e-9)
            after = value_at(times, plate, after_ns * 1e-9)
            other_step = value_at(times, other, before_ns * 1e-9) - value_at(times, other, after_ns * 1e-9)
            reference = value_at(times, columns[reference_column(side, group)], before_ns * 1e-9)
            if reference <= 0.01:
                raise ValueError(f"reference of group {group} is {reference:.4f} V")
            steps.append((side, group, before - after, reference, (before + after) / 2, other_step))
    return steps


def fit_weights(steps):
    """Weight of each group at a plate level of 0.8 V, and each side's change of weight with level.

    The MSB steps of the mid-scale and end-of-span frames lie 0.25 V apart and set the slope, and
    every step is then referred to 0.8 V with it.
    """
    parameters = {}
    for side in ("p", "n"):
        msb = [(mid, step / reference) for s, group, step, reference, mid, _ in steps if s == side and group == 9]
        if len(msb) < 2 or abs(msb[0][0] - msb[1][0]) < 0.05:
            raise ValueError(f"side {side}: no two MSB steps at different levels")
        (mid_a, ratio_a), (mid_b, ratio_b) = msb[:2]
        slope = (ratio_b - ratio_a) / (mid_b - mid_a) / ((ratio_a + ratio_b) / 2)
        parameters[f"weight_slope_{side}"] = slope
        for group in range(1, 10):
            referred = [step / reference / (1 + slope * (mid - COMMON_MODE_V))
                        for s, g, step, reference, mid, _ in steps if s == side and g == group]
            if not referred:
                raise ValueError(f"side {side} group {group} has no step")
            weight = sum(referred) / len(referred)
            if not 0.2 * UNITS[group] / 66 < weight < 1.5 * UNITS[group] / 66:
                raise ValueError(f"side {side} group {group}: weight {weight:.5f} is far from its units")
            parameters[f"weight_{side}_{group}"] = weight
            # the other plate follows each step through the coupling of the plates, which grows as
            # they fall, so each group keeps the share measured where it switches
            coupled = [(step, other) for s, g, step, _, _, other in steps if s == side and g == group]
            coupling = sum(other for _, other in coupled) / sum(step for step, _ in coupled)
            if not 0 <= coupling < 0.05:
                raise ValueError(f"side {side} group {group}: coupling {coupling:.4f} to the other plate")
            parameters[f"coupling_{side}_{group}"] = coupling
    return parameters


def fit_references(columns, scale):
    times = columns[scale]
    at = decision_time_ns(0, 0) * 1e-9
    vref1 = value_at(times, columns["v(vref1)"], at)
    if not 0.5 < vref1 < 0.7:
        raise ValueError(f"VREF1 is {vref1:.4f} V, the reference buffer did not start")
    parameters = {"vref1_ratio": vref1 / VREFIN_V}
    for side in ("p", "n"):
        for tap in (2, 3, 4):
            parameters[f"tap_{side}_{tap}"] = value_at(times, columns[f"v(vref{tap}{side})"], at) / vref1
    return parameters


def fit_sampling(columns, scale):
    """Held sample against input of each side, and the tracking lag from the ramp frames."""
    times = columns[scale]
    parameters = {}
    for side in ("p", "n"):
        plate = columns[f"v(top{side})"]
        source = columns[f"v(in{side}_source)"]
        points = []
        for frame in range(len(WEIGHT_FRAMES)):
            level = value_at(times, source, sample_time_ns(frame) * 1e-9)
            held = value_at(times, plate, decision_time_ns(frame, 0) * 1e-9)
            points.append((level - COMMON_MODE_V, held - COMMON_MODE_V))
        offset, gain, square = fit_polynomial(points, 2)
        parameters[f"sample_offset_{side}"] = offset
        parameters[f"sample_gain_{side}"] = gain
        parameters[f"sample_square_{side}"] = square
        parameters[f"sample_cube_{side}"] = 0.0
        if not 0.9 < gain < 1.05:
            raise ValueError(f"side {side}: sampling gain {gain:.4f}")

        lags = []
        for number, (level_p, level_n, sign) in enumerate(TRACK_FRAMES):
            level = level_p if side == "p" else level_n
            slope = sign * TRACK_SLOPE_V_PER_NS * (1 if side == "p" else -1)
            sample = track_start_ns(number) + SAMPLE_FALL_NS
            x = value_at(times, source, sample * 1e-9) - COMMON_MODE_V
            held = value_at(times, plate, (sample + BIT_NS / 2 - EDGE_DELAY_NS - 0.2) * 1e-9) - COMMON_MODE_V
            static = offset + gain * x + square * x * x
            lags.append((x, (static - held) / slope))
        (x_a, tau_a), (x_b, tau_b) = lags
        tau_slope = (tau_b - tau_a) / (x_b - x_a)
        parameters[f"track_tau_{side}"] = tau_a - tau_slope * x_a
        parameters[f"track_tau_slope_{side}"] = tau_slope
        if not 0 < parameters[f"track_tau_{side}"] < 10:
            raise ValueError(f"side {side}: tracking lag {parameters[f'track_tau_{side}']:.3f} ns")
    return parameters


def unit_capacitance(netlist):
    """Capacitance of one array unit from its drawn size, with the kit's area and perimeter terms."""
    text = Path(netlist).read_text()
    match = re.search(r"^X\S*\s+TOPP\s+BP\d\s+cap_cmim\s+l=([\d.]+)u\s+w=([\d.]+)u", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise ValueError(f"{netlist}: no unit of the array on TOPP")
    length, width = float(match.group(1)), float(match.group(2))
    return CMIM_F_PER_UM2 * length * width + CMIM_F_PER_UM * 2 * (length + width)


def sampled_noise(parameters, unit, temperature_c):
    """kT/C of one side, with the side's total capacitance from its unit weight."""
    unit_weight = sum(parameters[f"weight_p_{group}"] + parameters[f"weight_n_{group}"] for group in range(1, 10)) / 132
    total = unit / unit_weight
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / total)


def write_parameters(path, parameters):
    with open(path, "w") as handle:
        for name in sorted(parameters):
            value = parameters[name]
            if not math.isfinite(value):
                raise ValueError(f"parameter {name} is not a number")
            handle.write(f"{name} {value:.9g}\n")


def memory_from_thresholds(after_high_mv, after_low_mv):
    """Memory in volts, positive when the comparator leans towards repeating its last decision.

    The thresholds are the input differences at which OUTP goes high after a high and after a low
    decision. A threshold that drops after a high decision favours another high one.
    """
    for value in (after_high_mv, after_low_mv):
        if not math.isfinite(value) or abs(value) > 20:
            raise ValueError(f"threshold {value} mV is outside the memory deck's window")
    return (after_low_mv - after_high_mv) / 2 * 1e-3


def characterise(folder, header, netlist, vdd, temperature_c, full=True):
    """Runs the block benches and returns the model parameters and the CPU time of each part.

    A mismatch sample (full=False) runs only the weight deck, which holds the capacitors and the
    dividers whose statistics the DNL rests on. The comparator's own
    figures act on every code alike or as a gain, so they are taken at the corners only.
    """
    cpu = {}
    output, cpu["weights"] = simulate(folder, "weights", weight_deck(header, netlist, vdd))
    scale, columns = read_wrdata(Path(folder) / "weights.txt")
    steps = weight_steps(columns, scale)
    parameters = {}
    parameters.update(fit_weights(steps))
    parameters.update(fit_references(columns, scale))
    parameters.update(fit_sampling(columns, scale))
    parameters["sample_noise"] = sampled_noise(parameters, unit_capacitance(netlist), temperature_c)
    if full:
        output, cpu["comparator_offset"] = simulate(folder, "comparator_offset",
                                                    tree_deck("comparator_offset", header, netlist))
        # the deck prints the input difference at which OUTP goes high, the model adds its offset to the input
        parameters["comparator_offset"] = -printed_value(output, "offset_mv") * 1e-3
        output, cpu["comparator_noise"] = simulate(folder, "comparator_noise",
                                                   tree_deck("comparator_noise", header, netlist))
        parameters["comparator_noise"] = printed_value(output, "noise_uv") * 1e-6
        # the model's kick acts on every decision alike, so it takes the part on ideal references
        output, cpu["kickback"] = simulate(folder, "kickback", tree_deck("kickback", header, netlist),
                                           defines=["ideal_only"])
        parameters["kickback"] = printed_value(output, "kickback_ideal_lsb") / 1024
        output, cpu["comparator_memory"] = simulate(folder, "comparator_memory",
                                                    tree_deck("comparator_memory", header, netlist))
        parameters["memory"] = memory_from_thresholds(
            printed_value(output, "threshold_after_high_mv"), printed_value(output, "threshold_after_low_mv"))
    return parameters, cpu
