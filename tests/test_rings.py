import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from mosaic import layers
from mosaic.capmat import UNIT, capmat
from mosaic.geometry import box, new_layout
from mosaic.guardring import MIN_OPENING, double_ring, enclose, guard_ring
from mosaic.mos import cgpair, inpair, mirror
from mosaic.plan import read_plan, read_sides
from mosaic.tgate import tgate

ROOT = Path(__file__).resolve().parent.parent
SMALL = {"ca": 2, "cb": 2}   # a 2 by 4 active array in a 4 by 6 grid


def run(*paths):
    result = subprocess.run([sys.executable, "rules/rings.py", *map(str, paths)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def write(cell, path):
    cell.write(str(path))
    return path


# A klayout cell does not keep its layout alive, so each test holds its layout in this fixture.
@pytest.fixture
def layout():
    return new_layout()


def failures(output):
    return [line for line in output.splitlines() if line.startswith("FAIL ")]


def assert_pass(path):
    code, output = run(path)
    assert code == 0, output
    assert failures(output) == [], output
    assert "PASS " in output and output.splitlines()[-1] == "rings: 1 of 1 cells pass", output


def assert_fail(path, *phrases):
    code, output = run(path)
    assert code != 0, output
    assert failures(output), output
    assert output.splitlines()[-1] == "rings: 0 of 1 cells pass", output
    for phrase in phrases:
        assert phrase in output, output
    return output


# CAPACITOR MATRICES

def unit_grid(cell):
    """Unit instances by (row from the top, column from the left), from their transformed capm boxes."""
    capm = cell.layout().layer(*layers.CAPM)
    boxes = {instance: instance.cell.bbox_per_layer(capm).transformed(instance.trans)
             for instance in cell.each_inst()}
    columns = sorted({b.left for b in boxes.values()})
    rows = sorted({b.bottom for b in boxes.values()}, reverse=True)
    return {(rows.index(b.bottom), columns.index(b.left)): instance for instance, b in boxes.items()}


def small_matrix(layout, name="small"):
    return capmat(layout, name, SMALL)


def test_small_matrix_passes(tmp_path, layout):
    cell, placement = small_matrix(layout)
    assert len(placement.grid) == 4 and len(placement.grid[0]) == 6
    code, output = run(write(cell, tmp_path / "small.gds"))
    assert code == 0, output
    assert "PASS small: capacitor matrix of 24 units on a 4 by 6 grid (16 dummies, 8 active)" in output


@pytest.mark.parametrize("name", list(read_plan()))
def test_plan_matrix_passes(tmp_path, layout, name):
    caps = read_plan()[name]
    cell, placement = capmat(layout, name, caps, unit=read_sides().get(name, UNIT))
    rows, columns = len(placement.grid), len(placement.grid[0])
    active = 2 * sum(caps.values())
    code, output = run(write(cell, tmp_path / f"{name}.gds"))
    assert code == 0, output
    assert (f"{rows * columns} units on a {rows} by {columns} grid "
            f"({rows * columns - active} dummies, {active} active)") in output


@pytest.mark.parametrize("side, position", [("top", (0, 2)), ("bottom", (3, 3)), ("left", (1, 0)),
                                            ("right", (2, 5)), ("corner", (0, 0))])
def test_missing_dummy_fails(tmp_path, layout, side, position):
    cell, placement = small_matrix(layout)
    assert placement.grid[position[0]][position[1]] is None
    unit_grid(cell)[position].delete()
    output = assert_fail(write(cell, tmp_path / f"{side}.gds"), "dummy ring broken")
    broken = [line for line in failures(output) if "dummy ring broken" in line]
    assert len(broken) == 1, output
    assert f"no unit in row {position[0]}, column {position[1]} at (" in broken[0], output


def test_matrix_without_dummy_ring_fails(tmp_path, layout):
    cell, placement = small_matrix(layout)
    for (i, j), instance in unit_grid(cell).items():
        if placement.grid[i][j] is None:
            instance.delete()
    output = assert_fail(write(cell, tmp_path / "bare.gds"), "dummy ring broken", "active unit in row 0, column 0")
    assert sum("active unit in" in line for line in failures(output)) == 8, output


def test_unit_that_is_no_rectangle_fails(tmp_path, layout):
    cell, _ = small_matrix(layout)
    capm = unit_grid(cell)[(1, 2)].bbox_per_layer(cell.layout().layer(*layers.CAPM))
    x, y = capm.left * 0.001, capm.top * 0.001
    box(cell, layers.CAPM, x, y, x + 1.0, y + 0.5)
    assert_fail(write(cell, tmp_path / "notch.gds"), "dummy ring broken", "is not a rectangle")


# GUARD RINGS

def test_inpair_passes(tmp_path, layout):
    cell, _ = inpair(layout, "pair", "pfet_01v8", 5.0, 0.5, 4, ring=True)
    assert_pass(write(cell, tmp_path / "pair.gds"))


def test_mirror_passes(tmp_path, layout):
    cell, _ = mirror(layout, "m", "nfet_01v8", 4.0, 2.0, (1, 4, 4), ring=True)
    assert_pass(write(cell, tmp_path / "m.gds"))


def test_tgate_passes(tmp_path, layout):
    cell, _, _ = tgate(layout, "tg", 8.0, 16.0)
    code, output = run(write(cell, tmp_path / "tg.gds"))
    assert code == 0, output
    assert "PASS tg: 2 diffusions checked in 1 p ring and 1 n ring" in output


def test_double_ring_passes(tmp_path, layout):
    cell = double_ring(layout, "gr", 10.0, 10.0)
    code, output = run(write(cell, tmp_path / "gr.gds"))
    assert code == 0, output
    assert "PASS gr: 1 p ring and 1 n ring (1 around other rings) with no diffusion" in output


@pytest.mark.parametrize("device, make", [("pfet_01v8", "inpair"), ("nfet_01v8", "mirror"), ("nfet_01v8", "cgpair"),
                                          ("pfet_01v8", "cgpair")])
def test_rows_with_body_strips_fail(tmp_path, layout, device, make):
    if make == "inpair":
        cell, _ = inpair(layout, "row", device, 5.0, 0.5, 4, ring=False)
    elif make == "cgpair":
        cell, _ = cgpair(layout, "row", device, 5.0, 1.0, 4, ring=False)
    else:
        cell, _ = mirror(layout, "row", device, 4.0, 2.0, (1, 4, 4), ring=False)
    assert_fail(write(cell, tmp_path / "row.gds"), "outside every guard ring")


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("gap", [0.005, 0.0])
def test_ring_gap(tmp_path, layout, kind, gap):
    cell = double_ring(layout, "gr", 10.0, 10.0)
    tap = cell.layout().layer(*layers.TAP)
    rings = sorted(kdb.Region(cell.shapes(tap)).merged().each(), key=lambda polygon: polygon.bbox().area())
    ring = rings[1] if kind == "p" else rings[0]
    outer = ring.bbox()
    inner = kdb.Polygon(list(ring.each_point_hole(0))).bbox()
    if gap:
        # One cut across the bottom side of the chosen ring only, which opens it into a C.
        x = (outer.left + outer.right) // 2
        cut = kdb.Box(x, outer.bottom, x + round(gap / 0.001), inner.bottom)
        remaining = kdb.Region(cell.shapes(tap)).merged() - kdb.Region(cut)
        cell.shapes(tap).clear()
        cell.shapes(tap).insert(remaining)
    path = write(cell, tmp_path / f"gap_{kind}.gds")
    if gap:
        output = assert_fail(path, "open guard ring")
        assert sum("open guard ring" in line for line in failures(output)) == 1, output
    else:
        assert_pass(path)


def test_device_outside_ring_fails(tmp_path, layout):
    cell, _ = mirror(layout, "m", "nfet_01v8", 4.0, 2.0, (1, 4, 4), ring=True)
    right = cell.bbox().right * 0.001 + 2.0
    box(cell, layers.DIFF, right, 0.0, right + 1.0, 0.5)
    box(cell, layers.NSDM, right - 0.125, -0.125, right + 1.125, 0.625)
    box(cell, layers.POLY, right + 0.4, -0.2, right + 0.6, 0.7)
    output = assert_fail(write(cell, tmp_path / "extra.gds"), "outside every guard ring")
    outside = [line for line in failures(output) if "outside every guard ring" in line]
    assert len(outside) == 1, output
    assert f"n diffusion at ({right:.3f}, 0.000) to ({right + 1.0:.3f}, 0.500) um" in outside[0], output


def test_row_without_ring_beside_row_with_ring_fails(tmp_path, layout):
    pair, _ = inpair(layout, "pair", "pfet_01v8", 5.0, 0.5, 4, ring=True)
    row, _ = mirror(layout, "m", "nfet_01v8", 4.0, 2.0, (1, 4, 4), ring=False)
    cell = layout.create_cell("both")
    cell.insert(kdb.CellInstArray(pair.cell_index(), kdb.Trans()))
    cell.insert(kdb.CellInstArray(row.cell_index(), kdb.Trans(pair.bbox().right - row.bbox().left + 5000, 0)))
    output = assert_fail(write(cell, tmp_path / "both.gds"), "outside every guard ring")
    outside = [line for line in failures(output) if "outside every guard ring" in line]
    assert len(outside) == 1 and "n diffusion" in outside[0], output


# NESTED RINGS
# A block's outer rings enclose its rows' own rings, and guard no diffusion in their place.

def two_rows_in_outer_rings(layout, ringed, kinds):
    """An NMOS row and a PMOS row side by side, each ringed as asked, inside outer rings of the given kinds."""
    nmos, _ = mirror(layout, "n_row", "nfet_01v8", 4.0, 2.0, (1, 4, 4), ring=ringed[0])
    pmos, _ = inpair(layout, "p_row", "pfet_01v8", 5.0, 0.5, 4, ring=ringed[1])
    content = layout.create_cell("content")
    content.insert(kdb.CellInstArray(nmos.cell_index(), kdb.Trans()))
    content.insert(kdb.CellInstArray(pmos.cell_index(), kdb.Trans(nmos.bbox().right - pmos.bbox().left + 3000, 0)))
    cell = content
    for k, kind in enumerate(kinds):
        cell = enclose(layout, f"outer{k}", cell, kind, "VDD" if kind == "n" else "VSS")
    return cell


def test_rows_with_their_own_rings_inside_an_outer_ring_pass(tmp_path, layout):
    path = write(two_rows_in_outer_rings(layout, (True, True), ("p",)), tmp_path / "nested.gds")
    assert_pass(path)
    assert "(1 around other rings)" in run(path)[1]


@pytest.mark.parametrize("ringed, kind", [((False, True), "n"), ((True, False), "p")])
def test_row_without_its_own_ring_inside_an_outer_ring_fails(tmp_path, layout, ringed, kind):
    # The outer p ring would count as the NMOS row's guard ring were it not around the PMOS row's ring.
    cell = two_rows_in_outer_rings(layout, ringed, ("p",))
    output = assert_fail(write(cell, tmp_path / "nested.gds"), "lies only in a ring around other rings")
    found = [line for line in failures(output) if "around other rings and is outside" in line]
    assert len(found) == 1 and f"{kind} diffusion at" in found[0], output


def test_row_without_its_own_ring_inside_two_outer_rings_fails(tmp_path, layout):
    cell = two_rows_in_outer_rings(layout, (False, True), ("p", "p"))
    assert_fail(write(cell, tmp_path / "nested.gds"), "n diffusion at", "lies only in a ring around other rings")


def test_p_diffusion_in_p_ring_fails(tmp_path, layout):
    content = layout.create_cell("content")
    box(content, layers.DIFF, 0.0, 0.0, 2.0, 1.0)
    box(content, layers.PSDM, -0.125, -0.125, 2.125, 1.125)
    box(content, layers.NWELL, -0.18, -0.18, 2.18, 1.18)
    box(content, layers.POLY, 0.9, -0.15, 1.1, 1.15)
    cell = enclose(layout, "wrong", content, "p", "VSS")
    assert_fail(write(cell, tmp_path / "wrong.gds"), "outside every guard ring", "p diffusion at",
                "lies in a p ring only")


def test_plain_tap_strip_alone_fails(tmp_path, layout):
    cell = layout.create_cell("strip")
    box(cell, layers.TAP, 0.0, 0.0, 5.0, 0.41)
    box(cell, layers.PSDM, -0.125, -0.125, 5.125, 0.535)
    assert_fail(write(cell, tmp_path / "strip.gds"), "holds no closed guard ring")


# RING SHAPES

GRID = 5                  # one grid step in database units
CORNERS = ["bottom left", "bottom right", "top left", "top right"]
SIDES = ["bottom", "top", "left", "right"]


def tap_rings(cell):
    """The merged tap polygons of a flat cell, smallest first."""
    tap = cell.layout().layer(*layers.TAP)
    return sorted(kdb.Region(cell.shapes(tap)).merged().each(), key=lambda polygon: polygon.bbox().area())


def opening_of(ring):
    return kdb.Polygon(list(ring.each_point_hole(0))).bbox()


def where(b):
    return (f"({b.left * 0.001:.3f}, {b.bottom * 0.001:.3f}) to "
            f"({b.right * 0.001:.3f}, {b.top * 0.001:.3f}) um")


def cut_away(cell, layer, region):
    index = cell.layout().layer(*layer)
    remaining = kdb.Region(cell.shapes(index)) - region
    cell.shapes(index).clear()
    cell.shapes(index).insert(remaining)


def single_ring(layout, kind):
    cell = layout.create_cell(f"ring_{kind}")
    guard_ring(cell, kind, 0.0, 0.0, 5.0, 5.0, "B")
    return cell


def corner_square(ring, corner):
    """The corner square of a ring and the corner point of its opening."""
    outer, inner = ring.bbox(), opening_of(ring)
    right, top = corner.endswith("right"), corner.startswith("top")
    x0, x1 = (inner.right, outer.right) if right else (outer.left, inner.left)
    y0, y1 = (inner.top, outer.top) if top else (outer.bottom, inner.bottom)
    return kdb.Box(x0, y0, x1, y1), (inner.right if right else inner.left, inner.top if top else inner.bottom)


def break_corner(cell, ring, corner, variant):
    """Remove a corner square of the tap, so that its two sides kiss, stand a grid step apart or join
    through one grid square."""
    square, (x, y) = corner_square(ring, corner)
    removed = kdb.Region(square)
    step_x = GRID if corner.endswith("right") else -GRID
    step_y = GRID if corner.startswith("top") else -GRID
    if variant == "gap":
        removed += kdb.Region(kdb.Box(min(x, x - step_x), square.bottom, max(x, x - step_x), square.top))
    elif variant == "joined":
        removed -= kdb.Region(kdb.Box(min(x, x + step_x), min(y, y + step_y), max(x, x + step_x),
                                      max(y, y + step_y)))
    cut_away(cell, layers.TAP, removed)


@pytest.mark.parametrize("corner", CORNERS)
def test_ring_corner_removed_fails(tmp_path, layout, corner):
    cell = single_ring(layout, "p")
    ring = tap_rings(cell)[0]
    break_corner(cell, ring, corner, "kissing")
    output = assert_fail(write(cell, tmp_path / "kiss.gds"),
                         f"open guard ring at {where(ring.bbox())}, two parts of the tap touch only at a "
                         f"corner point",
                         "holds no closed guard ring")
    assert len(failures(output)) == 3, output


@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("variant", ["kissing", "gap", "joined"])
def test_double_ring_corner(tmp_path, layout, kind, variant):
    cell = double_ring(layout, "gr", 10.0, 10.0)
    rings = tap_rings(cell)
    ring, other = (rings[1], rings[0]) if kind == "p" else (rings[0], rings[1])
    break_corner(cell, ring, "bottom left", variant)
    path = write(cell, tmp_path / f"{variant}_{kind}.gds")
    if variant == "joined":
        code, output = run(path)
        assert code == 0, output
        assert "PASS gr: 1 p ring and 1 n ring (1 around other rings) with no diffusion" in output
        return
    output = assert_fail(path, f"open guard ring at {where(ring.bbox())}")
    opened = [line for line in failures(output) if "open guard ring" in line]
    assert len(opened) == 1, output
    assert where(other.bbox()) not in output, output
    if variant == "kissing":
        assert "touch only at a corner point" in opened[0], output
    else:
        assert "neither a rectangle nor a closed ring (0 holes)" in opened[0], output


@pytest.mark.parametrize("notch", ["one step deep", "all but one step"])
def test_narrow_side_stays_closed(tmp_path, layout, notch):
    # A notch from the outer edge of the bottom side. The ring stays closed as long as one grid step
    # of tap is left.
    cell = single_ring(layout, "p")
    ring = tap_rings(cell)[0]
    outer, inner = ring.bbox(), opening_of(ring)
    x = (outer.left + outer.right) // 2
    depth = GRID if notch == "one step deep" else inner.bottom - outer.bottom - GRID
    cut_away(cell, layers.TAP, kdb.Region(kdb.Box(x - 500, outer.bottom, x + 500, outer.bottom + depth)))
    assert len(tap_rings(cell)) == 1 and tap_rings(cell)[0].holes() == 1
    assert_pass(write(cell, tmp_path / "narrow.gds"))


def test_taps_touching_at_a_corner_are_no_open_ring(tmp_path, layout):
    cell = layout.create_cell("taps")
    for x, y in ((0.0, 0.0), (5.0, 0.41)):
        box(cell, layers.TAP, x, y, x + 5.0, y + 0.41)
        box(cell, layers.PSDM, x - 0.125, y - 0.125, x + 5.125, y + 0.535)
    code, output = run(write(cell, tmp_path / "taps.gds"))
    assert code != 0, output
    assert "open guard ring" not in output and "holds no closed guard ring" in output, output


# DIFFUSION TYPES

def converted(cell, source, target):
    """Move every shape of one implant layer of a flat cell onto the other."""
    layout = cell.layout()
    shapes = cell.shapes(layout.layer(*source))
    cell.shapes(layout.layer(*target)).insert(shapes)
    shapes.clear()
    return cell


def nmos_in_n_ring(layout, name):
    """A ringed NMOS row whose ring is n+ and whose n-well covers the whole cell."""
    cell, _ = mirror(layout, name, "nfet_01v8", 4.0, 2.0, (1, 4, 4), ring=True)
    converted(cell, layers.PSDM, layers.NSDM)
    b = cell.bbox()
    cell.shapes(layout.layer(*layers.NWELL)).insert(b.enlarged(1000, 1000))
    return cell


def diffusion_box(cell):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*layers.DIFF))).merged().bbox()


def test_nmos_row_in_n_ring_and_n_well_fails(tmp_path, layout):
    cell = nmos_in_n_ring(layout, "wet")
    diffusion = where(diffusion_box(cell))
    output = assert_fail(write(cell, tmp_path / "wet.gds"),
                         f"n diffusion at {diffusion} lies in an n-well, where n+ does not belong",
                         f"n diffusion at {diffusion} lies in an n ring only")
    assert len(failures(output)) == 3, output


def test_pmos_row_in_p_ring_without_n_well_fails(tmp_path, layout):
    cell, _ = inpair(layout, "dry", "pfet_01v8", 5.0, 0.5, 4, ring=True)
    converted(cell, layers.NSDM, layers.PSDM)
    cell.shapes(layout.layer(*layers.NWELL)).clear()
    diffusion = where(diffusion_box(cell))
    output = assert_fail(write(cell, tmp_path / "dry.gds"),
                         f"p diffusion at {diffusion} lies outside every n-well, where p+ does not belong",
                         f"p diffusion at {diffusion} lies in a p ring only")
    assert len(failures(output)) == 3, output


@pytest.mark.parametrize("order", ["good bad", "bad good"])
def test_n_ringed_nmos_beside_good_row_fails(tmp_path, layout, order):
    rows = {"good": mirror(layout, "good", "nfet_01v8", 4.0, 2.0, (1, 4, 4), ring=True)[0],
            "bad": nmos_in_n_ring(layout, "bad")}
    cell = layout.create_cell("both")
    x = 0
    placed = {}
    for name in order.split():
        row = rows[name]
        trans = kdb.Trans(x - row.bbox().left, 0)
        cell.insert(kdb.CellInstArray(row.cell_index(), trans))
        placed[name] = diffusion_box(row).transformed(trans)
        x += row.bbox().width() + 5000
    output = assert_fail(write(cell, tmp_path / "both.gds"), "lies in an n-well")
    findings = failures(output)[:-1]
    assert len(findings) == 2, output
    assert all(f"n diffusion at {where(placed['bad'])}" in line for line in findings), output
    assert where(placed["good"]) not in output, output


def row_of(layout, device):
    if device == "nfet_01v8":
        return mirror(layout, "row", device, 4.0, 2.0, (1, 4, 4), ring=True)[0]
    return inpair(layout, "row", device, 5.0, 0.5, 4, ring=True)[0]


IMPLANTS = {"nfet_01v8": (layers.NSDM, layers.PSDM, "n", "nsdm"),
            "pfet_01v8": (layers.PSDM, layers.NSDM, "p", "psdm")}


@pytest.mark.parametrize("device", IMPLANTS)
def test_diffusion_without_implant_fails(tmp_path, layout, device):
    cell = row_of(layout, device)
    own = IMPLANTS[device][0]
    d = diffusion_box(cell)
    cut_away(cell, own, kdb.Region(d.enlarged(500, 500)))
    output = assert_fail(write(cell, tmp_path / "bare.gds"),
                         f"diffusion at {where(d)} has no nsdm or psdm implant")
    assert len(failures(output)) == 2, output


@pytest.mark.parametrize("device", IMPLANTS)
def test_diffusion_one_step_under_other_implant_fails(tmp_path, layout, device):
    cell = row_of(layout, device)
    other = IMPLANTS[device][1]
    d = diffusion_box(cell)
    cell.shapes(layout.layer(*other)).insert(kdb.Box(d.left - 500, d.bottom, d.left + GRID, d.top))
    output = assert_fail(write(cell, tmp_path / "both.gds"),
                         f"diffusion at {where(d)} is under both nsdm and psdm")
    assert len(failures(output)) == 2, output


@pytest.mark.parametrize("device", IMPLANTS)
def test_diffusion_one_step_outside_its_implant_fails(tmp_path, layout, device):
    cell = row_of(layout, device)
    own, _, kind, name = IMPLANTS[device]
    d = diffusion_box(cell)
    cut_away(cell, own, kdb.Region(kdb.Box(d.right - GRID, d.bottom - 500, d.right + 500, d.top + 500)))
    output = assert_fail(write(cell, tmp_path / "short.gds"),
                         f"{kind} diffusion at {where(d)} is only partly under {name}")
    assert len(failures(output)) == 2, output


@pytest.mark.parametrize("device", IMPLANTS)
def test_diffusion_one_step_across_n_well_edge_fails(tmp_path, layout, device):
    cell = row_of(layout, device)
    d = diffusion_box(cell)
    edge = kdb.Box(d.right - GRID, d.bottom - 500, d.right + 500, d.top + 500)
    if device == "nfet_01v8":
        cell.shapes(layout.layer(*layers.NWELL)).insert(edge)
    else:
        cut_away(cell, layers.NWELL, kdb.Region(edge))
    kind = IMPLANTS[device][2]
    output = assert_fail(write(cell, tmp_path / "edge.gds"),
                         f"{kind} diffusion at {where(d)} crosses the edge of an n-well")
    assert len(failures(output)) == 2, output


# RING CONTACTS

WIRING = {"licon": layers.LICON, "li": layers.LI, "mcon": layers.MCON, "met1": layers.MET1}
MISSING = {"licon": "has no licon in the tap", "li": "has no li over its licons",
           "mcon": "has no mcon on the li over its licons", "met1": "has no met1 over its mcons"}


def side_box(ring, side):
    outer, inner = ring.bbox(), opening_of(ring)
    return {"bottom": kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom),
            "top": kdb.Box(inner.left, inner.top, inner.right, outer.top),
            "left": kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
            "right": kdb.Box(inner.right, inner.bottom, outer.right, inner.top)}[side]


def strip_ring(cell, ring):
    """Remove every contact, li and met1 over a ring's tap."""
    area = kdb.Region(ring.bbox()) - kdb.Region(opening_of(ring))
    for layer in WIRING.values():
        cut_away(cell, layer, area)


def uncontacted(output):
    return [line for line in failures(output) if "uncontacted guard ring" in line]


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("name", WIRING)
def test_ring_side_without_wiring_fails(tmp_path, layout, name, side):
    cell = single_ring(layout, "p")
    ring = tap_rings(cell)[0]
    cut_away(cell, WIRING[name], kdb.Region(side_box(ring, side)))
    output = assert_fail(write(cell, tmp_path / "side.gds"),
                         f"uncontacted guard ring at {where(ring.bbox())}, its {side} side {MISSING[name]}")
    assert len(uncontacted(output)) == 1, output


@pytest.mark.parametrize("make", ["p ring", "n ring", "mirror", "inpair"])
def test_ring_without_any_wiring_fails(tmp_path, layout, make):
    if make == "mirror":
        cell = row_of(layout, "nfet_01v8")
    elif make == "inpair":
        cell = row_of(layout, "pfet_01v8")
    else:
        cell = single_ring(layout, make[0])
    ring = tap_rings(cell)[-1]
    strip_ring(cell, ring)
    output = assert_fail(write(cell, tmp_path / "stripped.gds"))
    assert uncontacted(output) == [f"FAIL {cell.name}: uncontacted guard ring at {where(ring.bbox())}, "
                                   f"its {side} side has no licon in the tap" for side in SIDES], output


@pytest.mark.parametrize("kind", ["p", "n"])
def test_tgate_with_one_ring_stripped_fails(tmp_path, layout, kind):
    cell, _, _ = tgate(layout, "tg", 8.0, 16.0)
    lower, upper = sorted(tap_rings(cell), key=lambda polygon: polygon.bbox().bottom)
    ring, other = (lower, upper) if kind == "p" else (upper, lower)
    strip_ring(cell, ring)
    output = assert_fail(write(cell, tmp_path / "tg.gds"))
    lines = uncontacted(output)
    assert len(lines) == 4 and all(where(ring.bbox()) in line for line in lines), output
    assert where(other.bbox()) not in output, output
    assert len(failures(output)) == 5, output


def cuts_in(cell, layer, area):
    index = cell.layout().layer(*layer)
    return [shape for shape in cell.shapes(index).each() if area.contains(shape.bbox().center())]


def one_stack_left(cell, ring, side):
    """Delete all but the middle licon and mcon of one side and return the boxes of the two kept."""
    kept = []
    for layer in (layers.LICON, layers.MCON):
        shapes = cuts_in(cell, layer, side_box(ring, side))
        middle = shapes[len(shapes) // 2]
        kept.append(middle.bbox())
        for shape in shapes:
            if shape != middle:
                shape.delete()
    return kept


@pytest.mark.parametrize("side", ["bottom", "left"])
def test_side_with_one_stack_passes(tmp_path, layout, side):
    cell = single_ring(layout, "p")
    ring = tap_rings(cell)[0]
    one_stack_left(cell, ring, side)
    assert_pass(write(cell, tmp_path / "one.gds"))


@pytest.mark.parametrize("layer", ["li", "met1"])
def test_last_cut_one_step_uncovered_fails(tmp_path, layout, layer):
    cell = single_ring(layout, "p")
    ring = tap_rings(cell)[0]
    licon, mcon = one_stack_left(cell, ring, "left")
    cut = licon if layer == "li" else mcon
    cut_away(cell, WIRING[layer], kdb.Region(kdb.Box(cut.left, cut.bottom, cut.left + GRID, cut.top)))
    missing = MISSING["li"] if layer == "li" else MISSING["met1"]
    output = assert_fail(write(cell, tmp_path / "short.gds"), f"its left side {missing}")
    assert len(uncontacted(output)) == 1, output


@pytest.mark.parametrize("sides", [("bottom",), ("bottom", "top")])
def test_met1_slit(tmp_path, layout, sides):
    # A one-step slit across the met1 between two mcons. One slit leaves the met1 in one piece, two split it.
    cell = single_ring(layout, "p")
    ring = tap_rings(cell)[0]
    for side in sides:
        area = side_box(ring, side)
        lefts = sorted(shape.bbox().left for shape in cuts_in(cell, layers.MCON, area))
        x = lefts[len(lefts) // 2] - 2 * GRID
        cut_away(cell, layers.MET1, kdb.Region(kdb.Box(x, area.bottom, x + GRID, area.top)))
    path = write(cell, tmp_path / "slit.gds")
    if len(sides) == 1:
        assert_pass(path)
    else:
        output = assert_fail(path, f"uncontacted guard ring at {where(ring.bbox())}, "
                                   f"its met1 does not join the four sides")
        assert len(uncontacted(output)) == 1, output


# Every kind of ring the generators draw, at the sizes of the MOS variants and at the smallest opening.
DRAWN = {
    "pair_p_ring": lambda layout: inpair(layout, "pair_p_ring", "pfet_01v8", 0.42, 0.15, 2, 1, ring=True)[0],
    "pair_n_lvt_ring": lambda layout: inpair(layout, "pair_n_lvt_ring", "nfet_01v8_lvt", 2.0, 0.15, 4, 2,
                                             ring=True)[0],
    "mirror_p_lvt_ring": lambda layout: mirror(layout, "mirror_p_lvt_ring", "pfet_01v8_lvt", 1.0, 0.35,
                                               (1, 2), 2, 1, ring=True)[0],
    "mirror_n_ring": lambda layout: mirror(layout, "mirror_n_ring", "nfet_01v8", 0.42, 1.0, (2, 3, 6), 2, 1,
                                           ring=True)[0],
    "cgpair": lambda layout: cgpair(layout, "cgpair", "nfet_01v8", 5.0, 1.0, 4, ring=True)[0],
    "cgpair_p_6_ring": lambda layout: cgpair(layout, "cgpair_p_6_ring", "pfet_01v8", 1.0, 0.5, 6, 2, ring=True)[0],
    "tgate_min": lambda layout: tgate(layout, "tgate_min", 0.42, 0.42)[0],
    "tgate_odd": lambda layout: tgate(layout, "tgate_odd", 12.0, 6.0, 0.18, 0.5)[0],
    "tgate_wide": lambda layout: tgate(layout, "tgate_wide", 40.0, 80.0)[0],
    "tgate_std": lambda layout: tgate(layout, "tgate_std", 2.0, 4.0, 0.15, 0.15, "nfet_01v8", "pfet_01v8")[0],
    "enclosed_p_mirror": lambda layout: enclose(
        layout, "enclosed_p_mirror", mirror(layout, "mirror_n_14", "nfet_01v8", 3.3, 0.5, (1, 4), 6, 1)[0],
        "p", "B"),
    "enclosed_n_pair": lambda layout: enclose(
        layout, "enclosed_n_pair", inpair(layout, "pair_p_4", "pfet_01v8", 1.0, 0.27, 8, 1)[0], "n", "B"),
}


def test_every_drawn_ring_passes(tmp_path, layout):
    paths = [write(make(layout), tmp_path / f"{name}.gds") for name, make in DRAWN.items()]
    for kind in ("p", "n"):
        cell = layout.create_cell(f"smallest_{kind}")
        guard_ring(cell, kind, 0.0, 0.0, MIN_OPENING, MIN_OPENING, "B")
        paths.append(write(cell, tmp_path / f"smallest_{kind}.gds"))
    code, output = run(*paths)
    assert code == 0, output
    assert output.splitlines()[-1] == f"rings: {len(paths)} of {len(paths)} cells pass", output
    assert "0 p rings and 0 n rings" not in output, output


# SEVERAL FILES

@pytest.fixture
def good_and_bad(tmp_path, layout):
    good = write(small_matrix(layout, "good")[0], tmp_path / "good.gds")
    cell, _ = small_matrix(layout, "bad")
    unit_grid(cell)[(0, 0)].delete()
    return good, write(cell, tmp_path / "bad.gds")


@pytest.mark.parametrize("order", ["good bad", "bad good"])
def test_one_bad_file_fails_the_run(good_and_bad, order):
    paths = dict(zip(("good", "bad"), good_and_bad))
    code, output = run(*(paths[name] for name in order.split()))
    assert code != 0, output
    assert "PASS good:" in output and "FAIL bad:" in output, output
    assert output.splitlines()[-1] == "rings: 1 of 2 cells pass", output


def test_two_good_files_pass(tmp_path, layout):
    first = write(small_matrix(layout, "first")[0], tmp_path / "first.gds")
    second = write(double_ring(layout, "gr", 10.0, 10.0), tmp_path / "second.gds")
    code, output = run(first, second)
    assert code == 0, output
    assert output.splitlines()[-1] == "rings: 2 of 2 cells pass", output


# FILES THAT CANNOT BE CHECKED

def test_missing_file_fails(tmp_path):
    assert_fail(tmp_path / "absent.gds", "not found")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_fail(path, "cannot be read")


def test_random_bytes_fail(tmp_path):
    path = tmp_path / "noise.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    assert_fail(path, "cannot be read")


def test_truncated_file_fails(tmp_path, layout):
    whole = write(small_matrix(layout)[0], tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    assert_fail(path, "cannot be read")


def test_two_top_cells_fail(tmp_path, layout):
    double_ring(layout, "first", 10.0, 10.0)
    double_ring(layout, "second", 10.0, 10.0)
    path = tmp_path / "two.gds"
    layout.write(str(path))
    assert_fail(path, "holds 2 top cells")


def test_no_top_cell_fails(tmp_path):
    path = tmp_path / "none.gds"
    new_layout().write(str(path))
    assert_fail(path, "holds 0 top cells")


def test_nothing_to_check_fails(tmp_path, layout):
    cell = layout.create_cell("metal")
    box(cell, layers.MET1, 0.0, 0.0, 1.0, 1.0)
    assert_fail(write(cell, tmp_path / "metal.gds"), "FAIL metal: nothing to check")


def test_no_arguments_fail():
    code, output = run()
    assert code != 0
    assert "usage" in output


@pytest.mark.parametrize("kind", ["p", "n"])
def test_single_ring_passes(tmp_path, layout, kind):
    cell = layout.create_cell(f"ring_{kind}")
    guard_ring(cell, kind, 0.0, 0.0, 5.0, 5.0, "B")
    assert_pass(write(cell, tmp_path / f"ring_{kind}.gds"))


def test_p_ring_in_n_well_fails(tmp_path, layout):
    cell = layout.create_cell("wet")
    guard_ring(cell, "p", 0.0, 0.0, 5.0, 5.0, "VSS")
    box(cell, layers.NWELL, -1.0, -1.0, 6.0, 6.0)
    assert_fail(write(cell, tmp_path / "wet.gds"), "bad guard ring at")


def test_diffusion_across_n_well_edge_fails(tmp_path, layout):
    content = layout.create_cell("content")
    box(content, layers.DIFF, 0.0, 0.0, 2.0, 1.0)
    box(content, layers.NSDM, -0.125, -0.125, 2.125, 1.125)
    box(content, layers.POLY, 0.9, -0.15, 1.1, 1.15)
    cell = enclose(layout, "edge", content, "p", "VSS")
    box(cell, layers.NWELL, 1.0, -0.5, 1.5, 1.5)
    assert_fail(write(cell, tmp_path / "edge.gds"), "crosses the edge of an n-well")
