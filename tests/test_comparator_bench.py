import math
import re
import shutil
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor

import pytest

from tests.benchlog import ROOT, figures, run_bench
from tests.test_comparator_post import run_main
from tests.workers import fresh_folder, jobs

CASES = ROOT / "tests" / "cases" / "comparator_bench"
DECISION = {"delay_ns", "vin_mv", "wrong", "memory", "kick_mv", "kick_cm_mv"}
# The regeneration is read from two inputs a decade apart, at a step fine enough to resolve some 20 ps.
STEP = "step=0.02n"
# The rows on the input common mode run the bench at other levels too. Naming the bench's own level
# runs it there alone.
NOMINAL = "vcm=" + re.search(r"\bvcm=(\S+)", (ROOT / "build" / "bench" / "comparator.spice").read_text()).group(1)


def schematic_run(bench, logs, out, at=()):
    return run_bench(bench, "tt", logs, schematic=True, out=out, at=at)


@pytest.fixture(scope="module")
def decisions(request):
    """The comparator bench at 1 mV and 10 mV, and the latch's operating point, run side by side."""
    folder = fresh_folder(request)
    runs = {
        "small": ("comparator", [("post.log", DECISION)], folder / "small", ("vsmall=1m", STEP, NOMINAL)),
        "large": ("comparator", [("post.log", DECISION)], folder / "large", ("vsmall=10m", STEP, NOMINAL)),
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


# REPLAYED WAVEFORMS

def post(folder):
    """The exit code and output of the post script on the run.log in folder."""
    result = run_main(folder)
    return result.returncode, result.stdout + result.stderr


def bench_lines():
    """The netlisted bench's parameters and .control block, which hold every measure of a decision."""
    deck = (ROOT / "build" / "bench" / "comparator.spice").read_text()
    start = deck.index("**** begin user architecture code")
    return deck[start:deck.index("**** end user architecture code", start)]


def ramp(points, start, end, before, after):
    points += [f"{start} {before}", f"{end} {after}"]


def pwl(points):
    return "pwl(" + " ".join(points) + ")"


def replay_deck(case):
    """A deck that plays a case's latch outputs and bits into the bench's nets and measures them with the bench's lines.

    The inputs step as the bench steps the summer, without the summer.
    """
    rows = [line.split() for line in case.read_text().splitlines() if line and not line.startswith("#")]
    edge = "'{n}*period + tedge + {ns}n'"
    outputs = {"OUTN": ["0 'vdd'"], "OUTP": ["0 'vdd'"]}
    bits = {"BIT": ["0 0"], "BITB": ["0 'vdd'"]}
    levels = {"BIT": "0", "BITB": "1"}
    inputs = {"+": ["0 'vcm'"], "-": ["0 'vcm'"]}
    for n, (number, side, split, bit, bitb, bit_ns, bitb_ns) in enumerate(rows):
        assert int(number) == n and (side == "none") == (split == "-"), f"{case.name}: decision {n}"
        if side != "none":
            ramp(outputs[side], edge.format(n=n, ns=float(split) - 0.9), edge.format(n=n, ns=float(split) + 0.1),
                 "'vdd'", "0")
            ramp(outputs[side], f"'{n + 1}*period + gap'", f"'{n + 1}*period + gap + edge'", "0", "'vdd'")
        for name, level, ns in (("BIT", bit, bit_ns), ("BITB", bitb, bitb_ns)):
            assert (level != levels[name]) == (ns != "-"), f"{case.name}: decision {n}, {name}"
            if ns != "-":
                ramp(bits[name], edge.format(n=n, ns=float(ns) - 0.2), edge.format(n=n, ns=float(ns) + 0.2),
                     "'vdd'" if levels[name] == "1" else "0", "'vdd'" if level == "1" else "0")
                levels[name] = level
        for sign in inputs:
            step = f"'vcm {sign} s{n}/2'"
            ramp(inputs[sign], f"'{n}*period + rise'", f"'{n}*period + rise + edge'", "'vcm'", step)
            ramp(inputs[sign], f"'{n}*period + fall'", f"'{n}*period + fall + edge'", step, "'vcm'")
    return "\n".join([
        "* replayed latch waveforms through the comparator bench's measures",
        bench_lines(),
        ".param tedge='gap + edge + width - lead + edge/2'",
        "vsupply vdd 0 'vdd'",
        "vlatch latch 0 pulse('vdd' 0 'gap' 'edge' 'edge' 'width - lead' 'period')",
        f"vsump sump 0 {pwl(inputs['+'])}",
        f"vsumn sumn 0 {pwl(inputs['-'])}",
        ".subckt comparator INP INN LATCH BIT BITB VDD VSS",
        f"voutn outn VSS {pwl(outputs['OUTN'])}",
        f"voutp outp VSS {pwl(outputs['OUTP'])}",
        f"vbit BIT VSS {pwl(bits['BIT'])}",
        f"vbitb BITB VSS {pwl(bits['BITB'])}",
        ".ends comparator",
        "xcmp sump sumn latch bit bitb vdd 0 comparator",
        ".end",
        "",
    ])


def replay(folder, name):
    (folder / "run.sp").write_text(replay_deck(CASES / f"replay_{name}.txt"))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    text = result.stdout + result.stderr
    (folder / "run.log").write_text(text)
    return text, *post(folder)


def test_replayed_decisions_give_their_delays(own_folder):
    text, code, said = replay(own_folder, "right")
    assert code == 0, said
    found = figures(said, {"delay_ns", "delay_latch_ns", "delay_bit_ns", "delay_latch_flip_ns",
                           "delay_latch_repeat_ns", "delay_pos_ns", "delay_neg_ns", "flips", "repeats", "wrong"})
    expected = {"delay_ns": 2.5, "delay_latch_ns": 1.6, "delay_bit_ns": 2.5, "delay_latch_flip_ns": 1.5,
                "delay_latch_repeat_ns": 1.6, "delay_pos_ns": 2.3, "delay_neg_ns": 2.5, "flips": 5, "repeats": 4,
                "wrong": 0}
    assert found == pytest.approx(expected, abs=0.005)


def test_decision_that_never_resolves_fails(own_folder):
    # The latch outputs of decision 1 stay together, so its measure fails and nothing of an earlier pass stands in.
    text, code, said = replay(own_folder, "unresolved")
    assert "delay_latch_ns_0 =" in text and "delay_latch_ns_2 =" in text
    assert "delay_latch_ns_1 =" not in text
    assert code != 0 and "decision 1 lacks delay_latch_ns" in said


def test_bit_without_bitb_fails(own_folder):
    text, code, said = replay(own_folder, "bit_alone")
    assert "delay_bit_ns_1 =" in text and "delay_bitb_ns_1 =" not in text
    assert code != 0 and "decision 1: BIT and BITB both end high" in said


def test_bitb_without_bit_fails(own_folder):
    text, code, said = replay(own_folder, "bitb_alone")
    assert "delay_bit_ns_1 =" not in text and "delay_bitb_ns_1 =" not in text
    assert code != 0 and "decision 1: BIT and BITB both end low" in said


# BEHAVIOURAL COMPARATORS

def own_rows():
    rows = tomllib.loads((ROOT / "signoff" / "readout.toml").read_text())["spec"]
    return {row["name"]: row for row in rows if row.get("cell") == "comparator"}


@pytest.fixture(scope="module")
def bench_run(request):
    """The folder of one schematic run of the comparator bench at tt, whose deck the cases below reuse."""
    out = fresh_folder(request)
    schematic_run("comparator", [("post.log", DECISION)], out, at=(NOMINAL,))
    return out / "spec" / "comparator" / f"tt_{NOMINAL.replace('=', '_')}"


def behavioural_run(source, folder, heed, lean):
    """The bench's run at tt, at its own step, with behavioural.spice as the cell."""
    cells = (source / "cells.spice").read_text()
    start = cells.lower().index(".subckt comparator ")
    end = cells.lower().index(".ends comparator", start) + len(".ends comparator")
    model = (CASES / "behavioural.spice").read_text()
    assert "heed=1 lean=0" in model
    model = model.replace("heed=1 lean=0", f"heed={heed} lean={lean}")
    (folder / "cells.spice").write_text(cells[:start] + model + cells[end:])
    shutil.copy(source / "run.sp", folder / "run.sp")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr
    code, said = post(folder)
    assert code == 0, said
    return figures(said, {"wrong", "memory", "flips", "repeats", "delay_ns"})


def test_honest_behavioural_comparator_passes(own_folder, bench_run):
    found = behavioural_run(bench_run, own_folder, heed=1, lean=0)
    rows = own_rows()
    assert found["wrong"] <= rows["comparator_wrong"]["max"] and found["memory"] <= rows["comparator_memory"]["max"]
    assert found["flips"] > 0 and found["repeats"] > 0


@pytest.mark.parametrize("heed, lean", [
    (1, "5m"),                                          # leans toward its held bit
    (0, "-5m"),                                         # ignores its input and changes the bit
    (1, "-5m"),                                         # leans away from its held bit, wrong only where it repeats
])
def test_faulty_behavioural_comparator_fails(own_folder, bench_run, heed, lean):
    found = behavioural_run(bench_run, own_folder, heed=heed, lean=lean)
    rows = own_rows()
    assert found["wrong"] > rows["comparator_wrong"]["max"] or found["memory"] > rows["comparator_memory"]["max"]
