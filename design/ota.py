import argparse
import math
import sys
from pathlib import Path

import klayout.db as kdb

from design.floorplan import (LINE, FloorplanError, grid, hbar, labels, landing, layer_box, outer_rings, place,
                              shape_at, um, vbar, write_block)
from mosaic import layers
from mosaic.capmat import UNIT, CapmatError, capmat
from mosaic.geometry import box, new_layout, pin, snap, via
from mosaic.guardring import WIDTH as RING, RingError
from mosaic.inputs import triples
from mosaic.mos import MosError, cgpair, check_dimension, check_model, check_read, inpair, mirror
from mosaic.plan import PLAN, PlanError, check_rows, read_plan_and_sides
from mosaic.tgate import tgate

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "design" / "ota_sizes.txt"

# CMFB switch, as in xschem/tgate_cm.sch
SWITCH = {"wn": 1.1, "wp": 1.0, "ln": 0.15, "lp": 0.35}

# Rows from the top edge down. The input pair is flipped so that its gates face the top edge.
ROWS = ("ota_pair", "ota_pmirror", "ota_pweak", "ota_pcas", "ota_ncas", "ota_fold", "ota_nweak", "ota_nbias")
FLIPPED = {"ota_pair"}

# Net of every track of every row, as the schematic wires the cells
NETS = {
    "ota_pair": {"S": "tail", "DA": "foldn", "DB": "foldp", "GA": "INP", "GB": "INN", "B": "tail"},
    "ota_pmirror": {"S": "VDD", "D1": "vbp", "D2": "tail", "D3": "topp", "D4": "topn", "D5": "vbn2", "G": "vbp",
                    "B": "VDD"},
    "ota_pweak": {"S": "VDD", "D1": "vbp2", "D2": "vbp2", "G": "vbp2", "B": "VDD"},
    "ota_pcas": {"SA": "topn", "SB": "topp", "DA": "OUTN", "DB": "OUTP", "G": "vbp2", "B": "VDD"},
    "ota_ncas": {"SA": "foldn", "SB": "foldp", "DA": "OUTN", "DB": "OUTP", "G": "vbn2", "B": "VSS"},
    "ota_fold": {"S": "VSS", "D1": "foldn", "D2": "foldp", "G": "ctrl", "B": "VSS"},
    "ota_nweak": {"S": "VSS", "D1": "vbn2", "D2": "vbp2", "G": "vbn2", "B": "VSS"},
    "ota_nbias": {"S": "VSS", "D1": "IBIAS", "D2": "vbp", "G": "IBIAS", "B": "VSS"},
}

# CMFB switches: (row of switches, position from the axis, side, A net, Y net). Row U takes PH2, row L PH1.
SWITCHES = {
    "xsp3": ("U", 0, "p", "csp_bottom", "OUTP"), "xsp4": ("U", 1, "p", "csp_top", "ctrl"),
    "xsn3": ("U", 0, "n", "csn_bottom", "OUTN"), "xsn4": ("U", 1, "n", "csn_top", "ctrl"),
    "xsp1": ("L", 0, "p", "csp_bottom", "VCM"), "xsp2": ("L", 1, "p", "csp_top", "IBIAS"),
    "xsn1": ("L", 0, "n", "csn_bottom", "VCM"), "xsn2": ("L", 1, "n", "csn_top", "IBIAS"),
}
CLOCKS = {"U": ("PH2", "PH2B"), "L": ("PH1", "PH1B")}

# FLOOR PLAN, um
ROW_GAP = 2.0                 # tap to tap between rows, clear of nwell.2a between wells of other nets
PITCH = 0.8                   # met4 tracks of a channel
SWITCH_EDGE = 10.0            # axis to the inner switches, clear of the lines and drops
SWITCH_PITCH = 6.0
SWITCH_GAP = 2.0              # between the two rows of switches
CHANNEL_GAP = 1.0             # ring to the nearest track of a channel
MARGIN = 1.6                  # content to the outer ring, so the row wells clear the ring's well
STRAP = 0.4                   # met1 straps between rings

# LINES
OUT_X = 2.4
INPUT_X = 8.4
# Each line is a met3 wire at +x and its mirror image at -x, landing on the tracks of the rows it names.
# A line may carry a pair of nets, the n side at -x and the p side at +x.
LINES = [
    (1.2, ("foldn", "foldp"), [("ota_pair", ("DA", "DB")), ("ota_ncas", ("SA", "SB")), ("ota_fold", ("D1", "D2"))]),
    (1.2, ("ctrl", "ctrl"), [("ota_fold", ("G", "G"))]),
    (OUT_X, ("OUTN", "OUTP"), [("ota_pcas", ("DA", "DB")), ("ota_ncas", ("DA", "DB"))]),
    (3.6, ("vbn2", "vbn2"), [("ota_pmirror", ("D5", "D5")), ("ota_ncas", ("G", "G")), ("ota_nweak", ("G", "G")),
                             ("ota_nweak", ("D1", "D1"))]),
    (4.8, ("topn", "topp"), [("ota_pmirror", ("D4", "D3")), ("ota_pcas", ("SA", "SB"))]),
    (6.0, ("vbp2", "vbp2"), [("ota_pweak", ("D2", "D2")), ("ota_pweak", ("D1", "D1")), ("ota_pweak", ("G", "G")),
                             ("ota_pcas", ("G", "G")), ("ota_nweak", ("D2", "D2"))]),
    (7.2, ("tail", "tail"), [("ota_pair", ("S", "S")), ("ota_pmirror", ("D2", "D2"))]),
    (7.2, ("IBIAS", "IBIAS"), [("ota_nbias", ("D1", "D1")), ("ota_nbias", ("G", "G"))]),
    (INPUT_X, ("INP", "INN"), [("ota_pair", ("GA", "GB"))]),
    (8.4, ("vbp", "vbp"), [("ota_pmirror", ("D1", "D1")), ("ota_pmirror", ("G", "G")), ("ota_nbias", ("D2", "D2"))]),
]
CTRL_JOG = (1.2, 6.0)         # ctrl leaves the rows at 1.2 um and enters the CMFB at 6.0 um

# Drops of the CMFB into the capacitor matrix, p side at +x: (x, p net, n net, p join, n join)
DROPS = [
    (OUT_X, "OUTP", "OUTN", "CCP_B", "CCN_B"),
    (3.6, "csp_top", "csn_top", "CSP_T", "CSN_T"),
    (4.8, "csp_bottom", "csn_bottom", "CSP_B", "CSN_B"),
    (6.0, "ctrl", "ctrl", "CCP_T", "CCN_T"),
]
IBIAS_X = 7.2
UPPER_TRACKS = ("OUTP", "ctrl", "csp_top", "csp_bottom")       # channel above row U, from the top
LOWER_TRACKS = ("VCM", "IBIAS", "csp_bottom", "csp_top")       # channel below row L, from the top
N_NET = {"OUTP": "OUTN", "csp_top": "csn_top", "csp_bottom": "csn_bottom"}


class OtaError(ValueError):
    pass


# SIZES

def read_sizes(path=SIZES):
    """{cell: {key: value}} from the file that the sizing script writes."""
    sizes, lines = {}, {}
    for number, _, (cell, key, value) in triples(path, "sizes file", "'cell key value'", OtaError):
        entry = sizes.setdefault(cell, {})
        if key in entry:
            raise OtaError(f"{path}:{number}: {cell} {key} listed twice")
        lines[(cell, key)] = f"{path}:{number}"
        if key != "model":
            try:
                value = float(value)
            except ValueError:
                raise OtaError(f"{path}:{number}: {cell} {key} is not a number: {value!r}") from None
        if key not in ("model", "w", "l") and not whole(value):
            raise OtaError(f"{path}:{number}: {cell} {key} must be a positive whole number, got {value:g}")
        entry[key] = value
    missing = [cell for cell in ROWS if cell not in sizes]
    if missing:
        raise OtaError(f"{path}: no sizes for {', '.join(missing)}")
    for cell in ROWS:
        entry = sizes[cell]
        for key in ("model", "w", "l"):
            if key not in entry:
                raise OtaError(f"{path}: {cell} has no {key}")
        check_read(lines[(cell, "model")], cell, OtaError, check_model, entry["model"])
        for key in ("w", "l"):
            check_read(lines[(cell, key)], f"{cell} {key}", OtaError, check_dimension, entry["model"], key.upper(),
                       entry[key])
    return sizes


def whole(value):
    return math.isfinite(value) and value == int(value) and value >= 1


def count(entry, cell, key):
    value = entry.get(key)
    if value is None:
        raise OtaError(f"sizes: {cell} has no {key}")
    if not whole(value):
        raise OtaError(f"sizes: {cell} {key} must be a positive whole number, got {value:g}")
    return int(value)


def draw_row(layout, cell, entry):
    """The row of one cell of the schematic, drawn from its sizes, with the dummies that the schematic holds."""
    for key in ("model", "w", "l"):
        if key not in entry:
            raise OtaError(f"sizes: {cell} has no {key}")
    model, w, l = entry["model"], entry["w"], entry["l"]
    if cell == "ota_pair":
        drawn, row = inpair(layout, cell, model, w, l, count(entry, cell, "m"), ring=True)
    elif cell in ("ota_ncas", "ota_pcas"):
        drawn, row = cgpair(layout, cell, model, w, l, count(entry, cell, "m"), ring=True)
    else:
        fingers = count(entry, cell, "fingers")
        branches = sorted(int(key[1:]) for key in entry if key[0] == "m" and key[1:].isdigit())
        if branches != list(range(1, len(branches) + 1)) or len(branches) < 2:
            raise OtaError(f"sizes: {cell} must list branches m1, m2 and so on")
        counts = []
        for k in branches:
            fingers_of_branch = count(entry, cell, f"m{k}")
            if fingers_of_branch % fingers:
                raise OtaError(f"sizes: {cell} m{k} = {fingers_of_branch} is not a whole number of "
                               f"{fingers}-finger units")
            counts.append(fingers_of_branch // fingers)
        drawn, row = mirror(layout, cell, model, w, l, tuple(counts), fingers=fingers, ring=True)
    dummies = sum(count(entry, cell, key) for key in entry if key.startswith("dummies"))
    if row.order.count(None) != dummies:
        raise OtaError(f"{cell}: the row holds {row.order.count(None)} dummy fingers, the sizes "
                       f"{dummies}")
    return drawn, row


# DRAWING HELPERS

def join_stack(cell, x, y, metal):
    """A met4 drop onto a matrix join: via3 onto a met3 join, and via2 below it onto a met2 join."""
    via(cell, layers.MET3, layers.MET4, x, y)
    if metal == layers.MET2:
        via(cell, layers.MET2, layers.MET3, x, y)
        # met3 of the pad long enough for its area rule, kept to the join's height between the VSS joins
        box(cell, layers.MET3, x - 0.35, y - 0.2, x + 0.35, y + 0.2)


# THE OTA

def ota(layout, sizes, plan, sides, name="ota", plan_path=PLAN):
    top = layout.create_cell(name)

    # ROWS
    rows, y = {}, 0.0
    for cell_name in ROWS:
        drawn, _ = draw_row(layout, cell_name, sizes[cell_name])
        x0, y0, x1, y1 = layer_box(drawn, layers.TAP)
        centre = grid((x0 + x1) / 2)
        if cell_name in FLIPPED:
            placed = place(top, drawn, kdb.Trans.M0, -centre, grid(y + y0))
        else:
            placed = place(top, drawn, kdb.Trans.R0, -centre, grid(y - y1))
        rows[cell_name] = placed
        y = placed.ring()[1] - ROW_GAP

    def track(row, label):
        placed = rows[row]
        found = labels(placed.cell, layers.MET2_LABEL)
        if label not in found:
            raise OtaError(f"{row} has no track {label}")
        return placed.point(*found[label])[1]

    def reach_track(row, label, x):
        """Lengthen a track of a narrow row out to a line beyond its end, over the row's ring."""
        placed = rows[row]
        x_label, y_label = labels(placed.cell, layers.MET2_LABEL)[label]
        x0, y0, x1, y1 = placed.box(*shape_at(placed.cell, layers.MET2, x_label, y_label))
        if x0 + LINE / 2 <= x <= x1 - LINE / 2:
            return
        end = x0 if x < x0 else x1
        box(top, layers.MET2, min(end, x - LINE / 2), y0, max(end, x + LINE / 2), y1)

    # LINES OVER THE ROWS
    # Both lines of a pair span the tracks of both, so the two halves stay mirror images where the
    # nets of a pair land on neighbouring tracks.
    lowest = {}
    for x, nets, landings in LINES:
        spans = []
        for sign, side in ((-1, 0), (1, 1)):
            ys = []
            for row, pair in landings:
                y_track = track(row, pair[side])
                reach_track(row, pair[side], sign * x)
                via(top, layers.MET2, layers.MET3, sign * x, y_track)
                ys.append(y_track)
            if nets[side] in ("INP", "INN"):
                ys.append(rows["ota_pair"].ring()[3])
            spans += ys
        for sign, side in ((-1, 0), (1, 1)):
            vbar(top, layers.MET3, sign * x, min(spans), max(spans))
            lowest[(nets[side], sign)] = min(spans)

    # Every source track on the body joins the ring at both ends.
    for row in ROWS:
        placed = rows[row]
        if "S" not in NETS[row] or NETS[row]["S"] != NETS[row]["B"]:
            continue
        y_track = track(row, "S")
        left, _, right, _ = placed.ring()
        for x in (left + RING / 2, right - RING / 2):
            via(top, layers.MET1, layers.MET2, x, y_track, 0.32)
        hbar(top, layers.MET2, left + RING / 2, right - RING / 2, y_track, 0.32)

    # CMFB SWITCHES
    switch, _, _ = tgate(layout, "tgate_cm", **SWITCH)
    straps = labels(switch, layers.MET3_LABEL)
    a_strap = shape_at(switch, layers.MET3, *straps["A"])
    y_strap = shape_at(switch, layers.MET3, *straps["Y"])
    clock_labels = labels(switch, layers.MET2_LABEL)
    sx0, sy0, _, sy1 = layer_box(switch, layers.TAP)          # NMOS ring's bottom side, PMOS ring's top side

    jog_y = grid(rows["ota_nbias"].ring()[1] - CHANNEL_GAP)
    upper_y = {net: grid(jog_y - (k + 1) * PITCH) for k, net in enumerate(UPPER_TRACKS)}
    u_top = grid(min(upper_y.values()) - CHANNEL_GAP)
    u_origin = grid(u_top - sy1)
    l_top = grid(u_origin + sy0 - SWITCH_GAP)
    l_origin = grid(l_top - sy1)
    lower_first = grid(l_origin + sy0 - CHANNEL_GAP)
    lower_y = {net: grid(lower_first - k * PITCH) for k, net in enumerate(LOWER_TRACKS)}
    origin_y = {"U": u_origin, "L": l_origin}

    switches = {}
    for name_, (row, k, side, a_net, y_net) in SWITCHES.items():
        x = grid(SWITCH_EDGE - sx0 + k * SWITCH_PITCH)
        if side == "p":
            switches[name_] = place(top, switch, kdb.Trans.R0, x, origin_y[row])
        else:
            switches[name_] = place(top, switch, kdb.Trans.M90, -x, origin_y[row])

    # ctrl jogs out of the rows' line onto the drop's
    for sign in (-1, 1):
        x_from, x_to = sign * CTRL_JOG[0], sign * CTRL_JOG[1]
        vbar(top, layers.MET3, x_from, lowest[("ctrl", sign)], jog_y)
        via(top, layers.MET3, layers.MET4, x_from, jog_y)
        via(top, layers.MET3, layers.MET4, x_to, jog_y)
        hbar(top, layers.MET4, x_from, x_to, jog_y)

    # Stubs rise from row U's straps into the upper channel and fall from row L's into the lower one.
    ends = {}
    for name_, (row, k, side, a_net, y_net) in SWITCHES.items():
        placed = switches[name_]
        for net, strap in ((a_net, a_strap), (y_net, y_strap)):
            x0, y0, x1, y1 = placed.box(*strap)
            x = grid((x0 + x1) / 2)
            key = net if side == "p" or net not in N_NET.values() else next(p for p, n in N_NET.items() if n == net)
            if row == "U":
                y_track = upper_y[key]
                vbar(top, layers.MET3, x, y1 - LINE / 2, y_track)
            else:
                y_track = lower_y[key]
                vbar(top, layers.MET3, x, y0 + LINE / 2, y_track)
            via(top, layers.MET3, layers.MET4, x, y_track)
            ends.setdefault((row, key, side), []).append(x)

    # CAPACITOR MATRIX
    # Turned by 180 degrees, so its joins face the switches and its p half lies at +x.
    check_rows(plan_path, plan, sides, "capmat_cm")
    matrix, _ = capmat(layout, "capmat_cm", plan["capmat_cm"], unit=sides.get("capmat_cm", UNIT))
    my0, my1 = um(matrix.bbox().bottom), um(matrix.bbox().top)
    transition = grid(min(lower_y.values()) - CHANNEL_GAP)
    matrix_top = grid(transition - 0.6)
    placed_matrix = place(top, matrix, kdb.Trans.R180, 0, grid(matrix_top + my0))
    joins = {}
    for layer in (layers.MET2_LABEL, layers.MET3_LABEL):
        metal = layers.MET2 if layer == layers.MET2_LABEL else layers.MET3
        for text, (x, y) in labels(matrix, layer).items():
            joins[text] = (placed_matrix.point(x, y)[1], metal)

    # DROPS, TRACKS AND PINS OF THE CMFB
    for x, p_net, n_net, p_join, n_join in DROPS:
        for sign, net, join in ((1, p_net, p_join), (-1, n_net, n_join)):
            key = p_net
            if net in ("OUTP", "OUTN"):
                start = lowest[(net, sign)]
            elif net == "ctrl":
                start = jog_y
            else:
                start = upper_y[key]
            y_join, metal = landing(placed_matrix, join, sign * x, net)
            vbar(top, layers.MET3, sign * x, start, transition)
            via(top, layers.MET3, layers.MET4, sign * x, transition)
            vbar(top, layers.MET4, sign * x, transition, y_join)
            join_stack(top, sign * x, y_join, metal)
            for row, table in (("U", upper_y), ("L", lower_y)):
                if key in table and (row, key, "p") in ends:
                    via(top, layers.MET3, layers.MET4, sign * x, table[key])
                    far = max(ends[(row, key, "p" if sign > 0 else "n")], key=abs)
                    hbar(top, layers.MET4, sign * x, far, table[key])
    for sign in (-1, 1):
        side = "p" if sign > 0 else "n"
        vbar(top, layers.MET3, sign * IBIAS_X, lowest[("IBIAS", sign)], lower_y["IBIAS"])
        via(top, layers.MET3, layers.MET4, sign * IBIAS_X, lower_y["IBIAS"])
        hbar(top, layers.MET4, sign * IBIAS_X, max(ends[("L", "IBIAS", side)], key=abs), lower_y["IBIAS"])
    vcm = ends[("L", "VCM", "p")] + ends[("L", "VCM", "n")]
    hbar(top, layers.MET4, min(vcm), max(vcm), lower_y["VCM"])

    # CLOCKS
    clock_lines = {}
    for row, (clock, clock_bar) in CLOCKS.items():
        members = [switches[name_] for name_, entry in SWITCHES.items() if entry[0] == row]
        for net, label in ((clock, "CLK"), (clock_bar, "CLKB")):
            x, y = clock_labels[label]
            spans = [member.box(*shape_at(switch, layers.MET2, x, y)) for member in members]
            y_track = members[0].point(x, y)[1]
            clock_lines[net] = (y_track, max(b[2] for b in spans))

    # SUPPLY STRAPS OF THE SWITCHES
    switch_rails = {}
    for row in CLOCKS:
        members = [switches[name_] for name_, entry in SWITCHES.items() if entry[0] == row]
        rings = [member.ring() for member in members]
        left, right = min(b[0] for b in rings), max(b[2] for b in rings)
        bottom = rings[0][1]
        top_side = rings[0][3]
        box(top, layers.MET1, left, bottom, right, bottom + RING)
        box(top, layers.MET1, left, top_side - RING, right, top_side)
        switch_rails[row] = (bottom + RING / 2, top_side - RING / 2)

    # SUPPLY STRAPS OF THE ROWS
    def strap_between(upper, lower, x):
        _, upper_bottom, _, _ = rows[upper].ring()
        _, _, _, lower_top = rows[lower].ring()
        for sign in (-1, 1):
            box(top, layers.MET1, sign * x - STRAP / 2, lower_top - RING, sign * x + STRAP / 2, upper_bottom + RING)

    def half_width(row):
        x0, _, x1, _ = rows[row].ring()
        return (x1 - x0) / 2

    for upper, lower in (("ota_pmirror", "ota_pweak"), ("ota_pweak", "ota_pcas"), ("ota_ncas", "ota_fold"),
                         ("ota_fold", "ota_nweak"), ("ota_nweak", "ota_nbias")):
        narrow = min(half_width(upper), half_width(lower))
        strap_between(upper, lower, grid(narrow - RING - STRAP))

    # OUTER RINGS
    n_ring, edge = outer_rings(layout, top, name, MARGIN)
    p_left, p_right, p_bottom = edge[0] + RING / 2, edge[2] - RING / 2, edge[1] + RING / 2

    def to_n_ring(x0, x1, y, width):
        """met1 from the left and right sides of a ring from x0 to x1 out to the n ring's sides."""
        box(top, layers.MET1, n_ring[0], y - width / 2, x0 + RING, y + width / 2)
        box(top, layers.MET1, x1 - RING, y - width / 2, n_ring[2], y + width / 2)

    def to_p_ring(x_from, y, sign):
        """A met2 bridge from met1 at (x_from, y) over the n ring onto the p ring's side."""
        x_to = p_right if sign > 0 else p_left
        via(top, layers.MET1, layers.MET2, x_from, y, 0.32)
        via(top, layers.MET1, layers.MET2, x_to, y, 0.32)
        hbar(top, layers.MET2, x_from, x_to, y, 0.32)

    # VDD rows and switches to the n ring, VSS ones over it to the p ring
    for row in ("ota_pmirror", "ota_pweak"):
        x0, y0, x1, y1 = rows[row].ring()
        to_n_ring(x0, x1, grid((y0 + y1) / 2), STRAP)
    # The fold row's source track already reaches its ring, so the bridge continues it.
    x0, y0, x1, y1 = rows["ota_fold"].ring()
    to_p_ring(x0 + RING / 2, track("ota_fold", "S"), -1)
    to_p_ring(x1 - RING / 2, track("ota_fold", "S"), 1)
    for row, (vss_y, vdd_y) in switch_rails.items():
        members = [switches[name_].ring() for name_, entry in SWITCHES.items() if entry[0] == row]
        left, right = min(b[0] for b in members), max(b[2] for b in members)
        to_n_ring(left, right, vdd_y, RING)
        for sign, x_end in ((-1, left), (1, right)):
            x_from = grid(sign * (abs(x_end) + 3.0))
            hbar(top, layers.MET1, x_end, x_from, vss_y, RING)
            to_p_ring(x_from, vss_y, sign)
    vss_bus = labels(matrix, layers.MET1_LABEL)["VSS"][0]
    bottom_end = placed_matrix.point(0, my1)[1]
    y_bridge = n_ring[1] + RING + 1.0
    for sign in (-1, 1):
        x = sign * abs(vss_bus)
        vbar(top, layers.MET1, x, bottom_end, y_bridge)
        via(top, layers.MET1, layers.MET2, x, y_bridge, 0.32)
        via(top, layers.MET1, layers.MET2, x, p_bottom, 0.32)
        vbar(top, layers.MET2, x, y_bridge, p_bottom, 0.32)

    # PINS
    # Inputs on the top edge, outputs and references on the sides, clocks on the left side.
    pair_top, rows_bottom = rows["ota_pair"].ring()[3], rows["ota_nbias"].ring()[1]
    top.flatten(True)
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype in (5, 16):
            top.shapes(index).clear()
    for sign, net in ((-1, "INP"), (1, "INN")):
        x = sign * INPUT_X
        box(top, layers.MET3, x - LINE / 2, pair_top, x + LINE / 2, edge[3])
        pin(top, layers.MET3, net, x - LINE / 2, edge[3] - 1.0, x + LINE / 2, edge[3])
    for net, y_track, sign in (("OUTP", upper_y["OUTP"], 1), ("OUTN", upper_y["OUTP"], -1),
                               ("VCM", lower_y["VCM"], 1), ("IBIAS", lower_y["IBIAS"], 1)):
        start = OUT_X * sign if net in ("OUTP", "OUTN") else max(ends[("L", net, "p")], key=abs)
        outer_x = edge[2] if sign > 0 else edge[0]
        hbar(top, layers.MET4, start, outer_x - sign * LINE / 2, y_track)
        if sign > 0:
            pin(top, layers.MET4, net, outer_x - 1.0, y_track - LINE / 2, outer_x, y_track + LINE / 2)
        else:
            pin(top, layers.MET4, net, outer_x, y_track - LINE / 2, outer_x + 1.0, y_track + LINE / 2)
    for net, (y_track, right) in clock_lines.items():
        hbar(top, layers.MET2, edge[0] + LINE / 2, right - LINE / 2, y_track, 0.5)
        pin(top, layers.MET2, net, edge[0], y_track - 0.25, edge[0] + 1.0, y_track + 0.25)
    # The benches set the CMFB's control node, which no DC path sets, by name. A label keeps that name
    # when signoff simulates a planted fault without matching the layout to the schematic.
    x_label = grid((CTRL_JOG[0] + CTRL_JOG[1]) / 2)
    index = layout.layer(*layers.LABEL[layers.MET4])
    top.shapes(index).insert(kdb.Text("ctrl", kdb.Trans(kdb.Point(snap(x_label), snap(jog_y)))))
    pin(top, layers.MET1, "VDD", n_ring[0], n_ring[1], n_ring[2], n_ring[1] + RING)
    pin(top, layers.MET1, "VSS", edge[0], edge[1], edge[2], edge[1] + RING)
    join_ys = [y_join for y_join, _ in joins.values()]
    floorplan = {"rows": (rows_bottom, pair_top),
                 "joins": (min(join_ys) - LINE, max(join_ys) + LINE), "edge": edge}
    return top, floorplan


def main():
    parser = argparse.ArgumentParser(description="Write the GDS of the OTA from its sizes and the capacitor plan.")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--plan", default=str(PLAN))
    args = parser.parse_args()
    try:
        sizes = read_sizes(args.sizes)
        plan, sides = read_plan_and_sides(args.plan)
        layout = new_layout()
        cell, _ = ota(layout, sizes, plan, sides, plan_path=args.plan)
    except (OtaError, FloorplanError, MosError, RingError, CapmatError, PlanError) as error:
        sys.exit(f"ota: {error}")
    write_block(layout, cell, args.out)


if __name__ == "__main__":
    main()
