import math

from mosaic import layers, rules
from mosaic.geometry import box, centred


def substrate_tap(cell, x, y0, y1, pitch=0.5):
    """A vertical p+ tap column centred on x from y0 to y1, contacted up to met1."""
    width = rules.LICON_1 + 2 * rules.LICON_7
    count = math.floor((y1 - y0 - 2 * rules.LICON_7 - rules.LICON_1) / pitch) + 1
    if count < 1:
        raise ValueError(f"tap from {y0} to {y1} um holds no contact")
    span = (count - 1) * pitch
    first = (y0 + y1) / 2 - span / 2
    first = round(first / rules.GRID) * rules.GRID
    box(cell, layers.TAP, x - width / 2, y0, x + width / 2, y1)
    box(cell, layers.PSDM, x - width / 2 - rules.PSD_5A, y0 - rules.PSD_5A,
        x + width / 2 + rules.PSD_5A, y1 + rules.PSD_5A)
    li = rules.LICON_1 + 2 * rules.LI_5
    box(cell, layers.LI, x - li / 2, first - li / 2, x + li / 2, first + span + li / 2)
    met1 = rules.CT_1 + 2 * rules.CT_4
    box(cell, layers.MET1, x - met1 / 2, first - met1 / 2, x + met1 / 2, first + span + met1 / 2)
    for k in range(count):
        centred(cell, layers.LICON, x, first + k * pitch, rules.LICON_1, rules.LICON_1)
        centred(cell, layers.MCON, x, first + k * pitch, rules.CT_1, rules.CT_1)
