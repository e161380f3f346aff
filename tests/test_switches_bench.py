import pytest

from tests.benchlog import figures, simulate
from tests.workers import fresh_folder

NAMES = {"ron_peak_kohm", "ron_peak_v", "ron_std_peak_kohm", "ron_mid_kohm", "ron_low_kohm", "ron_mid_ac_kohm",
         "ioff_pa"}


@pytest.fixture(scope="module")
def tt(request):
    return simulate("switches", "tt", NAMES, fresh_folder(request))


def test_reader_refuses_a_log_without_every_figure():
    with pytest.raises(ValueError, match="ron_peak_kohm"):
        figures("\n".join(f"{name} = 1.0" for name in NAMES - {"ron_peak_kohm"}), NAMES)


def test_reader_refuses_a_garbled_value():
    with pytest.raises(ValueError):
        figures("\n".join(f"{name} = {'1,0' if name == 'ioff_pa' else '1.0'}" for name in NAMES), NAMES)


def test_on_resistance_from_the_dc_difference_agrees_with_the_ac_test_source(tt):
    assert tt["ron_mid_kohm"] == pytest.approx(tt["ron_mid_ac_kohm"], rel=0.01)


def test_peak_lies_between_the_summing_node_level_and_the_top_of_the_swing(tt):
    assert 0.8 <= tt["ron_peak_v"] <= 1.3
    assert tt["ron_low_kohm"] < tt["ron_mid_kohm"] <= tt["ron_peak_kohm"]


def test_low_threshold_switch_is_below_the_standard_one_of_the_same_widths(tt):
    assert tt["ron_peak_kohm"] < tt["ron_std_peak_kohm"]


def test_switch_off_leaks_far_less_than_it_conducts(tt):
    on_current_pa = 0.5 / (tt["ron_peak_kohm"] * 1e3) * 1e12
    assert 0 < tt["ioff_pa"] < 1e-6 * on_current_pa


def test_standard_switch_agrees_with_the_review_figure_scaled_to_four_times_its_widths(tt):
    # Design review of the readout plan, finding 9: a 2 and 4 um gate reads 5.5 kohm at tt.
    assert tt["ron_std_peak_kohm"] == pytest.approx(5.5 / 4, rel=0.05)


def test_a_bench_that_cannot_run_fails(own_folder):
    with pytest.raises(RuntimeError):
        simulate("no_such_bench", "tt", NAMES, own_folder)
