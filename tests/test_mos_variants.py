import json
import subprocess
from pathlib import Path

import pytest

from mosaic.geometry import new_layout
from mosaic.mos import inpair, mirror

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "mos_variants"
CONFIG = OUT / "mos_variants.toml"
REPORT = ROOT / "build" / "signoff" / "mos_variants" / "report.json"

# Sizes at the kit's minimum, odd and even unit counts, split branches, and more than one dummy.
PAIRS = {
    "pair_p_min_1": dict(device="pfet_01v8", w=0.42, l=0.15, fingers=2, dummies=1),
    "pair_n_min_3": dict(device="nfet_01v8", w=0.42, l=0.15, fingers=6, dummies=2),
    "pair_p_4": dict(device="pfet_01v8", w=1.0, l=0.27, fingers=8, dummies=1),
}
MIRRORS = {
    "mirror_n_236": dict(device="nfet_01v8", w=0.5, l=0.2, counts=(2, 3, 6), fingers=4, dummies=2),
    "mirror_p_35": dict(device="pfet_01v8", w=2.0, l=1.0, counts=(3, 5), fingers=2, dummies=1),
    "mirror_n_11": dict(device="nfet_01v8", w=0.42, l=0.15, counts=(1, 1), fingers=2, dummies=1),
    "mirror_n_14": dict(device="nfet_01v8", w=3.3, l=0.5, counts=(1, 4), fingers=6, dummies=1),
}


def devices(device, w, l, entries):
    lines = []
    for k, (drain, gate, count) in enumerate(entries):
        lines += [f"XM{k}_{i} {drain} {gate} S B sky130_fd_pr__{device} L={l} W={w}" for i in range(count)]
    return lines


def pair_netlist(name, device, w, l, fingers, dummies):
    """Expected devices, written from the sizes alone: B is split over the ends when each side has an odd unit count."""
    dummy_drain = "DB" if (fingers // 2) % 2 else "S"
    lines = [f".subckt {name} DA DB GA GB S B"]
    lines += devices(device, w, l, [("DA", "GA", fingers), ("DB", "GB", fingers)])
    lines += [f"XD{i} {dummy_drain} B {dummy_drain} B sky130_fd_pr__{device} L={l} W={w}" for i in range(2 * dummies)]
    return "\n".join(lines + [".ends"]) + "\n"


def mirror_netlist(name, device, w, l, counts, fingers, dummies):
    """Expected devices: with two odd counts the larger one is split over the ends, and a half unit of an
    odd number of fingers ends on its drain."""
    odd = sorted((count, k) for k, count in enumerate(counts, 1) if count % 2)
    dummy_drain = f"D{odd[1][1]}" if len(odd) == 2 and (fingers // 2) % 2 else "S"
    drains = " ".join(f"D{k}" for k in range(1, len(counts) + 1))
    lines = [f".subckt {name} G S B {drains}"]
    lines += devices(device, w, l, [(f"D{k}", "G", count * fingers) for k, count in enumerate(counts, 1)])
    lines += [f"XD{i} {dummy_drain} B {dummy_drain} B sky130_fd_pr__{device} L={l} W={w}" for i in range(2 * dummies)]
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
    cells = ", ".join(f'"{name}"' for name in [*PAIRS, *MIRRORS])
    CONFIG.write_text(f'include = "signoff/readout.limits.toml"\n\n[library]\ncells = [{cells}]\n'
                      f'layout = "build/mos_variants/gds/{{cell}}.gds"\n'
                      f'schematic = "build/mos_variants/spice/{{cell}}.spice"\n')
    REPORT.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "run", str(CONFIG.relative_to(ROOT)), "--only", "drc,lvs"],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert REPORT.is_file(), result.stdout + result.stderr
    return json.loads(REPORT.read_text())


@pytest.mark.parametrize("check", ["drc", "lvs"])
@pytest.mark.parametrize("name", [*PAIRS, *MIRRORS])
def test_variant_is_clean(report, check, name):
    items = {item["name"]: item for item in report["checks"][check]["items"]}
    assert items[name]["status"] == "pass", items[name]["text"]
