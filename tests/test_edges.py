# ------------------------------------------------------------------------------
# test_edges.py  known answers for the edge figures
# ------------------------------------------------------------------------------

import bisect
import os
import pathlib
import shutil
import subprocess
import sys

import pytest

from jujrc import clock, edges

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
POST = ROOT / "benches" / "edges_post.py"

SUPPLY     = 1.8
EDGE       = 1e-9
EN_RISE    = 1e-6
FIRST_RISE = 3e-6
CHANGE_AT  = -10e-9
TAIL       = 1e-6

LOW16  = (0, 16)
LOW15  = (0, 15)
HIGH16 = (1, 16)

FIGURES = ["fast_low_pct", "fast_high_pct", "short_pulse_pct", "first_edge_us", "park_ns", "periods"]


# ------------------------------------------------------------------------------
# Synthetic records
# ------------------------------------------------------------------------------

def cycles(setting, length, count=1, high=None, change_at=CHANGE_AT):
    """clk cycles of one setting; a change to it lands change_at from its first rise."""
    return setting, length, count, length / 2 if high is None else high, change_at


def stretch(runs, en_rise=EN_RISE, first_rise=FIRST_RISE, ending=None, stagger=0.0):
    """clk crossings, en crossings and setting changes of one en-high stretch.

    With no ending en falls 10 ns into the last low phase. An ending (into,
    after) adds one more rise, lets en fall into after it and clk fall after
    that; after None leaves clk high.
    """
    clk, changes = [], []
    setting = runs[0][0]
    rise = first_rise
    for new, length, count, high, change_at in runs:
        if new != setting:
            changes.append((rise + change_at, new, stagger))
            setting = new
        for _ in range(count):
            clk += [rise, rise + high]
            rise += length
    if ending is None:
        fall = clk[-1] + 10e-9
    else:
        into, after = ending
        fall = rise + into
        clk += [rise] if after is None else [rise, fall + after]
    return {"clk": clk, "en": [en_rise, fall], "changes": changes, "start": runs[0][0]}


def bits(setting):
    code = setting[1]
    states = {"range": setting[0]}
    for k, name in enumerate(edges.TRIM_PINS):
        states[name] = code >> (4 - k) & 1
    return states


def steps(crossings, start):
    """Breakpoints of a 0/1 step signal with 1 ns edges centred on its crossings."""
    value = 1.0 if start else 0.0
    points = [(0.0, value)]
    for t in crossings:
        other = 1.0 - value
        points += [(t - EDGE / 2, value), (t + EDGE / 2, other)]
        value = other
    return points


def level_at(points, t):
    times = [p for p, _ in points]
    k = bisect.bisect_right(times, t)
    if k == len(points):
        return points[-1][1]
    (t0, v0), (t1, v1) = points[k - 1], points[k]
    return v0 + (v1 - v0) * (t - t0) / (t1 - t0)


def waveform(*parts, tail=TAIL, bumps=(), supply=None, en_tied=False, extra_clk=()):
    """time and columns of en-high stretches in turn, at every breakpoint.

    bumps are (time, peak) clk excursions of 1 ns up and 1 ns down, in shares
    of the supply; supply gives vdd breakpoints, which scale every pin and clk;
    en_tied holds en high from the start instead of its first rise.
    """
    clk, en, changes = [], [], []
    setting = parts[0]["start"]
    for part in parts:
        if part["start"] != setting:
            changes.append((part["en"][0] - 100e-9, part["start"], 0.0))
        clk += part["clk"]
        en += part["en"]
        changes += part["changes"]
        setting = changes[-1][1] if changes else setting
    clk = sorted(clk + list(extra_clk))
    stop = en[-1] + tail

    crossings = {name: [] for name in edges.SETTING_PINS}
    state = bits(parts[0]["start"])
    for t, new_setting, stagger in changes:
        new = bits(new_setting)
        moved = [name for name in edges.SETTING_PINS if new[name] != state[name]]
        for k, name in enumerate(moved):
            crossings[name].append(t + k * stagger)
        state = new

    clk_points = steps(clk, False)
    for t, peak in bumps:
        base = level_at(clk_points, t)
        clk_points += [(t - EDGE, base), (t, peak), (t + EDGE, base)]
    clk_points.sort()

    signals = {"clk": clk_points, "en": steps(en[1:], True) if en_tied else steps(en, False)}
    start = bits(parts[0]["start"])
    for name in edges.SETTING_PINS:
        signals[name] = steps(sorted(crossings[name]), start[name])
    supply = supply or [(0.0, SUPPLY)]

    time = sorted({0.0, stop} | {t for points in list(signals.values()) + [supply]
                                 for t, _ in points if t <= stop})
    columns = {"vdd": [level_at(supply, t) for t in time]}
    for name, points in signals.items():
        columns[name] = [level_at(points, t) * vdd for t, vdd in zip(time, columns["vdd"])]
    return time, columns


def write_record(path, time, columns):
    with open(path, "w") as handle:
        for k, t in enumerate(time):
            values = " ".join(f"{columns[name][k]:.9e}" for name in edges.NAMES)
            handle.write(f" {t:.15e} {values}\n")


def clean_runs():
    return [cycles(LOW16, 500e-9, 10), cycles(LOW15, 520e-9, 8),
            cycles(LOW16, 500e-9, 6), cycles(HIGH16, 62.5e-9, 12)]


def measure(*parts, **options):
    return edges.figures(*waveform(*parts, **options))


# ------------------------------------------------------------------------------
# Clean sequence
# ------------------------------------------------------------------------------

def test_clean_sequence():
    figures = measure(stretch(clean_runs()))
    assert list(figures) == FIGURES
    assert figures["fast_low_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["fast_high_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["short_pulse_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["first_edge_us"] == pytest.approx(2.0, abs=1e-3)
    assert figures["park_ns"] == pytest.approx(0.0, abs=1e-3)
    assert figures["periods"] == 2 * (36 - 1)


def test_settled_periods_of_the_clean_sequence():
    time, columns = waveform(stretch(clean_runs()))
    pins = edges.read_pins(time, columns, SUPPLY)
    stretches = edges.enable_stretches(pins["en"])
    changes = edges.setting_changes(pins)
    rises = clock.crossings(time, columns["clk"], 0.5 * SUPPLY, True)
    settled = edges.settled_periods(stretches, changes, pins, rises)
    assert sorted(settled) == [LOW15, LOW16, HIGH16]
    assert settled[LOW16] == pytest.approx(500e-9, rel=1e-9)
    assert settled[LOW15] == pytest.approx(520e-9, rel=1e-9)
    assert settled[HIGH16] == pytest.approx(62.5e-9, rel=1e-9)


def test_park_after_a_high_pulse():
    # en falls 10 ns into a 31.25 ns high pulse that runs to its end
    runs = [cycles(LOW16, 500e-9, 10), cycles(HIGH16, 62.5e-9, 12)]
    figures = measure(stretch(runs, ending=(10e-9, 21.25e-9)))
    assert figures["park_ns"] == pytest.approx(21.25, abs=1e-3)
    assert figures["short_pulse_pct"] == pytest.approx(50.0, abs=0.01)


def extra_cycles(part, *crossings):
    """clk crossings after the en fall of part, from offsets to it."""
    return [part["en"][1] + offset for offset in crossings]


def test_park_after_two_more_cycles():
    # en falls 10 ns into a low phase and clk runs two more cycles
    part = stretch([cycles(LOW16, 500e-9, 10), cycles(HIGH16, 62.5e-9, 12)])
    more = extra_cycles(part, 21.25e-9, 52.5e-9, 83.75e-9, 115e-9)
    figures = measure(part, extra_clk=more)
    assert figures["park_ns"] == pytest.approx(115.0, abs=1e-3)
    assert figures["short_pulse_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["periods"] == 2 * (22 - 1)


def test_pulse_across_the_en_fall_is_judged():
    # the low pulse from the last fall to a rise 5 ns after the en fall is 15 ns
    part = stretch([cycles(LOW16, 500e-9, 10), cycles(HIGH16, 62.5e-9, 12)])
    figures = measure(part, extra_clk=extra_cycles(part, 5e-9, 36.25e-9))
    assert figures["short_pulse_pct"] == pytest.approx(100 * 15 / 62.5, abs=0.01)
    assert figures["park_ns"] == pytest.approx(36.25, abs=1e-3)


def test_supply_ramp_with_en_tied_high():
    # en, range and trim4 follow vdd, so en crosses 0.9 V at 0.6 us
    ramp = [(0.0, 0.0), (0.1e-6, 0.0), (1.1e-6, SUPPLY)]
    runs = [cycles(HIGH16, 62.5e-9, 12), cycles(LOW16, 500e-9, 10)]
    part = stretch(runs, en_rise=None)
    figures = measure(part, supply=ramp, en_tied=True)
    assert figures["first_edge_us"] == pytest.approx(3.0 - 0.6, abs=1e-3)
    assert figures["short_pulse_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["fast_low_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["fast_high_pct"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("when, expected", [(0.4e-6, 50.0), (0.9e-6, 0.0)])
def test_excursion_during_the_ramp(when, expected):
    # before en crosses half supply the window has not started
    ramp = [(0.0, 0.0), (0.1e-6, 0.0), (1.1e-6, SUPPLY)]
    runs = [cycles(HIGH16, 62.5e-9, 12), cycles(LOW16, 500e-9, 10)]
    figures = measure(stretch(runs, en_rise=None), supply=ramp, en_tied=True, bumps=[(when, 0.5)])
    assert figures["short_pulse_pct"] == pytest.approx(expected, abs=0.01)


# ------------------------------------------------------------------------------
# Runts, fast periods and short pulses
# ------------------------------------------------------------------------------

LOW_PHASE  = FIRST_RISE + 5 * 500e-9 + 375e-9
HIGH_PHASE = FIRST_RISE + 5 * 500e-9 + 125e-9


@pytest.mark.parametrize("when, peak", [
    (LOW_PHASE, 0.3),        # above 0.1 S in a low phase
    (HIGH_PHASE, 0.6),       # below 0.9 S in a high phase
    (LOW_PHASE, 0.7),        # high pulse that never reaches 0.9 S
    (HIGH_PHASE, 0.3),       # low pulse that never gets below 0.1 S
    (EN_RISE + 1e-6, 0.3),   # before the first rising edge
])
def test_runt_is_a_pulse_of_width_zero(when, peak):
    figures = measure(stretch(clean_runs()), bumps=[(when, peak)])
    assert figures["short_pulse_pct"] == 0.0


def test_small_excursion_is_no_runt():
    figures = measure(stretch(clean_runs()), bumps=[(LOW_PHASE, 0.05), (HIGH_PHASE, 0.95)])
    assert figures["short_pulse_pct"] == pytest.approx(50.0, abs=0.01)


def test_fast_first_period():
    runs = [cycles(LOW16, 450e-9)] + [cycles(LOW16, 500e-9, 9)] + clean_runs()[1:]
    figures = measure(stretch(runs))
    assert figures["fast_low_pct"] == pytest.approx(100 * (1 / 0.9 - 1), abs=0.01)
    assert figures["fast_high_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["short_pulse_pct"] == pytest.approx(45.0, abs=0.01)


def test_cut_last_pulse():
    # en falls 20 ns into a 250 ns high pulse and clk falls with it
    runs = [cycles(LOW16, 500e-9, 10), cycles(HIGH16, 62.5e-9, 12), cycles(LOW16, 500e-9, 6)]
    figures = measure(stretch(runs, ending=(20e-9, 0.0)))
    assert figures["short_pulse_pct"] == pytest.approx(4.0, abs=0.01)
    assert figures["park_ns"] == pytest.approx(0.0, abs=1e-3)
    assert figures["fast_low_pct"] == pytest.approx(0.0, abs=0.01)


def test_period_across_a_change_to_high_range():
    # a 50 ns period with the change 20 ns in: high range at its end, held to 62.5 ns
    runs = [cycles(LOW16, 500e-9, 10), cycles(HIGH16, 50e-9, high=25e-9, change_at=20e-9),
            cycles(HIGH16, 62.5e-9, 12)]
    figures = measure(stretch(runs))
    assert figures["fast_high_pct"] == pytest.approx(25.0, abs=0.01)
    assert figures["fast_low_pct"] == pytest.approx(0.0, abs=0.01)


def test_period_across_a_change_to_low_range():
    # a 60 ns period ending in the low range is still held to the high range's 62.5 ns
    runs = [cycles(HIGH16, 62.5e-9, 12), cycles(LOW16, 60e-9, high=31.25e-9, change_at=40e-9),
            cycles(LOW16, 500e-9, 10)]
    figures = measure(stretch(runs))
    assert figures["fast_low_pct"] == pytest.approx(100 * (62.5 / 60 - 1), abs=0.01)
    assert figures["fast_high_pct"] == pytest.approx(0.0, abs=0.01)


# ------------------------------------------------------------------------------
# Staggered trim bits
# ------------------------------------------------------------------------------

def staggered(stagger):
    runs = clean_runs()
    runs[1] = cycles(LOW15, 520e-9, 8, change_at=-30e-9)
    runs[2] = cycles(LOW16, 500e-9, 6, change_at=-30e-9)
    return waveform(stretch(runs, stagger=stagger))


def test_trim_bits_five_ns_apart_are_one_change():
    time, columns = staggered(5e-9)
    changes = edges.setting_changes(edges.read_pins(time, columns, SUPPLY))
    assert [(before, after) for _, _, before, after in changes] == [
        (LOW16, LOW15), (LOW15, LOW16), (LOW16, HIGH16)]
    spans = [last - first for first, last, _, _ in changes]
    assert spans == pytest.approx([20e-9, 20e-9, 0.0], abs=1e-12)

    figures = edges.figures(time, columns)
    assert figures["fast_low_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["short_pulse_pct"] == pytest.approx(50.0, abs=0.01)


def test_trim_bits_25_ns_apart_are_separate_changes():
    time, columns = staggered(25e-9)
    changes = edges.setting_changes(edges.read_pins(time, columns, SUPPLY))
    assert len(changes) == 5 + 5 + 1
    with pytest.raises(clock.ClockError, match="no settled segment"):
        edges.figures(time, columns)


# ------------------------------------------------------------------------------
# Worst of several, in either order
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(450e-9, 470e-9), (470e-9, 450e-9)])
def test_fastest_period_in_either_order(first, second):
    runs = [cycles(LOW16, 500e-9, 3), cycles(LOW16, first), cycles(LOW16, 500e-9, 2),
            cycles(LOW16, second), cycles(LOW16, 500e-9, 4)] + clean_runs()[1:]
    figures = measure(stretch(runs))
    assert figures["fast_low_pct"] == pytest.approx(100 * (500 / 450 - 1), abs=0.01)


@pytest.mark.parametrize("first, second", [(200e-9, 230e-9), (230e-9, 200e-9)])
def test_shortest_pulse_in_either_order(first, second):
    runs = [cycles(LOW16, 500e-9, 3), cycles(LOW16, 500e-9, high=first), cycles(LOW16, 500e-9, 2),
            cycles(LOW16, 500e-9, high=second), cycles(LOW16, 500e-9, 4)] + clean_runs()[1:]
    figures = measure(stretch(runs))
    assert figures["short_pulse_pct"] == pytest.approx(40.0, abs=0.01)


def two_stretches(delays):
    runs = [cycles(LOW16, 500e-9, 10), cycles(HIGH16, 62.5e-9, 12)]
    parts = []
    en_rise = EN_RISE
    for delay in delays:
        part = stretch(runs, en_rise=en_rise, first_rise=en_rise + 2e-6,
                       ending=(31.25e-9 - delay, delay))
        parts.append(part)
        en_rise = part["en"][1] + 1e-6
    return parts


@pytest.mark.parametrize("delays", [(21.25e-9, 5e-9), (5e-9, 21.25e-9)])
def test_longest_park_in_either_order(delays):
    figures = measure(*two_stretches(delays))
    assert figures["park_ns"] == pytest.approx(21.25, abs=1e-3)
    assert figures["first_edge_us"] == pytest.approx(2.0, abs=1e-3)
    assert figures["short_pulse_pct"] == pytest.approx(50.0, abs=0.01)


def test_en_low_stretch_is_not_a_period():
    # per stretch 23 rises and 22 falls before en falls; the park is after it
    figures = measure(*two_stretches((5e-9, 5e-9)))
    assert figures["periods"] == 2 * (22 + 21)


def withdrawn_disable(low_time):
    """The clean sequence with en low for low_time from 10 ns into the sixth
    last high pulse, a high-range pulse of 31.25 ns."""
    part = stretch(clean_runs())
    pulse = part["clk"][-12]
    part["en"] = [part["en"][0], pulse + 10e-9, pulse + 10e-9 + low_time, part["en"][1]]
    return part


def test_disable_withdrawn_inside_the_pulse_joins_the_windows():
    figures = measure(withdrawn_disable(10e-9))
    assert figures["fast_high_pct"] == pytest.approx(0.0, abs=0.01)
    assert figures["short_pulse_pct"] == pytest.approx(50.0, abs=0.01)
    assert figures["periods"] == 2 * (36 - 1)


def test_clock_running_through_an_en_low_longer_than_a_period_fails():
    with pytest.raises(clock.ClockError, match="not parked"):
        measure(withdrawn_disable(70e-9))


# ------------------------------------------------------------------------------
# Undecided records
# ------------------------------------------------------------------------------

def test_clk_running_after_en_falls_fails():
    part = stretch(clean_runs())
    fall = part["en"][1]
    more = [fall + 50e-9 + k * 31.25e-9 for k in range(40)]
    with pytest.raises(clock.ClockError, match="not parked"):
        measure(part, extra_clk=more)


def test_clk_high_after_en_falls_fails():
    runs = [cycles(LOW16, 500e-9, 10), cycles(HIGH16, 62.5e-9, 12)]
    with pytest.raises(clock.ClockError, match="not parked"):
        measure(stretch(runs, ending=(10e-9, None)))


def test_record_too_short_after_park_fails():
    with pytest.raises(clock.ClockError, match="not parked"):
        measure(stretch(clean_runs()), tail=150e-9)


def test_en_never_falling_fails():
    part = stretch(clean_runs())
    part["en"] = part["en"][:1]
    with pytest.raises(clock.ClockError, match="en never falls"):
        measure(part)


def test_en_high_at_the_start_fails():
    with pytest.raises(clock.ClockError, match="en is high at the start"):
        measure(stretch(clean_runs()), en_tied=True)


@pytest.mark.parametrize("count, settles", [(4, False), (5, True)])
def test_setting_needs_four_periods_held(count, settles):
    runs = clean_runs()
    runs[1] = cycles(LOW15, 520e-9, count)
    if settles:
        assert measure(stretch(runs))["fast_low_pct"] == pytest.approx(0.0, abs=0.01)
    else:
        with pytest.raises(clock.ClockError, match="low range code 15 has no settled segment"):
            measure(stretch(runs))


def test_one_range_only_fails():
    with pytest.raises(clock.ClockError, match="no high-range period"):
        measure(stretch([cycles(LOW16, 500e-9, 10)]))


def test_missing_column_fails():
    time, columns = waveform(stretch(clean_runs()))
    del columns["trim0"]
    with pytest.raises(clock.ClockError, match="no trim0 column"):
        edges.figures(time, columns)


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def run_post(folder):
    return subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)})


def test_post_prints_every_figure(tmp_path):
    write_record(tmp_path / "edges.txt", *waveform(stretch(clean_runs())))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == FIGURES
    assert float(printed["short_pulse_pct"]) == pytest.approx(50.0, abs=0.01)
    assert float(printed["first_edge_us"]) == pytest.approx(2.0, abs=1e-3)
    assert printed["periods"] == "70"


@pytest.mark.parametrize("case", [None, "edges_empty.txt", "edges_garbled.txt", "edges_short_row.txt"])
def test_post_fails_on_a_bad_file(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "edges.txt")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "edges figures failed" in result.stderr


def test_post_fails_on_an_undecided_record(tmp_path):
    write_record(tmp_path / "edges.txt", *waveform(stretch(clean_runs()), tail=150e-9))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "not parked" in result.stderr
