from pathlib import Path

import pytest

from design.spec import SpecError, limit, load, rows

CASES = Path(__file__).resolve().parent / "cases" / "spec"


# ROWS AND BOUNDS

def test_limits_of_the_specification():
    assert limit("snr", "min") == 72
    assert limit("snr_1k", "min") == 80
    assert limit("ntf_peak", "max") == 1.6
    assert limit("ota_gain", "min") == 60
    assert (limit("notch1", "min"), limit("notch1", "max")) == (79700, 80300)


def test_limit_of_a_small_file():
    assert limit("snr", "min", CASES / "snr_only.toml") == 72


@pytest.mark.parametrize("name", ["garbled", "no_rows", "twice", "no_name"])
def test_garbled_limits_fail(name):
    with pytest.raises(SpecError):
        rows(CASES / f"{name}.toml")


@pytest.mark.parametrize("name, bound, path", [
    ("snr", "min", "text_bound.toml"),
    ("snr", "max", "snr_only.toml"),
    ("ntf_peak", "max", "snr_only.toml"),
])
def test_missing_or_textual_bound_fails(name, bound, path):
    with pytest.raises(SpecError):
        limit(name, bound, CASES / path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(SpecError, match="no such file"):
        rows(tmp_path / "readout.limits.toml")


# TOML FILES

def test_load_raises_the_caller_error(tmp_path):
    class OwnError(ValueError):
        pass

    with pytest.raises(OwnError, match="no such file"):
        load(tmp_path / "absent.toml", OwnError)
    (tmp_path / "bad.toml").write_text("[[spec]\n")
    with pytest.raises(OwnError, match="not valid TOML"):
        load(tmp_path / "bad.toml", OwnError)
    (tmp_path / "good.toml").write_text("kind = 'analog'\n")
    assert load(tmp_path / "good.toml", OwnError) == {"kind": "analog"}
