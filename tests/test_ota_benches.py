import pytest

from design.ota_sizing import run
from loop.study import read_step
from tests.benchlog import run_bench
from tests.workers import fresh_folder


def schematic_run(request, bench, corner, logs):
    return run_bench(bench, corner, logs, schematic=True, out=fresh_folder(request))


@pytest.fixture(scope="module")
def loop(request):
    return schematic_run(request, "ota_loop", "tt", [("run.log", {"gain_db", "icm_v", "idd_ua"}),
                                                     ("post.log", {"ugf_mhz", "pm_deg"})])


@pytest.fixture(scope="module")
def bias(request):
    return schematic_run(request, "ota_bias", "tt", [("run.log", {"icm_v", "tail_ua", "idd_ua"})])


@pytest.fixture(scope="module")
def open_loop(request):
    return schematic_run(request, "ota_ac", "tt", [("run.log", {"gain_db", "ugf_mhz", "pm_deg", "noise_nv"})])


@pytest.fixture(scope="module")
def settle(request):
    return schematic_run(request, "ota_settle", "tt", [("run.log", {"error_pct", "tau_ns", "step_mv", "slew_ns"})])


@pytest.fixture(scope="module")
def script():
    return run()[2]["tt"]


def test_unity_gain_frequency_agrees_between_the_transient_probe_and_ac(loop, open_loop):
    assert loop["ugf_mhz"] == pytest.approx(open_loop["ugf_mhz"], rel=0.05)


def test_phase_margin_agrees_between_the_transient_probe_and_ac(loop, open_loop):
    assert abs(loop["pm_deg"] - open_loop["pm_deg"]) < 5


def test_switched_capacitor_load_lowers_the_clocked_gain(loop, open_loop):
    # 44 Mohm of switched capacitor against the cascoded output takes a few dB, not none and not tens
    assert 2 < open_loop["gain_db"] - loop["gain_db"] < 10


def test_gain_agrees_with_the_sizing_script(loop, open_loop, script):
    assert abs(loop["gain_db"] - script["gain_db"]) < 3
    assert abs(open_loop["gain_db"] - script["static_gain_db"]) < 4


def test_input_noise_agrees_with_the_sizing_script(open_loop, script):
    # The same devices in both, so a lost factor of two (a half of the pair, say) shows
    assert open_loop["noise_nv"] == pytest.approx(script["noise_nv"], rel=0.1)


def test_phase_margin_and_crossover_agree_with_the_sizing_script(loop, script):
    assert abs(loop["pm_deg"] - script["pm_deg"]) < 10
    assert loop["ugf_mhz"] == pytest.approx(script["unity_mhz"], rel=0.1)


def test_input_common_mode_and_tail_current_match_the_plan(loop, bias, script):
    assert abs(loop["icm_v"] - 0.3) < 0.01
    assert abs(bias["icm_v"] - 0.3) < 0.01
    assert bias["tail_ua"] == pytest.approx(script["tail_ua"], rel=0.05)


def test_bias_bench_holds_the_loop_bench_operating_point(loop, bias):
    # Both close the same feedback with the CMFB clocked, so only the steps and tones differ.
    assert bias["icm_v"] == pytest.approx(loop["icm_v"], abs=0.002)
    assert bias["idd_ua"] == pytest.approx(loop["idd_ua"], rel=0.01)


def test_supply_current_stays_within_the_budget(loop, script):
    assert loop["idd_ua"] <= 60
    assert loop["idd_ua"] == pytest.approx(script["supply_ua"], rel=0.1)


def test_settling_takes_the_loop_step_with_its_margin(settle):
    # The deck steps by 1.25 loop_step, and nothing less than the loop's own largest step will do.
    assert settle["step_mv"] == pytest.approx(1250 * read_step(), rel=0.01)
    assert settle["step_mv"] > 1000 * read_step()
    assert settle["error_pct"] < 0.1


def test_settling_time_constant_agrees_with_the_script(settle, script):
    assert settle["tau_ns"] == pytest.approx(script["tau_ns"], rel=0.25)


def test_slewing_time_agrees_with_the_script_slew_rate(settle, script):
    # Slewing at the script's rate (single-ended, so twice that differentially) ends where the
    # error is slew rate times tau. The output first kicks about 30 mV against the step.
    rate = 2 * script["slew_v_us"] * 1e-3  # V/ns, differential
    hand = ((settle["step_mv"] + 30) * 1e-3 - rate * settle["tau_ns"]) / rate
    assert settle["slew_ns"] == pytest.approx(hand, rel=0.3)
