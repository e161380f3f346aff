import time
from pathlib import Path

import klayout.db as kdb
import pytest

from design.logic import CELLS, SIZES, SizeError, draw, read_sizes
from mosaic import layers
from mosaic.geometry import new_layout
from mosaic.logic import MAX_DRIVE, inverter, nand2, nor2
from mosaic.mos import MosError
from tests.drawn import drc_lvs, write_library
from tests.workers import fresh_folder

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"
GATES = {"inverter": inverter, "nand2": nand2, "nor2": nor2}


def labels(cell):
    """Every label of the cell as (text, metal)."""
    found = set()
    for metal, label in layers.LABEL.items():
        for shape in cell.shapes(cell.layout().layer(*label)).each():
            if shape.is_text():
                found.add((shape.text.string, metal))
    return found


def region(cell, layer):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


# BAD INPUTS

@pytest.mark.parametrize("gate", GATES)
@pytest.mark.parametrize("drive", [0, -1, 1.5, 2.0, True, "2", None, MAX_DRIVE + 1])
def test_refuses_a_drive_that_is_not_a_whole_number_in_range(gate, drive):
    layout = new_layout()
    with pytest.raises(MosError, match="drive"):
        GATES[gate](layout, "g", drive)
    assert layout.cells() == 0


@pytest.mark.parametrize("gate", GATES)
def test_the_largest_drive_is_drawn(gate):
    _, nmos, pmos = GATES[gate](new_layout(), "g", MAX_DRIVE)
    assert nmos.order.count("A") == pmos.order.count("A") == MAX_DRIVE


@pytest.mark.parametrize("gate", GATES)
@pytest.mark.parametrize("sizes,reason", [
    (dict(wn=0.41), "difftap.2"), (dict(wp=0.41), "difftap.2"), (dict(wn=100.01), "100.0 um"),
    (dict(wp=1.005), "multiple of 0.01"), (dict(l=0.14), "poly.1a"), (dict(l=100.01), "100.0 um"),
    (dict(wn="1"), "number"), (dict(wp=float("nan")), "number"),
    (dict(pmos="pfet_01v8_lvt", l=0.34), "poly.1b")])
def test_refuses_widths_and_lengths_outside_the_kit(gate, sizes, reason):
    layout = new_layout()
    with pytest.raises(MosError, match=reason):
        GATES[gate](layout, "g", 1, **sizes)
    assert layout.cells() == 0


@pytest.mark.parametrize("gate", GATES)
@pytest.mark.parametrize("nmos,pmos,reason", [
    ("pfet_01v8", "pfet_01v8", "NMOS"), ("nfet_01v8", "nfet_01v8", "PMOS"),
    ("pfet_01v8_lvt", "nfet_01v8_lvt", "NMOS"), ("nfet_nokit", "pfet_01v8", "unknown device"),
    ("nfet_01v8", "pfet_nokit", "unknown device")])
def test_refuses_a_device_of_the_wrong_kind_or_not_in_the_kit(gate, nmos, pmos, reason):
    with pytest.raises(MosError, match=reason):
        GATES[gate](new_layout(), "g", 1, nmos=nmos, pmos=pmos)


@pytest.mark.parametrize("gate", GATES)
@pytest.mark.parametrize("taken", ["g", "g_n", "g_p"])
def test_refuses_a_taken_cell_or_row_name(gate, taken):
    layout = new_layout()
    layout.create_cell(taken)
    with pytest.raises(MosError, match="already holds"):
        GATES[gate](layout, "g", 1)
    assert layout.cells() == 1


@pytest.mark.parametrize("gate", GATES)
@pytest.mark.parametrize("name", ["1g", "", "g-1", None])
def test_refuses_a_bad_cell_name(gate, name):
    with pytest.raises(MosError, match="bad cell name"):
        GATES[gate](new_layout(), name, 1)


# Rows of 32 fingers (inverter) and 64 fingers (nand2, nor2) at 999.96 um and at 1000.6 um
LONGEST = {"inverter": (30.96, 30.97), "nand2": (15.34, 15.35), "nor2": (15.34, 15.35)}


@pytest.mark.parametrize("gate", GATES)
def test_a_row_just_inside_the_length_bound_is_drawn(gate):
    _, nmos, _ = GATES[gate](new_layout(), "g", MAX_DRIVE, l=LONGEST[gate][0])
    assert nmos.l == LONGEST[gate][0]


@pytest.mark.parametrize("gate", GATES)
def test_a_row_past_the_length_bound_is_refused_at_once_and_draws_nothing(gate):
    layout = new_layout()
    start = time.perf_counter()
    with pytest.raises(MosError, match="above the 1000 um"):
        GATES[gate](layout, "g", MAX_DRIVE, l=LONGEST[gate][1])
    assert time.perf_counter() - start < 0.5
    assert layout.cells() == 0


# FINGERS AND STRIPS
# Fingers left to right, then the net of every strip, for the NMOS row and the PMOS row

ORDERS = {
    ("inverter", 1): ("A", "VSS Y", "A", "VDD Y"),
    ("inverter", 2): ("AA", "VSS Y VSS", "AA", "VDD Y VDD"),
    ("inverter", 3): ("AAA", "VSS Y VSS Y", "AAA", "VDD Y VDD Y"),
    ("nand2", 1): ("BA", "VSS m Y", "AB", "Y VDD Y"),
    ("nand2", 2): ("BAAB", "VSS m Y m VSS", "ABAB", "Y VDD Y VDD Y"),
    ("nand2", 3): ("BAABBA", "VSS m Y m VSS m Y", "ABABAB", "Y VDD Y VDD Y VDD Y"),
    ("nor2", 1): ("AB", "Y VSS Y", "BA", "VDD m Y"),
    ("nor2", 2): ("ABAB", "Y VSS Y VSS Y", "BAAB", "VDD m Y m VDD"),
    ("nor2", 3): ("ABABAB", "Y VSS Y VSS Y VSS Y", "BAABBA", "VDD m Y m VDD m Y"),
}


@pytest.mark.parametrize("gate,drive", list(ORDERS))
def test_fingers_and_strips_of_each_row(gate, drive):
    _, nmos, pmos = GATES[gate](new_layout(), "g", drive)
    drawn = ("".join(nmos.order), " ".join(nmos.strips), "".join(pmos.order), " ".join(pmos.strips))
    assert drawn == ORDERS[(gate, drive)]
    assert nmos.gates == nmos.order and pmos.gates == pmos.order
    assert (nmos.body, pmos.body) == ("VSS", "VDD")


# DRAWN CELLS

def ports(gate):
    return {"A", "Y", "VDD", "VSS"} | ({"B"} if gate != "inverter" else set())


@pytest.mark.parametrize("gate,drive", list(ORDERS))
def test_only_the_ports_are_labelled_inputs_and_output_on_met3_across_the_cell(gate, drive):
    layout = new_layout()
    cell, _, _ = GATES[gate](layout, "g", drive)
    expected = {(net, layers.MET3) for net in ports(gate) - {"VDD", "VSS"}}
    expected |= {("VDD", layers.MET1), ("VSS", layers.MET1)}
    assert labels(cell) == expected
    assert cell.child_cells() == 0
    taps = region(cell, layers.TAP).bbox()
    met3 = region(cell, layers.MET3)
    assert met3.count() == len(expected) - 2
    for strap in met3.each():
        assert (strap.bbox().bottom, strap.bbox().top) == (taps.bottom, taps.top)


@pytest.mark.parametrize("gate,drive", list(ORDERS))
def test_each_row_sits_in_its_own_ring_the_pmos_in_the_well(gate, drive):
    layout = new_layout()
    cell, _, _ = GATES[gate](layout, "g", drive)
    rings = sorted(region(cell, layers.TAP).each(), key=lambda polygon: polygon.bbox().bottom)
    assert [polygon.holes() for polygon in rings] == [1, 1]
    lower, upper = rings
    well = region(cell, layers.NWELL)
    assert (kdb.Region(lower) & well).is_empty()
    assert (kdb.Region(upper) - well).is_empty()
    nmos, pmos = sorted(region(cell, layers.DIFF).each(), key=lambda polygon: polygon.bbox().bottom)
    for diffusion, ring in ((nmos, lower), (pmos, upper)):
        assert (kdb.Region(diffusion) - (kdb.Region(ring.bbox()) - kdb.Region(ring))).is_empty()


@pytest.mark.parametrize("cell", CELLS)
def test_library_cell_is_drawn_from_the_sizes_file_with_its_ports(cell):
    entry = read_sizes()[cell]
    layout = new_layout()
    drawn, _ = draw(layout, cell, entry)
    gate = "inverter" if cell.startswith("inv") else cell
    assert {text for text, _ in labels(drawn)} == ports(gate)
    fingers = (region(drawn, layers.POLY) & region(drawn, layers.DIFF)).count()
    assert fingers == entry["drive"] * (2 if gate == "inverter" else 4)


# SIZES FILE

def test_sizes_file_holds_every_library_cell():
    sizes = read_sizes(SIZES)
    assert set(sizes) == set(CELLS)
    assert sizes["inv4"] == {"drive": 4, "wn": 1.0, "wp": 2.0, "l": 0.15}


def test_sizes_are_read_from_the_given_file():
    assert read_sizes(CASES / "good.txt")["inv4"]["drive"] == 6


@pytest.mark.parametrize("case,reason", [
    ("absent", "not found"), ("empty", "has no"), ("garbled_row", "expected 'cell key value'"),
    ("repeated", "listed twice"), ("drive_not_whole", "not a whole number"), ("width_not_number", "not a number"),
    ("missing_key", "nor2 has no wp"), ("unknown_key", "unknown key"), ("unknown_cell", "not a logic cell"),
    ("not_utf8", "not UTF-8")])
def test_a_missing_or_garbled_sizes_file_is_refused(case, reason):
    with pytest.raises(SizeError, match=reason):
        read_sizes(CASES / f"{case}.txt")


# SIGN-OFF OF OTHER DRIVES
# Drive 2 and 3 of each gate, at the kit's narrowest finger, at a longer gate and on low-threshold devices

VARIANTS = {
    "inverter_2": ("inverter", dict(drive=2, wn=0.42, wp=0.42, l=0.15)),
    "inverter_3": ("inverter", dict(drive=3, wn=1.5, wp=3.0, l=0.5)),
    "nand2_2": ("nand2", dict(drive=2, wn=2.0, wp=2.0, l=0.15)),
    "nand2_3": ("nand2", dict(drive=3, wn=0.42, wp=1.0, l=0.35, nmos="nfet_01v8_lvt", pmos="pfet_01v8_lvt")),
    "nor2_2": ("nor2", dict(drive=2, wn=1.0, wp=4.0, l=0.15)),
    "nor2_3": ("nor2", dict(drive=3, wn=0.5, wp=0.42, l=0.18)),
}


MISWIRED = "nand2_parallel"


def gate_netlist(name, gate, drive, wn, wp, l, nmos="nfet_01v8", pmos="pfet_01v8"):
    """Expected devices, written from the sizes alone: drive fingers of each device, the stack's inner node m."""
    n_devices = {"inverter": [("Y", "A", "VSS")], "nand2": [("Y", "A", "m"), ("m", "B", "VSS")],
                 "nor2": [("Y", "A", "VSS"), ("Y", "B", "VSS")]}[gate]
    p_devices = {"inverter": [("Y", "A", "VDD")], "nand2": [("Y", "A", "VDD"), ("Y", "B", "VDD")],
                 "nor2": [("Y", "A", "m"), ("m", "B", "VDD")]}[gate]
    inputs = "A" if gate == "inverter" else "A B"
    lines = [f".subckt {name} {inputs} Y VDD VSS"]
    for prefix, device, body, w, entries in (("XN", nmos, "VSS", wn, n_devices), ("XP", pmos, "VDD", wp, p_devices)):
        for k, (drain, gate_net, source) in enumerate(entries):
            lines += [f"{prefix}{k}_{i} {drain} {gate_net} {source} {body} sky130_fd_pr__{device} L={l} W={w}"
                      for i in range(drive)]
    return "\n".join(lines + [".ends"]) + "\n"


@pytest.fixture(scope="module")
def report(request):
    folder = fresh_folder(request)
    for sub in ("gds", "spice"):
        (folder / sub).mkdir()
    for name, (gate, sizes) in VARIANTS.items():
        layout = new_layout()
        cell, _, _ = GATES[gate](layout, name, **sizes)
        cell.write(str(folder / "gds" / f"{name}.gds"))
        (folder / "spice" / f"{name}.spice").write_text(gate_netlist(name, gate, **sizes))
    # The nand2 of drive 2 once more, against a netlist with its NMOS in parallel, which lvs must refuse
    layout = new_layout()
    cell, _, _ = nand2(layout, MISWIRED, **VARIANTS["nand2_2"][1])
    cell.write(str(folder / "gds" / f"{MISWIRED}.gds"))
    netlist = gate_netlist(MISWIRED, "nand2", **VARIANTS["nand2_2"][1])
    (folder / "spice" / f"{MISWIRED}.spice").write_text(netlist.replace(" A m VSS ", " A VSS VSS ")
                                                        .replace(" m B VSS ", " Y B VSS "))
    config = folder / "logic_variants.toml"
    write_library(folder, config, [*VARIANTS, MISWIRED])
    return drc_lvs(config, folder / "signoff")


@pytest.mark.parametrize("check", ["drc", "lvs"])
@pytest.mark.parametrize("name", list(VARIANTS))
def test_variant_is_clean(report, check, name):
    items = {item["name"]: item for item in report["checks"][check]["items"]}
    assert items[name]["status"] == "pass", items[name]["text"]


def test_lvs_refuses_the_series_stack_against_parallel_devices(report):
    items = {item["name"]: item for item in report["checks"]["lvs"]["items"]}
    assert items[MISWIRED]["status"] == "fail"
    assert "unmatched" in items[MISWIRED]["text"]


def test_netlist_of_a_series_stack_from_the_sizes():
    assert gate_netlist("x", "nand2", 2, 1.0, 2.0, 0.15).splitlines()[1:5] == [
        "XN0_0 Y A m VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0",
        "XN0_1 Y A m VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0",
        "XN1_0 m B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0",
        "XN1_1 m B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1.0"]
