import re
import subprocess
import sys

import klayout.db as kdb
import pytest

from design.ota import NETS, ROWS, SWITCHES, CLOCKS, OtaError, draw_row, ota, read_sizes
from mosaic import layers
from mosaic.geometry import new_layout
from mosaic.plan import read_plan_and_sides
from tests.benchlog import ROOT

SIZES = ROOT / "design" / "ota_sizes.txt"
NETLIST = ROOT / "build" / "netlist" / "ota.spice"


@pytest.fixture(scope="module")
def drawn():
    layout = new_layout()
    plan, sides = read_plan_and_sides()
    cell, floorplan = ota(layout, read_sizes(SIZES), plan, sides)
    return layout, cell, floorplan


def region(layout, cell, layer):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


# SIZES FILE

def write_sizes(tmp_path, text):
    path = tmp_path / "sizes.txt"
    path.write_text(text)
    return path


def test_missing_sizes_file_is_refused(tmp_path):
    with pytest.raises(OtaError, match="not found"):
        read_sizes(tmp_path / "absent.txt")


@pytest.mark.parametrize("line, reason", [("ota_pair w", "expected 'cell key value'"),
                                          ("ota_pair w 4.71 um", "expected 'cell key value'"),
                                          ("ota_pair extra wide", "not a number"),
                                          ("ota_pair l 0.5", "listed twice")])
def test_garbled_sizes_line_is_refused(tmp_path, line, reason):
    with pytest.raises(OtaError, match=reason):
        read_sizes(write_sizes(tmp_path, SIZES.read_text() + line + "\n"))


def test_sizes_file_that_is_not_text_is_refused(tmp_path):
    path = tmp_path / "sizes.txt"
    path.write_bytes(b"ota_pair w \xff\n")
    with pytest.raises(OtaError, match="not UTF-8"):
        read_sizes(path)


def test_sizes_without_a_row_are_refused(tmp_path):
    text = "".join(line for line in SIZES.read_text().splitlines(keepends=True) if not line.startswith("ota_fold "))
    with pytest.raises(OtaError, match="no sizes for ota_fold"):
        read_sizes(write_sizes(tmp_path, text))


@pytest.mark.parametrize("key, value, reason", [("dummies_d1_s", 3, "dummy fingers"),
                                                ("dummies_d1_s", 1, "dummy fingers"),
                                                ("m1", 17, "whole number of 2-finger units"),
                                                ("m1", 0, "positive whole number"),
                                                ("fingers", 2.5, "positive whole number")])
def test_row_that_disagrees_with_its_sizes_is_refused(key, value, reason):
    entry = dict(read_sizes(SIZES)["ota_fold"])
    entry[key] = value
    with pytest.raises(OtaError, match=reason):
        draw_row(new_layout(), "ota_fold", entry)


def test_row_without_a_length_is_refused():
    entry = dict(read_sizes(SIZES)["ota_ncas"])
    del entry["l"]
    with pytest.raises(OtaError, match="has no l"):
        draw_row(new_layout(), "ota_ncas", entry)


# AGAINST THE SCHEMATIC

def subcircuits(text):
    """{name: ports} and the instance lines of the top subcircuit of a netlist."""
    ports = {match[1]: match[2].split() for match in re.finditer(r"^\.subckt (\S+) (.*)$", text, re.M)}
    body = re.search(r"^\.subckt ota .*?$(.*?)^\.ends", text, re.M | re.S)[1]
    instances = [line.split() for line in body.splitlines() if line.startswith("x")]
    return ports, instances


def test_every_row_takes_the_nets_that_the_schematic_gives_its_cell():
    ports, instances = subcircuits(NETLIST.read_text())
    found = {}
    for fields in instances:
        cell = fields[-1]
        if cell in NETS:
            found[cell] = dict(zip(ports[cell], fields[1:-1]))
    assert set(found) == set(ROWS)
    for cell, nets in found.items():
        assert nets == NETS[cell], cell


def test_every_switch_takes_the_nets_and_clock_that_the_schematic_gives_it():
    ports, instances = subcircuits(NETLIST.read_text())
    switches = {fields[0]: dict(zip(ports["tgate_cm"], fields[1:-1])) for fields in instances
                if fields[-1] == "tgate_cm"}
    assert set(switches) == set(SWITCHES)
    for name, (row, _, _, a_net, y_net) in SWITCHES.items():
        nets = switches[name]
        assert (nets["A"], nets["Y"]) == (a_net, y_net), name
        assert (nets["CLK"], nets["CLKB"]) == CLOCKS[row], name


def test_pins_are_the_symbols(drawn):
    layout, cell, _ = drawn
    symbol = (ROOT / "xschem" / "ota.sym").read_text()
    wanted = set(re.findall(r"\{name=(\w+) dir=inout\}", symbol))
    texts = set()
    for metal in (layers.MET1, layers.MET2, layers.MET3, layers.MET4):
        for shape in cell.shapes(layout.layer(*layers.LABEL[metal])).each():
            if shape.is_text():
                texts.add(shape.text.string)
    assert wanted == texts - {"ctrl"}
    assert len(wanted) == 12


# SYMMETRY

@pytest.mark.parametrize("layer", [layers.NWELL, layers.DIFF, layers.POLY, layers.LI, layers.MET1, layers.MET2,
                                   layers.MET3, layers.MET4, layers.VIA1, layers.VIA3, layers.CAPM],
                         ids=lambda layer: f"{layer[0]}/{layer[1]}")
def test_halves_mirror_about_the_axis(drawn, layer):
    # Outside the rows the pins leave on one side, and the matrix's joins differ between its halves.
    layout, cell, floorplan = drawn
    shapes = region(layout, cell, layer)
    difference = shapes ^ shapes.transformed(kdb.Trans(kdb.Trans.M90))
    bottom, top = (round(value * 1000) for value in floorplan["rows"])
    edge = [round(value * 1000) for value in floorplan["edge"]]
    low, high = (round(value * 1000) for value in floorplan["joins"])
    rows = kdb.Box(edge[0], bottom, edge[2], top)
    centre = kdb.Region(kdb.Box(-12000, edge[1], 12000, bottom)) - kdb.Region(kdb.Box(-12000, low, 12000, high))
    assert (difference & kdb.Region(rows)).is_empty()
    assert (difference & centre).is_empty()


def test_via2_cuts_of_the_two_halves_differ_only_by_the_tracks_they_land_on(drawn):
    # Where the nets of a pair land on neighbouring tracks of one row, each half's cut sits on its own track.
    layout, cell, floorplan = drawn
    cuts = [polygon.bbox() for polygon in region(layout, cell, layers.VIA2).each()]
    left = sorted((-b.right, b.height()) for b in cuts if b.right <= 0)
    right = sorted((b.left, b.height()) for b in cuts if b.left >= 0)
    assert left == right
    assert len(left) + len(right) == len(cuts)


def test_input_pair_sits_on_the_axis_next_to_the_top_edge(drawn):
    layout, cell, floorplan = drawn
    inputs = [shape.text for shape in cell.shapes(layout.layer(*layers.MET3_LABEL)).each() if shape.is_text()]
    places = {text.string: text.trans.disp for text in inputs}
    assert places["INP"].x == -places["INN"].x < 0
    edge_top = round(floorplan["edge"][3] * 1000)
    assert all(edge_top - 1000 <= place.y <= edge_top for place in places.values())


def test_clocks_stay_clear_of_the_inputs(drawn):
    # Every clock track lies below the rows, so no clock crosses the input pair or its input lines.
    layout, cell, floorplan = drawn
    clocks = [shape.text for shape in cell.shapes(layout.layer(*layers.MET2_LABEL)).each() if shape.is_text()]
    assert sorted(text.string for text in clocks) == ["PH1", "PH1B", "PH2", "PH2B"]
    assert all(text.trans.disp.y < round(floorplan["rows"][0] * 1000) - 5000 for text in clocks)


def test_generator_writes_the_cell(tmp_path):
    result = subprocess.run([sys.executable, "design/ota.py", "--out", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True, timeout=120, env={"PYTHONPATH": str(ROOT)})
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "ota.gds").is_file()
    assert re.match(r"ota: [\d.]+ by [\d.]+ um, \d+ um2", result.stdout)


def test_generator_refuses_a_garbled_sizes_file(tmp_path):
    sizes = write_sizes(tmp_path, "ota_pair w\n")
    result = subprocess.run([sys.executable, "design/ota.py", "--out", str(tmp_path), "--sizes", str(sizes)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120, env={"PYTHONPATH": str(ROOT)})
    assert result.returncode != 0
    assert "ota:" in result.stderr and not (tmp_path / "ota.gds").exists()
