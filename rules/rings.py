import argparse
import re
import sys
from collections import Counter
from pathlib import Path

import klayout.db as kdb

NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


class TopCell:
    """The flattened top cell of one layout, with coordinates printed in um."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.name = top.name
        self.dbu = layout.dbu
        top.flatten(True)

    def index(self, layer):
        return self.layout.layer(*layer)

    def region(self, layer):
        return kdb.Region(self.top.begin_shapes_rec(self.index(layer))).merged()

    def point(self, x, y):
        return f"({x * self.dbu:.3f}, {y * self.dbu:.3f}) um"

    def box(self, b):
        return (f"({b.left * self.dbu:.3f}, {b.bottom * self.dbu:.3f}) to "
                f"({b.right * self.dbu:.3f}, {b.top * self.dbu:.3f}) um")


# CAPACITOR MATRIX

def plate_nets(cell):
    """Extractor with capm joined to met4 through the via3 cuts it holds, and never to met3."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(cell.layout, cell.top, []))
    metals = [l2n.make_polygon_layer(cell.index(layer), name)
              for layer, name in ((MET1, "met1"), (MET2, "met2"), (MET3, "met3"), (MET4, "met4"))]
    vias = [l2n.make_polygon_layer(cell.index(layer), name)
            for layer, name in ((VIA1, "via1"), (VIA2, "via2"), (VIA3, "via3"))]
    capm = l2n.make_polygon_layer(cell.index(CAPM), "capm")
    via3_inside = vias[2] & capm
    via3_outside = vias[2] - capm
    l2n.register(via3_inside, "via3_capm")
    l2n.register(via3_outside, "via3_met3")
    met1, met2, met3, met4 = metals
    for layer in metals + vias[:2] + [via3_inside, via3_outside, capm]:
        l2n.connect(layer)
    l2n.connect(met1, vias[0])
    l2n.connect(vias[0], met2)
    l2n.connect(met2, vias[1])
    l2n.connect(vias[1], met3)
    l2n.connect(met3, via3_outside)
    l2n.connect(via3_outside, met4)
    l2n.connect(capm, via3_inside)
    l2n.connect(via3_inside, met4)
    l2n.extract_netlist()
    return l2n, capm, met3


def check_matrix(cell):
    findings = []
    units = []
    for polygon in cell.region(CAPM).each():
        if polygon.is_box():
            units.append(polygon.bbox())
        else:
            findings.append(f"dummy ring broken, capm at {cell.box(polygon.bbox())} is not a rectangle")

    # UNIT SIZE
    sizes = Counter((b.width(), b.height()) for b in units)
    if units:
        common = sizes.most_common(1)[0][0]
        if common[0] != common[1]:
            findings.append(f"dummy ring broken, the units are {common[0] * cell.dbu:.3f} by "
                            f"{common[1] * cell.dbu:.3f} um, not square")
        for b in units:
            if (b.width(), b.height()) != common:
                findings.append(f"dummy ring broken, the unit at {cell.box(b)} differs in size from the "
                                f"{common[0] * cell.dbu:.3f} um units")

    # GRID
    columns = sorted({b.left for b in units})
    rows = sorted({b.bottom for b in units}, reverse=True)
    column_of = {x: j for j, x in enumerate(columns)}
    row_of = {y: i for i, y in enumerate(rows)}
    grid = {(row_of[b.bottom], column_of[b.left]): b for b in units}

    # PLATE NETS
    l2n, capm, met3 = plate_nets(cell)
    active = set()
    for position, b in sorted(grid.items()):
        centre = b.center()
        top_net = l2n.probe_net(capm, centre)
        bottom_net = l2n.probe_net(met3, centre)
        if top_net is None or bottom_net is None:
            findings.append(f"dummy ring broken, the unit in row {position[0]}, column {position[1]} "
                            f"at {cell.point(b.left, b.bottom)} has no met3 bottom plate")
            continue
        if top_net.cluster_id != bottom_net.cluster_id:
            active.add(position)

    # DUMMY RING
    last_row, last_column = len(rows) - 1, len(columns) - 1
    for i in range(len(rows)):
        for j in range(len(columns)):
            if i not in (0, last_row) and j not in (0, last_column):
                continue
            where = f"row {i}, column {j} at {cell.point(columns[j], rows[i])}"
            if (i, j) not in grid:
                findings.append(f"dummy ring broken, no unit in {where}")
            elif (i, j) in active:
                findings.append(f"dummy ring broken, active unit in {where}")
    if units and (len(rows) < 3 or len(columns) < 3):
        findings.append(f"dummy ring broken, a grid of {len(rows)} by {len(columns)} units has no room "
                        f"inside its ring")
    elif units and not active:
        findings.append("dummy ring broken, every unit has both plates on one net, so no unit is active")

    summary = (f"{plural(len(units), 'unit')} on a {len(rows)} by {len(columns)} grid "
               f"({len(units) - len(active)} dummies, {len(active)} active)")
    return findings, summary


# GUARD RINGS

def tap_pieces(joined):
    """The pieces of one merged tap polygon when shapes that touch only at a corner point stay apart."""
    pieces = kdb.Region(joined)
    pieces.min_coherence = True
    return list(pieces.merged().each())


def ring_kind(ring, nwell, implants):
    """p for a tap under psdm alone outside every n-well, n for one under nsdm alone inside an n-well."""
    for kind, other in (("p", "n"), ("n", "p")):
        if not (ring - implants[kind]).is_empty() or not (ring & implants[other]).is_empty():
            continue
        if (ring & nwell).is_empty() if kind == "p" else (ring - nwell).is_empty():
            return kind
    return None


def sides(polygon):
    """The four sides of a ring beside its opening, each without the corners."""
    outer = polygon.bbox()
    inner = kdb.Polygon(list(polygon.each_point_hole(0))).bbox()
    return {"bottom": kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom),
            "top": kdb.Box(inner.left, inner.top, inner.right, outer.top),
            "left": kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
            "right": kdb.Box(inner.right, inner.bottom, outer.right, inner.top)}


def contact_problems(polygon, wiring):
    """What keeps a closed ring from being contacted, one entry for each side that lacks a stack.

    A side is contacted when a licon in its tap lies under li, and that li holds an mcon under met1.
    The met1 over the four sides' mcons must also be one piece.
    """
    ring = kdb.Region(polygon)
    problems, landed = [], {}
    for side, strip in sides(polygon).items():
        area = kdb.Region(strip)
        licons = wiring["licon"].overlapping(ring & area)
        covered = licons.inside(wiring["li"])
        mcons = wiring["mcon"].overlapping(area).inside((wiring["li"] & area).interacting(covered))
        under_met1 = mcons.inside(wiring["met1"])
        if licons.is_empty():
            problems.append(f"its {side} side has no licon in the tap")
        elif covered.is_empty():
            problems.append(f"its {side} side has no li over its licons")
        elif mcons.is_empty():
            problems.append(f"its {side} side has no mcon on the li over its licons")
        elif under_met1.is_empty():
            problems.append(f"its {side} side has no met1 over its mcons")
        else:
            landed[side] = under_met1
    if not problems:
        joined = wiring["met1"]
        for mcons in landed.values():
            joined = joined.interacting(mcons)
        if joined.is_empty():
            problems.append("its met1 does not join the four sides")
    return problems


def diffusion_kind(diffusion, implants):
    """n or p from the implant over a diffusion, with the reason when there is no single one."""
    under = [kind for kind in ("n", "p") if not (diffusion & implants[kind]).is_empty()]
    if not under:
        return None, "has no nsdm or psdm implant"
    if len(under) == 2:
        return None, "is under both nsdm and psdm"
    kind = under[0]
    if not (diffusion - implants[kind]).is_empty():
        return kind, f"is only partly under {'nsdm' if kind == 'n' else 'psdm'}"
    return kind, None


def check_rings(cell, need_ring):
    findings = []
    tap, nwell = cell.region(TAP), cell.region(NWELL)
    implants = {"p": cell.region(PSDM), "n": cell.region(NSDM)}
    wiring = {"licon": cell.region(LICON), "li": cell.region(LI), "mcon": cell.region(MCON),
              "met1": cell.region(MET1)}
    holes = {"p": [], "n": []}
    closed = []
    for joined in tap.each():
        # Merging joins shapes that touch only at a corner point, so each merged tap is split again
        # with such points kept apart.
        pieces = tap_pieces(joined)
        kissing = sum(piece.holes() for piece in pieces) < joined.holes()
        for polygon in pieces:
            where = cell.box(polygon.bbox())
            if polygon.holes() == 0 and polygon.is_box():
                continue
            if polygon.holes() != 1:
                if kissing:
                    findings.append(f"open guard ring at {where}, two parts of the tap touch only at a "
                                    f"corner point")
                else:
                    findings.append(f"open guard ring at {where}, the tap is neither a rectangle nor a "
                                    f"closed ring ({plural(polygon.holes(), 'hole')})")
                continue
            ring = kdb.Region(polygon)
            kind = ring_kind(ring, nwell, implants)
            if kind is None:
                findings.append(f"bad guard ring at {where}, its tap is neither p+ outside an n-well nor n+ "
                                f"inside one")
                continue
            for problem in contact_problems(polygon, wiring):
                findings.append(f"uncontacted guard ring at {where}, {problem}")
            hull = kdb.Region(kdb.Polygon(list(polygon.each_point_hull())))
            closed.append((kind, hull, hull - ring))

    # A ring around other rings (a block's outer rings) guards no diffusion of its own, so every
    # diffusion must lie in one of the innermost rings.
    outer = {"p": [], "n": []}
    for k, (kind, _, hole) in enumerate(closed):
        around = any((other - hole).is_empty() for j, (_, other, _) in enumerate(closed) if j != k)
        (outer if around else holes)[kind].append(hole)

    # DIFFUSIONS
    # The implant gives a diffusion its type. n diffusion belongs outside the n-well in a p ring,
    # p diffusion inside the n-well in an n ring.
    diffusions = list(cell.region(DIFF).each())
    for polygon in diffusions:
        diffusion = kdb.Region(polygon)
        where = cell.box(polygon.bbox())
        kind, problem = diffusion_kind(diffusion, implants)
        if kind is None:
            findings.append(f"diffusion at {where} {problem}")
            continue
        label = f"{kind} diffusion"
        if problem:
            findings.append(f"{label} at {where} {problem}")
        if not (diffusion & nwell).is_empty() and not (diffusion - nwell).is_empty():
            findings.append(f"{label} at {where} crosses the edge of an n-well")
            continue
        if kind == "n" and not (diffusion & nwell).is_empty():
            findings.append(f"{label} at {where} lies in an n-well, where n+ does not belong")
        elif kind == "p" and (diffusion & nwell).is_empty():
            findings.append(f"{label} at {where} lies outside every n-well, where p+ does not belong")
        wanted = "p" if kind == "n" else "n"
        if any((diffusion - hole).is_empty() for hole in holes[wanted]):
            continue
        if any((diffusion - hole).is_empty() for hole in holes[kind]):
            article = "an" if kind == "n" else "a"
            findings.append(f"{label} at {where} lies in {article} {kind} ring only and is outside every "
                            f"guard ring of kind {wanted}")
        elif any((diffusion - hole).is_empty() for hole in outer["p"] + outer["n"]):
            findings.append(f"{label} at {where} lies only in a ring around other rings and is outside every "
                            f"guard ring of its own")
        else:
            findings.append(f"{label} at {where} is outside every guard ring")

    if need_ring and not closed:
        findings.append("holds no closed guard ring")
    rings = (f"{plural(len(holes['p']) + len(outer['p']), 'p ring')} and "
             f"{plural(len(holes['n']) + len(outer['n']), 'n ring')}")
    if outer["p"] or outer["n"]:
        rings += f" ({len(outer['p']) + len(outer['n'])} around other rings)"
    if diffusions:
        summary = f"{plural(len(diffusions), 'diffusion')} checked in {rings}"
    else:
        summary = f"{rings} with no diffusion"
    return findings, summary


# ONE FILE

def read_top(path):
    """The layout and its only top cell, or the reason there is none."""
    if not path.is_file():
        return None, "file not found"
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0].removesuffix(" in Layout.read")
        reason = re.sub(rf"(, in file)?: \S*{re.escape(path.name)}$", "", reason)
        return None, f"cannot be read as a layout ({reason})"
    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops)
        listed = f" ({names})" if names else ""
        return None, f"holds {plural(len(tops), 'top cell')}{listed}, exactly one is needed"
    return TopCell(layout, tops[0]), None


def check_file(path):
    """Lines to print for one file and whether it passes."""
    cell, problem = read_top(path)
    if cell is None:
        return [f"FAIL {path}: {problem}"], False
    has_capm = not cell.region(CAPM).is_empty()
    has_diff = not cell.region(DIFF).is_empty()
    has_tap = not cell.region(TAP).is_empty()
    if not (has_capm or has_diff or has_tap):
        return [f"FAIL {cell.name}: nothing to check in {path} (no capm, diff or tap)"], False

    findings, summaries = [], []
    if has_capm:
        found, summary = check_matrix(cell)
        findings += found
        summaries.append(f"capacitor matrix of {summary}")
    if has_tap or has_diff:
        found, summary = check_rings(cell, need_ring=not (has_capm or has_diff))
        findings += found
        if has_diff or not has_capm:
            summaries.append(summary)
    lines = [f"FAIL {cell.name}: {finding}" for finding in findings]
    described = " and ".join(summaries)
    if findings:
        lines.append(f"FAIL {cell.name}: {plural(len(findings), 'problem')}, {described} in {path}")
    else:
        lines.append(f"PASS {cell.name}: {described} in {path}")
    return lines, not findings


def main():
    parser = argparse.ArgumentParser(
        description="Check the dummy ring of every capacitor matrix and the guard rings of every MOS cell.")
    parser.add_argument("files", nargs="+", type=Path, metavar="FILE.gds")
    args = parser.parse_args()
    passed = 0
    for path in args.files:
        # A crash in one file is that file's failure and the others are still checked.
        try:
            lines, ok = check_file(path)
        except Exception as error:
            lines, ok = [f"FAIL {path}: check stopped by {type(error).__name__} ({error})"], False
        for line in lines:
            print(line)
        passed += ok
    print(f"rings: {passed} of {len(args.files)} cells pass")
    sys.exit(0 if passed == len(args.files) else 1)


if __name__ == "__main__":
    main()
