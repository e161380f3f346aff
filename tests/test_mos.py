import klayout.db as kdb
import pytest

from mosaic import layers, rules
from mosaic.geometry import new_layout
from mosaic.mos import MosError, connect, finger_order, inpair, interleave, mirror


def order_text(row):
    return "".join("d" if label is None else label for label in row.order)


def labels_of(row):
    return sorted({label for label in row.order if label is not None})


def pair(fingers, dummies=1, device="pfet_01v8", w=5.0, l=0.5):
    return inpair(new_layout(), "pair", device, w, l, fingers, dummies)[1]


def ratioed(counts, fingers=2, dummies=1, device="nfet_01v8", w=4.0, l=2.0):
    return mirror(new_layout(), "ratioed", device, w, l, counts, fingers, dummies)[1]


# FINGER ORDER

def test_pair_of_two_units_is_abba():
    assert order_text(pair(4)) == "dAABBBBAAd"


def test_pair_of_one_unit_splits_b_over_the_ends():
    assert order_text(pair(2)) == "dBAABd"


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


def test_split_branch_takes_the_outermost_fingers():
    row = ratioed((3, 5))
    assert row.order[1] == row.order[-2] == "2"
    assert row.order[2] == row.order[3] == "2"


# DUMMIES

@pytest.mark.parametrize("dummies", [1, 2, 3])
def test_dummies_at_both_ends(dummies):
    for row in (pair(4, dummies), ratioed((2, 3, 6), 2, dummies)):
        assert row.order[:dummies] == (None,) * dummies
        assert row.order[-dummies:] == (None,) * dummies
        assert None not in row.order[dummies:-dummies]


def test_dummy_gates_go_to_the_body_and_their_strips_to_the_nearest_device_strip():
    row = pair(4, 2)
    assert row.gates[:2] == row.gates[-2:] == ("B", "B")
    assert row.strips[:3] == row.strips[-3:] == ("S", "S", "S")


def test_dummies_next_to_a_split_branch_are_shorted_to_its_drain():
    row = ratioed((3, 5))
    assert row.strips[0] == row.strips[1] == "D2"
    assert row.strips[-1] == row.strips[-2] == "D2"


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


def test_a_dummy_inside_the_row_fails():
    with pytest.raises(MosError, match="ends"):
        connect(("A", "A", None, "B", "B"), "S", {"A": "DA", "B": "DB"}, {"A": "GA", "B": "GB"}, "B")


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
    assert len(pair(200).order) == 402
    assert len(pair(4, 4).order) == 16
    assert len(ratioed((100, 100), 2).order) == 402


def test_refuses_too_many_fingers():
    with pytest.raises(MosError, match="more than"):
        ratioed((100, 101), 2)
    with pytest.raises(MosError, match="fingers must be from 2 to 200"):
        pair(202)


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
