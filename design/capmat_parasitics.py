import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

from mosaic.capmat import HALVES, SWAP, net

MIM = "sky130_fd_pr__cap_mim_m3_1"
UNIT_FF = {7.0: 102.24, 4.0: 34.445}    # a unit of this side in ngspice at tt, as the caps bench reads it
SUFFIX = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3, "n": 1e6, "u": 1e9}
NUMBER = re.compile(r"^([-+0-9.eE]+)([a-zA-Z]?)$")
PORT = re.compile(r"^([A-Z][A-Z0-9_]*)([PN])_([TB])$")


class Netlist(NamedTuple):
    cell: str
    ports: tuple
    units: dict
    wiring: dict
    side: float


class Mirror(NamedTuple):
    pair: tuple
    ff: float
    mirror: tuple
    mirror_ff: float
    pct: float


class Half(NamedTuple):
    units: int
    own_ff: float
    top_vss_ff: float
    top_other_half_ff: float
    largest_into_top: tuple
    largest_bottom_into_top: tuple


# READING

def value_ff(text):
    match = NUMBER.match(text)
    if not match or match[2].lower() not in SUFFIX:
        raise ValueError(f"unreadable capacitance {text!r}")
    try:
        value = float(match[1]) * SUFFIX[match[2].lower()]
    except ValueError:
        raise ValueError(f"unreadable capacitance {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"unreadable capacitance {text!r}")
    return value


def mim_units(fields):
    """Plate pair, unit count and side of a MIM line."""
    if len(fields) < 4 or fields[3].lower() != MIM or any("=" in field for field in fields[1:3]):
        raise ValueError("not a two-terminal MIM line")
    parameters = {}
    for field in fields[4:]:
        key, equals, value = field.partition("=")
        key = key.lower()
        if not equals or key not in ("w", "l", "m") or key in parameters:
            raise ValueError(f"unexpected MIM parameter {field!r}")
        parameters[key] = value
    if "w" not in parameters or "l" not in parameters:
        raise ValueError("MIM without w and l")
    try:
        size = (float(parameters["w"]), float(parameters["l"]))
    except ValueError:
        raise ValueError(f"unreadable MIM size w={parameters['w']} l={parameters['l']}") from None
    if not all(math.isfinite(side) and side > 0 for side in size):
        raise ValueError(f"MIM of w={parameters['w']} l={parameters['l']} is not of a positive size")
    if size[0] != size[1]:
        raise ValueError(f"MIM of w={parameters['w']} l={parameters['l']}, units are square")
    count = parameters.get("m", "1")
    if not count.isdigit() or int(count) < 1:
        raise ValueError(f"m={count} is not a positive whole count")
    return frozenset(fields[1:3]), int(count), size[0]


def read_netlist(path):
    """Ports, MIM unit counts and parasitic fF for every unordered net pair of a flat extracted netlist."""
    path = Path(path)
    cell, ports, ended, outside, units, wiring, sides = None, (), False, None, {}, {}, set()
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        try:
            if keyword == ".subckt":
                if cell is not None or len(fields) < 2:
                    raise ValueError("a second .subckt, or one without a name, in a flat netlist")
                cell, ports = fields[1], tuple(fields[2:])
                if len(set(ports)) != len(ports):
                    raise ValueError("a port is listed twice")
            elif keyword == ".ends":
                ended = True
            elif keyword[0] == "x":
                pair, count, side = mim_units(fields)
                if sides and side not in sides:
                    raise ValueError(f"a unit of w=l={side:g} among units of w=l={next(iter(sides)):g}")
                sides.add(side)
                units[pair] = units.get(pair, 0) + count
            elif keyword[0] == "c":
                if len(fields) != 4 or fields[1] == fields[2]:
                    raise ValueError("not a capacitance between two nets")
                pair = frozenset(fields[1:3])
                value = value_ff(fields[3])
                if value < 0:
                    raise ValueError("a negative capacitance")
                wiring[pair] = wiring.get(pair, 0.0) + value
            else:
                raise ValueError("neither a comment, .subckt, .ends, a MIM nor a capacitance")
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}: {line.strip()!r}") from None
        if keyword[0] in "xc" and (cell is None or ended) and outside is None:
            outside = number
    if not units:
        raise ValueError(f"{path}: no MIM devices")
    if cell is None or not ended:
        raise ValueError(f"{path}: no .subckt and .ends around the devices")
    if outside is not None:
        raise ValueError(f"{path}:{outside}: device outside the .subckt")
    if "VSS" not in ports:
        raise ValueError(f"{path}: no VSS port")
    return Netlist(cell, ports, units, wiring, sides.pop())


# FIGURES

def capacitors(netlist):
    """Capacitor names in port order, each with the top and bottom plate of both halves."""
    found = {}
    for port in netlist.ports:
        if port == "VSS":
            continue
        match = PORT.match(port)
        if not match:
            raise ValueError(f"{netlist.cell}: port {port} is neither VSS nor NAME, half and plate")
        found.setdefault(match[1], set()).add(port)
    for name, ports in found.items():
        missing = [net(name, half, side) for half in HALVES for side in "TB"
                   if net(name, half, side) not in ports]
        if missing:
            raise ValueError(f"{netlist.cell}: capacitor {name.lower()} has no port {', '.join(missing)}")
    if not found:
        raise ValueError(f"{netlist.cell}: no capacitor ports")
    return list(found)


def unit_counts(netlist, names):
    owners = {net(name, half, side): (name, half) for name in names for half in HALVES for side in "TB"}
    counts = dict.fromkeys(owners.values(), 0)
    for pair, count in netlist.units.items():
        if pair == {"VSS"}:
            continue
        nets = sorted(pair)
        halves = {owners.get(net) for net in nets}
        if len(nets) == 2 and len(halves) == 1 and None not in halves:
            counts[halves.pop()] += count
            continue
        names_joined = {owners[net][0].lower() for net in nets if net in owners}
        if len(names_joined) > 1:
            raise ValueError(f"{netlist.cell}: a MIM joins {nets[0]} and {nets[1]}, "
                             f"nets of two capacitors {' and '.join(sorted(names_joined))}")
        if len(nets) == 1:
            raise ValueError(f"{netlist.cell}: a MIM has both plates on {nets[0]}")
        raise ValueError(f"{netlist.cell}: a MIM on {nets[0]} and {nets[1]} is not between the plates of one half")
    for (name, half), count in counts.items():
        if not count:
            raise ValueError(f"{netlist.cell}: {name.lower()} {half} has no MIM unit")
    return counts


def couplings(netlist, net):
    return {next(iter(pair - {net})): value for pair, value in netlist.wiring.items() if net in pair}


def largest(coupled, nets):
    candidates = [(value, net) for net, value in coupled.items() if net in nets]
    if not candidates:
        return None
    value, net = max(candidates)
    return net, value


def figures(netlist, unit_ff):
    """Figures of every capacitor and half, keyed by (NAME, half)."""
    names = capacitors(netlist)
    counts = unit_counts(netlist, names)
    bottoms = {net(name, half, "B") for name in names for half in HALVES}
    found = {}
    for name in names:
        for half in HALVES:
            top, bottom = net(name, half, "T"), net(name, half, "B")
            coupled = couplings(netlist, top)
            found[name, half] = Half(
                units=counts[name, half],
                own_ff=counts[name, half] * unit_ff + coupled.get(bottom, 0.0),
                top_vss_ff=coupled.get("VSS", 0.0),
                top_other_half_ff=coupled.get(net(name, SWAP[half], "T"), 0.0),
                largest_into_top=largest(coupled, set(coupled) - {bottom, "VSS"}),
                largest_bottom_into_top=largest(coupled, bottoms - {bottom}))
    return found


def asymmetries(netlist, found):
    """Top-plate load to VSS, difference between halves in percent of their mean, by NAME."""
    result = {}
    for name in dict.fromkeys(name for name, _ in found):
        loads = [found[name, half].top_vss_ff for half in HALVES]
        mean = sum(loads) / len(loads)
        if mean <= 0:
            raise ValueError(f"{netlist.cell}: {name.lower()} has no top-plate coupling to VSS, "
                             "so its asymmetry is undefined")
        result[name] = 100 * (max(loads) - min(loads)) / mean
    return result


def percent_of_mean(a, b):
    return 100 * abs(a - b) / ((a + b) / 2)


def bottom_loads(netlist, names):
    """Bottom-plate load to VSS of both halves, by NAME."""
    loads = {}
    for name in names:
        loads[name] = tuple(couplings(netlist, net(name, half, "B")).get("VSS", 0.0) for half in HALVES)
        if sum(loads[name]) <= 0:
            raise ValueError(f"{netlist.cell}: {name.lower()} has no bottom-plate coupling to VSS, "
                             "so its asymmetry is undefined")
    return loads


def mirror_net(port):
    match = PORT.match(port)
    return net(match[1], SWAP[match[2].lower()], match[3])


def bottom_mirrors(netlist, names):
    """Every coupling between bottom plates beside its mirror image, the same pair with p and n exchanged.

    A coupling whose mirror is absent counts as 0 fF against it, 200% of their mean.
    """
    order = {net(name, half, "B"): k for k, (name, half) in enumerate((n, h) for n in names for h in HALVES)}

    def ordered(pair):
        return tuple(sorted(pair, key=order.get))

    def place(pair):
        return tuple(order[port] for port in ordered(pair))

    seen, found = set(), []
    for pair, value in netlist.wiring.items():
        if not pair <= order.keys() or pair in seen:
            continue
        mirror = frozenset(mirror_net(port) for port in pair)
        seen |= {pair, mirror}
        mirror_value = netlist.wiring.get(mirror, 0.0)
        if max(value, mirror_value) <= 0:
            continue
        # larger first, and in port order when equal
        if (-mirror_value, place(mirror)) < (-value, place(pair)):
            pair, mirror, value, mirror_value = mirror, pair, mirror_value, value
        found.append(Mirror(ordered(pair), value, ordered(mirror), mirror_value,
                            percent_of_mean(value, mirror_value)))
    return sorted(found, key=lambda item: min(place(item.pair), place(item.mirror)))


# REPORT

COLUMNS = ("capacitor", "half", "units", "own_fF", "top_vss_fF", "top_vss_asymmetry_pct", "top_other_half_fF",
           "largest_into_top", "fF", "largest_bottom_into_top", "fF")


def coupling_cells(pair):
    return ("none", "-") if pair is None else (pair[0], f"{pair[1]:.3f}")


def table(found, asymmetry):
    rows = [COLUMNS]
    for (name, half), figure in found.items():
        rows.append((name.lower(), half, str(figure.units), f"{figure.own_ff:.3f}", f"{figure.top_vss_ff:.3f}",
                     f"{asymmetry[name]:.3f}", f"{figure.top_other_half_ff:.3f}",
                     *coupling_cells(figure.largest_into_top), *coupling_cells(figure.largest_bottom_into_top)))
    return aligned(rows, text_columns=(0, 1, 7, 9))


def bottom_table(loads, asymmetry):
    rows = [("bottom_plate", "p_vss_fF", "n_vss_fF", "asymmetry_pct")]
    for name, (p_ff, n_ff) in loads.items():
        rows.append((name.lower(), f"{p_ff:.3f}", f"{n_ff:.3f}", f"{asymmetry[name]:.3f}"))
    return aligned(rows, text_columns=(0,))


def pair_name(pair):
    return "-".join(pair)


def mirror_table(mirrors):
    rows = [("bottom_coupling", "fF", "mirror", "mirror_fF", "asymmetry_pct")]
    for item in mirrors:
        mirror_ff = f"{item.mirror_ff:.3f}" if item.mirror_ff > 0 else "absent"
        rows.append((pair_name(item.pair), f"{item.ff:.3f}", pair_name(item.mirror), mirror_ff, f"{item.pct:.3f}"))
    return aligned(rows, text_columns=(0, 2))


def aligned(rows, text_columns):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    return ["  ".join(cell.ljust(width) if column in text_columns else cell.rjust(width)
                      for column, (cell, width) in enumerate(zip(row, widths))).rstrip() for row in rows]


def summary(found, asymmetry, bottom_asymmetry, mirrors):
    lines = []
    worst = max(asymmetry, key=asymmetry.get)
    lines += [f"# worst_top_vss_asymmetry_pct at {worst.lower()}",
              f"worst_top_vss_asymmetry_pct = {asymmetry[worst]:.4f}"]
    pairs = [(figure.largest_bottom_into_top[1], figure.largest_bottom_into_top[0], net(name, half, "T"))
             for (name, half), figure in found.items() if figure.largest_bottom_into_top]
    if pairs:
        value, bottom, top = max(pairs)
        lines.append(f"# worst_bottom_into_top_fF at {bottom} into {top}")
    else:
        value = 0.0
        lines.append("# worst_bottom_into_top_fF at none, no bottom plate couples into another top plate")
    lines.append(f"worst_bottom_into_top_fF = {value:.4f}")
    name, half = max(found, key=lambda key: found[key].top_other_half_ff)
    lines += [f"# worst_top_other_half_fF at {name.lower()}",
              f"worst_top_other_half_fF = {found[name, half].top_other_half_ff:.4f}"]
    worst = max(bottom_asymmetry, key=bottom_asymmetry.get)
    lines += [f"# worst_bottom_vss_asymmetry_pct at {worst.lower()}",
              f"worst_bottom_vss_asymmetry_pct = {bottom_asymmetry[worst]:.4f}"]
    if mirrors:
        item = max(mirrors, key=lambda item: (item.pct, item.ff))  # the larger coupling among equals
        lines.append(f"# worst_bottom_mirror_pct at {pair_name(item.pair)} against {pair_name(item.mirror)}")
        value = item.pct
    else:
        value = 0.0
        lines.append("# worst_bottom_mirror_pct at none, no bottom plate couples to another")
    lines.append(f"worst_bottom_mirror_pct = {value:.4f}")
    return lines


# BOUNDS

def broken_bounds(found, asymmetry, bottom, args):
    loads, bottom_asymmetry, mirrors = bottom
    broken = []
    for (name, half), figure in found.items():
        label = f"{name.lower()} {half}"
        other = found[name, SWAP[half]]
        if (args.max_asymmetry_pct is not None and asymmetry[name] > args.max_asymmetry_pct
                and figure.top_vss_ff > other.top_vss_ff):
            broken.append(f"{label}: top plate to VSS {figure.top_vss_ff:.3f} fF against {other.top_vss_ff:.3f} fF "
                          f"on the other half, {asymmetry[name]:.3f}% above --max-asymmetry-pct {args.max_asymmetry_pct:g}")
        pair = figure.largest_bottom_into_top
        if args.max_bottom_into_top_ff is not None and pair and pair[1] > args.max_bottom_into_top_ff:
            broken.append(f"{label}: {pair[0]} into {net(name, half, 'T')} {pair[1]:.3f} fF "
                          f"above --max-bottom-into-top-ff {args.max_bottom_into_top_ff:g}")
        if args.max_other_half_ff is not None and figure.top_other_half_ff > args.max_other_half_ff:
            broken.append(f"{label}: top plate to the other half's top plate {figure.top_other_half_ff:.3f} fF "
                          f"above --max-other-half-ff {args.max_other_half_ff:g}")
    if args.max_bottom_asymmetry_pct is not None:
        for name, pct in bottom_asymmetry.items():
            if pct > args.max_bottom_asymmetry_pct:
                (larger, larger_ff), (_, smaller_ff) = sorted(zip(HALVES, loads[name]), key=lambda item: -item[1])
                broken.append(f"{name.lower()} {larger}: bottom plate to VSS {larger_ff:.3f} fF against "
                              f"{smaller_ff:.3f} fF on the other half, {pct:.3f}% "
                              f"above --max-bottom-asymmetry-pct {args.max_bottom_asymmetry_pct:g}")
    if args.max_bottom_mirror_pct is not None:
        for item in mirrors:
            if item.pct > args.max_bottom_mirror_pct:
                against = (f"{item.mirror_ff:.3f} fF on its mirror {pair_name(item.mirror)}" if item.mirror_ff > 0
                           else f"no coupling on its mirror {pair_name(item.mirror)}")
                broken.append(f"{pair_name(item.pair)}: bottom plates couple by {item.ff:.3f} fF against {against}, "
                              f"{item.pct:.3f}% above --max-bottom-mirror-pct {args.max_bottom_mirror_pct:g}")
    return broken


def number(zero_allowed):
    def parse(text):
        try:
            value = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
        if not math.isfinite(value) or value < 0 or (value == 0 and not zero_allowed):
            raise argparse.ArgumentTypeError(f"{text} is out of range")
        return value
    return parse


def main():
    parser = argparse.ArgumentParser(
        description="Parasitics of each capacitor half of an extracted capacitor matrix, with optional bounds.")
    parser.add_argument("netlist", help="flat netlist written by signoff extract")
    parser.add_argument("--unit-ff", type=number(zero_allowed=False),
                        help="capacitance of one MIM unit (default: the kit's unit at tt for the sides "
                             f"{', '.join(f'{side:g}' for side in UNIT_FF)} um)")
    parser.add_argument("--max-asymmetry-pct", type=number(zero_allowed=True),
                        help="fail if the two halves' top-plate loads to VSS differ by more, in percent of their mean")
    parser.add_argument("--max-bottom-into-top-ff", type=number(zero_allowed=True),
                        help="fail if any other bottom plate couples more into a top plate")
    parser.add_argument("--max-other-half-ff", type=number(zero_allowed=True),
                        help="fail if a top plate couples more into the other half's top plate")
    parser.add_argument("--max-bottom-asymmetry-pct", type=number(zero_allowed=True),
                        help="fail if the two halves' bottom-plate loads to VSS differ by more, in percent of their mean")
    parser.add_argument("--max-bottom-mirror-pct", type=number(zero_allowed=True),
                        help="fail if a coupling between bottom plates and its mirror image differ by more, "
                             "in percent of their mean (an absent mirror is 200%%)")
    args = parser.parse_args()
    try:
        netlist = read_netlist(args.netlist)
    except FileNotFoundError:
        sys.exit(f"capmat_parasitics: {args.netlist}: no such file")
    except UnicodeDecodeError:
        sys.exit(f"capmat_parasitics: {args.netlist}: not a text netlist")
    except (OSError, ValueError) as error:
        sys.exit(f"capmat_parasitics: {error}")
    unit_ff = args.unit_ff if args.unit_ff is not None else UNIT_FF.get(netlist.side)
    if unit_ff is None:
        sys.exit(f"capmat_parasitics: {args.netlist}: no unit capacitance known for units of w=l={netlist.side:g}, "
                 f"give --unit-ff")
    try:
        found = figures(netlist, unit_ff)
        asymmetry = asymmetries(netlist, found)
        names = list(dict.fromkeys(name for name, _ in found))
        loads = bottom_loads(netlist, names)
        bottom_asymmetry = {name: percent_of_mean(*load) for name, load in loads.items()}
        mirrors = bottom_mirrors(netlist, names)
    except ValueError as error:
        sys.exit(f"capmat_parasitics: {args.netlist}: {error}")
    print(f"{netlist.cell}, {args.netlist}, {unit_ff:g} fF a unit of {netlist.side:g} um")
    print("\n".join(table(found, asymmetry)))
    print()
    print("\n".join(bottom_table(loads, bottom_asymmetry)))
    print()
    print("\n".join(mirror_table(mirrors)))
    print()
    print("\n".join(summary(found, asymmetry, bottom_asymmetry, mirrors)))
    broken = broken_bounds(found, asymmetry, (loads, bottom_asymmetry, mirrors), args)
    for line in broken:
        print(f"capmat_parasitics: {netlist.cell} {line}", file=sys.stderr)
    if broken:
        sys.exit(f"capmat_parasitics: {netlist.cell} breaks {len(broken)} bound{'s' * (len(broken) > 1)}")


if __name__ == "__main__":
    main()
