import math

import pytest

from tests.benchlog import simulate
from tests.workers import fresh_folder

FS = 640e3
UNIT_FF = 2.0 * (7 + 0.15) ** 2          # kit model at nominal: 2 fF/um2 over the drawn side plus 0.15 um
PLANS = ("wide", "narrow", "res1p", "res1n", "res2p", "res2n")
NAMES = {"single_ff"} | {f"{plan}_{figure}" for plan in PLANS for figure in ("a", "notch_hz")} \
    | {"res1_notch_hz", "res2_notch_hz"}


def notch(a):
    return FS * math.acos(1 - a / 2) / (2 * math.pi)


@pytest.fixture(scope="module")
def tt(request):
    return simulate("mim_match", "tt", NAMES, fresh_folder(request))


def test_unit_reads_the_kit_capacitance(tt):
    assert tt["single_ff"] == pytest.approx(UNIT_FF, rel=1e-3)


def test_separate_units_give_the_drawn_ratio(tt):
    for plan in ("wide", "narrow"):
        assert tt[f"{plan}_a"] == pytest.approx(17 / 29, rel=1e-5)


def test_matrices_give_the_drawn_ratio_within_their_fringe(tt):
    for plan in ("res1p", "res1n", "res2p", "res2n"):
        assert tt[f"{plan}_a"] == pytest.approx(17 / 29, rel=5e-4)


def test_notch_agrees_with_the_ldi_formula(tt):
    for plan in PLANS:
        assert tt[f"{plan}_notch_hz"] == pytest.approx(notch(tt[f"{plan}_a"]), abs=1.0)
    assert notch(17 / 29) == pytest.approx(80030.3, abs=0.1)


def test_differential_notch_is_the_mean_of_the_halves(tt):
    for res in (1, 2):
        halves = (tt[f"res{res}p_notch_hz"] + tt[f"res{res}n_notch_hz"]) / 2
        assert tt[f"res{res}_notch_hz"] == pytest.approx(halves, abs=1.0)
