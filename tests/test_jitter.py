# ------------------------------------------------------------------------------
# test_jitter.py  known answers for the jitter estimator
# ------------------------------------------------------------------------------

import json
import math
import pathlib

import pytest

from jujrc import jitter

CASES = pathlib.Path(__file__).resolve().parent / "cases"
WHITE = str(CASES / "noise_white_10nv.txt")
SOURCE = str(CASES / "noise_white_1pa.txt")
FLICKER = str(CASES / "noise_flicker.txt")

FREQUENCY = 2e6
SLOPE = 2.4e6          # 2.4 mV/ns
DELAY = 5e-9
RAMP_TIME = 240e-9
CAPACITANCE = 2e-12


def half(name, crossings, comparator=WHITE, source=SOURCE):
    return {"name": name, "comparator_noise": comparator, "source_noise": source,
            "ramp_time_s": RAMP_TIME,
            "crossings": [{"slope_v_per_s": s, "delay_s": d} for s, d in crossings]}


def setup(halves):
    return {"frequency_hz": FREQUENCY, "temperature_c": 27.0,
            "capacitance_f": CAPACITANCE, "halves": halves}


# ------------------------------------------------------------------------------
# Bands with known answers
# ------------------------------------------------------------------------------

def test_white_band_is_density_squared_times_width():
    rows = jitter.read_density(WHITE)
    assert jitter.band_power(rows, 1e3, 1e6) == pytest.approx(1e-16 * (1e6 - 1e3), rel=1e-9)


def test_flicker_band_is_logarithmic():
    rows = jitter.read_density(FLICKER)
    assert jitter.band_power(rows, 10.0, 1e7) == pytest.approx(1e-12 * math.log(1e6), rel=1e-9)


def test_comparator_band_runs_to_half_the_inverse_delay():
    rows = jitter.read_density(WHITE)
    expected = 1e-8 * math.sqrt(1.0 / (2 * DELAY) - FREQUENCY / 1e4) / SLOPE
    assert jitter.comparator_term(rows, FREQUENCY, SLOPE, DELAY) == pytest.approx(expected, rel=1e-9)


def test_capacitor_term_is_kt_over_c():
    expected = math.sqrt(1.380649e-23 * 300.15 / CAPACITANCE) / SLOPE
    assert jitter.capacitor_term(CAPACITANCE, 27.0, SLOPE) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(18.96e-12, rel=1e-3)


def test_white_source_over_one_ramp():
    rows = jitter.read_density(SOURCE)
    expected = math.sqrt(1e-24 * RAMP_TIME / 2) / CAPACITANCE / SLOPE
    result = jitter.source_term(rows, FREQUENCY, SLOPE, RAMP_TIME, CAPACITANCE)
    assert result == pytest.approx(expected, rel=2e-3)


# ------------------------------------------------------------------------------
# Whole period
# ------------------------------------------------------------------------------

def test_known_ramp_and_noise_give_known_jitter():
    comparator = 1e-8 * math.sqrt(1.0 / (2 * DELAY) - FREQUENCY / 1e4) / SLOPE
    capacitor = math.sqrt(1.380649e-23 * 300.15 / CAPACITANCE) / SLOPE
    source = math.sqrt(1e-24 * RAMP_TIME / 2) / CAPACITANCE / SLOPE
    expected = math.sqrt(2 * (comparator ** 2 + capacitor ** 2) + (2 * source) ** 2)

    figures = jitter.estimate(setup([half("a", [(SLOPE, DELAY)]), half("b", [(SLOPE, DELAY)])]))
    assert figures["jitter_ps"] == pytest.approx(expected * 1e12, rel=2e-3)
    assert figures["comparator_a_ps"] == pytest.approx(comparator * 1e12, rel=1e-9)
    assert figures["source_b_ps"] == pytest.approx(source * 1e12, rel=2e-3)


def test_swapped_slope_fails():
    with pytest.raises(jitter.EstimateError):
        jitter.estimate(setup([half("a", [(-SLOPE, DELAY)]), half("b", [(SLOPE, DELAY)])]))


def test_zero_slope_fails():
    with pytest.raises(jitter.EstimateError):
        jitter.capacitor_term(CAPACITANCE, 27.0, 0.0)


def test_worst_crossing_is_picked_in_either_order():
    slow, fast = (SLOPE, DELAY), (2 * SLOPE, DELAY)
    first = jitter.estimate(setup([half("a", [slow, fast]), half("b", [fast])]))
    second = jitter.estimate(setup([half("a", [fast, slow]), half("b", [fast])]))
    alone = jitter.estimate(setup([half("a", [slow]), half("b", [fast])]))
    assert first["jitter_ps"] == pytest.approx(alone["jitter_ps"], rel=1e-12)
    assert second["jitter_ps"] == pytest.approx(alone["jitter_ps"], rel=1e-12)
    assert first["slope_a_mv_per_ns"] == pytest.approx(2.4)


def test_unequal_halves_in_either_order():
    slow, fast = (SLOPE, DELAY), (2 * SLOPE, DELAY)
    one = jitter.estimate(setup([half("a", [slow]), half("b", [fast])]))
    two = jitter.estimate(setup([half("a", [fast]), half("b", [slow])]))
    assert one["jitter_ps"] == pytest.approx(two["jitter_ps"], rel=1e-12)
    assert one["comparator_a_ps"] == pytest.approx(2 * one["comparator_b_ps"], rel=1e-9)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["noise_missing.txt", "noise_garbled.txt",
                                  "noise_empty.txt", "noise_falling.txt"])
def test_bad_noise_file_fails(name):
    with pytest.raises(jitter.EstimateError):
        jitter.read_density(str(CASES / name))


def test_bad_noise_file_fails_the_estimate():
    broken = half("a", [(SLOPE, DELAY)], comparator=str(CASES / "noise_garbled.txt"))
    with pytest.raises(jitter.EstimateError):
        jitter.estimate(setup([broken, half("b", [(SLOPE, DELAY)])]))


def test_band_with_no_points_fails():
    rows = jitter.read_density(WHITE)
    with pytest.raises(jitter.EstimateError):
        jitter.band_power(rows, 2e3, 3e3)


def test_band_beyond_the_data_fails():
    rows = jitter.read_density(FLICKER)
    with pytest.raises(jitter.EstimateError):
        jitter.band_power(rows, 1e3, 1e11)


def test_command_line(tmp_path, capsys):
    good = tmp_path / "good.json"
    good.write_text(json.dumps(setup([half("a", [(SLOPE, DELAY)]), half("b", [(SLOPE, DELAY)])])))
    assert jitter.main([str(good)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["jitter_ps"]) > 0

    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(setup([half("a", [(SLOPE, -DELAY)])])))
    assert jitter.main([str(bad)]) == 1
    assert "failed" in capsys.readouterr().err
