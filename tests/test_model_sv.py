# ------------------------------------------------------------------------------
# test_model_sv.py  the SystemVerilog model run by Icarus: errors and run figures
# ------------------------------------------------------------------------------
#
# A missing iverilog or vvp fails these tests; it never skips them. The model's
# own known answers are in model/jujrc_model_tb.sv (make model-test).

import math
import pathlib
import shutil
import subprocess

import pytest

from jujrc import model
from test_model import VALUE_VARIANTS, known_text, replaced

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KNOWN = str(CASES / "model_known.params")
JITTER = str(CASES / "model_jitter.params")
SOURCES = [str(ROOT / "model" / "jujrc_model.sv"), str(ROOT / "model" / "jujrc_model_run.sv")]

# period jitter of model_jitter.params, low range (see model/jujrc_model_tb.sv)
LOW_PERIOD_JITTER_S = 275.18176e-12


@pytest.fixture(scope="session")
def run_vvp(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH; the model tests need Icarus Verilog")
    image = tmp_path_factory.mktemp("model") / "jujrc_model_run.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + SOURCES,
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    def run(*plusargs):
        result = subprocess.run(["vvp", "-n", str(image)] + list(plusargs), cwd=ROOT,
                                capture_output=True, text=True)
        return result.returncode, result.stdout + result.stderr

    return run


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name.strip()] = float(value)
    return found


# ------------------------------------------------------------------------------
# Errors end vvp with a non-zero status and a message
# ------------------------------------------------------------------------------

def test_missing_params_plusarg(run_vvp):
    status, output = run_vvp("+periods=2")
    assert status != 0
    assert "no parameter file" in output or "+params=FILE is required" in output
    assert "model_f_hz" not in output


def test_missing_file(run_vvp):
    status, output = run_vvp("+params=tests/cases/no_such.params")
    assert status != 0
    assert "tests/cases/no_such.params: cannot open the parameter file" in output
    assert "model_f_hz" not in output


@pytest.mark.parametrize("name, message", [
    ("model_garbled.params", "model_garbled.params:373: high_a_tg_s_00 is not a number: 0.8n"),
    ("model_missing_key.params", "model_missing_key.params: missing key high_b_current_a_17"),
    ("model_unknown_key.params", "model_unknown_key.params:10: unknown key low_a_cap_pf"),
    ("model_duplicate_key.params",
     "model_duplicate_key.params:210: duplicate key low_b_td_s_00 (first at line 209)"),
])
def test_garbled_files(run_vvp, name, message):
    status, output = run_vvp(f"+params=tests/cases/{name}", "+periods=2")
    assert status != 0
    assert "FATAL" in output and message in output
    assert "model_f_hz" not in output


@pytest.mark.parametrize("key, value, accepted", VALUE_VARIANTS)
def test_readers_agree(run_vvp, tmp_path, key, value, accepted):
    path = tmp_path / "variant.params"
    path.write_text(replaced(known_text(), key, value))
    status, output = run_vvp(f"+params={path}", "+periods=2")
    if accepted:
        model.read_params(str(path))
        assert status == 0, output
        assert "model_f_hz" in output
    else:
        with pytest.raises(model.ModelError):
            model.read_params(str(path))
        assert status != 0
        assert "variant.params:" in output and "FATAL" in output


def test_crlf_comments_and_blank_lines(run_vvp, tmp_path):
    text = "\n\n   # indented comment with many fields\n" + known_text().replace("\n", "\n\n")
    path = tmp_path / "spaced.params"
    path.write_text(text.replace("\n", "\r\n"))
    status, output = run_vvp(f"+params={path}", "+range=0", "+code=0", "+periods=2")
    assert status == 0, output
    assert figures(output)["model_f_hz"] == pytest.approx(1 / 564e-9, rel=1e-9)


@pytest.mark.parametrize("plusarg", ["+range=2", "+range=x", "+code=32", "+code=-1",
                                     "+periods=0", "+periods=ten", "+seed=1.5"])
def test_bad_plusargs(run_vvp, plusarg):
    status, output = run_vvp(f"+params={KNOWN}", plusarg)
    assert status != 0
    assert f"{plusarg} is not an integer" in output


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("range_pin, code, period, duty", [
    (0, 0, 564e-9, 54.2553191),
    (1, 31, 34.8983890073e-9, 48.4990099),
])
def test_known_run_and_its_edges(run_vvp, tmp_path, range_pin, code, period, duty):
    edges = tmp_path / "edges.txt"
    status, output = run_vvp(f"+params={KNOWN}", f"+range={range_pin}", f"+code={code}",
                             "+periods=20", f"+edges={edges}")
    assert status == 0, output
    printed = figures(output)
    assert printed["model_f_hz"] == pytest.approx(1 / period, rel=1e-6)
    assert printed["model_duty_pct"] == pytest.approx(duty, abs=1e-4)
    assert printed["model_periods"] == 20
    rises, falls = model.read_edges(str(edges))
    assert len(rises) == 21 and len(falls) == 20
    assert rises[0] == pytest.approx(10e-9, abs=1e-18)      # en rises at 10 ns
    found = model.summary(rises, falls)
    assert found["periods"] == 20
    assert found["frequency_hz"] == pytest.approx(printed["model_f_hz"], rel=1e-9)
    assert 100 * found["duty"] == pytest.approx(printed["model_duty_pct"], abs=1e-6)


def test_same_seed_same_edges(run_vvp, tmp_path):
    paths = {}
    for name, seed in (("first", 5), ("again", 5), ("other", 6)):
        paths[name] = tmp_path / f"{name}.txt"
        status, output = run_vvp(f"+params={JITTER}", f"+seed={seed}", "+periods=200",
                                 f"+edges={paths[name]}")
        assert status == 0, output
    assert paths["first"].read_text() == paths["again"].read_text()
    assert paths["first"].read_text() != paths["other"].read_text()


def test_nojitter(run_vvp, tmp_path):
    edges = tmp_path / "edges.txt"
    status, output = run_vvp(f"+params={JITTER}", "+code=16", "+periods=50", "+nojitter",
                             f"+edges={edges}")
    assert status == 0, output
    rises, _ = model.read_edges(str(edges))
    periods = [t1 - t0 for t0, t1 in zip(rises, rises[1:])]
    assert max(periods) - min(periods) < 1e-14
    assert periods[0] == pytest.approx(411.368421053e-9, rel=1e-9)


def test_accumulated_jitter_of_a_run(run_vvp, tmp_path):
    # the model's periods are independent, so the accumulated jitter at lag N is
    # the period jitter times sqrt(N), lowered by sqrt(1 - N/periods)
    edges = tmp_path / "edges.txt"
    count = 20000
    status, output = run_vvp(f"+params={JITTER}", "+range=0", "+code=16", f"+periods={count}",
                             "+seed=3", f"+edges={edges}")
    assert status == 0, output
    rises, _ = model.read_edges(str(edges))
    found = model.accumulated_jitter(rises, [1, 10])
    for lag in (1, 10):
        expected = LOW_PERIOD_JITTER_S * math.sqrt(lag) * math.sqrt(1 - lag / count)
        assert found[lag] == pytest.approx(expected, rel=0.05), lag


# td and tg are read at the code that runs: a later tg at code 5 of side a
# stretches only code 5's high half
def test_delays_follow_the_code(run_vvp, tmp_path):
    params = tmp_path / "late.params"
    params.write_text(replaced(known_text(), "low_a_tg_s_05", "1.2e-08"))
    found = {}
    for code in (5, 6):
        status, output = run_vvp(f"+params={params}", "+range=0", f"+code={code}", "+periods=4")
        assert status == 0, output
        found[code] = figures(output)
        status, output = run_vvp(f"+params={KNOWN}", "+range=0", f"+code={code}", "+periods=4")
        assert status == 0, output
        found[code, "known"] = figures(output)
    stretched = 1 / found[5]["model_f_hz"] - 1 / found[5, "known"]["model_f_hz"]
    assert stretched == pytest.approx(10e-9, rel=1e-6)
    assert found[6]["model_f_hz"] == found[6, "known"]["model_f_hz"]
    assert found[5]["model_duty_pct"] > found[5, "known"]["model_duty_pct"]
