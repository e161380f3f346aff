import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "capmat_parasitics"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
WHERE = re.compile(r"^# (\w+) at (.+)$", re.M)


def run(path, *options):
    return subprocess.run([sys.executable, "design/capmat_parasitics.py", str(path), *options],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


FIGURES = {"worst_top_vss_asymmetry_pct", "worst_bottom_into_top_fF", "worst_top_other_half_fF",
           "worst_bottom_vss_asymmetry_pct", "worst_bottom_mirror_pct"}


def report(path, *options):
    result = run(path, *options)
    assert result.returncode == 0, result.stdout + result.stderr
    rows = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 11 and fields[1] in ("p", "n"):
            rows[fields[0], fields[1]] = fields[2:]
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    assert set(figures) == FIGURES, result.stdout
    return rows, figures, dict(WHERE.findall(result.stdout))


def section(stdout, heading):
    """Rows of the table whose first column is headed `heading`, keyed by that column."""
    lines = stdout.splitlines()
    starts = [k for k, line in enumerate(lines) if line.split()[:1] == [heading]]
    assert len(starts) == 1, stdout
    rows = {}
    for line in lines[starts[0] + 1:]:
        if not line.strip():
            break
        fields = line.split()
        rows[fields[0]] = fields[1:]
    return rows


def bottom_report(path, *options):
    result = run(path, *options)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return (section(result.stdout, "bottom_plate"), section(result.stdout, "bottom_coupling"),
            figures, dict(WHERE.findall(result.stdout)))


def with_lines(tmp_path, lines):
    """The base case with more capacitances before its .ends."""
    text = (CASES / "base.spice").read_text()
    added = "".join(f"Cx{number} {line}\n" for number, line in enumerate(lines))
    path = tmp_path / "case.spice"
    path.write_text(text.replace(".ends", added + ".ends"))
    return path


def both_orders(first, second):
    return [[first, second], [second, first]]


# KNOWN FIGURES

def test_known_couplings_give_the_known_figures():
    # ch1 p has 2 + 1 units and 2 + 0.5 fF between its plates, so 3 x 102.24 + 2.5 = 309.22 fF.
    # ch1 n has 3 units and 2.4 fF, so 306.72 + 2.4 = 309.12 fF. crf p has 102.24 + 1.1 = 103.34 fF.
    # Top plates to VSS are 10 and 9.5 fF, so ch1 is 100 x 0.5 / 9.75 = 5.1282% asymmetric, crf 4 and 4 fF 0%.
    # Into CH1P_T come CH1N_T 1.5, CRFP_T 1.6, a_10_20# 0.9 and the bottom plates CRFP_B 0.8, CH1N_B 0.5,
    # CRFN_B 0.3 fF. Into CH1N_T come CH1P_T 1.5 and CRFN_B 1.2 fF, into CRFP_T CH1P_T 1.6 and CH1N_B 0.2 fF,
    # and CRFN_T sees VSS alone. Couplings from bottom plates to VSS and between bottom plates count only in the
    # bottom-plate figures of test_known_bottom_plate_figures.
    # Every suffix appears, 0.0015p is 1.5 fF, 300a 0.3 fF, 1.2e-6n 1.2 fF, 1.1e-9u 1.1 fF and 2.4e-15 2.4 fF.
    rows, figures, where = report(CASES / "known.spice")
    assert rows == {
        ("ch1", "p"): ["3", "309.220", "10.000", "5.128", "1.500", "CRFP_T", "1.600", "CRFP_B", "0.800"],
        ("ch1", "n"): ["3", "309.120", "9.500", "5.128", "1.500", "CH1P_T", "1.500", "CRFN_B", "1.200"],
        ("crf", "p"): ["1", "103.340", "4.000", "0.000", "0.000", "CH1P_T", "1.600", "CH1N_B", "0.200"],
        ("crf", "n"): ["1", "102.240", "4.000", "0.000", "0.000", "none", "-", "none", "-"],
    }
    assert figures == {"worst_top_vss_asymmetry_pct": pytest.approx(5.1282, abs=1e-4),
                       "worst_bottom_into_top_fF": pytest.approx(1.2, abs=1e-4),
                       "worst_top_other_half_fF": pytest.approx(1.5, abs=1e-4),
                       "worst_bottom_vss_asymmetry_pct": pytest.approx(2.4691, abs=1e-4),
                       "worst_bottom_mirror_pct": pytest.approx(2.0202, abs=1e-4)}
    assert where == {"worst_top_vss_asymmetry_pct": "ch1", "worst_bottom_into_top_fF": "CRFN_B into CH1N_T",
                     "worst_top_other_half_fF": "ch1", "worst_bottom_vss_asymmetry_pct": "crf",
                     "worst_bottom_mirror_pct": "CH1P_B-CRFP_B against CH1N_B-CRFN_B"}


def test_known_bottom_plate_figures():
    # Bottom plates to VSS: ch1 30 and 30 fF, 0%. crf 20 and 20.5 fF, 100 x 0.5 / 20.25 = 2.4691%.
    # CH1P_B-CRFP_B 5 fF against its mirror CH1N_B-CRFN_B 4.9 fF, 100 x 0.1 / 4.95 = 2.0202%.
    # CH1P_B-CRFN_B 0.3 fF against CH1N_B-CRFP_B 0.2996 fF, 100 x 0.0004 / 0.2998 = 0.1334%.
    # CH1P_B-CH1N_B 0.7 fF is its own mirror. Bottom plates into top plates count nowhere here.
    loads, mirrors, _, _ = bottom_report(CASES / "known.spice")
    assert loads == {"ch1": ["30.000", "30.000", "0.000"], "crf": ["20.000", "20.500", "2.469"]}
    assert mirrors == {"CH1P_B-CH1N_B": ["0.700", "CH1P_B-CH1N_B", "0.700", "0.000"],
                       "CH1P_B-CRFP_B": ["5.000", "CH1N_B-CRFN_B", "4.900", "2.020"],
                       "CH1P_B-CRFN_B": ["0.300", "CH1N_B-CRFP_B", "0.300", "0.133"]}


def test_unit_capacitance_is_an_option():
    rows, _, _ = report(CASES / "known.spice", "--unit-ff", "100")
    assert rows["ch1", "p"][1] == "302.500"
    assert rows["crf", "n"][1] == "100.000"


def test_without_bounds_the_script_only_reports():
    assert run(CASES / "known.spice").returncode == 0


# LARGEST AND WORST IN BOTH ORDERS

@pytest.mark.parametrize("larger, smaller", [("CRFP_B", "CRFN_B"), ("CRFN_B", "CRFP_B")])
@pytest.mark.parametrize("order", [0, 1])
def test_the_larger_foreign_bottom_plate_is_named(tmp_path, larger, smaller, order):
    lines = both_orders(f"CH1P_T {larger} 0.8f", f"CH1P_T {smaller} 0.3f")[order]
    rows, figures, where = report(with_lines(tmp_path, lines))
    assert rows["ch1", "p"][7:] == [larger, "0.800"]
    assert where["worst_bottom_into_top_fF"] == f"{larger} into CH1P_T"
    assert figures["worst_bottom_into_top_fF"] == pytest.approx(0.8, abs=1e-4)


@pytest.mark.parametrize("larger, smaller", [("CRFN_T", "a_1_2#"), ("a_1_2#", "CRFN_T")])
@pytest.mark.parametrize("order", [0, 1])
def test_the_larger_net_into_a_top_plate_is_named(tmp_path, larger, smaller, order):
    lines = both_orders(f"CH1N_T {larger} 2.5f", f"{smaller} CH1N_T 2.4f")[order]
    rows, _, _ = report(with_lines(tmp_path, lines))
    assert rows["ch1", "n"][5:7] == [larger, "2.500"]


@pytest.mark.parametrize("worse, better", [("p", "n"), ("n", "p")])
@pytest.mark.parametrize("order", [0, 1])
def test_the_worse_half_gives_the_worst_bottom_plate(tmp_path, worse, better, order):
    lines = both_orders(f"CH1{worse.upper()}_T CRFP_B 0.8f", f"CH1{better.upper()}_T CRFN_B 0.3f")[order]
    rows, figures, where = report(with_lines(tmp_path, lines))
    assert rows["ch1", worse][7:] == ["CRFP_B", "0.800"]
    assert rows["ch1", better][7:] == ["CRFN_B", "0.300"]
    assert where["worst_bottom_into_top_fF"] == f"CRFP_B into CH1{worse.upper()}_T"
    assert figures["worst_bottom_into_top_fF"] == pytest.approx(0.8, abs=1e-4)


@pytest.mark.parametrize("worse, better", [("ch1", "crf"), ("crf", "ch1")])
@pytest.mark.parametrize("order", [0, 1])
def test_the_worse_capacitor_gives_the_worst_other_half(tmp_path, worse, better, order):
    lines = both_orders(f"{worse.upper()}P_T {worse.upper()}N_T 3f", f"{better.upper()}N_T {better.upper()}P_T 2f")[order]
    rows, figures, where = report(with_lines(tmp_path, lines))
    assert rows[worse, "p"][4] == rows[worse, "n"][4] == "3.000"
    assert where["worst_top_other_half_fF"] == worse
    assert figures["worst_top_other_half_fF"] == pytest.approx(3, abs=1e-4)


# ch1 has 10 fF from each top plate to VSS and crf 5 fF, so 1 fF more on one half of ch1 gives
# 100 x 1 / 10.5 = 9.5238%, 0.2 fF on crf 100 x 0.2 / 5.1 = 3.9216%, and the other way round
# 0.2 fF on ch1 gives 1.9802% and 1 fF on crf 18.1818%.
ASYMMETRY = {("ch1", "1f"): 9.5238, ("crf", "0.2f"): 3.9216, ("ch1", "0.2f"): 1.9802, ("crf", "1f"): 18.1818}


@pytest.mark.parametrize("worse, better", [("ch1", "crf"), ("crf", "ch1")])
@pytest.mark.parametrize("halves", [("p", "n"), ("n", "p")])
@pytest.mark.parametrize("order", [0, 1])
def test_the_worse_capacitor_and_half_give_the_worst_asymmetry(tmp_path, worse, better, halves, order):
    lines = both_orders(f"{worse.upper()}{halves[0].upper()}_T VSS 1f",
                        f"VSS {better.upper()}{halves[1].upper()}_T 0.2f")[order]
    path = with_lines(tmp_path, lines)
    rows, figures, where = report(path)
    assert where["worst_top_vss_asymmetry_pct"] == worse
    assert figures["worst_top_vss_asymmetry_pct"] == pytest.approx(ASYMMETRY[worse, "1f"], abs=1e-4)
    assert float(rows[better, "p"][3]) == pytest.approx(ASYMMETRY[better, "0.2f"], abs=1e-3)
    result = run(path, "--max-asymmetry-pct", "1")
    assert result.returncode != 0
    broken = [line for line in result.stderr.splitlines() if "--max-asymmetry-pct" in line]
    assert len(broken) == 2, result.stderr
    assert any(f" {worse} {halves[0]}: " in line for line in broken), result.stderr
    assert any(f" {better} {halves[1]}: " in line for line in broken), result.stderr


# ch1 has 30 fF from each bottom plate to VSS and crf 20 fF, so 3 fF more on one half of ch1 gives
# 100 x 3 / 31.5 = 9.5238% and 0.4 fF on crf 100 x 0.4 / 20.2 = 1.9802%, and the other way round
# 0.6 fF on ch1 gives 1.9802% and 2 fF on crf 9.5238%.
BOTTOM_LOADS = {"ch1": ("3f", "0.6f"), "crf": ("2f", "0.4f")}


@pytest.mark.parametrize("worse, better", [("ch1", "crf"), ("crf", "ch1")])
@pytest.mark.parametrize("halves", [("p", "n"), ("n", "p")])
@pytest.mark.parametrize("order", [0, 1])
def test_the_worse_capacitor_and_half_give_the_worst_bottom_asymmetry(tmp_path, worse, better, halves, order):
    lines = both_orders(f"{worse.upper()}{halves[0].upper()}_B VSS {BOTTOM_LOADS[worse][0]}",
                        f"VSS {better.upper()}{halves[1].upper()}_B {BOTTOM_LOADS[better][1]}")[order]
    path = with_lines(tmp_path, lines)
    loads, _, figures, where = bottom_report(path)
    assert where["worst_bottom_vss_asymmetry_pct"] == worse
    assert figures["worst_bottom_vss_asymmetry_pct"] == pytest.approx(9.5238, abs=1e-4)
    assert loads[better][2] == "1.980"
    result = run(path, "--max-bottom-asymmetry-pct", "2")
    assert result.returncode != 0
    broken = [line for line in result.stderr.splitlines() if "--max-bottom-asymmetry-pct" in line]
    assert len(broken) == 1, result.stderr
    assert f" {worse} {halves[0]}: " in broken[0], result.stderr


# The worse couple has 11 against 10 fF, 100 x 1 / 10.5 = 9.5238%, and the better one 10.2 against 10 fF,
# 100 x 0.2 / 10.1 = 1.9802%.
COUPLES = {"rf": (("CH1P_B", "CRFP_B"), ("CH1N_B", "CRFN_B")),
           "cross": (("CH1P_B", "CRFN_B"), ("CH1N_B", "CRFP_B"))}


@pytest.mark.parametrize("worse, better", [("rf", "cross"), ("cross", "rf")])
@pytest.mark.parametrize("larger_side", [0, 1])
@pytest.mark.parametrize("order", [0, 1])
def test_the_worse_mirror_is_named_with_its_larger_side_first(tmp_path, worse, better, larger_side, order):
    larger, smaller = COUPLES[worse][larger_side], COUPLES[worse][1 - larger_side]
    lines = [f"{' '.join(larger)} 11f", f"{' '.join(smaller)} 10f",
             f"{' '.join(COUPLES[better][0])} 10f", f"{' '.join(COUPLES[better][1])} 10.2f"]
    if order:
        lines.reverse()
    _, mirrors, figures, where = bottom_report(with_lines(tmp_path, lines))
    assert where["worst_bottom_mirror_pct"] == f"{'-'.join(larger)} against {'-'.join(smaller)}"
    assert figures["worst_bottom_mirror_pct"] == pytest.approx(9.5238, abs=1e-4)
    assert mirrors["-".join(larger)] == ["11.000", "-".join(smaller), "10.000", "9.524"]
    assert mirrors["-".join(COUPLES[better][1])] == ["10.200", "-".join(COUPLES[better][0]), "10.000", "1.980"]


@pytest.mark.parametrize("larger, smaller", [("rf", "cross"), ("cross", "rf")])
@pytest.mark.parametrize("order", [0, 1])
def test_among_equal_mirrors_the_larger_coupling_is_named(tmp_path, larger, smaller, order):
    lines = [f"{' '.join(pair)} {value}" for couple, value in ((larger, "3f"), (smaller, "1f"))
             for pair in COUPLES[couple]]
    if order:
        lines.reverse()
    _, _, figures, where = bottom_report(with_lines(tmp_path, lines))
    assert where["worst_bottom_mirror_pct"] == " against ".join("-".join(pair) for pair in COUPLES[larger])
    assert figures["worst_bottom_mirror_pct"] == 0


def test_an_absent_mirror_is_a_broken_mirror():
    # CH1P_B-CRFN_B 0.6 fF against nothing is 100 x 0.6 / 0.3 = 200% of the mean
    _, mirrors, figures, where = bottom_report(CASES / "bottom_mirror_absent.spice")
    assert mirrors == {"CH1P_B-CRFN_B": ["0.600", "CH1N_B-CRFP_B", "absent", "200.000"]}
    assert where["worst_bottom_mirror_pct"] == "CH1P_B-CRFN_B against CH1N_B-CRFP_B"
    assert figures["worst_bottom_mirror_pct"] == pytest.approx(200, abs=1e-4)
    result = run(CASES / "bottom_mirror_absent.spice", "--max-bottom-mirror-pct", "2")
    assert result.returncode != 0
    assert "base CH1P_B-CRFN_B: bottom plates couple by 0.600 fF against no coupling on its mirror CH1N_B-CRFP_B" \
        in result.stderr


@pytest.mark.parametrize("mirror_line", ["", "CH1N_B CRFP_B 0.001f"])
def test_a_tiny_coupling_has_no_floor(tmp_path, mirror_line):
    # 1 aF against nothing is 200%, and 1.03 aF against 1 aF is 100 x 0.03 / 1.015 = 2.9557%. Both break 2%.
    lines = ["CH1P_B CRFN_B 0.00103f"] + [mirror_line] * bool(mirror_line)
    path = with_lines(tmp_path, lines)
    _, _, figures, _ = bottom_report(path)
    assert figures["worst_bottom_mirror_pct"] == pytest.approx(2.9557 if mirror_line else 200, abs=1e-4)
    assert run(path, "--max-bottom-mirror-pct", "2").returncode != 0


def test_without_bottom_couplings_the_worst_mirror_is_none():
    _, mirrors, figures, where = bottom_report(CASES / "base.spice")
    assert mirrors == {}
    assert where["worst_bottom_mirror_pct"] == "none, no bottom plate couples to another"
    assert figures["worst_bottom_mirror_pct"] == 0


def test_a_bottom_half_without_load_to_vss_is_counted():
    # crf n has no load to VSS, so the two halves differ by 200% of their mean
    loads, _, figures, where = bottom_report(CASES / "bottom_half_no_vss.spice")
    assert loads["crf"] == ["20.000", "0.000", "200.000"]
    assert where["worst_bottom_vss_asymmetry_pct"] == "crf"
    result = run(CASES / "bottom_half_no_vss.spice", "--max-bottom-asymmetry-pct", "2")
    assert result.returncode != 0
    assert "base crf p: bottom plate to VSS 20.000 fF against 0.000 fF" in result.stderr


# THE RESONATOR BOUND OF 2%

@pytest.mark.parametrize("extra, passes", [("0.6f", True), ("0.61f", False)])
def test_bottom_asymmetry_at_two_percent(tmp_path, extra, passes):
    # 30.6 against 30 fF is 100 x 0.6 / 30.3 = 1.9802%, 30.61 against 30 fF is 2.0129%
    path = with_lines(tmp_path, [f"CH1P_B VSS {extra}"])
    result = run(path, "--max-bottom-asymmetry-pct", "2")
    assert (result.returncode == 0) == passes, result.stdout + result.stderr


@pytest.mark.parametrize("larger, passes", [("10.2f", True), ("10.203f", False)])
def test_bottom_mirror_at_two_percent(tmp_path, larger, passes):
    # 10.2 against 10 fF is 100 x 0.2 / 10.1 = 1.9802%, 10.203 against 10 fF is 2.0096%
    path = with_lines(tmp_path, ["CH1P_B CRFP_B 10f", f"CRFN_B CH1N_B {larger}"])
    result = run(path, "--max-bottom-mirror-pct", "2")
    assert (result.returncode == 0) == passes, result.stdout + result.stderr


# BOUNDS

BOUNDS = {
    "--max-asymmetry-pct": ("5.13", "5.12", ["ch1 p"]),
    "--max-bottom-into-top-ff": ("1.21", "1.19", ["ch1 n"]),
    "--max-other-half-ff": ("1.51", "1.49", ["ch1 p", "ch1 n"]),
    "--max-bottom-asymmetry-pct": ("2.47", "2.46", ["crf n"]),
    "--max-bottom-mirror-pct": ("2.03", "2.01", ["CH1P_B-CRFP_B"]),
}


@pytest.mark.parametrize("option", BOUNDS)
def test_just_inside_a_bound_passes(option):
    inside, _, _ = BOUNDS[option]
    result = run(CASES / "known.spice", option, inside)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stderr == ""


@pytest.mark.parametrize("option", BOUNDS)
def test_just_past_a_bound_fails_naming_the_half(option):
    _, past, halves = BOUNDS[option]
    result = run(CASES / "known.spice", option, past)
    assert result.returncode != 0
    broken = [line for line in result.stderr.splitlines() if option in line]
    assert len(broken) == len(halves), result.stderr
    for half, line in zip(halves, broken):
        assert f"known {half}: " in line, line
    assert "breaks" in result.stderr.splitlines()[-1]


def test_all_bounds_just_inside_pass():
    options = [word for option, (inside, _, _) in BOUNDS.items() for word in (option, inside)]
    result = run(CASES / "known.spice", *options)
    assert result.returncode == 0, result.stdout + result.stderr


def test_the_bound_named_is_the_one_broken():
    result = run(CASES / "known.spice", "--max-asymmetry-pct", "5.13", "--max-bottom-into-top-ff", "1.19",
                 "--max-other-half-ff", "1.51")
    assert result.returncode != 0
    assert "--max-bottom-into-top-ff" in result.stderr
    assert "--max-asymmetry-pct" not in result.stderr
    assert "--max-other-half-ff" not in result.stderr


@pytest.mark.parametrize("broken, kept", [("--max-bottom-asymmetry-pct", "--max-bottom-mirror-pct"),
                                          ("--max-bottom-mirror-pct", "--max-bottom-asymmetry-pct")])
def test_the_bottom_bound_named_is_the_one_broken(broken, kept):
    result = run(CASES / "known.spice", broken, BOUNDS[broken][1], kept, BOUNDS[kept][0])
    assert result.returncode != 0
    assert broken in result.stderr
    assert kept not in result.stderr


# REFUSALS

@pytest.mark.parametrize("case, words", [
    ("absent.spice", "no such file"),
    ("garbled_line.spice", "neither a comment"),
    ("garbled_value.spice", "unreadable capacitance '5q'"),
    ("no_vss.spice", "no VSS port"),
    ("incomplete_ports.spice", "crf has no port CRFN_B"),
    ("mim_between_capacitors.spice", "nets of two capacitors ch1 and crf"),
    ("wrong_size.spice", "w=8 l=7"),
    ("no_mim.spice", "no MIM devices"),
    ("bottom_no_vss.spice", "crf has no bottom-plate coupling to VSS"),
    ("negative_value.spice", "a negative capacitance"),
])
def test_a_bad_netlist_fails(case, words):
    result = run(CASES / case)
    assert result.returncode != 0
    assert result.stdout == ""
    assert words in result.stderr, result.stderr


@pytest.mark.parametrize("old, new", [
    ("Cw2 CRFP_T VSS 5f", "Cw2 CRFP_T VSS"),
    ("Cw2 CRFP_T VSS 5f", "Cw2 CRFP_T VSS 5f\n+ 1f"),
    ("Cw2 CRFP_T VSS 5f", ".param unit=1"),
    ("Cw2 CRFP_T VSS 5f", "Cw2 CRFP_T CRFP_T 5f"),
    ("Cw2 CRFP_T VSS 5f", "Cw2 CRFP_T VSS 5.1.2f"),
    ("Cw2 CRFP_T VSS 5f", "Cw2 CRFP_T VSS 5m"),
    ("Cw2 CRFP_T VSS 5f", "Cw2 CRFP_T VSS 1e400"),
    ("Cw4 CH1P_B VSS 30f", "Cw4 CH1P_B VSS 30q"),
    ("Cw4 CH1P_B VSS 30f", "Cw4 CH1P_B VSS"),
    ("Cw4 CH1P_B VSS 30f", "Cw4 CH1P_B VSS -30f"),
    ("Cw4 CH1P_B VSS 30f", "Cw4 CH1P_B CH1P_B 30f"),
    ("Cw2 CRFP_T VSS 5f", "Xr CRFP_T VSS sky130_fd_pr__res_generic_m1 w=1 l=1"),
    ("l=7 w=7 m=2\nX1", "l=7 w=7 m=0\nX1"),
    ("l=7 w=7 m=2\nX1", "l=7 w=7 m=two\nX1"),
    ("l=7 w=7 m=2\nX1", "l=7 w=7 mult=2\nX1"),
    ("X4 VSS VSS", "X4 CH1P_T CH1N_B"),
    ("X4 VSS VSS", "X4 CH1P_T CH1P_T"),
    (".ends", ""),
    (".ends", ".ends\nCw9 CH1P_T VSS 1f"),
    (".subckt base CH1P_T", ".subckt base CH1P_T CH1P_T"),
    (" CH1N_B CRFP_T", " CH1N_B CH1X_T CRFP_T"),
])
def test_a_broken_line_fails(tmp_path, old, new):
    text = (CASES / "base.spice").read_text()
    assert old in text
    path = tmp_path / "case.spice"
    path.write_text(text.replace(old, new, 1))
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("capmat_parasitics: "), result.stderr


def test_a_half_without_units_fails(tmp_path):
    path = tmp_path / "case.spice"
    path.write_text((CASES / "base.spice").read_text().replace("X3 CRFN_T CRFN_B", "X3 VSS VSS"))
    result = run(path)
    assert result.returncode != 0
    assert "crf n has no MIM unit" in result.stderr


def test_a_capacitor_without_top_plate_load_fails(tmp_path):
    path = tmp_path / "case.spice"
    text = (CASES / "base.spice").read_text()
    path.write_text(text.replace("Cw2 CRFP_T VSS 5f\nCw3 CRFN_T VSS 5f\n", ""))
    result = run(path)
    assert result.returncode != 0
    assert "crf has no top-plate coupling to VSS" in result.stderr


@pytest.mark.parametrize("option, value", [("--unit-ff", "0"), ("--unit-ff", "nan"),
                                           ("--max-asymmetry-pct", "-1"), ("--max-other-half-ff", "two"),
                                           ("--max-bottom-asymmetry-pct", "-0.1"), ("--max-bottom-mirror-pct", "two"),
                                           ("--max-bottom-mirror-pct", "inf")])
def test_a_bad_option_fails(option, value):
    result = run(CASES / "known.spice", option, value)
    assert result.returncode != 0
    assert result.stdout == ""


# UNIT SIDE

def with_side(tmp_path, side, first=None):
    """The base case with every unit of the given side, or only the first MIM line of `first`."""
    text = (CASES / "base.spice").read_text().replace("l=7 w=7", f"l={side} w={side}")
    if first is not None:
        text = text.replace(f"l={side} w={side}", f"l={first} w={first}", 1)
    path = tmp_path / "case.spice"
    path.write_text(text)
    return path


def test_units_of_4_um_count_as_the_kit_unit(tmp_path):
    # ch1 has 2 units of 34.445 fF and crf one, with no coupling between their plates
    path = with_side(tmp_path, 4)
    rows, _, _ = report(path)
    assert rows["ch1", "p"][:2] == ["2", "68.890"]
    assert rows["crf", "n"][:2] == ["1", "34.445"]
    assert "34.445 fF a unit of 4 um" in run(path).stdout


def test_units_of_7_um_count_as_the_kit_unit(tmp_path):
    rows, _, _ = report(with_side(tmp_path, 7))
    assert rows["ch1", "p"][:2] == ["2", "204.480"]


def test_units_of_a_side_without_a_kit_unit_need_the_option(tmp_path):
    path = with_side(tmp_path, 5)
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no unit capacitance known for units of w=l=5, give --unit-ff" in result.stderr
    rows, _, _ = report(path, "--unit-ff", "50")
    assert rows["ch1", "p"][:2] == ["2", "100.000"]


@pytest.mark.parametrize("side, first", [(7, 4), (4, 7)])
def test_units_of_two_sides_fail(tmp_path, side, first):
    result = run(with_side(tmp_path, side, first))
    assert result.returncode != 0
    assert result.stdout == ""
    assert f"a unit of w=l={side} among units of w=l={first}" in result.stderr


@pytest.mark.parametrize("size", ["l=0 w=0", "l=-4 w=-4", "l=nan w=nan", "l=inf w=inf", "l=4 w=4.01"])
def test_a_unit_of_a_bad_size_fails(tmp_path, size):
    path = tmp_path / "case.spice"
    path.write_text((CASES / "base.spice").read_text().replace("l=7 w=7", size, 1))
    result = run(path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("capmat_parasitics: "), result.stderr
