import os
import re
import shutil
import subprocess
import sys

import klayout.db as kdb
import pytest

from design.comparator import ComparatorError, read_sizes as read_comparator_sizes
from design.floorplan import FloorplanError, landing, place
from design.logic import SizeError, read_sizes as read_logic_sizes
from design.ota import OtaError, read_sizes as read_ota_sizes
from design.ota_sizing import INPUT, LAYOUT_KEYS, SizingError, check_schematics, rows, run, schematic_keys, write_sizes
from mosaic import layers
from mosaic.geometry import box, new_layout, pin
from mosaic.mos import MosError, check_dimension
from mosaic.plan import PLAN, PlanError, check_rows, read_plan_and_sides, schematic_rows
from tests.benchlog import ROOT
from tests.drawn import drc_lvs, write_library

OTA_SIZES = ROOT / "design" / "ota_sizes.txt"
LOGIC_SIZES = ROOT / "design" / "logic_sizes.txt"
COMPARATOR_SIZES = ROOT / "design" / "comparator_sizes.txt"
CAPMATS = ("capmat_res1", "capmat_res2", "capmat_ff", "capmat_cm")


def edited(tmp_path, source, old, new, name=None):
    """A copy of a file with one line replaced, or removed when new is None."""
    text = source.read_text()
    pattern = re.compile(rf"^{old}$\n", re.M)
    assert len(pattern.findall(text)) == 1, old
    path = tmp_path / (name or source.name)
    path.write_text(pattern.sub("" if new is None else new + "\n", text))
    return path


def cm_row(capacitor, value):
    return f"capmat_cm {capacitor} {value}"


def plan_with(tmp_path, capacitor, value):
    """The project plan with capmat_cm's row of a capacitor (or unit) set to value, or removed when None."""
    old = {"cc": r"capmat_cm +cc +2", "cs": r"capmat_cm +cs +1", "unit": r"capmat_cm +unit +4"}[capacitor]
    return edited(tmp_path, PLAN, old, None if value is None else cm_row(capacitor, value))


def script(*arguments):
    return subprocess.run([sys.executable, *map(str, arguments)], cwd=ROOT, capture_output=True, text=True,
                          timeout=300)


def refused(result, *words):
    assert result.returncode != 0, result.stdout
    assert "Traceback" not in result.stderr, result.stderr
    for word in words:
        assert word in result.stderr, result.stderr


def netlisted(tmp_path, cell, edits=()):
    """(netlist_check's exit code, its messages) on the cell netlisted by xschem from a copy of the schematics,
    the plan and the sizes files, with edits as (file, line pattern, new line) applied to the copies."""
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    for folder, pattern in (("loop", "capplan.txt"), ("design", "*_sizes.txt")):
        (tmp_path / folder).mkdir(exist_ok=True)
        for source in (ROOT / folder).glob(pattern):
            shutil.copy(source, tmp_path / folder / source.name)
    for relative, old, new in edits:
        target = tmp_path / relative
        edited(target.parent, target, old, new)
    (tmp_path / "home" / ".xschem").mkdir(parents=True)
    (tmp_path / "out").mkdir()
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc", "-o", "out", "-N", f"{cell}.spice",
                    f"xschem/{cell}.sch"], cwd=tmp_path, env=os.environ | {"HOME": str(tmp_path / "home")},
                   capture_output=True, text=True, timeout=120)
    result = script("design/netlist_check.py", tmp_path / "out" / f"{cell}.spice")
    return result.returncode, result.stderr


# DROPS ONTO THE MATRIX JOINS

@pytest.fixture
def bar():
    """A cell with one met3 bar from x = 0 to 10 um, labelled J at its middle, placed at (100, 50) um."""
    layout = new_layout()
    top = layout.create_cell("top")
    cell = layout.create_cell("bar")
    box(cell, layers.MET3, 0, -0.2, 10, 0.2)
    pin(cell, layers.MET3, "J", 4.5, -0.2, 5.5, 0.2)
    return layout, place(top, cell, kdb.Trans.R0, 100, 50)


@pytest.mark.parametrize("x", [100.2, 109.8])
def test_line_on_the_join_up_to_its_ends_lands(bar, x):
    assert landing(bar[1], "J", x, "net") == (50.0, layers.MET3)


@pytest.mark.parametrize("x", [100.195, 109.805, 95.0])
def test_line_past_the_end_of_its_join_is_refused_naming_the_net(bar, x):
    with pytest.raises(FloorplanError, match=rf"the line of csp_top at x = {x:g} um misses J of bar, which spans "
                                             r"x = 100 to 110 um"):
        landing(bar[1], "J", x, "csp_top")


def test_line_onto_a_join_the_cell_lacks_is_refused(bar):
    with pytest.raises(FloorplanError, match="bar has no K for the line of ctrl"):
        landing(bar[1], "K", 105, "ctrl")


def test_ota_of_one_cc_and_one_cs_unit_is_refused_naming_the_net(tmp_path):
    plan = plan_with(tmp_path, "cc", 1)
    result = script("design/ota.py", "--plan", plan, "--out", tmp_path)
    refused(result, "ota: the line of csp_top at x = 3.6 um misses CSP_T of capmat_cm")
    assert not (tmp_path / "ota.gds").exists()


@pytest.mark.parametrize("cc, cs", [(2, 1), (1, 2), (3, 1)])
def test_ota_of_plans_whose_joins_reach_both_sides_is_drawn(tmp_path, cc, cs):
    plan = edited(tmp_path, plan_with(tmp_path, "cc", cc), r"capmat_cm +cs +1", cm_row("cs", cs))
    result = script("design/ota.py", "--plan", plan, "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "ota.gds").is_file()


def test_matrix_of_one_cc_and_one_cs_unit_is_clean_on_its_own(tmp_path, own_folder):
    # Each join of this matrix reaches one side only, which the matrix itself may do. Only a block that
    # drops onto both sides of a join, as the OTA does, must refuse it.
    plan = plan_with(tmp_path, "cc", 1)
    for folder in ("gds", "spice"):
        (own_folder / folder).mkdir()
    drawn = script("design/capmats.py", "--plan", plan, "--out", own_folder / "gds", "capmat_cm")
    assert drawn.returncode == 0, drawn.stderr
    code, messages = netlisted(tmp_path, "capmat_cm", [("loop/capplan.txt", r"capmat_cm +cc +2", cm_row("cc", 1))])
    assert code == 0, messages
    shutil.copy(tmp_path / "out" / "capmat_cm.spice", own_folder / "spice")
    config = own_folder / "capmat_one_unit.toml"
    write_library(own_folder, config, ["capmat_cm"])
    report = drc_lvs(config, own_folder / "signoff")
    for check in ("drc", "lvs"):
        items = {item["name"]: item for item in report["checks"][check]["items"]}
        assert items["capmat_cm"]["status"] == "pass", (check, items["capmat_cm"]["text"])


# ROWS OF THE SIZING OUTPUT THAT THE SCHEMATICS READ

@pytest.fixture(scope="module")
def project_sizes():
    sizes, counts, _ = run(INPUT)
    return sizes, counts


def variant(tmp_path, old, new):
    return edited(tmp_path, INPUT, old, new, "ota.toml")


def test_project_sizes_hold_only_rows_that_the_schematics_or_the_layout_read(project_sizes):
    for cell, key, _ in rows(*project_sizes):
        assert key in schematic_keys(cell) or key in LAYOUT_KEYS, (cell, key)


@pytest.mark.parametrize("widest", ["0.5", "0.75"])
def test_four_finger_fold_units_are_refused_naming_the_rows(tmp_path, widest):
    path = variant(tmp_path, "nsource = 5", f"nsource = {widest}")
    result = script("design/ota_sizing.py", path, "--out", tmp_path / "sizes.txt")
    refused(result, "ota_sizing: ota_fold: the sizing gives dummies 2, which ota_fold.sch does not read, and lacks "
                    "dummies_d1_s, dummies_d2_s, which ota_fold.sch reads (units of 4 fingers of")
    assert not (tmp_path / "sizes.txt").exists()


def test_two_finger_fold_units_at_the_narrowest_widest_finger_are_written(tmp_path):
    path = variant(tmp_path, "nsource = 5", "nsource = 0.76")
    sizes, counts, _ = run(path)
    write_sizes(sizes, counts, tmp_path / "sizes.txt", path)
    text = (tmp_path / "sizes.txt").read_text()
    assert "ota_fold fingers 2\n" in text and "ota_fold dummies_d1_s 2\n" in text


def test_even_fold_counts_are_refused(tmp_path):
    # Both fold branches of an even unit count end on the source, which the fold schematic holds no dummy for.
    path = variant(tmp_path, r"pair_ua = 17\.5 .*", "pair_ua = 15")
    sizes, counts, _ = run(path)
    assert counts["fold"] == 8
    with pytest.raises(SizingError, match="ota_fold: the sizing gives dummies 2"):
        write_sizes(sizes, counts, tmp_path / "sizes.txt", path)
    assert not (tmp_path / "sizes.txt").exists()


def test_a_row_that_a_schematic_reads_and_the_sizing_lacks_is_refused(tmp_path, project_sizes):
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    sheet = tmp_path / "xschem" / "ota_nweak.sch"
    sheet.write_text(sheet.read_text() + "T {tcleval([otasize ota_nweak spare])} 0 0 0 0 0.1 0.1 {}\n")
    with pytest.raises(SizingError, match="ota_nweak: the sizing lacks spare, which ota_nweak.sch reads"):
        check_schematics(rows(*project_sizes), tmp_path / "xschem")


def test_a_missing_schematic_is_refused(tmp_path, project_sizes):
    shutil.copytree(ROOT / "xschem", tmp_path / "xschem")
    (tmp_path / "xschem" / "ota_pcas.sch").unlink()
    with pytest.raises(SizingError, match="ota_pcas: no schematic ota_pcas.sch"):
        check_schematics(rows(*project_sizes), tmp_path / "xschem")


# PLAN ROWS THAT A CELL NEEDS

@pytest.mark.parametrize("cell", CAPMATS)
def test_project_plan_holds_the_rows_of_every_schematic(cell):
    plan, sides = read_plan_and_sides()
    check_rows(PLAN, plan, sides, cell)


def test_rows_of_a_schematic_are_its_capplan_and_capunit_calls():
    assert schematic_rows("capmat_cm") == (["cc", "cs"], True)
    assert schematic_rows("capmat_ff") == (["cff", "cr2"], False)


@pytest.mark.parametrize("capacitor, words", [("cc", "capmat_cm has no row for cc, which capmat_cm.sch reads"),
                                              ("cs", "capmat_cm has no row for cs, which capmat_cm.sch reads"),
                                              ("unit", "capmat_cm has no unit row, which capmat_cm.sch reads")])
@pytest.mark.parametrize("generator", ["capmats", "ota"])
def test_plan_without_a_row_that_a_cell_needs_is_refused(tmp_path, capacitor, words, generator):
    plan = plan_with(tmp_path, capacitor, None)
    arguments = ("design/capmats.py", "--plan", plan, "--out", tmp_path) if generator == "capmats" else \
        ("design/ota.py", "--plan", plan, "--out", tmp_path)
    refused(script(*arguments), f"{generator}: {plan}: {words}")
    assert list(tmp_path.glob("*.gds")) == []


def test_plan_with_a_row_that_no_schematic_reads_is_refused(tmp_path):
    plan = edited(tmp_path, PLAN, r"capmat_ff +cr2 +5", "capmat_ff      cr2        5\ncapmat_ff cx 2")
    refused(script("design/capmats.py", "--plan", plan, "--out", tmp_path),
            "capmat_ff has a row for cx, which capmat_ff.sch does not read")
    assert list(tmp_path.glob("*.gds")) == []


def test_plan_with_a_unit_row_that_the_schematic_does_not_read_is_refused(tmp_path):
    plan = edited(tmp_path, PLAN, r"capmat_ff +cr2 +5", "capmat_ff      cr2        5\ncapmat_ff unit 4")
    refused(script("design/capmats.py", "--plan", plan, "--out", tmp_path, "capmat_ff"),
            "capmat_ff has a unit row, which capmat_ff.sch does not read")


def test_plan_rows_of_a_cell_without_a_schematic_are_refused(tmp_path):
    plan, sides = read_plan_and_sides()
    with pytest.raises(PlanError, match="capmat_cm: no schematic capmat_cm.sch"):
        check_rows(PLAN, plan, sides, "capmat_cm", tmp_path)


def test_schematic_refuses_a_plan_without_the_row(tmp_path):
    code, messages = netlisted(tmp_path, "capmat_cm", [("loop/capplan.txt", r"capmat_cm +cc +2", None)])
    assert code == 1 and "m has no value" in messages


# COUNTS OF NAN AND INF

@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "1e3"])
@pytest.mark.parametrize("generator", ["capmats", "ota"])
def test_plan_count_that_is_not_whole_is_refused_with_its_line(tmp_path, value, generator):
    plan = plan_with(tmp_path, "cc", value)
    refused(script(f"design/{generator}.py", "--plan", plan, "--out", tmp_path),
            f"{generator}: {plan}:17: units must be a positive integer, got '{value}'")


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_plan_unit_side_that_is_not_finite_is_refused_with_its_line(tmp_path, value):
    plan = plan_with(tmp_path, "unit", value)
    refused(script("design/capmats.py", "--plan", plan, "--out", tmp_path),
            f"capmats: {plan}:16: the unit side must be a positive number of um, got '{value}'")


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_schematic_refuses_a_plan_count_that_is_not_whole(tmp_path, value):
    code, messages = netlisted(tmp_path, "capmat_cm", [("loop/capplan.txt", r"capmat_cm +cc +2", cm_row("cc", value))])
    assert code == 1 and "m has no value" in messages


@pytest.mark.parametrize("key, old", [("m1", "18"), ("fingers", "2"), ("dummies_d1_s", "2")])
@pytest.mark.parametrize("value", ["nan", "inf", "2.5", "0"])
def test_ota_sizes_count_that_is_not_whole_is_refused_with_its_line(tmp_path, key, old, value):
    sizes = edited(tmp_path, OTA_SIZES, f"ota_fold {key} {old}", f"ota_fold {key} {value}")
    number = OTA_SIZES.read_text().splitlines().index(f"ota_fold {key} {old}") + 1
    refused(script("design/ota.py", "--sizes", sizes, "--out", tmp_path),
            f"ota: {sizes}:{number}: ota_fold {key} must be a positive whole number, got {value}")


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_logic_drive_that_is_not_whole_is_refused_with_its_line(tmp_path, value):
    sizes = edited(tmp_path, LOGIC_SIZES, "inv4 drive 4", f"inv4 drive {value}")
    with pytest.raises(SizeError, match=rf"{re.escape(str(sizes))}:9: inv4 drive is not a whole number"):
        read_logic_sizes(sizes)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_comparator_count_that_is_not_whole_is_refused_with_its_line(tmp_path, value):
    sizes = edited(tmp_path, COMPARATOR_SIZES, "cmp_tail m 2", f"cmp_tail m {value}")
    with pytest.raises(ComparatorError, match=rf"{re.escape(str(sizes))}:6: cmp_tail m is not a positive whole"):
        read_comparator_sizes(sizes)


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_schematic_refuses_a_sizes_count_that_is_not_whole(tmp_path, value):
    code, messages = netlisted(tmp_path, "ota_fold", [("design/ota_sizes.txt", "ota_fold m1 18", f"ota_fold m1 {value}")])
    assert code == 1 and "m has no value" in messages


# WIDTHS AND LENGTHS

NETLIST = """.subckt cell A B VSS
XM1 A B VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=2
XR1 A B VSS sky130_fd_pr__res_generic_po w=0.33 l=4
.param width='period/2 - gap'
.ends
.control
let l=-1
.endc
"""
BAD_SIZES = ["-2", "nan", "2,5", "4.7.1", "0", "inf", "1e999", "2u"]


def netlist_check(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return script("design/netlist_check.py", path)


def test_netlist_of_positive_sizes_passes(tmp_path):
    result = netlist_check(tmp_path, NETLIST)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("good", ["W=1e-3", "W=.5", "W=5."])
def test_netlist_of_positive_sizes_in_other_forms_passes(tmp_path, good):
    assert netlist_check(tmp_path, NETLIST.replace("W=0.42", good)).returncode == 0


@pytest.mark.parametrize("value", BAD_SIZES)
@pytest.mark.parametrize("old", ["W=0.42", "L=0.15", "w=0.33", "l=4"])
def test_netlist_of_a_size_that_is_not_a_positive_number_fails(tmp_path, old, value):
    name = old.split("=")[0]
    result = netlist_check(tmp_path, NETLIST.replace(old, f"{name}={value}"))
    assert result.returncode == 1
    assert f"cell.spice:{2 if name in 'WL' else 3}: {name} must be a positive number of um" in result.stderr


@pytest.mark.parametrize("name", ["width", "length", "WIDTH"])
def test_netlist_of_a_device_width_or_length_that_is_not_positive_fails(tmp_path, name):
    result = netlist_check(tmp_path, NETLIST.replace("w=0.33", f"{name}=-2"))
    assert result.returncode == 1 and f"{name} must be a positive number" in result.stderr


def test_netlist_size_on_a_continuation_line_is_checked(tmp_path):
    text = NETLIST.replace(" W=0.42 nf=1 m=2", "\n+ W=-2 nf=1 m=2")
    result = netlist_check(tmp_path, text)
    assert result.returncode == 1 and "cell.spice:2: W must be a positive number" in result.stderr


@pytest.mark.parametrize("value", ["-2", "nan", "2,5", "4.7.1", "0.41"])
@pytest.mark.parametrize("reader, source, old, error", [
    (read_ota_sizes, OTA_SIZES, "ota_fold w 0.76", OtaError),
    (read_logic_sizes, LOGIC_SIZES, "nand2 wn 2.0", SizeError),
    (read_comparator_sizes, COMPARATOR_SIZES, "cmp_pair w 2", ComparatorError)])
def test_sizes_width_that_the_layout_refuses_is_refused_with_its_line(tmp_path, reader, source, old, error, value):
    cell, key, _ = old.split()
    sizes = edited(tmp_path, source, old, f"{cell} {key} {value}")
    number = source.read_text().splitlines().index(old) + 1
    with pytest.raises(error, match=rf"^{re.escape(str(sizes))}:{number}: {cell} {key}"):
        reader(sizes)


@pytest.mark.parametrize("value", ["-2", "nan", "0.14", "100.01", "0.155"])
@pytest.mark.parametrize("reader, source, old, error", [
    (read_ota_sizes, OTA_SIZES, "ota_ncas l 1", OtaError),
    (read_logic_sizes, LOGIC_SIZES, "nor2 l 0.15", SizeError),
    (read_comparator_sizes, COMPARATOR_SIZES, "cmp_tail l 0.15", ComparatorError)])
def test_sizes_length_that_the_layout_refuses_is_refused_with_the_layouts_reason(tmp_path, reader, source, old, error,
                                                                                  value):
    cell, key, _ = old.split()
    sizes = edited(tmp_path, source, old, f"{cell} {key} {value}")
    with pytest.raises(MosError) as layout:
        check_dimension("nfet_01v8", "L", float(value))
    with pytest.raises(error, match=re.escape(f"{cell} {key}: {layout.value}")):
        reader(sizes)


@pytest.mark.parametrize("reader, source, old", [(read_ota_sizes, OTA_SIZES, "ota_fold w 0.76"),
                                                 (read_logic_sizes, LOGIC_SIZES, "nand2 wn 2.0"),
                                                 (read_comparator_sizes, COMPARATOR_SIZES, "cmp_pair w 2")])
def test_sizes_width_at_the_kits_least_is_read(tmp_path, reader, source, old):
    cell, key, _ = old.split()
    assert reader(edited(tmp_path, source, old, f"{cell} {key} 0.42"))[cell][key] == 0.42


def test_sizes_of_a_device_not_in_the_kit_are_refused_with_its_line(tmp_path):
    sizes = edited(tmp_path, OTA_SIZES, "ota_nbias model nfet_01v8", "ota_nbias model nfet_nokit")
    with pytest.raises(OtaError, match=rf"{re.escape(str(sizes))}:18: ota_nbias: unknown device 'nfet_nokit'"):
        read_ota_sizes(sizes)


@pytest.mark.parametrize("edit", [("design/ota_sizes.txt", "ota_fold w 0.76", "ota_fold w -2"),
                                  ("design/ota_sizes.txt", "ota_fold l 4", "ota_fold l 2,5"),
                                  ("design/ota_sizes.txt", "ota_fold w 0.76", "ota_fold w 4.7.1"),
                                  ("design/ota_sizes.txt", "ota_fold w 0.76", "ota_fold w nan"),
                                  ("design/ota_sizes.txt", "ota_fold w 0.76", "ota_fold w 0")])
def test_schematic_refuses_a_width_or_length_that_is_not_a_positive_number(tmp_path, edit):
    code, messages = netlisted(tmp_path, "ota_fold", [edit])
    assert code == 1 and re.search(r"[WL] has no value", messages), messages


def test_schematic_of_the_project_sizes_passes(tmp_path):
    code, messages = netlisted(tmp_path, "ota_fold")
    assert code == 0, messages


# PAIR COUNTS OF THE COMPARATOR

@pytest.mark.parametrize("m, reason", [
    (6, "cmp_pair m = 6 gives its row 5 dummy fingers where the schematic holds 3"),
    (2, "cmp_pair m = 2 gives its row 5 dummy fingers where the schematic holds 3"),
    (3, "cmp_pair m = 3 is odd, and the pair's fingers go in twos that share a drain"),
    (204, "cmp_pair m = 204 is above the 200 fingers a side that a pair may take")])
def test_pair_count_that_does_not_fit_names_the_counts_that_do(tmp_path, m, reason):
    sizes = edited(tmp_path, COMPARATOR_SIZES, "cmp_pair m 4", f"cmp_pair m {m}")
    result = script("design/comparator.py", "--sizes", sizes, "--out", tmp_path)
    refused(result, f"comparator: {sizes}:10: {reason}; the counts that fit are 4, 8, 12 and so on to 200")
    assert not (tmp_path / "comparator.gds").exists()


def test_pair_count_past_the_row_length_names_the_counts_that_fit_its_length(tmp_path):
    sizes = edited(tmp_path, COMPARATOR_SIZES, "cmp_pair m 4", "cmp_pair m 60")
    sizes = edited(tmp_path, sizes, "cmp_pair l 0.5", "cmp_pair l 8")
    with pytest.raises(ComparatorError, match="cmp_pair m = 60 makes its row longer than 1000 um at L = 8.0 um; "
                                              "the counts that fit are 4, 8, 12 and so on to 56"):
        read_comparator_sizes(sizes)


@pytest.mark.parametrize("m, l", [(8, "0.5"), (200, "0.5"), (56, "8")])
def test_pair_count_that_fits_is_read(tmp_path, m, l):
    sizes = edited(tmp_path, COMPARATOR_SIZES, "cmp_pair m 4", f"cmp_pair m {m}")
    sizes = edited(tmp_path, sizes, "cmp_pair l 0.5", f"cmp_pair l {l}")
    assert read_comparator_sizes(sizes)["cmp_pair"]["m"] == m
