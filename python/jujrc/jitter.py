# ------------------------------------------------------------------------------
# jitter.py  steady-state period jitter estimate from .noise
# ------------------------------------------------------------------------------

import argparse
import bisect
import json
import math
import sys

BOLTZMANN = 1.380649e-23
RECORD_CYCLES = 1e4
SOURCE_BAND_TOP_HZ = 1e9

# points of the fine grid for the ramp weight
LOG_POINTS_PER_DECADE = 200
LINEAR_POINTS_PER_LOBE = 40
LINEAR_LOBES = 200


class EstimateError(Exception):
    pass


# ------------------------------------------------------------------------------
# Noise files
# ------------------------------------------------------------------------------

def read_density(path):
    """Frequency and amplitude density rows of an ngspice wrdata noise file."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise EstimateError(f"{path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2:
            raise EstimateError(f"{path}:{number}: expected frequency and density")
        try:
            frequency, density = float(fields[0]), float(fields[1])
        except ValueError:
            raise EstimateError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not (math.isfinite(frequency) and math.isfinite(density)):
            raise EstimateError(f"{path}:{number}: not finite: {line.strip()}")
        if frequency <= 0 or density < 0:
            raise EstimateError(f"{path}:{number}: negative or zero value: {line.strip()}")
        rows.append((frequency, density * density))

    if len(rows) < 2:
        raise EstimateError(f"{path}: no noise data")
    for (low, _), (high, _) in zip(rows, rows[1:]):
        if high <= low:
            raise EstimateError(f"{path}: frequencies do not rise at {high:g} Hz")
    return rows


def _power_law(f0, s0, f1, s1, frequency):
    if s0 <= 0 or s1 <= 0:
        return s0 + (s1 - s0) * (frequency - f0) / (f1 - f0)
    slope = math.log(s1 / s0) / math.log(f1 / f0)
    return s0 * (frequency / f0) ** slope


def density_at(rows, frequency):
    """Power density at one frequency, interpolated as a power law."""
    if frequency < rows[0][0] or frequency > rows[-1][0]:
        raise EstimateError(
            f"{frequency:g} Hz lies outside the noise data "
            f"({rows[0][0]:g} to {rows[-1][0]:g} Hz)")
    index = bisect.bisect_left(rows, (frequency,))
    if index == 0:
        return rows[0][1]
    (f0, s0), (f1, s1) = rows[index - 1], rows[index]
    return _power_law(f0, s0, f1, s1, frequency)


def _segment_integral(f0, s0, f1, s1):
    # exact for a power law between the two points
    if s0 <= 0 or s1 <= 0:
        return 0.5 * (s0 + s1) * (f1 - f0)
    exponent = math.log(s1 / s0) / math.log(f1 / f0)
    if abs(exponent + 1) < 1e-9:
        return s0 * f0 * math.log(f1 / f0)
    return s0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)


def band_power(rows, low, high, need_points=True):
    """Integral of the power density from low to high (V^2 or A^2)."""
    if not (0 < low < high):
        raise EstimateError(f"empty band {low:g} to {high:g} Hz")
    inside = [(f, s) for f, s in rows if low < f < high]
    if need_points and not inside:
        raise EstimateError(f"no noise point inside the band {low:g} to {high:g} Hz")
    points = [(low, density_at(rows, low))] + inside + [(high, density_at(rows, high))]
    return sum(_segment_integral(f0, s0, f1, s1)
               for (f0, s0), (f1, s1) in zip(points, points[1:]))


# ------------------------------------------------------------------------------
# Terms of one crossing
# ------------------------------------------------------------------------------

def comparator_term(rows, frequency, slope, delay):
    """Timing error of the comparator, input noise from f/1e4 to 1/(2 td)."""
    _check_positive(slope=slope, delay=delay, frequency=frequency)
    power = band_power(rows, frequency / RECORD_CYCLES, 1.0 / (2.0 * delay))
    return math.sqrt(power) / slope


def capacitor_term(capacitance, temperature_c, slope):
    """Timing error of the reset noise kT/C, sampled once."""
    _check_positive(capacitance=capacitance, slope=slope)
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise EstimateError(f"temperature {temperature_c} C is below absolute zero")
    return math.sqrt(BOLTZMANN * kelvin / capacitance) / slope


def ramp_weight(frequency, ramp_time, capacitance):
    x = math.pi * frequency * ramp_time
    return (math.sin(x) / (math.pi * frequency * capacitance)) ** 2


def source_term(rows, frequency, slope, ramp_time, capacitance):
    """Timing error of the charging current noise integrated over one ramp."""
    _check_positive(slope=slope, ramp_time=ramp_time, capacitance=capacitance,
                    frequency=frequency)
    low = frequency / RECORD_CYCLES
    high = SOURCE_BAND_TOP_HZ
    if not any(low < f < high for f, _ in rows):
        raise EstimateError(f"no noise point inside the band {low:g} to {high:g} Hz")

    # fine grid where the weight swings, then its mean beyond
    grid = []
    knee = min(1.0 / ramp_time, high)
    if knee > low:
        steps = max(2, int(math.ceil(math.log10(knee / low) * LOG_POINTS_PER_DECADE)))
        grid += [low * (knee / low) ** (k / steps) for k in range(steps + 1)]
    else:
        grid.append(low)
    start = grid[-1]
    stop = min(LINEAR_LOBES / ramp_time, high)
    if stop > start:
        step = 1.0 / (ramp_time * LINEAR_POINTS_PER_LOBE)
        count = int((stop - start) / step)
        grid += [start + step * k for k in range(1, count + 1)]
    values = [density_at(rows, f) * ramp_weight(f, ramp_time, capacitance) for f in grid]
    power = sum(0.5 * (v0 + v1) * (f1 - f0)
                for f0, f1, v0, v1 in zip(grid, grid[1:], values, values[1:]))

    tail_start = grid[-1]
    if tail_start < high:
        tail = [(f, s / (2.0 * (math.pi * f * capacitance) ** 2)) for f, s in rows]
        power += band_power(tail, tail_start, high, need_points=False)
    return math.sqrt(power) / slope


def _check_positive(**values):
    for name, value in values.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise EstimateError(f"{name.replace('_', ' ')} must be positive, got {value}")


# ------------------------------------------------------------------------------
# Whole period
# ------------------------------------------------------------------------------

def estimate(setup):
    """Period jitter of the oscillator from the description of its two halves.

    Each half lists the crossings measured in a transient (slope and delay); the
    worst one of each half is used. Comparator and capacitor terms of the halves
    add in power, the charging-current terms add in amplitude (fully correlated).
    """
    frequency = setup["frequency_hz"]
    temperature = setup["temperature_c"]
    capacitance = setup["capacitance_f"]
    _check_positive(frequency=frequency, capacitance=capacitance)
    halves = setup.get("halves") or []
    if not halves:
        raise EstimateError("no half of the oscillator is described")

    figures = {}
    uncorrelated = 0.0
    correlated = 0.0
    for half in halves:
        name = half["name"]
        comparator_rows = read_density(half["comparator_noise"])
        source_rows = read_density(half["source_noise"])
        crossings = half.get("crossings") or []
        if not crossings:
            raise EstimateError(f"half {name} has no crossing")

        worst = None
        for crossing in crossings:
            slope = crossing["slope_v_per_s"]
            terms = (
                comparator_term(comparator_rows, frequency, slope, crossing["delay_s"]),
                capacitor_term(capacitance, temperature, slope),
                source_term(source_rows, frequency, slope, half["ramp_time_s"], capacitance),
            )
            total = math.sqrt(sum(t * t for t in terms))
            if worst is None or total > worst[0]:
                worst = (total, terms, crossing)

        _, (comparator, capacitor, source), crossing = worst
        figures[f"comparator_{name}_ps"] = comparator * 1e12
        figures[f"ktc_{name}_ps"] = capacitor * 1e12
        figures[f"source_{name}_ps"] = source * 1e12
        figures[f"slope_{name}_mv_per_ns"] = crossing["slope_v_per_s"] * 1e-6
        figures[f"delay_{name}_ns"] = crossing["delay_s"] * 1e9
        uncorrelated += comparator ** 2 + capacitor ** 2
        correlated += source

    figures["jitter_ps"] = math.sqrt(uncorrelated + correlated ** 2) * 1e12
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Steady-state period jitter estimate from ngspice .noise results")
    parser.add_argument("setup", help="JSON description of the two halves")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.setup) as handle:
            setup = json.load(handle)
        figures = estimate(setup)
    except (OSError, ValueError, KeyError, TypeError, EstimateError) as error:
        print(f"jitter estimate failed: {error}", file=sys.stderr)
        return 1
    for name in sorted(figures):
        print(f"{name} = {figures[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
