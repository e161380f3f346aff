import math
from dataclasses import dataclass

from mosaic import layers, rules
from mosaic.geometry import box, centred, cuts, pin, snap_up, via
from mosaic.guardring import MAX_SIDE, guard_ring, implant_of
from mosaic.inputs import cell_name_problem, whole_number

DEVICES = {"nfet_01v8": "n", "pfet_01v8": "p", "nfet_01v8_lvt": "n", "pfet_01v8_lvt": "p"}
LOW_THRESHOLD = {"nfet_01v8_lvt", "pfet_01v8_lvt"}
SHORTEST = {"pfet_01v8_lvt": (rules.POLY_1B, "poly.1b")}     # others: rules.POLY_1A

# LIMITS
SIZE_GRID = 0.01                         # W and L, so every finger is symmetric on the kit grid
MAX_W = 100.0                            # widest and longest bin of the kit's models
MAX_L = 100.0
MAX_FINGERS = 400
MAX_DUMMIES = 4
MAX_LENGTH = MAX_SIDE / 2                # diffusion, so a ring around the row, its own or enclose()'s, always fits

# FINGER PITCH
STRIP = max(rules.LICON_1 + 2 * rules.LICON_11, rules.POLY_7)   # narrowest contacted strip
PAD = 0.32                                   # met1 and met2 pad of a via1
GATE_PITCH = max(rules.LICON_1 + 2 * rules.LICON_8 + rules.POLY_2, PAD + rules.M1_2)

# VERTICAL STACK
LICON_PITCH = rules.LICON_1 + rules.LICON_2
MCON_PITCH = rules.CT_1 + rules.CT_2
STRIP_METAL = rules.CT_1 + 2 * rules.CT_4
GATE_LI = (rules.LICON_1 + 0.08, rules.LICON_1 + 2 * rules.LI_5)   # li.5 holds in y
GATE_POLY_Y = rules.LICON_1 + 2 * rules.LICON_8A
TRACK = 0.5
TRACK_GAP = 0.3
RAIL = 0.4
TAP = rules.LICON_1 + 2 * rules.LICON_7
STRAP_GAP = 0.6                              # diff edge to the body strap
TRACK_END = 0.2                              # track past the diff edge


class MosError(ValueError):
    pass


def on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


def check_model(device):
    if device not in DEVICES:
        raise MosError(f"unknown device {device!r}: one of {', '.join(DEVICES)}")


def check_dimension(device, label, value):
    """A finger width (label "W") or length ("L") in um that the kit takes for the device."""
    check_model(device)
    if label == "W":
        least, most, rule = rules.DIFFTAP_2, MAX_W, "difftap.2"
    elif label == "L":
        least, rule = SHORTEST.get(device, (rules.POLY_1A, "poly.1a"))
        most = MAX_L
    else:
        raise MosError(f"a dimension is W or L, got {label!r}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MosError(f"{label} must be a number of um, got {value!r}")
    if value < least - 1e-9:
        raise MosError(f"{label} = {value} um is below the kit's minimum of {least} um ({rule})")
    if value > most + 1e-9:
        raise MosError(f"{label} = {value} um is above the {most} um that the kit's models cover")
    if not on_grid(value, SIZE_GRID):
        raise MosError(f"{label} = {value} um is not a multiple of {SIZE_GRID} um")


def check_device(device, w, l):
    check_dimension(device, "W", w)
    check_dimension(device, "L", l)


def check_read(where, subject, error, check, *arguments):
    """A check of this module on values read from a file, refused as error with where (file:line) and subject."""
    try:
        check(*arguments)
    except MosError as problem:
        raise error(f"{where}: {subject}: {problem}") from None


def check_count(label, value, least=1, most=MAX_FINGERS):
    if not whole_number(value):
        raise MosError(f"{label} must be a whole number, got {value!r}")
    if not least <= value <= most:
        raise MosError(f"{label} must be from {least} to {most}, got {value}")


def check_fingers(label, value, most):
    check_count(label, value, 2, most)
    if value % 2:
        raise MosError(f"{label} must be even, because two fingers share each drain, got {value}")


def row_length(fingers, l):
    pitch = pitch_for(l)
    return fingers * pitch + round(pitch - l, 6)


def check_length(fingers, l):
    length = row_length(fingers, l)
    if length > MAX_LENGTH + 1e-9:
        raise MosError(f"a row of {fingers} fingers of L = {l} um is {length:.2f} um long, "
                       f"above the {MAX_LENGTH:.0f} um that a row may take")


def check_ring(ring):
    if not isinstance(ring, bool):
        raise MosError(f"ring must be True or False, got {ring!r}")
    return ring


def check_cell_name(layout, name):
    problem = cell_name_problem(layout, name)
    if problem:
        raise MosError(problem)


# FINGER ORDER

def interleave(counts):
    """Unit order, the same read from either end, and the branch split over the two ends.

    A branch with an odd count keeps one unit at the centre. A second odd branch has its odd
    unit split in two halves, one at each end of the row. More odd branches than two can have
    no order in one row with every centroid at the centre.
    """
    odd = sorted((i for i, count in enumerate(counts) if count % 2), key=lambda i: (counts[i], i))
    if len(odd) > 2:
        raise MosError(f"{len(odd)} branches have odd unit counts; one row can centre at most two, "
                       f"so double the counts and halve the unit")
    half = [count // 2 for count in counts]
    total = sum(half)
    placed = [0] * len(counts)
    left = []
    for position in range(total):
        lag = [half[i] * (position + 1) / total - placed[i] for i in range(len(counts))]
        best = max(range(len(counts)), key=lambda i: (lag[i], -i))
        placed[best] += 1
        left.append(best)
    centre = [odd[0]] if odd else []
    ends = odd[1] if len(odd) == 2 else None
    return tuple(left + centre + left[::-1]), ends


def finger_order(labels, counts, fingers, dummies):
    """Label of every finger left to right, None for a dummy.

    A split branch puts half a unit at each end. A half of an odd number of fingers ends on a drain
    strip that none of its own fingers shares, so then the centre branch is split too: its halves go
    inside the outer ones, behind one more dummy, and each odd branch has one such strip at each end.
    """
    units, ends = interleave(counts)
    half = fingers // 2
    if ends is not None and half % 2:
        middle = len(units) // 2
        outer, units = units[middle], units[:middle] + units[middle + 1:]
        pieces = [labels[outer]] * half + [None] + [labels[ends]] * half
    elif ends is not None:
        pieces = [labels[ends]] * half
    else:
        pieces = []
    order = pieces + [labels[i] for i in units for _ in range(fingers)] + pieces[::-1]
    return tuple([None] * dummies + order + [None] * dummies)


def runs(order):
    """First and last finger of every run of device fingers between dummies."""
    found = []
    for i, label in enumerate(order):
        if label is None:
            continue
        if found and found[-1][1] == i - 1:
            found[-1][1] = i
        else:
            found.append([i, i])
    return [tuple(run) for run in found]


def source_nets(order, sources):
    """Source net of every device in the order, from one net for all or a dict with each device's own."""
    labels = [label for label in dict.fromkeys(order) if label is not None]
    if not isinstance(sources, dict):
        return dict.fromkeys(labels, sources)
    missing = [str(label) for label in labels if label not in sources]
    if missing:
        raise MosError(f"no source net for {', '.join(missing)}")
    return {label: sources[label] for label in labels}


def connect(order, sources, drains, gates, body, outer="source"):
    """Net of every diffusion strip and every gate of a row.

    sources is one net for every device or a dict with each device's own. Strips alternate between
    source and drain along each run of device fingers, so a drain strip must touch fingers of one
    device only and a source strip fingers of one source net only. A run that fits either way puts
    outer ("source" or "drain") on its end farther from the centre of the row, or on its first strip
    when both ends are equally far. Strips that no device finger touches go to the source when every
    device has the same one, and to the body when the sources differ.
    """
    if outer not in ("source", "drain"):
        raise MosError(f"outer must be 'source' or 'drain', got {outer!r}")
    found = runs(order)
    if not found:
        raise MosError("the row holds no device")
    sources = source_nets(order, sources)
    nets = set(sources.values())
    strips = [nets.pop() if len(nets) == 1 else body] * (len(order) + 1)
    centre = len(order) / 2
    for first, last in found:
        fitting = []
        for drain_first in (False, True):
            assigned, drain_strips = {}, set()
            for k in range(first, last + 2):
                owners = {order[i] for i in (k - 1, k) if first <= i <= last}
                if ((k - first) % 2 == 0) == drain_first:
                    if len(owners) != 1:
                        break
                    assigned[k] = drains[owners.pop()]
                    drain_strips.add(k)
                else:
                    names = {sources[owner] for owner in owners}
                    if len(names) != 1:
                        break
                    assigned[k] = names.pop()
            else:
                fitting.append((assigned, drain_strips))
        if not fitting:
            raise MosError("no source and drain assignment puts one device on every drain strip "
                           "and one source net on every source strip")
        if len(fitting) == 2:
            end = last + 1 if last + 1 - centre > centre - first else first
            fitting = [entry for entry in fitting if (end in entry[1]) == (outer == "drain")]
        for k, net in fitting[0][0].items():
            strips[k] = net
    gate_nets = tuple(body if label is None else gates[label] for label in order)
    return tuple(strips), gate_nets


@dataclass(frozen=True)
class Row:
    device: str
    w: float
    l: float
    pitch: float
    order: tuple                             # label of every finger, None for a dummy
    strips: tuple                            # net of every diffusion strip, left to right
    gates: tuple                             # net of every gate
    sources: dict                            # source net of every device
    body: str

    def fingers(self, label):
        return [i for i, entry in enumerate(self.order) if entry == label]

    def centroid(self, label):
        """Offset of a device's centroid from the row centre, in fingers."""
        fingers = self.fingers(label)
        if not fingers:
            raise MosError(f"no finger of {label!r} in the row")
        return sum(fingers) / len(fingers) - (len(self.order) - 1) / 2


def pitch_for(l):
    return round(max(l + snap_up(STRIP, SIZE_GRID), snap_up(GATE_PITCH, SIZE_GRID)), 6)


# DRAWING

def body_tap(cell, kind, x0, x1, y):
    """A horizontal tap of the body's type from x0 to x1 centred on y, with a met1 rail."""
    implant, enclosure = implant_of("n" if kind == "p" else "p")
    box(cell, layers.TAP, x0, y - TAP / 2, x1, y + TAP / 2)
    box(cell, implant, x0 - enclosure, y - TAP / 2 - enclosure, x1 + enclosure, y + TAP / 2 + enclosure)
    cuts(cell, layers.LICON, x0, x1, y, rules.LICON_1, LICON_PITCH, rules.LICON_7, vertical=False)
    box(cell, layers.LI, x0 + rules.LICON_7 - rules.LI_5, y - rules.LI_1 / 2,
        x1 - rules.LICON_7 + rules.LI_5, y + rules.LI_1 / 2)
    cuts(cell, layers.MCON, x0, x1, y, rules.CT_1, MCON_PITCH, rules.LICON_7, vertical=False)
    box(cell, layers.MET1, x0, y - RAIL / 2, x1, y + RAIL / 2)


def draw_row(layout, name, row, top_tracks, bottom_tracks, ring=False):
    """Draw a row of fingers with its source and drain tracks above and its gate tracks below.

    The body is tied by taps above and below the row, which the ring option closes into a guard ring.
    """
    kind = DEVICES[row.device]
    cell = layout.create_cell(name)
    w, l, p = row.w, row.l, row.pitch
    strip = round(p - l, 6)
    n = len(row.order)
    x_left, x_right = -strip / 2, n * p + strip / 2

    # DIFFUSION AND GATES
    box(cell, layers.DIFF, x_left, 0, x_right, w)
    implant, enclosure = implant_of(kind)
    box(cell, implant, x_left - enclosure, -enclosure, x_right + enclosure, w + enclosure)
    if row.device in LOW_THRESHOLD:
        e = rules.LVTN_4B
        box(cell, layers.LVTN, x_left - e, -e, x_right + e, w + e)
    li_half = GATE_LI[1] / 2
    strip_li_bottom = rules.LICON_5C - rules.LI_5
    gate_y = -snap_up(max(rules.LICON_14 + rules.LICON_1 / 2,
                          rules.LICON_9 + rules.PSD_5A + rules.LICON_1 / 2,
                          rules.LI_3 + li_half - strip_li_bottom,
                          rules.M1_2 + PAD / 2))
    pad_x = max(l, rules.LICON_1 + 2 * rules.LICON_8)
    for i in range(n):
        x = (i + 0.5) * p
        box(cell, layers.POLY, x - l / 2, gate_y - GATE_POLY_Y / 2, x + l / 2, w + rules.POLY_8)
        centred(cell, layers.POLY, x, gate_y, pad_x, GATE_POLY_Y)
        centred(cell, layers.LICON, x, gate_y, rules.LICON_1, rules.LICON_1)
        centred(cell, layers.LI, x, gate_y, *GATE_LI)
        centred(cell, layers.MCON, x, gate_y, rules.CT_1, rules.CT_1)
    npc_half = rules.LICON_1 / 2 + rules.LICON_15
    box(cell, layers.NPC, 0.5 * p - npc_half, gate_y - npc_half, (n - 0.5) * p + npc_half, gate_y + npc_half)

    # TRACKS
    def track_y(k, top):
        step = k * (TRACK + TRACK_GAP) + TRACK_GAP + TRACK / 2
        return w + step if top else gate_y - PAD / 2 - step
    top_y = {net: track_y(k, True) for k, net in enumerate(top_tracks)}
    bottom_y = {net: track_y(k, False) for k, net in enumerate(bottom_tracks) if net != row.body}
    shield_y = [track_y(k, False) for k, net in enumerate(bottom_tracks) if net == row.body]
    rail_top = track_y(len(top_tracks) - 1, True) + TRACK / 2 + TRACK_GAP + RAIL / 2
    rail_bottom = (track_y(len(bottom_tracks) - 1, False) if bottom_tracks else gate_y - PAD / 2) \
        - TRACK / 2 - TRACK_GAP - RAIL / 2
    for net, y in list(top_y.items()) + list(bottom_y.items()):
        pin(cell, layers.MET2, net, x_left - TRACK_END, y - TRACK / 2, x_right + TRACK_END, y + TRACK / 2)
    for y in shield_y:
        box(cell, layers.MET2, x_left - TRACK_END, y - TRACK / 2, x_right + TRACK_END, y + TRACK / 2)

    # SOURCE AND DRAIN STRIPS
    for k, net in enumerate(row.strips):
        x = k * p
        cuts(cell, layers.LICON, 0, w, x, rules.LICON_1, LICON_PITCH, rules.LICON_5C, vertical=True)
        box(cell, layers.LI, x - rules.LI_1 / 2, strip_li_bottom, x + rules.LI_1 / 2, w - strip_li_bottom)
        first, _ = cuts(cell, layers.MCON, 0, w, x, rules.CT_1, MCON_PITCH, rules.LICON_5C, vertical=True)
        # A strip on the body rises to the top rail and crosses every track below it.
        y = rail_top if net == row.body else top_y[net]
        box(cell, layers.MET1, x - STRIP_METAL / 2, first - rules.CT_1 / 2 - rules.CT_4,
            x + STRIP_METAL / 2, y)
        if net != row.body:
            via(cell, layers.MET1, layers.MET2, x, y, PAD)

    # GATE STUBS
    # Every stub runs down to the farthest gate track, so each gate's stubs cross the other gates' tracks alike.
    # With two gates it crosses that track wholly, so the far track has stubs under it as the near one has.
    gate_reach = min(bottom_y.values()) - (TRACK / 2 if len(bottom_y) > 1 else 0)
    for i, net in enumerate(row.gates):
        x = (i + 0.5) * p
        if net == row.body:
            box(cell, layers.MET1, x - PAD / 2, rail_bottom, x + PAD / 2, gate_y + PAD / 2)
            for y in shield_y:
                via(cell, layers.MET1, layers.MET2, x, y, PAD)
            continue
        y = bottom_y[net]
        box(cell, layers.MET1, x - PAD / 2, gate_reach, x + PAD / 2, gate_y + PAD / 2)
        via(cell, layers.MET1, layers.MET2, x, y, PAD)

    # BODY
    body_kind = "p" if kind == "n" else "n"
    if ring:
        guard_ring(cell, body_kind, x_left - STRAP_GAP, rail_bottom + TAP / 2,
                   x_right + STRAP_GAP, rail_top - TAP / 2, row.body)
        return cell
    strap_x = x_left - STRAP_GAP - RAIL / 2
    tap_x0, tap_x1 = strap_x - RAIL / 2, x_right + STRAP_GAP + RAIL
    body_tap(cell, kind, tap_x0, tap_x1, rail_bottom)
    body_tap(cell, kind, tap_x0, tap_x1, rail_top)
    for x in (strap_x, x_right + STRAP_GAP + RAIL / 2):
        box(cell, layers.MET1, x - RAIL / 2, rail_bottom, x + RAIL / 2, rail_top)
    pin(cell, layers.MET1, row.body, tap_x0, rail_bottom - RAIL / 2, tap_x1, rail_bottom + RAIL / 2)
    if kind == "p":
        enclosure = max(rules.DIFFTAP_8, rules.DIFFTAP_10)
        box(cell, layers.NWELL, tap_x0 - enclosure, rail_bottom - TAP / 2 - enclosure,
            tap_x1 + enclosure, rail_top + TAP / 2 + enclosure)
    return cell


def build(layout, name, device, w, l, order, sources, drains, gates, body, ring=False, outer="source"):
    """Draw a row of the given finger order. sources is one net for every device or a dict with each device's own."""
    check_length(len(order), l)
    strips, gate_nets = connect(order, sources, drains, gates, body, outer)
    sources = source_nets(order, sources)
    row = Row(device, w, l, pitch_for(l), order, strips, gate_nets, sources, body)
    top = list(dict.fromkeys(sources.values())) + [net for net in drains.values() if net in strips]
    bottom = list(dict.fromkeys(net for net in gate_nets if net != body))
    if len(bottom) > 1:
        # Body tracks on both sides of the gate tracks give every gate track one body neighbour,
        # and the dummies' stubs tie them to the body.
        if body not in gate_nets:
            raise MosError("a row of two or more gates needs a dummy to tie the shields beside its gate tracks")
        bottom = [body] + bottom + [body]
    return draw_row(layout, name, row, top, bottom, ring), row


# PRIMITIVES

def inpair(layout, name, device, w, l, fingers, dummies=1, ring=False):
    """Two devices A and B of the same fingers, interleaved about the centre, with dummies at the ends and centre.

    w is the width of one finger and fingers the count of each device. Fingers go in pairs that
    share a drain, so the count must be even. With ring the body taps close into a guard ring.
    """
    check_cell_name(layout, name)
    check_device(device, w, l)
    check_fingers("fingers", fingers, MAX_FINGERS // 2)
    check_count("dummies", dummies, 1, MAX_DUMMIES)
    return build(layout, name, device, w, l, pair_order(fingers, dummies), "S", {"A": "DA", "B": "DB"},
                 {"A": "GA", "B": "GB"}, "B", check_ring(ring), outer="drain")


def pair_order(fingers, dummies):
    """Finger order of two devices of the same fingers, with dummies at the ends and at the centre."""
    order = finger_order(("A", "B"), (fingers // 2, fingers // 2), 2, dummies)
    # A dummy at the centre gives B as many fingers beside a dummy as A has at the ends,
    # so the two gates' stubs see the body alike.
    middle = len(order) // 2
    return order[:middle] + (None,) + order[middle:]


def parted(order):
    """The order with a dummy between every two neighbouring fingers of different devices."""
    found = []
    for label in order:
        if label is not None and found and found[-1] is not None and found[-1] != label:
            found.append(None)
        found.append(label)
    return tuple(found)


def mirror(layout, name, device, w, l, counts, fingers=2, dummies=1, ring=False):
    """Branches of one unit device on a common gate, interleaved so every centroid is central.

    counts holds the unit count of each branch, and a unit is fingers fingers of width w.
    Branch k (from 1) drains into Dk. With ring the body taps close into a guard ring.
    """
    check_cell_name(layout, name)
    check_device(device, w, l)
    if not isinstance(counts, (list, tuple)) or len(counts) < 2:
        raise MosError(f"counts must list at least two branches, got {counts!r}")
    for k, count in enumerate(counts, 1):
        check_count(f"unit count of branch {k}", count, 1, MAX_FINGERS)
    check_fingers("fingers of a unit", fingers, MAX_FINGERS)
    check_count("dummies", dummies, 1, MAX_DUMMIES)
    if sum(counts) * fingers > MAX_FINGERS:
        raise MosError(f"{sum(counts) * fingers} fingers, more than {MAX_FINGERS}")
    labels = tuple(str(k) for k in range(1, len(counts) + 1))
    order = finger_order(labels, tuple(counts), fingers, dummies)
    drains = {label: f"D{label}" for label in labels}
    return build(layout, name, device, w, l, order, "S", drains, {label: "G" for label in labels}, "B",
                 check_ring(ring), outer="drain")


def cgpair(layout, name, device, w, l, fingers, dummies=1, ring=False):
    """Two devices A and B of the same fingers on one gate, each with its own source and drain.

    The order is that of inpair with a dummy wherever a finger of A would share a strip with one of B.
    w is the width of one finger and fingers the count of each device, which must be even because
    fingers go in pairs that share a drain. With ring the body taps close into a guard ring.
    """
    check_cell_name(layout, name)
    check_device(device, w, l)
    check_fingers("fingers", fingers, MAX_FINGERS // 2)
    check_count("dummies", dummies, 1, MAX_DUMMIES)
    # Every unit is then a run of its own with the drain between its two source strips.
    return build(layout, name, device, w, l, parted(pair_order(fingers, dummies)), {"A": "SA", "B": "SB"},
                 {"A": "DA", "B": "DB"}, {"A": "G", "B": "G"}, "B", check_ring(ring), outer="source")
