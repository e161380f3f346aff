import klayout.db as kdb

from mosaic import layers, rules
from mosaic.geometry import pin, snap, via
from mosaic.mos import (DEVICES, MAX_FINGERS, SIZE_GRID, MosError, build, check_cell_name, check_device,
                         check_length, on_grid)

WIDEST = 4.0                                      # default widest finger, um
STRAP = 0.4                                       # met3 strap joining the two rows' A and Y tracks
# p tap to n-well plus the n-well's enclosure of the n tap, so the rings' implants stay apart too
RING_GAP = rules.DIFFTAP_11 + rules.DIFFTAP_10


def split(label, total, widest):
    """Fewest equal fingers, each no wider than widest and on the size grid, that make the total width."""
    for label_, value in ((label, total), (f"widest finger of {label}", widest)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
            raise MosError(f"{label_} must be a positive number of um, got {value!r}")
    for fingers in range(1, MAX_FINGERS + 1):
        finger = total / fingers
        if finger < rules.DIFFTAP_2 - 1e-9:
            break
        if finger <= widest + 1e-9 and on_grid(finger, SIZE_GRID):
            return fingers, round(finger, 6)
    raise MosError(f"{label} = {total} um has no split into at most {MAX_FINGERS} equal fingers from "
                   f"{rules.DIFFTAP_2} to {widest} um on the {SIZE_GRID} um grid")


def track_span(cell):
    """Left and right ends of the met2 tracks of a row, in database units."""
    tracks = kdb.Region(cell.begin_shapes_rec(cell.layout().layer(*layers.MET2))).merged()
    wide = [polygon.bbox() for polygon in tracks.each() if polygon.bbox().width() > polygon.bbox().height()]
    return max(b.left for b in wide), min(b.right for b in wide)


def stack(layout, name, n_cell, p_cell):
    """A new cell with the PMOS row centred above the NMOS row, their rings RING_GAP apart.

    Returns the cell and the PMOS row's offset in database units.
    """
    tap = layout.layer(*layers.TAP)
    n_box, p_box = n_cell.bbox_per_layer(tap), p_cell.bbox_per_layer(tap)
    dx = (n_box.left + n_box.right) // 2 - (p_box.left + p_box.right) // 2
    dy = n_box.top + snap(RING_GAP) - p_box.bottom
    grid = snap(rules.GRID)
    dx -= dx % grid
    cell = layout.create_cell(name)
    cell.insert(kdb.CellInstArray(n_cell.cell_index(), kdb.Trans()))
    cell.insert(kdb.CellInstArray(p_cell.cell_index(), kdb.Trans(dx, dy)))
    return cell, dx, dy


def tgate(layout, name, wn, wp, ln=0.15, lp=0.35, nmos="nfet_01v8_lvt", pmos="pfet_01v8_lvt", widest=WIDEST):
    """CMOS switch between A and Y: the NMOS (gate CLK) below the PMOS (gate CLKB), each in its own guard ring.

    wn and wp are total widths, split into the fewest fingers no wider than widest.
    """
    for candidate in (name, f"{name}_n", f"{name}_p"):
        check_cell_name(layout, candidate)
    for device, kind in ((nmos, "n"), (pmos, "p")):
        if DEVICES.get(device, kind) != kind:
            raise MosError(f"{device} cannot stand as the {'NMOS' if kind == 'n' else 'PMOS'} of a switch")
    fingers_n, finger_n = split("wn", wn, widest)
    fingers_p, finger_p = split("wp", wp, widest)
    check_device(nmos, finger_n, ln)
    check_device(pmos, finger_p, lp)
    check_length(fingers_n, ln)
    check_length(fingers_p, lp)

    n_cell, n_row = build(layout, f"{name}_n", nmos, finger_n, ln, ("N",) * fingers_n, "A", {"N": "Y"},
                          {"N": "CLK"}, "VSS", ring=True)
    p_cell, p_row = build(layout, f"{name}_p", pmos, finger_p, lp, ("P",) * fingers_p, "A", {"P": "Y"},
                          {"P": "CLKB"}, "VDD", ring=True)
    cell, dx, dy = stack(layout, name, n_cell, p_cell)

    # A AND Y
    # One met3 strap at each end joins a net's track in the NMOS row to its track in the PMOS row.
    dbu = layout.dbu
    n_left, n_right = track_span(n_cell)
    p_left, p_right = track_span(p_cell)
    left, right = max(n_left, p_left + dx) * dbu, min(n_right, p_right + dx) * dbu
    ends = {"A": left + STRAP / 2, "Y": right - STRAP / 2}
    if ends["Y"] - ends["A"] < STRAP + rules.M3_2 - 1e-9:
        raise MosError("the rows are too short for the two straps")
    lower = track_levels(n_cell)
    upper = {net: y + dy * dbu for net, y in track_levels(p_cell).items()}
    for net, x in ends.items():
        y0, y1 = lower[net], upper[net]
        via(cell, layers.MET2, layers.MET3, x, y0)
        via(cell, layers.MET2, layers.MET3, x, y1)
        pin(cell, layers.MET3, net, x - STRAP / 2, y0 - STRAP / 2, x + STRAP / 2, y1 + STRAP / 2)
    cell.flatten(True)
    return cell, n_row, p_row


def track_levels(cell):
    """Centre line of the A and Y tracks of a row, in um, read from their labels."""
    levels = {}
    label = cell.layout().layer(*layers.MET2_LABEL)
    for shape in cell.shapes(label).each():
        if shape.is_text() and shape.text.string in ("A", "Y"):
            levels[shape.text.string] = shape.text.trans.disp.y * cell.layout().dbu
    if set(levels) != {"A", "Y"}:
        raise MosError(f"row {cell.name} lacks an A or a Y track")
    return levels
