import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from design.capmat_parasitics import UNIT_FF as REPORT_UNIT_FF, bottom_loads, bottom_mirrors, figures, read_netlist
from mosaic import capmat, rules
from mosaic.capmat import HALVES, UNIT, net, unit_of
from mosaic.plan import read_plan, read_sides
from tests.workers import fresh_folder, jobs

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("capmat_res1", "capmat_res2", "capmat_ff", "capmat_cm")
SIDES = {cell: read_sides().get(cell, UNIT) for cell in CELLS}


def unit_ff(side):
    # kit model at nominal: 2 fF/um2 over the drawn side plus 0.15 um
    return 2.0 * (side + 0.15) ** 2


@pytest.fixture(scope="module")
def extraction(request):
    folder = fresh_folder(request)
    result = subprocess.run(["signoff", "extract", "signoff/readout.toml", *CELLS, "--out", str(folder / "signoff"),
                             "--to", str(folder / "extracted"), "-j", str(jobs())],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return {cell: folder / "extracted" / f"{cell}.spice" for cell in CELLS}


@pytest.fixture(scope="module")
def netlists(extraction):
    return {cell: read_netlist(path) for cell, path in extraction.items()}


def capacitances(netlist, caps):
    units, wiring = netlist.units, netlist.wiring
    values = {}
    for name, count in caps.items():
        for half in HALVES:
            pair = frozenset((net(name, half, "T"), net(name, half, "B")))
            assert units.get(pair) == count, f"{name}{half}: {units.get(pair)} units drawn, {count} planned"
            values[name, half] = count * unit_ff(netlist.side) + wiring.get(pair, 0.0)
    return values


def test_extracted_units_have_the_planned_side(netlists):
    assert {cell: netlist.side for cell, netlist in netlists.items()} == SIDES


@pytest.mark.parametrize("cell", CELLS)
def test_capacitances_match_the_hand_count(netlists, cell):
    # Between its own plates a capacitor gains only the fringe of each unit's top-plate patch
    # and stub over the bottom plate's rim, about 2% of a 7 um unit, so 0 to 3% above the count.
    caps = read_plan()[cell]
    for (name, half), value in capacitances(netlists[cell], caps).items():
        ratio = value / (caps[name] * unit_ff(SIDES[cell]))
        assert 1.0 <= ratio <= 1.03, f"{name}{half}: {value:.1f} fF against {caps[name]} units"


@pytest.mark.parametrize("cell, numerator, denominator", [("capmat_res1", "crf", "ch1"), ("capmat_res2", "crf", "ch1"),
                                                       ("capmat_ff", "cr2", "cff"), ("capmat_cm", "cc", "cs")])
def test_fringe_scales_with_the_unit_count(netlists, cell, numerator, denominator):
    # Every unit and its stubs are drawn alike, so each ratio keeps the count ratio to 0.05%.
    caps = read_plan()[cell]
    values = capacitances(netlists[cell], caps)
    for half in HALVES:
        ratio = values[numerator, half] / values[denominator, half]
        assert ratio == pytest.approx(caps[numerator] / caps[denominator], rel=5e-4)


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text("X0 A B sky130_fd_pr__cap_mim_m3_1 l=7 w=7\nCw0 A B 1.2q\n")
    with pytest.raises(ValueError):
        read_netlist(path)
    path.write_text("* no devices\nCw0 A B 1e-15\n")
    with pytest.raises(ValueError):
        read_netlist(path)
    with pytest.raises(FileNotFoundError):
        read_netlist(tmp_path / "absent.spice")


# PARASITICS OF THE LIVE LAYOUT

def test_parasitics_stay_within_the_bounds(extraction):
    failed, printed = [], []
    for cell, path in extraction.items():
        result = subprocess.run([sys.executable, "design/capmat_parasitics.py", str(path),
                                 "--max-asymmetry-pct", "2", "--max-bottom-into-top-ff", "1",
                                 "--max-other-half-ff", "2", "--max-bottom-asymmetry-pct", "2",
                                 "--max-bottom-mirror-pct", "2"],
                                cwd=ROOT, capture_output=True, text=True, timeout=60)
        printed.append(result.stdout + result.stderr)
        if result.returncode != 0:
            failed.append(cell)
    assert not failed, f"{', '.join(failed)} out of bounds\n" + "\n".join(printed)


# HAND CALCULATION OF THE OWN-PLATE FRINGE

def magic_coefficient(kind, *layers):
    """An aF figure of the extract section of the kit's Magic technology file."""
    text = (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.tech").read_text()
    pattern = r"^\s*" + kind + r"\s+" + r"\s+".join(layers) + r"\s+([0-9.]+)\s*$"
    found = re.findall(pattern, text, re.M)
    assert len(found) == 3, f"{kind} {' '.join(layers)}: {found}"
    # The nominal variant comes first, before the high and low capacitance variants
    return float(found[0])


# Listed in signoff/pending as miss:capmat_cm_fringe; strict, so a pass fails until the row goes.
FRINGE_MISSES = {"capmat_cm": "miss:capmat_cm_fringe, the 4 um unit's own-plate fringe is 0.83 of the hand sum"}


@pytest.mark.parametrize("cell", [pytest.param(cell, marks=pytest.mark.xfail(strict=True, reason=FRINGE_MISSES[cell]))
                                  if cell in FRINGE_MISSES else cell for cell in CELLS])
def test_own_fringe_against_a_hand_calculation(netlists, cell):
    # Each unit's met4 contact patch and the stub's run over the plate face the met3 bottom
    # plate, with fringe from their edges and from the rim edge under the stub. The sum counts
    # the full fringe of every edge, and the extraction reads about 7% below it for the 7 um unit.
    overlap = magic_coefficient("defaultoverlap", "allm4", "metal4", "allm3", "metal3")
    fringe_down = magic_coefficient("defaultsideoverlap", "allm4", "metal4", "allm3", "metal3")
    fringe_up = magic_coefficient("defaultsideoverlap", "allm3", "metal3", "allm4", "metal4")
    unit = unit_of(SIDES[cell])
    run = unit.side / 2 + rules.CAPM_3 - unit.patch / 2
    hand_af = (overlap * (unit.patch ** 2 + capmat.STUB * run)
               + fringe_down * (4 * unit.patch - capmat.STUB + 2 * run)
               + fringe_up * capmat.STUB)
    assert hand_af == pytest.approx({7.0: 2258, 4.0: 1198}[unit.side], abs=5)
    wiring = netlists[cell].wiring
    caps = read_plan()[cell]
    for name, count in caps.items():
        for half in HALVES:
            per_unit_af = 1000 * wiring[frozenset((net(name, half, "T"), net(name, half, "B")))] / count
            assert 0.85 * hand_af <= per_unit_af <= hand_af, f"{name}{half}: {per_unit_af:.0f} aF a unit"


# SECOND METHOD FOR THE PARASITIC REPORT

def ac_charges(path, netlist, driven, targets, folder):
    """Charge in fF from the driven port into each target port, all ports held at AC ground."""
    sources = "\n".join(f"v{k} {port} 0 dc 0 ac 0" for k, port in enumerate(netlist.ports))
    index = {port: k for k, port in enumerate(netlist.ports)}
    lines = "\n".join(f"let c_{label} = imag(v{index[port]}#branch) / (2 * pi * real(frequency))\nprint c_{label}"
                      for label, port in targets.items())
    deck = folder / f"charge_{driven}.spice"
    # The combined models that the sign-off simulates, not the kit's older set under libs.tech/ngspice
    deck.write_text(f"""AC charge from {driven} of the extracted {netlist.cell}
.lib "{os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "{path}"
x1 {' '.join(netlist.ports)} {netlist.cell}
{sources}
.control
set num_threads=1
alter v{index[driven]} acmag=1
ac lin 1 1meg 1meg
{lines}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    printed = dict(re.findall(r"^c_(\w+)\s*=\s*(\S+)$", result.stdout, re.M))
    assert set(printed) == set(targets), result.stdout
    charges = {label: 1e15 * abs(float(value)) for label, value in printed.items()}
    assert all(math.isfinite(value) and value > 0 for value in charges.values())
    return charges


def test_report_against_an_ac_simulation(extraction, tmp_path):
    # ngspice drives one top plate of the extracted matrix and reads the charge that reaches
    # VSS, the other half's top plate and the bottom plate that the report names.
    path = extraction["capmat_res2"]
    netlist = read_netlist(path)
    found = figures(netlist, REPORT_UNIT_FF[netlist.side])["CH1", "p"]
    targets = {"vss": "VSS", "other": "CH1N_T", "bottom": found.largest_bottom_into_top[0]}
    simulated = ac_charges(path, netlist, "CH1P_T", targets, tmp_path)
    assert simulated["vss"] == pytest.approx(found.top_vss_ff, rel=2e-3)
    assert simulated["other"] == pytest.approx(found.top_other_half_ff, rel=2e-3)
    assert simulated["bottom"] == pytest.approx(found.largest_bottom_into_top[1], rel=2e-3)


def test_bottom_report_against_an_ac_simulation(extraction, tmp_path):
    # ngspice drives each bottom plate of cs1 of the extracted capmat_res1 and reads the charge
    # into VSS and into the bottom plate of ch2 of the other half, which the report pairs as mirrors.
    path = extraction["capmat_res1"]
    netlist = read_netlist(path)
    names = ["CS1", "CH2"]
    loads = bottom_loads(netlist, names)["CS1"]
    mirror = next(item for item in bottom_mirrors(netlist, names) if set(item.pair) in ({"CS1P_B", "CH2N_B"},
                                                                                         {"CS1N_B", "CH2P_B"}))
    reported = {frozenset(mirror.pair): mirror.ff, frozenset(mirror.mirror): mirror.mirror_ff}
    for half, load in zip(HALVES, loads):
        driven, coupled = net("CS1", half, "B"), net("CH2", "n" if half == "p" else "p", "B")
        simulated = ac_charges(path, netlist, driven, {"vss": "VSS", "coupled": coupled}, tmp_path)
        assert simulated["vss"] == pytest.approx(load, rel=2e-3)
        assert simulated["coupled"] == pytest.approx(reported[frozenset((driven, coupled))], rel=2e-3)


# SECOND METHOD FOR THE CAPS BENCH

FIGURE = re.compile(r"\bratio(1|2|_ff|_cm)_err_pct = ([-+0-9.eE]+)$", re.M)
FIGURES = {"1": "capmat_res1", "2": "capmat_res2", "_ff": "capmat_ff", "_cm": "capmat_cm"}


def bench_figures(out, *options, corner="tt"):
    # signoff sim shortens its line of figures, so they are read from the post script's log
    log = out / "spec" / "caps" / corner / "post.log"
    result = subprocess.run(["signoff", "sim", "signoff/readout.toml", "caps", "--corner", corner, *options,
                             "--out", str(out), "-j", str(jobs())],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    assert log.is_file(), result.stdout + result.stderr
    text = log.read_text()
    found = {FIGURES[key]: float(value) for key, value in FIGURE.findall(text)}
    assert set(found) == set(FIGURES.values()), text
    return found


def hand_error_pct(crf, ch1, cs2, ch2):
    # Written out again on purpose: calling the post script's formula would check nothing
    return 100 * ((crf / ch1) / ((2 - 2 ** 0.5) * ch2 / cs2) - 1)


def hand_count_error_pct(numerator, denominator, numerator_units, denominator_units):
    return 100 * ((numerator / denominator) * denominator_units / numerator_units - 1)


def test_bench_on_the_schematic_gives_the_drawn_ratio(own_folder):
    plan = read_plan()
    found = bench_figures(own_folder, "--schematic")
    for cell in ("capmat_res1", "capmat_res2"):
        caps = plan[cell]
        expected = hand_error_pct(caps["crf"], caps["ch1"], caps["cs2"], caps["ch2"])
        assert found[cell] == pytest.approx(expected, abs=1e-3)
    assert found["capmat_ff"] == pytest.approx(0, abs=1e-3)
    assert found["capmat_cm"] == pytest.approx(0, abs=1e-3)


def test_bench_on_the_layout_agrees_with_the_extracted_netlist(netlists, own_folder):
    # The bench prints the half with the larger error, and so does this sum over the netlist
    plan = read_plan()
    found = bench_figures(own_folder)
    caps = plan["capmat_res1"]
    values = capacitances(netlists["capmat_res1"], caps)
    errors = [hand_error_pct(values["crf", half], values["ch1", half], caps["cs2"], caps["ch2"])
              for half in HALVES]
    assert found["capmat_res1"] == pytest.approx(max(errors, key=abs), abs=2e-3)
    for cell, numerator, denominator in (("capmat_ff", "cr2", "cff"), ("capmat_cm", "cc", "cs")):
        caps = plan[cell]
        values = capacitances(netlists[cell], caps)
        errors = [hand_count_error_pct(values[numerator, half], values[denominator, half], caps[numerator],
                                       caps[denominator]) for half in HALVES]
        assert found[cell] == pytest.approx(max(errors, key=abs), abs=2e-3)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_summer_ratio_on_the_layout(own_folder, corner):
    # cr2/cff is drawn as exactly 5/7, and every unit with its stubs is drawn alike, so only a
    # difference in the fringe per unit moves it. The fringe is about 2% of a unit, and a
    # difference of 2.5% of it between the two capacitors would move the ratio by 0.05%, the
    # bound that crf/ch1 keeps above. The resonator rows allow 0.3%.
    assert abs(bench_figures(own_folder, corner=corner)["capmat_ff"]) <= 0.05


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_common_mode_ratio_on_the_layout(own_folder, corner):
    # cc/cs is drawn as exactly 2, so as for the summer only a difference in the fringe per unit
    # moves it. The fringe is about 3% of a 4 um unit, and the summer's bound of 0.05% holds here too.
    assert abs(bench_figures(own_folder, corner=corner)["capmat_cm"]) <= 0.05
