import importlib.util
import re
from pathlib import Path

import pytest

from mosaic.plan import read_plan

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "mim_units"
SPEC = importlib.util.spec_from_file_location("mim_units", ROOT / "benches" / "mim_units.py")
mim_units = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mim_units)
MimError = mim_units.MimError


def case(name):
    return (CASES / name).read_text()


# LOG

def test_log_gives_every_instance():
    found = mim_units.read_log(case("good.txt"))
    assert list(found) == list(mim_units.NAMES)
    assert found["unit1"] == pytest.approx(102.29847227)
    assert found["m4"] == pytest.approx(409.05041393)


@pytest.mark.parametrize("name, words", [
    ("missing.txt", "no m4_ff"),
    ("blank.txt", "no unit1_ff"),
    ("garbled.txt", "unit3_ff = '1.02211e+0x' is not a number"),
    ("empty_value.txt", "four_ff = '' is not a number"),
    ("negative.txt", "unit5_ff = -1.0222896124e+02 is not a positive capacitance"),
    ("nan.txt", "unit6_ff = nan is not a positive capacitance"),
    ("twice.txt", "m4_ff is printed twice"),
    ("error.txt", "ngspice reported an error"),
])
def test_bad_log_fails(name, words):
    with pytest.raises(MimError, match=re.escape(words)):
        mim_units.read_log(case(name), name)


# FIGURES

def test_relative_sigma():
    assert mim_units.relative_sigma([1.0, 2.0, 3.0]) == pytest.approx(0.5)


def test_sigma_of_one_sample_fails():
    with pytest.raises(MimError, match="two samples"):
        mim_units.relative_sigma([102.2])


PLAN = (29, 29, 17, 29)
EARLIER = (10, 10, 17, 29)
OLDER = 0.028 / 6.975                    # 2.8% um over the side of a 7 um unit less 0.025 um


def test_hand_notch_figures():
    assert mim_units.planned_a(PLAN) == pytest.approx(17 / 29)
    assert mim_units.notch(17 / 29) == pytest.approx(80030.3, abs=0.1)
    assert mim_units.notch_slope(0.586) == pytest.approx(72.0e3, abs=50)
    assert 3 * mim_units.notch_sigma(0.000657, PLAN) == pytest.approx(33.5, abs=0.05)
    assert 3 * mim_units.notch_sigma(OLDER, PLAN) == pytest.approx(204.7, abs=0.1)
    assert 3 * mim_units.notch_sigma(OLDER, EARLIER) == pytest.approx(275.3, abs=0.1)


def test_halves_of_the_project_plan():
    assert mim_units.halves(read_plan()) == {"notch1_mc": PLAN, "notch2_mc": PLAN}


def test_plan_without_a_capacitor_fails():
    plan = read_plan()
    del plan["capmat_res2"]["crf"]
    with pytest.raises(MimError, match="no capmat_res2 crf"):
        mim_units.halves(plan)


def sample(units, four, m4):
    return dict(zip(mim_units.SINGLES, units)) | {"four": four, "m4": m4}


def test_summary_pools_the_single_units():
    samples = [sample([100.0] * 7 + [99.0], 399.0, 396.0), sample([100.0] * 7 + [101.0], 401.0, 404.0)]
    figures = mim_units.summarise(samples, {"notch1_mc": PLAN})
    assert figures["samples"] == 2
    assert figures["unit_ff"] == pytest.approx(100.0)
    assert figures["unit_pct"] == pytest.approx((2 / 15) ** 0.5)
    assert figures["four_pct"] == pytest.approx(2 ** 0.5 / 4)
    assert figures["m4_pct"] == pytest.approx(2 ** 0.5)
    units, centre, spread = figures["notches"]["notch1_mc"]
    assert units == PLAN
    assert centre == pytest.approx(80030.3, abs=0.1)
    assert spread == pytest.approx(3 * mim_units.notch_sigma((2 / 15) ** 0.5 / 100, PLAN))


def test_samples_without_mismatch_fail():
    samples = [sample([100.0] * 7 + [99.0], 400.0, 396.0), sample([100.0] * 7 + [101.0], 400.0, 404.0)]
    with pytest.raises(MimError, match="drew no mismatch"):
        mim_units.summarise(samples, {"notch1_mc": PLAN})


# LIMITS

def test_rows_of_the_specification():
    assert mim_units.windows() == {"notch1_mc": (79700, 80300), "notch2_mc": (79700, 80300)}


def limits(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return path


ROW = '[[spec]]\nname = "{}"\nmin = {}\nmax = {}\n'


@pytest.mark.parametrize("text, words", [
    (None, "no such file"),
    ("[[spec]\n", "not valid TOML"),
    (ROW.format("notch1_mc", 79700, 80300), "no row notch2_mc"),
    (ROW.format("notch1_mc", 79700, 80300) + ROW.format("notch2_mc", 80300, 79700), "min below its max"),
    (ROW.format("notch1_mc", 79700, 80300) + '[[spec]]\nname = "notch2_mc"\nmin = "79700"\nmax = 80300\n',
     "no numeric min"),
])
def test_bad_limits_fail(tmp_path, text, words):
    path = tmp_path / "limits.toml" if text is None else limits(tmp_path, text)
    with pytest.raises(MimError, match=words):
        mim_units.windows(path)


def figures(*spreads):
    return {"notches": {f"row{k}": (PLAN, 80030.0, spread) for k, spread in enumerate(spreads, 1)}}


@pytest.mark.parametrize("spread, failed", [(269.9, []), (270.1, ["row1"])])
def test_upper_bound(spread, failed):
    assert mim_units.outside(figures(spread), {"row1": (79700, 80300)}) == failed


@pytest.mark.parametrize("spread, failed", [(329.9, []), (330.1, ["row1"])])
def test_lower_bound(spread, failed):
    assert mim_units.outside(figures(spread), {"row1": (79700, 80400)}) == failed


@pytest.mark.parametrize("spreads, failed", [((200.0, 280.0), ["row2"]), ((280.0, 200.0), ["row1"])])
def test_wider_resonator_fails_in_either_order(spreads, failed):
    bounds = {"row1": (79700, 80300), "row2": (79700, 80300)}
    assert mim_units.outside(figures(*spreads), bounds) == failed


def test_report_says_inside_or_outside():
    samples = [sample([100.0] * 7 + [99.0], 399.0, 396.0), sample([100.0] * 7 + [101.0], 401.0, 404.0)]
    result = mim_units.summarise(samples, {"notch1_mc": PLAN, "notch2_mc": EARLIER})
    text = mim_units.report("older", result, {"notch1_mc": (79700, 80300), "notch2_mc": (80000, 80050)})
    assert "notch1_mc  one half of 29, 29, 17, 29 units, 80030.3 Hz" in text
    assert "inside 79700 to 80300 Hz" in text
    assert "outside 80000 to 80050 Hz" in text
