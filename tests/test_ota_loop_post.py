import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from benches.ota_loop_post import PostError, crossover, phasor, read_record, read_settings

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(ugf_mhz|pm_deg) = (\S+)$", re.M)

# One-pole loop A0 / (1 + s/p1) with a second pole p2
A0 = 1000.0
POLE1 = 5e3
POLE2 = 8e6
TONES = [2e6, 3e6, 4e6, 5e6, 6e6, 7e6, 8e6]
STEP = 5e-9
START, STOP = 1e-6, 3e-6


def loop(frequency):
    s = 2j * math.pi * frequency
    return A0 / ((1 + s / (2 * math.pi * POLE1)) * (1 + s / (2 * math.pi * POLE2)))


def hand_crossover():
    # |A|^2 = 1 is a quadratic in x = f^2: x^2 / (p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - A0^2 = 0
    a = 1 / (POLE1 * POLE2) ** 2
    b = 1 / POLE1 ** 2 + 1 / POLE2 ** 2
    c = 1 - A0 ** 2
    frequency = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(frequency / POLE1) + math.atan(frequency / POLE2))
    return frequency, margin


# RECORDS IN THE FORMAT OF WRDATA

def row(values):
    return "".join(f"{value: .8e} " for value in values)


def record_lines(tones=TONES, step=STEP, end=STOP, gain=loop, names=("time", "vod", "vid")):
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    for k in range(round(end / step) + 1):
        t = k * step
        vid = vod = 0.0
        for n, frequency in enumerate(tones):
            angle = 2 * math.pi * frequency * t + 0.3 * n
            value = gain(frequency)
            vid += 0.01 * math.cos(angle)
            vod += 0.01 * abs(value) * math.cos(angle + cmath.phase(value))
        lines.append(row((t, vod, vid)))
    return lines


def write_run(folder, lines=None, settings=None):
    if lines is not None:
        (folder / "ota_loop_record.txt").write_text("\n".join(lines) + "\n")
    if settings is not None:
        (folder / "ota_loop_tones.txt").write_text(settings)


def settings_text(tones=TONES, start=START, stop=STOP):
    return f"tones={':'.join(f'{f:g}' for f in tones)} start={start:g} stop={stop:g}\n"


def post(folder):
    variables = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    variables |= {"SIGNOFF_DIR": str(folder), "PYTHONPATH": str(ROOT)}
    return subprocess.run([sys.executable, "benches/ota_loop_post.py"], cwd=ROOT, env=variables,
                          capture_output=True, text=True, timeout=60)


def figures(folder):
    result = post(folder)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    assert set(found) == {"ugf_mhz", "pm_deg"}, result.stdout
    return found


def fails(folder, words):
    result = post(folder)
    assert result.returncode != 0, result.stdout
    assert not FIGURE.search(result.stdout), result.stdout
    assert "ota_loop_post:" in result.stderr and words in result.stderr, result.stderr


@pytest.fixture
def run(tmp_path):
    write_run(tmp_path, record_lines(), settings_text())
    return tmp_path


# FIGURES AGAINST THE CLOSED FORM

def test_crossover_and_phase_margin_of_two_poles(run):
    frequency, margin = hand_crossover()
    found = figures(run)
    assert found["ugf_mhz"] == pytest.approx(frequency / 1e6, rel=0.02)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_tones_listed_from_the_highest(run):
    frequency, margin = hand_crossover()
    write_run(run, settings=settings_text(tones=TONES[::-1]))
    found = figures(run)
    assert found["ugf_mhz"] == pytest.approx(frequency / 1e6, rel=0.02)
    assert found["pm_deg"] == pytest.approx(margin, abs=0.5)


def read_record_lines(folder, lines):
    path = folder / "record.txt"
    path.write_text("\n".join(lines) + "\n")
    return read_record(path)


def test_lines_as_ngspice_writes_them():
    # header and rows of a wrdata file written by ngspice-45 with wr_singlescale and wr_vecnames
    assert record_lines(end=0)[0] == " time            vod             vid            "
    assert row((1e-8, 3.31686414e-03, 6.27783592e-02)) == " 1.00000000e-08  3.31686414e-03  6.27783592e-02 "
    assert row((2e-6, -4.50536659e-01, -5.68434189e-14)) == " 2.00000000e-06 -4.50536659e-01 -5.68434189e-14 "


# CROSSOVER

def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


def test_crossover_by_hand():
    # log interpolation halfway between 2 and 0.5: sqrt(1 MHz * 2 MHz), phase halfway between -60 and -120
    frequency, margin = crossover([(1e6, polar(2, -60)), (2e6, polar(0.5, -120))])
    assert frequency == pytest.approx(math.sqrt(2) * 1e6, rel=1e-9)
    assert margin == pytest.approx(90, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_crossover_in_both_orders_of_frequency(order):
    gains = [(1e6, polar(4, -80)), (2e6, polar(2, -100)), (4e6, polar(0.5, -130)), (8e6, polar(0.1, -160))]
    frequency, margin = crossover(gains[::order])
    assert frequency == pytest.approx(math.sqrt(8) * 1e6, rel=1e-9)
    assert margin == pytest.approx(180 - 115, abs=1e-9)


def test_crossover_takes_the_lowest_of_two_crossings():
    gains = [(1e6, polar(2, -90)), (2e6, polar(0.5, -100)), (4e6, polar(2, -110)), (8e6, polar(0.5, -120))]
    assert crossover(gains)[0] == pytest.approx(math.sqrt(2) * 1e6, rel=1e-9)
    assert crossover(gains[::-1])[0] == pytest.approx(math.sqrt(2) * 1e6, rel=1e-9)


def test_phase_through_minus_180_is_unwrapped():
    frequency, margin = crossover([(1e6, polar(2, -170)), (2e6, polar(0.5, -190))])
    assert margin == pytest.approx(0, abs=1e-9)


def test_gain_at_exactly_one_counts_as_the_crossing():
    frequency, margin = crossover([(1e6, polar(1, -100)), (2e6, polar(0.5, -120))])
    assert frequency == pytest.approx(1e6, rel=1e-12)
    assert margin == pytest.approx(80, abs=1e-9)


def test_gain_just_below_one_at_the_last_tone_is_found():
    frequency, _ = crossover([(1e6, polar(2, -100)), (2e6, polar(0.999, -120))])
    assert frequency == pytest.approx(2e6, rel=1e-2)


@pytest.mark.parametrize("magnitudes", [(4, 2, 1), (0.9, 0.5, 0.2), (0.5, 2, 4)])
def test_gain_that_never_falls_through_one_fails(magnitudes):
    gains = [(f, polar(m, -90)) for f, m in zip((1e6, 2e6, 4e6), magnitudes)]
    with pytest.raises(PostError, match="does not fall through one"):
        crossover(gains)


def test_gain_that_never_falls_through_one_fails_in_main(run):
    write_run(run, record_lines(gain=lambda f: 10 * loop(f) / abs(loop(f))))
    fails(run, "does not fall through one")


# DFT WINDOW

def rows_per_second(count, frequency=4.0):
    return [(k / count, math.cos(2 * math.pi * frequency * k / count), 1.0) for k in range(count + 1)]


def test_eight_samples_a_period_pass():
    out, inp = phasor(rows_per_second(32), 4.0, 0.0, 1.0)
    assert abs(out) == pytest.approx(0.5, rel=1e-9)


def test_fewer_than_eight_samples_a_period_fail():
    with pytest.raises(PostError, match="cannot resolve"):
        phasor(rows_per_second(31), 4.0, 0.0, 1.0)


def test_too_few_samples_a_period_fail_in_main(run):
    write_run(run, record_lines(step=2e-8, end=STOP))
    fails(run, "cannot resolve 7 MHz")


def test_window_past_the_record_fails(run):
    write_run(run, record_lines(end=2.995e-6))
    fails(run, "is not inside the record")


def test_record_that_starts_with_the_window_passes(run):
    lines = record_lines()
    write_run(run, lines[:1] + lines[1 + round(START / STEP):])
    assert figures(run)["pm_deg"] == pytest.approx(hand_crossover()[1], abs=0.5)


def test_record_that_starts_after_the_window_fails(run):
    lines = record_lines()
    write_run(run, lines[:1] + lines[2 + round(START / STEP):])
    fails(run, "is not inside the record")


# RECORD

def test_missing_record_fails(tmp_path):
    write_run(tmp_path, settings=settings_text())
    fails(tmp_path, "ota_loop_record.txt: no such file")


def test_garbled_line_fails(run):
    lines = record_lines()
    lines[300] = lines[300].replace("e-0", "x-0", 1)
    write_run(run, lines)
    fails(run, "ota_loop_record.txt:301: unreadable line")


def test_line_of_two_columns_fails(run):
    lines = record_lines()
    lines[300] = row((1.495e-6, 0.1))
    write_run(run, lines)
    fails(run, "ota_loop_record.txt:301: expected time, output and input")


def test_value_that_is_not_finite_fails(run):
    lines = record_lines()
    lines[300] = row((1.495e-6, math.nan, 0.1))
    write_run(run, lines)
    fails(run, "ota_loop_record.txt:301: a value is not finite")


@pytest.mark.parametrize("names", [("time", "vid", "vod"), ("time", "vod"), ("tiem", "vod", "vid")])
def test_garbled_header_fails(run, names):
    write_run(run, record_lines(names=names))
    fails(run, "ota_loop_record.txt:1: expected the header 'time vod vid'")


def test_record_without_header_fails(run):
    write_run(run, record_lines()[1:])
    fails(run, "expected the header")


def test_hundred_samples_pass(tmp_path):
    assert len(read_record_lines(tmp_path, record_lines()[:101])) == 100


def test_ninety_nine_samples_fail(tmp_path):
    with pytest.raises(PostError, match="99 samples, too few"):
        read_record_lines(tmp_path, record_lines()[:100])


def test_too_few_samples_fail_in_main(run):
    write_run(run, record_lines()[:100])
    fails(run, "99 samples, too few")


# SETTINGS

def test_settings_by_hand(tmp_path):
    path = tmp_path / "tones.txt"
    path.write_text("tones=2e6:3e6 start=1e-6\nstop=3e-6\n")
    assert read_settings(path) == ([2e6, 3e6], 1e-6, 3e-6)


def test_four_periods_of_the_lowest_tone_pass(tmp_path):
    path = tmp_path / "tones.txt"
    path.write_text(settings_text(tones=[2e6, 5e6], start=1e-6, stop=3e-6))
    assert read_settings(path)[0] == [2e6, 5e6]


@pytest.mark.parametrize("text, words", [
    (settings_text(tones=[1.5e6, 5e6], start=1e-6, stop=3e-6), "holds 3 periods of 1.5 MHz"),
    (settings_text(tones=[2e6, 5.25e6], start=1e-6, stop=3e-6), "holds 10.5 periods of 5.25 MHz"),
    (settings_text(tones=[2e6, 5.0005e6], start=1e-6, stop=3e-6), "holds 10.001 periods"),
])
def test_window_of_part_periods_fails(tmp_path, text, words):
    path = tmp_path / "tones.txt"
    path.write_text(text)
    with pytest.raises(PostError, match=words):
        read_settings(path)


def test_missing_settings_fail(tmp_path):
    write_run(tmp_path, record_lines())
    fails(tmp_path, "ota_loop_tones.txt: no such file")


@pytest.mark.parametrize("text, words", [
    ("", "tones is missing"),
    ("tones=2e6:3e6\nstart=1e-6\n", "stop is missing"),
    ("tones 2e6,3e6\nstart=1e-6\nstop=3e-6\n", "unexpected word 'tones'"),
    ("tones=2e6:3e6\nstart=1e-6\nstop=3e-6\nstep=5e-9\n", "unexpected word 'step=5e-9'"),
    ("tones=2e6\ntones=3e6\nstart=1e-6\nstop=3e-6\n", "unexpected word 'tones=3e6'"),
    ("tones=2e6::3e6\nstart=1e-6\nstop=3e-6\n", "must be numbers"),
    ("tones=2e6:3e6\nstart=1us\nstop=3e-6\n", "must be numbers"),
    ("tones=2e6:-3e6\nstart=1e-6\nstop=3e-6\n", "tones must lie above zero"),
    ("tones=2e6:nan\nstart=1e-6\nstop=3e-6\n", "tones must lie above zero"),
    ("tones=2e6:3e6\nstart=3e-6\nstop=1e-6\n", "0 <= start < stop"),
    ("tones=2e6:3e6\nstart=1e-6\nstop=1e-6\n", "0 <= start < stop"),
])
def test_garbled_settings_fail(run, text, words):
    write_run(run, settings=text)
    fails(run, words)
