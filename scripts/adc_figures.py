"""Spectrum and linearity figures of ADC code records."""

import cmath
import math

CODES = 1024


def read_codes(path, count=None):
    """Integer codes, one a line; anything else is an error."""
    codes = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            try:
                code = int(text)
            except ValueError as error:
                raise ValueError(f"{path}:{number}: '{text}' is not a code") from error
            if not 0 <= code < CODES:
                raise ValueError(f"{path}:{number}: code {code} outside 0 to {CODES - 1}")
            codes.append(code)
    if not codes:
        raise ValueError(f"{path}: no codes")
    if count is not None and len(codes) != count:
        raise ValueError(f"{path}: {len(codes)} codes, expected {count}")
    return codes


def fft(values):
    """Radix-2 discrete Fourier transform of a record whose length is a power of two."""
    count = len(values)
    if count & (count - 1):
        raise ValueError(f"record length {count} is not a power of two")
    bits = count.bit_length() - 1
    data = [complex(values[int(format(index, f"0{bits}b")[::-1], 2)]) if bits else complex(values[0])
            for index in range(count)]
    size = 2
    while size <= count:
        turn = cmath.exp(-2j * math.pi / size)
        half = size // 2
        factors = [turn ** k for k in range(half)]
        for start in range(0, count, size):
            for k in range(half):
                even = data[start + k]
                odd = data[start + k + half] * factors[k]
                data[start + k] = even + odd
                data[start + k + half] = even - odd
        size *= 2
    return data


def spectrum_figures(record, cycles):
    """SNDR, SFDR and the worst harmonic of a coherent record, in dB against the signal.

    The record holds a whole number of signal cycles, coprime with its length, so the signal sits
    in one bin and no window is needed. Only the DC bin is left out.
    """
    samples = [float(value) for value in record]
    count = len(samples)
    if count < 64:
        raise ValueError("record too short for a spectrum")
    if not 0 < cycles < count // 2 or math.gcd(count, cycles) != 1:
        raise ValueError(f"{cycles} cycles in {count} samples is not a coherent record")
    if not all(math.isfinite(value) for value in samples):
        raise ValueError("record holds a value that is not a number")
    mean = sum(samples) / count
    power = [abs(term) ** 2 for term in fft([value - mean for value in samples])[:count // 2 + 1]]
    signal = power[cycles]
    if signal == 0:
        raise ValueError("no signal in the record")
    rest = [value for k, value in enumerate(power) if k not in (0, cycles)]
    noise_and_distortion = sum(rest)
    spur = max(rest)

    def folded(order):
        k = (order * cycles) % count
        return count - k if k > count // 2 else k

    harmonic = max(power[folded(order)] for order in range(2, 10))
    return {
        "sndr_db": 10 * math.log10(signal / noise_and_distortion) if noise_and_distortion else math.inf,
        "sfdr_db": 10 * math.log10(signal / spur) if spur else math.inf,
        "harmonic_db": 10 * math.log10(harmonic / signal) if harmonic else -math.inf,
    }


def code_density(codes):
    """DNL of every inner code from the hits of a uniform ramp that runs past both ends."""
    hits = [0] * CODES
    for code in codes:
        if not 0 <= code < CODES:
            raise ValueError(f"code {code} outside 0 to {CODES - 1}")
        hits[code] += 1
    if hits[0] == 0 or hits[CODES - 1] == 0:
        raise ValueError("the ramp does not reach both end codes")
    inner = hits[1:CODES - 1]
    mean = sum(inner) / len(inner)
    if mean < 64:
        raise ValueError(f"{mean:.1f} hits a code, at least 64 are needed")
    return [count / mean - 1.0 for count in inner]


def worst_dnl(codes):
    """Largest DNL magnitude of a ramp record, with the code where it lies."""
    dnl = code_density(codes)
    index = max(range(len(dnl)), key=lambda k: abs(dnl[k]))
    return abs(dnl[index]), index + 1
