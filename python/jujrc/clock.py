# ------------------------------------------------------------------------------
# clock.py  edges, periods and start-up of a clock waveform
# ------------------------------------------------------------------------------

import math


class ClockError(Exception):
    pass


CLEAN_PERIODS = 16
CLEAN_SPREAD = 0.05
CLEAN_EDGE_S = 2e-9
DUTY_LOW = 0.45
DUTY_HIGH = 0.55


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def read_waveform(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale set:
    time, then one value per name."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ClockError(f"{path}: {error.strerror}") from None

    time, columns = [], {name: [] for name in names}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 1 + len(names):
            raise ClockError(f"{path}:{number}: expected {1 + len(names)} columns, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ClockError(f"{path}:{number}: not a number: {line.strip()}") from None
        if any(not math.isfinite(value) for value in values):
            raise ClockError(f"{path}:{number}: not finite")
        if time and values[0] <= time[-1]:
            raise ClockError(f"{path}:{number}: time does not rise")
        time.append(values[0])
        for index, name in enumerate(names):
            columns[name].append(values[index + 1])
    if len(time) < 2:
        raise ClockError(f"{path}: no waveform data")
    return time, columns


# ------------------------------------------------------------------------------
# Crossings and edges
# ------------------------------------------------------------------------------

def crossings(time, values, level, rising):
    """Times at which the waveform crosses level, linearly interpolated."""
    found = []
    for k in range(1, len(time)):
        v0, v1 = values[k - 1], values[k]
        if rising and v0 < level <= v1 or not rising and v0 > level >= v1:
            found.append(time[k - 1] + (level - v0) * (time[k] - time[k - 1]) / (v1 - v0))
    return found


def edges(time, values, supply):
    """Rising and falling edges as (mid-swing time, 10-90 % duration)."""
    mid, low, high = 0.5 * supply, 0.1 * supply, 0.9 * supply
    result = {}
    for rising in (True, False):
        centres = crossings(time, values, mid, rising)
        starts = crossings(time, values, low if rising else high, rising)
        ends = crossings(time, values, high if rising else low, rising)
        found = []
        for centre in centres:
            before = [t for t in starts if t <= centre]
            after = [t for t in ends if t >= centre]
            if not before or not after:
                continue
            found.append((centre, after[0] - before[-1]))
        result["rise" if rising else "fall"] = found
    return result["rise"], result["fall"]


def periods(rises, falls):
    """(start, length, duty) of each whole period between rising edges.

    The duty cycle is None where the period does not hold exactly one falling edge.
    """
    result = []
    for (start, _), (stop, _) in zip(rises, rises[1:]):
        inside = [t for t, _ in falls if start < t < stop]
        duty = (inside[0] - start) / (stop - start) if len(inside) == 1 else None
        result.append((start, stop - start, duty))
    return result


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def clean_periods(rises, falls, count=CLEAN_PERIODS, spread=CLEAN_SPREAD, edge=CLEAN_EDGE_S):
    """Clean periods among the last count periods of a segment.

    A clean period has both its edges within edge (10 to 90 %) and a length
    within spread of the mean of the periods measured.
    """
    runs = periods(rises, falls)
    if len(runs) < count:
        raise ClockError(f"only {len(runs)} periods, {count} needed")
    chosen = runs[-count:]
    mean = sum(length for _, length, _ in chosen) / count
    clean = 0
    for start, length, duty in chosen:
        stop = start + length
        rise = [d for t, d in rises if t == start]
        fall = [d for t, d in falls if start < t < stop]
        if duty is not None and rise and rise[0] <= edge and fall[0] <= edge \
                and abs(length - mean) <= spread * mean:
            clean += 1
    return clean, mean


def first_valid(rises, falls, enable, tolerance, settled=CLEAN_PERIODS):
    """Time from enable to the first rising edge after which every period is
    within tolerance of the settled period and every duty cycle within 45 to 55 %."""
    runs = [run for run in periods(rises, falls) if run[0] >= enable]
    if len(runs) < settled:
        raise ClockError(f"only {len(runs)} periods after enable, {settled} needed")
    target = sum(length for _, length, _ in runs[-settled:]) / settled
    index = len(runs)
    for k in range(len(runs) - 1, -1, -1):
        _, length, duty = runs[k]
        if duty is None or abs(length - target) > tolerance * target \
                or not DUTY_LOW <= duty <= DUTY_HIGH:
            break
        index = k
    if index >= len(runs) - settled + 1:
        raise ClockError("the clock never settles within the tolerance")
    return runs[index][0] - enable, target


def mean_over_periods(time, values, rises, count):
    """Mean of a waveform over the last count whole periods."""
    if len(rises) < count + 1:
        raise ClockError(f"only {len(rises) - 1} periods, {count} needed")
    start, stop = rises[-count - 1][0], rises[-1][0]
    area = 0.0
    for k in range(1, len(time)):
        t0, t1 = max(time[k - 1], start), min(time[k], stop)
        if t1 <= t0:
            continue
        span = time[k] - time[k - 1]
        v0 = values[k - 1] + (values[k] - values[k - 1]) * (t0 - time[k - 1]) / span
        v1 = values[k - 1] + (values[k] - values[k - 1]) * (t1 - time[k - 1]) / span
        area += 0.5 * (v0 + v1) * (t1 - t0)
    return area / (stop - start)


def lowest(counts):
    """The lowest of the figures of several segments (the worst range)."""
    if not counts:
        raise ClockError("no segment measured")
    return min(counts)


def settling_time(time, values, start, band, tail=0.1):
    """Time from start after which values stay within band of their final value.

    The final value is the mean of the last tail share of the record.
    """
    if not time or time[-1] <= start:
        raise ClockError("the record ends before the start time")
    from_tail = time[-1] - tail * (time[-1] - start)
    last = [v for t, v in zip(time, values) if t >= from_tail]
    final = sum(last) / len(last)
    if final == 0:
        raise ClockError("the final value is zero")
    settled = None
    for t, v in zip(time, values):
        if abs(v - final) > band * abs(final):
            settled = None
        elif settled is None:
            settled = t
    if settled is None or settled > from_tail:
        raise ClockError("the waveform does not settle within the band")
    return max(settled - start, 0.0)
