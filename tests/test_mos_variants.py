import subprocess
from pathlib import Path

import pytest

from design.capmat_parasitics import value_ff
from mosaic.geometry import new_layout
from mosaic.guardring import enclose
from mosaic.mos import cgpair, inpair, mirror
from mosaic.tgate import split, tgate
from tests.drawn import drc_lvs, write_library
from tests.workers import fresh_folder, jobs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gate_coupling"

# Sizes at the kit's minimum, odd and even unit counts, split branches, and more than one dummy.
PAIRS = {
    "pair_p_min_1": dict(device="pfet_01v8", w=0.42, l=0.15, fingers=2, dummies=1),
    "pair_n_min_3": dict(device="nfet_01v8", w=0.42, l=0.15, fingers=6, dummies=2),
    "pair_p_4": dict(device="pfet_01v8", w=1.0, l=0.27, fingers=8, dummies=1),
    # guard rings closed from the body taps, on both wells and on the low-threshold devices
    "pair_p_ring": dict(device="pfet_01v8", w=0.42, l=0.15, fingers=2, dummies=1, ring=True),
    "pair_n_lvt_ring": dict(device="nfet_01v8_lvt", w=2.0, l=0.15, fingers=4, dummies=2, ring=True),
}
MIRRORS = {
    "mirror_n_236": dict(device="nfet_01v8", w=0.5, l=0.2, counts=(2, 3, 6), fingers=4, dummies=2),
    "mirror_p_35": dict(device="pfet_01v8", w=2.0, l=1.0, counts=(3, 5), fingers=2, dummies=1),
    "mirror_n_11": dict(device="nfet_01v8", w=0.42, l=0.15, counts=(1, 1), fingers=2, dummies=1),
    "mirror_n_14": dict(device="nfet_01v8", w=3.3, l=0.5, counts=(1, 4), fingers=6, dummies=1),
    "mirror_p_lvt_ring": dict(device="pfet_01v8_lvt", w=1.0, l=0.35, counts=(1, 2), fingers=2, dummies=1, ring=True),
    "mirror_n_ring": dict(device="nfet_01v8", w=0.42, l=1.0, counts=(2, 3, 6), fingers=2, dummies=1, ring=True),
    # two odd branches, both split with a dummy between the halves
    "mirror_n_233": dict(device="nfet_01v8", w=1.0, l=0.5, counts=(2, 3, 3), fingers=2, dummies=1),
    "mirror_p_233_ring": dict(device="pfet_01v8", w=0.42, l=0.15, counts=(2, 3, 3), fingers=6, dummies=2, ring=True),
}
# One and three units a side, both wells, two dummies, with and without the guard ring
CGPAIRS = {
    "cgpair_n_2": dict(device="nfet_01v8", w=0.42, l=0.15, fingers=2, dummies=1),
    "cgpair_n_6": dict(device="nfet_01v8", w=2.0, l=1.0, fingers=6, dummies=2),
    "cgpair_p_2_ring": dict(device="pfet_01v8", w=0.42, l=0.15, fingers=2, dummies=2, ring=True),
    "cgpair_p_6_ring": dict(device="pfet_01v8", w=1.0, l=0.5, fingers=6, dummies=2, ring=True),
    "cgpair_p_8": dict(device="pfet_01v8", w=5.0, l=1.0, fingers=8, dummies=1),
    "cgpair_n_lvt_ring": dict(device="nfet_01v8_lvt", w=1.0, l=0.15, fingers=4, dummies=1, ring=True),
}
# One finger, an odd finger count, a wide switch, and standard-threshold devices
TGATES = {
    "tgate_min": dict(wn=0.42, wp=0.42),
    "tgate_odd": dict(wn=12.0, wp=6.0, ln=0.18, lp=0.5),
    "tgate_wide": dict(wn=40.0, wp=80.0),
    "tgate_std": dict(wn=2.0, wp=4.0, lp=0.15, nmos="nfet_01v8", pmos="pfet_01v8"),
}
# A ring drawn around a finished cell at the spacings that enclose() takes from its contents
ENCLOSED = {
    "enclosed_p_mirror": dict(kind="p", net="B", make="mirror_n_14"),
    "enclosed_n_pair": dict(kind="n", net="B", make="pair_p_4"),
}


def devices(device, w, l, entries):
    lines = []
    for k, (drain, gate, count) in enumerate(entries):
        lines += [f"XM{k}_{i} {drain} {gate} S B sky130_fd_pr__{device} L={l} W={w}" for i in range(count)]
    return lines


def dummy_lines(device, w, l, dummies, split=None, centre=0):
    """End and centre dummies on the source, and with two split branches (outer and inner drain) the end
    dummy beside each outer half on its drain and the inner dummy beside each inner half on its drain."""
    nets = [("S", "S")] * (2 * dummies + centre)
    if split:
        outer, inner = split
        nets = [(outer, "S")] * 2 + [("S", "S")] * (2 * dummies - 2 + centre) + [(inner, "S")] * 2
    return [f"XD{i} {drain} B {source} B sky130_fd_pr__{device} L={l} W={w}" for i, (drain, source) in enumerate(nets)]


def pair_netlist(name, device, w, l, fingers, dummies, ring=False):
    """Expected devices, written from the sizes alone: a dummy at the centre, and with an odd unit count
    a side both sides split over the ends, A outside B. A guard ring adds no device."""
    lines = [f".subckt {name} DA DB GA GB S B"]
    lines += devices(device, w, l, [("DA", "GA", fingers), ("DB", "GB", fingers)])
    lines += dummy_lines(device, w, l, dummies, ("DA", "DB") if (fingers // 2) % 2 else None, centre=1)
    return "\n".join(lines + [".ends"]) + "\n"


def mirror_netlist(name, device, w, l, counts, fingers, dummies, ring=False):
    """Expected devices: with two odd counts and halves of an odd number of fingers both odd branches are
    split, the smaller outside. A guard ring adds no device."""
    odd = sorted((count, k) for k, count in enumerate(counts, 1) if count % 2)
    split = (f"D{odd[0][1]}", f"D{odd[1][1]}") if len(odd) == 2 and (fingers // 2) % 2 else None
    drains = " ".join(f"D{k}" for k in range(1, len(counts) + 1))
    lines = [f".subckt {name} G S B {drains}"]
    lines += devices(device, w, l, [(f"D{k}", "G", count * fingers) for k, count in enumerate(counts, 1)])
    lines += dummy_lines(device, w, l, dummies, split)
    return "\n".join(lines + [".ends"]) + "\n"


def cgpair_netlist(name, device, w, l, fingers, dummies, ring=False):
    """Expected devices, written from the sizes alone. At each end one dummy spans SA and the body and the others
    the body alone. Between units a dummy spans SA and SB, and the centre dummy lies between two units of B.
    With an odd unit count a side both sides are split over the ends, A outside B, with the drain of each
    split finger on its inner side. The dummies beside those fingers then span DA and SB or DB and SA, and
    with one unit a side the centre dummy lies between B's two drains. A guard ring adds no device."""
    units = fingers // 2
    nets = [("SA", "B")] * 2 + [("B", "B")] * (2 * dummies - 2)
    if units % 2 == 0:
        nets += [("SA", "SB")] * (2 * units - 2) + [("SB", "SB")]
    elif units == 1:
        nets += [("DA", "SB")] * 2 + [("DB", "DB")]
    else:
        nets += [("DA", "SB")] * 2 + [("DB", "SA")] * 2 + [("SA", "SB")] * (2 * units - 4) + [("SB", "SB")]
    lines = [f".subckt {name} G SA SB B DA DB"]
    lines += [f"XM{side}{i} D{side} G S{side} B sky130_fd_pr__{device} L={l} W={w}"
              for side in "AB" for i in range(fingers)]
    lines += [f"XD{i} {drain} B {source} B sky130_fd_pr__{device} L={l} W={w}"
              for i, (drain, source) in enumerate(nets)]
    return "\n".join(lines + [".ends"]) + "\n"


def tgate_netlist(name, wn, wp, ln=0.15, lp=0.35, nmos="nfet_01v8_lvt", pmos="pfet_01v8_lvt"):
    fingers_n, finger_n = split("wn", wn, 4.0)
    fingers_p, finger_p = split("wp", wp, 4.0)
    lines = [f".subckt {name} A CLK CLKB VDD Y VSS"]
    lines += [f"XN{i} Y CLK A VSS sky130_fd_pr__{nmos} L={ln} W={finger_n}" for i in range(fingers_n)]
    lines += [f"XP{i} Y CLKB A VDD sky130_fd_pr__{pmos} L={lp} W={finger_p}" for i in range(fingers_p)]
    return "\n".join(lines + [".ends"]) + "\n"


def write_pair(folder, name, sizes):
    layout = new_layout()
    cell, _ = inpair(layout, name, **sizes)
    cell.write(str(folder / "gds" / f"{name}.gds"))
    (folder / "spice" / f"{name}.spice").write_text(pair_netlist(name, **sizes))


@pytest.fixture(scope="module")
def report(request):
    folder = fresh_folder(request)
    for sub in ("gds", "spice"):
        (folder / sub).mkdir()
    for name, sizes in PAIRS.items():
        write_pair(folder, name, sizes)
    for name, sizes in MIRRORS.items():
        layout = new_layout()
        cell, _ = mirror(layout, name, **sizes)
        cell.write(str(folder / "gds" / f"{name}.gds"))
        (folder / "spice" / f"{name}.spice").write_text(mirror_netlist(name, **sizes))
    for name, sizes in CGPAIRS.items():
        layout = new_layout()
        cell, _ = cgpair(layout, name, **sizes)
        cell.write(str(folder / "gds" / f"{name}.gds"))
        (folder / "spice" / f"{name}.spice").write_text(cgpair_netlist(name, **sizes))
    for name, sizes in TGATES.items():
        layout = new_layout()
        cell, _, _ = tgate(layout, name, **sizes)
        cell.write(str(folder / "gds" / f"{name}.gds"))
        (folder / "spice" / f"{name}.spice").write_text(tgate_netlist(name, **sizes))
    for name, entry in ENCLOSED.items():
        inner = entry["make"]
        layout = new_layout()
        if inner in PAIRS:
            content, _ = inpair(layout, inner, **PAIRS[inner])
            netlist = pair_netlist(name, **PAIRS[inner])
        else:
            content, _ = mirror(layout, inner, **MIRRORS[inner])
            netlist = mirror_netlist(name, **MIRRORS[inner])
        cell = enclose(layout, name, content, entry["kind"], entry["net"])
        cell.write(str(folder / "gds" / f"{name}.gds"))
        (folder / "spice" / f"{name}.spice").write_text(netlist)
    config = folder / "mos_variants.toml"
    write_library(folder, config, [*PAIRS, *MIRRORS, *CGPAIRS, *TGATES, *ENCLOSED])
    return drc_lvs(config, folder / "signoff")


@pytest.mark.parametrize("check", ["drc", "lvs"])
@pytest.mark.parametrize("name", [*PAIRS, *MIRRORS, *CGPAIRS, *TGATES, *ENCLOSED])
def test_variant_is_clean(report, check, name):
    items = {item["name"]: item for item in report["checks"][check]["items"]}
    assert items[name]["status"] == "pass", items[name]["text"]


# GATE WIRING OF THE PAIR
# The pair of inpair at 8 and 12 fingers a side, extracted by signoff, with the Cw lines summed for each gate.

BALANCED = {f"pair_gates_{fingers}": dict(device="pfet_01v8", w=5.0, l=0.5, fingers=fingers, dummies=1, ring=True)
            for fingers in (8, 12)}
LIMIT = 0.01


def coupling(path):
    """Wiring capacitance in fF between each net and each of its neighbours, summed over the Cw lines."""
    table = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0].startswith("Cw"):
            continue
        if len(fields) != 4:
            raise ValueError(f"{path}:{number}: a wiring capacitor needs two nets and a value: {line!r}")
        try:
            value = value_ff(fields[3])
        except ValueError:
            raise ValueError(f"{path}:{number}: {fields[3]!r} is not a capacitance") from None
        if value < 0:
            raise ValueError(f"{path}:{number}: {fields[3]!r} is not a capacitance")
        a, b = fields[1], fields[2]
        for one, other in ((a, b), (b, a)):
            neighbours = table.setdefault(one, {})
            neighbours[other] = neighbours.get(other, 0.0) + value
    return table


def gate_totals(path, gates):
    table = coupling(path)
    missing = [gate for gate in gates if not table.get(gate)]
    if missing:
        raise ValueError(f"{path}: no wiring capacitance on {', '.join(missing)}")
    return {gate: sum(table[gate].values()) for gate in gates}


def imbalance(totals):
    """Spread of the totals over the least of them."""
    values = list(totals.values())
    if len(values) < 2 or min(values) <= 0:
        raise ValueError(f"need two or more positive totals, got {totals!r}")
    return (max(values) - min(values)) / min(values)


@pytest.fixture(scope="module")
def balanced(request):
    folder = fresh_folder(request)
    for sub in ("gds", "spice"):
        (folder / sub).mkdir()
    for name, sizes in BALANCED.items():
        write_pair(folder, name, sizes)
    config = folder / "mos_balance.toml"
    write_library(folder, config, BALANCED)
    result = subprocess.run(["signoff", "extract", str(config.relative_to(ROOT)), *BALANCED, "--out",
                             str(folder / "signoff"), "--to", str(folder / "extracted"), "-j", str(jobs())],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    return folder / "extracted", result.stdout + result.stderr


@pytest.mark.parametrize("name", list(BALANCED))
def test_pair_gates_carry_equal_wiring_within_one_percent(balanced, name):
    extracted, printed = balanced
    netlist = extracted / f"{name}.spice"
    assert netlist.is_file(), printed
    totals = gate_totals(netlist, ("GA", "GB"))
    assert imbalance(totals) <= LIMIT, totals


def test_coupling_sums_each_neighbour_both_ways_round():
    table = coupling(CASES / "known.spice")
    assert table["GA"] == pytest.approx({"B": 2.5, "GB": 1.0, "S": 0.5})
    assert table["GB"] == pytest.approx({"B": 2.5, "GA": 1.0, "S": 0.25})
    assert gate_totals(CASES / "known.spice", ("GA", "GB")) == pytest.approx({"GA": 4.0, "GB": 3.75})


@pytest.mark.parametrize("case", ["garbled_value", "garbled_line", "negative"])
def test_coupling_refuses_a_garbled_capacitor(case):
    with pytest.raises(ValueError, match="capacit"):
        coupling(CASES / f"{case}.spice")


def test_coupling_fails_on_a_missing_netlist():
    with pytest.raises(OSError):
        coupling(CASES / "absent.spice")


def test_gate_totals_fail_on_a_gate_with_no_wiring():
    with pytest.raises(ValueError, match="no wiring capacitance on GB"):
        gate_totals(CASES / "no_gb.spice", ("GA", "GB"))


@pytest.mark.parametrize("first,second", [(10.0, 10.099), (10.099, 10.0)])
def test_imbalance_just_inside_one_percent_either_way_round(first, second):
    assert imbalance({"GA": first, "GB": second}) <= LIMIT


@pytest.mark.parametrize("first,second", [(10.0, 10.101), (10.101, 10.0)])
def test_imbalance_just_past_one_percent_either_way_round(first, second):
    assert imbalance({"GA": first, "GB": second}) > LIMIT


@pytest.mark.parametrize("totals", [{"GA": 1.0}, {}, {"GA": 0.0, "GB": 1.0}, {"GA": -1.0, "GB": 1.0}])
def test_imbalance_refuses_fewer_than_two_positive_totals(totals):
    with pytest.raises(ValueError):
        imbalance(totals)
