from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from mosaic import layers, rules
from mosaic.geometry import box, snap
from mosaic.guardring import WIDTH as RING, double_ring

LINE = 0.4                    # met3 lines and met4 tracks, um


class FloorplanError(ValueError):
    pass


def um(value):
    return round(value * 0.001, 6)


def grid(value):
    return round(round(value / rules.GRID) * rules.GRID, 6)


def labels(cell, layer):
    """{text: (x, y)} in um of the labels of a cell on one label layer."""
    found = {}
    for shape in cell.shapes(cell.layout().layer(*layer)).each():
        if shape.is_text():
            found[shape.text.string] = (um(shape.text.trans.disp.x), um(shape.text.trans.disp.y))
    return found


def layer_box(cell, layer):
    b = cell.bbox_per_layer(cell.layout().layer(*layer))
    return um(b.left), um(b.bottom), um(b.right), um(b.top)


@dataclass
class Placed:
    """A cell placed in the top cell by a fixpoint transformation, with its geometry in top coordinates."""
    cell: object
    trans: kdb.Trans

    def point(self, x, y):
        p = self.trans * kdb.Point(snap(x), snap(y))
        return um(p.x), um(p.y)

    def box(self, x0, y0, x1, y1):
        b = self.trans * kdb.Box(snap(x0), snap(y0), snap(x1), snap(y1))
        return um(b.left), um(b.bottom), um(b.right), um(b.top)

    def ring(self):
        return self.box(*layer_box(self.cell, layers.TAP))


def place(top, cell, fixpoint, x, y):
    trans = kdb.Trans(fixpoint, snap(x), snap(y))
    top.insert(kdb.CellInstArray(cell.cell_index(), trans))
    return Placed(cell, trans)


def shape_at(cell, layer, x, y):
    """Bounding box in um of the merged shape of a layer that holds the point (x, y) of the cell."""
    region = kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()
    probe = kdb.Box(snap(x) - 1, snap(y) - 1, snap(x) + 1, snap(y) + 1)
    for polygon in region.each():
        if polygon.bbox().overlaps(probe):
            b = polygon.bbox()
            return um(b.left), um(b.bottom), um(b.right), um(b.top)
    raise FloorplanError(f"{cell.name}: no {layer} shape at ({x}, {y})")


def landing(placed, label, x, net, width=LINE):
    """(y, metal) in top coordinates of the labelled shape of a placed cell that a vertical line of net at x lands on.

    The line's via pad, width wide and centred on the label's height, must lie wholly on that shape.
    """
    cell = placed.cell
    for metal, label_layer in layers.LABEL.items():
        found = labels(cell, label_layer)
        if label in found:
            break
    else:
        raise FloorplanError(f"{cell.name} has no {label} for the line of {net} to land on")
    x_label, y_label = found[label]
    y = placed.point(x_label, y_label)[1]
    shapes = kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*metal))).merged().transformed(placed.trans)
    probe = kdb.Box(snap(x_label) - 1, snap(y_label) - 1, snap(x_label) + 1, snap(y_label) + 1)
    target = shapes.interacting(kdb.Region(placed.trans * probe))
    pad = kdb.Region(kdb.Box(snap(x - width / 2), snap(y - width / 2), snap(x + width / 2), snap(y + width / 2)))
    if not (pad - target).is_empty():
        b = target.bbox()
        raise FloorplanError(f"the line of {net} at x = {x:g} um misses {label} of {cell.name}, which spans "
                             f"x = {um(b.left):g} to {um(b.right):g} um at y = {y:g} um")
    return y, metal


def hbar(cell, layer, x0, x1, y, width=LINE):
    box(cell, layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vbar(cell, layer, x, y0, y1, width=LINE):
    box(cell, layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def write_block(layout, cell, folder):
    """Write a block as folder/NAME.gds with its subcells only, and print its size and area."""
    for other in list(layout.top_cells()):
        if other.cell_index() != cell.cell_index():
            layout.delete_cell_rec(other.cell_index())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell.write(str(folder / f"{cell.name}.gds"))
    b = cell.dbbox()
    print(f"{cell.name}: {b.width():.2f} by {b.height():.2f} um, {b.width() * b.height():.0f} um2")


def outer_rings(layout, top, name, margin):
    """An n+ ring at VDD inside a p+ ring at VSS, margin outside the block's content.

    Returns the outer edges of the n ring and of the p ring's tap, each as (left, bottom, right, top).
    """
    content = top.dbbox()
    opening = (grid(content.left - margin), grid(content.bottom - margin), grid(content.right + margin),
               grid(content.top + margin))
    ring = double_ring(layout, f"{name}_ring", grid(opening[2] - opening[0]), grid(opening[3] - opening[1]),
                       annular=True)
    place(top, ring, kdb.Trans.R0, opening[0], opening[1])
    n_ring = (opening[0] - RING, opening[1] - RING, opening[2] + RING, opening[3] + RING)
    tx0, ty0, tx1, ty1 = layer_box(ring, layers.TAP)
    edge = (grid(tx0 + opening[0]), grid(ty0 + opening[1]), grid(tx1 + opening[0]), grid(ty1 + opening[1]))
    return n_ring, edge
