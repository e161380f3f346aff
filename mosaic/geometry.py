import math

import klayout.db as kdb

from mosaic import layers, rules

DBU = 0.001


def snap(value):
    grid = round(rules.GRID / DBU)
    nm = round(value / DBU)
    if nm % grid:
        raise ValueError(f"{value} um is off the {rules.GRID} um grid")
    return nm


def new_layout():
    layout = kdb.Layout()
    layout.dbu = DBU
    return layout


def box(cell, layer, x0, y0, x1, y1):
    if x1 <= x0 or y1 <= y0:
        raise ValueError(f"empty box on {layer}: ({x0}, {y0}) to ({x1}, {y1})")
    index = cell.layout().layer(*layer)
    cell.shapes(index).insert(kdb.Box(snap(x0), snap(y0), snap(x1), snap(y1)))


def centred(cell, layer, x, y, width, height):
    box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def pin(cell, layer, name, x0, y0, x1, y1):
    box(cell, layer, x0, y0, x1, y1)
    box(cell, layers.PIN[layer], x0, y0, x1, y1)
    index = cell.layout().layer(*layers.LABEL[layer])
    centre = kdb.Point(snap(round((x0 + x1) / 2 / rules.GRID) * rules.GRID),
                       snap(round((y0 + y1) / 2 / rules.GRID) * rules.GRID))
    cell.shapes(index).insert(kdb.Text(name, kdb.Trans(centre)))


# VIAS
# Each entry: cut layer, cut size, lower and upper metal enclosure.
# Enclosures are the larger two-adjacent-edge values, so one square pad serves every rule.
CUTS = {
    (layers.MET1, layers.MET2): (layers.VIA1, rules.VIA_1A, rules.VIA_5A, rules.M2_5),
    (layers.MET2, layers.MET3): (layers.VIA2, rules.VIA2_1A, rules.VIA2_5, rules.M3_4),
    (layers.MET3, layers.MET4): (layers.VIA3, rules.VIA3_1, rules.VIA3_5, rules.M4_3),
}
STACK = [layers.MET1, layers.MET2, layers.MET3, layers.MET4]


def via(cell, lower, upper, x, y, pad=0.4):
    """One cut between two adjacent metals at (x, y), with square pads of side pad on both."""
    cut, size, lower_enclosure, upper_enclosure = CUTS[(lower, upper)]
    if pad < size + 2 * max(lower_enclosure, upper_enclosure):
        raise ValueError(f"pad {pad} um too small for {cut} cut")
    centred(cell, cut, x, y, size, size)
    centred(cell, lower, x, y, pad, pad)
    centred(cell, upper, x, y, pad, pad)


def via_stack(cell, bottom, top, x, y, pad=0.4, inner=0.5):
    """Cuts from bottom to top metal; the inner metals get larger pads to meet their area rules."""
    low, high = STACK.index(bottom), STACK.index(top)
    if low >= high:
        raise ValueError(f"via stack from {bottom} to {top} goes nowhere")
    for lower, upper in zip(STACK[low:high], STACK[low + 1:high + 1]):
        via(cell, lower, upper, x, y, pad)
    for metal in STACK[low + 1:high]:
        centred(cell, metal, x, y, inner, inner)


def snap_up(value, grid=rules.GRID):
    return math.ceil(round(value / grid, 6)) * grid


def cuts(cell, layer, start, end, across, size, pitch, enclosure, vertical):
    """Cuts of one size from start to end along one axis, each at least enclosure inside the span.

    Returns the centres of the first and the last cut.
    """
    count = math.floor(round((end - start - 2 * enclosure - size) / pitch, 6)) + 1
    if count < 1:
        raise ValueError(f"{end - start:.3f} um holds no {layer} cut")
    first = snap_up((start + end) / 2 - (count - 1) * pitch / 2)
    for k in range(count):
        position = first + k * pitch
        if vertical:
            centred(cell, layer, across, position, size, size)
        else:
            centred(cell, layer, position, across, size, size)
    return first, first + (count - 1) * pitch
