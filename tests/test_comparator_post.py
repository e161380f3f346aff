import os
import subprocess
import sys
from pathlib import Path

import pytest

from benches.comparator_post import PostError, read_decisions, summary

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "comparator_post" / "decisions.txt"


def log(**changes):
    """The recorded run with some lines set to new values, or dropped where the value is None."""
    lines = []
    for line in CASE.read_text().splitlines():
        name = line.split(" = ")[0]
        if name in changes:
            if changes[name] is None:
                continue
            line = f"{name} = {changes[name]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def figures(**changes):
    return summary(read_decisions(log(**changes)))


def test_recorded_run():
    found = figures()
    assert found["delay_ns"] == pytest.approx(0.831)
    assert found["delay_pos_ns"] == pytest.approx(0.831)
    assert found["delay_neg_ns"] == pytest.approx(0.830)
    assert found["vin_mv"] == pytest.approx(1.047515)
    assert found["wrong"] == 0 and found["memory"] == 0


@pytest.mark.parametrize("slow", ["delay_ns_1", "delay_ns_6", "delay_ns_2", "delay_ns_4"])
def test_worst_delay_is_picked_wherever_it_stands(slow):
    found = figures(**{slow: 7.5})
    assert found["delay_ns"] == 7.5
    sign = "pos" if slow[-1] in "16" else "neg"
    other = "neg" if sign == "pos" else "pos"
    assert found[f"delay_{sign}_ns"] == 7.5
    assert found[f"delay_{other}_ns"] < 1


@pytest.mark.parametrize("first, second", [(2.0, 3.0), (3.0, 2.0)])
def test_unequal_delays_in_both_orders(first, second):
    found = figures(delay_ns_1=first, delay_ns_2=second)
    assert found["delay_ns"] == 3.0


@pytest.mark.parametrize("first, second", [(0.5, 0.9), (0.9, 0.5)])
def test_least_input_and_largest_kickback_in_both_orders(first, second):
    found = figures(vin_mv_1=first, vin_mv_6=second, kick_mv_2=first * 10, kick_mv_4=second * 10)
    assert found["vin_mv"] == 0.5
    assert found["kick_mv"] == 9.0


def test_bit_just_past_half_the_supply_counts_as_its_side():
    assert figures(bit_1=0.51)["wrong"] == 0
    assert figures(bit_1=0.49)["wrong"] == 1


def test_wrong_decision_after_a_large_input_is_memory():
    found = figures(bit_4=1.0)
    assert found["wrong"] == 1 and found["memory"] == 1


def test_wrong_decision_of_a_small_input_is_not_memory():
    found = figures(bit_2=1.0)
    assert found["wrong"] == 1 and found["memory"] == 0


@pytest.mark.parametrize("changes, says", [
    ({"delay_ns_4": None}, "lacks delay_ns"),
    ({"delay_ns_4": "nan"}, "not finite"),
    ({"delay_ns_4": "1.2.3"}, "not a number"),
    ({"vin_mv_1": -1.0}, "wrong sign"),
    ({"vin_mv_1": 0}, "wrong sign"),
    ({"positive_1": 0.5}, "must be 0 or 1"),
    ({"bit_1": 1.2}, "of the supply"),
    ({"delay_ns_1": -0.2}, "not after the latch edge"),
    ({"after_large_4": 0, "after_large_6": 0}, "memory is not measured"),
])
def test_bad_records_fail(changes, says):
    with pytest.raises(PostError, match=says):
        figures(**changes)


def test_one_sign_only_fails():
    text = "\n".join(line for line in log().splitlines() if not line.split(" = ")[0].endswith(("_2", "_4")))
    with pytest.raises(PostError, match="negative input"):
        summary(read_decisions(text))


def test_value_printed_twice_fails():
    with pytest.raises(PostError, match="printed twice"):
        read_decisions(log() + "delay_ns_1 = 1.0\n")


def test_empty_run_fails():
    with pytest.raises(PostError, match="no decision"):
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
    assert "memory = 0" in result.stdout


def test_main_fails_without_a_log(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "comparator_post" in result.stderr
