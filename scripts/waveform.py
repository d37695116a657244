"""Reading ngspice wrdata waveforms."""


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 2:
            raise ValueError(f"{path}: no vector names")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            for name, field in zip(header, fields):
                columns[name].append(float(field))
    if not columns[header[0]]:
        raise ValueError(f"{path}: no data")
    return header[0], columns


def value_at(times, values, t):
    if not times[0] <= t <= times[-1]:
        raise ValueError(f"time {t:g} lies outside the waveform")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= t:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span == 0:
        return values[low]
    share = (t - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def crossing(times, values, level, rising, after=0.0):
    """First time after 'after' where the waveform crosses the level in the given direction."""
    for index in range(1, len(times)):
        if times[index] <= after:
            continue
        before, now = values[index - 1], values[index]
        crossed = before < level <= now if rising else before > level >= now
        if crossed:
            share = (level - before) / (now - before)
            return times[index - 1] + share * (times[index] - times[index - 1])
    return None
