import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from design import ota_sizing
from design.ota_sizing import (INPUT, MIN_WIDTH, SATURATION_FLOOR, TABLE_WIDTH, Point, SizingError, Table, fingers_for,
                               load_table, read_input, run, write_sizes)

ROOT = Path(__file__).resolve().parent.parent
HEADER = "device l vds vsb vgs id gm gds cgg cdb vdsat sid sid_thermal"


def variant(tmp_path, old, new):
    text = INPUT.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "ota.toml"
    path.write_text(text.replace(old, new))
    return path


def refused(tmp_path, old, new, words):
    with pytest.raises(SizingError, match=re.escape(words)):
        run(variant(tmp_path, old, new))


def row(corner, device, l, vds, vsb, vgs):
    """Columns of one table row by its keys, read from the file."""
    key = f"{device} {l:g} {vds:g} {vsb:g} {vgs:.2f} "
    lines = [line for line in (ota_sizing.TABLES / f"{corner}.txt").read_text().splitlines() if line.startswith(key)]
    assert len(lines) == 1, key
    return dict(zip(Table.COLUMNS, (float(v) for v in lines[0].split()[5:])))


@pytest.fixture(scope="module")
def project():
    return run(INPUT)


# PROJECT INPUT

def test_sizes_file_holds_cell_key_value(project, tmp_path):
    sizes, counts, _ = project
    path = tmp_path / "ota_sizes.txt"
    write_sizes(sizes, counts, path)
    found = {}
    for line in path.read_text().splitlines():
        text = line.split("#")[0].strip()
        if not text:
            continue
        words = text.split()
        assert len(words) == 3 and not re.search(r'[{}"\\\[\]$;]', text), line
        cell, key, value = words
        assert (cell, key) not in found, line
        found[(cell, key)] = value
        if key != "model":
            assert float(value) > 0, line
    wanted = {match for sheet in (ROOT / "xschem").glob("ota_*.sch")
              for match in re.findall(r"otasize (\w+) (\w+)", sheet.read_text())}
    assert wanted and wanted <= set(found)


def test_committed_sizes_file_is_current(project, tmp_path):
    sizes, counts, _ = project
    path = tmp_path / "ota_sizes.txt"
    write_sizes(sizes, counts, path)
    assert path.read_text() == ota_sizing.SIZES.read_text()


def test_tt_figures_are_finite(project):
    result = project[2]["tt"]
    figures = {name: value for name, value in result.items() if name != "points"}
    assert figures and all(math.isfinite(value) for value in figures.values()), figures
    for name, point in result["points"].items():
        for field in ("vgs", "id", "gm", "gds", "cgg", "cdb", "vdsat", "vds"):
            assert math.isfinite(getattr(point, field)), (name, field)
        assert point.saturation_margin >= 0, name


def test_main_writes_the_sizes(tmp_path):
    out = tmp_path / "ota_sizes.txt"
    result = subprocess.run([sys.executable, "design/ota_sizing.py", "--out", str(out)], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert out.read_text() == ota_sizing.SIZES.read_text()
    assert re.search(r"^tt +\d", result.stdout, re.M), result.stdout


def test_main_exits_with_the_refusal(tmp_path):
    path = variant(tmp_path, "vicm = 0.3", "vicm = 0.9")
    result = subprocess.run([sys.executable, "design/ota_sizing.py", str(path), "--out", str(tmp_path / "out.txt")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "ota_sizing: VICM (0.9 V) must lie below VCM (0.9 V)" in result.stderr
    assert not (tmp_path / "out.txt").exists()


# REFUSED INPUT

def test_missing_input_fails(tmp_path):
    with pytest.raises(SizingError, match="no such file"):
        run(tmp_path / "absent.toml")


def test_garbled_toml_fails(tmp_path):
    refused(tmp_path, "[bias]", "[bias", "not valid TOML")


def test_missing_section_fails(tmp_path):
    text = INPUT.read_text()
    path = tmp_path / "ota.toml"
    path.write_text(text[:text.index("[load]")])
    with pytest.raises(SizingError, match=re.escape("section [load] is missing")):
        run(path)


def test_missing_key_fails(tmp_path):
    refused(tmp_path, "top_v = 0.35", "", "bias.top_v is missing")


def test_unknown_key_fails(tmp_path):
    refused(tmp_path, "vicm = 0.3", "vicm = 0.3\ntail_ua = 30", "unknown key bias.tail_ua")


def test_unknown_section_fails(tmp_path):
    refused(tmp_path, "[load]", "[loads]\nc = 1\n[load]", "unknown section [loads]")


@pytest.mark.parametrize("value", ["0", "-5"])
def test_current_not_above_zero_fails(tmp_path, value):
    refused(tmp_path, "branch_ua = 5 ", f"branch_ua = {value} ", f"bias.branch_ua must be above zero, got {value}")


@pytest.mark.parametrize("value", ["'5'", "true", "nan", "inf"])
def test_current_that_is_not_a_number_fails(tmp_path, value):
    refused(tmp_path, "branch_ua = 5 ", f"branch_ua = {value} ", "bias.branch_ua must be")


def test_voltage_that_is_not_finite_fails(tmp_path):
    refused(tmp_path, "vcm = 0.9", "vcm = nan", "bias.vcm must be finite, got nan")


@pytest.mark.parametrize("value", ["16.25", "15.001"])
def test_current_of_part_units_fails(tmp_path, value):
    refused(tmp_path, "pair_ua = 17.5", f"pair_ua = {value}", f"bias.pair_ua = {value} uA is not a whole number of 2.5 uA units")


def test_length_outside_the_tables_fails(tmp_path):
    refused(tmp_path, "pair = 0.5", "pair = 0.6", "no pfet of L = 0.6 um; the tables hold [0.15, 0.5, 1.0, 2.0, 4.0, 8.0]")


@pytest.mark.parametrize("vicm", ["0.9", "1.0"])
def test_vicm_at_or_above_vcm_fails(tmp_path, vicm):
    refused(tmp_path, "vicm = 0.3", f"vicm = {vicm}", f"VICM ({vicm} V) must lie below VCM (0.9 V)")


# SATURATION AT TT

@pytest.mark.parametrize("old, new, words", [
    ("fold_v = 0.35", "fold_v = 0.05", "tt: fold is out of saturation"),
    ("fold_v = 0.35", "fold_v = 0.185", "tt: fold is out of saturation"),
    ("top_v = 0.35", "top_v = 0.18", "tt: top is out of saturation"),
    ("vcm = 0.9", "vcm = 0.41", "tt: ncascode is out of saturation"),
    ("vcm = 0.9", "vcm = 1.36", "tt: pcascode is out of saturation"),
])
def test_just_out_of_saturation_fails(tmp_path, old, new, words):
    refused(tmp_path, old, new, words)


@pytest.mark.parametrize("old, new, device", [
    ("fold_v = 0.35", "fold_v = 0.19", "fold"),
    ("top_v = 0.35", "top_v = 0.185", "top"),
    ("vcm = 0.9", "vcm = 0.415", "ncascode"),
    ("vcm = 0.9", "vcm = 1.35", "pcascode"),
])
def test_just_in_saturation_passes(tmp_path, old, new, device):
    _, _, results = run(variant(tmp_path, old, new))
    assert 0 <= results["tt"]["points"][device].saturation_margin < 0.02


def test_top_v_past_the_pmos_bias_table_fails(tmp_path):
    refused(tmp_path, "top_v = 0.35", "top_v = 0.72", "pfet L = 8 um: vgs = 1.814 V is outside the table")


def test_top_v_inside_the_pmos_bias_table_passes(tmp_path):
    _, _, results = run(variant(tmp_path, "top_v = 0.35", "top_v = 0.7"))
    assert all(point.saturation_margin >= 0 for point in results["tt"]["points"].values())


# GM/ID TABLES

@pytest.fixture
def tables(tmp_path, monkeypatch):
    folder = tmp_path / "gmid"
    shutil.copytree(ota_sizing.TABLES, folder)
    monkeypatch.setattr(ota_sizing, "TABLES", folder)
    return folder


def test_copied_tables_pass(tables):
    run(INPUT)


@pytest.mark.parametrize("corner", ["tt", "ss_cold"])
def test_missing_table_fails(tables, corner):
    (tables / f"{corner}.txt").unlink()
    with pytest.raises(SizingError, match=f"{corner}.txt: no such table"):
        run(INPUT)


def edit_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number - 1] = change(lines[number - 1])
    path.write_text("\n".join(lines) + "\n")


def test_garbled_header_fails(tables):
    edit_line(tables / "tt.txt", 4, lambda line: line.replace(" gm gds", " gds gm"))
    with pytest.raises(SizingError, match="tt.txt: not a gm/Id table"):
        run(INPUT)


@pytest.mark.parametrize("change", [
    lambda line: line.replace("e-", "x-", 1),
    lambda line: line.rsplit(" ", 1)[0],
    lambda line: line.replace("nfet", "xfet", 1),
    lambda line: line + " 1.0",
])
def test_garbled_row_fails(tables, change):
    edit_line(tables / "tt.txt", 100, change)
    with pytest.raises(SizingError, match="tt.txt:100: unreadable line"):
        run(INPUT)


def test_table_without_rows_fails(tables):
    (tables / "tt.txt").write_text(HEADER + "\n")
    with pytest.raises(SizingError, match="tt.txt: holds no curve"):
        run(INPUT)


# TABLE POINT AGAINST A ROW

@pytest.mark.parametrize("device, l, vds, vsb, vgs", [
    ("nfet", 1, 0.6, 0.3, 0.70),
    ("pfet", 0.5, 1, 0, 1.00),
    ("nfet", 4, 0.25, 0, 0.80),
])
def test_point_on_the_grid_equals_the_row(device, l, vds, vsb, vgs):
    columns = row("tt", device, l, vds, vsb, vgs)
    point = load_table("tt").point(device, l, TABLE_WIDTH, columns["id"], vds, vsb)
    assert point.vgs == pytest.approx(vgs, abs=1e-9)
    assert point.id == pytest.approx(columns["id"], rel=1e-9)
    for name in ("gm", "gds", "cgg", "cdb", "vdsat"):
        assert getattr(point, name) == pytest.approx(columns[name], rel=1e-9), name


@pytest.mark.parametrize("scale", [0.2, 3.0])
def test_point_scales_with_width(scale):
    columns = row("tt", "nfet", 1, 0.6, 0.3, 0.70)
    point = load_table("tt").point("nfet", 1, scale * TABLE_WIDTH, scale * columns["id"], 0.6, 0.3)
    assert point.vgs == pytest.approx(0.70, abs=1e-9)
    for name in ("id", "gm", "gds", "cgg", "cdb"):
        assert getattr(point, name) == pytest.approx(scale * columns[name], rel=1e-9), name
    assert point.vdsat == pytest.approx(columns["vdsat"], rel=1e-9)


def test_density_out_of_the_table_fails():
    with pytest.raises(SizingError, match="outside the table"):
        load_table("tt").point("nfet", 1, TABLE_WIDTH, 1.0, 0.6, 0.3)


# GAIN BY HAND

def test_gain_against_hand_calculation(project):
    # Rows at the grid point nearest each device's tt operating point that the script prints (fold 0.313 V,
    # top 0.350 V, tail 1.315 V). The fold device lies between the vds rows of 0.25 and 0.4 V, where its gds
    # falls several times over, so its gds is taken between the two rows, geometrically at 0.313 V.
    data = read_input(INPUT)
    i1, i2 = data["bias"]["pair_ua"] * 1e-6, data["bias"]["branch_ua"] * 1e-6
    pair = row("tt", "pfet", 0.5, 1, 0, 1.00)
    fold = dict(row("tt", "nfet", 4, 0.25, 0, 0.80))
    fold_high = row("tt", "nfet", 4, 0.4, 0, 0.80)
    share = (0.313 - 0.25) / (0.4 - 0.25)
    fold["gds"] = math.exp(math.log(fold["gds"]) + share * (math.log(fold_high["gds"]) - math.log(fold["gds"])))
    ncas = row("tt", "nfet", 1, 0.6, 0.3, 0.65)
    pcas = row("tt", "pfet", 1, 0.6, 0.3, 1.10)
    top = row("tt", "pfet", 2, 0.4, 0, 1.25)

    def per_amp(columns, name):
        return columns[name] / columns["id"]

    gm = per_amp(pair, "gm") * i1
    r_low = 1 / (per_amp(fold, "gds") * (i1 + i2) + per_amp(pair, "gds") * i1)
    r_n = per_amp(ncas, "gm") / per_amp(ncas, "gds") * r_low
    r_p = per_amp(pcas, "gm") / per_amp(pcas, "gds") / (per_amp(top, "gds") * i2)
    r_cmfb = 1 / (data["load"]["clock_khz"] * 1e3 * data["load"]["cmfb_switched"] * 1e-12)
    gain_db = 20 * math.log10(gm / (1 / r_n + 1 / r_p + 1 / r_cmfb))
    # 71.1 dB by hand against 72.8 dB from the script; 3 dB is a factor of 1.41
    assert abs(project[2]["tt"]["gain_db"] - gain_db) < 3


# PICKS OF A LEAST OR GREATEST

@pytest.mark.parametrize("pair, branch", [(15, 10), (10, 15)])
def test_slew_takes_the_lesser_current(tmp_path, pair, branch):
    path = variant(tmp_path, "pair_ua = 17.5", f"pair_ua = {pair}")
    path.write_text(path.read_text().replace("branch_ua = 5 ", f"branch_ua = {branch} "))
    result = run(path)[2]["tt"]
    assert result["slew_v_us"] * 1e6 * result["c_load"] == pytest.approx(10e-6, rel=1e-9)


@pytest.mark.parametrize("vcm, side", [("0.6", "low"), ("1.2", "high")])
def test_swing_takes_the_lesser_side(tmp_path, vcm, side):
    result = run(variant(tmp_path, "vcm = 0.9", f"vcm = {vcm}"))[2]["tt"]
    points, vcm = result["points"], float(vcm)
    below = vcm - result["vfold"] - max(points["ncascode"].vdsat, SATURATION_FLOOR)
    above = result["vdd"] - result["vtop"] - max(points["pcascode"].vdsat, SATURATION_FLOOR) - vcm
    assert (below < above) == (side == "low")
    assert result["swing_v"] == pytest.approx(2 * min(below, above), rel=1e-9)


@pytest.mark.parametrize("vdsat, margin", [(0.05, 0.2), (0.15, 0.15), (0.31, -0.01)])
def test_saturation_margin_takes_the_greater_of_vdsat_and_the_floor(vdsat, margin):
    point = Point(vgs=0.7, id=1e-6, gm=1e-5, gds=1e-7, cgg=1e-14, cdb=1e-15, vdsat=vdsat, vds=0.3, sid=0, sid_thermal=0)
    assert point.saturation_margin == pytest.approx(margin, abs=1e-12)


@pytest.mark.parametrize("width, widest, step, fingers, finger", [
    (0.5, 5, 2, 2, MIN_WIDTH),
    (2.0, 5, 2, 2, 1.0),
    (12.0, 5, 2, 4, 3.0),
    (29.6, 5, 4, 8, 3.7),
])
def test_fingers_take_the_greater_of_the_share_and_the_least_width(width, widest, step, fingers, finger):
    assert fingers_for(width, widest, step) == (fingers, pytest.approx(finger, abs=1e-9))


def synthetic_table(tmp_path, ratios):
    """One curve of nfet L = 1 um at vds 0.6 V, a decade of current a step, with gm/Id as given."""
    lines = [HEADER]
    for k, ratio in enumerate(ratios):
        current = 10.0 ** (k - 7)
        lines.append(f"nfet 1 0.6 0 {0.3 + 0.1 * k:.2f} {current:.4g} {ratio * current:.4g} 1e-08 1e-14 1e-15 0.1 1e-24 1e-24")
    path = tmp_path / "table.txt"
    path.write_text("\n".join(lines) + "\n")
    return Table(path)


@pytest.mark.parametrize("ratios, density", [
    ((20, 25, 15, 10), 1e-6 * 10 ** 0.3),
    ((25, 20, 15, 10), 1e-7 * 10 ** 0.6),
])
def test_gmid_aim_is_found_past_the_peak(tmp_path, ratios, density):
    table = synthetic_table(tmp_path, ratios)
    assert table.density_at_gmid("nfet", 1, 22, 0.6) == pytest.approx(density, rel=1e-9)


def test_gmid_aim_above_the_peak_fails(tmp_path):
    table = synthetic_table(tmp_path, (20, 25, 15, 10))
    with pytest.raises(SizingError, match="cannot reach gm/Id = 26"):
        table.density_at_gmid("nfet", 1, 26, 0.6)


def test_noise_above_the_body_is_that_of_the_same_current_at_vsb_zero():
    table = load_table("tt")
    raised = table.point("nfet", 1.0, 12.88, 5e-6, 0.6, 0.3)
    grounded = table.point("nfet", 1.0, 12.88, 5e-6, 0.6, 0.0)
    assert math.isfinite(raised.sid) and raised.sid == pytest.approx(grounded.sid, rel=1e-12)
    assert raised.vgs > grounded.vgs
