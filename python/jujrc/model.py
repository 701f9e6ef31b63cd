# ------------------------------------------------------------------------------
# model.py  parameter file, edges and figures of the SystemVerilog model
# ------------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import sys

FORMAT = 1
RANGES = ("low", "high")
SIDES = ("a", "b")
CODES = 32

# per range and side, before the currents
SIDE_ITEMS = ("jitter_comparator_s", "jitter_ktc_s", "jitter_source_s")
CODE_ITEMS = ("current_a", "cap_f", "td_s", "tg_s")
HEADER_KEYS = ("format", "vdd_v", "temp_c", "code", "low_vref_v", "high_vref_v")

# an accumulated-jitter lag needs this many non-overlapping windows in the record
MIN_WINDOWS = 10

NUMBER = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")
INTEGER = re.compile(r"[0-9]+")


class ModelError(Exception):
    pass


def current_key(range_name, side, code):
    return f"{range_name}_{side}_current_a_{code:02d}"


def keys():
    """Every key of a parameter file, in the order write_params writes them."""
    names = list(HEADER_KEYS)
    for range_name in RANGES:
        for side in SIDES:
            names += [f"{range_name}_{side}_{item}" for item in SIDE_ITEMS]
            for item in CODE_ITEMS:
                names += [f"{range_name}_{side}_{item}_{code:02d}" for code in range(CODES)]
    return names


KEYS = keys()


# ------------------------------------------------------------------------------
# Rules of the values
# ------------------------------------------------------------------------------

def _rule(key):
    """What a key's value must be: "integer", "format", "positive", "sigma" or "finite"."""
    if key == "format":
        return "format"
    if key == "code":
        return "integer"
    if key == "temp_c":
        return "finite"
    if "_jitter_" in key:
        return "sigma"
    return "positive"      # vdd, vref, caps, delays, currents


def _check_value(key, value):
    """Problem with one value as a string, or None."""
    rule = _rule(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return f"{key} is not a number: {value!r}"
    if not math.isfinite(value):
        return f"{key} is not finite: {value}"
    if rule == "format":
        if not isinstance(value, int) or value != FORMAT:
            return f"format must be {FORMAT}, got {value}"
    elif rule == "integer":
        if not isinstance(value, int) or not 0 <= value < CODES:
            return f"code must be an integer 0 to {CODES - 1}, got {value}"
    elif rule == "positive" and not value > 0:
        return f"{key} must be positive, got {value}"
    elif rule == "sigma" and not value >= 0:
        return f"{key} must not be negative, got {value}"
    return None


def check_params(values, where="parameters"):
    """Raise ModelError unless values holds exactly the keys, each valid."""
    if not isinstance(values, dict):
        raise ModelError(f"{where}: not a set of key values")
    unknown = [key for key in values if key not in KEYS]
    if unknown:
        raise ModelError(f"{where}: unknown key {unknown[0]}")
    missing = [key for key in KEYS if key not in values]
    if missing:
        raise ModelError(f"{where}: missing key {missing[0]}"
                         + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    for key in KEYS:
        problem = _check_value(key, values[key])
        if problem:
            raise ModelError(f"{where}: {problem}")


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def _read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ModelError(f"{path}: not a text file") from None


def read_params(path):
    """Key values of a parameter file; format and code are int, the rest float."""
    values, first = {}, {}
    for number, line in enumerate(_read_lines(path), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if len(fields) != 2:
            raise ModelError(f"{where}: expected <key> <value>, got {len(fields)} fields")
        key, text = fields
        if key not in KEYS:
            raise ModelError(f"{where}: unknown key {key}")
        if key in first:
            raise ModelError(f"{where}: duplicate key {key} (first at line {first[key]})")
        if _rule(key) in ("format", "integer"):
            if not INTEGER.fullmatch(text):
                raise ModelError(f"{where}: {key} is not an integer: {text}")
            value = int(text)
        else:
            if not NUMBER.fullmatch(text):
                raise ModelError(f"{where}: {key} is not a number: {text}")
            value = float(text)
        problem = _check_value(key, value)
        if problem:
            raise ModelError(f"{where}: {problem}")
        values[key] = value
        first[key] = number
    check_params(values, path)
    return values


def _format_value(value):
    if isinstance(value, int):
        return str(value)
    return repr(float(value))     # shortest text that reads back to the same float


def write_params(path, values, comment_lines=()):
    """Write a parameter file after checking values with the rules of read_params."""
    check_params(values, "write_params")
    comments = list(comment_lines or [])
    for line in comments:
        if not isinstance(line, str) or "\n" in line or "\r" in line:
            raise ModelError(f"write_params: a comment must be one line of text: {line!r}")
    width = max(len(key) for key in KEYS) + 2
    text = [f"# {line}".rstrip() for line in comments]
    if text:
        text.append("")
    for key in KEYS:
        if key.endswith("_jitter_comparator_s"):      # first key of each range and side
            text.append("")
        text.append(f"{key:<{width}}{_format_value(values[key])}")
    try:
        with open(path, "w") as handle:
            handle.write("\n".join(text) + "\n")
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None


# ------------------------------------------------------------------------------
# Edges of the model's clock
# ------------------------------------------------------------------------------

def read_edges(path):
    """Rise and fall times (s) of an edges file of "rise <t>" and "fall <t>" lines."""
    rises, falls = [], []
    last, last_kind = None, None
    for number, line in enumerate(_read_lines(path), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path}:{number}"
        if len(fields) != 2 or fields[0] not in ("rise", "fall"):
            raise ModelError(f"{where}: expected rise <time> or fall <time>: {line.strip()}")
        if not NUMBER.fullmatch(fields[1]):
            raise ModelError(f"{where}: not a number: {fields[1]}")
        time = float(fields[1])
        if not math.isfinite(time):
            raise ModelError(f"{where}: not finite: {fields[1]}")
        if last is not None and time <= last:
            raise ModelError(f"{where}: time does not rise")
        if fields[0] == last_kind:
            raise ModelError(f"{where}: two {fields[0]} edges in a row")
        (rises if fields[0] == "rise" else falls).append(time)
        last, last_kind = time, fields[0]
    if not rises and not falls:
        raise ModelError(f"{path}: no edges")
    return rises, falls


def summary(rises, falls):
    """Frequency (Hz), duty (fraction) and count of the whole periods from the
    first rise to the last. The duty is the total high time over the total time,
    that is the mean high time over the mean period."""
    if len(rises) < 2:
        raise ModelError(f"need two rising edges for a period, got {len(rises)}")
    if any(t1 <= t0 for t0, t1 in zip(rises, rises[1:])):
        raise ModelError("rising edges do not rise in time")
    start, stop = rises[0], rises[-1]
    inside = [t for t in falls if start < t < stop]
    periods = len(rises) - 1
    if len(inside) != periods:
        raise ModelError(f"{len(inside)} falling edges in {periods} periods")
    high = 0.0
    for rise, fall, following in zip(rises, inside, rises[1:]):
        if not rise < fall < following:
            raise ModelError(f"falling edge at {fall:.15e} s is not inside its period")
        high += fall - rise
    span = stop - start
    return {"frequency_hz": periods / span, "duty": high / span, "periods": periods}


def accumulated_jitter(rises, lags):
    """For each lag N, rms over k of (t[k+N] - t[k] - N Tmean), in seconds.

    Tmean is the mean period of the whole record. The record must hold at least
    MIN_WINDOWS non-overlapping windows of each lag. Subtracting the record's own
    mean period lowers the variance of a random walk by the factor 1 - N/periods."""
    periods = len(rises) - 1
    if periods < 1:
        raise ModelError("need two rising edges for accumulated jitter")
    if any(t1 <= t0 for t0, t1 in zip(rises, rises[1:])):
        raise ModelError("rising edges do not rise in time")
    mean = (rises[-1] - rises[0]) / periods
    result = {}
    for lag in lags:
        if isinstance(lag, bool) or not isinstance(lag, int) or lag < 1:
            raise ModelError(f"a lag must be a positive integer, got {lag!r}")
        if periods < MIN_WINDOWS * lag:
            raise ModelError(f"lag {lag} needs at least {MIN_WINDOWS * lag} periods, "
                             f"the record has {periods}")
        shift = lag * mean
        total = 0.0
        for early, late in zip(rises, rises[lag:]):
            deviation = late - early - shift
            total += deviation * deviation
        result[lag] = math.sqrt(total / (len(rises) - lag))
    return result


# ------------------------------------------------------------------------------
# Figures against the transistors and over the trim codes
# ------------------------------------------------------------------------------

def _positive(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value <= 0:
        raise ModelError(f"{name} must be a positive number, got {value!r}")


def error_pct(f_model, f_transistor):
    """Frequency error of the model against the transistors, %."""
    _positive("model frequency", f_model)
    _positive("transistor frequency", f_transistor)
    return 100.0 * abs(f_model / f_transistor - 1.0)


def _by_code(freqs_by_code):
    """Sorted (code, frequency) pairs of a mapping or of a list indexed by code."""
    if isinstance(freqs_by_code, dict):
        pairs = sorted(freqs_by_code.items())
    else:
        pairs = list(enumerate(freqs_by_code))
    if not pairs:
        raise ModelError("no trim code")
    for code, frequency in pairs:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise ModelError(f"trim code must be an integer 0 to {CODES - 1}, got {code!r}")
        _positive(f"frequency at code {code}", frequency)
    return pairs


def trim_summary(freqs_by_code):
    """Largest step between adjacent codes (% of the lower code's frequency, in
    magnitude), the lower code of that step, and whether the frequency rises
    strictly with the code."""
    pairs = _by_code(freqs_by_code)
    if len(pairs) < 2:
        raise ModelError("need two adjacent codes for a trim step")
    worst = None
    monotonic = True
    for (code0, f0), (code1, f1) in zip(pairs, pairs[1:]):
        if code1 != code0 + 1:
            raise ModelError(f"codes {code0} and {code1} are not adjacent")
        step = 100.0 * (f1 / f0 - 1.0)
        monotonic = monotonic and step > 0
        if worst is None or abs(step) > abs(worst[0]):
            worst = (step, code0)
    return {"max_step_pct": abs(worst[0]), "max_step_code": worst[1], "monotonic": monotonic}


def code_for(freqs_by_code, target):
    """Code whose frequency is nearest the target (the lower code on a tie), and
    whether the target lies between the lowest and highest frequency of the codes."""
    pairs = _by_code(freqs_by_code)
    _positive("target frequency", target)
    code = min(pairs, key=lambda pair: (abs(pair[1] - target), pair[0]))[0]
    frequencies = [frequency for _, frequency in pairs]
    inside = min(frequencies) <= target <= max(frequencies)
    return code, inside


# ------------------------------------------------------------------------------
# Records over corners, lags and supply points
# ------------------------------------------------------------------------------

TARGETS_HZ = {"low": 2.0e6, "high": 16.0e6}
NOMINAL_TEMP_C = 27.0
NOMINAL_VDD_V = 1.8

# points this close in temperature (C) and supply (V) are one point
POINT_TOLERANCE = 1e-6

TITLE_START = "# jujrc model parameters"
TITLE = re.compile(r"# jujrc model parameters, corner ([^\s,]+), code [0-9]+")


def corner_name(path):
    """Corner named on the title line of a parameter file, else the name of its folder."""
    for number, line in enumerate(_read_lines(path), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith(TITLE_START):
            match = TITLE.fullmatch(text)
            if not match:
                raise ModelError(f"{path}:{number}: garbled title line: {text}")
            return match.group(1)
        break
    return os.path.basename(os.path.dirname(os.path.abspath(path)))


def _finite(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, got {value!r}")


def deviation_figures(values, reference):
    """Root mean square and mean of the values' deviations from a reference value."""
    values = list(values)
    if not values:
        raise ModelError("no values to take an rms of")
    _finite("reference", reference)
    for value in values:
        _finite("value", value)
    deviations = [value - reference for value in values]
    return {"rms": math.sqrt(sum(d * d for d in deviations) / len(deviations)),
            "mean": sum(deviations) / len(deviations),
            "count": len(deviations)}


def period_jitter(values, range_name):
    """Period jitter (s) of one range from the terms of a parameter set. The model
    draws one source deviate a period for both halves, so the two source terms add
    linearly and the others in power."""
    if range_name not in RANGES:
        raise ModelError(f"range must be one of {', '.join(RANGES)}, got {range_name!r}")
    check_params(values)
    power = 0.0
    source = 0.0
    for side in SIDES:
        for kind in ("comparator", "ktc"):
            term = values[f"{range_name}_{side}_jitter_{kind}_s"]
            power += term * term
        source += values[f"{range_name}_{side}_jitter_source_s"]
    return math.sqrt(power + source * source)


def trim_record(freqs_by_code, target):
    """Figures of a sweep over every code: frequency at codes 0, 16 and 31, the
    largest step, whether the frequency rises with the code, the code nearest the
    target with its signed error (%), and whether the target lies inside the sweep."""
    pairs = _by_code(freqs_by_code)
    if [code for code, _ in pairs] != list(range(CODES)):
        raise ModelError(f"a trim sweep needs every code 0 to {CODES - 1} once")
    frequency = dict(pairs)
    steps = trim_summary(frequency)
    code, inside = code_for(frequency, target)
    return {"frequency_hz": {c: frequency[c] for c in (0, CODES // 2, CODES - 1)},
            "max_step_pct": steps["max_step_pct"],
            "max_step_code": steps["max_step_code"],
            "monotonic": steps["monotonic"],
            "code": code,
            "error_pct": 100.0 * (frequency[code] / target - 1.0),
            "inside": inside}


def find_point(points, temp_c, vdd_v):
    """Index of the (temp_c, vdd_v, ...) point at a temperature and supply."""
    _finite("temperature", temp_c)
    _finite("supply", vdd_v)
    found = [index for index, point in enumerate(points)
             if abs(point[0] - temp_c) <= POINT_TOLERANCE
             and abs(point[1] - vdd_v) <= POINT_TOLERANCE]
    if not found:
        raise ModelError(f"no point at {temp_c:g} C and {vdd_v:g} V")
    if len(found) > 1:
        raise ModelError(f"{len(found)} points at {temp_c:g} C and {vdd_v:g} V")
    return found[0]


def drift_table(points):
    """Drift (%) of each (temp_c, vdd_v, frequency_hz) point from the point at 27 C
    and 1.8 V, in rows sorted by supply and temperature, and the row of the
    largest drift in magnitude (the first in row order on a tie)."""
    points = list(points)
    for point in points:
        if not isinstance(point, (tuple, list)) or len(point) != 3:
            raise ModelError(f"a point is temperature, supply and frequency, got {point!r}")
        _finite("temperature", point[0])
        _finite("supply", point[1])
        _positive(f"frequency at {point[0]:g} C and {point[1]:g} V", point[2])
    for point in points:
        find_point(points, point[0], point[1])
    nominal = points[find_point(points, NOMINAL_TEMP_C, NOMINAL_VDD_V)][2]
    rows = sorted(((temp, vdd, frequency, 100.0 * (frequency / nominal - 1.0))
                   for temp, vdd, frequency in points), key=lambda row: (row[1], row[0]))
    worst = rows[0]
    for row in rows[1:]:
        if abs(row[3]) > abs(worst[3]):
            worst = row
    return {"nominal_hz": nominal, "rows": rows, "worst": worst}


def figures_of(text, names, where):
    """Values of the named "name = value" lines of a text; other lines are passed over."""
    found, first = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        name, equals, value = line.partition("=")
        name, value = name.strip(), value.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise ModelError(f"{where}:{number}: {name} given twice (first at line {first[name]})")
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise ModelError(f"{where}:{number}: {name} is not a number: {value}")
        found[name] = float(value)
        first[name] = number
    for name in names:
        if name not in found:
            raise ModelError(f"{where}: no value for {name}")
    return found


def read_figures(path, names):
    """Values of the named "name = value" lines of a log file."""
    return figures_of("\n".join(_read_lines(path)), names, path)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _no_duplicates(pairs):
    names = [name for name, _ in pairs]
    for name in names:
        if names.count(name) > 1:
            raise ModelError(f"duplicate key {name}")
    return dict(pairs)


def _command_write(arguments):
    try:
        with open(arguments.json) as handle:
            data = json.load(handle, object_pairs_hook=_no_duplicates)
    except OSError as error:
        raise ModelError(f"{arguments.json}: {error.strerror}") from None
    except ValueError as error:
        raise ModelError(f"{arguments.json}: not JSON: {error}") from None
    except ModelError as error:
        raise ModelError(f"{arguments.json}: {error}") from None
    if not isinstance(data, dict):
        raise ModelError(f"{arguments.json}: not a JSON object")
    values = dict(data)
    comment = values.pop("comment", [])
    if isinstance(comment, str):
        comment = [comment]
    if not isinstance(comment, list):
        raise ModelError(f"{arguments.json}: comment must be a list of lines")
    check_params(values, arguments.json)
    write_params(arguments.out, values, comment)
    return []


def _command_summary(arguments):
    figures = summary(*read_edges(arguments.edges))
    return [("f_mhz", f"{figures['frequency_hz'] * 1e-6:.9g}"),
            ("duty_pct", f"{figures['duty'] * 100:.6f}"),
            ("periods", str(figures["periods"]))]


def _command_compare(arguments):
    try:
        f_model, f_transistor = float(arguments.f_model), float(arguments.f_transistor)
    except ValueError:
        raise ModelError("frequencies must be numbers") from None
    return [(arguments.name, f"{error_pct(f_model, f_transistor):.6g}")]


def _command_accumulated(arguments):
    try:
        lags = [int(text) for text in arguments.lags.split(",")]
    except ValueError:
        raise ModelError(f"lags must be integers separated by commas: {arguments.lags}") from None
    rises, _ = read_edges(arguments.edges)
    figures = accumulated_jitter(rises, lags)
    return [(f"accumulated_{lag}_ps", f"{figures[lag] * 1e12:.6g}") for lag in lags]


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Parameter files, edges and figures of the jujrc SystemVerilog model")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("write-params", help="write a parameter file from JSON")
    command.add_argument("--json", required=True, help="JSON object of keys, values and comment")
    command.add_argument("--out", required=True, help="parameter file to write")
    command.set_defaults(run=_command_write)

    command = commands.add_parser("summary", help="frequency, duty and periods of an edges file")
    command.add_argument("edges")
    command.set_defaults(run=_command_summary)

    command = commands.add_parser("compare", help="frequency error of the model, %%")
    command.add_argument("f_model", metavar="F_MODEL_HZ")
    command.add_argument("f_transistor", metavar="F_TRANSISTOR_HZ")
    command.add_argument("--name", default="error_pct")
    command.set_defaults(run=_command_compare)

    command = commands.add_parser("accumulated", help="accumulated jitter of an edges file, ps")
    command.add_argument("edges")
    command.add_argument("--lags", required=True, help="lags in periods, e.g. 10000,100000")
    command.set_defaults(run=_command_accumulated)

    arguments = parser.parse_args(argv)
    try:
        lines = arguments.run(arguments)
    except ModelError as error:
        print(f"jujrc.model {arguments.command} failed: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
