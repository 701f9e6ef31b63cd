# ------------------------------------------------------------------------------
# jitter_check.py  seeded-noise transient check of the jitter estimate
# ------------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys

from jujrc import clock

MIN_BLOCKS = 100
FLOOR_SHARE = 0.25
INJECTED_TOLERANCE = 0.1
HALVES = ("a", "b")
SOURCES = ["vref_a", "vref_b", "drive_a", "drive_b"]

# samples of one block for the density
BLOCK = 16


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Estimator figures
# ------------------------------------------------------------------------------

def read_figures(path):
    """Values of the "name = number" lines of a bench output."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror}") from None
    figures = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not found:
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            raise CheckError(f"{path}: not a number: {line.strip()}") from None
        if not math.isfinite(value):
            raise CheckError(f"{path}: not finite: {line.strip()}")
        figures[found.group(1)] = value
    return figures


def need(figures, name, source):
    if name not in figures:
        raise CheckError(f"{source}: no value for {name}")
    return figures[name]


def ramp_times(path):
    """Ramp duration of each half from the estimator's set-up file."""
    try:
        with open(path) as handle:
            setup = json.load(handle)
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise CheckError(f"{path}: {error}") from None
    times = {}
    for half in setup.get("halves") or []:
        value = half.get("ramp_time_s")
        if not isinstance(value, (int, float)) or not value > 0:
            raise CheckError(f"{path}: bad ramp time for half {half.get('name')}")
        times[half.get("name")] = float(value)
    for name in HALVES:
        if name not in times:
            raise CheckError(f"{path}: no half {name}")
    return times


# ------------------------------------------------------------------------------
# Injected sources
# ------------------------------------------------------------------------------

def source_statistics(time, values, start, block):
    """Mean, variance, low-frequency density and noise band of a waveform.

    The variance is the time average from start on, as a crossing at a random
    instant sees it. The one-sided density at low frequency is 2 var(Q) / block,
    where Q is the integral over one block, so a block must be long against the
    correlation time of the waveform. The noise band is variance over density.
    """
    if not block > 0:
        raise CheckError(f"block must be positive, got {block}")
    count = int((time[-1] - start) / block)
    if count < MIN_BLOCKS:
        raise CheckError(f"only {count} blocks of {block:g} s, {MIN_BLOCKS} needed")
    stop = start + count * block

    charges = []
    charge = area = square = 0.0
    boundary = start + block
    for k in range(1, len(time)):
        t0, t1 = time[k - 1], time[k]
        if t1 <= start or t0 >= stop:
            continue
        v0, v1 = values[k - 1], values[k]
        slope = (v1 - v0) / (t1 - t0)
        left = max(t0, start)
        end = min(t1, stop)
        while left < end:
            right = min(end, boundary)
            a = v0 + slope * (left - t0)
            b = v0 + slope * (right - t0)
            piece = 0.5 * (a + b) * (right - left)
            charge += piece
            area += piece
            square += (a * a + a * b + b * b) * (right - left) / 3.0
            if right >= boundary:
                charges.append(charge)
                charge = 0.0
                boundary = start + (len(charges) + 1) * block
            left = right
    if len(charges) < count:
        raise CheckError("the waveform has gaps")

    span = stop - start
    mean = area / span
    variance = square / span - mean * mean
    block_mean = sum(charges) / len(charges)
    charge_variance = sum((q - block_mean) ** 2 for q in charges) / (len(charges) - 1)
    density = 2.0 * charge_variance / block
    if not (variance > 0 and density > 0):
        raise CheckError("the waveform carries no noise")
    return {"mean": mean, "variance": variance, "density": density,
            "band_hz": variance / density, "blocks": len(charges)}


def source_density(term, slope, capacitance, ramp_time):
    """One-sided white current density that gives a charging-current term.

    For a white density S the term is sqrt(S Tr / 2) / I with I = C x slope.
    """
    current = capacitance * slope
    return 2.0 * (term * current) ** 2 / ramp_time


def expected_jitter(comparator, source):
    """Period jitter for independent white sources, two halves in power."""
    return math.sqrt(sum(c * c for c in comparator) + sum(s * s for s in source))


def size_sources(figures, ramp_time, comparator_unit, source_unit):
    """Gaussian sigmas of the vref and ramp sources of each half.

    comparator_unit is the rms, and source_unit the low-frequency density, that
    the calibration measured for a sigma of one.
    """
    capacitance = need(figures, "ramp_cap_pf", "estimate") * 1e-12
    sizes = {}
    for name in HALVES:
        slope = need(figures, f"slope_{name}_mv_per_ns", "estimate") * 1e6
        comparator = need(figures, f"comparator_{name}_ps", "estimate") * 1e-12
        source = need(figures, f"source_{name}_ps", "estimate") * 1e-12
        density = source_density(source, slope, capacitance, ramp_time[name])
        sizes[f"vref_sigma_{name}_uv"] = comparator * slope / comparator_unit * 1e6
        sizes[f"ramp_sigma_{name}_na"] = math.sqrt(density / source_unit) * 1e9
        sizes[f"ramp_density_{name}_pa_per_rthz"] = math.sqrt(density) * 1e12
    return sizes


def injected_terms(figures, ramp_time, time, columns, start, step, transconductance):
    """Comparator and charging-current terms of what the sources injected.

    columns holds the vref noise of each half and the voltage that drives each
    ramp's noise current through the transconductance.
    """
    capacitance = need(figures, "ramp_cap_pf", "estimate") * 1e-12
    terms = {}
    for name in HALVES:
        slope = need(figures, f"slope_{name}_mv_per_ns", "estimate") * 1e6
        vref = source_statistics(time, columns[f"vref_{name}"], start, BLOCK * step)
        drive = source_statistics(time, columns[f"drive_{name}"], start, BLOCK * step)
        density = drive["density"] * transconductance ** 2
        terms[f"injected_comparator_{name}_ps"] = math.sqrt(vref["variance"]) / slope * 1e12
        terms[f"injected_source_{name}_ps"] = (
            math.sqrt(density * ramp_time[name] / 2.0) / (capacitance * slope) * 1e12)
    return terms


def check_injected(figures, terms):
    """Every injected term must match the estimator's within the tolerance.

    A trrandom source that misses one of its own breakpoints draws no new
    sample for the rest of the run, which this catches.
    """
    for name in HALVES:
        for kind in ("comparator", "source"):
            wanted = need(figures, f"{kind}_{name}_ps", "estimate")
            got = terms[f"injected_{kind}_{name}_ps"]
            if abs(got / wanted - 1.0) > INJECTED_TOLERANCE:
                raise CheckError(f"the {kind} source of half {name} injected {got:.4g} ps "
                                 f"against {wanted:.4g} ps")


# ------------------------------------------------------------------------------
# Periods
# ------------------------------------------------------------------------------

def period_jitter(path, supply, settle, minimum):
    """Count, mean and rms of the clk periods that start after settle.

    Every one of them must be clean, and there must be at least minimum.
    """
    time, columns = clock.read_waveform(path, ["clk"])
    rises, falls = clock.edges(time, columns["clk"], supply)
    rises = [edge for edge in rises if edge[0] >= settle]
    falls = [edge for edge in falls if edge[0] >= settle]
    count = len(rises) - 1
    if count < minimum:
        raise CheckError(f"{path}: only {max(count, 0)} periods after {settle:g} s, {minimum} needed")
    clean, mean = clock.clean_periods(rises, falls, count=count)
    if clean != count:
        raise CheckError(f"{path}: {count - clean} of {count} periods are not clean")
    lengths = [length for _, length, _ in clock.periods(rises, falls)]
    rms = math.sqrt(sum((length - mean) ** 2 for length in lengths) / (count - 1))
    return count, mean, rms


def compare(figures, noise, floor, supply, settle, minimum):
    count, mean, transient = period_jitter(noise, supply, settle, minimum)
    _, _, numerical = period_jitter(floor, supply, settle, minimum)
    comparator = [need(figures, f"comparator_{name}_ps", "estimate") for name in HALVES]
    source = [need(figures, f"source_{name}_ps", "estimate") for name in HALVES]
    expected = expected_jitter(comparator, source)
    ratio = transient * 1e12 / expected
    return {
        "periods": count,
        "period_ns": mean * 1e9,
        "transient_ps": transient * 1e12,
        "floor_ps": numerical * 1e12,
        "expected_ps": expected,
        "ratio": ratio,
        "ratio_sigma": ratio / math.sqrt(2.0 * (count - 1)),
        "estimate_ps": need(figures, "jitter_ps", "estimate"),
    }


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def calibrate(path, copies, step):
    """Pooled statistics of the calibration copies of each source, sigma one.

    The file holds time, then copies vref sources, then copies ramp sources.
    """
    names = [f"comparator{k}" for k in range(copies)] + [f"source{k}" for k in range(copies)]
    time, columns = clock.read_waveform(path, names)
    pooled = {}
    for kind in ("comparator", "source"):
        runs = [source_statistics(time, columns[f"{kind}{k}"], step, BLOCK * step)
                for k in range(copies)]
        variance = sum(run["variance"] for run in runs) / copies
        density = sum(run["density"] for run in runs) / copies
        pooled[kind] = {"variance": variance, "density": density,
                        "band_hz": variance / density}
    return pooled["comparator"], pooled["source"]


def grid_start(time, step):
    """First point of the sample grid at or after time, so that blocks hold whole samples."""
    return math.ceil(time / step - 1e-9) * step


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Seeded-noise transient check of the jitter estimate")
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="sigmas of the injected sources")
    size.add_argument("estimate", help="output of the jitter bench")
    size.add_argument("setup", help="JSON set-up that the jitter bench wrote")
    size.add_argument("calibration", help="wrdata file: time, vref copies, ramp copies")
    size.add_argument("--copies", type=int, required=True)
    size.add_argument("--step", type=float, required=True, help="sample step of the sources")

    sources = commands.add_parser("sources", help="terms that the sources injected")
    sources.add_argument("estimate", help="output of the jitter bench")
    sources.add_argument("setup", help="JSON set-up that the jitter bench wrote")
    sources.add_argument("sources", help="wrdata file: time, " + ", ".join(SOURCES))
    sources.add_argument("--settle", type=float, required=True)
    sources.add_argument("--step", type=float, required=True, help="sample step of the sources")
    sources.add_argument("--transconductance", type=float, required=True)

    check = commands.add_parser("compare", help="period jitter against the estimate")
    check.add_argument("estimate", help="output of the jitter bench")
    check.add_argument("noise", help="wrdata file of clk with the sources on")
    check.add_argument("floor", help="wrdata file of clk with the sources at zero")
    check.add_argument("--supply", type=float, required=True)
    check.add_argument("--settle", type=float, required=True)
    check.add_argument("--periods", type=int, required=True, help="fewest periods")

    arguments = parser.parse_args(argv)
    run = {"size": size_command, "sources": sources_command, "compare": compare_command}
    try:
        figures = read_figures(arguments.estimate)
        results, verdict = run[arguments.command](figures, arguments)
        for name, value in results.items():
            print(f"{name} = {value:.6g}")
        verdict()
    except (clock.ClockError, CheckError) as error:
        print(f"jitter check failed: {error}", file=sys.stderr)
        return 1
    return 0


def size_command(figures, arguments):
    comparator, source = calibrate(arguments.calibration, arguments.copies, arguments.step)
    results = {
        "vref_unit_rms": math.sqrt(comparator["variance"]),
        "vref_band_mhz": comparator["band_hz"] * 1e-6,
        "vref_band_ratio": comparator["band_hz"] * 2 * arguments.step,
        "ramp_density_ratio": source["density"] / (2 * arguments.step),
        "ramp_band_mhz": source["band_hz"] * 1e-6,
    }
    results.update(size_sources(figures, ramp_times(arguments.setup),
                                math.sqrt(comparator["variance"]), source["density"]))
    return results, lambda: None


def sources_command(figures, arguments):
    time, columns = clock.read_waveform(arguments.sources, SOURCES)
    terms = injected_terms(figures, ramp_times(arguments.setup), time, columns,
                           grid_start(arguments.settle, arguments.step), arguments.step,
                           arguments.transconductance)
    terms["injected_ps"] = expected_jitter(
        [terms[f"injected_comparator_{name}_ps"] for name in HALVES],
        [terms[f"injected_source_{name}_ps"] for name in HALVES])
    return terms, lambda: check_injected(figures, terms)


def compare_command(figures, arguments):
    results = compare(figures, arguments.noise, arguments.floor, arguments.supply,
                      arguments.settle, arguments.periods)

    def verdict():
        if results["floor_ps"] > FLOOR_SHARE * results["expected_ps"]:
            raise CheckError(f"numerical floor {results['floor_ps']:.3g} ps is above "
                             f"{FLOOR_SHARE:g} of the expected figure")

    return results, verdict


if __name__ == "__main__":
    sys.exit(main())
