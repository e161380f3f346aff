import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from mosaic.plan import read_plan

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "caps_post"
PLAN = CASES / "capplan.txt"
FIGURE = re.compile(r"^(ratio(?:1|2|_ff|_cm)_err_pct) = (\S+)$", re.M)


def post(log=None, plan=PLAN, environment=None):
    arguments = [sys.executable, "benches/caps_post.py"]
    if log is not None:
        arguments += ["--log", str(log)]
    if plan is not None:
        arguments += ["--plan", str(plan)]
    variables = {key: value for key, value in os.environ.items() if key not in ("SIGNOFF_DIR", "CAPS_PLAN")}
    variables |= {"PYTHONPATH": str(ROOT)} | (environment or {})
    return subprocess.run(arguments, cwd=ROOT, env=variables, capture_output=True, text=True, timeout=60)


def figures(log, **keywords):
    result = post(log=log, **keywords)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    assert set(found) == {"ratio1_err_pct", "ratio2_err_pct", "ratio_ff_err_pct", "ratio_cm_err_pct"}, result.stdout
    return found


def fails(result, words):
    assert result.returncode != 0, result.stdout
    assert not FIGURE.search(result.stdout), result.stdout
    assert words in result.stderr, result.stderr


def test_hand_value():
    # 100 (1.7/2.9 / (2 - sqrt 2) - 1) and 100 (3.5/3.0 / (2 (2 - sqrt 2)) - 1), worked out with bc
    found = figures(CASES / "nominal.out")
    assert found["ratio1_err_pct"] == pytest.approx(0.071777, abs=1e-4)
    assert found["ratio2_err_pct"] == pytest.approx(-0.418771, abs=1e-4)


def test_summer_hand_value():
    # 100 ((5.1/7) / (7/10) - 1) = 100 (51/49 - 1), worked out with bc
    found = figures(CASES / "nominal.out")
    assert found["ratio_ff_err_pct"] == pytest.approx(4.081633, abs=1e-4)


def test_common_mode_hand_value():
    # 100 ((6.9/4.5) / (3/2) - 1) = 100 (69/67.5 - 1), worked out with bc
    found = figures(CASES / "nominal.out")
    assert found["ratio_cm_err_pct"] == pytest.approx(2.222222, abs=1e-4)


def test_just_past_the_maximum():
    found = figures(CASES / "past_max.out")
    assert found["ratio1_err_pct"] == pytest.approx(0.31, abs=1e-4)
    assert found["ratio2_err_pct"] == pytest.approx(0.31, abs=1e-4)
    assert found["ratio_ff_err_pct"] == pytest.approx(0.31, abs=1e-4)
    assert found["ratio_cm_err_pct"] == pytest.approx(0.31, abs=1e-4)


def test_just_past_the_minimum():
    found = figures(CASES / "past_min.out")
    assert found["ratio1_err_pct"] == pytest.approx(-0.31, abs=1e-4)
    assert found["ratio2_err_pct"] == pytest.approx(-0.31, abs=1e-4)
    assert found["ratio_ff_err_pct"] == pytest.approx(-0.31, abs=1e-4)
    assert found["ratio_cm_err_pct"] == pytest.approx(-0.31, abs=1e-4)


@pytest.mark.parametrize("log", ["p_worse.out", "n_worse.out"])
def test_worse_half_with_its_sign(log):
    # One half at -0.25 and the other at +0.12 in resonator 1, the summer and the common-mode matrix,
    # +0.20 against -0.10 in resonator 2
    found = figures(CASES / log)
    assert found["ratio1_err_pct"] == pytest.approx(-0.25, abs=1e-4)
    assert found["ratio2_err_pct"] == pytest.approx(0.20, abs=1e-4)
    assert found["ratio_ff_err_pct"] == pytest.approx(-0.25, abs=1e-4)
    assert found["ratio_cm_err_pct"] == pytest.approx(-0.25, abs=1e-4)


def test_log_in_the_run_folder(tmp_path):
    shutil.copy(CASES / "nominal.out", tmp_path / "run.log")
    found = figures(None, environment={"SIGNOFF_DIR": str(tmp_path)})
    assert found["ratio1_err_pct"] == pytest.approx(0.071777, abs=1e-4)


def test_project_plan_by_default():
    plan = read_plan()
    target = {number: (2 - math.sqrt(2)) * plan[cell]["ch2"] / plan[cell]["cs2"]
              for number, cell in ((1, "capmat_res1"), (2, "capmat_res2"))}
    summer = plan["capmat_ff"]["cr2"] / plan["capmat_ff"]["cff"]
    common_mode = plan["capmat_cm"]["cc"] / plan["capmat_cm"]["cs"]
    found = figures(CASES / "nominal.out", plan=None)
    assert found["ratio1_err_pct"] == pytest.approx(100 * (1.7 / 2.9 / target[1] - 1), abs=1e-4)
    assert found["ratio2_err_pct"] == pytest.approx(100 * (3.5 / 3.0 / target[2] - 1), abs=1e-4)
    assert found["ratio_ff_err_pct"] == pytest.approx(100 * (5.1 / 7.0 / summer - 1), abs=1e-4)
    assert found["ratio_cm_err_pct"] == pytest.approx(100 * (6.9 / 4.5 / common_mode - 1), abs=1e-4)


def test_plan_from_the_environment(tmp_path):
    plan = tmp_path / "capplan.txt"
    plan.write_text(PLAN.read_text().replace("ch2        20", "ch2        10"))
    found = figures(CASES / "nominal.out", plan=None, environment={"CAPS_PLAN": str(plan)})
    assert found["ratio2_err_pct"] == pytest.approx(100 * (3.5 / 3.0 / (2 - math.sqrt(2)) - 1), abs=1e-4)


def test_missing_log_fails(tmp_path):
    fails(post(log=tmp_path / "run.log"), "no log")


def test_no_log_named_fails():
    fails(post(), "SIGNOFF_DIR")


def test_garbled_value_fails():
    fails(post(log=CASES / "garbled.out"), "res1_ch1n_f")


def test_missing_capacitance_fails():
    fails(post(log=CASES / "missing.out"), "res2_crfn_f")


def test_negative_capacitance_fails():
    fails(post(log=CASES / "negative.out"), "res2_crfp_f")


def test_garbled_summer_value_fails():
    fails(post(log=CASES / "garbled_ff.out"), "ff_cr2n_f = '5.1x-13' is not a number")


def test_missing_summer_capacitance_fails():
    fails(post(log=CASES / "missing_ff.out"), "no line 'ff_cffn_f = number'")


def test_negative_summer_capacitance_fails():
    fails(post(log=CASES / "negative_ff.out"), "ff_cffp_f = -7.0000000000e-13 is not a positive capacitance")


def test_garbled_common_mode_value_fails():
    fails(post(log=CASES / "garbled_cm.out"), "cm_csn_f = '4.5x-14' is not a number")


def test_missing_common_mode_capacitance_fails():
    fails(post(log=CASES / "missing_cm.out"), "no line 'cm_ccn_f = number'")


def test_negative_common_mode_capacitance_fails():
    fails(post(log=CASES / "negative_cm.out"), "cm_csp_f = -4.5000000000e-14 is not a positive capacitance")


def test_plan_without_a_capacitor_fails(tmp_path):
    plan = tmp_path / "capplan.txt"
    plan.write_text("\n".join(line for line in PLAN.read_text().splitlines() if not line.startswith("capmat_res2    ch2")))
    fails(post(log=CASES / "nominal.out", plan=plan), "no ch2 for capmat_res2")


def test_plan_without_the_summer_fails(tmp_path):
    plan = tmp_path / "capplan.txt"
    plan.write_text("\n".join(line for line in PLAN.read_text().splitlines() if not line.startswith("capmat_ff      cr2")))
    fails(post(log=CASES / "nominal.out", plan=plan), "no cr2 for capmat_ff")


def test_plan_without_the_common_mode_matrix_fails(tmp_path):
    plan = tmp_path / "capplan.txt"
    plan.write_text("\n".join(line for line in PLAN.read_text().splitlines() if not line.startswith("capmat_cm      cs")))
    fails(post(log=CASES / "nominal.out", plan=plan), "no cs for capmat_cm")


def test_bad_plan_fails(tmp_path):
    plan = tmp_path / "capplan.txt"
    plan.write_text(PLAN.read_text().replace("crf        17", "crf        seventeen", 1))
    fails(post(log=CASES / "nominal.out", plan=plan), "units must be a positive integer")


def test_bad_plan_from_the_environment_fails(tmp_path):
    plan = tmp_path / "capplan.txt"
    plan.write_text("capmat_res1 cs2\n")
    fails(post(log=CASES / "nominal.out", plan=None, environment={"CAPS_PLAN": str(plan)}), "expected 'cell capacitor units'")


def test_absent_plan_fails(tmp_path):
    fails(post(log=CASES / "nominal.out", plan=tmp_path / "absent.txt"), "capacitor plan not found")
