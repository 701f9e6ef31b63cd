# ------------------------------------------------------------------------------
# test_clock.py  known answers for the clock measurements
# ------------------------------------------------------------------------------

import pathlib

import pytest

from jujrc import clock

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SUPPLY = 1.8


def square(lengths, duty=0.5, edge=1e-9, start=1e-6):
    """Time and value lists of a trapezoid clock with the given period lengths."""
    time, value = [0.0], [0.0]
    t = start
    for length in lengths:
        high = duty * length
        for t_point, v_point in ((t, 0.0), (t + edge, SUPPLY),
                                 (t + high, SUPPLY), (t + high + edge, 0.0)):
            if t_point > time[-1]:
                time.append(t_point)
                value.append(v_point)
        t += length
    for t_point, v_point in ((t, 0.0), (t + edge, SUPPLY), (t + 2 * edge, SUPPLY)):
        time.append(t_point)
        value.append(v_point)
    return time, value


def measure(time, value):
    return clock.edges(time, value, SUPPLY)


# ------------------------------------------------------------------------------
# Edges and periods
# ------------------------------------------------------------------------------

def test_period_and_duty_are_known():
    rises, falls = measure(*square([500e-9] * 20, duty=0.3))
    runs = clock.periods(rises, falls)
    assert len(runs) == 20
    assert all(length == pytest.approx(500e-9, rel=1e-9) for _, length, _ in runs)
    assert all(duty == pytest.approx(0.3, rel=1e-6) for _, _, duty in runs)


def test_edge_duration_is_ten_to_ninety():
    rises, falls = measure(*square([500e-9] * 4, edge=1.5e-9))
    assert rises[0][1] == pytest.approx(0.8 * 1.5e-9, rel=1e-6)
    assert falls[0][1] == pytest.approx(0.8 * 1.5e-9, rel=1e-6)


def test_all_clean_when_regular():
    rises, falls = measure(*square([500e-9] * 20))
    clean, mean = clock.clean_periods(rises, falls)
    assert clean == 16
    assert mean == pytest.approx(500e-9, rel=1e-9)


def test_slow_edges_are_not_clean():
    rises, falls = measure(*square([500e-9] * 20, edge=3e-9))
    assert clock.clean_periods(rises, falls)[0] == 0


def test_long_period_is_not_clean():
    lengths = [500e-9] * 20
    lengths[-5] = 550e-9
    rises, falls = measure(*square(lengths))
    assert clock.clean_periods(rises, falls)[0] == 15


def test_too_few_periods_fail():
    rises, falls = measure(*square([500e-9] * 8))
    with pytest.raises(clock.ClockError):
        clock.clean_periods(rises, falls)


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def test_first_valid_edge_after_short_periods():
    lengths = [400e-9] * 5 + [500e-9] * 20
    time, value = square(lengths, start=1e-6)
    rises, falls = measure(time, value)
    delay, settled = clock.first_valid(rises, falls, enable=0.5e-6, tolerance=0.05)
    assert settled == pytest.approx(500e-9, rel=1e-9)
    assert delay == pytest.approx(1e-6 + 5 * 400e-9 + 0.5e-9 - 0.5e-6, rel=1e-6)


def test_bad_duty_is_not_valid():
    rises, falls = measure(*square([500e-9] * 20, duty=0.4))
    with pytest.raises(clock.ClockError):
        clock.first_valid(rises, falls, enable=0.0, tolerance=0.05)


def test_swapped_clock_gives_the_other_duty():
    time, value = square([500e-9] * 20, duty=0.3)
    inverted = [SUPPLY - v for v in value]
    rises, falls = measure(time, inverted)
    duties = [duty for _, _, duty in clock.periods(rises, falls)]
    assert duties[3] == pytest.approx(0.7, rel=1e-6)


def test_lowest_in_either_order():
    assert clock.lowest([16, 12]) == 12
    assert clock.lowest([12, 16]) == 12


def test_mean_over_whole_periods():
    time, value = square([500e-9] * 20, duty=0.25)
    rises, _ = measure(time, value)
    mean = clock.mean_over_periods(time, value, rises, 10)
    assert mean == pytest.approx(0.25 * SUPPLY, rel=1e-3)


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_waveform_file_is_read(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 0 1\n1e-9 1.8 2\n")
    time, columns = clock.read_waveform(str(path), ["clk", "idd"])
    assert time == [0.0, 1e-9]
    assert columns["idd"] == [1.0, 2.0]


@pytest.mark.parametrize("name", ["wave_missing.txt", "wave_garbled.txt", "noise_empty.txt"])
def test_bad_waveform_file_fails(name):
    with pytest.raises(clock.ClockError):
        clock.read_waveform(str(CASES / name), ["clk"])


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def test_settling_time_of_an_exponential():
    import math
    time = [k * 1e-9 for k in range(20001)]
    values = [0.3 * (1 - math.exp(-(t - 1e-6) / 1e-6)) if t > 1e-6 else 0.0 for t in time]
    settle = clock.settling_time(time, values, 0.5e-6, 0.01)
    assert settle == pytest.approx(0.5e-6 + 1e-6 * math.log(100), rel=1e-3)


def test_late_excursion_counts():
    time = [k * 1e-8 for k in range(1001)]
    values = [1.0] * 1001
    values[500] = 1.5
    assert clock.settling_time(time, values, 0.0, 0.01) == pytest.approx(5.01e-6, rel=1e-9)


def test_never_settling_fails():
    time = [k * 1e-8 for k in range(1001)]
    values = [float(k % 2) + 1 for k in range(1001)]
    with pytest.raises(clock.ClockError):
        clock.settling_time(time, values, 0.0, 0.01)
