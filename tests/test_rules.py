import os
import subprocess
import sys

import pytest

from gds_case import write_gds

RULES = os.path.join(os.path.dirname(__file__), os.pardir, "layout", "rules.py")

# the kit's layer numbers
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def run(path, *metals):
    python = os.environ.get("PYTHON_EXE", sys.executable)
    command = [python, RULES, str(path)]
    if metals:
        command += ["--metals", *metals]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = value
    return result, figures


def tie(x1, y1, x2, y2):
    return [(*ACTIV, x1, y1, x2, y2), (*PSD, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2),
            (*CONT, x1 + 0.1, y1 + 0.1, x1 + 0.26, y1 + 0.26)]


def nplus(x1, y1, x2, y2):
    return [(*ACTIV, x1, y1, x2, y2)]


def metal_only():
    return tie(0, 0, 1, 1) + [(*METAL1, 0, 5, 1, 6)]


def test_latchup_known_distance(tmp_path):
    gds = write_gds(tmp_path / "lu.gds", tie(0, 0, 1, 10) + nplus(15, 4, 16, 6) + [(*METAL1, 0, 20, 1, 21)])
    result, figures = run(gds, "Metal1")
    assert result.returncode == 0, result.stderr
    assert figures["nplus_outside_well_count"] == "1"
    # the far edge of the N+ box lies 15 um from the tie's edge
    assert float(figures["nplus_tie_distance_um"]) == pytest.approx(15.0, abs=0.05)


def test_latchup_violation_is_found(tmp_path):
    gds = write_gds(tmp_path / "lu.gds", tie(0, 0, 1, 10) + nplus(25, 4, 26, 6) + [(*METAL1, 0, 20, 1, 21)])
    result, figures = run(gds, "Metal1")
    assert result.returncode == 1
    assert float(figures["nplus_tie_distance_um"]) == pytest.approx(25.0, abs=0.05)
    assert "violation: N+" in result.stdout


@pytest.mark.parametrize("left, right", [(6, 12), (12, 6)])
def test_latchup_takes_the_worst_area(tmp_path, left, right):
    # one N+ box left of the tie and one right of it, at unequal distances in both orders
    boxes = tie(0, 0, 1, 10) + nplus(-left, 4, 1 - left, 6) + nplus(right, 4, 1 + right, 6)
    gds = write_gds(tmp_path / "lu.gds", boxes + [(*METAL1, 0, 20, 1, 21)])
    result, figures = run(gds, "Metal1")
    assert result.returncode == 0, result.stderr
    assert float(figures["nplus_tie_distance_um"]) == pytest.approx(12.0, abs=0.05)


def test_latchup_without_any_tie_fails(tmp_path):
    boxes = nplus(0, 0, 1, 1) + [(*CONT, 0.1, 0.1, 0.26, 0.26), (*METAL1, 0, 20, 1, 21)]
    result, figures = run(write_gds(tmp_path / "lu.gds", boxes), "Metal1")
    assert result.returncode == 1
    assert figures["nplus_tie_distance_um"] == "inf"


def test_metal1_space_beside_a_wide_line(tmp_path):
    boxes = metal_only() + [(*METAL1, 0, 10, 5, 11), (*METAL1, 0, 11.25, 5, 11.45)]
    result, figures = run(write_gds(tmp_path / "m1.gds", boxes), "Metal1")
    assert result.returncode == 0, result.stderr
    assert float(figures["metal1_space_w0.3_um"]) == pytest.approx(0.25, abs=1e-6)


def test_metal1_violation_is_found(tmp_path):
    boxes = metal_only() + [(*METAL1, 0, 10, 5, 11), (*METAL1, 0, 11.2, 5, 11.4)]
    result, figures = run(write_gds(tmp_path / "m1.gds", boxes), "Metal1")
    assert result.returncode == 1
    assert float(figures["metal1_space_w0.3_um"]) == pytest.approx(0.2, abs=1e-6)
    assert "violation: Metal1" in result.stdout


def test_a_short_run_is_not_held_to_the_wide_rule(tmp_path):
    boxes = metal_only() + [(*METAL1, 0, 10, 5, 11), (*METAL1, 1, 11.2, 1.8, 11.4)]
    result, figures = run(write_gds(tmp_path / "m1.gds", boxes), "Metal1")
    assert result.returncode == 0, result.stderr
    assert figures["metal1_space_w0.3_um"] == "none"


@pytest.mark.parametrize("above, below", [(0.3, 0.25), (0.25, 0.3)])
def test_metal1_takes_the_smaller_space(tmp_path, above, below):
    boxes = metal_only() + [(*METAL1, 0, 10, 5, 11), (*METAL1, 0, 11 + above, 5, 11.2 + above),
                            (*METAL1, 0, 9.8 - below, 5, 10 - below)]
    result, figures = run(write_gds(tmp_path / "m1.gds", boxes), "Metal1")
    assert result.returncode == 0, result.stderr
    assert float(figures["metal1_space_w0.3_um"]) == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("width, code", [(0.39, 0), (0.4, 1)])
def test_metal2_width_threshold(tmp_path, width, code):
    # a line of exactly 0.39 um is not wider than the threshold, so 0.23 um beside it is legal
    boxes = metal_only() + [(*METAL2, 0, 10, 5, 10 + width), (*METAL2, 0, 10.23 + width, 5, 10.43 + width)]
    result, figures = run(write_gds(tmp_path / "m2.gds", boxes), "Metal1", "Metal2")
    assert result.returncode == code
    if code:
        assert float(figures["metal2_space_w0.39_um"]) == pytest.approx(0.23, abs=1e-6)
    else:
        assert figures["metal2_space_w0.39_um"] == "none"


@pytest.mark.parametrize("space, code", [(0.5, 1), (0.7, 0)])
def test_metal3_wide_and_long(tmp_path, space, code):
    boxes = metal_only() + [(*METAL3, 0, 0, 20, 12), (*METAL3, 0, 12 + space, 15, 12.3 + space)]
    result, figures = run(write_gds(tmp_path / "m3.gds", boxes), "Metal1", "Metal3")
    assert result.returncode == code
    assert float(figures["metal3_space_w10_um"]) == pytest.approx(space, abs=1e-6)


@pytest.mark.parametrize("run_length, code", [(60, 1), (40, 0)])
def test_topmetal2_run_length(tmp_path, run_length, code):
    boxes = metal_only() + [(*TOPMETAL2, 0, 0, 70, 6), (*TOPMETAL2, 0, 10, run_length, 12)]
    result, figures = run(write_gds(tmp_path / "tm2.gds", boxes), "Metal1", "TopMetal2")
    assert result.returncode == code
    if code:
        assert float(figures["topmetal2_space_w5_um"]) == pytest.approx(4.0, abs=1e-6)
    else:
        assert figures["topmetal2_space_w5_um"] == "none"


def test_missing_file_fails(tmp_path):
    result, _ = run(tmp_path / "absent.gds", "Metal1")
    assert result.returncode == 2
    assert "no layout" in result.stderr


def test_missing_metal_fails(tmp_path):
    result, _ = run(write_gds(tmp_path / "m1.gds", metal_only()), "Metal1", "Metal2")
    assert result.returncode == 2
    assert "no Metal2" in result.stderr


def test_layout_without_active_fails(tmp_path):
    result, _ = run(write_gds(tmp_path / "m1.gds", [(*METAL1, 0, 0, 1, 1)]), "Metal1")
    assert result.returncode == 2
    assert "no active area" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a stream file\n" * 4)
    result, _ = run(path, "Metal1")
    assert result.returncode == 2
