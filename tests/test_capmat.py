import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from mosaic import layers
from mosaic.capmat import (HALO, HALVES, MAX_SIDE, MAX_TOTAL, MAX_UNITS, SWAP, TRACK, UNIT, CapmatError, Frame, capmat,
                           place, ports)
from mosaic.geometry import new_layout
from mosaic.plan import read_plan
from tests.capmat_fingerprint import FINGERPRINTS, drawn

ROOT = Path(__file__).resolve().parent.parent
PLAN = read_plan()
PLANS = {
    **PLAN,
    "even": {"a": 4, "b": 8},
    "single": {"a": 1},
    "many_odd": {"a": 3, "b": 5, "c": 7, "d": 9, "e": 11, "f": 13},
    "crf_minus_two": {**PLAN["capmat_res1"], "crf": 15},
}


@pytest.mark.parametrize("name", sorted(PLANS))
def test_every_unit_placed(name):
    caps = PLANS[name]
    placement = place(caps)
    grid = placement.grid
    for capacitor, units in caps.items():
        for half in HALVES:
            assert len(placement.units(capacitor, half)) == units
    dummies = sum(entry is None for row in grid for entry in row)
    assert dummies == len(grid) * len(grid[0]) - 2 * sum(caps.values())


@pytest.mark.parametrize("name", sorted(PLANS))
def test_centroids_at_centre(name):
    caps = PLANS[name]
    placement = place(caps)
    for capacitor, units in caps.items():
        for half in HALVES:
            di, dj = placement.centroid(capacitor, half)
            assert abs(di) <= 1 and abs(dj) <= 1
            if units % 2 == 0:
                assert di == pytest.approx(0) and dj == pytest.approx(0)


@pytest.mark.parametrize("name", sorted(PLANS))
def test_halves_mirror(name):
    grid = place(PLANS[name]).grid
    swap = {"p": "n", "n": "p"}
    for row in grid:
        for j, entry in enumerate(row):
            mirror = row[len(row) - 1 - j]
            if entry is None:
                assert mirror is None
            else:
                assert mirror == (entry[0], swap[entry[1]])


@pytest.mark.parametrize("name", sorted(PLANS))
def test_dummy_ring_closed(name):
    grid = place(PLANS[name]).grid
    assert all(entry is None for entry in grid[0] + grid[-1])
    assert all(row[0] is None and row[-1] is None for row in grid)


def test_given_grid_size():
    placement = place({"a": 4, "b": 4}, rows=4, columns=4)
    assert (placement.rows, placement.columns) == (4, 4)


@pytest.mark.parametrize("caps", [
    {}, [], None, {"a": 0}, {"a": -3}, {"a": 2.5}, {"a": 4.0}, {"a": True}, {"a": "4"}, {"a": None},
    {"": 4}, {"A": 4}, {"c s1": 4}, {3: 4}, {"cs1\n": 4}, {"cs1 ": 4}, {" cs1": 4}, {"cs-1": 4},
    {"c\u00e9": 4}, {"cs\u0661": 4},
])
def test_bad_plan_fails(caps):
    with pytest.raises(CapmatError):
        place(caps)


def test_unit_count_bounds():
    assert len(place({"a": MAX_UNITS, "b": MAX_TOTAL - MAX_UNITS}).units("a", "p")) == MAX_UNITS
    with pytest.raises(CapmatError, match="from 1 to"):
        place({"a": MAX_UNITS + 1})
    with pytest.raises(CapmatError, match="more than"):
        place({"a": MAX_UNITS, "b": MAX_TOTAL - MAX_UNITS - 1, "c": 2})


def test_plan_that_cannot_be_centred_fails():
    with pytest.raises(CapmatError, match="cannot centre"):
        place({f"c{k}": 1 for k in range(12)})


def test_centroid_limit_at_one_grid_step():
    # Ten capacitors of five units put the farthest odd pair 0.9 steps off, eleven put it 1.1 off
    inside = place({f"c{k}": 5 for k in range(10)})
    worst = max(max(abs(d) for d in inside.centroid(f"c{k}", half)) for k in range(10) for half in HALVES)
    assert worst == pytest.approx(0.9)
    with pytest.raises(CapmatError, match="cannot centre.*1.10 columns"):
        place({f"c{k}": 5 for k in range(11)})


@pytest.mark.parametrize("rows, columns", [
    (3, 4), (4, 3), (2, 2), (0, 8), (4, None), (None, 4), (-4, 4), (4.0, 4), (4, "4"), (True, 4),
    (MAX_SIDE + 2, 4), (4, MAX_SIDE + 2),
])
def test_bad_grid_size_fails(rows, columns):
    with pytest.raises(CapmatError):
        place({"a": 4, "b": 4}, rows=rows, columns=columns)


def test_largest_grid_size():
    placement = place({"a": 4, "b": 4}, rows=MAX_SIDE, columns=2)
    assert (placement.rows, placement.columns) == (MAX_SIDE, 2)


@pytest.mark.parametrize("name", ["", "2caps", "cap mat", "capmat\n", None, 7, f"capmat_unit{UNIT:g}"])
def test_bad_cell_name_fails(name):
    with pytest.raises(CapmatError):
        capmat(new_layout(), name, {"a": 4})


def test_cell_name_held_by_the_layout_fails():
    layout = new_layout()
    capmat(layout, "capmat_x", {"a": 4})
    with pytest.raises(CapmatError, match="already holds"):
        capmat(layout, "capmat_x", {"a": 4})
    layout.create_cell("capmat_y")
    with pytest.raises(CapmatError, match="already holds"):
        capmat(layout, "capmat_y", {"a": 4})


@pytest.mark.parametrize("name", list(PLAN))
def test_layout_has_a_unit_at_every_position_and_every_pin(name):
    layout = new_layout()
    caps = PLAN[name]
    cell, placement = capmat(layout, name, caps)
    grid = placement.grid
    assert sum(1 for _ in cell.each_inst()) == len(grid) * len(grid[0])
    labels = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 5:
            labels |= {shape.text.string for shape in cell.shapes(index).each() if shape.is_text()}
    assert labels == set(ports(caps))


def test_unknown_cell_fails(tmp_path):
    result = subprocess.run([sys.executable, "design/capmats.py", "--out", str(tmp_path), "capmat_nothing"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not in the capacitor plan" in result.stderr


def test_plan_that_cannot_be_drawn_fails_with_a_message(tmp_path):
    plan = tmp_path / "plan.txt"
    plan.write_text("".join(f"capmat_x c{k} 1\n" for k in range(12)))
    result = subprocess.run([sys.executable, "design/capmats.py", "--plan", str(plan), "--out", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "capmat_x: cannot centre" in result.stderr
    assert "Traceback" not in result.stderr
    assert not (tmp_path / "capmat_x.gds").exists()


# DRAWN SYMMETRY

@pytest.mark.parametrize("name", sorted(PLANS))
def test_rows_stand_symmetric_about_the_centre(name):
    caps = PLANS[name]
    placement = place(caps)
    frame = Frame(placement, caps)
    centres = [bottom + UNIT / 2 for bottom in frame.bottom]
    assert centres == pytest.approx([-centre for centre in reversed(centres)], abs=1e-9)
    for capacitor, units in caps.items():
        for half in HALVES:
            placed = placement.units(capacitor, half)
            y = sum(centres[i] for i, _ in placed) / len(placed)
            x = sum(frame.column_x(j) + UNIT / 2 for _, j in placed) / len(placed)
            if units % 2 == 0:
                assert (x, y) == pytest.approx((0, 0), abs=1e-9)


@pytest.mark.parametrize("name", [*PLAN, "many_odd"])
def test_layout_above_the_joins_mirrors_about_the_centre(name):
    caps = PLANS[name]
    layout = new_layout()
    cell, placement = capmat(layout, name, caps)
    frame = Frame(placement, caps)
    cut = frame.track_y(frame.n_rows - 1, frame.channels[-1].boundary) - TRACK / 2
    window = kdb.Region(kdb.Box(-10 ** 7, round(cut / layout.dbu), 10 ** 7, 10 ** 7))
    compared = 0
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype in (5, 16):
            continue
        drawn = kdb.Region(cell.begin_shapes_rec(index)) & window
        compared += drawn.count()
        assert (drawn ^ drawn.transformed(kdb.Trans.M90)).is_empty(), layout.get_info(index)
    assert compared > 1000


# BOTTOM-PLATE JOINS

@pytest.mark.parametrize("name", sorted(PLANS))
def test_bottom_joins_read_alike_from_either_end(name):
    caps = PLANS[name]
    frame = Frame(place(caps), caps)
    block = sorted((key for key in frame.join_y if key[0] == "B" or key in (("VSS", 2), ("VSS", 3), ("VSS", 4))),
                   key=lambda key: -frame.join_y[key])
    assert block == ([("VSS", 2)] + [("B", capacitor, "p") for capacitor in caps] + [("VSS", 3)]
                     + [("B", capacitor, "n") for capacitor in reversed(caps)] + [("VSS", 4)])
    labels = ["VSS" if key[0] == "VSS" else key[1:] for key in block]
    exchanged = ["VSS" if label == "VSS" else (label[0], SWAP[label[1]]) for label in reversed(labels)]
    assert exchanged == labels
    for upper, lower in zip(labels, labels[1:]):
        assert "VSS" in (upper, lower) or upper[1] == lower[1], (upper, lower)
    top_joins = [y for key, y in frame.join_y.items() if key[0] == "T"]
    assert min(top_joins) > frame.join_y[("VSS", 2)]


@pytest.mark.parametrize("name", [*PLAN, "many_odd"])
def test_bottom_join_block_turns_into_itself(name):
    # Turned half a turn about the middle VSS join, the block of bottom joins with its buses, vias
    # and VSS tracks lands on itself, so each join and its other half see the same wiring.
    caps = PLANS[name]
    layout = new_layout()
    cell, placement = capmat(layout, name, caps)
    frame = Frame(placement, caps)
    middle = round(frame.join_y[("VSS", 3)] / layout.dbu)
    top = round((frame.join_y[("VSS", 2)] + TRACK / 2) / layout.dbu)
    window = kdb.Region(kdb.Box(-10 ** 7, 2 * middle - top, 10 ** 7, top))
    turn = kdb.Trans(kdb.Trans.R180, 0, 2 * middle)
    compared = 0
    for layer in (layers.MET1, layers.VIA1, layers.MET2, layers.VIA2, layers.MET3):
        drawn = kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))) & window
        compared += drawn.count()
        assert (drawn ^ drawn.transformed(turn)).is_empty(), layer
    assert compared > 10 * len(caps)


@pytest.mark.parametrize("name", list(PLAN))
def test_bottom_buses_run_a_halo_past_the_lowest_bottom_join(name):
    caps = PLANS[name]
    layout = new_layout()
    cell, placement = capmat(layout, name, caps)
    frame = Frame(placement, caps)
    lowest_edge = min(frame.join_y[("B", capacitor, half)] for capacitor in caps for half in HALVES) - TRACK / 2
    met1 = kdb.Region(cell.begin_shapes_rec(layout.layer(*layers.MET1))).merged()
    for capacitor in caps:
        for half in HALVES:
            key = ("B", capacitor, half)
            for x in (frame.left_x[key], frame.right_x(key)):
                probe = kdb.Region(kdb.Box(round((x - 0.1) / layout.dbu), round((lowest_edge - HALO) / layout.dbu),
                                           round((x + 0.1) / layout.dbu), round((frame.join_y[key]) / layout.dbu)))
                assert (probe - met1).is_empty(), (key, x)


# SCHEMATICS AND FLOW

@pytest.mark.parametrize("name", list(PLAN))
def test_schematic_netlist_follows_the_plan(name):
    text = (ROOT / "build" / "netlist" / f"{name}.spice").read_text()
    header = re.search(r"^\.subckt (\S+)((?:.*\n\+)*.*)$", text, re.M)
    assert header and header[1] == name, text
    assert header[2].replace("\n+", " ").split() == ports(PLAN[name])
    counts = {}
    for top, bottom, units in re.findall(r"^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 W=7 L=7 m=(\d+)$", text, re.M):
        assert top.endswith("_T") and bottom == top[:-2] + "_B", (top, bottom)
        counts[top[:-2]] = int(units)
    assert counts == {f"{capacitor.upper()}{half.upper()}": units
                      for capacitor, units in PLAN[name].items() for half in HALVES}


def test_every_matrix_of_the_plan_is_built_and_signed_off():
    capmats = re.search(r"^CAPMATS := (.*)$", (ROOT / "Makefile").read_text(), re.M)[1].split()
    with open(ROOT / "signoff" / "readout.toml", "rb") as file:
        cells = tomllib.load(file)["library"]["cells"]
    assert capmats == list(PLAN)
    assert set(PLAN) <= set(cells)
    for name in PLAN:
        assert (ROOT / "xschem" / f"{name}.sch").is_file() and (ROOT / "xschem" / f"{name}.sym").is_file()


# DEFAULT UNIT

def test_default_unit_draws_the_recorded_matrices():
    # The fingerprints were written by tests/capmat_fingerprint.py before the unit side became an option
    recorded = [line for line in FINGERPRINTS.read_text().splitlines() if not line.startswith("#")]
    assert drawn() == recorded
