# ------------------------------------------------------------------------------
# test_model.py  known answers for the model's parameter files, edges and figures
# ------------------------------------------------------------------------------

import json
import math
import pathlib
import random
import subprocess
import sys

import pytest

from jujrc import model

CASES = pathlib.Path(__file__).resolve().parent / "cases"
KNOWN = str(CASES / "model_known.params")
JITTER = str(CASES / "model_jitter.params")
PYTHON_DIR = str(pathlib.Path(__file__).resolve().parent.parent / "python")


def known_text():
    return (CASES / "model_known.params").read_text()


def replaced(text, key, value):
    """Parameter text with the value of key replaced."""
    lines = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0] == key:
            line = f"{key} {value}"
        lines.append(line)
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def test_keys_are_complete():
    assert len(model.KEYS) == 6 + 2 * 2 * (3 + 4 * 32)
    assert len(set(model.KEYS)) == len(model.KEYS)
    assert "high_b_current_a_31" in model.KEYS
    assert "low_a_jitter_source_s" in model.KEYS


def test_known_file_values():
    values = model.read_params(KNOWN)
    assert values["format"] == 1 and isinstance(values["format"], int)
    assert values["code"] == 16 and isinstance(values["code"], int)
    assert values["low_vref_v"] == 0.6
    assert values["low_a_cap_f_00"] == 2e-12
    assert values["low_b_cap_f_00"] == 2.5e-12
    assert values["low_b_current_a_31"] == 9.1e-6
    assert values["high_a_current_a_00"] == 36e-6
    assert values["high_a_jitter_source_s"] == 0.0


def test_round_trip(tmp_path):
    values = model.read_params(JITTER)
    path = tmp_path / "out.params"
    model.write_params(str(path), values, ["first line", "second line"])
    assert model.read_params(str(path)) == values
    text = path.read_text().splitlines()
    assert text[:2] == ["# first line", "# second line"]
    # values start in one column
    columns = {line.index(line.split()[1]) for line in text
               if line and not line.startswith("#")}
    assert len(columns) == 1


def test_round_trip_of_awkward_floats(tmp_path):
    values = model.read_params(KNOWN)
    values["low_a_cap_f_00"] = 0.1 + 0.2
    values["high_b_td_s_00"] = 1.0 / 3.0 * 1e-9
    values["temp_c"] = -40
    values["vdd_v"] = 2
    path = tmp_path / "out.params"
    model.write_params(str(path), values)
    again = model.read_params(str(path))
    assert again == values
    assert again["low_a_cap_f_00"] == 0.1 + 0.2


def test_write_checks_before_writing(tmp_path):
    values = model.read_params(KNOWN)
    path = tmp_path / "out.params"
    for change in ({"low_a_cap_f_00": -1e-12}, {"code": 32}, {"code": 16.0},
                   {"low_a_current_a_05": float("nan")}, {"low_b_jitter_ktc_s": -1e-12},
                   {"extra_key": 1.0}, {"low_vref_v": "0.6"}, {"format": 2}):
        bad = dict(values, **change)
        with pytest.raises(model.ModelError):
            model.write_params(str(path), bad)
        assert not path.exists()
    missing = dict(values)
    del missing["high_a_tg_s_00"]
    with pytest.raises(model.ModelError, match="missing key high_a_tg_s_00"):
        model.write_params(str(path), missing)
    with pytest.raises(model.ModelError, match="one line"):
        model.write_params(str(path), values, ["two\nlines"])
    assert not path.exists()


def test_missing_file():
    with pytest.raises(model.ModelError, match="no_such.params"):
        model.read_params(str(CASES / "no_such.params"))


@pytest.mark.parametrize("name, message", [
    ("model_garbled.params", r"model_garbled.params:373: high_a_tg_s_00 is not a number: 0.8n"),
    ("model_missing_key.params", r"model_missing_key.params: missing key high_b_current_a_17$"),
    ("model_unknown_key.params", r"model_unknown_key.params:10: unknown key low_a_cap_pf"),
    ("model_duplicate_key.params",
     r"model_duplicate_key.params:210: duplicate key low_b_td_s_00 \(first at line 209\)"),
])
def test_garbled_files(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_params(str(CASES / name))


# (key, value, accepted) variants of the known file; tests/test_model_sv.py runs
# the same variants through the SystemVerilog reader
VALUE_VARIANTS = [
    ("low_a_cap_f_00", "-2e-12", False),
    ("low_a_cap_f_00", "0", False),
    ("low_b_current_a_07", "0.0", False),
    ("high_a_td_s_00", "nan", False),
    ("high_a_td_s_00", "inf", False),
    ("high_a_td_s_00", "1e999", False),
    ("high_b_tg_s_00", "1e-9e3", False),
    ("low_vref_v", "0,6", False),
    ("low_vref_v", "0.6V", False),
    ("low_vref_v", "1_0", False),
    ("low_b_jitter_comparator_s", "-1e-12", False),
    ("code", "32", False),
    ("code", "16.0", False),
    ("code", "-1", False),
    ("format", "2", False),
    ("vdd_v", "1.8 1.9", False),
    ("low_a_cap_f_00", "+2E-12", True),
    ("low_vref_v", ".6", True),
    ("low_vref_v", "6.", True),
    ("temp_c", "-40", True),
    ("code", "00", True),
    ("low_b_jitter_comparator_s", "0", True),
]


@pytest.mark.parametrize("key, value, accepted", VALUE_VARIANTS)
def test_value_rules(tmp_path, key, value, accepted):
    path = tmp_path / "variant.params"
    path.write_text(replaced(known_text(), key, value))
    if accepted:
        values = model.read_params(str(path))
        assert values[key] == (int(value) if key in ("code", "format") else float(value))
    else:
        with pytest.raises(model.ModelError, match=r"variant.params:\d+: "):
            model.read_params(str(path))


def test_comments_and_blank_lines_anywhere(tmp_path):
    text = "\n\n   # indented comment with many fields\n" + known_text().replace("\n", "\n\n")
    path = tmp_path / "spaced.params"
    path.write_text(text.replace("\n", "\r\n"))
    assert model.read_params(str(path)) == model.read_params(KNOWN)


# ------------------------------------------------------------------------------
# Edges and summary
# ------------------------------------------------------------------------------

def test_edges_of_a_known_clock():
    rises, falls = model.read_edges(str(CASES / "model_edges_known.txt"))
    assert len(rises) == 6 and len(falls) == 6
    figures = model.summary(rises, falls)
    assert figures["periods"] == 5
    assert figures["frequency_hz"] == pytest.approx(2e6, rel=1e-9)
    assert figures["duty"] == pytest.approx(0.4, rel=1e-9)


def test_summary_of_an_uneven_clock():
    # periods 400, 600 ns; high 100, 400 ns: duty = 500 / 1000
    rises = [0.0, 400e-9, 1000e-9]
    falls = [100e-9, 800e-9]
    figures = model.summary(rises, falls)
    assert figures["frequency_hz"] == pytest.approx(2e6, rel=1e-12)
    assert figures["duty"] == pytest.approx(0.5, rel=1e-12)
    assert figures["periods"] == 2
    # the duty follows side a: a swapped clock gives the other fraction
    figures = model.summary([0.0, 1000e-9], [300e-9])
    assert figures["duty"] == pytest.approx(0.3, rel=1e-12)


def test_summary_needs_whole_periods():
    with pytest.raises(model.ModelError, match="two rising edges"):
        model.summary([1e-6], [1.2e-6])
    with pytest.raises(model.ModelError, match="falling edges"):
        model.summary([0.0, 1e-6, 2e-6], [0.5e-6])


@pytest.mark.parametrize("name, message", [
    ("model_edges_garbled.txt", r"model_edges_garbled.txt:3: not a number"),
    ("model_edges_empty.txt", r"model_edges_empty.txt: no edges"),
    ("no_such_edges.txt", r"no_such_edges.txt"),
])
def test_bad_edges_files(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_edges(str(CASES / name))


@pytest.mark.parametrize("text, message", [
    ("rise 1e-6\nrise 2e-6\n", "two rise edges in a row"),
    ("rise 2e-6\nfall 1e-6\n", "time does not rise"),
    ("rise 1e-6\nhigh 2e-6\n", "expected rise"),
    ("rise 1e-6 x\n", "expected rise"),
    ("# only a comment\n", "no edges"),
])
def test_malformed_edges(tmp_path, text, message):
    path = tmp_path / "edges.txt"
    path.write_text(text)
    with pytest.raises(model.ModelError, match=message):
        model.read_edges(str(path))


# ------------------------------------------------------------------------------
# Accumulated jitter
# ------------------------------------------------------------------------------

def test_regular_clock_has_no_accumulated_jitter():
    rises = [1e-6 + k * 500e-9 for k in range(10001)]
    figures = model.accumulated_jitter(rises, [1, 10, 100, 1000])
    for lag, rms in figures.items():
        assert rms < 1e-18, lag


def test_random_walk():
    # periods T0 + e with e normal of rms s: t[k+N] - t[k] - N Tmean has rms
    # s sqrt(N), lowered by sqrt(1 - N/periods) because Tmean is the record's own
    generator = random.Random(12345)
    sigma, period, count = 100e-12, 500e-9, 200000
    rises, t = [0.0], 0.0
    for _ in range(count):
        t += period + generator.gauss(0.0, sigma)
        rises.append(t)
    lags = [1, 10, 100]
    figures = model.accumulated_jitter(rises, lags)
    for lag in lags:
        expected = sigma * math.sqrt(lag) * math.sqrt(1 - lag / count)
        assert figures[lag] == pytest.approx(expected, rel=0.03), lag


def test_accumulated_jitter_needs_enough_rises():
    rises = [k * 500e-9 for k in range(1001)]
    assert model.accumulated_jitter(rises, [100])[100] < 1e-18
    with pytest.raises(model.ModelError, match="needs at least 1010 periods"):
        model.accumulated_jitter(rises, [101])
    with pytest.raises(model.ModelError, match="positive integer"):
        model.accumulated_jitter(rises, [0])
    with pytest.raises(model.ModelError, match="two rising edges"):
        model.accumulated_jitter([1e-6], [1])


# ------------------------------------------------------------------------------
# Figures against the transistors and over the codes
# ------------------------------------------------------------------------------

def test_error_pct():
    assert model.error_pct(2.04e6, 2.0e6) == pytest.approx(2.0, rel=1e-9)
    assert model.error_pct(1.96e6, 2.0e6) == pytest.approx(2.0, rel=1e-9)
    assert model.error_pct(16e6, 16e6) == 0.0
    for bad in ((0.0, 2e6), (2e6, 0.0), (float("nan"), 2e6), (2e6, -1.0)):
        with pytest.raises(model.ModelError):
            model.error_pct(*bad)


def geometric(start, ratio):
    return [start * ratio ** code for code in range(32)]


def test_trim_worst_step_first():
    freqs = geometric(2e6, 1.02)
    freqs = [freqs[1] / 1.05] + freqs[1:]            # 5 % between codes 0 and 1
    figures = model.trim_summary(freqs)
    assert figures["max_step_pct"] == pytest.approx(5.0, rel=1e-9)
    assert figures["max_step_code"] == 0
    assert figures["monotonic"] is True


def test_trim_worst_step_last():
    freqs = geometric(2e6, 1.02)
    freqs = freqs[:31] + [freqs[30] * 1.05]         # 5 % between codes 30 and 31
    figures = model.trim_summary(dict(enumerate(freqs)))
    assert figures["max_step_pct"] == pytest.approx(5.0, rel=1e-9)
    assert figures["max_step_code"] == 30
    assert figures["monotonic"] is True


def test_trim_not_monotonic():
    freqs = geometric(2e6, 1.02)
    freqs[10] = freqs[9] * 0.97                      # falls by 3 %, then rises by 5.2 %
    figures = model.trim_summary(freqs)
    assert figures["monotonic"] is False
    assert figures["max_step_code"] == 10
    assert figures["max_step_pct"] == pytest.approx(100 * (freqs[11] / freqs[10] - 1), rel=1e-9)
    flat = geometric(2e6, 1.02)
    flat[5] = flat[4]
    assert model.trim_summary(flat)["monotonic"] is False
    # a fall that is the largest step counts in magnitude
    drop = geometric(2e6, 1.01)
    drop[31] = drop[30] * 0.9
    figures = model.trim_summary(drop)
    assert figures["max_step_code"] == 30
    assert figures["max_step_pct"] == pytest.approx(10.0, rel=1e-9)


def test_trim_codes_must_be_adjacent():
    with pytest.raises(model.ModelError, match="not adjacent"):
        model.trim_summary({0: 2e6, 16: 2.5e6, 31: 3e6})
    with pytest.raises(model.ModelError, match="two adjacent codes"):
        model.trim_summary({16: 2e6})
    with pytest.raises(model.ModelError, match="integer 0 to 31"):
        model.trim_summary({31: 2e6, 32: 2.1e6})
    with pytest.raises(model.ModelError, match="positive"):
        model.trim_summary([2e6, 0.0])


def test_code_for():
    freqs = geometric(1.6e6, 1.01)                   # 1.6 to 2.18 MHz
    code, inside = model.code_for(freqs, 2.0e6)
    expected = min(range(32), key=lambda c: abs(freqs[c] - 2.0e6))
    assert (code, inside) == (expected, True)
    assert model.code_for(freqs, freqs[7] * 1.001) == (7, True)
    assert model.code_for(freqs, 1.0e6) == (0, False)
    assert model.code_for(freqs, 3.0e6) == (31, False)
    assert model.code_for(freqs, freqs[0]) == (0, True)
    assert model.code_for(freqs, freqs[31]) == (31, True)
    # a tie goes to the lower code
    assert model.code_for({4: 1.0e6, 5: 3.0e6}, 2.0e6) == (4, True)
    with pytest.raises(model.ModelError):
        model.code_for(freqs, 0.0)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_write_params(tmp_path, capsys):
    values = model.read_params(KNOWN)
    source = tmp_path / "in.json"
    source.write_text(json.dumps(dict(values, comment=["from the bench", "tt"])))
    out = tmp_path / "out.params"
    assert model.main(["write-params", "--json", str(source), "--out", str(out)]) == 0
    assert model.read_params(str(out)) == values
    assert out.read_text().startswith("# from the bench\n# tt\n")

    bad = tmp_path / "bad.json"
    bad.write_text(json.dumps(dict(values, low_a_cap_f_00=-1.0)))
    assert model.main(["write-params", "--json", str(bad), "--out", str(tmp_path / "x")]) == 1
    assert "low_a_cap_f_00 must be positive" in capsys.readouterr().err
    assert not (tmp_path / "x").exists()

    duplicate = tmp_path / "duplicate.json"
    duplicate.write_text(json.dumps(values)[:-1] + ', "code": 3}')
    assert model.main(["write-params", "--json", str(duplicate), "--out", str(tmp_path / "x")]) == 1
    assert "duplicate key code" in capsys.readouterr().err

    assert model.main(["write-params", "--json", str(tmp_path / "none.json"),
                       "--out", str(tmp_path / "x")]) == 1
    assert "none.json" in capsys.readouterr().err


def test_command_summary(capsys):
    assert model.main(["summary", str(CASES / "model_edges_known.txt")]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["f_mhz"]) == pytest.approx(2.0, rel=1e-9)
    assert float(lines["duty_pct"]) == pytest.approx(40.0, rel=1e-9)
    assert lines["periods"] == "5"
    assert model.main(["summary", str(CASES / "model_edges_empty.txt")]) == 1
    assert "no edges" in capsys.readouterr().err


def test_command_compare(capsys):
    assert model.main(["compare", "2.04e6", "2e6", "--name", "error_low_pct"]) == 0
    name, value = capsys.readouterr().out.strip().split(" = ")
    assert name == "error_low_pct"
    assert float(value) == pytest.approx(2.0, rel=1e-6)
    assert model.main(["compare", "2e6", "zero"]) == 1
    assert "numbers" in capsys.readouterr().err
    assert model.main(["compare", "2e6", "0"]) == 1


def test_command_accumulated(tmp_path, capsys):
    path = tmp_path / "edges.txt"
    lines = []
    for k in range(2001):
        lines.append(f"rise {1e-6 + k * 500e-9:.15e}")
        lines.append(f"fall {1e-6 + k * 500e-9 + 250e-9:.15e}")
    path.write_text("\n".join(lines) + "\n")
    assert model.main(["accumulated", str(path), "--lags", "1,10,100"]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(out) == ["accumulated_1_ps", "accumulated_10_ps", "accumulated_100_ps"]
    assert all(abs(float(value)) < 1e-3 for value in out.values())
    assert model.main(["accumulated", str(path), "--lags", "1000"]) == 1
    assert "needs at least" in capsys.readouterr().err
    assert model.main(["accumulated", str(path), "--lags", "ten"]) == 1


def test_module_runs_as_a_program(tmp_path):
    result = subprocess.run(
        [sys.executable, "-m", "jujrc.model", "compare", "16.8e6", "16e6", "--name", "error_high_pct"],
        capture_output=True, text=True, env={"PYTHONPATH": PYTHON_DIR})
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "error_high_pct = 5"
    result = subprocess.run(
        [sys.executable, "-m", "jujrc.model", "summary", str(tmp_path / "none.txt")],
        capture_output=True, text=True, env={"PYTHONPATH": PYTHON_DIR})
    assert result.returncode != 0
    assert "none.txt" in result.stderr


# ------------------------------------------------------------------------------
# Records over corners, lags and supply points
# ------------------------------------------------------------------------------

def test_corner_name(tmp_path):
    folder = tmp_path / "ff_hot"
    folder.mkdir()
    path = folder / "jujrc.params"
    path.write_text("\n# jujrc model parameters, corner ss_cold, code 25\n" + known_text())
    assert model.corner_name(str(path)) == "ss_cold"
    assert model.corner_name(KNOWN) == "cases"
    path.write_text("# another comment\n# jujrc model parameters, corner tt, code 16\n")
    assert model.corner_name(str(path)) == "ff_hot"
    for title in ("# jujrc model parameters, corner , code 16",
                  "# jujrc model parameters, corner tt",
                  "# jujrc model parameters, corner tt, code sixteen"):
        path.write_text(title + "\n" + known_text())
        with pytest.raises(model.ModelError, match=r"jujrc.params:1: garbled title line"):
            model.corner_name(str(path))
    with pytest.raises(model.ModelError, match="no_such.params"):
        model.corner_name(str(CASES / "no_such.params"))


def test_deviation_figures():
    figures = model.deviation_figures([3.0, 5.0, 7.0], 2.0)      # deviations 1, 3, 5
    assert figures["rms"] == pytest.approx(math.sqrt(35 / 3), rel=1e-12)
    assert figures["mean"] == pytest.approx(3.0, rel=1e-12)
    assert figures["count"] == 3
    figures = model.deviation_figures([3.0, 5.0, 7.0], 8.0)      # deviations -5, -3, -1
    assert figures["rms"] == pytest.approx(math.sqrt(35 / 3), rel=1e-12)
    assert figures["mean"] == pytest.approx(-3.0, rel=1e-12)
    # small deviations of large spans, as in a record of a million periods
    period = 518.2244920683e-9
    spans = [1e6 * period + deviation for deviation in (-300e-9, 100e-9, 200e-9)]
    figures = model.deviation_figures(spans, 1e6 * period)
    assert figures["rms"] == pytest.approx(math.sqrt(14e-14 / 3), rel=1e-6)
    assert figures["mean"] == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("values, reference", [
    ([], 0.0), ([1.0, float("nan")], 0.0), ([1.0], float("inf")), ([True], 0.0), (["1.0"], 0.0),
])
def test_deviation_figures_refuse(values, reference):
    with pytest.raises(model.ModelError):
        model.deviation_figures(values, reference)


def test_period_jitter():
    # terms (ps) of comparator, kT/C and source: low 30, 10, 150 and 40, 15, 120,
    # high 20, 5, 25 and 22, 6, 30; the source terms add linearly
    values = model.read_params(JITTER)
    low = model.period_jitter(values, "low")
    assert low == pytest.approx(math.sqrt(30**2 + 40**2 + 10**2 + 15**2 + 270**2) * 1e-12, rel=1e-9)
    assert low == pytest.approx(275.18176e-12, rel=1e-6)
    assert model.period_jitter(values, "high") == pytest.approx(63.00794e-12, rel=1e-6)
    assert model.period_jitter(model.read_params(KNOWN), "low") == 0.0
    with pytest.raises(model.ModelError, match="range must be one of"):
        model.period_jitter(values, "middle")
    del values["low_b_jitter_source_s"]
    with pytest.raises(model.ModelError, match="missing key low_b_jitter_source_s"):
        model.period_jitter(values, "low")


def test_trim_record_known_sweep():
    # 1.6 MHz times 1.01 per code: 2 MHz lies between codes 22 and 23, nearer 22
    freqs = geometric(1.6e6, 1.01)
    record = model.trim_record(freqs, 2.0e6)
    assert record["frequency_hz"] == {0: 1.6e6, 16: freqs[16], 31: freqs[31]}
    assert record["max_step_pct"] == pytest.approx(1.0, rel=1e-9)
    assert record["monotonic"] is True
    assert record["code"] == 22
    assert record["error_pct"] == pytest.approx(100 * (1.6e6 * 1.01**22 / 2e6 - 1), rel=1e-9)
    assert record["error_pct"] == pytest.approx(-0.42273, abs=1e-4)
    assert record["inside"] is True
    # the same sweep eight times higher against the high-range target
    record = model.trim_record({code: 8 * f for code, f in enumerate(freqs)}, 16e6)
    assert (record["code"], record["inside"]) == (22, True)
    assert record["error_pct"] == pytest.approx(-0.42273, abs=1e-4)


def test_trim_record_target_outside():
    freqs = geometric(1.6e6, 1.01)
    record = model.trim_record(freqs, 1.5e6)
    assert (record["code"], record["inside"]) == (0, False)
    assert record["error_pct"] == pytest.approx(100 * (1.6 / 1.5 - 1), rel=1e-9)
    record = model.trim_record(freqs, 3.0e6)
    assert (record["code"], record["inside"]) == (31, False)
    assert record["error_pct"] == pytest.approx(100 * (freqs[31] / 3e6 - 1), rel=1e-9)


def test_trim_record_worst_step_in_both_orders():
    first = geometric(2e6, 1.02)
    first[0] = first[1] / 1.04
    first[31] = first[30] * 1.03
    record = model.trim_record(first, 2.5e6)
    assert (record["max_step_code"], record["max_step_pct"]) == (0, pytest.approx(4.0))
    last = geometric(2e6, 1.02)
    last[0] = last[1] / 1.03
    last[31] = last[30] * 1.04
    record = model.trim_record(last, 2.5e6)
    assert (record["max_step_code"], record["max_step_pct"]) == (30, pytest.approx(4.0))
    falling = geometric(2e6, 1.02)
    falling[20] = falling[19] * 0.99
    assert model.trim_record(falling, 2.5e6)["monotonic"] is False


def test_trim_record_needs_every_code():
    freqs = geometric(1.6e6, 1.01)
    with pytest.raises(model.ModelError, match="every code"):
        model.trim_record(freqs[:31], 2e6)
    with pytest.raises(model.ModelError, match="every code"):
        model.trim_record({code: f for code, f in enumerate(freqs) if code != 16}, 2e6)
    with pytest.raises(model.ModelError, match="positive"):
        model.trim_record(freqs[:31] + [float("nan")], 2e6)
    with pytest.raises(model.ModelError, match="target"):
        model.trim_record(freqs, -2e6)


def test_find_point():
    points = [(-40.0, 1.7, 1.9e6), (27, 1.8, 2.0e6), (85.0, 1.9, 2.1e6)]
    assert model.find_point(points, 27.0, 1.8) == 1
    assert model.find_point(points, 85.0000000001, 1.9) == 2
    with pytest.raises(model.ModelError, match="no point at 27 C and 1.7 V"):
        model.find_point(points, 27.0, 1.7)
    with pytest.raises(model.ModelError, match="2 points at 27 C and 1.8 V"):
        model.find_point(points + [(27.0, 1.8, 2.0e6)], 27.0, 1.8)
    with pytest.raises(model.ModelError, match="finite"):
        model.find_point(points, float("nan"), 1.8)


def test_drift_table_known_answer():
    points = [(85.0, 1.9, 2.1e6), (27.0, 1.8, 2.0e6), (-40.0, 1.7, 1.94e6), (27.0, 1.7, 1.99e6)]
    table = model.drift_table(points)
    assert table["nominal_hz"] == 2.0e6
    assert [(row[0], row[1]) for row in table["rows"]] == [(-40, 1.7), (27, 1.7), (27, 1.8),
                                                          (85, 1.9)]
    drift = {(row[0], row[1]): row[3] for row in table["rows"]}
    assert drift[-40, 1.7] == pytest.approx(-3.0, rel=1e-9)
    assert drift[27, 1.7] == pytest.approx(-0.5, rel=1e-9)
    assert drift[27, 1.8] == 0.0
    assert drift[85, 1.9] == pytest.approx(5.0, rel=1e-9)
    assert table["worst"][:2] == (85.0, 1.9)
    assert table["worst"][3] == pytest.approx(5.0, rel=1e-9)


def test_drift_table_worst_in_both_orders():
    for cold, hot, worst in ((1.9e6, 2.06e6, (-40.0, -5.0)), (1.94e6, 2.1e6, (85.0, 5.0))):
        points = [(-40.0, 1.8, cold), (27.0, 1.8, 2.0e6), (85.0, 1.8, hot)]
        for order in (points, points[::-1]):
            table = model.drift_table(order)
            assert table["worst"][0] == worst[0]
            assert table["worst"][3] == pytest.approx(worst[1], rel=1e-9)


@pytest.mark.parametrize("points, message", [
    ([(-40.0, 1.7, 1.9e6), (85.0, 1.9, 2.1e6)], "no point at 27 C and 1.8 V"),
    ([(27.0, 1.8, 2.0e6), (27.0, 1.8, 2.1e6)], "2 points at 27 C and 1.8 V"),
    ([(27.0, 1.8, 2.0e6), (85.0, 1.8, 2.1e6), (85.0, 1.8, 2.2e6)], "2 points at 85 C"),
    ([(27.0, 1.8, 2.0e6), (85.0, 1.8, 0.0)], "frequency at 85 C and 1.8 V must be a positive"),
    ([(27.0, 1.8, 2.0e6), (85.0, 1.8)], "temperature, supply and frequency"),
    ([(27.0, 1.8, 2.0e6), (float("nan"), 1.8, 2.0e6)], "temperature must be a finite"),
])
def test_drift_table_refuses(points, message):
    with pytest.raises(model.ModelError, match=message):
        model.drift_table(points)


BENCH_NAMES = ("f_transistor_low_mhz", "f_transistor_high_mhz", "f_model_low_mhz",
               "f_model_high_mhz", "error_low_pct", "error_high_pct", "code")


def test_read_figures_of_a_bench_log():
    figures = model.read_figures(str(CASES / "model_bench_known.log"), BENCH_NAMES)
    assert figures == {"f_transistor_low_mhz": 2.0, "f_transistor_high_mhz": 16.0,
                       "f_model_low_mhz": 1.99, "f_model_high_mhz": 16.2,
                       "error_low_pct": 0.5, "error_high_pct": 1.25, "code": 16.0}


@pytest.mark.parametrize("name, message", [
    ("model_bench_garbled.log", r"model_bench_garbled.log:7: f_transistor_high_mhz is not a "
                                r"number: 16.0 MHz"),
    ("no_such.log", "no_such.log"),
])
def test_read_figures_of_bad_logs(name, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_figures(str(CASES / name), BENCH_NAMES)


@pytest.mark.parametrize("text, message", [
    ("code = 16\n", "log: no value for f_transistor_low_mhz"),
    ("code = 16\ncode = 17\n", r"log:2: code given twice \(first at line 1\)"),
    ("code = nan\n", "log:1: code is not a number"),
    ("code =\n", "log:1: code is not a number"),
])
def test_figures_of_refuses(text, message):
    with pytest.raises(model.ModelError, match=message):
        model.figures_of(text, BENCH_NAMES, "log")


def test_figures_of_passes_other_lines():
    text = "title = jujrc\n  code =  16  \nfree text\nerror_low_pct = 1e-3\n"
    assert model.figures_of(text, ("code", "error_low_pct"), "log") == {"code": 16.0,
                                                                      "error_low_pct": 1e-3}
