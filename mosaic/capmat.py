import math
from dataclasses import dataclass

import klayout.db as kdb

from mosaic import geometry, layers, rules
from mosaic.geometry import box, pin, via, via_stack
from mosaic.inputs import cell_name_problem, whole_number
from mosaic.tap import substrate_tap
from mosaic.plan import NAME

HALVES = ("p", "n")
SWAP = {"p": "n", "n": "p"}

# LIMITS OF A PLAN
MAX_UNITS = 1000                         # one half of one capacitor
MAX_TOTAL = 2000                         # one half of the whole matrix
MAX_SIDE = 100                           # active rows or columns

# UNIT
UNIT = 7.0                               # default side, um
MIN_UNIT = 2.0                           # the kit's cap_mim_m3_1 takes w and l from 2 to 30 um
MAX_UNIT = 30.0
UNIT_STEP = 2 * rules.GRID               # keeps the unit's centre on the grid
GAP_X = 1.5                              # clears capm.2b and Magic's capm.11 between plates
GAP_CENTRE = GAP_X                       # the two centre rows face each other with no channel
VIA_PITCH = 0.6
PATCH_MARGIN = 0.1                       # met4 of the top-plate contact past its via3 cuts
STUB = 0.4

# CHANNEL
TRACK = 0.4
TRACK_PITCH = TRACK + rules.M3_2
GAP_PLATE = 0.5                          # plate edge to the first bottom-plate track
CLEAR_CAPM = rules.CAPM_11_MAGIC + 0.05  # capm edge to any met3 that is not a plate or stub
FIRST_TRACK = rules.CAPM_3 + GAP_PLATE + TRACK / 2

# BUSES
BUS = 0.4
BUS_PITCH = 0.8
GAP_BUS = 1.5
PIN_LENGTH = 1.0

# EXTRACTION
HALO = 8.0                               # sidehalo and fringeshieldhalo of the kit's Magic extraction
BUS_TAIL = HALO + 0.5                    # bottom-plate buses past the lowest bottom join


class CapmatError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    """A square MIM unit and the dimensions that follow from its side."""
    side: float

    @property
    def name(self):
        return "capmat_unit" + f"{self.side:g}".replace(".", "p")

    @property
    def pitch(self):
        return self.side + GAP_X

    @property
    def vias(self):
        """via3 cuts on a side of the top-plate contact, whose array spans at most half the side."""
        return math.floor(round((self.side / 2 - rules.VIA3_1) / VIA_PITCH, 6)) + 1

    @property
    def patch(self):
        return (self.vias - 1) * VIA_PITCH + rules.VIA3_1 + 2 * PATCH_MARGIN

    @property
    def bottom_stub_x(self):
        """From the capm edge nearer the buses of its half, under the near edge of the patch."""
        return (self.side - self.patch + STUB) / 2

    @property
    def top_stub_x(self):
        return (self.side + self.patch - STUB) / 2


def unit_of(side):
    """The unit of the given side in um, refused when the kit or the grid cannot hold it."""
    if isinstance(side, bool) or not isinstance(side, (int, float)) or not math.isfinite(side):
        raise CapmatError(f"the unit side must be a number of um, got {side!r}")
    if not MIN_UNIT <= side <= MAX_UNIT:
        raise CapmatError(f"a unit of {side:g} um is outside the {MIN_UNIT:g} to {MAX_UNIT:g} um "
                          f"that the kit's cap_mim_m3_1 takes")
    steps = side / UNIT_STEP
    if abs(steps - round(steps)) > 1e-6:
        raise CapmatError(f"a unit of {side:g} um is not a multiple of {UNIT_STEP:g} um, "
                          f"so its centre is off the {rules.GRID:g} um grid")
    return Unit(round(round(steps) * UNIT_STEP, 6))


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
        if not isinstance(name, str) or not NAME.fullmatch(name):
            raise CapmatError(f"bad capacitor name {name!r}: lower-case letters, digits and '_', "
                              f"starting with a letter")
        if not whole_number(units) or not 1 <= units <= MAX_UNITS:
            raise CapmatError(f"{name}: unit count must be a whole number from 1 to {MAX_UNITS}, got {units!r}")
    total = sum(caps.values())
    if total > MAX_TOTAL:
        raise CapmatError(f"the plan holds {total} units in each half, more than {MAX_TOTAL}")


def check_size(rows, columns):
    for label, value in (("rows", rows), ("columns", columns)):
        if not whole_number(value):
            raise CapmatError(f"{label} must be a whole number, got {value!r}")
        if not 2 <= value <= MAX_SIDE or value % 2:
            raise CapmatError(f"{label} must be even and from 2 to {MAX_SIDE}, got {value}")


def grid_size(slots, rows=None, columns=None, pitch=UNIT + GAP_X):
    """Even row and column counts of the active array holding the given number of quad slots."""
    if rows is not None or columns is not None:
        if rows is None or columns is None:
            raise CapmatError("give both rows and columns, or neither")
        check_size(rows, columns)
        if rows * columns < 4 * slots:
            raise CapmatError(f"{rows} by {columns} holds {rows * columns} units, {4 * slots} needed")
        return rows, columns
    best = None
    for rows in range(2, 2 * slots + 1, 2):
        columns = 2 * math.ceil(slots / (rows // 2))
        # rows are about one and a half times as tall as columns are wide once the channels are added
        side = max((columns + 2) * pitch, (rows + 2) * 1.5 * pitch)
        key = (side, rows * columns)
        if best is None or key < best[0]:
            best = (key, rows, columns)
    return best[1], best[2]


def place(caps, rows=None, columns=None, unit=UNIT):
    """Common-centroid placement of both halves of every capacitor.

    Units go in quads of four positions symmetric about both axes: the p half takes one
    diagonal and the n half the other, so each centroid is exact and the halves mirror
    about the vertical axis. An odd count leaves one mirrored pair, placed next to the
    centre, which moves that centroid by less than one grid step. Every row above the
    centre holds p units on its left and n units on its right, and every row below it
    the reverse.
    """
    check_caps(caps)
    pitch = unit_of(unit).pitch
    odd = sorted((name for name, units in caps.items() if units % 2), key=lambda name: caps[name])
    slots = sum(units // 2 for units in caps.values()) + math.ceil(len(odd) / 2)
    rows, columns = grid_size(slots, rows, columns, pitch)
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


def left_half(row_index, n_rows):
    """The half whose units stand in the left half of a grid row."""
    return "p" if row_index < n_rows // 2 else "n"


@dataclass(frozen=True)
class Channel:
    """Tracks of one row, as distances from the capm edge that faces them.

    Bottom-plate tracks (met2) come first, then a VSS track on met2 and met3, then the
    top-plate tracks (met3) in the same order, and a met3 VSS shield that faces the next
    row's bottom plates. Dummies land on the VSS track between the bands.
    """
    nets: tuple

    def bottom(self, t):
        return FIRST_TRACK + t * TRACK_PITCH

    @property
    def boundary(self):
        return max(FIRST_TRACK + len(self.nets) * TRACK_PITCH, CLEAR_CAPM + TRACK / 2)

    def top(self, t):
        return self.boundary + (t + 1) * TRACK_PITCH

    @property
    def shield(self):
        return self.top(len(self.nets)) if self.nets else None

    @property
    def height(self):
        last = self.shield if self.nets else self.boundary
        return last + TRACK / 2 + CLEAR_CAPM


class Frame:
    """Positions of rows, channels, buses and joins, with x = 0 on the mirror axis."""

    def __init__(self, placement, caps, unit=UNIT):
        self.unit = unit_of(unit)
        side, pitch = self.unit.side, self.unit.pitch
        grid = placement.grid
        self.n_rows, self.n_columns = len(grid), len(grid[0])
        centre = self.n_rows // 2
        self.channels = []
        for i, row in enumerate(grid):
            entries = {entry for entry in row[:self.n_columns // 2] if entry is not None}
            half = left_half(i, self.n_rows)
            if any(entry[1] != half for entry in entries):
                raise CapmatError(f"row {i} mixes both halves on its left side")
            self.channels.append(Channel(tuple(name for name in caps if (name, half) in entries)))
        heights = [max(self.channels[i].height, self.channels[self.n_rows - 1 - i].height)
                   for i in range(self.n_rows)]

        # ROWS
        # Upper rows have their channel above them and lower rows below, so the rows
        # stand symmetric about y = 0 and every centroid holds in um as in grid steps.
        self.bottom = [0.0] * self.n_rows
        self.bottom[centre - 1] = GAP_CENTRE / 2
        for i in range(centre - 2, -1, -1):
            self.bottom[i] = self.bottom[i + 1] + side + heights[i + 1]
        for i in range(centre):
            self.bottom[self.n_rows - 1 - i] = -self.bottom[i] - side
        width = (self.n_columns - 1) * pitch + side

        # EDGE FIELD
        # Left of the array, from the array outwards. The right edge is its mirror image
        # with the halves exchanged. The half of the lower rows sits inside, so no top-plate
        # track of either half crosses a top-plate bus of the other.
        inner, outer = left_half(self.n_rows - 1, self.n_rows), left_half(0, self.n_rows)
        self.field = ([("T", name, inner) for name in caps] + [("SHIELD",)]
                      + [("T", name, outer) for name in caps] + [("VSS",)]
                      + [("B", name, inner) for name in caps] + [("B", name, outer) for name in caps])
        self.left_x = {key: -(width / 2 + rules.CAPM_3 + GAP_BUS + BUS / 2 + k * BUS_PITCH)
                       for k, key in enumerate(self.field)}

        # JOINS
        # Below the lowest row's channel, each net's buses on the two edges are joined.
        # Both groups of top-plate joins lie between identical VSS shields on met2 and met3.
        # The bottom-plate joins read the same from either end with p and n exchanged, so
        # each join and its other half have like neighbours, and VSS parts the two halves.
        joins = ([("T", name, inner) for name in caps] + [("VSS", 1)]
                 + [("T", name, outer) for name in caps] + [("VSS", 2)]
                 + [("B", name, "p") for name in caps] + [("VSS", 3)]
                 + [("B", name, "n") for name in reversed(caps)] + [("VSS", 4)])
        base = self.track_y(self.n_rows - 1, self.channels[-1].boundary)
        self.join_y = {key: base - (k + 1) * TRACK_PITCH for k, key in enumerate(joins)}
        # Magic sees fringe to a bus within its halo of a join's edge. The bottom-plate
        # buses therefore run a halo past the lowest bottom join, so that the lowest join
        # sees the same bus below it as the highest join sees above it.
        lowest_bottom = self.join_y[("B", next(iter(caps)), "n")] - TRACK / 2
        self.bottom_bus_end = lowest_bottom - BUS_TAIL
        self.floor = min(self.bottom_bus_end, self.join_y[("VSS", 4)] - TRACK / 2 - GAP_BUS - 2 * PIN_LENGTH)

    def right_x(self, key):
        """Bus of a net on the right edge, which mirrors the other half's bus on the left."""
        if key[0] in ("T", "B"):
            key = (key[0], key[1], SWAP[key[2]])
        return -self.left_x[key]

    def sign(self, i):
        return 1 if i < self.n_rows // 2 else -1

    def edge(self, i):
        """The capm edge of row i that faces its channel."""
        return self.bottom[i] + self.unit.side if self.sign(i) > 0 else self.bottom[i]

    def track_y(self, i, offset):
        return self.edge(i) + self.sign(i) * offset

    def column_x(self, j):
        """Left capm edge of grid column j."""
        return (j - (self.n_columns - 1) / 2) * self.unit.pitch - self.unit.side / 2


def draw_unit(cell, unit):
    side = unit.side
    box(cell, layers.CAPM, 0, 0, side, side)
    box(cell, layers.MET3, -rules.CAPM_3, -rules.CAPM_3, side + rules.CAPM_3, side + rules.CAPM_3)
    first = side / 2 - (unit.vias - 1) * VIA_PITCH / 2
    for a in range(unit.vias):
        for b in range(unit.vias):
            geometry.centred(cell, layers.VIA3, first + a * VIA_PITCH, first + b * VIA_PITCH,
                             rules.VIA3_1, rules.VIA3_1)
    geometry.centred(cell, layers.MET4, side / 2, side / 2, unit.patch, unit.patch)
    return cell


def same_unit(cell, unit):
    """Whether a cell holds exactly the shapes of the unit, and nothing else."""
    reference = geometry.new_layout()
    expected = draw_unit(reference.create_cell(cell.name), unit)
    layout = cell.layout()
    if layout.dbu != reference.dbu or cell.child_cells():
        return False
    drawn = {(info.layer, info.datatype) for info in map(layout.get_info, layout.layer_indexes())
             if not cell.shapes(layout.layer(info)).is_empty()}
    wanted = {(info.layer, info.datatype) for info in map(reference.get_info, reference.layer_indexes())
              if not expected.shapes(reference.layer(info)).is_empty()}
    if drawn != wanted:
        return False
    return all((kdb.Region(cell.shapes(layout.layer(*key))) ^ kdb.Region(expected.shapes(reference.layer(*key))))
               .is_empty() for key in wanted)


def unit_cell(layout, side=UNIT):
    unit = unit_of(side)
    existing = layout.cell(unit.name)
    if existing is not None:
        if not same_unit(existing, unit):
            raise CapmatError(f"the layout already holds a cell named {unit.name} that is not "
                              f"the {unit.side:g} um unit")
        return existing
    return draw_unit(layout.create_cell(unit.name), unit)


def check_cell_name(layout, name, unit):
    problem = cell_name_problem(layout, name)
    if problem:
        raise CapmatError(problem)
    if name == unit.name:
        raise CapmatError(f"{name} is the name of the unit cell")


def capmat(layout, name, caps, rows=None, columns=None, unit=UNIT):
    """Draw the matrix as cell `name` of `layout` from units of side `unit` um; returns the cell and its placement."""
    sizes = unit_of(unit)
    check_cell_name(layout, name, sizes)
    placement = place(caps, rows, columns, sizes.side)
    frame = Frame(placement, caps, sizes.side)
    unit = unit_cell(layout, sizes.side)
    cell = layout.create_cell(name)

    def mirrored(layer, x0, y0, x1, y1):
        box(cell, layer, x0, y0, x1, y1)
        box(cell, layer, -x1, y0, -x0, y1)

    def mirrored_via(lower, upper, x, y):
        via(cell, lower, upper, x, y)
        via(cell, lower, upper, -x, y)

    def vertical(layer, x, y0, y1, width):
        mirrored(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))

    # UNITS AND STUBS
    # Only the left half is walked; every shape is drawn again mirrored about x = 0.
    reach = {}
    for i, row in enumerate(placement.grid):
        channel, sign, edge = frame.channels[i], frame.sign(i), frame.edge(i)
        y = frame.bottom[i]
        for j in range(frame.n_columns // 2):
            x = frame.column_x(j)
            for unit_x in (x, -x - sizes.side):
                cell.insert(kdb.CellInstArray(unit.cell_index(),
                                              kdb.Trans(geometry.snap(unit_x), geometry.snap(y))))
            entry = row[j]
            if entry is None:
                bottom_y = top_y = frame.track_y(i, channel.boundary)
            else:
                t = channel.nets.index(entry[0])
                bottom_y, top_y = frame.track_y(i, channel.bottom(t)), frame.track_y(i, channel.top(t))
                for plate_kind, stub_x in (("B", x + sizes.bottom_stub_x), ("T", x + sizes.top_stub_x)):
                    key = (i, plate_kind, entry[0])
                    reach[key] = max(reach.get(key, stub_x), stub_x)
            bottom_x, top_x = x + sizes.bottom_stub_x, x + sizes.top_stub_x
            vertical(layers.MET3, bottom_x, edge, bottom_y + sign * TRACK / 2, STUB)
            mirrored_via(layers.MET2, layers.MET3, bottom_x, bottom_y)
            vertical(layers.MET4, top_x, y + sizes.side / 2, top_y + sign * TRACK / 2, STUB)
            mirrored_via(layers.MET3, layers.MET4, top_x, top_y)

    # CHANNEL TRACKS
    bus_ys = {}
    vss_tracks = []
    for i, channel in enumerate(frame.channels):
        half = left_half(i, frame.n_rows)
        for t, name in enumerate(channel.nets):
            for plate_kind, offset, metal in (("B", channel.bottom(t), layers.MET2),
                                              ("T", channel.top(t), layers.MET3)):
                y = frame.track_y(i, offset)
                bus = frame.left_x[(plate_kind, name, half)]
                end = reach[(i, plate_kind, name)]
                mirrored(metal, bus - TRACK / 2, y - TRACK / 2, end + TRACK / 2, y + TRACK / 2)
                if plate_kind == "B":
                    mirrored_via(layers.MET1, layers.MET2, bus, y)
                else:
                    mirrored_via(layers.MET3, layers.MET4, bus, y)
                bus_ys.setdefault((plate_kind, name, half, "left"), []).append(y)
                bus_ys.setdefault((plate_kind, name, SWAP[half], "right"), []).append(y)
        vss_tracks.append((frame.track_y(i, channel.boundary), (layers.MET2, layers.MET3)))
        if channel.nets:
            vss_tracks.append((frame.track_y(i, channel.shield), (layers.MET3,)))
    for key, y in frame.join_y.items():
        if key[0] == "VSS":
            vss_tracks.append((y, (layers.MET2, layers.MET3)))

    # VSS
    # Dummies, shields and the substrate tap join the VSS pin only.
    vss_x, shield_x = frame.left_x[("VSS",)], frame.left_x[("SHIELD",)]
    shield_bottom = frame.join_y[("VSS", 2)]
    for y, metals in vss_tracks:
        for metal in metals:
            box(cell, metal, vss_x - TRACK / 2, y - TRACK / 2, -vss_x + TRACK / 2, y + TRACK / 2)
        via_stack(cell, layers.MET1, layers.MET4, vss_x, y)
        via_stack(cell, layers.MET1, layers.MET4, -vss_x, y)
        if y >= shield_bottom:
            mirrored_via(layers.MET3, layers.MET4, shield_x, y)
    top_vss = max(y for y, _ in vss_tracks)
    vertical(layers.MET1, vss_x, frame.floor, top_vss + TRACK / 2, BUS)
    vertical(layers.MET4, vss_x, frame.floor, top_vss + TRACK / 2, BUS)
    vertical(layers.MET4, shield_x, shield_bottom - TRACK / 2, top_vss + TRACK / 2, BUS)
    pin(cell, layers.MET1, "VSS", vss_x - BUS / 2, frame.floor, vss_x + BUS / 2, frame.floor + PIN_LENGTH)
    for x in (vss_x, -vss_x):
        substrate_tap(cell, x, frame.floor, frame.floor + 2 * PIN_LENGTH)

    # BUSES, JOINS AND PINS
    for name in caps:
        for half in HALVES:
            for plate_kind in "TB":
                key = (plate_kind, name, half)
                join_y = frame.join_y[key]
                bus_metal, join_metal = ((layers.MET4, layers.MET3) if plate_kind == "T"
                                         else (layers.MET1, layers.MET2))
                # Both halves' top-plate buses reach the lower of their two joins, so each
                # half has the same bus length and crosses the same number of the other's
                # joins. Every bottom-plate bus runs through the whole block of bottom joins,
                # so every bottom join is crossed by the same buses.
                if plate_kind == "T":
                    lowest = min(frame.join_y[(plate_kind, name, other)] for other in HALVES) - BUS / 2
                else:
                    lowest = frame.bottom_bus_end
                ends = [-PIN_LENGTH / 2, PIN_LENGTH / 2]
                for side, x in (("left", frame.left_x[key]), ("right", frame.right_x(key))):
                    ys = bus_ys.get((plate_kind, name, half, side))
                    if not ys:
                        continue
                    box(cell, bus_metal, x - BUS / 2, lowest, x + BUS / 2, max(ys) + TRACK / 2)
                    if plate_kind == "T":
                        via(cell, layers.MET3, layers.MET4, x, join_y)
                    else:
                        via(cell, layers.MET1, layers.MET2, x, join_y)
                    ends.append(x)
                box(cell, join_metal, min(ends) - TRACK / 2, join_y - TRACK / 2,
                    max(ends) + TRACK / 2, join_y + TRACK / 2)
                pin(cell, join_metal, net(name, half, plate_kind),
                    -PIN_LENGTH / 2, join_y - TRACK / 2, PIN_LENGTH / 2, join_y + TRACK / 2)
    return cell, placement
