import klayout.db as kdb

from mosaic import layers, rules
from mosaic.geometry import box, pin, snap_up, via
from mosaic.guardring import WIDTH
from mosaic.inputs import whole_number
from mosaic.mos import (DEVICES, TRACK, MosError, Row, check_cell_name, check_device, check_length, draw_row,
                        pitch_for)
from mosaic.tgate import STRAP, stack

MAX_DRIVE = 32                              # fingers of every device of a gate
INNER = "m"                                 # inner node of a series stack, never labelled
NMOS, PMOS = "nfet_01v8", "pfet_01v8"        # default devices of a gate


# FINGERS AND STRIPS

def single(drive, supply):
    """drive fingers of A, with the supply on the even strips, so on both ends when drive is even."""
    order = ("A",) * drive
    strips = tuple(supply if k % 2 == 0 else "Y" for k in range(drive + 1))
    return order, strips


def parallel(drive, supply):
    """A and B side by side between Y and the supply, drive fingers each, Y on both ends."""
    order = ("A", "B") * drive
    strips = tuple("Y" if k % 2 == 0 else supply for k in range(2 * drive + 1))
    return order, strips


def series(drive, supply):
    """B on the supply and A on Y, drive stacks of one finger each, every pair of stacks sharing a strip."""
    order = sum((("B", "A") if k % 2 == 0 else ("A", "B") for k in range(drive)), ())
    strips = tuple((supply, INNER, "Y", INNER)[k % 4] for k in range(2 * drive + 1))
    return order, strips


GATES = {
    "inverter": (single, single),
    "nand2": (series, parallel),
    "nor2": (parallel, series),
}


# CHECKS

def check_drive(drive):
    if not whole_number(drive):
        raise MosError(f"drive must be a whole number of fingers, got {drive!r}")
    if not 1 <= drive <= MAX_DRIVE:
        raise MosError(f"drive must be from 1 to {MAX_DRIVE}, got {drive}")


def check_kind(device, kind):
    if DEVICES.get(device, kind) != kind:
        raise MosError(f"{device} cannot stand as the {'NMOS' if kind == 'n' else 'PMOS'} of a gate")


# DRAWING

def make_row(layout, name, device, w, l, layout_of, drive, supply):
    order, strips = layout_of(drive, supply)
    gates = tuple(order)
    sources = {label: (INNER if layout_of is series and label == "A" else supply) for label in dict.fromkeys(order)}
    row = Row(device, w, l, pitch_for(l), order, strips, gates, sources, supply)
    top = [net for net in dict.fromkeys(strips) if net != supply]
    bottom = [net for net in ("A", "B") if net in order]
    return draw_row(layout, name, row, top, bottom, ring=True), row


def tracks(cell):
    """Left and right end and centre line of every labelled met2 track of a row, in um."""
    layout = cell.layout()
    dbu = layout.dbu
    metal = kdb.Region(cell.shapes(layout.layer(*layers.MET2))).merged()
    found = {}
    for shape in cell.shapes(layout.layer(*layers.MET2_LABEL)).each():
        if not shape.is_text():
            continue
        point = shape.text.trans.disp
        pieces = [polygon.bbox() for polygon in metal.each() if polygon.bbox().contains(point)]
        track = max(pieces, key=lambda b: b.width())
        found[shape.text.string] = (track.left * dbu, track.right * dbu, point.y * dbu)
    return found


def gate(layout, name, kind, drive, wn, wp, l, nmos, pmos):
    for candidate in (name, f"{name}_n", f"{name}_p"):
        check_cell_name(layout, candidate)
    check_drive(drive)
    check_kind(nmos, "n")
    check_kind(pmos, "p")
    check_device(nmos, wn, l)
    check_device(pmos, wp, l)
    n_layout, p_layout = GATES[kind]
    for layout_of in (n_layout, p_layout):
        check_length(len(layout_of(drive, "S")[0]), l)

    n_cell, n_row = make_row(layout, f"{name}_n", nmos, wn, l, n_layout, drive, "VSS")
    p_cell, p_row = make_row(layout, f"{name}_p", pmos, wp, l, p_layout, drive, "VDD")
    cell, dx, dy = stack(layout, name, n_cell, p_cell)
    tap = layout.layer(*layers.TAP)
    n_box, p_box = n_cell.bbox_per_layer(tap), p_cell.bbox_per_layer(tap)
    dbu = layout.dbu
    lower = tracks(n_cell)
    upper = {net: (left + dx * dbu, right + dx * dbu, y + dy * dbu) for net, (left, right, y) in tracks(p_cell).items()}

    # STRAPS
    # Inputs on the left and right ends, Y at the centre, or A and Y at the ends of an inverter.
    # Tracks too short for the straps and their spacing are lengthened outwards on met2.
    nets = ["A", "Y", "B"] if "B" in lower else ["A", "Y"]
    left = max(lower[nets[0]][0], upper[nets[0]][0])
    right = min(lower[nets[-1]][1], upper[nets[-1]][1])
    need = len(nets) * STRAP + (len(nets) - 1) * rules.M3_2
    if right - left < need - 1e-9:
        grow = snap_up((need - (right - left)) / 2)
        for levels in (lower, upper):
            for net, side in ((nets[0], -1), (nets[-1], 1)):
                start, end, y = levels[net]
                if side < 0:
                    box(cell, layers.MET2, start - grow, y - TRACK / 2, start, y + TRACK / 2)
                else:
                    box(cell, layers.MET2, end, y - TRACK / 2, end + grow, y + TRACK / 2)
        left, right = round(left - grow, 6), round(right + grow, 6)
    centre = round((left + right) / 2 / rules.GRID) * rules.GRID
    places = {nets[0]: left + STRAP / 2, nets[-1]: right - STRAP / 2}
    if len(nets) == 3:
        places[nets[1]] = centre
    bottom, top = n_box.bottom * dbu, (p_box.top + dy) * dbu
    cell.flatten(True)

    # PINS
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype in (5, 16):
            cell.shapes(index).clear()
    for net, x in places.items():
        for levels in (lower, upper):
            via(cell, layers.MET2, layers.MET3, x, levels[net][2])
        pin(cell, layers.MET3, net, x - STRAP / 2, bottom, x + STRAP / 2, top)
    n_left, p_left = n_box.left * dbu, (p_box.left + dx) * dbu
    n_right, p_right = n_box.right * dbu, (p_box.right + dx) * dbu
    pin(cell, layers.MET1, "VSS", n_left, bottom, n_right, bottom + WIDTH)
    pin(cell, layers.MET1, "VDD", p_left, top - WIDTH, p_right, top)
    return cell, n_row, p_row


# GATES

def inverter(layout, name, drive=1, wn=1.0, wp=2.0, l=0.15, nmos=NMOS, pmos=PMOS):
    """Inverter from A to Y: drive fingers of wn in the NMOS row under drive fingers of wp in the PMOS row.

    Each row has its own guard ring, the PMOS row in its n-well. A and Y are met3 straps across the
    whole height of the cell, A at the left end of the rows and Y at the right end. VSS is the met1 of
    the bottom side of the NMOS ring and VDD that of the top side of the PMOS ring.
    """
    return gate(layout, name, "inverter", drive, wn, wp, l, nmos, pmos)


def nand2(layout, name, drive=1, wn=1.0, wp=2.0, l=0.15, nmos=NMOS, pmos=PMOS):
    """Two-input NAND: a series NMOS stack (B on VSS, A on Y) under parallel PMOS devices.

    drive is the fingers of every device, wn and wp the finger widths. A, Y and B are met3 straps
    across the whole height of the cell, A at the left end, Y at the centre and B at the right end.
    VSS is the met1 of the bottom side of the NMOS ring and VDD that of the top side of the PMOS ring.
    """
    return gate(layout, name, "nand2", drive, wn, wp, l, nmos, pmos)


def nor2(layout, name, drive=1, wn=1.0, wp=2.0, l=0.15, nmos=NMOS, pmos=PMOS):
    """Two-input NOR: parallel NMOS devices under a series PMOS stack (B on VDD, A on Y).

    drive is the fingers of every device, wn and wp the finger widths. A, Y and B are met3 straps
    across the whole height of the cell, A at the left end, Y at the centre and B at the right end.
    VSS is the met1 of the bottom side of the NMOS ring and VDD that of the top side of the PMOS ring.
    """
    return gate(layout, name, "nor2", drive, wn, wp, l, nmos, pmos)
