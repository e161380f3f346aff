import math

import numpy as np
import pytest

from loop import snr

N = snr.RECORD
TARGET_DB = 72.0
AMPLITUDE = 0.0375


def synthetic(seed, cycles=snr.TONE_CYCLES, target_db=TARGET_DB, length=N):
    rng = np.random.default_rng(seed)
    signal = AMPLITUDE ** 2 / 2
    in_band = signal / 10 ** (target_db / 10)
    variance = in_band * (snr.FS / 2) / 100.0
    k = np.arange(length)
    return AMPLITUDE * np.sin(2 * np.pi * cycles * k / length + 0.3 * seed) + rng.normal(0, math.sqrt(variance), length)


@pytest.mark.parametrize("segments, cycles", [(1, snr.TONE_CYCLES), (4, 65540)])
def test_fifty_seeds_at_72_db(segments, cycles):
    readings = np.array([snr.snr(synthetic(seed, cycles), cycles=cycles, segments=segments)[0] for seed in range(50)])
    assert abs(np.mean(readings) - TARGET_DB) <= 0.5
    assert np.std(readings, ddof=1) <= 1.0


def test_signal_power_of_a_clean_tone():
    _, signal, _ = snr.snr(synthetic(1, target_db=140.0))
    assert signal == pytest.approx(AMPLITUDE ** 2 / 2, rel=1e-3)


def test_one_kilohertz_band_reads_ten_times_the_noise():
    _, _, narrow = snr.snr(synthetic(2), bandwidth=100.0)
    _, _, wide = snr.snr(synthetic(2), bandwidth=1000.0)
    assert 10 * math.log10(wide / narrow) == pytest.approx(10.0, abs=1.0)


def test_tone_outside_the_band_fails():
    with pytest.raises(snr.SnrError, match="not inside"):
        snr.snr(synthetic(3, cycles=65600), cycles=65600)


def test_tone_at_the_band_edge():
    high = 65576  # last bin below 80050 Hz
    snr.snr(synthetic(3, cycles=high - snr.GUARD), cycles=high - snr.GUARD)
    with pytest.raises(snr.SnrError, match="not inside"):
        snr.snr(synthetic(3, cycles=high - snr.GUARD + 1), cycles=high - snr.GUARD + 1)


def test_tone_away_from_where_it_is_said_fails():
    with pytest.raises(snr.SnrError, match="strongest component"):
        snr.snr(synthetic(3, cycles=65560))


@pytest.mark.parametrize("record", [np.array([]), np.zeros(N - 1), np.zeros(N + 8)])
def test_empty_or_wrong_length_fails(record):
    with pytest.raises(snr.SnrError):
        snr.snr(record)


def test_values_that_are_not_finite_fail():
    record = synthetic(4)
    record[100] = np.nan
    with pytest.raises(snr.SnrError, match="finite"):
        snr.snr(record)


def test_segments_that_cut_the_tone_fail():
    with pytest.raises(snr.SnrError, match="whole number"):
        snr.snr(synthetic(5), segments=2)


def test_record_file(tmp_path, capsys):
    path = tmp_path / "bits.txt"
    np.savetxt(path, synthetic(6))
    snr.main([str(path)])
    out = capsys.readouterr().out
    assert "snr over 100 Hz" in out and "snr over 1000 Hz" in out


def test_garbled_record_file_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0.1\n0.2\nabc\n")
    with pytest.raises(SystemExit, match="not a number"):
        snr.main([str(path)])


def test_missing_record_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        snr.main([str(tmp_path / "absent.txt")])
