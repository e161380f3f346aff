import time

import klayout.db as kdb
import pytest

from mosaic import layers, rules
from mosaic.geometry import new_layout
from mosaic.guardring import enclose
from mosaic.mos import (MAX_LENGTH, MosError, build, cgpair, connect, finger_order, inpair, interleave, mirror,
                         row_length)


def order_text(row):
    return "".join("d" if label is None else label for label in row.order)


def labels_of(row):
    return sorted({label for label in row.order if label is not None})


def pair(fingers, dummies=1, device="pfet_01v8", w=5.0, l=0.5):
    return inpair(new_layout(), "pair", device, w, l, fingers, dummies)[1]


def ratioed(counts, fingers=2, dummies=1, device="nfet_01v8", w=4.0, l=2.0):
    return mirror(new_layout(), "ratioed", device, w, l, counts, fingers, dummies)[1]


def cascodes(fingers, dummies=1, device="nfet_01v8", w=5.0, l=1.0):
    return cgpair(new_layout(), "cascodes", device, w, l, fingers, dummies)[1]


# FINGER ORDER

def test_pair_of_two_units_is_abba_with_a_dummy_at_the_centre():
    assert order_text(pair(4)) == "dAABBdBBAAd"


def test_pair_of_one_unit_splits_both_sides_over_the_ends():
    assert order_text(pair(2)) == "dAdBdBdAd"


def test_pair_of_three_units_puts_a_dummy_between_the_split_halves():
    assert order_text(pair(6)) == "dAdBAABBdBBAABdAd"


@pytest.mark.parametrize("fingers", [2, 4, 6, 8, 10, 12])
def test_pair_centroids_coincide_at_the_centre(fingers):
    row = pair(fingers)
    assert row.centroid("A") == pytest.approx(0)
    assert row.centroid("B") == pytest.approx(0)


@pytest.mark.parametrize("fingers", [2, 4, 6, 8])
def test_pair_order_reads_the_same_from_either_end(fingers):
    row = pair(fingers)
    assert row.order == row.order[::-1]


@pytest.mark.parametrize("counts", [(1, 4), (2, 3, 6), (2, 4), (1, 4, 4), (3, 5), (5, 3), (1, 1), (4, 4, 2, 2)])
def test_every_branch_centroid_is_at_the_centre(counts):
    row = ratioed(counts)
    for label in labels_of(row):
        assert row.centroid(label) == pytest.approx(0), label


@pytest.mark.parametrize("counts,fingers", [((1, 4), 2), ((2, 3, 6), 2), ((2, 3, 6), 4), ((3, 5), 2),
                                            ((3, 5), 6), ((1, 4, 4), 2), ((7, 1), 4)])
def test_branch_ratios_equal_the_counts(counts, fingers):
    row = ratioed(counts, fingers)
    found = [len(row.fingers(str(k))) for k in range(1, len(counts) + 1)]
    assert found == [count * fingers for count in counts]


def test_one_to_four_puts_the_single_unit_at_the_centre():
    assert order_text(ratioed((1, 4))) == "d2222112222d"


def test_two_three_six_spreads_every_branch():
    assert order_text(ratioed((2, 3, 6))) == "d3311332233223322331133d"


def test_centre_goes_to_the_smaller_odd_branch_in_either_order():
    units, ends = interleave((3, 5))
    assert units == (1, 0, 1, 0, 1, 0, 1) and units[3] == 0 and ends == 1
    units, ends = interleave((5, 3))
    assert units == (0, 1, 0, 1, 0, 1, 0) and units[3] == 1 and ends == 0


def test_equal_odd_branches_put_the_first_at_the_centre():
    assert interleave((1, 1)) == ((0,), 1)


def test_three_odd_branches_have_no_central_order():
    with pytest.raises(MosError, match="odd unit counts"):
        interleave((1, 3, 5))


def test_two_odd_branches_of_one_finger_halves_are_both_split_with_a_dummy_between():
    row = ratioed((3, 5))
    assert row.order[1] == row.order[-2] == "1"
    assert row.order[2] is None and row.order[-3] is None
    assert row.order[3] == row.order[-4] == "2"
    assert order_text(ratioed((2, 3, 3))) == "d2d31122333322113d2d"


def test_two_odd_branches_of_even_halves_keep_one_at_the_centre():
    row = ratioed((3, 5), 4)
    assert None not in row.order[1:-1]
    assert row.order[1:3] == row.order[-3:-1] == ("2", "2")
    assert row.centroid("1") == row.centroid("2") == 0


def test_one_odd_branch_needs_no_inner_dummy():
    assert order_text(ratioed((1, 4, 4))) == "d223322331133223322d"


# DUMMIES

@pytest.mark.parametrize("dummies", [1, 2, 3])
def test_dummies_at_both_ends(dummies):
    for row in (pair(4, dummies), ratioed((2, 3, 6), 2, dummies)):
        assert row.order[:dummies] == (None,) * dummies
        assert row.order[-dummies:] == (None,) * dummies
    inside = pair(4, dummies).order[dummies:-dummies]
    assert [i for i, label in enumerate(inside) if label is None] == [len(inside) // 2]
    assert None not in ratioed((2, 3, 6), 2, dummies).order[dummies:-dummies]


@pytest.mark.parametrize("fingers", [2, 4, 6, 8, 10, 12])
def test_pair_sides_have_equally_many_fingers_beside_a_dummy(fingers):
    row = pair(fingers)
    beside = {"A": 0, "B": 0}
    for i, label in enumerate(row.order):
        if label is not None:
            beside[label] += sum(row.order[j] is None for j in (i - 1, i + 1) if 0 <= j < len(row.order))
    assert beside["A"] == beside["B"]


def test_dummy_gates_go_to_the_body_and_their_strips_to_the_nearest_device_strip():
    row = pair(4, 2)
    assert row.gates[:2] == row.gates[-2:] == ("B", "B")
    assert row.strips[:3] == row.strips[-3:] == ("S", "S", "S")


def test_strips_that_no_device_finger_touches_go_to_the_source():
    row = ratioed((3, 5), 2, 2)
    assert row.strips[:2] == row.strips[-2:] == ("S", "S")
    assert row.strips[2] == row.strips[-3] == "D1"


def test_an_inner_dummy_spans_the_source_and_the_inner_half_drain():
    row = ratioed((3, 5))
    assert (row.strips[2], row.strips[3]) == ("S", "D2")
    assert (row.strips[-3], row.strips[-4]) == ("S", "D2")


@pytest.mark.parametrize("row", [pair(2), pair(6, 2), ratioed((3, 5)), ratioed((2, 3, 3), 6, 2), ratioed((1, 1))],
                         ids=["pair2", "pair6", "mirror35", "mirror233x6", "mirror11"])
def test_strips_read_the_same_from_either_end(row):
    assert row.strips == row.strips[::-1]


# CONNECTIONS

@pytest.mark.parametrize("row", [pair(2), pair(4), pair(6), ratioed((3, 5)), ratioed((2, 3, 6), 4)],
                         ids=["pair2", "pair4", "pair6", "mirror35", "mirror236"])
def test_every_finger_has_the_source_on_one_side_and_its_own_drain_on_the_other(row):
    for i, label in enumerate(row.order):
        if label is None:
            continue
        sides = {row.strips[i], row.strips[i + 1]}
        drain = f"D{label}"
        assert sides == {"S", drain}, (i, label, sides)


def test_an_order_with_two_devices_on_one_drain_fails():
    with pytest.raises(MosError, match="drain strip"):
        connect(("A", "B", "A"), "S", {"A": "DA", "B": "DB"}, {"A": "GA", "B": "GB"}, "B")


def test_a_dummy_inside_the_row_parts_two_runs():
    strips, gates = connect(("A", "A", None, "B", "B"), "S", {"A": "DA", "B": "DB"}, {"A": "GA", "B": "GB"}, "B")
    assert strips == ("S", "DA", "S", "S", "DB", "S")
    assert gates == ("GA", "GA", "B", "GB", "GB")


@pytest.mark.parametrize("outer,strips", [("source", ("S", "DA", "DB", "S", "S")),
                                          ("drain", ("DA", "S", "S", "DB", "S"))])
def test_a_run_of_one_finger_puts_outer_on_its_end_farther_from_the_centre(outer, strips):
    found, _ = connect(("A", None, "B", None), "S", {"A": "DA", "B": "DB"}, {"A": "GA", "B": "GB"}, "B", outer)
    assert found == strips


def test_a_centred_run_puts_outer_on_its_first_strip():
    nets = ("S", {"N": "D"}, {"N": "G"}, "B")
    assert connect(("N", "N", "N"), *nets)[0] == ("S", "D", "S", "D")
    assert connect(("N", "N"), *nets, "drain")[0] == ("D", "S", "D")


@pytest.mark.parametrize("outer", ["gate", None, ""])
def test_connect_refuses_an_unknown_outer_end(outer):
    with pytest.raises(MosError, match="outer"):
        connect(("A", "A"), "S", {"A": "DA"}, {"A": "GA"}, "B", outer)


def test_one_source_given_for_each_device_connects_as_one_source():
    order = (None, "A", "A", "B", "B", None, "B", "B", "A", "A", None)
    nets = ({"A": "DA", "B": "DB"}, {"A": "GA", "B": "GB"}, "B")
    assert connect(order, {"A": "S", "B": "S"}, *nets, "drain") == connect(order, "S", *nets, "drain")


def test_a_source_strip_between_two_source_nets_fails():
    nets = ({"A": "DA", "B": "DB"}, {"A": "G", "B": "G"}, "B")
    assert connect(("A", "B"), "S", *nets)[0] == ("DA", "S", "DB")
    with pytest.raises(MosError, match="one source net on every source strip"):
        connect(("A", "B"), {"A": "SA", "B": "SB"}, *nets)


def test_a_device_without_a_source_net_fails():
    with pytest.raises(MosError, match="no source net for B"):
        connect(("A", None, "B"), {"A": "SA"}, {"A": "DA", "B": "DB"}, {"A": "G", "B": "G"}, "B")


def test_strips_that_no_device_finger_touches_go_to_the_body_when_the_sources_differ():
    strips, _ = connect((None, "A", "A", None, None, "B", "B", None), {"A": "SA", "B": "SB"},
                        {"A": "DA", "B": "DB"}, {"A": "G", "B": "G"}, "B")
    assert strips == ("B", "SA", "DA", "SA", "B", "SB", "DB", "SB", "B")


def test_finger_order_of_an_even_unit_keeps_sources_at_the_ends():
    order = finger_order(("A", "B"), (2, 2), 2, 1)
    strips, _ = connect(order, "S", {"A": "DA", "B": "DB"}, {"A": "GA", "B": "GB"}, "B")
    assert strips[1] == strips[-2] == "S"


# BAD INPUT

@pytest.mark.parametrize("fingers", [0, -2, 3, 2.5, "4", True, None])
def test_pair_refuses_bad_fingers(fingers):
    with pytest.raises(MosError, match="fingers"):
        pair(fingers)


@pytest.mark.parametrize("fingers", [0, -2, 3, 2.0])
def test_mirror_refuses_bad_unit_fingers(fingers):
    with pytest.raises(MosError, match="fingers"):
        ratioed((1, 4), fingers)


@pytest.mark.parametrize("counts", [(1, 2.5), (2.0, 4), ("1", 4), (1, 0), (1, -4), (True, 4)])
def test_mirror_refuses_a_count_that_is_not_a_positive_whole_number(counts):
    with pytest.raises(MosError, match="unit count"):
        ratioed(counts)


@pytest.mark.parametrize("counts", [(4,), (), None, "1:4", {1: 4}])
def test_mirror_refuses_fewer_than_two_branches(counts):
    with pytest.raises(MosError, match="at least two branches"):
        ratioed(counts)


@pytest.mark.parametrize("dummies", [0, -1, 5, 1.0])
def test_refuses_bad_dummy_counts(dummies):
    with pytest.raises(MosError, match="dummies"):
        pair(4, dummies)
    with pytest.raises(MosError, match="dummies"):
        ratioed((1, 4), 2, dummies)


@pytest.mark.parametrize("device", ["pfet_01v8", "nfet_01v8"])
def test_smallest_device_of_the_kit_is_drawn(device):
    row = pair(2, device=device, w=0.42, l=0.15)
    assert row.w == 0.42 and row.l == 0.15


@pytest.mark.parametrize("w,l,match", [(0.41, 0.5, "W = 0.41 um is below"), (5.0, 0.14, "L = 0.14 um is below"),
                                       (0.0, 0.5, "below"), (-5.0, 0.5, "below"), (5.0, -0.5, "below"),
                                       (100.01, 0.5, "above"), (5.0, 100.01, "above"),
                                       (5.005, 0.5, "multiple"), (5.0, 0.155, "multiple"),
                                       ("5", 0.5, "number"), (5.0, None, "number"), (float("nan"), 0.5, "number"),
                                       (True, 0.5, "number")])
def test_refuses_sizes_outside_the_kit(w, l, match):
    with pytest.raises(MosError, match=match):
        pair(4, w=w, l=l)
    with pytest.raises(MosError, match=match):
        ratioed((1, 4), w=w, l=l)


def test_refuses_a_device_not_in_the_kit_list():
    with pytest.raises(MosError, match="unknown device"):
        pair(4, device="nfet_nokit")


def test_largest_sizes_and_counts_are_drawn():
    assert pair(2, w=100.0, l=0.5).w == 100.0
    assert pair(2, w=5.0, l=100.0).l == 100.0
    assert len(pair(200).order) == 403
    assert len(pair(4, 4).order) == 17
    assert len(ratioed((100, 100), 2).order) == 402


def test_refuses_too_many_fingers():
    with pytest.raises(MosError, match="more than"):
        ratioed((100, 101), 2)
    with pytest.raises(MosError, match="fingers must be from 2 to 200"):
        pair(202)


# COMMON-GATE PAIR

@pytest.mark.parametrize("fingers,text", [(2, "dAdBdBdAd"), (4, "dAAdBBdBBdAAd"), (6, "dAdBdAAdBBdBBdAAdBdAd"),
                                          (8, "dAAdBBdAAdBBdBBdAAdBBdAAd")])
def test_cgpair_is_the_pair_order_with_a_dummy_between_the_devices(fingers, text):
    assert order_text(cascodes(fingers)) == text


@pytest.mark.parametrize("fingers", [2, 4, 6, 8, 10, 12])
@pytest.mark.parametrize("dummies", [1, 2])
def test_cgpair_centroids_coincide_at_the_centre(fingers, dummies):
    row = cascodes(fingers, dummies)
    assert len(row.fingers("A")) == len(row.fingers("B")) == fingers
    assert row.centroid("A") == pytest.approx(0)
    assert row.centroid("B") == pytest.approx(0)
    assert row.order == row.order[::-1]
    assert row.order[:dummies] == row.order[-dummies:] == (None,) * dummies


@pytest.mark.parametrize("fingers", [2, 4, 6, 8])
def test_cgpair_never_puts_a_and_b_side_by_side(fingers):
    order = cascodes(fingers).order
    assert all({first, second} != {"A", "B"} for first, second in zip(order, order[1:]))


@pytest.mark.parametrize("fingers,dummies,strips", [
    (4, 1, "B SA DA SA SB DB SB SB DB SB SA DA SA B"),
    (2, 2, "B B SA DA SB DB DB SB DA SA B B"),
    (6, 1, "B SA DA SB DB SA DA SA SB DB SB SB DB SB SA DA SA DB SB DA SA B"),
])
def test_cgpair_nets_of_every_strip(fingers, dummies, strips):
    row = cascodes(fingers, dummies)
    assert row.strips == tuple(strips.split())
    assert row.gates == tuple("B" if label is None else "G" for label in row.order)
    assert row.sources == {"A": "SA", "B": "SB"}


@pytest.mark.parametrize("fingers", [2, 4, 6, 8])
def test_cgpair_finger_has_its_own_source_on_one_side_and_its_own_drain_on_the_other(fingers):
    row = cascodes(fingers, 2)
    for i, label in enumerate(row.order):
        if label is not None:
            assert {row.strips[i], row.strips[i + 1]} == {f"S{label}", f"D{label}"}, (i, label)


def drawn_cascodes(layout, fingers, dummies=1, ring=False):
    return cgpair(layout, "cascodes", "nfet_01v8", 10.0, 4.0, fingers, dummies, ring)[0]


@pytest.mark.parametrize("fingers", [2, 4, 6, 8, 10])
@pytest.mark.parametrize("dummies", [1, 2])
def test_cgpair_sides_have_equal_drain_and_source_junctions(fingers, dummies):
    layout = new_layout()
    areas = drain_areas(drawn_cascodes(layout, fingers, dummies), ("DA", "DB", "SA", "SB"))
    assert areas["DA"] == pytest.approx(areas["DB"], abs=1e-6)
    assert areas["SA"] == pytest.approx(areas["SB"], abs=1e-6)


@pytest.mark.parametrize("dummies", [1, 2])
@pytest.mark.parametrize("ring", [False, True])
def test_cgpair_end_strips_are_joined_to_the_body(dummies, ring):
    layout = new_layout()
    cell, row = cgpair(layout, "cascodes", "nfet_01v8", 10.0, 4.0, 4, dummies, ring)
    strip = (row.pitch - 4.0) * 10.0
    assert drain_areas(cell, ("B",)) == pytest.approx({"B": 2 * dummies * strip})


def test_cgpair_has_one_gate_track_and_its_ports_labelled():
    layout = new_layout()
    cell = drawn_cascodes(layout, 4, ring=True)
    assert bottom_track_nets(cell) == ["G"]
    found = set()
    for label in layers.LABEL.values():
        found |= {shape.text.string for shape in cell.shapes(layout.layer(*label)).each() if shape.is_text()}
    assert found == {"G", "SA", "SB", "DA", "DB", "B"}


@pytest.mark.parametrize("fingers", [0, -2, 3, 2.5, "4", True, None, 202])
def test_cgpair_refuses_bad_fingers(fingers):
    with pytest.raises(MosError, match="fingers"):
        cascodes(fingers)


@pytest.mark.parametrize("dummies", [0, 5, 1.0])
def test_cgpair_refuses_bad_dummy_counts(dummies):
    with pytest.raises(MosError, match="dummies"):
        cascodes(4, dummies)


@pytest.mark.parametrize("device,l", [("nfet_01v8", 0.14), ("pfet_01v8", 0.14), ("pfet_01v8_lvt", 0.34)])
def test_cgpair_refuses_a_length_just_below_the_kit(device, l):
    with pytest.raises(MosError, match=f"L = {l} um is below"):
        cascodes(4, device=device, l=l)


def test_cgpair_refuses_a_device_not_in_the_kit_list():
    with pytest.raises(MosError, match="unknown device"):
        cascodes(4, device="nfet_nokit")


def test_cgpair_just_inside_the_length_bound_is_drawn():
    layout = new_layout()
    cell, row = cgpair(layout, "long", "nfet_01v8", 0.42, 76.62, 4, ring=True)
    assert len(row.order) == 13 and row_length(13, 76.62) == pytest.approx(999.98)
    assert shapes(cell, layers.DIFF).bbox().width() * layout.dbu == pytest.approx(999.98)


def test_cgpair_past_the_length_bound_is_refused_at_once_and_draws_nothing():
    layout = new_layout()
    start = time.perf_counter()
    with pytest.raises(MosError, match="1000.01 um long, above the 1000 um"):
        cgpair(layout, "long", "nfet_01v8", 0.42, 2.29, 128, dummies=3, ring=True)
    assert time.perf_counter() - start < 0.5
    assert layout.cells() == 0


def test_cgpair_refuses_a_bad_or_taken_cell_name():
    layout = new_layout()
    with pytest.raises(MosError, match="bad cell name"):
        cgpair(layout, "2cascodes", "nfet_01v8", 5.0, 1.0, 4)
    inpair(layout, "pair", "pfet_01v8", 5.0, 0.5, 4)
    with pytest.raises(MosError, match="already holds a cell named pair"):
        cgpair(layout, "pair", "nfet_01v8", 5.0, 1.0, 4)


@pytest.mark.parametrize("ring", [1, "yes", None])
def test_cgpair_ring_option_must_be_true_or_false(ring):
    with pytest.raises(MosError, match="ring"):
        cgpair(new_layout(), "cascodes", "nfet_01v8", 5.0, 1.0, 4, ring=ring)


def test_refuses_a_bad_or_taken_cell_name():
    layout = new_layout()
    with pytest.raises(MosError, match="bad cell name"):
        inpair(layout, "2pair", "pfet_01v8", 5.0, 0.5, 4)
    inpair(layout, "pair", "pfet_01v8", 5.0, 0.5, 4)
    with pytest.raises(MosError, match="already holds"):
        mirror(layout, "pair", "nfet_01v8", 4.0, 2.0, (1, 4))


# DRAWN CELL

def shapes(cell, layer):
    region = kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*layer)))
    return region.merged()


def gates_of(cell):
    return shapes(cell, layers.POLY) & shapes(cell, layers.DIFF)


def test_one_gate_a_finger_symmetric_about_the_centre():
    layout = new_layout()
    cell, row = inpair(layout, "pair", "pfet_01v8", 5.0, 0.5, 4)
    gates = sorted(gates_of(cell).each(), key=lambda polygon: polygon.bbox().left)
    assert len(gates) == len(row.order)
    centre = (gates[0].bbox().left + gates[-1].bbox().right) / 2
    for first, last in zip(gates, gates[::-1]):
        assert first.bbox().left + last.bbox().right == pytest.approx(2 * centre)
        assert first.bbox().width() == round(0.5 / layout.dbu)
        assert first.bbox().height() == round(5.0 / layout.dbu)


@pytest.mark.parametrize("make,ports", [
    (lambda layout: inpair(layout, "pair", "pfet_01v8", 5.0, 0.5, 4), {"DA", "DB", "GA", "GB", "S", "B"}),
    (lambda layout: mirror(layout, "ratioed", "nfet_01v8", 4.0, 2.0, (1, 4, 4)), {"G", "S", "B", "D1", "D2", "D3"}),
])
def test_every_port_is_labelled_on_metal(make, ports):
    layout = new_layout()
    cell, _ = make(layout)
    found = set()
    for metal, label in layers.LABEL.items():
        for shape in cell.shapes(layout.layer(*label)).each():
            if shape.is_text():
                found.add(shape.text.string)
    assert found == ports


def test_only_the_pmos_row_sits_in_an_nwell():
    layout = new_layout()
    pmos, _ = inpair(layout, "pmos", "pfet_01v8", 5.0, 0.5, 4)
    nmos, _ = inpair(layout, "nmos", "nfet_01v8", 5.0, 0.5, 4)
    assert (shapes(pmos, layers.DIFF) - shapes(pmos, layers.NWELL)).is_empty()
    assert shapes(nmos, layers.NWELL).is_empty()
    assert (shapes(nmos, layers.DIFF) - shapes(nmos, layers.NSDM)).is_empty()
    assert (shapes(pmos, layers.DIFF) - shapes(pmos, layers.PSDM)).is_empty()


# LOW-THRESHOLD DEVICES

@pytest.mark.parametrize("device,shortest", [("nfet_01v8_lvt", 0.15), ("pfet_01v8_lvt", 0.35)])
def test_low_threshold_device_at_its_shortest_length_is_drawn_and_just_below_is_refused(device, shortest):
    assert pair(2, device=device, w=1.0, l=shortest).l == shortest
    with pytest.raises(MosError, match="below"):
        pair(2, device=device, w=1.0, l=round(shortest - 0.01, 2))


def test_only_a_low_threshold_row_has_the_implant_and_it_covers_every_gate():
    layout = new_layout()
    low, _ = mirror(layout, "low", "nfet_01v8_lvt", 1.0, 0.15, (1, 2))
    standard, _ = mirror(layout, "standard", "nfet_01v8", 1.0, 0.15, (1, 2))
    assert shapes(standard, layers.LVTN).is_empty()
    grown = gates_of(low).sized(round(rules.LVTN_4B / layout.dbu))
    assert (grown - shapes(low, layers.LVTN)).is_empty()


# GUARD RING OPTION

@pytest.mark.parametrize("device,implant", [("nfet_01v8", layers.PSDM), ("pfet_01v8", layers.NSDM)])
def test_ring_option_closes_the_body_taps_around_every_diffusion(device, implant):
    layout = new_layout()
    ringed, _ = inpair(layout, "ringed", device, 2.0, 0.5, 4, ring=True)
    open_taps, _ = inpair(layout, "open", device, 2.0, 0.5, 4)
    taps = list(shapes(ringed, layers.TAP).each())
    assert len(taps) == 1 and taps[0].holes() == 1
    assert (shapes(ringed, layers.TAP) - shapes(ringed, implant)).is_empty()
    hole = kdb.Region(taps[0].bbox()) - shapes(ringed, layers.TAP)
    assert (shapes(ringed, layers.DIFF) - hole).is_empty()
    assert [polygon.holes() for polygon in shapes(open_taps, layers.TAP).each()] == [0, 0]


def test_ring_option_keeps_the_ports_and_the_pmos_well():
    layout = new_layout()
    cell, _ = inpair(layout, "ringed", "pfet_01v8", 5.0, 0.5, 4, ring=True)
    found = set()
    for label in layers.LABEL.values():
        found |= {shape.text.string for shape in cell.shapes(layout.layer(*label)).each() if shape.is_text()}
    assert found == {"DA", "DB", "GA", "GB", "S", "B"}
    assert (shapes(cell, layers.TAP) - shapes(cell, layers.NWELL)).is_empty()


@pytest.mark.parametrize("ring", [1, "yes", None])
def test_ring_option_must_be_true_or_false(ring):
    with pytest.raises(MosError, match="ring"):
        inpair(new_layout(), "pair", "pfet_01v8", 5.0, 0.5, 4, ring=ring)
    with pytest.raises(MosError, match="ring"):
        mirror(new_layout(), "ratioed", "nfet_01v8", 4.0, 2.0, (1, 4), ring=ring)


# DRAIN JUNCTIONS
# Measured on the drawn layout: diffusion outside poly, joined to the labelled met2 tracks through the contacts.

def drain_areas(cell, nets):
    """Diffusion area in um2 joined to each of the named met1 and met2 labels."""
    layout = cell.layout()
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    strips = extractor.make_layer(layout.layer(*layers.DIFF), "diff") - \
        extractor.make_layer(layout.layer(*layers.POLY), "poly")
    extractor.register(strips, "strips")
    chain = [strips] + [extractor.make_layer(layout.layer(*layer), name) for layer, name in
                        ((layers.LICON, "licon"), (layers.LI, "li"), (layers.MCON, "mcon"),
                         (layers.MET1, "met1"), (layers.VIA1, "via1"), (layers.MET2, "met2"))]
    for layer in chain:
        extractor.connect(layer)
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(lower, upper)
    extractor.connect(chain[-1], extractor.make_text_layer(layout.layer(*layers.MET2_LABEL), "labels"))
    extractor.connect(chain[-3], extractor.make_text_layer(layout.layer(*layers.MET1_LABEL), "labels1"))
    extractor.extract_netlist()
    areas = {}
    for net in extractor.netlist().circuit_by_name(cell.name).each_net():
        area = extractor.shapes_of_net(net, strips, True).area() * layout.dbu ** 2
        if net.name in nets:
            areas[net.name] = areas.get(net.name, 0.0) + area
    missing = [net for net in nets if not areas.get(net)]
    if missing:
        raise ValueError(f"{cell.name}: no diffusion joined to {', '.join(missing)}")
    return areas


def drawn_pair(layout, fingers, dummies=1):
    return inpair(layout, "pair", "nfet_01v8", 10.0, 4.0, fingers, dummies)[0]


def drawn_mirror(layout, counts, fingers, dummies=1):
    return mirror(layout, "ratioed", "nfet_01v8", 10.0, 4.0, counts, fingers, dummies)[0]


@pytest.mark.parametrize("fingers", [2, 4, 6, 8, 10])
@pytest.mark.parametrize("dummies", [1, 2])
def test_pair_sides_have_equal_drain_junctions(fingers, dummies):
    layout = new_layout()
    areas = drain_areas(drawn_pair(layout, fingers, dummies), ("DA", "DB"))
    assert areas["DA"] == pytest.approx(areas["DB"], abs=1e-6)


@pytest.mark.parametrize("counts,matched", [((2, 3, 3), ("D2", "D3")), ((1, 4, 4), ("D2", "D3")),
                                            ((3, 3), ("D1", "D2")), ((1, 1), ("D1", "D2"))])
@pytest.mark.parametrize("fingers", [2, 4, 6])
def test_matched_mirror_branches_have_equal_drain_junctions(counts, matched, fingers):
    layout = new_layout()
    areas = drain_areas(drawn_mirror(layout, counts, fingers), matched)
    assert areas[matched[0]] == pytest.approx(areas[matched[1]], abs=1e-6)


def test_two_three_three_mirror_drains_are_four_strips_each():
    layout = new_layout()
    areas = drain_areas(drawn_mirror(layout, (2, 3, 3), 2), ("D1", "D2", "D3"))
    assert areas == pytest.approx({"D1": 5.6, "D2": 11.2, "D3": 11.2})


@pytest.mark.parametrize("text,expected", [("dBAABd", {"DA": 1, "DB": 2}), ("dABBAd", {"DA": 2, "DB": 1})])
def test_junction_measure_sees_an_unbalanced_order_either_way_round(text, expected):
    layout = new_layout()
    order = tuple(None if c == "d" else c for c in text)
    cell, row = build(layout, "odd", "nfet_01v8", 10.0, 4.0, order, "S", {"A": "DA", "B": "DB"},
                      {"A": "GA", "B": "GB"}, "B")
    strip = (row.pitch - 4.0) * 10.0
    areas = drain_areas(cell, ("DA", "DB"))
    assert areas == pytest.approx({net: count * strip for net, count in expected.items()})


def test_junction_measure_fails_on_a_net_with_no_label():
    layout = new_layout()
    cell = drawn_pair(layout, 4)
    layout.clear_layer(layout.layer(*layers.MET2_LABEL))
    with pytest.raises(ValueError, match="no diffusion joined to DA, DB"):
        drain_areas(cell, ("DA", "DB"))


def test_junction_measure_fails_on_a_net_not_in_the_cell():
    layout = new_layout()
    with pytest.raises(ValueError, match="D4"):
        drain_areas(drawn_mirror(layout, (1, 4, 4), 2), ("D2", "D4"))


# GATE TRACKS

def bottom_track_nets(cell):
    """Net of every met2 track below the row, nearest the row first, read through met1 and via1."""
    layout = cell.layout()
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    met1, via1, met2 = (extractor.make_layer(layout.layer(*layer), name) for layer, name in
                        ((layers.MET1, "met1"), (layers.VIA1, "via1"), (layers.MET2, "met2")))
    for layer in (met1, via1, met2):
        extractor.connect(layer)
    extractor.connect(met1, via1)
    extractor.connect(via1, met2)
    extractor.connect(met1, extractor.make_text_layer(layout.layer(*layers.MET1_LABEL), "labels1"))
    extractor.connect(met2, extractor.make_text_layer(layout.layer(*layers.MET2_LABEL), "labels2"))
    extractor.extract_netlist()
    tracks = [polygon.bbox() for polygon in shapes(cell, layers.MET2).each()
              if polygon.bbox().top < 0 and polygon.bbox().width() > polygon.bbox().height()]
    nets = []
    for track in sorted(tracks, key=lambda b: -b.top):
        net = extractor.probe_net(met2, kdb.Point(track.left + 1, track.center().y))
        nets.append(net.name if net is not None else None)
    return nets


@pytest.mark.parametrize("ring", [False, True])
def test_pair_gate_tracks_lie_between_two_body_shields(ring):
    layout = new_layout()
    cell, _ = inpair(layout, "pair", "pfet_01v8", 5.0, 0.5, 8, ring=ring)
    assert bottom_track_nets(cell) == ["B", "GA", "GB", "B"]


def test_mirror_has_one_gate_track_and_no_shield():
    layout = new_layout()
    cell, _ = mirror(layout, "ratioed", "nfet_01v8", 4.0, 2.0, (1, 4, 4), ring=True)
    assert bottom_track_nets(cell) == ["G"]


def test_pair_gate_stubs_cross_both_gate_tracks_wholly():
    layout = new_layout()
    cell, row = inpair(layout, "pair", "pfet_01v8", 5.0, 0.5, 4)
    tracks = sorted((polygon.bbox() for polygon in shapes(cell, layers.MET2).each() if polygon.bbox().top < 0),
                    key=lambda b: -b.top)
    near, far = tracks[1], tracks[2]
    met1 = shapes(cell, layers.MET1)
    for i in range(len(row.order)):
        x = round((i + 0.5) * row.pitch / layout.dbu)
        span = kdb.Region(kdb.Box(x - 1, far.bottom, x + 1, near.top))
        assert (span - met1).is_empty(), i


def test_a_row_of_two_gates_without_a_dummy_fails():
    with pytest.raises(MosError, match="needs a dummy"):
        build(new_layout(), "bare", "pfet_01v8", 5.0, 0.5, ("A", "A", "B", "B", "B", "B", "A", "A"), "S",
              {"A": "DA", "B": "DB"}, {"A": "GA", "B": "GB"}, "B")


# ROW LENGTH

def test_length_bound_is_half_the_largest_ring_side():
    assert MAX_LENGTH == 1000.0


@pytest.mark.parametrize("ring", [False, True])
def test_pair_just_inside_the_length_bound_is_drawn(ring):
    layout = new_layout()
    cell, row = inpair(layout, "long", "pfet_01v8", 0.42, 2.33, 188, dummies=3, ring=ring)
    assert len(row.order) == 383 and row_length(383, 2.33) == pytest.approx(999.91)
    diffusion = shapes(cell, layers.DIFF).bbox()
    assert diffusion.width() * layout.dbu == pytest.approx(999.91)


def test_ring_from_enclose_fits_around_a_row_just_inside_the_length_bound():
    layout = new_layout()
    cell, _ = inpair(layout, "long", "pfet_01v8", 0.42, 2.33, 188, dummies=3)
    ringed = enclose(layout, "ringed", cell, "p", "VSS")
    assert ringed.dbbox().width() < 2000.0


def test_mirror_just_inside_the_length_bound_is_drawn():
    layout = new_layout()
    _, row = mirror(layout, "long", "nfet_01v8", 0.42, 2.56, (1, 174))
    assert len(row.order) == 352 and row_length(352, 2.56) == pytest.approx(999.96)


@pytest.mark.parametrize("make", [
    lambda layout: inpair(layout, "long", "pfet_01v8", 0.42, 2.29, 192, dummies=2, ring=True),
    lambda layout: mirror(layout, "long", "nfet_01v8", 0.42, 2.31, (2, 190), ring=True),
    lambda layout: inpair(layout, "long", "pfet_01v8", 100.0, 100.0, 200, ring=True),
], ids=["pair_by_0.01um", "mirror_by_0.02um", "pair_40mm"])
def test_row_past_the_length_bound_is_refused_at_once_and_draws_nothing(make):
    layout = new_layout()
    start = time.perf_counter()
    with pytest.raises(MosError, match="above the 1000 um"):
        make(layout)
    assert time.perf_counter() - start < 0.5
    assert layout.cells() == 0
