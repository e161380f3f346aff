import math

import klayout.db as kdb

from mosaic import layers, rules
from mosaic.geometry import box, cuts, pin
from mosaic.inputs import cell_name_problem

KINDS = ("p", "n")                          # p+ tap in the substrate, n+ tap in an n-well
WIDTH = rules.LICON_1 + 2 * rules.LICON_7   # tap and met1 width of every side
LI_WIDTH = rules.LICON_1 + 2 * rules.LI_5
LICON_PITCH = rules.LICON_1 + rules.LICON_2
MCON_PITCH = rules.CT_1 + rules.CT_2
MAX_SIDE = 2000.0
# The implants reach past both edges of the tap, so the opening must hold two enclosures and one spacing.
MIN_OPENING = 2 * max(rules.PSD_5A, rules.NSD_5A) + max(rules.PSD_2, rules.NSD_2)
# An annular n-well must be as wide as nwell.1 asks, so it reaches this far past both edges of the tap.
ANNULAR_ENCLOSURE = max(rules.DIFFTAP_10, math.ceil((rules.NWELL_1 - WIDTH) / 2 / rules.GRID - 1e-9) * rules.GRID)


class RingError(ValueError):
    pass


def implant_of(kind):
    return (layers.PSDM, rules.PSD_5A) if kind == "p" else (layers.NSDM, rules.NSD_5A)


def check_kind(kind):
    if kind not in KINDS:
        raise RingError(f"unknown ring kind {kind!r}: 'p' for p+ in the substrate or 'n' for n+ in an n-well")


def check_opening(x0, y0, x1, y1):
    for label, value in (("x0", x0), ("y0", y0), ("x1", x1), ("y1", y1)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise RingError(f"{label} must be a number of um, got {value!r}")
    for label, size in (("width", x1 - x0), ("height", y1 - y0)):
        if size < MIN_OPENING - 1e-9:
            raise RingError(f"opening {label} {size:.3f} um is below {MIN_OPENING:.3f} um, "
                            f"which holds the two implant enclosures and their spacing")
        if size > MAX_SIDE:
            raise RingError(f"opening {label} {size:.3f} um is above {MAX_SIDE} um")


def guard_ring(cell, kind, x0, y0, x1, y1, net, annular=False):
    """A closed tap ring whose inner edge is the box from (x0, y0) to (x1, y1).

    An n ring gets an n-well that covers the ring and fills its opening, so a PMOS inside shares it.
    With annular the well only follows the ring, so NMOS may stand inside it.
    The pin is the met1 of the bottom side. Returns the outer edge of the tap.
    """
    check_kind(kind)
    check_opening(x0, y0, x1, y1)
    if not isinstance(annular, bool):
        raise RingError(f"annular must be True or False, got {annular!r}")
    w = WIDTH
    sides = [(x0 - w, y0 - w, x1 + w, y0), (x0 - w, y1, x1 + w, y1 + w),
             (x0 - w, y0, x0, y1), (x1, y0, x1 + w, y1)]
    implant, enclosure = implant_of(kind)
    for a, b, c, d in sides:
        box(cell, layers.TAP, a, b, c, d)
        box(cell, implant, a - enclosure, b - enclosure, c + enclosure, d + enclosure)
        box(cell, layers.MET1, a, b, c, d)

    # CONTACTS
    # The top and bottom rows of cuts run through the corners; the side rows stop inside the opening.
    left, right, bottom, top = x0 - w / 2, x1 + w / 2, y0 - w / 2, y1 + w / 2
    half = LI_WIDTH / 2
    box(cell, layers.LI, left - half, bottom - half, right + half, bottom + half)
    box(cell, layers.LI, left - half, top - half, right + half, top + half)
    box(cell, layers.LI, left - half, bottom - half, left + half, top + half)
    box(cell, layers.LI, right - half, bottom - half, right + half, top + half)
    for layer, size, pitch in ((layers.LICON, rules.LICON_1, LICON_PITCH), (layers.MCON, rules.CT_1, MCON_PITCH)):
        for y in (bottom, top):
            cuts(cell, layer, x0 - w, x1 + w, y, size, pitch, rules.LICON_7, vertical=False)
        for x in (left, right):
            cuts(cell, layer, y0, y1, x, size, pitch, rules.LICON_7, vertical=True)

    if kind == "n" and annular:
        e = ANNULAR_ENCLOSURE
        for a, b, c, d in sides:
            box(cell, layers.NWELL, a - e, b - e, c + e, d + e)
    elif kind == "n":
        e = rules.DIFFTAP_10
        box(cell, layers.NWELL, x0 - w - e, y0 - w - e, x1 + w + e, y1 + w + e)
    pin(cell, layers.MET1, net, x0 - w, y0 - w, x1 + w, y0)
    return x0 - w, y0 - w, x1 + w, y1 + w


# SPACING OF A RING TO WHAT IT ENCLOSES
# From the inner edge of the ring's tap to each layer of the content. The ring's own implant
# reaches enclosure inside that edge, so a content implant of the same type keeps the implant
# spacing beyond it and one of the other type only stays clear of it.

def spacings(kind):
    implant, enclosure = implant_of(kind)
    other = layers.NSDM if implant == layers.PSDM else layers.PSDM
    table = {
        layers.DIFF: rules.DIFFTAP_3,
        layers.TAP: rules.DIFFTAP_3,
        layers.POLY: max(rules.POLY_4, rules.POLY_5),
        layers.LI: rules.LI_3,
        layers.MET1: rules.M1_2,
        implant: enclosure + max(rules.PSD_2, rules.NSD_2),
        other: enclosure,
    }
    if kind == "p":
        table[layers.NWELL] = rules.DIFFTAP_11
    return table


def region(cell, layer):
    return kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*layer))).merged()


def opening(content, kind):
    """Inner edge of the tightest ring of this kind around the content, in um, on the layout grid."""
    check_kind(kind)
    if kind == "n":
        n_diff = region(content, layers.DIFF) & region(content, layers.NSDM)
        if not n_diff.is_empty():
            raise RingError(f"{content.name}: an n ring in an n-well cannot enclose n+ diffusion")
    dbu = content.layout().dbu
    grid = round(rules.GRID / dbu)
    edges = None
    for layer, space in spacings(kind).items():
        shapes = region(content, layer)
        if shapes.is_empty():
            continue
        b = shapes.bbox()
        s = round(space / dbu)
        edge = (b.left - s, b.bottom - s, b.right + s, b.top + s)
        edges = edge if edges is None else (min(edges[0], edge[0]), min(edges[1], edge[1]),
                                            max(edges[2], edge[2]), max(edges[3], edge[3]))
    if edges is None:
        raise RingError(f"{content.name}: nothing to enclose")
    x0, y0 = (math.floor(v / grid) * grid for v in edges[:2])
    x1, y1 = (math.ceil(v / grid) * grid for v in edges[2:])
    return tuple(round(v * dbu, 6) for v in (x0, y0, x1, y1))


def enclose(layout, name, content, kind, net):
    """A flat copy of the content inside a guard ring of the given kind at the kit's spacings."""
    problem = cell_name_problem(layout, name)
    if problem:
        raise RingError(problem)
    x0, y0, x1, y1 = opening(content, kind)
    cell = layout.create_cell(name)
    cell.insert(kdb.CellInstArray(content.cell_index(), kdb.Trans()))
    cell.flatten(False)
    guard_ring(cell, kind, x0, y0, x1, y1, net)
    return cell


def double_ring(layout, name, width, height, annular=False):
    """An n+ ring in its n-well (VDD) with a p+ ring (VSS) around it, leaving an opening of width by height.

    With annular the n-well follows the inner ring only and leaves the opening to the substrate.
    """
    for candidate in (name, f"{name}_inner"):
        problem = cell_name_problem(layout, candidate)
        if problem:
            raise RingError(problem)
    inner = layout.create_cell(f"{name}_inner")
    guard_ring(inner, "n", 0, 0, width, height, "VDD", annular)
    cell = enclose(layout, name, inner, "p", "VSS")
    layout.delete_cell(inner.cell_index())
    return cell
