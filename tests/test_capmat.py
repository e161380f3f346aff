import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from mosaic import layers
from mosaic.capmat import (HALO, HALVES, MAX_SIDE, MAX_TOTAL, MAX_UNIT, MAX_UNITS, MIN_UNIT, SWAP, TRACK, UNIT,
                           CapmatError, Frame, capmat, place, ports, unit_of)
from mosaic.geometry import new_layout
from mosaic.plan import read_plan, read_sides
from tests.capmat_fingerprint import FINGERPRINTS, drawn

ROOT = Path(__file__).resolve().parent.parent
PLAN = read_plan()
SIDES = read_sides()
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
    cell, placement = capmat(layout, name, caps, unit=SIDES.get(name, UNIT))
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
    frame = Frame(placement, caps, SIDES.get(name, UNIT))
    side = frame.unit.side
    centres = [bottom + side / 2 for bottom in frame.bottom]
    assert centres == pytest.approx([-centre for centre in reversed(centres)], abs=1e-9)
    for capacitor, units in caps.items():
        for half in HALVES:
            placed = placement.units(capacitor, half)
            y = sum(centres[i] for i, _ in placed) / len(placed)
            x = sum(frame.column_x(j) + side / 2 for _, j in placed) / len(placed)
            if units % 2 == 0:
                assert (x, y) == pytest.approx((0, 0), abs=1e-9)


@pytest.mark.parametrize("name", [*PLAN, "many_odd"])
def test_layout_above_the_joins_mirrors_about_the_centre(name):
    caps = PLANS[name]
    layout = new_layout()
    cell, placement = capmat(layout, name, caps, unit=SIDES.get(name, UNIT))
    frame = Frame(placement, caps, SIDES.get(name, UNIT))
    cut = frame.track_y(frame.n_rows - 1, frame.channels[-1].boundary) - TRACK / 2
    window = kdb.Region(kdb.Box(-10 ** 7, round(cut / layout.dbu), 10 ** 7, 10 ** 7))
    compared = 0
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype in (5, 16):
            continue
        drawn = kdb.Region(cell.begin_shapes_rec(index)) & window
        compared += drawn.count()
        assert (drawn ^ drawn.transformed(kdb.Trans.M90)).is_empty(), layout.get_info(index)
    assert compared > len(placement.grid) * len(placement.grid[0]) * frame.unit.vias ** 2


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
    cell, placement = capmat(layout, name, caps, unit=SIDES.get(name, UNIT))
    frame = Frame(placement, caps, SIDES.get(name, UNIT))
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
    cell, placement = capmat(layout, name, caps, unit=SIDES.get(name, UNIT))
    frame = Frame(placement, caps, SIDES.get(name, UNIT))
    lowest_edge = min(frame.join_y[("B", capacitor, half)] for capacitor in caps for half in HALVES) - TRACK / 2
    met1 = kdb.Region(cell.begin_shapes_rec(layout.layer(*layers.MET1))).merged()
    middle = len(placement.grid[0]) // 2
    for capacitor in caps:
        for half in HALVES:
            key = ("B", capacitor, half)
            # A half has a bus on each edge next to which it has units
            columns = [j for _, j in placement.units(capacitor, half)]
            edges = [x for x, present in ((frame.left_x[key], min(columns) < middle),
                                          (frame.right_x(key), max(columns) >= middle)) if present]
            assert edges if caps[capacitor] == 1 else len(edges) == 2, (key, columns)
            for x in edges:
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
    side = SIDES.get(name, UNIT)
    for top, bottom, w, l, units in re.findall(r"^X\S+ (\S+) (\S+) sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+) m=(\d+)$",
                                               text, re.M):
        assert top.endswith("_T") and bottom == top[:-2] + "_B", (top, bottom)
        assert float(w) == float(l) == side, (top, w, l, side)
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


# UNIT SIDE

@pytest.mark.parametrize("side, pitch, vias, patch, bottom_stub, top_stub", [
    (7.0, 8.5, 6, 3.4, 2.0, 5.0),
    (4.0, 5.5, 4, 2.2, 1.1, 2.9),
    (2.0, 3.5, 2, 1.0, 0.7, 1.3),
    (30.0, 31.5, 25, 14.8, 7.8, 22.2),
])
def test_unit_dimensions_follow_the_side(side, pitch, vias, patch, bottom_stub, top_stub):
    # The via3 array spans at most half the side, and the stubs stand under the edges of its met4 patch
    unit = unit_of(side)
    assert (unit.pitch, unit.vias, unit.patch) == pytest.approx((pitch, vias, patch))
    assert (unit.bottom_stub_x, unit.top_stub_x) == pytest.approx((bottom_stub, top_stub))
    assert (unit.vias - 1) * 0.6 + 0.2 <= side / 2 < unit.vias * 0.6 + 0.2


@pytest.mark.parametrize("side, name", [(7.0, "capmat_unit7"), (7, "capmat_unit7"), (4.0, "capmat_unit4"),
                                        (4.5, "capmat_unit4p5"), (12.34, "capmat_unit12p34")])
def test_unit_cell_name_carries_its_side(side, name):
    layout = new_layout()
    capmat(layout, "capmat_x", {"a": 2}, unit=side)
    assert {instance.cell.name for instance in layout.cell("capmat_x").each_inst()} == {name}


@pytest.mark.parametrize("side", [MIN_UNIT, MAX_UNIT])
def test_units_at_the_kit_limits_are_drawn(side):
    layout = new_layout()
    cell, _ = capmat(layout, "capmat_x", {"a": 2, "b": 1}, unit=side)
    capm = kdb.Region(cell.begin_shapes_rec(layout.layer(*layers.CAPM)))
    assert {(round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))
            for box in (polygon.bbox() for polygon in capm.each())} == {(side, side)}


@pytest.mark.parametrize("side, words", [
    (MIN_UNIT - 0.01, "outside the 2 to 30 um"), (MAX_UNIT + 0.01, "outside the 2 to 30 um"), (1.0, "outside"),
    (0, "outside"), (-4.0, "outside"),
    (4.005, "not a multiple of 0.01 um"), (4.001, "not a multiple"), (7.015, "not a multiple"),
    ("4", "must be a number"), (None, "must be a number"), (True, "must be a number"),
    (float("nan"), "must be a number"), (float("inf"), "must be a number"),
])
def test_bad_unit_fails(side, words):
    layout = new_layout()
    with pytest.raises(CapmatError, match=words):
        capmat(layout, "capmat_x", {"a": 2}, unit=side)
    assert layout.cell("capmat_x") is None
    with pytest.raises(CapmatError, match=words):
        place({"a": 2}, unit=side)


def test_unit_one_grid_step_on_is_drawn():
    layout = new_layout()
    cell, _ = capmat(layout, "capmat_x", {"a": 2}, unit=4.01)
    assert layout.cell("capmat_unit4p01") is not None


def test_default_unit_is_seven():
    assert UNIT == 7.0
    first, second = new_layout(), new_layout()
    capmat(first, "capmat_x", PLAN["capmat_ff"])
    capmat(second, "capmat_x", PLAN["capmat_ff"], unit=7.0)
    assert drawn_lines(first) == drawn_lines(second)


def drawn_lines(layout):
    from tests.capmat_fingerprint import fingerprint
    return fingerprint(layout, layout.cell("capmat_x"))


def test_matrices_of_two_sides_share_a_layout():
    layout = new_layout()
    capmat(layout, "capmat_large", {"a": 2}, unit=7.0)
    capmat(layout, "capmat_small", {"a": 2}, unit=4.0)
    assert {cell.name for cell in layout.each_cell()} == {"capmat_large", "capmat_small", "capmat_unit7",
                                                          "capmat_unit4"}


def test_matrix_named_as_its_unit_cell_fails():
    with pytest.raises(CapmatError, match="name of the unit cell"):
        capmat(new_layout(), "capmat_unit4", {"a": 2}, unit=4.0)


def test_drawn_units_follow_the_side():
    layout = new_layout()
    cell, placement = capmat(layout, "capmat_x", {"a": 4, "b": 2}, unit=4.0)
    capm = [polygon.bbox() for polygon in kdb.Region(cell.begin_shapes_rec(layout.layer(*layers.CAPM))).each()]
    assert len(capm) == len(placement.grid) * len(placement.grid[0])
    assert {(box.width(), box.height()) for box in capm} == {(4000, 4000)}
    lefts = sorted({box.left for box in capm})
    assert {b - a for a, b in zip(lefts, lefts[1:])} == {5500}
    via3 = kdb.Region(layout.cell("capmat_unit4").shapes(layout.layer(*layers.VIA3)))
    assert via3.count() == 16
    assert via3.bbox() == kdb.Box(1000, 1000, 3000, 3000)


# COMMON-MODE MATRIX

def test_common_mode_plan():
    assert PLAN["capmat_cm"] == {"cc": 2, "cs": 1}
    assert SIDES == {"capmat_cm": 4.0}


def test_common_mode_placement():
    # cc has one quad, so both halves sit on the centre. cs has one unit a half, which stands in a
    # mirrored pair next to the centre, half a step up and half a step to its side.
    placement = place(PLAN["capmat_cm"], unit=SIDES["capmat_cm"])
    grid = placement.grid
    assert (placement.rows, placement.columns) == (2, 4)
    assert (len(grid), len(grid[0])) == (4, 6)
    assert all(entry is None for entry in grid[0] + grid[-1])
    assert all(row[0] is None and row[-1] is None for row in grid)
    assert sum(entry is None for row in grid for entry in row) == 18
    for half in HALVES:
        assert placement.centroid("cc", half) == pytest.approx((0, 0))
        assert len(placement.units("cs", half)) == 1
    assert placement.centroid("cs", "p") == pytest.approx((-0.5, -0.5))
    assert placement.centroid("cs", "n") == pytest.approx((-0.5, 0.5))
    for row in grid:
        for j, entry in enumerate(row):
            mirror = row[len(row) - 1 - j]
            assert mirror == (None if entry is None else (entry[0], SWAP[entry[1]]))


def test_common_mode_layout_centroids_in_um():
    caps = PLAN["capmat_cm"]
    layout = new_layout()
    cell, placement = capmat(layout, "capmat_cm", caps, unit=SIDES["capmat_cm"])
    frame = Frame(placement, caps, SIDES["capmat_cm"])
    side = frame.unit.side
    centres = {}
    for capacitor in caps:
        for half in HALVES:
            placed = placement.units(capacitor, half)
            centres[capacitor, half] = (sum(frame.column_x(j) + side / 2 for _, j in placed) / len(placed),
                                        sum(frame.bottom[i] + side / 2 for i, _ in placed) / len(placed))
    assert centres["cc", "p"] == pytest.approx((0, 0), abs=1e-9)
    assert centres["cc", "n"] == pytest.approx((0, 0), abs=1e-9)
    assert centres["cs", "p"][0] == pytest.approx(-centres["cs", "n"][0])
    assert centres["cs", "p"][1] == pytest.approx(centres["cs", "n"][1])
    assert centres["cs", "n"] == pytest.approx((side / 2 + 0.75, side / 2 + 0.75))
