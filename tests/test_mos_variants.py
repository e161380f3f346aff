import json
import subprocess
from pathlib import Path

import pytest

from mosaic.geometry import new_layout
from mosaic.guardring import enclose
from mosaic.mos import inpair, mirror
from mosaic.tgate import split, tgate

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "mos_variants"
CONFIG = OUT / "mos_variants.toml"
REPORT = ROOT / "build" / "signoff" / "mos_variants" / "report.json"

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


def dummy_lines(device, w, l, dummies, split=None):
    """End dummies on the source, and with two split branches (outer and inner drain) the end dummy
    beside each outer half on its drain and the inner dummy beside each inner half on its drain."""
    nets = [("S", "S")] * (2 * dummies)
    if split:
        outer, inner = split
        nets = [(outer, "S")] * 2 + [("S", "S")] * (2 * dummies - 2) + [(inner, "S")] * 2
    return [f"XD{i} {drain} B {source} B sky130_fd_pr__{device} L={l} W={w}" for i, (drain, source) in enumerate(nets)]


def pair_netlist(name, device, w, l, fingers, dummies, ring=False):
    """Expected devices, written from the sizes alone: with an odd unit count a side both sides are split
    over the ends, A outside B. A guard ring adds no device."""
    lines = [f".subckt {name} DA DB GA GB S B"]
    lines += devices(device, w, l, [("DA", "GA", fingers), ("DB", "GB", fingers)])
    lines += dummy_lines(device, w, l, dummies, ("DA", "DB") if (fingers // 2) % 2 else None)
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


def tgate_netlist(name, wn, wp, ln=0.15, lp=0.35, nmos="nfet_01v8_lvt", pmos="pfet_01v8_lvt"):
    fingers_n, finger_n = split("wn", wn, 4.0)
    fingers_p, finger_p = split("wp", wp, 4.0)
    lines = [f".subckt {name} A CLK CLKB VDD Y VSS"]
    lines += [f"XN{i} Y CLK A VSS sky130_fd_pr__{nmos} L={ln} W={finger_n}" for i in range(fingers_n)]
    lines += [f"XP{i} Y CLKB A VDD sky130_fd_pr__{pmos} L={lp} W={finger_p}" for i in range(fingers_p)]
    return "\n".join(lines + [".ends"]) + "\n"


@pytest.fixture(scope="module")
def report():
    for folder in ("gds", "spice"):
        (OUT / folder).mkdir(parents=True, exist_ok=True)
    for name, sizes in PAIRS.items():
        layout = new_layout()
        cell, _ = inpair(layout, name, **sizes)
        cell.write(str(OUT / "gds" / f"{name}.gds"))
        (OUT / "spice" / f"{name}.spice").write_text(pair_netlist(name, **sizes))
    for name, sizes in MIRRORS.items():
        layout = new_layout()
        cell, _ = mirror(layout, name, **sizes)
        cell.write(str(OUT / "gds" / f"{name}.gds"))
        (OUT / "spice" / f"{name}.spice").write_text(mirror_netlist(name, **sizes))
    for name, sizes in TGATES.items():
        layout = new_layout()
        cell, _, _ = tgate(layout, name, **sizes)
        cell.write(str(OUT / "gds" / f"{name}.gds"))
        (OUT / "spice" / f"{name}.spice").write_text(tgate_netlist(name, **sizes))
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
        cell.write(str(OUT / "gds" / f"{name}.gds"))
        (OUT / "spice" / f"{name}.spice").write_text(netlist)
    cells = ", ".join(f'"{name}"' for name in [*PAIRS, *MIRRORS, *TGATES, *ENCLOSED])
    CONFIG.write_text(f'include = "signoff/readout.limits.toml"\n\n[library]\ncells = [{cells}]\n'
                      f'layout = "build/mos_variants/gds/{{cell}}.gds"\n'
                      f'schematic = "build/mos_variants/spice/{{cell}}.spice"\n')
    REPORT.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "run", str(CONFIG.relative_to(ROOT)), "--only", "drc,lvs"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert REPORT.is_file(), result.stdout + result.stderr
    return json.loads(REPORT.read_text())


@pytest.mark.parametrize("check", ["drc", "lvs"])
@pytest.mark.parametrize("name", [*PAIRS, *MIRRORS, *TGATES, *ENCLOSED])
def test_variant_is_clean(report, check, name):
    items = {item["name"]: item for item in report["checks"][check]["items"]}
    assert items[name]["status"] == "pass", items[name]["text"]
