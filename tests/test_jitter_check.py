# ------------------------------------------------------------------------------
# test_jitter_check.py  known answers for the seeded-noise jitter check
# ------------------------------------------------------------------------------

import math
import pathlib
import random

import pytest

from jujrc import clock, jitter, jitter_check

CASES = pathlib.Path(__file__).resolve().parent / "cases"
ESTIMATE = str(CASES / "estimate_low_tt.txt")
ALTERNATING = str(CASES / "clk_alternating.txt")
REGULAR = str(CASES / "clk_regular.txt")
SETUP = str(CASES / "estimate_setup.json")
SUPPLY = 1.8

STEP = 1e-9
SAMPLES = 20000


def held(samples, step=STEP, transition=1e-3):
    """A sample-and-hold waveform, one value per step."""
    time, values = [], []
    for k, sample in enumerate(samples):
        time += [k * step, (k + 1 - transition) * step]
        values += [sample, sample]
    return time, values


def interpolated(samples, step=STEP):
    return [k * step for k in range(len(samples))], list(samples)


def gaussian(count=SAMPLES, seed=5):
    draw = random.Random(seed)
    return [draw.gauss(0.0, 1.0) for _ in range(count)]


# ------------------------------------------------------------------------------
# Source shape
# ------------------------------------------------------------------------------

def test_held_samples_keep_their_variance_and_band():
    result = jitter_check.source_statistics(*held(gaussian()), 0.0, 16 * STEP)
    assert result["variance"] == pytest.approx(1.0, rel=0.03)
    assert result["density"] == pytest.approx(2 * STEP, rel=0.1)
    assert result["band_hz"] == pytest.approx(1 / (2 * STEP), rel=0.1)


def test_interpolated_samples_lose_a_third_of_their_variance():
    result = jitter_check.source_statistics(*interpolated(gaussian()), 0.0, 16 * STEP)
    assert result["variance"] == pytest.approx(2 / 3, rel=0.03)
    assert result["density"] == pytest.approx(2 * STEP, rel=0.1)
    assert result["band_hz"] == pytest.approx(1 / (3 * STEP), rel=0.1)


def test_constant_offset_is_not_noise():
    time, values = held([0.5 + 0.1 * x for x in gaussian()])
    result = jitter_check.source_statistics(time, values, 0.0, 16 * STEP)
    assert result["mean"] == pytest.approx(0.5, abs=0.005)
    assert result["variance"] == pytest.approx(0.01, rel=0.03)


def test_short_record_fails():
    with pytest.raises(jitter_check.CheckError):
        jitter_check.source_statistics(*held(gaussian(500)), 0.0, 16 * STEP)


def test_silent_source_fails():
    with pytest.raises(jitter_check.CheckError):
        jitter_check.source_statistics(*held([0.0] * 4000), 0.0, 16 * STEP)


# ------------------------------------------------------------------------------
# Sizing and the expected figure
# ------------------------------------------------------------------------------

def test_white_density_gives_the_estimators_term_back():
    rows = jitter.read_density(str(CASES / "noise_white_1pa.txt"))
    term = jitter.source_term(rows, 2e6, 2.4e6, 240e-9, 2e-12)
    density = jitter_check.source_density(term, 2.4e6, 2e-12, 240e-9)
    assert density == pytest.approx(1e-24, rel=5e-3)


def test_halves_add_in_power():
    assert jitter_check.expected_jitter([3.0, 3.0], [4.0, 4.0]) == pytest.approx(math.sqrt(50))


def test_sizes_follow_the_terms():
    figures = jitter_check.read_figures(ESTIMATE)
    ramp_time = {"a": 236e-9, "b": 236e-9}
    sizes = jitter_check.size_sources(figures, ramp_time, 1.0, 2 * 0.5e-9)
    assert sizes["vref_sigma_a_uv"] == pytest.approx(139.805e-12 * 2.49501e6 * 1e6, rel=1e-9)
    current = 2.32761e-12 * 2.49501e6
    density = 2 * (106.885e-12 * current) ** 2 / 236e-9
    assert sizes["ramp_sigma_b_na"] == pytest.approx(math.sqrt(density / 1e-9) * 1e9, rel=1e-9)

    halved = jitter_check.size_sources(figures, ramp_time, 0.5, 4 * 0.5e-9)
    assert halved["vref_sigma_a_uv"] == pytest.approx(2 * sizes["vref_sigma_a_uv"], rel=1e-9)
    assert halved["ramp_sigma_a_na"] == pytest.approx(sizes["ramp_sigma_a_na"] / math.sqrt(2),
                                                      rel=1e-9)


def test_injected_terms_of_known_sources():
    figures = jitter_check.read_figures(ESTIMATE)
    slope, capacitance, ramp_time = 2.49501e6, 2.32761e-12, 236e-9
    vref_time, vref = held([3e-4 * x for x in gaussian(seed=6)])
    drive_time, drive = held([0.02 * x for x in gaussian(seed=7)])
    assert vref_time == drive_time
    columns = {"vref_a": vref, "vref_b": vref, "drive_a": drive, "drive_b": drive}
    terms = jitter_check.injected_terms(figures, {"a": ramp_time, "b": ramp_time},
                                        vref_time, columns, 0.0, STEP, 1e-6)
    assert terms["injected_comparator_a_ps"] == pytest.approx(3e-4 / slope * 1e12, rel=0.03)
    density = 2 * (0.02 * 1e-6) ** 2 * STEP
    source = math.sqrt(density * ramp_time / 2) / (capacitance * slope) * 1e12
    assert terms["injected_source_b_ps"] == pytest.approx(source, rel=0.05)


def test_injected_terms_are_held_to_the_estimate():
    figures = jitter_check.read_figures(ESTIMATE)
    terms = {f"injected_{kind}_{name}_ps": figures[f"{kind}_{name}_ps"] * 1.05
             for kind in ("comparator", "source") for name in "ab"}
    jitter_check.check_injected(figures, terms)
    terms["injected_source_a_ps"] = 0.5 * figures["source_a_ps"]
    with pytest.raises(jitter_check.CheckError):
        jitter_check.check_injected(figures, terms)


def test_grid_start_keeps_whole_samples():
    assert jitter_check.grid_start(8e-6, 6.5e-9) == pytest.approx(1231 * 6.5e-9, rel=1e-12)
    assert jitter_check.grid_start(13e-9, 6.5e-9) == pytest.approx(13e-9, rel=1e-12)


def test_ramp_times_come_from_the_setup():
    times = jitter_check.ramp_times(SETUP)
    assert times == pytest.approx({"a": 2.3606450664377704e-07, "b": 2.3606450664377704e-07})


def test_setup_without_halves_fails():
    with pytest.raises(jitter_check.CheckError):
        jitter_check.ramp_times(str(CASES / "noise_empty.txt"))


def test_missing_term_fails():
    figures = jitter_check.read_figures(str(CASES / "estimate_no_source.txt"))
    with pytest.raises(jitter_check.CheckError):
        jitter_check.size_sources(figures, {"a": 236e-9, "b": 236e-9}, 1.0, 1e-9)


# ------------------------------------------------------------------------------
# Periods
# ------------------------------------------------------------------------------

def test_alternating_periods_have_known_rms():
    count, mean, rms = jitter_check.period_jitter(ALTERNATING, SUPPLY, 0.0, 30)
    assert count == 40
    assert mean == pytest.approx(500e-9, rel=1e-9)
    assert rms == pytest.approx(2e-9 * math.sqrt(40 / 39), rel=1e-6)


def test_periods_before_settling_are_dropped():
    count, _, _ = jitter_check.period_jitter(ALTERNATING, SUPPLY, 6e-6, 20)
    assert count == 30


def test_too_few_periods_fail():
    with pytest.raises(jitter_check.CheckError):
        jitter_check.period_jitter(ALTERNATING, SUPPLY, 0.0, 100)


@pytest.mark.parametrize("name", ["wave_missing.txt", "wave_garbled.txt"])
def test_bad_clock_file_fails(name):
    with pytest.raises(clock.ClockError):
        jitter_check.period_jitter(str(CASES / name), SUPPLY, 0.0, 10)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def compare(noise, floor):
    return jitter_check.main(["compare", ESTIMATE, noise, floor, "--supply", "1.8",
                              "--settle", "0", "--periods", "30"])


def test_command_line_prints_the_ratio(capsys):
    assert compare(ALTERNATING, REGULAR) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected = math.sqrt(139.805 ** 2 + 139.972 ** 2 + 2 * 106.885 ** 2)
    assert float(figures["expected_ps"]) == pytest.approx(expected, rel=1e-5)
    assert float(figures["transient_ps"]) == pytest.approx(2000 * math.sqrt(40 / 39), rel=1e-5)
    assert float(figures["floor_ps"]) == pytest.approx(0.0, abs=1e-3)
    assert float(figures["ratio"]) == pytest.approx(
        2000 * math.sqrt(40 / 39) / expected, rel=1e-5)
    assert float(figures["estimate_ps"]) == pytest.approx(292.244)


def test_large_floor_voids_the_check(capsys):
    assert compare(ALTERNATING, ALTERNATING) == 1
    assert "numerical floor" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["sources_missing.txt", "wave_garbled.txt"])
def test_bad_sources_file_fails(name, capsys):
    assert jitter_check.main(["sources", ESTIMATE, SETUP, str(CASES / name), "--settle", "0",
                              "--step", "6.5e-9", "--transconductance", "1e-6"]) == 1
    assert "jitter check failed" in capsys.readouterr().err


def test_missing_estimate_fails(capsys):
    assert jitter_check.main(["compare", str(CASES / "estimate_missing.txt"), ALTERNATING,
                              REGULAR, "--supply", "1.8", "--settle", "0",
                              "--periods", "30"]) == 1
    assert "jitter check failed" in capsys.readouterr().err
