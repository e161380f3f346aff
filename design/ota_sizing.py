import argparse
import bisect
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from design.corners import CornerError, corners, tables
from design.spec import load
from mosaic.mos import connect, finger_order, pair_order, parted

ROOT = Path(__file__).resolve().parent.parent
INPUT = ROOT / "design" / "ota.toml"
SIZES = ROOT / "design" / "ota_sizes.txt"
SCHEMATICS = ROOT / "xschem"
TABLES = ROOT / "design" / "gmid"
TABLE_WIDTH = 5.0                        # um, the swept device
GRID = 0.01
MIN_WIDTH = 0.42                         # difftap.2
SATURATION_FLOOR = 0.1                   # V, about four thermal voltages, where weak inversion saturates

KEYS = {
    "bias": ("unit_ua", "ibias_ua", "pair_ua", "branch_ua", "pbias_ua", "nweak_ua", "vicm", "vcm", "fold_v", "top_v"),
    "gmid": ("pair", "psource", "nsource", "ncascode", "pcascode"),
    "length": ("pair", "psource", "nsource", "cascode", "nweak", "pweak"),
    "finger": ("pair", "psource", "nsource", "cascode", "nweak", "pweak"),
    "load": ("feedback", "summing", "output", "cmfb_sense", "cmfb_switched", "clock_khz"),
}


class SizingError(ValueError):
    pass


# INPUT

def read_input(path=INPUT):
    path = Path(path)
    data = load(path, SizingError)
    for section, keys in KEYS.items():
        if not isinstance(data.get(section), dict):
            raise SizingError(f"{path}: section [{section}] is missing")
        extra = set(data[section]) - set(keys)
        if extra:
            raise SizingError(f"{path}: unknown key {section}.{sorted(extra)[0]}")
        for key in keys:
            if key not in data[section]:
                raise SizingError(f"{path}: {section}.{key} is missing")
            value = data[section][key]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise SizingError(f"{path}: {section}.{key} must be a number, got {value!r}")
            if not math.isfinite(value):
                raise SizingError(f"{path}: {section}.{key} must be finite, got {value}")
            if key not in ("vicm", "vcm") and value <= 0:
                raise SizingError(f"{path}: {section}.{key} must be above zero, got {value}")
    extra = set(data) - set(KEYS)
    if extra:
        raise SizingError(f"{path}: unknown section [{sorted(extra)[0]}]")
    return data


# TABLES

class Table:
    """gm/Id curves of one corner, keyed by device, length, vds and vsb, each over vgs."""

    COLUMNS = ("id", "gm", "gds", "cgg", "cdb", "vdsat", "sid", "sid_thermal")

    def __init__(self, path):
        self.path = Path(path)
        self.curves = {}
        try:
            lines = self.path.read_text().splitlines()
        except FileNotFoundError:
            raise SizingError(f"{self.path}: no such table; run design/gmid.py")
        header = [line for line in lines if not line.startswith("#")][:1]
        if header != ["device l vds vsb vgs " + " ".join(self.COLUMNS)]:
            raise SizingError(f"{self.path}: not a gm/Id table")
        for number, line in enumerate(lines, 1):
            if line.startswith("#") or line.startswith("device"):
                continue
            fields = line.split()
            try:
                device, values = fields[0], [float(v) for v in fields[1:]]
            except (IndexError, ValueError):
                raise SizingError(f"{self.path}:{number}: unreadable line")
            if device not in ("nfet", "pfet") or len(values) != 4 + len(self.COLUMNS):
                raise SizingError(f"{self.path}:{number}: unreadable line")
            l, vds, vsb, vgs = values[:4]
            self.curves.setdefault((device, l), {}).setdefault((vds, vsb), []).append((vgs, values[4:]))
        if not self.curves:
            raise SizingError(f"{self.path}: holds no curve")

    def lengths(self, device):
        return sorted(l for d, l in self.curves if d == device)

    def _grid(self, device, l):
        if (device, l) not in self.curves:
            raise SizingError(f"{self.path}: no {device} of L = {l} um; the tables hold {self.lengths(device)}")
        grid = self.curves[(device, l)]
        return sorted({vds for vds, _ in grid}), sorted({vsb for _, vsb in grid}), grid

    @staticmethod
    def _at_density(curve, density):
        """Columns of one curve where the drain current is density, by log interpolation over vgs."""
        currents = [row[1][0] for row in curve]
        if not currents[0] <= density <= currents[-1]:
            return None
        k = max(1, bisect.bisect_left(currents, density))
        (v0, a), (v1, b) = curve[k - 1], curve[k]
        t = (math.log(density) - math.log(a[0])) / (math.log(b[0]) - math.log(a[0]))
        mixed = [x + t * (y - x) if math.isnan(x) or x <= 0 or y <= 0 else math.exp(math.log(x) + t * (math.log(y) - math.log(x)))
                 for x, y in zip(a, b)]
        return v0 + t * (v1 - v0), mixed

    @staticmethod
    def _bracket(values, x):
        if x <= values[0]:
            return values[0], values[0], 0.0
        if x >= values[-1]:
            return values[-1], values[-1], 0.0
        k = bisect.bisect_right(values, x)
        return values[k - 1], values[k], (x - values[k - 1]) / (values[k] - values[k - 1])

    def point(self, device, l, width, current, vds, vsb=0.0):
        """Operating point of a device of total width carrying current, by its table curves."""
        vds_grid, vsb_grid, grid = self._grid(device, l)
        density = current * TABLE_WIDTH / width
        d0, d1, td = self._bracket(vds_grid, vds)
        s0, s1, ts = self._bracket(vsb_grid, vsb)
        found = {}
        for vds_key in {d0, d1}:
            for vsb_key in {s0, s1}:
                result = self._at_density(sorted(grid[(vds_key, vsb_key)]), density)
                if result is None:
                    raise SizingError(f"{device} L = {l} um at {current * 1e6:.3g} uA in {width:.3g} um is outside "
                                      f"the table ({self.path.name}); the current density cannot be reached")
                found[(vds_key, vsb_key)] = result

        def blend(index):
            def value(vds_key, vsb_key):
                vgs, columns = found[(vds_key, vsb_key)]
                return vgs if index is None else columns[index]
            if index == self.COLUMNS.index("gds"):
                # gds falls about exponentially with vds in saturation
                low = math.exp(math.log(value(d0, s0)) + td * (math.log(value(d1, s0)) - math.log(value(d0, s0))))
                high = math.exp(math.log(value(d0, s1)) + td * (math.log(value(d1, s1)) - math.log(value(d0, s1))))
            else:
                low = value(d0, s0) + td * (value(d1, s0) - value(d0, s0))
                high = value(d0, s1) + td * (value(d1, s1) - value(d0, s1))
            return low + ts * (high - low)

        scale = width / TABLE_WIDTH
        values = {name: blend(k) for k, name in enumerate(self.COLUMNS)}
        # Noise is swept at vsb = 0 only, so a device above its body takes the noise of the same current there.
        unbiased = [self._at_density(sorted(grid[(vds_key, vsb_grid[0])]), density) for vds_key in (d0, d1)]
        for name in ("sid", "sid_thermal"):
            k = self.COLUMNS.index(name)
            if None in unbiased:
                values[name] = math.nan
                continue
            low, high = unbiased[0][1][k], unbiased[1][1][k]
            values[name] = low + td * (high - low)
        return Point(vgs=blend(None), id=current, gm=values["gm"] * scale, gds=values["gds"] * scale,
                     cgg=values["cgg"] * scale, cdb=values["cdb"] * scale, vdsat=values["vdsat"], vds=vds,
                     sid=values["sid"] * scale, sid_thermal=values["sid_thermal"] * scale)

    def density_at_gmid(self, device, l, target, vds, vsb=0.0):
        """Drain current of the swept width where gm/Id falls to target on the strong-inversion side."""
        vds_grid, vsb_grid, grid = self._grid(device, l)
        d0, _, _ = self._bracket(vds_grid, vds)
        curve = sorted(grid[(d0, vsb_grid[0])])
        ratios = [(vgs, columns[1] / columns[0], columns[0]) for vgs, columns in curve if columns[0] > 0]
        peak = max(range(len(ratios)), key=lambda k: ratios[k][1])
        for (v0, r0, i0), (v1, r1, i1) in zip(ratios[peak:], ratios[peak + 1:]):
            if r1 <= target <= r0:
                t = (r0 - target) / (r0 - r1)
                return math.exp(math.log(i0) + t * (math.log(i1) - math.log(i0)))
        raise SizingError(f"{device} L = {l} um cannot reach gm/Id = {target} (its peak is {ratios[peak][1]:.1f})")

    @staticmethod
    def _id_at_vgs(curve, device, l, vgs):
        """Drain current of one curve at vgs, by log interpolation."""
        for (v0, a), (v1, b) in zip(curve, curve[1:]):
            if v0 <= vgs <= v1:
                t = (vgs - v0) / (v1 - v0)
                return math.exp(math.log(a[0]) + t * (math.log(b[0]) - math.log(a[0])))
        raise SizingError(f"{device} L = {l} um: vgs = {vgs:.3f} V is outside the table")

    def current(self, device, l, width, vgs, vds):
        """Drain current of a device of total width at vgs and vds (vsb = 0), interpolated in log(id) and vds."""
        vds_grid, vsb_grid, grid = self._grid(device, l)
        d0, d1, td = self._bracket(vds_grid, vds)
        low, high = (self._id_at_vgs(sorted(grid[(key, vsb_grid[0])]), device, l, vgs) for key in (d0, d1))
        return (low + td * (high - low)) * width / TABLE_WIDTH

    def density_at_vgs(self, device, l, vgs, vds):
        """Drain current of the swept width at vgs, on the vds row at or below vds (vsb = 0)."""
        vds_grid, vsb_grid, grid = self._grid(device, l)
        d0, _, _ = self._bracket(vds_grid, vds)
        return self._id_at_vgs(sorted(grid[(d0, vsb_grid[0])]), device, l, vgs)


@dataclass
class Point:
    vgs: float
    id: float
    gm: float
    gds: float
    cgg: float
    cdb: float
    vdsat: float
    vds: float
    sid: float
    sid_thermal: float

    @property
    def saturation_margin(self):
        return self.vds - max(self.vdsat, SATURATION_FLOOR)


def corner_plan():
    """MOS table and VDD of every corner of the specification and of the crossings run by make crossings."""
    try:
        found = corners("all")
    except CornerError as error:
        raise SizingError(str(error))
    return {name: (table, found[name].vdd) for name, table in tables(found).items()}


def load_table(name):
    return Table(TABLES / f"{corner_plan()[name][0]}.txt")


# SIZING AT TT

def snap_width(width):
    return round(math.ceil(width / GRID - 1e-9) * GRID, 2)


def fingers_for(width, widest, step=2):
    """Fewest fingers no wider than widest, in a multiple of step.

    A mirror's unit takes two fingers that share a drain. A pair takes four a side, so that its
    halves are whole units and no dummy stands between a drain and the source.
    """
    count = max(1, math.ceil(width / widest - 1e-9))
    count = step * math.ceil(count / step)
    finger = snap_width(max(width / count, MIN_WIDTH))
    return count, finger


def units(data, key):
    unit = data["bias"]["unit_ua"]
    count = data["bias"][key] / unit
    if abs(count - round(count)) > 1e-9:
        raise SizingError(f"bias.{key} = {data['bias'][key]} uA is not a whole number of {unit} uA units")
    return int(round(count))


def size(data, table):
    bias, gmid, length, finger = data["bias"], data["gmid"], data["length"], data["finger"]
    if bias["vicm"] >= bias["vcm"]:
        raise SizingError(f"VICM ({bias['vicm']} V) must lie below VCM ({bias['vcm']} V)")
    i1, i2 = bias["pair_ua"] * 1e-6, bias["branch_ua"] * 1e-6
    vdd = corner_plan()["tt"][1]
    counts = {
        "fold": units(data, "pair_ua") + units(data, "branch_ua"),
        "tail": 2 * units(data, "pair_ua"),
        "top": units(data, "branch_ua"),
        "ibias": units(data, "ibias_ua"),
        "pbias": units(data, "pbias_ua"),
        "nweak": units(data, "nweak_ua"),
    }
    sizes = {}

    # input pair and current sources from the gm/Id aims
    vsd_pair = vdd - bias["top_v"] - bias["fold_v"] - 0.3
    width = i1 * TABLE_WIDTH / table.density_at_gmid("pfet", length["pair"], gmid["pair"], vsd_pair)
    sizes["pair"] = ("pfet_01v8", length["pair"], *fingers_for(width, finger["pair"], 4))
    unit = bias["unit_ua"] * 1e-6
    width = unit * TABLE_WIDTH / table.density_at_gmid("pfet", length["psource"], gmid["psource"], bias["top_v"])
    sizes["psource"] = ("pfet_01v8", length["psource"], *fingers_for(width, finger["psource"]))
    width = unit * TABLE_WIDTH / table.density_at_gmid("nfet", length["nsource"], gmid["nsource"], bias["fold_v"])
    sizes["nsource"] = ("nfet_01v8", length["nsource"], *fingers_for(width, finger["nsource"]))
    width = i2 * TABLE_WIDTH / table.density_at_gmid("nfet", length["cascode"], gmid["ncascode"],
                                                     bias["vcm"] - bias["fold_v"], bias["fold_v"])
    sizes["ncascode"] = ("nfet_01v8", length["cascode"], *fingers_for(width, finger["cascode"], 4))
    width = i2 * TABLE_WIDTH / table.density_at_gmid("pfet", length["cascode"], gmid["pcascode"],
                                                     vdd - bias["top_v"] - bias["vcm"], bias["top_v"])
    sizes["pcascode"] = ("pfet_01v8", length["cascode"], *fingers_for(width, finger["cascode"], 4))

    # cascode bias diodes from the gate voltage that puts the fold and top nodes in place. The NMOS diode is
    # one unit, and its two-unit branch feeds the PMOS diode of four units.
    ncas = device_point(table, sizes["ncascode"], i2, bias["vcm"] - bias["fold_v"], bias["fold_v"])
    vbn2 = bias["fold_v"] + ncas.vgs
    width = bias["nweak_ua"] * 1e-6 * TABLE_WIDTH / table.density_at_vgs("nfet", length["nweak"], vbn2, min(vbn2, 1.0))
    sizes["nweak"] = ("nfet_01v8", length["nweak"], *fingers_for(width, finger["nweak"]))
    pcas = device_point(table, sizes["pcascode"], i2, vdd - bias["top_v"] - bias["vcm"], bias["top_v"])
    vbp2 = bias["top_v"] + pcas.vgs
    width = 2 * bias["nweak_ua"] * 1e-6 * TABLE_WIDTH / table.density_at_vgs("pfet", length["pweak"], vbp2, min(vbp2, 1.0))
    sizes["pweak"] = ("pfet_01v8", length["pweak"], *fingers_for(width / 4, finger["pweak"]))
    return sizes, counts


def device_point(table, size, current, vds, vsb=0.0):
    device, l, count, finger = size
    return table.point(device.split("_")[0], l, count * finger, current, vds, vsb)


# PREDICTIONS AT ONE CORNER

def settle_fixed(function, start, steps=30):
    value = start
    for _ in range(steps):
        value = function(value)
    return value


def predict(data, sizes, counts, table, vdd):
    bias, load = data["bias"], data["load"]
    i1, i2 = bias["pair_ua"] * 1e-6, bias["branch_ua"] * 1e-6

    def point(name, current, vds, vsb=0.0, units_of=1):
        device, l, count, finger = sizes[name]
        return table.point(device.split("_")[0], l, units_of * count * finger, current, vds, vsb)

    # bias voltages
    nweak = point("nweak", bias["nweak_ua"] * 1e-6, 1.0)
    nweak = point("nweak", bias["nweak_ua"] * 1e-6, nweak.vgs)
    pweak = point("pweak", 2 * bias["nweak_ua"] * 1e-6, 1.0, units_of=4)
    pweak = point("pweak", 2 * bias["nweak_ua"] * 1e-6, pweak.vgs, units_of=4)
    vfold = settle_fixed(lambda v: nweak.vgs - point("ncascode", i2, max(bias["vcm"] - v, 0.05), max(v, 0.0)).vgs,
                         bias["fold_v"])
    vtop = settle_fixed(lambda v: pweak.vgs - point("pcascode", i2, max(vdd - v - bias["vcm"], 0.05), max(v, 0.0)).vgs,
                        bias["top_v"])
    if vfold <= 0 or vtop <= 0:
        raise SizingError(f"a cascode bias leaves no voltage across a current source (fold {vfold:.3f} V, "
                          f"top {vtop:.3f} V)")
    vtail = settle_fixed(lambda v: bias["vicm"] + point("pair", i1, max(v - vfold, 0.05)).vgs, 1.2)
    points = {
        "pair": point("pair", i1, vtail - vfold),
        "tail": point("psource", 2 * i1, vdd - vtail, units_of=counts["tail"]),
        "fold": point("nsource", i1 + i2, vfold, units_of=counts["fold"]),
        "ncascode": point("ncascode", i2, bias["vcm"] - vfold, vfold),
        "pcascode": point("pcascode", i2, vdd - vtop - bias["vcm"], vtop),
        "top": point("psource", i2, vtop, units_of=counts["top"]),
    }

    # tail current as the PMOS mirror copies its diode, at the tail's own vds
    device, l, fingers, finger = sizes["psource"]
    diode = point("psource", bias["pbias_ua"] * 1e-6, 1.0, units_of=counts["pbias"])
    diode = point("psource", bias["pbias_ua"] * 1e-6, diode.vgs, units_of=counts["pbias"])
    tail_current = table.current("pfet", l, counts["tail"] * fingers * finger, diode.vgs, vdd - vtail)

    # gain
    pair, fold, ncas, pcas, top = (points[k] for k in ("pair", "fold", "ncascode", "pcascode", "top"))
    r_low = 1 / (fold.gds + pair.gds)
    r_n = 1 / ncas.gds + (1 + ncas.gm / ncas.gds) * r_low
    r_p = 1 / pcas.gds + (1 + pcas.gm / pcas.gds) / top.gds
    r_cmfb = 1 / (load["clock_khz"] * 1e3 * load["cmfb_switched"] * 1e-12)
    r_out = 1 / (1 / r_n + 1 / r_p + 1 / r_cmfb)
    gain = pair.gm * r_out
    static_gain = pair.gm / (1 / r_n + 1 / r_p)

    # loop in unity feedback with the integrator's load, and the integrator itself
    c_in = pair.cgg
    beta = load["feedback"] / (load["feedback"] + load["summing"] + c_in * 1e12)
    c_own = (ncas.cdb + pcas.cdb) + (load["cmfb_sense"] + load["cmfb_switched"]) * 1e-12
    c_integrator = load["output"] * 1e-12 + (1 - beta) * load["feedback"] * 1e-12 + c_own
    unity_hz = pair.gm / (2 * math.pi * c_integrator)
    c_fold = ncas.cgg + fold.cdb + pair.cdb
    c_top = pcas.cgg + top.cdb
    pole_fold = ncas.gm / (2 * math.pi * c_fold)
    pole_top = pcas.gm / (2 * math.pi * c_top)
    phase_margin = 90 - math.degrees(math.atan(unity_hz / pole_fold) + math.atan(unity_hz / pole_top))
    tau = c_integrator / (beta * pair.gm)
    slew = min(i1, i2) / c_integrator

    # swing and headroom
    low = vfold + max(ncas.vdsat, SATURATION_FLOOR)
    high = vdd - vtop - max(pcas.vdsat, SATURATION_FLOOR)
    swing = 2 * min(bias["vcm"] - low, high - bias["vcm"])
    headroom = bias["vicm"] + pair.vgs + max(points["tail"].vdsat, SATURATION_FLOOR)

    # current from VDD, the IBIAS pin's own current apart
    supply = 2 * i1 + 2 * i2 + (bias["pbias_ua"] + 3 * bias["nweak_ua"]) * 1e-6

    # input-referred noise, differential, at 80 kHz
    total = 2 * (pair.sid + fold.sid + top.sid) / pair.gm ** 2
    thermal = 2 * (pair.sid_thermal + fold.sid_thermal + top.sid_thermal) / pair.gm ** 2
    return {
        "points": points, "vfold": vfold, "vtop": vtop, "vtail": vtail, "vbn2": nweak.vgs, "vbp2": pweak.vgs,
        "gain_db": 20 * math.log10(gain), "static_gain_db": 20 * math.log10(static_gain),
        "r_out": r_out, "r_cmfb": r_cmfb, "tail_ua": tail_current * 1e6,
        "unity_mhz": unity_hz / 1e6, "pm_deg": phase_margin, "beta": beta, "c_in": c_in,
        "c_load": c_integrator, "tau_ns": tau * 1e9, "slew_v_us": slew / 1e6,
        "swing_v": swing, "headroom_v": headroom, "vdd": vdd, "supply_ua": supply * 1e6,
        "noise_nv": math.sqrt(total) * 1e9, "thermal_nv": math.sqrt(thermal) * 1e9,
        "flicker_nv": math.sqrt(max(total - thermal, 0.0)) * 1e9,
    }


def check_saturation(result, corner):
    for name, p in result["points"].items():
        if p.saturation_margin < 0:
            raise SizingError(f"{corner}: {name} is out of saturation (vds {p.vds:.3f} V, "
                              f"vdsat {max(p.vdsat, SATURATION_FLOOR):.3f} V)")


# OUTPUT

# Cells of the OTA: group of their unit device, and unit count of every branch (None for a pair).
CELLS = {
    "ota_pair": ("pair", None),
    "ota_pmirror": ("psource", ("pbias", "tail", "top", "top", "nweak")),
    "ota_nbias": ("nsource", ("ibias", "pbias")),
    "ota_fold": ("nsource", ("fold", "fold")),
    "ota_ncas": ("ncascode", None),
    "ota_pcas": ("pcascode", None),
    "ota_nweak": ("nweak", (1, 2)),
    "ota_pweak": ("pweak", (2, 2)),
}
COMMON_GATE = ("ota_ncas", "ota_pcas")


def branch_counts(counts, branches):
    return tuple(branch if isinstance(branch, int) else counts[branch] for branch in branches)


# Dummy kinds that the cells' schematics hold, by the nets of the two strips beside a dummy
DUMMY_KEYS = {
    ("S", "S"): "dummies",
    ("B", "SA"): "dummies_sa_b",
    ("SA", "SB"): "dummies_sa_sb",
    ("SB", "SB"): "dummies_sb_sb",
    ("D1", "S"): "dummies_d1_s",
    ("D2", "S"): "dummies_d2_s",
}


def dummies(cell, sizes, counts):
    """Dummy fingers of a cell as the row generator orders them, by the nets on their two sides."""
    group, branches = CELLS[cell]
    fingers = sizes[group][2]
    if branches is None and cell in COMMON_GATE:
        order = parted(pair_order(fingers, 1))
        strips, _ = connect(order, {"A": "SA", "B": "SB"}, {"A": "DA", "B": "DB"}, {"A": "G", "B": "G"}, "B")
    elif branches is None:
        order = pair_order(fingers, 1)
        strips, _ = connect(order, "S", {"A": "DA", "B": "DB"}, {"A": "GA", "B": "GB"}, "B", outer="drain")
    else:
        labels = tuple(str(k) for k in range(1, len(branches) + 1))
        order = finger_order(labels, branch_counts(counts, branches), fingers, 1)
        strips, _ = connect(order, "S", {label: f"D{label}" for label in labels}, {label: "G" for label in labels},
                            "B", outer="drain")
    found = {}
    for k, label in enumerate(order):
        if label is None:
            kind = tuple(sorted((strips[k], strips[k + 1])))
            if kind not in DUMMY_KEYS:
                raise SizingError(f"{cell}: a dummy between {kind[0]} and {kind[1]}, which its schematic does not hold")
            found[DUMMY_KEYS[kind]] = found.get(DUMMY_KEYS[kind], 0) + 1
    return found


def write_sizes(sizes, counts, path=SIZES, source=INPUT):
    lines = [f"# written by design/ota_sizing.py from {Path(source).name}; do not edit",
             "# cell key value: finger width w and length l in um, m fingers of a device or of branch k (mk)"]
    found = rows(sizes, counts)
    check_schematics(found)
    lines += [" ".join(row) for row in found]
    Path(path).write_text("\n".join(lines) + "\n")


def rows(sizes, counts):
    """(cell, key, value) of every row of the sizes file."""
    found = []
    for cell, (group, branches) in CELLS.items():
        device, l, fingers, finger = sizes[group]
        found += [(cell, "model", device), (cell, "w", f"{finger:g}"), (cell, "l", f"{l:g}")]
        if branches is None:
            found.append((cell, "m", str(fingers)))
        else:
            for k, count in enumerate(branch_counts(counts, branches), 1):
                found.append((cell, f"m{k}", str(count * fingers)))
            found.append((cell, "fingers", str(fingers)))
        for key, count in sorted(dummies(cell, sizes, counts).items()):
            found.append((cell, key, str(count)))
    return found


# Rows that only the layout reads, through design/ota.py
LAYOUT_KEYS = ("model", "fingers")


def schematic_keys(cell, folder=SCHEMATICS):
    path = Path(folder) / f"{cell}.sch"
    if not path.is_file():
        raise SizingError(f"{cell}: no schematic {path.name}")
    return set(re.findall(rf"\botasize {cell} (\w+)", path.read_text()))


def check_schematics(found, folder=SCHEMATICS):
    """Refuse sizes that a cell's schematic cannot netlist: a row it does not read, or one it reads and lacks."""
    for cell in CELLS:
        wanted = schematic_keys(cell, folder)
        given = {key: value for c, key, value in found if c == cell}
        extra = [f"{key} {value}" for key, value in given.items() if key not in wanted and key not in LAYOUT_KEYS]
        missing = sorted(wanted - set(given))
        problems = []
        if extra:
            problems.append(f"gives {', '.join(extra)}, which {cell}.sch does not read")
        if missing:
            problems.append(f"lacks {', '.join(missing)}, which {cell}.sch reads")
        if problems:
            units = f" (units of {given['fingers']} fingers of {given['w']} um)" if "fingers" in given else ""
            raise SizingError(f"{cell}: the sizing {', and '.join(problems)}{units}")


def report(result, corner):
    p = result["points"]
    margins = " ".join(f"{name} {point.saturation_margin * 1e3:+.0f}" for name, point in p.items())
    return (f"{corner:10s} {result['gain_db']:6.1f} {result['static_gain_db']:6.1f} {result['unity_mhz']:6.2f} {result['pm_deg']:5.1f} "
            f"{result['tau_ns']:5.1f} {result['slew_v_us']:5.2f} {result['swing_v']:5.3f} "
            f"{result['headroom_v']:5.3f}/{result['vdd']:.2f} {result['supply_ua']:5.1f} {result['tail_ua']:5.1f} "
            f"{result['thermal_nv']:5.1f} {result['flicker_nv']:5.1f} {result['noise_nv']:5.1f}  "
            f"fold {result['vfold']:.3f} top {result['vtop']:.3f} tail {result['vtail']:.3f}  "
            f"margins (mV) {margins}")


HEADER = ("corner       gain  no CMFB  UGF    PM   tau  slew  swing  headroom   IDD  tail  thermal flicker noise\n"
          "             (dB)   (dB)  (MHz) (deg)  (ns) (V/us) (V)   (V)        (uA)  (uA)  (nV/rtHz, input, differential, 80 kHz)")


def run(path=INPUT):
    data = read_input(path)
    sizes, counts = size(data, load_table("tt"))
    results = {}
    for corner, (table, vdd) in corner_plan().items():
        results[corner] = predict(data, sizes, counts, Table(TABLES / f"{table}.txt"), vdd)
    check_saturation(results["tt"], "tt")
    return sizes, counts, results


def main():
    parser = argparse.ArgumentParser(description="Size the folded-cascode OTA from gm/Id tables and print its figures.")
    parser.add_argument("input", nargs="?", default=str(INPUT))
    parser.add_argument("--out", default=str(SIZES))
    args = parser.parse_args()
    try:
        sizes, counts, results = run(args.input)
        write_sizes(sizes, counts, args.out, args.input)
    except SizingError as error:
        sys.exit(f"ota_sizing: {error}")
    for name, (device, l, count, finger) in sizes.items():
        print(f"{name:9s} {device} L {l:g} um, {count} fingers of {finger:g} um")
    print(f"units: {counts}")
    print(HEADER)
    for corner, result in results.items():
        print(report(result, corner))


if __name__ == "__main__":
    main()
