import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from design.floorplan import (LINE, FloorplanError, grid, hbar, labels, layer_box, outer_rings, place, shape_at,
                              vbar, write_block)
from design.logic import CELLS as GATES, SizeError, read_sizes as read_gate_sizes
from mosaic import layers
from mosaic.geometry import box, new_layout, pin, via
from mosaic.guardring import WIDTH as RING, RingError
from mosaic.inputs import keyed_rows, require_keys
from mosaic.mos import (DEVICES, MAX_FINGERS, MAX_LENGTH, MosError, Row, check_cell_name, check_device,
                        check_dimension, check_length, check_model, check_read, connect, draw_row, inpair, pair_order,
                        pitch_for, row_length, source_nets)

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "comparator_sizes.txt"
GATE_SIZES = ROOT / "design" / "logic_sizes.txt"

# Rows from the bottom edge up: the kind of transistor each takes, and whether its finger count must be even
ROWS = {"cmp_pair": ("n", True), "cmp_tail": ("n", True), "cmp_nlatch": ("n", True), "cmp_platch": ("p", True),
        "cmp_reset": ("p", False)}
KEYS = ("model", "w", "l", "m")
HALVES = ("cmp_nlatch", "cmp_platch", "cmp_reset")     # drawn for side A and mirrored for side B
DUMMIES = {"cmp_tail": 0, "cmp_pair": 3, "cmp_nlatch": 4, "cmp_platch": 4, "cmp_reset": 0}   # as in the schematic

# Gates of side B in two tiers, each from the axis out. Side A is their mirror image with the nets of A.
TIERS = [
    [("inv1", {"A": "OUTP", "Y": "OP1"}), ("inv1", {"A": "OP1", "Y": "RB"})],
    [("nand2", {"A": "RB", "B": "Q", "Y": "QB"}), ("inv4", {"A": "QB", "Y": "BIT"})],
]
SIDE_A = {"OUTP": "OUTN", "OP1": "ON1", "RB": "SB", "Q": "QB", "QB": "Q", "BIT": "BITB"}
# met4 track of each net between gates: over the lower tier, in the channel between the tiers, or over the
# upper tier. Q and QB cross from one side's NAND to the other's.
ROUTES = {"OP1": "lower", "ON1": "lower", "RB": "channel", "SB": "channel", "Q": "upper", "QB": "upper"}
CROSSED = ("Q", "QB")

# FLOOR PLAN, um
ROW_GAP = 2.0                 # tap to tap between rows, clear of nwell.2a between wells
AXIS_GAP = 2.0                # tap to tap between the two halves of a latch row
GATE_GAP = 2.0                # tap to tap between gate cells and between the tiers
DIGITAL_GAP = 4.0             # the reset rows to the lower tier of gates
MARGIN = 1.6                  # content to the outer ring, so the row wells clear the ring's well
STRAP = 0.4                   # met1 straps to the rings
PITCH = 0.8                   # met4 tracks

# LINES
# Each line is a met3 wire at -x on side A and its mirror image at +x on side B, landing on the tracks of
# the rows it names. The A side's latch gates take OUTP, so the line at GATE_X carries the other side's
# output and a met4 jumper crosses the axis to it.
TAIL_X = 1.2
GATE_X = 1.2
OUT_X = 2.4
INPUT_X = 2.4
DRAIN_X = 3.6
LINES = [
    (TAIL_X, ("tail", "tail"), [("cmp_pair", ("S", "S")), ("cmp_tail", ("tail", "tail"))]),
    (INPUT_X, ("INP", "INN"), [("cmp_pair", ("GA", "GB"))]),
    (DRAIN_X, ("DN", "DP"), [("cmp_pair", ("DA", "DB")), ("cmp_nlatch", ("DN", "DN")), ("cmp_reset", ("DN", "DN"))]),
    (OUT_X, ("OUTN", "OUTP"), [("cmp_nlatch", ("OUTN", "OUTN")), ("cmp_platch", ("OUTN", "OUTN")),
                               ("cmp_reset", ("OUTN", "OUTN"))]),
    (GATE_X, ("OUTP", "OUTN"), [("cmp_nlatch", ("OUTP", "OUTP")), ("cmp_platch", ("OUTP", "OUTP"))]),
]


class ComparatorError(ValueError):
    pass


# SIZES

def read_sizes(path=SIZES):
    """{row: {key: value}} with the model as text, w and l in um and m as a whole number of fingers."""
    sizes, lines = {}, {}
    for number, cell, key, value in keyed_rows(path, ROWS, KEYS, "a row of the comparator", ComparatorError):
        entry = sizes.setdefault(cell, {})
        lines[(cell, key)] = f"{path}:{number}"
        if key in ("w", "l"):
            try:
                value = float(value)
            except ValueError:
                raise ComparatorError(f"{path}:{number}: {cell} {key} is not a number: {value!r}") from None
        elif key == "m":
            if not value.isdigit() or int(value) < 1:
                raise ComparatorError(f"{path}:{number}: {cell} m is not a positive whole number: {value!r}")
            value = int(value)
        entry[key] = value
    require_keys(path, sizes, ROWS, KEYS, ComparatorError)
    for cell, (kind, even) in ROWS.items():
        entry = sizes[cell]
        check_read(lines[(cell, "model")], cell, ComparatorError, check_model, entry["model"])
        for key in ("w", "l"):
            check_read(lines[(cell, key)], f"{cell} {key}", ComparatorError, check_dimension, entry["model"],
                       key.upper(), entry[key])
        if DEVICES.get(entry["model"], kind) != kind:
            raise ComparatorError(f"{path}: {cell} takes an {'NMOS' if kind == 'n' else 'PMOS'} device, "
                                  f"not {entry['model']}")
        if cell == "cmp_pair":
            check_pair(lines[(cell, "m")], entry["m"], entry["l"])
        if even and entry["m"] % 2:
            raise ComparatorError(f"{path}: {cell} m = {entry['m']} must be even, so that the row ends on "
                                  f"its source at both sides")
    return sizes


def pair_counts(l):
    """Finger counts of each side of the pair whose row holds the schematic's dummies and fits the row length."""
    found = []
    for m in range(2, MAX_FINGERS // 2 + 1, 2):
        order = pair_order(m, 1)
        if order.count(None) == DUMMIES["cmp_pair"] and row_length(len(order), l) <= MAX_LENGTH + 1e-9:
            found.append(m)
    return found


def spelled(counts):
    if len(counts) > 3 and len({b - a for a, b in zip(counts, counts[1:])}) == 1:
        return f"{counts[0]}, {counts[1]}, {counts[2]} and so on to {counts[-1]}"
    return ", ".join(map(str, counts))


def check_pair(where, m, l):
    """Refuse a finger count of the pair that its row cannot hold, naming the counts that fit."""
    fitting = pair_counts(l)
    if m in fitting:
        return
    if m % 2:
        reason = "is odd, and the pair's fingers go in twos that share a drain"
    elif m > MAX_FINGERS // 2:
        reason = f"is above the {MAX_FINGERS // 2} fingers a side that a pair may take"
    elif pair_order(m, 1).count(None) != DUMMIES["cmp_pair"]:
        reason = (f"gives its row {pair_order(m, 1).count(None)} dummy fingers where the schematic holds "
                  f"{DUMMIES['cmp_pair']}")
    else:
        reason = f"makes its row longer than {MAX_LENGTH:g} um at L = {l} um"
    fits = f"the counts that fit are {spelled(fitting)}" if fitting else f"no count fits at L = {l} um"
    raise ComparatorError(f"{where}: cmp_pair m = {m} {reason}; {fits}")


# ROWS

def row(layout, name, entry, order, sources, drains, gates, body):
    """One row in its own guard ring. Strips on the body rise to the ring, and every other net has a track."""
    check_cell_name(layout, name)
    check_device(entry["model"], entry["w"], entry["l"])
    check_length(len(order), entry["l"])
    strips, gate_nets = connect(order, sources, drains, gates, body)
    drawn = Row(entry["model"], entry["w"], entry["l"], pitch_for(entry["l"]), order, strips, gate_nets,
                source_nets(order, sources), body)
    top = [net for net in dict.fromkeys(strips) if net != body]
    bottom = [net for net in dict.fromkeys(gate_nets) if net != body]
    return draw_row(layout, name, drawn, top, bottom, ring=True), drawn


def draw_rows(layout, sizes):
    """{row: (cell, finger order)}. Latch and reset rows are side A's half, with the nets of side A."""
    pair, tail, nlatch, platch, reset = (sizes[cell] for cell in ROWS)
    drawn = {}
    cell, pair_row = inpair(layout, "cmp_pair", pair["model"], pair["w"], pair["l"], pair["m"], ring=True)
    drawn["cmp_pair"] = (cell, pair_row.order)
    for name, entry, order, source, drains, gate, body in (
            ("cmp_tail", tail, ("T",) * tail["m"], "VSS", {"T": "tail"}, "LATCH", "VSS"),
            ("cmp_nlatch", nlatch, (None,) + ("A",) * nlatch["m"] + (None,), "DN", {"A": "OUTN"}, "OUTP", "VSS"),
            ("cmp_platch", platch, (None,) + ("A",) * platch["m"] + (None,), "VDD", {"A": "OUTN"}, "OUTP", "VDD"),
            ("cmp_reset", reset, ("D",) * reset["m"] + ("O",) * reset["m"], "VDD", {"D": "DN", "O": "OUTN"},
             "LATCH", "VDD")):
        cell, drawn_row = row(layout, name, entry, order, source, drains, dict.fromkeys(drains, gate), body)
        drawn[name] = (cell, drawn_row.order)
    for name, (_, order) in drawn.items():
        dummies = order.count(None) * (2 if name in HALVES else 1)
        if dummies != DUMMIES[name]:
            raise ComparatorError(f"{name}: the layout draws {dummies} dummy fingers, the schematic holds "
                                  f"{DUMMIES[name]}")
    return drawn


# GEOMETRY

def track(placed, label):
    """Bounding box in top coordinates of the met2 track of a placed row that carries a label."""
    found = labels(placed.cell, layers.MET2_LABEL)
    if label not in found:
        raise ComparatorError(f"{placed.cell.name} has no track {label}")
    return placed.box(*shape_at(placed.cell, layers.MET2, *found[label]))


def reach(top, placed, label, x):
    """The track's centre line, with the track lengthened on met2 to a line at x beyond its end."""
    x0, y0, x1, y1 = track(placed, label)
    if not x0 + LINE / 2 <= x <= x1 - LINE / 2:
        end = x0 if x < x0 else x1
        box(top, layers.MET2, min(end, x - LINE / 2), y0, max(end, x + LINE / 2), y1)
    return grid((y0 + y1) / 2)


def strap(placed, label):
    """Bounding box in top coordinates of the met3 strap of a placed gate cell."""
    found = labels(placed.cell, layers.MET3_LABEL)
    if label not in found:
        raise ComparatorError(f"{placed.cell.name} has no strap {label}")
    return placed.box(*shape_at(placed.cell, layers.MET3, *found[label]))


# THE COMPARATOR

def comparator(layout, sizes, gate_sizes, name="comparator"):
    top = layout.create_cell(name)
    drawn = draw_rows(layout, sizes)

    # ROWS
    # The pair and the tail stand on the axis. Each latch row is side A's half at -x and its mirror at +x.
    rows, y = {}, 0.0
    for cell_name in ROWS:
        cell = drawn[cell_name][0]
        x0, y0, x1, y1 = layer_box(cell, layers.TAP)
        if cell_name in HALVES:
            left = place(top, cell, kdb.Trans.R0, grid(-AXIS_GAP / 2 - x1), grid(y - y0))
            right = place(top, cell, kdb.Trans.M90, grid(AXIS_GAP / 2 + x1), grid(y - y0))
        else:
            left = right = place(top, cell, kdb.Trans.R0, -grid((x0 + x1) / 2), grid(y - y0))
        rows[cell_name] = (left, right)
        y = left.ring()[3] + ROW_GAP
    analog_top = y - ROW_GAP

    # GATES
    # Side B's gates stand as drawn. The lower tier's first gate has its A strap on side B's output line,
    # and the upper tier starts at the axis.
    cells = {}
    for gate, _ in TIERS[0] + TIERS[1]:
        if gate not in cells:
            if gate not in gate_sizes:
                raise ComparatorError(f"no sizes for the gate {gate}")
            cells[gate], _, _ = GATES[gate](layout, gate, **gate_sizes[gate])
    tiers, bottom = [], grid(analog_top + DIGITAL_GAP)
    for k, tier in enumerate(TIERS):
        placed, x_edge = [], AXIS_GAP / 2 - GATE_GAP
        for j, (gate, nets) in enumerate(tier):
            cell = cells[gate]
            x0, y0, _, _ = layer_box(cell, layers.TAP)
            if k == 0 and j == 0:
                dx = grid(OUT_X - labels(cell, layers.MET3_LABEL)["A"][0])
            else:
                dx = grid(x_edge + GATE_GAP - x0)
            dy = grid(bottom - y0)
            right = place(top, cell, kdb.Trans.R0, dx, dy)
            left = place(top, cell, kdb.Trans.M90, -dx, dy)
            placed.append((left, right, nets))
            x_edge = right.ring()[2]
        tiers.append(placed)
        bottom = grid(max(right.ring()[3] for _, right, _ in placed) + GATE_GAP)

    # LINES OVER THE ROWS
    # Both lines of a pair span the tracks of both, so the halves differ only in where each via2 sits.
    ends = {}
    for x, nets, landings in LINES:
        spans = []
        for sign, side in ((-1, 0), (1, 1)):
            for row_name, pair in landings:
                y_track = reach(top, rows[row_name][side], pair[side], sign * x)
                via(top, layers.MET2, layers.MET3, sign * x, y_track)
                spans.append(y_track)
        ends[nets] = (min(spans), max(spans))
    outputs_end = min(strap(placed, "A")[1] for placed in tiers[0][0][:2])
    for x, nets, _ in LINES:
        low, high = ends[nets]
        if nets == ("OUTN", "OUTP"):
            high = outputs_end
        for sign in (-1, 1):
            vbar(top, layers.MET3, sign * x, low, high)

    # Each side's latch gates take the other side's output over a met4 jumper in the gap above the NMOS latch.
    gap_middle = grid((rows["cmp_nlatch"][0].ring()[3] + rows["cmp_platch"][0].ring()[1]) / 2)
    for net, y_jumper, sign in (("OUTP", gap_middle - PITCH / 2, 1), ("OUTN", gap_middle + PITCH / 2, -1)):
        via(top, layers.MET3, layers.MET4, sign * OUT_X, y_jumper)
        via(top, layers.MET3, layers.MET4, -sign * GATE_X, y_jumper)
        hbar(top, layers.MET4, -OUT_X, OUT_X, y_jumper)

    # LATCH on the axis, onto the tail's gate track and both reset rows' gate tracks
    latch_low = reach(top, rows["cmp_tail"][0], "LATCH", 0)
    via(top, layers.MET2, layers.MET3, 0, latch_low)
    left, right = rows["cmp_reset"]
    reach(top, left, "LATCH", 0)
    via(top, layers.MET2, layers.MET3, 0, reach(top, right, "LATCH", 0))

    # GATE NETS
    # met4 tracks land on the straps with via3. A net between the tiers lengthens its straps on met3 into
    # the channel. The two crossed nets span the same width, so the halves differ only in where their
    # via3 cuts sit.
    pins = {}
    for k, tier in enumerate(tiers):
        for left, right, nets in tier:
            for label, net in nets.items():
                for placed, side_net in ((right, net), (left, SIDE_A.get(net, net))):
                    pins.setdefault(side_net, []).append((k, strap(placed, label)))
    straps = [[b for found in pins.values() for k, b in found if k == tier] for tier in (0, 1)]
    middles = [grid((max(b[1] for b in found) + min(b[3] for b in found)) / 2) for found in straps]
    rings = [[placed.ring() for left, right, _ in tier for placed in (left, right)] for tier in tiers]
    channel = grid((max(b[3] for b in rings[0]) + min(b[1] for b in rings[1])) / 2)
    levels = {"lower": middles[0], "channel": channel, "Q": middles[1] - PITCH / 2, "QB": middles[1] + PITCH / 2}
    crossing = max(abs((b[0] + b[2]) / 2) for net in CROSSED for _, b in pins[net])
    for net, route in ROUTES.items():
        y_net = levels[net] if net in CROSSED else levels[route]
        xs = []
        for k, (x0, y0, x1, y1) in pins[net]:
            x = grid((x0 + x1) / 2)
            if route == "channel":
                vbar(top, layers.MET3, x, y1 - LINE / 2 if k == 0 else y0 + LINE / 2, y_net)
            via(top, layers.MET3, layers.MET4, x, y_net)
            xs.append(x)
        if net in CROSSED:
            hbar(top, layers.MET4, -crossing, crossing, y_net)
        else:
            hbar(top, layers.MET4, min(xs), max(xs), y_net)

    # SUPPLIES OF THE GATES
    # The NMOS rings' bottom sides of a tier line up, and so do the lower tier's PMOS rings' top sides.
    edges = []
    for tier in rings:
        left_end, right_end = min(b[0] for b in tier), max(b[2] for b in tier)
        vss_y = tier[0][1]
        box(top, layers.MET1, left_end, vss_y, right_end, vss_y + RING)
        edges.append((left_end, right_end, vss_y))
    lower_top = rings[0][0][3]
    box(top, layers.MET1, edges[0][0], lower_top - RING, edges[0][1], lower_top)

    # OUTER RINGS
    n_ring, edge = outer_rings(layout, top, name, MARGIN)

    def to_n_ring(x_side, y):
        """met1 from a ring's outer edge at x_side out to the n ring's side."""
        if x_side < 0:
            box(top, layers.MET1, n_ring[0], y - STRAP / 2, x_side + RING, y + STRAP / 2)
        else:
            box(top, layers.MET1, x_side - RING, y - STRAP / 2, n_ring[2], y + STRAP / 2)

    def to_p_ring(x_from, y):
        """A met2 bridge from met1 at (x_from, y) over the n ring onto the p ring's side."""
        x_to = edge[2] - RING / 2 if x_from > 0 else edge[0] + RING / 2
        via(top, layers.MET1, layers.MET2, x_from, y, 0.32)
        via(top, layers.MET1, layers.MET2, x_to, y, 0.32)
        hbar(top, layers.MET2, x_from, x_to, y, 0.32)

    # VSS rows cross the n ring to the p ring, and VDD rows reach the n ring on met1.
    x0, y0, x1, y1 = rows["cmp_pair"][0].ring()
    for x in (x0 + RING / 2, x1 - RING / 2):
        to_p_ring(x, grid((y0 + y1) / 2))
    _, _, _, pair_top = rows["cmp_pair"][0].ring()
    tx0, tail_bottom, tx1, _ = rows["cmp_tail"][0].ring()
    x_strap = grid((tx1 - tx0) / 2 - RING - STRAP)
    for sign in (-1, 1):
        box(top, layers.MET1, sign * x_strap - STRAP / 2, pair_top - RING, sign * x_strap + STRAP / 2,
            tail_bottom + RING)
    for placed in rows["cmp_nlatch"]:
        x0, y0, x1, y1 = placed.ring()
        to_p_ring(x0 + RING / 2 if x0 < 0 else x1 - RING / 2, grid((y0 + y1) / 2))
    for cell_name in ("cmp_platch", "cmp_reset"):
        for placed in rows[cell_name]:
            x0, y0, x1, y1 = placed.ring()
            to_n_ring(x0 if x0 < 0 else x1, grid((y0 + y1) / 2))
    for left_end, right_end, vss_y in edges:
        for x in (left_end + RING / 2, right_end - RING / 2):
            to_p_ring(x, grid(vss_y + RING / 2))
    for x in edges[0][:2]:
        to_n_ring(x, grid(lower_top - RING / 2))
    for x0, _, x1, y1 in rings[1]:
        x = grid((x0 + x1) / 2)
        box(top, layers.MET1, x - STRAP / 2, y1 - RING, x + STRAP / 2, n_ring[3])

    # PINS
    # Inputs on the bottom edge, LATCH and the outputs on the top edge
    outputs = {"BIT": strap(tiers[1][-1][1], "Y"), "BITB": strap(tiers[1][-1][0], "Y")}
    top.flatten(True)
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype in (5, 16):
            top.shapes(index).clear()
    inputs_top = ends[("INP", "INN")][1]
    for sign, net in ((-1, "INP"), (1, "INN")):
        x = sign * INPUT_X
        box(top, layers.MET3, x - LINE / 2, edge[1], x + LINE / 2, inputs_top)
        pin(top, layers.MET3, net, x - LINE / 2, edge[1], x + LINE / 2, edge[1] + 1.0)
    box(top, layers.MET3, -LINE / 2, latch_low, LINE / 2, edge[3])
    pin(top, layers.MET3, "LATCH", -LINE / 2, edge[3] - 1.0, LINE / 2, edge[3])
    for net, (x0, _, x1, y1) in outputs.items():
        box(top, layers.MET3, x0, y1 - LINE, x1, edge[3])
        pin(top, layers.MET3, net, x0, edge[3] - 1.0, x1, edge[3])
    pin(top, layers.MET1, "VDD", n_ring[0], n_ring[1], n_ring[2], n_ring[1] + RING)
    pin(top, layers.MET1, "VSS", edge[0], edge[1], edge[2], edge[1] + RING)
    floorplan = {"edge": edge, "analog": (0.0, analog_top),
                 "gates": (edges[0][2], max(b[3] for b in rings[1]))}
    return top, floorplan


def main():
    parser = argparse.ArgumentParser(description="Write the GDS of the comparator from its sizes and the gates'.")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--gate-sizes", default=str(GATE_SIZES))
    args = parser.parse_args()
    try:
        sizes = read_sizes(args.sizes)
        gate_sizes = read_gate_sizes(args.gate_sizes)
        layout = new_layout()
        cell, _ = comparator(layout, sizes, gate_sizes)
    except (ComparatorError, FloorplanError, SizeError, MosError, RingError) as error:
        sys.exit(f"comparator: {error}")
    write_block(layout, cell, args.out)


if __name__ == "__main__":
    main()
