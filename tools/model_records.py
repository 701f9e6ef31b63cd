#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_records.py  trim, jitter and drift records of the model
# ------------------------------------------------------------------------------

import argparse
import collections
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
from jujrc import model  # noqa: E402

IMAGE = ROOT / "build" / "model" / "jujrc_model_run.vvp"
RANGE_LEVELS = {"low": 0, "high": 1}
RUN_FIGURES = ("model_f_hz", "model_duty_pct", "model_periods", "model_span_s")
END_FIGURES = ("f_transistor_low_mhz", "f_transistor_high_mhz", "f_model_low_mhz",
               "f_model_high_mhz", "error_low_pct", "error_high_pct", "code")

SWEEP_PERIODS   = 20
NOMINAL_PERIODS = 1000
LAGS            = (10_000, 30_000, 100_000, 300_000, 1_000_000)
SEEDS           = tuple(range(1, 21))
JOBS            = 3

FIGURE_SIZE = (8, 4)
DPI         = 100

ParameterSet = collections.namedtuple("ParameterSet", "path corner values")
Run = collections.namedtuple("Run", "params range_name code periods seed")


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def run_model(image, run):
    """Figures printed by one run of the model; a seed of None turns the jitter off."""
    arguments = ["vvp", "-n", str(image), f"+params={run.params}",
                 f"+range={RANGE_LEVELS[run.range_name]}", f"+code={run.code}",
                 f"+periods={run.periods}"]
    arguments.append("+nojitter" if run.seed is None else f"+seed={run.seed}")
    where = (f"model run of {run.params}, {run.range_name} range, code {run.code}, "
             f"{run.periods} periods, " + ("no jitter" if run.seed is None else f"seed {run.seed}"))
    try:
        result = subprocess.run(arguments, capture_output=True, text=True)
    except OSError as error:
        raise model.ModelError(f"{where}: vvp: {error.strerror}") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^(ERROR|FATAL)\b", output, re.MULTILINE):
        tail = " / ".join(output.strip().splitlines()[-3:])
        raise model.ModelError(f"{where}: vvp ended with status {result.returncode}: {tail}")
    figures = model.figures_of(output, RUN_FIGURES, where)
    if figures["model_periods"] != run.periods:
        raise model.ModelError(f"{where}: ran {figures['model_periods']:g} periods")
    return figures


def run_all(image, runs, jobs):
    """Figures of every run, in the order of the runs. The longest runs start first."""
    results = [None] * len(runs)
    order = sorted(range(len(runs)), key=lambda index: -runs[index].periods)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=jobs)
    try:
        futures = {pool.submit(run_model, image, runs[index]): index for index in order}
        for future in concurrent.futures.as_completed(futures):
            results[futures[future]] = future.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)
    return results


def load(paths, unique=True):
    """Parameter sets of the files; with unique, two files may not name one corner."""
    sets = []
    for path in paths:
        path = os.path.abspath(path)
        sets.append(ParameterSet(path, model.corner_name(path), model.read_params(path)))
    if unique:
        corners = [entry.corner for entry in sets]
        for corner in corners:
            if corners.count(corner) > 1:
                raise model.ModelError(f"two parameter files name corner {corner}")
    return sets


# ------------------------------------------------------------------------------
# Text and plots
# ------------------------------------------------------------------------------

def table(headers, rows):
    """Markdown table with its columns aligned."""
    cells = [list(headers)] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(headers))]
    lines = ["| " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |"
             for row in cells]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return "\n".join(lines)


def paragraph(text):
    return " ".join(text.split())


def write_text(path, sections):
    text = "\n\n".join(sections) + "\n"
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    try:
        with open(path, "w") as handle:
            handle.write(text)
    except OSError as error:
        raise model.ModelError(f"{path}: {error.strerror}") from None
    print(text, end="", flush=True)


def save_figure(figure, path):
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    figure.tight_layout()
    try:
        figure.savefig(path, dpi=DPI)
    except OSError as error:
        raise model.ModelError(f"{path}: {error.strerror}") from None
    finally:
        plt.close(figure)


def style(axis, title, xlabel, ylabel):
    axis.set_title(title, fontsize=9)
    axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)


def mhz(frequency):
    return f"{frequency * 1e-6:.4f}"


# ------------------------------------------------------------------------------
# Trim sweeps
# ------------------------------------------------------------------------------

def command_trim(arguments):
    sets = load(arguments.params)
    runs = [Run(entry.path, range_name, code, SWEEP_PERIODS, None)
            for entry in sets for range_name in model.RANGES for code in range(model.CODES)]
    results = iter(run_all(arguments.vvp, runs, arguments.jobs))
    sweeps = {}
    for entry in sets:
        for range_name in model.RANGES:
            sweeps[entry.corner, range_name] = [next(results)["model_f_hz"]
                                                for _ in range(model.CODES)]

    rows = []
    for entry in sets:
        for range_name in model.RANGES:
            target = model.TARGETS_HZ[range_name]
            record = model.trim_record(sweeps[entry.corner, range_name], target)
            rows.append([entry.corner, range_name, f"{entry.values['temp_c']:g}",
                         f"{entry.values['vdd_v']:g}", entry.values["code"],
                         *(mhz(record["frequency_hz"][code]) for code in (0, 16, 31)),
                         f"{record['max_step_pct']:.3f}", record["max_step_code"],
                         "yes" if record["monotonic"] else "no",
                         f"{target * 1e-6:g}", record["code"], f"{record['error_pct']:+.3f}",
                         "yes" if record["inside"] else "no"])
    summary = table(["corner", "range", "temp (C)", "vdd (V)", "file code", "code 0 (MHz)",
                     "code 16 (MHz)", "code 31 (MHz)", "largest step (%)", "from code",
                     "monotonic", "target (MHz)", "nearest code", "error (%)", "target inside"],
                    rows)
    columns = [(entry.corner, range_name) for range_name in model.RANGES for entry in sets]
    every_code = table(["code"] + [f"{corner} {range_name}" for corner, range_name in columns],
                       [[code] + [mhz(sweeps[column][code]) for column in columns]
                        for code in range(model.CODES)])
    write_text(arguments.out_text, [
        "# Trim sweeps of the jujrc model",
        paragraph(f"""The model was run with the jitter off for {SWEEP_PERIODS} periods at
            every code of both ranges, from the parameter file of each corner. Each code's
            charging current was measured at that code. td and tg were measured at codes
            0, 16 and 31 and are interpolated linearly in 1/I between them, and so is the
            effective ramp capacitance. The largest
            step is between the code given and the next one, in % of the lower code's
            frequency. The error is that of the nearest code against the target."""),
        "The figures of each sweep are given below.",
        summary,
        "The frequency (MHz) at every code is given below.",
        every_code])

    figure, axes = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    for axis, range_name in zip(axes, model.RANGES):
        for entry in sets:
            axis.plot(range(model.CODES), [f * 1e-6 for f in sweeps[entry.corner, range_name]],
                      marker=".", markersize=3, linewidth=1, label=entry.corner)
        axis.axhline(model.TARGETS_HZ[range_name] * 1e-6, color="black", linestyle="--",
                     linewidth=0.8, label="target")
        style(axis, f"jujrc model, {range_name} range", "trim code", "frequency (MHz)")
    save_figure(figure, arguments.out_png)


# ------------------------------------------------------------------------------
# Accumulated jitter
# ------------------------------------------------------------------------------

def command_accumulated(arguments):
    sets = load(arguments.params)
    runs = []
    for entry in sets:
        code = entry.values["code"]
        for range_name in model.RANGES:
            runs.append(Run(entry.path, range_name, code, NOMINAL_PERIODS, None))
            runs += [Run(entry.path, range_name, code, lag, seed) for lag in LAGS for seed in SEEDS]
    print(f"model_records: {len(runs)} model runs, {arguments.jobs} at once", file=sys.stderr)
    results = iter(run_all(arguments.vvp, runs, arguments.jobs))

    lines = {}
    rows = []
    for entry in sets:
        for range_name in model.RANGES:
            period = next(results)["model_span_s"] / NOMINAL_PERIODS
            sigma = model.period_jitter(entry.values, range_name)
            points = []
            for lag in LAGS:
                spans = [next(results)["model_span_s"] for _ in SEEDS]
                figures = model.deviation_figures(spans, lag * period)
                expected = math.sqrt(lag) * sigma
                points.append((lag, figures["rms"], expected))
                rows.append([entry.corner, range_name, entry.values["code"],
                             f"{period * 1e9:.4f}", f"{sigma * 1e12:.2f}", lag, figures["count"],
                             f"{figures['rms'] * 1e9:.3f}", f"{figures['mean'] * 1e9:+.3f}",
                             f"{expected * 1e9:.3f}", f"{figures['rms'] / expected:.3f}"])
            lines[entry.corner, range_name] = points

    write_text(arguments.out_text, [
        "# Accumulated jitter of the jujrc model",
        paragraph(f"""Each corner and range was run at the parameter file's code. The
            nominal period is that of a run of {NOMINAL_PERIODS} periods with the jitter off.
            For each lag N and each seed 1 to {len(SEEDS)}, one run of N periods gives the
            time from the first rising clk edge to the rising edge N periods later, and the
            accumulated jitter is the rms over the seeds of that time less N nominal periods.
            The expectation is sqrt(N) times the period jitter of the file's terms, in which
            the two source terms add linearly because the model draws one source deviate a
            period for both halves."""),
        paragraph(f"""The model draws white deviates for every half. They carry the
            steady-state estimate from .noise, with no credit taken for switched biasing and
            no flicker correlation from one period to the next, so the record grows as sqrt(N)
            by construction. It checks the model's generator and bookkeeping, not the silicon.
            With {len(SEEDS)} seeds the rms has a standard error of about
            {100 / math.sqrt(2 * len(SEEDS)):.0f} %. The runs of one seed share their first
            periods at every lag, so the points of one line are not independent. Both ranges
            and every corner draw the same deviates for a seed, so their ratios move
            together."""),
        "The accumulated jitter of each corner, range and lag is given below.",
        table(["corner", "range", "code", "period (ns)", "period jitter (ps)", "N (periods)",
               "seeds", "rms (ns)", "mean (ns)", "expected (ns)", "ratio"], rows)])

    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for (corner, range_name), points in lines.items():
        lags = [lag for lag, _, _ in points]
        drawn = axis.loglog(lags, [rms * 1e9 for _, rms, _ in points], marker="o", markersize=3,
                            linewidth=1, label=f"{corner}, {range_name} range")
        axis.loglog(lags, [expected * 1e9 for _, _, expected in points], linestyle="--",
                    linewidth=0.8, color=drawn[0].get_color())
    axis.plot([], [], linestyle="--", linewidth=0.8, color="black", label="sqrt(N) expectation")
    style(axis, "jujrc model, accumulated jitter", "N (periods)", "rms accumulated jitter (ns)")
    save_figure(figure, arguments.out_png)


# ------------------------------------------------------------------------------
# Supply and temperature drift
# ------------------------------------------------------------------------------

def read_end(path, code):
    """Figures of a transistor comparison log, with the temperature and supply of
    the parameter file beside it."""
    figures = model.read_figures(path, END_FIGURES)
    if figures["code"] != code:
        raise model.ModelError(f"{path}: the bench ran at code {figures['code']:g}, "
                               f"the drift set at code {code}")
    values = model.read_params(os.path.join(os.path.dirname(os.path.abspath(path)),
                                            "jujrc.params"))
    return figures, values


def command_drift(arguments):
    code = arguments.code
    if not 0 <= code < model.CODES:
        raise model.ModelError(f"code must be 0 to {model.CODES - 1}, got {code}")
    sets = load(arguments.params, unique=False)
    ends = [(os.path.abspath(path), *read_end(path, code)) for path in arguments.ends]
    runs = [Run(entry.path, range_name, code, SWEEP_PERIODS, None)
            for entry in sets for range_name in model.RANGES]
    results = iter(run_all(arguments.vvp, runs, arguments.jobs))
    frequency = {(entry.path, range_name): next(results)["model_f_hz"]
                 for entry in sets for range_name in model.RANGES}

    points = [(entry.values["temp_c"], entry.values["vdd_v"]) for entry in sets]
    drift = {range_name: model.drift_table([(temp, vdd, frequency[entry.path, range_name])
                                            for (temp, vdd), entry in zip(points, sets)])
             for range_name in model.RANGES}

    # both tables hold the same points in the same order
    rows = []
    for low, high in zip(drift["low"]["rows"], drift["high"]["rows"]):
        entry = sets[model.find_point(points, low[0], low[1])]
        rows.append([entry.corner, f"{low[0]:g}", f"{low[1]:g}", entry.values["code"],
                     mhz(low[2]), f"{low[3]:+.3f}", mhz(high[2]), f"{high[3]:+.3f}"])
    worst = [f"{range_name} range {drift[range_name]['worst'][3]:+.3f} % at "
             f"{drift[range_name]['worst'][0]:g} C and {drift[range_name]['worst'][1]:g} V"
             for range_name in model.RANGES]

    end_rows = []
    for path, figures, values in ends:
        try:
            entry = sets[model.find_point(points, values["temp_c"], values["vdd_v"])]
        except model.ModelError as error:
            raise model.ModelError(f"{path}: no drift point for this end: {error}") from None
        row = [os.path.basename(os.path.dirname(path)), f"{values['temp_c']:g}",
               f"{values['vdd_v']:g}"]
        for range_name in model.RANGES:
            transistor = figures[f"f_transistor_{range_name}_mhz"] * 1e6
            drift_model = frequency[entry.path, range_name]
            row += [mhz(transistor), mhz(figures[f"f_model_{range_name}_mhz"] * 1e6),
                    mhz(drift_model), f"{100 * (drift_model / transistor - 1):+.3f}"]
        end_rows.append(row)

    sections = [
        "# Supply and temperature drift of the jujrc model",
        paragraph(f"""The trim code is held at {code}, as it is after trimming at
            {model.NOMINAL_TEMP_C:g} C and {model.NOMINAL_VDD_V:g} V, and the model is run with
            the jitter off for {SWEEP_PERIODS} periods from the parameter file of each point.
            The drift is against the point at {model.NOMINAL_TEMP_C:g} C and
            {model.NOMINAL_VDD_V:g} V. The ramp capacitance, td and tg of a file were measured
            at the file's code."""),
        "The frequency and drift of each point are given below.",
        table(["corner", "temp (C)", "vdd (V)", "file code", "low (MHz)", "low drift (%)",
               "high (MHz)", "high drift (%)"], rows),
        f"The largest drift is {worst[0]}, and {worst[1]}."]
    if end_rows:
        sections += [
            paragraph("""The model of the drift set is compared below with the whole
                transistor oscillator at the ends of the range. The bench's own model
                frequency is given beside it, and the error is that of the drift set's model
                against the transistors."""),
            table(["end", "temp (C)", "vdd (V)", "low transistor (MHz)", "low bench model (MHz)",
                   "low model (MHz)", "low error (%)", "high transistor (MHz)",
                   "high bench model (MHz)", "high model (MHz)", "high error (%)"], end_rows)]
    write_text(arguments.out_text, sections)

    figure, axes = plt.subplots(1, 2, figsize=FIGURE_SIZE)
    for axis, range_name in zip(axes, model.RANGES):
        rows_of = drift[range_name]["rows"]
        for supply in sorted({vdd for _, vdd, _, _ in rows_of}):
            line = [(temp, value) for temp, vdd, _, value in rows_of if vdd == supply]
            axis.plot([temp for temp, _ in line], [value for _, value in line], marker="o",
                      markersize=3, linewidth=1, label=f"{supply:g} V")
        style(axis, f"jujrc model, {range_name} range, code {code}", "temperature (C)",
              f"drift from {model.NOMINAL_TEMP_C:g} C, {model.NOMINAL_VDD_V:g} V (%)")
    save_figure(figure, arguments.out_png)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def positive_integer(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not an integer: {text}") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1: {text}")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="Records of the jujrc model outside CI")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, run, text in (("trim", command_trim, "frequency at every trim code"),
                            ("accumulated", command_accumulated, "accumulated jitter over 20 seeds"),
                            ("drift", command_drift, "frequency drift over supply and temperature")):
        command = commands.add_parser(name, help=text)
        command.add_argument("params", nargs="+", metavar="PARAMS", help="parameter files")
        command.add_argument("--out-text", required=True)
        command.add_argument("--out-png", required=True)
        command.add_argument("--jobs", type=positive_integer, default=JOBS,
                             help=f"model runs at once (default {JOBS})")
        command.add_argument("--vvp", default=str(IMAGE),
                             help="compiled model run top (default: the one of make model-test)")
        command.set_defaults(run=run)
        if name == "drift":
            command.add_argument("--code", type=int, required=True, help="trim code held")
            command.add_argument("--ends", nargs="+", default=[], metavar="LOG",
                                 help="command.log files of the model bench at the range ends")

    arguments = parser.parse_args(argv)
    start = time.monotonic()
    try:
        if not os.path.isfile(arguments.vvp):
            raise model.ModelError(f"{arguments.vvp}: no compiled model (make model-test)")
        arguments.run(arguments)
    except model.ModelError as error:
        print(f"model_records {arguments.command} failed: {error}", file=sys.stderr)
        return 1
    print(f"model_records {arguments.command}: {time.monotonic() - start:.0f} s", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
