import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches.comparator_post import PostError, read_decisions, summary

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "comparator_post" / "decisions.txt"


def log(**changes):
    """The recorded run with some lines set to new values, dropped where the value is None, or added."""
    lines = []
    for line in CASE.read_text().splitlines():
        name = line.split(" = ")[0]
        if name in changes:
            if changes[name] is None:
                continue
            line = f"{name} = {changes[name]}"
        lines.append(line)
    written = {line.split(" = ")[0] for line in lines}
    lines += [f"{name} = {value}" for name, value in changes.items() if value is not None and name not in written]
    return "\n".join(lines) + "\n"


def figures(**changes):
    return summary(read_decisions(log(**changes)))


def renumbered(indices):
    """The recorded decisions of the given numbers alone, numbered from 0 and counted."""
    lines = [f"decisions = {len(indices)}"]
    for new, old in enumerate(indices):
        for line in CASE.read_text().splitlines():
            name, value = line.split(" = ")
            if name.endswith(f"_{old}") and name != "decisions":
                lines.append(f"{name[:-len(str(old))]}{new} = {value}")
    return "\n".join(lines) + "\n"


def test_recorded_run():
    found = figures()
    assert found["delay_ns"] == pytest.approx(0.831)
    assert found["delay_latch_ns"] == pytest.approx(0.660)
    assert found["delay_bit_ns"] == pytest.approx(0.831)
    assert found["delay_latch_flip_ns"] == pytest.approx(0.660)
    assert found["delay_latch_repeat_ns"] == pytest.approx(0.658)
    assert found["flips"] == 5 and found["repeats"] == 4
    assert found["vin_mv"] == pytest.approx(1.047515)
    assert found["kick_mv"] == pytest.approx(9.948823)
    assert found["wrong"] == 0 and found["memory"] == 0


# WORST OF EACH KIND

@pytest.mark.parametrize("slow, kinds", [
    ("delay_latch_ns_0", ("delay_latch_ns", "delay_latch_repeat_ns", "delay_neg_ns")),
    ("delay_latch_ns_8", ("delay_latch_ns", "delay_latch_flip_ns", "delay_pos_ns")),
    ("delay_bit_ns_3", ("delay_bit_ns", "delay_neg_ns")),
    ("delay_bitb_ns_5", ("delay_bit_ns", "delay_pos_ns")),
])
def test_worst_delay_is_picked_wherever_it_stands(slow, kinds):
    found = figures(**{slow: 7.5})
    assert found["delay_ns"] == 7.5
    for kind in kinds:
        assert found[kind] == 7.5
    others = {"delay_latch_ns", "delay_bit_ns", "delay_latch_flip_ns", "delay_latch_repeat_ns", "delay_pos_ns",
              "delay_neg_ns"} - set(kinds)
    for other in others:
        assert found[other] < 1


@pytest.mark.parametrize("latch, bit", [(2.0, 3.0), (3.0, 2.0)])
def test_latch_against_bit_delay_in_both_orders(latch, bit):
    found = figures(delay_latch_ns_1=latch, delay_bit_ns_1=bit)
    assert found["delay_ns"] == 3.0
    assert found["delay_latch_ns"] == latch
    assert found["delay_bit_ns"] == bit


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_bit_against_bitb_delay_in_both_orders(first, second):
    found = figures(delay_bit_ns_6=first, delay_bitb_ns_6=second)
    assert found["delay_bit_ns"] == 3.0 and found["delay_ns"] == 3.0


@pytest.mark.parametrize("flip, repeat", [(2.0, 3.0), (3.0, 2.0)])
def test_flip_against_repeat_in_both_orders(flip, repeat):
    found = figures(delay_latch_ns_1=flip, delay_latch_ns_2=repeat)
    assert found["delay_latch_flip_ns"] == flip
    assert found["delay_latch_repeat_ns"] == repeat
    assert found["delay_latch_ns"] == 3.0 and found["delay_ns"] == 3.0


@pytest.mark.parametrize("first, second", [(0.5, 0.9), (0.9, 0.5)])
def test_least_input_and_largest_kickback_in_both_orders(first, second):
    found = figures(vin_mv_1=first, vin_mv_8=second, kick_mv_5=first * 20, kick_mv_7=second * 20)
    assert found["vin_mv"] == 0.5
    assert found["kick_mv"] == 18.0


# BANDS OF THE BIT

@pytest.mark.parametrize("name", ["held_2", "bit_2", "bitb_4"])
@pytest.mark.parametrize("level, counts", [(0.901, True), (0.899, False)])
def test_high_level_counts_only_within_ten_percent_of_vdd(name, level, counts):
    check_band(name, level, counts)


@pytest.mark.parametrize("name", ["held_4", "bit_4", "bitb_2"])
@pytest.mark.parametrize("level, counts", [(0.099, True), (0.101, False)])
def test_low_level_counts_only_within_ten_percent_of_vss(name, level, counts):
    check_band(name, level, counts)


def check_band(name, level, counts):
    if counts:
        assert figures(**{name: level})["wrong"] == 0
    else:
        index = name.rsplit("_", 1)[1]
        with pytest.raises(PostError, match=f"decision {index}: .* not within 10% of a rail"):
            figures(**{name: level})


@pytest.mark.parametrize("name, level", [("bit_1", 1.06), ("bit_0", -0.06)])
def test_level_beyond_the_rails_fails(name, level):
    with pytest.raises(PostError, match="beyond the rails"):
        figures(**{name: level})


# WRONG AND MEMORY

def test_wrong_decision_after_a_large_input_is_memory():
    found = figures(bit_8=0.0, bitb_8=1.0, delay_bit_ns_8=None, delay_bitb_ns_8=None)
    assert found["wrong"] == 1 and found["memory"] == 1
    assert found["flips"] == 4 and found["repeats"] == 5


def test_wrong_decision_of_a_small_input_is_not_memory():
    found = figures(bit_2=0.0, bitb_2=1.0, delay_bit_ns_2=0.9, delay_bitb_ns_2=0.8, held_3=0.0,
                    delay_bit_ns_3=None, delay_bitb_ns_3=None)
    assert found["wrong"] == 1 and found["memory"] == 0


def test_run_without_a_repeat_prints_no_repeat_delay():
    # Every decision changes the bit, and decision 1 gets a positive input that it decides low.
    text = renumbered([1, 3, 5, 6, 8])
    text = text.replace("positive_1 = 0.0", "positive_1 = 1.0").replace("vin_mv_1 = -", "vin_mv_1 = ")
    found = summary(read_decisions(text))
    assert found["wrong"] == 1 and found["repeats"] == 0
    assert "delay_latch_repeat_ns" not in found


# REFUSALS

@pytest.mark.parametrize("changes, says", [
    ({"delay_latch_ns_4": None}, "decision 4 lacks delay_latch_ns"),
    ({"delay_bitb_ns_3": None}, "decision 3 changes the bit but lacks delay_bitb_ns"),
    ({"delay_bit_ns_1": None}, "decision 1 changes the bit but lacks delay_bit_ns"),
    ({"held_5": None}, "decision 5 lacks held"),
    ({"delay_bit_ns_2": 0.8}, "decision 2 keeps the bit but prints delay_bit_ns"),
    ({"delay_latch_ns_4": "nan"}, "not finite"),
    ({"delay_latch_ns_4": "1.2.3"}, "not a number"),
    ({"bit_7": "0.1e"}, "not a number"),
    ({"decisions": None}, "no count of decisions"),
    ({"decisions": "8.5"}, "count of decisions is 8.5"),
    ({"decisions": "8"}, "decision 8 is past the 8 decisions"),
    ({"decisions": "10"}, "decision 9 lacks"),
    ({"vin_mv_1": -1.0}, "wrong sign"),
    ({"vin_mv_1": 0}, "wrong sign"),
    ({"positive_1": 0.5}, "must be 0 or 1"),
    ({"bitb_1": 1.0}, "decision 1: BIT and BITB both end high"),
    ({"held_6": 0.0}, "decision 6: the bit before the edge is not the bit of decision 5"),
    ({"delay_latch_ns_1": -0.2}, "not after the latch edge"),
    ({"delay_bitb_ns_1": 0.0}, "not after the latch edge"),
    ({"after_large_6": 0, "after_large_8": 0}, "memory is not measured"),
])
def test_bad_records_fail(changes, says):
    with pytest.raises(PostError, match=says):
        figures(**changes)


@pytest.mark.parametrize("indices, says", [
    ([1, 2], "negative input"),
    ([1, 2, 3], "memory is not measured"),
    ([5, 6], "no input has the sign of the one before it"),
])
def test_sequence_that_cannot_judge_fails(indices, says):
    with pytest.raises(PostError, match=says):
        summary(read_decisions(renumbered(indices)))


def test_value_printed_twice_fails():
    with pytest.raises(PostError, match="printed twice"):
        read_decisions(log() + "delay_latch_ns_1 = 1.0\n")


def test_count_printed_twice_fails():
    with pytest.raises(PostError, match="decisions printed twice"):
        read_decisions(log() + "decisions = 9\n")


def test_empty_run_fails():
    with pytest.raises(PostError, match="no count of decisions"):
        read_decisions("idd_ua = 0.2\n")


def run_main(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "benches/comparator_post.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_main_prints_the_figures(tmp_path):
    (tmp_path / "run.log").write_text(log())
    result = run_main(tmp_path)
    assert result.returncode == 0
    assert "delay_ns = 0.831" in result.stdout
    assert "delay_latch_repeat_ns = 0.658" in result.stdout
    assert "memory = 0" in result.stdout


def test_main_fails_without_a_log(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "comparator_post" in result.stderr
