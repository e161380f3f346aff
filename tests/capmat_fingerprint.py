import argparse
import hashlib
import sys
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mosaic.capmat import capmat  # noqa: E402
from mosaic.geometry import new_layout  # noqa: E402

FINGERPRINTS = ROOT / "tests" / "cases" / "capmat_default.txt"
PLANS = {
    "capmat_res1": {"cs1": 29, "ch1": 29, "crf": 17, "cs2": 29, "ch2": 29},
    "capmat_res2": {"cs1": 5, "ch1": 29, "crf": 17, "cs2": 29, "ch2": 29},
    "capmat_ff": {"cff": 7, "cr2": 5},
}


def fingerprint(layout, cell):
    """Lines that name a matrix's cells, its size and a digest of every layer's merged shapes and texts."""
    lines = [f"{cell.name} cells {' '.join(sorted(layout.cell(i).name for i in cell.called_cells()))}",
             f"{cell.name} bbox {cell.bbox()}"]
    for index in sorted(layout.layer_indexes(), key=lambda i: (layout.get_info(i).layer, layout.get_info(i).datatype)):
        info = layout.get_info(index)
        region = kdb.Region(cell.begin_shapes_rec(index)).merged()
        texts = []
        iterator = cell.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                texts.append(f"{shape.text.string}@{iterator.trans() * shape.text.trans}")
            iterator.next()
        polygons = sorted(str(polygon) for polygon in region.each())
        if not polygons and not texts:
            continue
        digest = hashlib.sha256("\n".join(polygons + sorted(texts)).encode()).hexdigest()[:16]
        lines.append(f"{cell.name} {info.layer}/{info.datatype} {len(polygons)} {len(texts)} {digest}")
    return lines


def drawn(plans=PLANS):
    lines = []
    for name, caps in plans.items():
        layout = new_layout()
        cell, _ = capmat(layout, name, caps)
        lines += fingerprint(layout, cell)
    return lines


def main():
    parser = argparse.ArgumentParser(description="Write the fingerprints of the three matrices at the default unit.")
    parser.add_argument("--out", type=Path, default=FINGERPRINTS)
    args = parser.parse_args()
    args.out.write_text("# written by tests/capmat_fingerprint.py\n" + "\n".join(drawn()) + "\n")


if __name__ == "__main__":
    main()
