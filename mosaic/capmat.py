import math
from dataclasses import dataclass

import klayout.db as kdb

from mosaic import geometry, layers, rules
from mosaic.geometry import box, centred, pin, via, via_stack
from mosaic.tap import substrate_tap
from mosaic.plan import NAME

HALVES = ("p", "n")

# UNIT
UNIT = 7.0
PITCH_X = UNIT + 1.5                     # clears capm.2b and Magic's capm.11 between plates
VIA_PITCH = 0.6
VIAS = 6                                 # via3 cuts on a side of the top-plate contact
PATCH = (VIAS - 1) * VIA_PITCH + rules.VIA3_1 + 2 * 0.1
STUB = 0.4
BOTTOM_STUB_X = 2.0                      # from the capm edge nearer the pins of its half
TOP_STUB_X = 5.0

# CHANNEL
TRACK = 0.4
TRACK_PITCH = TRACK + rules.M3_2
GAP_PLATE = 0.5                          # plate edge to the first bottom-plate track
GAP_BANDS = 0.5                          # bottom-plate stub end to the first top-plate track
GAP_NEXT = rules.CAPM_11_MAGIC - rules.CAPM_3 + 0.05   # top-plate tracks to the next row's plate

# BUSES
BUS = 0.4
BUS_PITCH = 0.8
GAP_BUS = 1.5
PIN_LENGTH = 1.0


class CapmatError(ValueError):
    pass


@dataclass(frozen=True)
class Placement:
    """Unit grid with its dummy ring; each entry is (capacitor, half) or None for a dummy."""
    rows: int
    columns: int
    grid: tuple

    def units(self, capacitor, half):
        return [(i, j) for i, row in enumerate(self.grid) for j, entry in enumerate(row)
                if entry == (capacitor, half)]

    def centroid(self, capacitor, half):
        """Offset of the centroid from the matrix centre, in grid steps (rows down, columns right)."""
        units = self.units(capacitor, half)
        centre_i = (len(self.grid) - 1) / 2
        centre_j = (len(self.grid[0]) - 1) / 2
        return (sum(i for i, _ in units) / len(units) - centre_i,
                sum(j for _, j in units) / len(units) - centre_j)


def check_caps(caps):
    if not isinstance(caps, dict) or not caps:
        raise CapmatError("capacitor plan must be a non-empty dictionary of names to unit counts")
    for name, units in caps.items():
        if not isinstance(name, str) or not NAME.match(name):
            raise CapmatError(f"bad capacitor name {name!r}")
        if isinstance(units, bool) or not isinstance(units, int) or units < 1:
            raise CapmatError(f"{name}: unit count must be a positive integer, got {units!r}")


def grid_size(slots, rows=None, columns=None):
    """Even row and column counts of the active array holding the given number of quad slots."""
    if rows is not None or columns is not None:
        if rows is None or columns is None:
            raise CapmatError("give both rows and columns, or neither")
        if rows < 2 or columns < 2 or rows % 2 or columns % 2:
            raise CapmatError(f"rows and columns must be even and at least 2, got {rows} by {columns}")
        if rows * columns < 4 * slots:
            raise CapmatError(f"{rows} by {columns} holds {rows * columns} units, {4 * slots} needed")
        return rows, columns
    best = None
    for rows in range(2, 2 * slots + 1, 2):
        columns = 2 * math.ceil(slots / (rows // 2))
        # rows are about twice as tall as columns are wide once the channels are added
        side = max((columns + 2) * PITCH_X, (rows + 2) * 2 * PITCH_X)
        key = (side, rows * columns)
        if best is None or key < best[0]:
            best = (key, rows, columns)
    return best[1], best[2]


def place(caps, rows=None, columns=None):
    """Common-centroid placement of both halves of every capacitor.

    Units go in quads of four positions symmetric about both axes: the p half takes one
    diagonal and the n half the other, so each centroid is exact and the halves mirror
    about the vertical axis. An odd count leaves one mirrored pair, placed next to the
    centre, which moves that centroid by less than one grid step.
    """
    check_caps(caps)
    odd = sorted((name for name, units in caps.items() if units % 2), key=lambda name: caps[name])
    slots = sum(units // 2 for units in caps.values()) + math.ceil(len(odd) / 2)
    rows, columns = grid_size(slots, rows, columns)
    half_rows, half_columns = rows // 2, columns // 2
    order = sorted(((r, c) for r in range(half_rows) for c in range(half_columns)),
                   key=lambda rc: (half_rows - 1 - rc[0], half_columns - 1 - rc[1]))

    active = [[None] * columns for _ in range(rows)]
    for k, name in enumerate(odd):
        r, c = order[k // 2]
        if k % 2 == 0:
            active[r][c], active[r][columns - 1 - c] = (name, "p"), (name, "n")
        else:
            r = rows - 1 - r
            active[r][columns - 1 - c], active[r][c] = (name, "p"), (name, "n")
    free = iter(order[math.ceil(len(odd) / 2):])
    for name, units in caps.items():
        for _ in range(units // 2):
            r, c = next(free)
            active[r][c] = active[rows - 1 - r][columns - 1 - c] = (name, "p")
            active[r][columns - 1 - c] = active[rows - 1 - r][c] = (name, "n")

    grid = [[None] * (columns + 2)]
    grid += [[None] + row + [None] for row in active]
    grid += [[None] * (columns + 2)]
    placement = Placement(rows, columns, tuple(tuple(row) for row in grid))
    for name in caps:
        for half in HALVES:
            di, dj = placement.centroid(name, half)
            if abs(di) > 1 or abs(dj) > 1:
                raise CapmatError(
                    f"cannot centre {name}{half}: centroid is {di:+.2f} rows and {dj:+.2f} columns "
                    f"from the centre of a {rows} by {columns} array")
    return placement


def net(name, half, plate):
    return f"{name.upper()}{half.upper()}_{plate}"


def ports(caps):
    """Port order of a matrix cell: top and bottom plate of each half, then VSS."""
    return [net(name, half, plate) for name in caps for half in HALVES for plate in "TB"] + ["VSS"]


def unit_cell(layout):
    existing = layout.cell(f"capmat_unit{UNIT:g}")
    if existing is not None:
        return existing
    cell = layout.create_cell(f"capmat_unit{UNIT:g}")
    box(cell, layers.CAPM, 0, 0, UNIT, UNIT)
    box(cell, layers.MET3, -rules.CAPM_3, -rules.CAPM_3, UNIT + rules.CAPM_3, UNIT + rules.CAPM_3)
    first = UNIT / 2 - (VIAS - 1) * VIA_PITCH / 2
    for a in range(VIAS):
        for b in range(VIAS):
            centred(cell, layers.VIA3, first + a * VIA_PITCH, first + b * VIA_PITCH,
                    rules.VIA3_1, rules.VIA3_1)
    centred(cell, layers.MET4, UNIT / 2, UNIT / 2, PATCH, PATCH)
    return cell


def capmat(layout, name, caps, rows=None, columns=None):
    """Draw the matrix as cell `name` of `layout`; returns the cell and its placement."""
    placement = place(caps, rows, columns)
    grid = placement.grid
    n_rows, n_columns = len(grid), len(grid[0])
    cell = layout.create_cell(name)
    unit = unit_cell(layout)

    row_nets = [[(c, h) for c in caps for h in HALVES if (c, h) in row] for row in grid]
    tracks = max(len(nets) for nets in row_nets) + 1
    band = (tracks - 1) * TRACK_PITCH + TRACK
    plate = UNIT + 2 * rules.CAPM_3
    pitch_y = plate + GAP_PLATE + band + GAP_BANDS + band + GAP_NEXT
    width = (n_columns - 1) * PITCH_X + UNIT

    def row_y(i):
        return (n_rows - 1 - i) * pitch_y

    def bottom_track_y(i, t):
        return row_y(i) - rules.CAPM_3 - GAP_PLATE - TRACK / 2 - t * TRACK_PITCH

    def top_track_y(i, t):
        return row_y(i) - rules.CAPM_3 - GAP_PLATE - band - GAP_BANDS - TRACK / 2 - t * TRACK_PITCH

    # BUS POSITIONS
    # Nearest the array: top-plate buses on met4; then VSS and the bottom-plate buses on met1.
    # The p half is routed to the left edge and the n half to its mirror image on the right.
    bus_order = [("T", c) for c in caps] + [("VSS", None)] + [("B", c) for c in caps]
    left = {key: -rules.CAPM_3 - GAP_BUS - BUS / 2 - k * BUS_PITCH for k, key in enumerate(bus_order)}

    def bus_x(key, half):
        return left[key] if half == "p" else width - left[key]

    # UNITS AND STUBS
    spans = {}
    for i, row in enumerate(grid):
        y = row_y(i)
        bottom_slot = {entry: t for t, entry in enumerate(row_nets[i])}
        for j, entry in enumerate(row):
            x = j * PITCH_X
            mirrored = j >= n_columns // 2
            if mirrored:
                cell.insert(kdb.CellInstArray(unit.cell_index(),
                                              kdb.Trans(kdb.Trans.M90, geometry.snap(x + UNIT), geometry.snap(y))))
                bottom_x, top_x = x + UNIT - BOTTOM_STUB_X, x + UNIT - TOP_STUB_X
            else:
                cell.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(geometry.snap(x), geometry.snap(y))))
                bottom_x, top_x = x + BOTTOM_STUB_X, x + TOP_STUB_X
            if entry is None:
                bottom_t, top_t, key = tracks - 1, 0, ("VSS",)
            else:
                bottom_t, top_t, key = bottom_slot[entry], bottom_slot[entry] + 1, entry
            bottom_y, top_y = bottom_track_y(i, bottom_t), top_track_y(i, top_t)
            box(cell, layers.MET3, bottom_x - STUB / 2, bottom_y - TRACK / 2, bottom_x + STUB / 2, y)
            via(cell, layers.MET2, layers.MET3, bottom_x, bottom_y)
            box(cell, layers.MET4, top_x - STUB / 2, top_y - TRACK / 2, top_x + STUB / 2, y + UNIT / 2)
            via(cell, layers.MET3, layers.MET4, top_x, top_y)
            for plate_kind, t, stub_x in (("B", bottom_t, bottom_x), ("T", top_t, top_x)):
                span = spans.setdefault((i, plate_kind, t, key), [stub_x, stub_x])
                span[0], span[1] = min(span[0], stub_x), max(span[1], stub_x)

    # TRACKS
    bus_reach = {}
    for (i, plate_kind, t, key), (low, high) in spans.items():
        if key == ("VSS",):
            low, high = bus_x(("VSS", None), "p"), bus_x(("VSS", None), "n")
        else:
            name, half = key
            end = bus_x((plate_kind, name), half)
            low, high = (end, high) if half == "p" else (low, end)
        if plate_kind == "B":
            y, metal = bottom_track_y(i, t), layers.MET2
        else:
            y, metal = top_track_y(i, t), layers.MET3
        box(cell, metal, low - TRACK / 2, y - TRACK / 2, high + TRACK / 2, y + TRACK / 2)
        if key == ("VSS",):
            for half in HALVES:
                x = bus_x(("VSS", None), half)
                if plate_kind == "B":
                    via(cell, layers.MET1, layers.MET2, x, y)
                else:
                    via_stack(cell, layers.MET1, layers.MET3, x, y)
                bus_reach.setdefault(("VSS", half), []).append(y)
        else:
            x = bus_x((plate_kind, name), half)
            if plate_kind == "B":
                via(cell, layers.MET1, layers.MET2, x, y)
            else:
                via(cell, layers.MET3, layers.MET4, x, y)
            bus_reach.setdefault((plate_kind, name, half), []).append(y)

    # BUSES AND PINS
    floor = top_track_y(n_rows - 1, tracks - 1) - TRACK / 2 - GAP_BUS - PIN_LENGTH
    for key, ys in bus_reach.items():
        if key[0] == "VSS":
            x, metal, label = bus_x(("VSS", None), key[1]), layers.MET1, "VSS"
        else:
            plate_kind, name, half = key
            x = bus_x((plate_kind, name), half)
            metal = layers.MET4 if plate_kind == "T" else layers.MET1
            label = net(name, half, plate_kind)
        box(cell, metal, x - BUS / 2, floor, x + BUS / 2, max(ys) + TRACK / 2)
        pin(cell, metal, label, x - BUS / 2, floor, x + BUS / 2, floor + PIN_LENGTH)
        if label == "VSS":
            substrate_tap(cell, x, floor, floor + 2 * PIN_LENGTH)
    missing = [f"{name}{half}" for name in caps for half in HALVES
               for plate_kind in "TB" if (plate_kind, name, half) not in bus_reach]
    if missing:
        raise CapmatError(f"no track reaches the bus of {', '.join(missing)}")
    return cell, placement
