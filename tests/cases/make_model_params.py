#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_model_params.py  writes the model's parameter test cases
# ------------------------------------------------------------------------------

import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "python"))
from jujrc import model  # noqa: E402

GENERATOR = "tests/cases/make_model_params.py"

# cap (pF), current at code 0 and per code (nA), td and tg (ps)
SIDES = {
    ("low", "a"):  (2.0, 4000, 125, 4000, 2000),
    ("low", "b"):  (2.5, 6000, 100, 5000, 3000),
    ("high", "a"): (2.0, 36000, 1000, 1200, 800),
    ("high", "b"): (2.5, 40000, 1250, 1500, 600),
}

# comparator, kT/C and source terms (ps) of the jitter case
JITTER = {
    ("low", "a"):  (30, 10, 150),
    ("low", "b"):  (40, 15, 120),
    ("high", "a"): (20, 5, 25),
    ("high", "b"): (22, 6, 30),
}


def number(text):
    # through text, so every value has its shortest exact form
    return float(text)


def values(vref_high, jitter):
    result = {"format": 1, "vdd_v": 1.8, "temp_c": 27.0, "code": 16,
              "low_vref_v": 0.6, "high_vref_v": vref_high}
    for (range_name, side), (cap, i0, di, td, tg) in SIDES.items():
        prefix = f"{range_name}_{side}_"
        terms = JITTER[range_name, side] if jitter else (0, 0, 0)
        for name, term in zip(("comparator", "ktc", "source"), terms):
            result[f"{prefix}jitter_{name}_s"] = number(f"{term}e-12")
        for code in range(model.CODES):
            tag = f"{code:02d}"
            result[f"{prefix}current_a_{tag}"] = number(f"{i0 + di * code}e-9")
            result[f"{prefix}cap_f_{tag}"] = number(f"{cap}e-12")
            result[f"{prefix}td_s_{tag}"] = number(f"{td}e-12")
            result[f"{prefix}tg_s_{tag}"] = number(f"{tg}e-12")
    return result


def write(name, comment, vref_high=0.6, jitter=False, edit=None):
    path = HERE / name
    model.write_params(path, values(vref_high, jitter), comment)
    if edit:
        lines = path.read_text().splitlines()
        path.write_text("\n".join(edit(lines)) + "\n")


# ------------------------------------------------------------------------------
# Garbled copies
# ------------------------------------------------------------------------------

def replace_value(key, text):
    def edit(lines):
        return [line[:len(line) - len(line.split()[-1])] + text
                if line.split()[:1] == [key] else line for line in lines]
    return edit


def repeat(key):
    def edit(lines):
        result = []
        for line in lines:
            result.append(line)
            if line.split()[:1] == [key]:
                result.append(line)
        return result
    return edit


def drop(key):
    return lambda lines: [line for line in lines if line.split()[:1] != [key]]


def insert_before(key, new_line):
    def edit(lines):
        result = []
        for line in lines:
            if line.split()[:1] == [key]:
                result.append(new_line)
            result.append(line)
        return result
    return edit


write("model_known.params", [
    f"jujrc_model known answers, written by {GENERATOR}: no jitter, sides of",
    "different capacitance, current, td and tg, so that a swapped half or a factor of",
    "2 moves period or duty. current(code) = i0 + di * code: low a 4 uA + 0.125 uA/code,",
    "low b 6 uA + 0.1 uA/code, high a 36 uA + 1 uA/code, high b 40 uA + 1.25 uA/code."],
    vref_high=0.5)
write("model_jitter.params", [
    f"jujrc_model jitter check, written by {GENERATOR}: the means of model_known.params",
    "with jitter terms whose charging-current (source) term dominates, so that treating",
    "it as uncorrelated between the halves moves the period jitter by about 28 %."],
    jitter=True)
write("model_garbled.params", [
    f"jujrc_model garbled case, written by {GENERATOR}: high_a_tg_s_00 carries a SPICE suffix"],
    edit=replace_value("high_a_tg_s_00", "0.8n"))
write("model_duplicate_key.params", [
    f"jujrc_model garbled case, written by {GENERATOR}: low_b_td_s_00 appears twice"],
    edit=repeat("low_b_td_s_00"))
write("model_missing_key.params", [
    f"jujrc_model garbled case, written by {GENERATOR}: high_b_current_a_17 is missing"],
    edit=drop("high_b_current_a_17"))
write("model_unknown_key.params", [
    f"jujrc_model garbled case, written by {GENERATOR}: unknown key low_a_cap_pf"],
    edit=insert_before("low_a_jitter_comparator_s", "low_a_cap_pf                2.0"))
