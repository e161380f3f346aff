import re
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from mosaic import layers, rules
from mosaic.geometry import box, new_layout
from mosaic.guardring import (ANNULAR_ENCLOSURE, MIN_OPENING, WIDTH, RingError, double_ring, enclose, guard_ring,
                              opening)
from mosaic.mos import inpair
from tests.drawn import write_library
from tests.workers import jobs

ROOT = Path(__file__).resolve().parent.parent


def shapes(cell, layer):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


def um(cell, value):
    return round(value / cell.layout().dbu)


def labels(cell):
    found = set()
    for label in layers.LABEL.values():
        for shape in cell.shapes(cell.layout().layer(*label)).each():
            if shape.is_text():
                found.add(shape.text.string)
    return found


# ONE RING

@pytest.mark.parametrize("kind,implant", [("p", layers.PSDM), ("n", layers.NSDM)])
def test_ring_is_one_tap_polygon_with_one_hole(kind, implant):
    layout = new_layout()
    cell = layout.create_cell("ring")
    outer = guard_ring(cell, kind, 0, 0, 3.0, 2.0, "B")
    taps = list(shapes(cell, layers.TAP).each())
    assert len(taps) == 1 and taps[0].holes() == 1
    assert outer == (-WIDTH, -WIDTH, 3.0 + WIDTH, 2.0 + WIDTH)
    assert (shapes(cell, layers.TAP) - shapes(cell, implant)).is_empty()
    hole = kdb.Region(taps[0].bbox()) - shapes(cell, layers.TAP)
    assert hole.bbox() == kdb.Box(0, 0, um(cell, 3.0), um(cell, 2.0))
    assert labels(cell) == {"B"}


def test_only_an_n_ring_has_a_well_and_it_covers_the_opening_with_the_kit_enclosure():
    layout = new_layout()
    p_cell, n_cell = layout.create_cell("p"), layout.create_cell("n")
    guard_ring(p_cell, "p", 0, 0, 3.0, 2.0, "B")
    guard_ring(n_cell, "n", 0, 0, 3.0, 2.0, "B")
    assert shapes(p_cell, layers.NWELL).is_empty()
    e = um(n_cell, WIDTH + rules.DIFFTAP_10)
    assert shapes(n_cell, layers.NWELL).bbox() == kdb.Box(-e, -e, um(n_cell, 3.0) + e, um(n_cell, 2.0) + e)


def test_annular_n_ring_leaves_its_opening_to_the_substrate_at_the_well_width():
    layout = new_layout()
    cell = layout.create_cell("n")
    guard_ring(cell, "n", 0, 0, 3.0, 2.0, "B", annular=True)
    well = shapes(cell, layers.NWELL)
    assert [polygon.holes() for polygon in well.each()] == [1]
    e = um(cell, ANNULAR_ENCLOSURE)
    assert well.bbox() == kdb.Box(-um(cell, WIDTH) - e, -um(cell, WIDTH) - e, um(cell, 3.0 + WIDTH) + e,
                                  um(cell, 2.0 + WIDTH) + e)
    hole = kdb.Region(well.bbox()) - well
    assert hole.bbox() == kdb.Box(e, e, um(cell, 3.0) - e, um(cell, 2.0) - e)
    assert WIDTH + 2 * ANNULAR_ENCLOSURE >= rules.NWELL_1 - 1e-9
    assert ANNULAR_ENCLOSURE >= rules.DIFFTAP_10
    assert well.width_check(um(cell, rules.NWELL_1)).is_empty()


def test_annular_must_be_true_or_false():
    layout = new_layout()
    with pytest.raises(RingError, match="annular must be True or False"):
        guard_ring(layout.create_cell("n"), "n", 0, 0, 3.0, 2.0, "B", annular=1)


def test_annular_double_ring_keeps_the_p_ring_clear_of_the_well():
    layout = new_layout()
    cell = double_ring(layout, "gr", 10.0, 10.0, annular=True)
    n_ring, p_ring = sorted(shapes(cell, layers.TAP).each(), key=lambda polygon: polygon.bbox().width())
    well = shapes(cell, layers.NWELL)
    assert (kdb.Region(n_ring) - well).is_empty()
    assert (kdb.Region(p_ring) & well).is_empty()
    gap = n_ring.bbox().left - p_ring.bbox().left - um(cell, WIDTH)
    assert gap >= um(cell, ANNULAR_ENCLOSURE + rules.DIFFTAP_11)
    centre = kdb.Region(kdb.Box(um(cell, 1.0), um(cell, 1.0), um(cell, 9.0), um(cell, 9.0)))
    assert (centre & well).is_empty()


def test_every_side_holds_contacts():
    layout = new_layout()
    cell = layout.create_cell("ring")
    guard_ring(cell, "p", 0, 0, 4.0, 4.0, "B")
    inside = shapes(cell, layers.TAP)
    for layer in (layers.LICON, layers.MCON):
        contacts = shapes(cell, layer)
        assert (contacts - inside).is_empty()
        for side in (kdb.Box(um(cell, -WIDTH), 0, 0, um(cell, 4.0)), kdb.Box(um(cell, 4.0), 0, um(cell, 4.0 + WIDTH), um(cell, 4.0)),
                     kdb.Box(0, um(cell, -WIDTH), um(cell, 4.0), 0), kdb.Box(0, um(cell, 4.0), um(cell, 4.0), um(cell, 4.0 + WIDTH))):
            assert not (contacts & kdb.Region(side)).is_empty()


def test_opening_at_its_least_is_drawn_and_just_below_it_is_refused():
    layout = new_layout()
    cell = layout.create_cell("ring")
    guard_ring(cell, "p", 0, 0, MIN_OPENING, MIN_OPENING, "B")
    with pytest.raises(RingError, match="width"):
        guard_ring(cell, "p", 0, 0, MIN_OPENING - rules.GRID, 1.0, "B")
    with pytest.raises(RingError, match="height"):
        guard_ring(cell, "n", 0, 0, 1.0, MIN_OPENING - rules.GRID, "B")


@pytest.mark.parametrize("kind,corner,match", [("q", (0, 0, 2.0, 2.0), "unknown ring kind"),
                                              ("P", (0, 0, 2.0, 2.0), "unknown ring kind"),
                                              ("p", (0, 0, 2001.0, 2.0), "above"),
                                              ("p", (0, 0, "2", 2.0), "number"),
                                              ("p", (0, 0, float("nan"), 2.0), "number"),
                                              ("p", (2.0, 0, 0, 2.0), "below")])
def test_refuses_a_bad_kind_or_opening(kind, corner, match):
    layout = new_layout()
    with pytest.raises(RingError, match=match):
        guard_ring(layout.create_cell("ring"), kind, *corner, "B")


def test_off_grid_opening_is_refused():
    layout = new_layout()
    with pytest.raises(ValueError, match="grid"):
        guard_ring(layout.create_cell("ring"), "p", 0, 0, 2.001, 2.0, "B")


# RING AROUND A CELL

def content_with(layout, name, entries):
    cell = layout.create_cell(name)
    for layer, corners in entries:
        box(cell, layer, *corners)
    return cell


def test_opening_keeps_the_difftap_spacing_from_diffusion():
    layout = new_layout()
    content = content_with(layout, "c", [(layers.DIFF, (0, 0, 2.0, 1.0))])
    assert opening(content, "p") == pytest.approx((-0.27, -0.27, 2.27, 1.27))


@pytest.mark.parametrize("left,right", [(layers.DIFF, layers.MET1), (layers.MET1, layers.DIFF)])
def test_opening_takes_the_farthest_reach_of_every_layer_in_either_order(left, right):
    layout = new_layout()
    content = content_with(layout, "c", [(left, (0, 0, 1.0, 1.0)), (right, (3.0, 0, 4.0, 1.0))])
    space = {layers.DIFF: rules.DIFFTAP_3, layers.MET1: rules.M1_2}
    x0, y0, x1, y1 = opening(content, "p")
    assert x0 == pytest.approx(-space[left])
    assert x1 == pytest.approx(4.0 + space[right])
    assert y0 == pytest.approx(-max(space.values()))


def test_opening_rounds_outwards_to_the_grid():
    layout = new_layout()
    content = content_with(layout, "c", [(layers.MET1, (0, 0, 1.0, 1.0))])
    layout_fine = new_layout()
    fine = content_with(layout_fine, "c", [(layers.LI, (0, 0, 1.0, 1.0))])
    assert opening(content, "p") == pytest.approx((-0.14, -0.14, 1.14, 1.14))
    assert opening(fine, "p") == pytest.approx((-0.17, -0.17, 1.17, 1.17))


def test_same_implant_keeps_its_spacing_and_the_other_only_stays_clear():
    layout = new_layout()
    same = content_with(layout, "same", [(layers.PSDM, (0, 0, 1.0, 1.0))])
    other = content_with(layout, "other", [(layers.NSDM, (0, 0, 1.0, 1.0))])
    assert opening(same, "p")[0] == pytest.approx(-(rules.PSD_5A + rules.PSD_2))
    assert opening(other, "p")[0] == pytest.approx(-rules.PSD_5A)


def test_p_ring_keeps_the_tap_to_well_spacing():
    layout = new_layout()
    content = content_with(layout, "c", [(layers.NWELL, (0, 0, 2.0, 2.0))])
    assert opening(content, "p")[0] == pytest.approx(-rules.DIFFTAP_11)


def test_n_ring_refuses_n_diffusion():
    layout = new_layout()
    content = content_with(layout, "c", [(layers.DIFF, (0, 0, 2.0, 1.0)), (layers.NSDM, (-0.2, -0.2, 2.2, 1.2))])
    with pytest.raises(RingError, match="cannot enclose n"):
        enclose(layout, "ringed", content, "n", "B")


def test_enclose_refuses_an_empty_cell_and_a_taken_name():
    layout = new_layout()
    empty = layout.create_cell("empty")
    with pytest.raises(RingError, match="nothing to enclose"):
        enclose(layout, "ringed", empty, "p", "B")
    with pytest.raises(RingError, match="already holds"):
        enclose(layout, "empty", empty, "p", "B")


def test_enclosed_cell_is_flat_and_keeps_its_content():
    layout = new_layout()
    content, _ = inpair(layout, "pair", "pfet_01v8", 1.0, 0.5, 2)
    cell = enclose(layout, "ringed", content, "n", "B")
    assert cell.child_cells() == 0
    assert (shapes(cell, layers.DIFF) ^ shapes(content, layers.DIFF)).is_empty()
    assert labels(cell) == labels(content)
    hole = kdb.Region(shapes(cell, layers.TAP).bbox()) - shapes(cell, layers.TAP)
    assert (shapes(content, layers.DIFF) - hole).is_empty()


# DOUBLE RING CELL

def test_double_ring_puts_the_n_ring_inside_the_p_ring_at_the_well_spacing():
    layout = new_layout()
    cell = double_ring(layout, "gr", 10.0, 10.0)
    rings = sorted(shapes(cell, layers.TAP).each(), key=lambda polygon: polygon.bbox().width())
    assert [polygon.holes() for polygon in rings] == [1, 1]
    n_ring, p_ring = rings
    assert (kdb.Region(n_ring) - shapes(cell, layers.NSDM)).is_empty()
    assert (kdb.Region(p_ring) - shapes(cell, layers.PSDM)).is_empty()
    gap = n_ring.bbox().left - p_ring.bbox().left - um(cell, WIDTH)
    assert gap == um(cell, rules.DIFFTAP_10 + rules.DIFFTAP_11)
    assert (kdb.Region(p_ring) & shapes(cell, layers.NWELL)).is_empty()
    assert labels(cell) == {"VDD", "VSS"}
    assert layout.cell("gr_inner") is None


def test_double_ring_refuses_a_name_whose_inner_cell_is_taken():
    layout = new_layout()
    layout.create_cell("gr_inner")
    with pytest.raises(RingError, match="already holds"):
        double_ring(layout, "gr", 10.0, 10.0)


# EXTRACTED PORTS OF THE RING CELL
# signoff's lvs judges no cell without devices, so the ports of its extraction stand in.

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.MULTILINE)


def extracted_ports(text, cell):
    """Ports of a flat extracted netlist that must hold no device."""
    match = SUBCKT.search(text)
    if not match or match.group(1) != cell:
        raise ValueError(f"no .subckt {cell}")
    devices = [line for line in text.splitlines() if line[:1].upper() in "XMRDQ" and not line.startswith("*")]
    if devices:
        raise ValueError(f"devices in a guard ring: {devices[0]}")
    return match.group(2).split()


def test_port_reader_refuses_a_device_or_a_missing_subckt():
    with pytest.raises(ValueError, match="devices"):
        extracted_ports(".subckt guardring VDD VSS\nX0 a b c d sky130_fd_pr__nfet_01v8\n.ends\n", "guardring")
    with pytest.raises(ValueError, match="no .subckt"):
        extracted_ports("* nothing\n", "guardring")
    assert extracted_ports(".subckt guardring VDD VSS\nCw0 VDD VSS 2e-14\n.ends\n", "guardring") == ["VDD", "VSS"]


def test_extracted_guard_ring_keeps_its_two_ports_apart(own_folder):
    netlist = own_folder / "extracted" / "guardring.spice"
    result = subprocess.run(["signoff", "extract", "signoff/readout.toml", "guardring", "--out",
                             str(own_folder / "signoff"), "--to", str(own_folder / "extracted"), "-j", str(jobs())],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0 and netlist.is_file(), result.stdout + result.stderr
    assert extracted_ports(netlist.read_text(), "guardring") == ["VDD", "VSS"]


def test_a_ring_cell_with_its_rings_shorted_fails_the_extraction(own_folder):
    layout = new_layout()
    cell = double_ring(layout, "gr_short", 10.0, 10.0)
    box(cell, layers.MET1, -1.0, 4.0, 0.0, 4.5)
    (own_folder / "gds").mkdir()
    (own_folder / "spice").mkdir()
    cell.write(str(own_folder / "gds" / "gr_short.gds"))
    (own_folder / "spice" / "gr_short.spice").write_text(".subckt gr_short VDD VSS\n.ends\n")
    config = own_folder / "gr_short.toml"
    write_library(own_folder, config, ["gr_short"])
    netlist = own_folder / "extracted" / "gr_short.spice"
    result = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), "gr_short", "--out",
                             str(own_folder / "signoff"), "--to", str(own_folder / "extracted"), "-j", str(jobs())],
                            cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert "shorted" in result.stdout + result.stderr
    assert not netlist.is_file()
