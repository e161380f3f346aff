import math
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest

from tests.benchlog import figures, run_bench
from tests.workers import fresh_folder, jobs

DECISION = {"delay_ns", "vin_mv", "wrong", "memory", "kick_mv", "kick_cm_mv"}
# The regeneration is read from two inputs a decade apart, at a step fine enough to resolve some 20 ps.
STEP = "step=0.02n"


def schematic_run(bench, logs, out, at=()):
    return run_bench(bench, "tt", logs, schematic=True, out=out, at=at)


@pytest.fixture(scope="module")
def decisions(request):
    """The comparator bench at 1 mV and 10 mV, and the latch's operating point, run side by side."""
    folder = fresh_folder(request)
    runs = {
        "small": ("comparator", [("post.log", DECISION)], folder / "small", ("vsmall=1m", STEP)),
        "large": ("comparator", [("post.log", DECISION)], folder / "large", ("vsmall=10m", STEP)),
        "regen": ("comparator_regen", [("run.log", {"gm_n_us", "gm_p_us", "c_device_ff", "outp_v",
                                                    "outn_v"})], folder / "regen", ()),
    }
    with ThreadPoolExecutor(max_workers=jobs()) as pool:
        futures = {key: pool.submit(schematic_run, *args) for key, args in runs.items()}
        return {key: future.result() for key, future in futures.items()}


def test_every_decision_is_right_and_quick(decisions):
    for key in ("small", "large"):
        found = decisions[key]
        assert found["wrong"] == 0 and found["memory"] == 0
        assert 0 < found["delay_ns"] < 100


def test_applied_input_is_the_wanted_one(decisions):
    # k undoes the top plates' stray capacitance, so the input at the latch edge is within 5% of the step
    assert decisions["small"]["vin_mv"] == pytest.approx(1.0, rel=0.05)
    assert decisions["large"]["vin_mv"] == pytest.approx(10.0, rel=0.05)


def test_larger_input_decides_sooner(decisions):
    assert decisions["large"]["delay_ns"] < decisions["small"]["delay_ns"]


def test_operating_point_is_balanced(decisions):
    regen = decisions["regen"]
    assert regen["outp_v"] == pytest.approx(regen["outn_v"], abs=1e-6)


def test_regeneration_time_constant_against_c_over_gm(decisions):
    """The delays of two inputs a decade apart against C/gm of the NMOS latch at the balanced point.

    The outputs start at VDD, so the PMOS latch is off while the imbalance grows and the NMOS latch
    regenerates alone. The schematic has no wiring and no junctions, so C is the devices' own. Both
    outputs also fall together for part of the decision, when their difference grows more slowly,
    so the delays read a longer time constant than C/gm, but never twice it.
    """
    small, large, regen = decisions["small"], decisions["large"], decisions["regen"]
    measured = (small["delay_ns"] - large["delay_ns"]) / math.log(large["vin_mv"] / small["vin_mv"]) * 1e3
    by_hand = regen["c_device_ff"] / regen["gm_n_us"] * 1e3             # fF / uS is ns
    assert 1.0 < measured / by_hand < 2.0


# OFFSET SEARCH

@pytest.fixture(scope="module")
def offset_deck(request):
    """The folder of one schematic run of the offset bench, whose deck the cases below edit."""
    out = fresh_folder(request)
    found = schematic_run("comparator_offset", [("run.log", {"offset_mv"})], out)
    return found["offset_mv"], out / "spec" / "comparator_offset" / "tt"


def edited_run(folder, work, shift, bound=None):
    """The offset bench with INP raised by shift volts and, if given, its own bound, run by ngspice in work."""
    shutil.copy(folder / "cells.spice", work / "cells.spice")
    deck = (folder / "run.sp").read_text()
    edited = deck.replace("vinp inp 0 'vcm + vin/2'", f"vinp inp 0 'vcm + vin/2 + {shift}'")
    if bound is not None:
        edited = re.sub(r"bound=\S+", f"bound={bound}", edited)
    assert edited != deck
    (work / "run.sp").write_text(edited)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def offset_of(text):
    return figures(text, {"offset_mv"})["offset_mv"]


def test_balanced_schematic_has_no_offset(offset_deck):
    offset, _ = offset_deck
    assert abs(offset) < 0.01


@pytest.mark.parametrize("shift, offset", [("2m", -2.0), ("-3m", 3.0)])
def test_known_input_shift_reads_as_the_opposite_offset(offset_deck, own_folder, shift, offset):
    # INP raised by 2 mV decides high 2 mV early, so INP must sit 2 mV below INN to turn
    assert offset_of(edited_run(offset_deck[1], own_folder, shift)) == pytest.approx(offset, abs=0.01)


def test_offset_past_the_bound_is_not_printed(offset_deck, own_folder):
    text = edited_run(offset_deck[1], own_folder, "2m", bound="1.5m")
    assert "does not turn between the bounds" in text
    with pytest.raises(ValueError, match="offset_mv"):
        offset_of(text)


def test_offset_just_inside_the_bound_is_found(offset_deck, own_folder):
    assert offset_of(edited_run(offset_deck[1], own_folder, "1.4m", bound="1.5m")) == pytest.approx(-1.4, abs=0.01)
