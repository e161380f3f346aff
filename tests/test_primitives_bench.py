import math
import re
import subprocess
from pathlib import Path

import pytest

from tests.benchlog import figures, simulate
from tests.workers import fresh_folder

ROOT = Path(__file__).resolve().parent.parent
NAMES = {"mirror_ratio2", "mirror_ratio3", "mirror_vgs", "mirror_fold_ratio2", "mirror_fold_ratio3",
         "pair_id_a_ua", "pair_id_b_ua", "pair_offset_mv", "pair_vsg", "pair_gm_ua_v", "pair_cin_ff",
         "pair_gm_dc_ua_v", "mirror_noise_pa"}

# pfet_01v8 in the kit's model: oxide thickness, its permittivity, and gate overlap per width
TOXE = 4.23e-9
EPSROX = 3.9
CGDO = 5.248925e-11
W_SIDE, L_PAIR = 20e-6, 0.5e-6


@pytest.fixture(scope="module")
def tt(request):
    return simulate("primitives", "tt", NAMES, fresh_folder(request))


def test_reader_refuses_a_log_without_every_figure():
    with pytest.raises(ValueError, match="pair_gm_ua_v"):
        figures("\n".join(f"{name} = 1.0" for name in NAMES - {"pair_gm_ua_v"}), NAMES)


def test_reader_refuses_a_garbled_value():
    with pytest.raises(ValueError):
        figures("\n".join(f"{name} = {'x1' if name == 'mirror_vgs' else '1.0'}" for name in NAMES), NAMES)


def test_mirror_ratio_at_equal_drain_voltage_is_the_unit_count_ratio(tt):
    assert tt["mirror_ratio2"] == pytest.approx(4.0, rel=1e-4)
    assert tt["mirror_ratio3"] == pytest.approx(4.0, rel=1e-4)


def test_mirror_gives_less_current_at_the_lower_fold_node_voltage(tt):
    assert tt["mirror_vgs"] > 0.35
    assert 3.6 < tt["mirror_fold_ratio2"] < tt["mirror_ratio2"]
    assert tt["mirror_fold_ratio3"] == pytest.approx(tt["mirror_fold_ratio2"], rel=1e-4)


def test_pair_splits_the_tail_current_evenly(tt):
    assert tt["pair_id_a_ua"] + tt["pair_id_b_ua"] == pytest.approx(24.0, rel=1e-4)
    assert abs(tt["pair_offset_mv"]) < 1e-3


def test_pair_gm_from_ac_agrees_with_a_dc_sweep(tt):
    assert tt["pair_gm_ua_v"] == pytest.approx(tt["pair_gm_dc_ua_v"], rel=5e-3)
    assert 5 < tt["pair_gm_ua_v"] / tt["pair_id_a_ua"] < 30


def test_pair_input_capacitance_agrees_with_the_oxide_and_overlap_capacitance(tt):
    cox = EPSROX * 8.854e-12 / TOXE
    hand = (2 / 3 * cox * W_SIDE * L_PAIR + 2 * CGDO * W_SIDE) * 1e15
    assert tt["pair_cin_ff"] == pytest.approx(hand, rel=0.1)


def test_noise_reading_gives_the_thermal_noise_of_a_known_resistor():
    deck = ROOT / "tests" / "cases" / "primitives" / "noise_method.spice"
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    match = re.search(r"^mirror_noise_pa = (\S+)$", result.stdout, re.MULTILINE)
    assert match, result.stdout + result.stderr
    resistance, load, kelvin = 10e6, 10e3, 300.15
    hand = math.sqrt(4 * 1.380649e-23 * kelvin / resistance) * resistance / (resistance + load) * 1e12
    assert float(match.group(1)) == pytest.approx(hand, rel=1e-3)
