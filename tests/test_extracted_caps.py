import re
import subprocess
from pathlib import Path

import pytest

from mosaic.capmat import HALVES, net
from mosaic.plan import read_plan

ROOT = Path(__file__).resolve().parent.parent
UNIT_FF = 2.0 * (7 + 0.15) ** 2          # kit model at nominal: 2 fF/um2 over the drawn side plus 0.15 um
SUFFIX = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3, "n": 1e6}
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]?)$")


def value_ff(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SUFFIX:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2).lower()]


def read_extracted(path):
    """MIM unit counts and parasitic capacitance for every unordered net pair of a flat netlist."""
    units, wiring = {}, {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        if fields[0][0] in "Xx" and "sky130_fd_pr__cap_mim_m3_1" in fields:
            size = dict(field.split("=") for field in fields if "=" in field)
            if (float(size["w"]), float(size["l"])) != (7.0, 7.0):
                raise ValueError(f"unexpected MIM size in {line!r}")
            pair = frozenset(fields[1:3])
            units[pair] = units.get(pair, 0) + int(size.get("m", 1))
        elif fields[0][0] in "Cc":
            pair = frozenset(fields[1:3])
            wiring[pair] = wiring.get(pair, 0.0) + value_ff(fields[3])
        else:
            raise ValueError(f"unexpected line {line!r}")
    if not units:
        raise ValueError(f"{path}: no MIM devices")
    return units, wiring


@pytest.fixture(scope="module")
def extracted():
    result = subprocess.run(["signoff", "extract", "signoff/readout.toml", "capmat_res1"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return read_extracted(ROOT / "build/extracted/capmat_res1.spice")


def capacitances(extracted, caps):
    units, wiring = extracted
    values = {}
    for name, count in caps.items():
        for half in HALVES:
            pair = frozenset((net(name, half, "T"), net(name, half, "B")))
            assert units.get(pair) == count, f"{name}{half}: {units.get(pair)} units drawn, {count} planned"
            values[name, half] = count * UNIT_FF + wiring.get(pair, 0.0)
    return values


def test_capacitances_match_the_hand_count(extracted):
    # Between its own plates a capacitor gains only the fringe of each unit's top-plate patch
    # and stub over the bottom plate's rim, about 2% of a unit, so 0 to 3% above the count.
    caps = read_plan()["capmat_res1"]
    for (name, half), value in capacitances(extracted, caps).items():
        ratio = value / (caps[name] * UNIT_FF)
        assert 1.0 <= ratio <= 1.03, f"{name}{half}: {value:.1f} fF against {caps[name]} units"


def test_fringe_scales_with_the_unit_count(extracted):
    # Every unit and its stubs are drawn alike, so crf/ch1 keeps the count ratio to 0.05%.
    caps = read_plan()["capmat_res1"]
    values = capacitances(extracted, caps)
    for half in HALVES:
        ratio = values["crf", half] / values["ch1", half]
        assert ratio == pytest.approx(caps["crf"] / caps["ch1"], rel=5e-4)


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("X0 A B sky130_fd_pr__cap_mim_m3_1 l=7 w=7\nCw0 A B 1.2q\n")
    with pytest.raises(ValueError):
        read_extracted(path)
    path.write_text("* no devices\nCw0 A B 1e-15\n")
    with pytest.raises(ValueError):
        read_extracted(path)
    with pytest.raises(FileNotFoundError):
        read_extracted(tmp_path / "absent.spice")


# SECOND METHOD FOR THE CAPS BENCH

FIGURE = re.compile(r"\bratio([12])_err_pct=([-+0-9.eE]+)")


def bench_figures(*options):
    result = subprocess.run(["signoff", "sim", "signoff/readout.toml", "caps", "--corner", "tt", *options],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {int(number): float(value) for number, value in FIGURE.findall(result.stdout)}
    assert set(found) == {1, 2}, result.stdout
    return found


def hand_error_pct(crf, ch1, cs2, ch2):
    # Written out again on purpose: calling the post script's formula would check nothing
    return 100 * ((crf / ch1) / ((2 - 2 ** 0.5) * ch2 / cs2) - 1)


def test_bench_on_the_schematic_gives_the_drawn_ratio():
    plan = read_plan()
    found = bench_figures("--schematic")
    for number in (1, 2):
        caps = plan[f"capmat_res{number}"]
        expected = hand_error_pct(caps["crf"], caps["ch1"], caps["cs2"], caps["ch2"])
        assert found[number] == pytest.approx(expected, abs=1e-3)


def test_bench_on_the_layout_agrees_with_the_extracted_netlist(extracted):
    # The bench prints the half with the larger error, and so does this sum over the netlist
    caps = read_plan()["capmat_res1"]
    values = capacitances(extracted, caps)
    errors = [hand_error_pct(values["crf", half], values["ch1", half], caps["cs2"], caps["ch2"])
              for half in HALVES]
    assert bench_figures()[1] == pytest.approx(max(errors, key=abs), abs=2e-3)
