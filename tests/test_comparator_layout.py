import re
import subprocess
import sys
from collections import Counter

import klayout.db as kdb
import pytest

from design.comparator import DUMMIES, HALVES, ComparatorError, comparator, draw_rows, read_sizes
from design.logic import read_sizes as read_gate_sizes
from mosaic import layers
from mosaic.geometry import new_layout
from tests.benchlog import ROOT

SIZES = ROOT / "design" / "comparator_sizes.txt"
CASES = ROOT / "tests" / "cases" / "comparator"
SYMMETRIC = [layers.NWELL, layers.DIFF, layers.TAP, layers.POLY, layers.NSDM, layers.PSDM, layers.LICON,
             layers.LI, layers.MCON, layers.MET1, layers.VIA1, layers.MET2, layers.MET3, layers.MET4]


@pytest.fixture(scope="module")
def drawn():
    layout = new_layout()
    cell, floorplan = comparator(layout, read_sizes(SIZES), read_gate_sizes())
    return layout, cell, floorplan


def region(layout, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def mirrored(shapes):
    return shapes.transformed(kdb.Trans(kdb.Trans.M90))


# SIZES FILE

@pytest.mark.parametrize("case, reason", [("missing_row.txt", "cmp_tail has no model, w, l, m"),
                                          ("not_a_number.txt", "cmp_pair w is not a number: 'two'"),
                                          ("odd_fingers.txt", "cmp_nlatch m = 3 must be even"),
                                          ("garbled_row.txt", "expected 'cell key value'")])
def test_bad_sizes_file_stops_the_generator_with_its_reason(tmp_path, case, reason):
    result = subprocess.run([sys.executable, "design/comparator.py", "--out", str(tmp_path), "--sizes",
                             str(CASES / case)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert f"comparator: {CASES / case}" in result.stderr
    assert reason in result.stderr
    assert not (tmp_path / "comparator.gds").exists()


def test_missing_sizes_file_is_refused(tmp_path):
    with pytest.raises(ComparatorError, match="not found"):
        read_sizes(tmp_path / "absent.txt")


@pytest.mark.parametrize("line, reason", [("cmp_pair m 0", "not a positive whole number"),
                                          ("cmp_pair m 2.5", "not a positive whole number"),
                                          ("cmp_pair l 0.5", "listed twice"),
                                          ("cmp_gain w 1", "not a row of the comparator"),
                                          ("cmp_pair nf 2", "unknown key")])
def test_garbled_sizes_line_is_refused(tmp_path, line, reason):
    text = SIZES.read_text().replace("cmp_pair m 4\n", "") + line + "\n"
    path = tmp_path / "sizes.txt"
    path.write_text(text)
    with pytest.raises(ComparatorError, match=reason):
        read_sizes(path)


@pytest.mark.parametrize("row, model", [("cmp_platch", "nfet_01v8"), ("cmp_nlatch", "pfet_01v8")])
def test_device_of_the_wrong_kind_is_refused(tmp_path, row, model):
    text = re.sub(rf"^{row} model \S+$", f"{row} model {model}", SIZES.read_text(), flags=re.M)
    path = tmp_path / "sizes.txt"
    path.write_text(text)
    with pytest.raises(ComparatorError, match=f"{row} takes an"):
        read_sizes(path)


def test_even_counts_draw_and_odd_reset_counts_are_allowed(tmp_path):
    text = SIZES.read_text().replace("cmp_nlatch m 2\n", "cmp_nlatch m 4\n").replace("cmp_reset m 1\n",
                                                                                      "cmp_reset m 3\n")
    path = tmp_path / "sizes.txt"
    path.write_text(text)
    rows = draw_rows(new_layout(), read_sizes(path))
    assert rows["cmp_nlatch"][1] == (None, "A", "A", "A", "A", None)
    assert rows["cmp_reset"][1] == ("D", "D", "D", "O", "O", "O")


# AGAINST THE SCHEMATIC

def test_dummies_of_every_row_are_those_of_the_schematic():
    text = (ROOT / "xschem" / "comparator.sch").read_text()
    found = Counter()
    for row, mult in re.findall(r"cmpsize (cmp_\w+) w\]\)\"\nL=[^\n]*\nnf=1\nmult=(\d+)\n", text):
        found[row] += int(mult)
    assert found == Counter({row: count for row, count in DUMMIES.items() if count})
    orders = draw_rows(new_layout(), read_sizes(SIZES))
    for row, (_, order) in orders.items():
        assert order.count(None) * (2 if row in HALVES else 1) == DUMMIES[row]


def test_labels_are_exactly_the_ports_on_metal(drawn):
    layout, cell, _ = drawn
    symbol = (ROOT / "xschem" / "comparator.sym").read_text()
    ports = re.findall(r"\{name=(\w+) dir=inout\}", symbol)
    assert ports == ["INP", "INN", "LATCH", "BIT", "BITB", "VDD", "VSS"]
    texts = []
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                texts.append(shape.text.string)
                info = layout.get_info(index)
                metal = (info.layer, 20)
                point = kdb.Box(shape.text.trans.disp, shape.text.trans.disp).enlarged(1)
                assert not region(layout, cell, metal).interacting(kdb.Region(point)).is_empty(), shape.text
    assert sorted(texts) == sorted(ports)


def test_inputs_share_the_bottom_edge_and_latch_the_top(drawn):
    layout, cell, floorplan = drawn
    bottom, top = floorplan["edge"][1], floorplan["edge"][3]
    places = {}
    for shape in cell.shapes(layout.layer(*layers.MET3_LABEL)).each():
        places[shape.text.string] = (shape.text.trans.disp.x / 1000, shape.text.trans.disp.y / 1000)
    assert abs(places["INP"][1] - bottom) < 1 and abs(places["INN"][1] - bottom) < 1
    assert places["INP"][0] == -places["INN"][0] < 0
    assert abs(places["LATCH"][1] - top) < 1 and places["LATCH"][0] == 0


# SYMMETRY

@pytest.mark.parametrize("layer", SYMMETRIC, ids=lambda layer: f"{layer[0]}/{layer[1]}")
def test_halves_mirror_about_the_axis(drawn, layer):
    layout, cell, _ = drawn
    shapes = region(layout, cell, layer)
    assert not shapes.is_empty()
    assert (shapes ^ mirrored(shapes)).is_empty()


@pytest.mark.parametrize("cut", [layers.VIA2, layers.VIA3], ids=("via2", "via3"))
def test_cuts_of_the_two_halves_differ_only_in_height(drawn, cut):
    # The nets of a crossed or neighbouring pair land on tracks at different heights.
    layout, cell, _ = drawn
    centres = [polygon.bbox().center() for polygon in region(layout, cell, cut).each()]
    left = sorted((-p.x, p.y) for p in centres if p.x < 0)
    right = sorted((p.x, p.y) for p in centres if p.x > 0)
    assert [x for x, _ in left] == [x for x, _ in right]
    assert len(left) == len(right) > 0
