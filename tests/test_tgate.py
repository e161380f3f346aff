import time

import klayout.db as kdb
import pytest

from mosaic import layers, rules
from mosaic.geometry import new_layout
from mosaic.mos import MosError
from mosaic.tgate import RING_GAP, split, tgate


def shapes(cell, layer):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


def labels(cell):
    found = {}
    for metal, label in layers.LABEL.items():
        for shape in cell.shapes(cell.layout().layer(*label)).each():
            if shape.is_text():
                found.setdefault(shape.text.string, set()).add(metal)
    return found


# FINGERS

@pytest.mark.parametrize("total,expected", [(8.0, (2, 4.0)), (4.0, (1, 4.0)), (4.02, (2, 2.01)),
                                            (12.0, (3, 4.0)), (0.42, (1, 0.42)), (0.84, (1, 0.84)),
                                            (1600.0, (400, 4.0))])
def test_split_takes_the_fewest_fingers_no_wider_than_the_widest(total, expected):
    assert split("wn", total, 4.0) == expected


@pytest.mark.parametrize("total", [0.41, 4.01, 1600.04])
def test_split_refuses_a_width_with_no_equal_fingers_in_range(total):
    with pytest.raises(MosError, match="no split"):
        split("wn", total, 4.0)


@pytest.mark.parametrize("total", [0, -8.0, "8", None, True, float("nan")])
def test_split_refuses_a_width_that_is_not_a_positive_number(total):
    with pytest.raises(MosError, match="positive number"):
        split("wn", total, 4.0)


def test_a_finger_limit_just_below_half_the_width_needs_more_fingers():
    assert split("wp", 16.0, 8.0) == (2, 8.0)
    assert split("wp", 16.0, 7.99) == (4, 4.0)


# SIZES AND DEVICES

def test_low_threshold_pfet_takes_its_own_shortest_length():
    layout = new_layout()
    tgate(layout, "ok", 1.0, 1.0, lp=0.35)
    with pytest.raises(MosError, match="poly.1b"):
        tgate(layout, "short", 1.0, 1.0, lp=0.34)
    tgate(layout, "standard", 1.0, 1.0, lp=0.15, pmos="pfet_01v8")


@pytest.mark.parametrize("nmos,pmos", [("pfet_01v8", "pfet_01v8_lvt"), ("nfet_01v8_lvt", "nfet_01v8"),
                                       ("nfet_nokit", "pfet_01v8_lvt")])
def test_refuses_a_device_of_the_wrong_kind_or_not_in_the_kit(nmos, pmos):
    with pytest.raises(MosError):
        tgate(new_layout(), "tg", 1.0, 1.0, nmos=nmos, pmos=pmos)


def test_refuses_a_taken_name_or_row_name():
    layout = new_layout()
    layout.create_cell("tg_p")
    with pytest.raises(MosError, match="already holds"):
        tgate(layout, "tg", 1.0, 1.0)


# ROW LENGTH

def test_switch_with_a_row_just_inside_the_length_bound_is_drawn():
    _, _, pmos = tgate(new_layout(), "tg", 1.0, 1532.0, lp=2.33)
    assert len(pmos.order) == 383


@pytest.mark.parametrize("sizes", [dict(wn=1.0, wp=1536.0, lp=2.33), dict(wn=1536.0, wp=1.0, ln=2.33)],
                         ids=["pmos", "nmos"])
def test_switch_with_a_row_past_the_length_bound_is_refused_at_once_and_draws_nothing(sizes):
    layout = new_layout()
    start = time.perf_counter()
    with pytest.raises(MosError, match="above the 1000 um"):
        tgate(layout, "tg", **sizes)
    assert time.perf_counter() - start < 0.5
    assert layout.cells() == 0


# DRAWN CELL

@pytest.fixture(scope="module")
def drawn():
    layout = new_layout()
    yield tgate(layout, "tg", 8.0, 16.0)
    del layout


def test_rows_hold_the_fingers_of_the_split(drawn):
    cell, nmos, pmos = drawn
    assert (len(nmos.order), nmos.w, nmos.device) == (2, 4.0, "nfet_01v8_lvt")
    assert (len(pmos.order), pmos.w, pmos.device) == (4, 4.0, "pfet_01v8_lvt")
    gates = shapes(cell, layers.POLY) & shapes(cell, layers.DIFF)
    assert gates.count() == 6
    assert cell.child_cells() == 0


def test_every_port_is_labelled_and_a_and_y_reach_metal3(drawn):
    cell, _, _ = drawn
    found = labels(cell)
    assert set(found) == {"A", "Y", "CLK", "CLKB", "VDD", "VSS"}
    assert layers.MET3 in found["A"] and layers.MET3 in found["Y"]


def test_each_device_sits_in_its_own_ring_of_the_right_kind(drawn):
    cell, _, _ = drawn
    rings = sorted(shapes(cell, layers.TAP).each(), key=lambda polygon: polygon.bbox().bottom)
    assert [polygon.holes() for polygon in rings] == [1, 1]
    lower, upper = rings
    well = shapes(cell, layers.NWELL)
    assert (kdb.Region(lower) & well).is_empty()
    assert (kdb.Region(upper) - well).is_empty()
    diffusion = list(shapes(cell, layers.DIFF).each())
    for polygon in diffusion:
        ring = upper if polygon.bbox().bottom > lower.bbox().top else lower
        hole = kdb.Region(ring.bbox()) - kdb.Region(ring)
        assert (kdb.Region(polygon) - hole).is_empty()
    gap = upper.bbox().bottom - lower.bbox().top
    assert gap == round(RING_GAP / cell.layout().dbu)


def test_low_threshold_implant_covers_every_gate_with_the_kit_enclosure(drawn):
    cell, _, _ = drawn
    gates = shapes(cell, layers.POLY) & shapes(cell, layers.DIFF)
    grown = gates.sized(round(rules.LVTN_4B / cell.layout().dbu))
    assert (grown - shapes(cell, layers.LVTN)).is_empty()


def test_standard_threshold_switch_has_no_low_threshold_implant():
    layout = new_layout()
    cell, _, _ = tgate(layout, "tg", 2.0, 4.0, lp=0.15, nmos="nfet_01v8", pmos="pfet_01v8")
    assert shapes(cell, layers.LVTN).is_empty()
