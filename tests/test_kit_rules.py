import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "kit_rules.py"
CASES = ROOT / "tests" / "cases" / "kit_rules"

# Layer numbers written out here on purpose, so that a swapped layer in the script shows.
BUILD = """
import json, sys
import klayout.db as kdb
layout = kdb.Layout()
layout.dbu = 0.001
top = layout.create_cell("top")
for shape in json.load(open(sys.argv[1]))["shapes"]:
    index = layout.layer(*shape["layer"])
    top.shapes(index).insert(kdb.DBox(*shape["box"]))
layout.write(sys.argv[2])
"""


@pytest.fixture(scope="module")
def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    assert python, "PYTHON_EXE must name a Python with the klayout module"
    check = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True)
    assert check.returncode == 0, f"{python} cannot import klayout: {check.stderr}"
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT must point at the kit"
    return python


def run(python, gds):
    result = subprocess.run([python, str(SCRIPT), str(gds)], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def check(python, tmp_path, case):
    gds = tmp_path / f"{case}.gds"
    subprocess.run([python, "-c", BUILD, str(CASES / f"{case}.json"), str(gds)], check=True)
    return run(python, gds)


def figure(output, prefix):
    line = next(line for line in output.splitlines() if line.startswith(prefix))
    found = re.search(r"(largest|smallest) ([-\d.]+) um.*margin ([-\d.]+) um", line)
    assert found, line
    return float(found.group(2)), float(found.group(3))


# LATCH-UP TIES
def test_tie_distance_is_the_far_corner(klayout_python, tmp_path):
    code, output = check(klayout_python, tmp_path, "tie_near")
    assert code == 0, output
    assert figure(output, "LU.b") == pytest.approx((10.0, 10.0), abs=1e-3)



def test_tie_distance_is_euclidean(klayout_python, tmp_path):
    code, output = check(klayout_python, tmp_path, "tie_diagonal")
    assert code == 0, output
    assert figure(output, "LU.b") == pytest.approx((11.180, 8.820), abs=1e-3)

@pytest.mark.parametrize("case", ["tie_far", "tie_far_reversed"])
def test_farthest_diffusion_fails_in_either_order(klayout_python, tmp_path, case):
    code, output = check(klayout_python, tmp_path, case)
    assert code == 1, output
    assert figure(output, "LU.b") == pytest.approx((22.0, -2.0), abs=1e-3)


def test_diffusion_in_nwell_needs_no_tie(klayout_python, tmp_path):
    code, output = check(klayout_python, tmp_path, "tie_far_in_nwell")
    assert code == 0, output
    assert figure(output, "LU.b") == pytest.approx((10.0, 10.0), abs=1e-3)


def test_tie_without_psd_is_no_tie(klayout_python, tmp_path):
    code, output = check(klayout_python, tmp_path, "tie_without_psd")
    assert code == 2, output
    assert "no substrate tie" in output


# WIDE-METAL SPACING
def test_metal2_close_to_a_wide_line_fails(klayout_python, tmp_path):
    code, output = check(klayout_python, tmp_path, "metal2_wide_close")
    assert code == 1, output
    assert figure(output, "Metal2    space beside lines 0.39") == pytest.approx((0.23, -0.01), abs=1e-4)
    assert "Metal3    space beside lines 0.39 um wide, run above 1 um: no such line" in output


def test_metal2_clear_of_a_wide_line_passes(klayout_python, tmp_path):
    code, output = check(klayout_python, tmp_path, "metal2_wide_clear")
    assert code == 0, output
    assert figure(output, "Metal2    space beside lines 0.39") == pytest.approx((0.30, 0.06), abs=1e-4)


def test_short_run_does_not_count(klayout_python, tmp_path):
    code, output = check(klayout_python, tmp_path, "metal2_wide_short_run")
    assert code == 0, output
    assert "Metal2    space beside lines 0.39 um wide, run above 1 um: nothing within" in output


def test_narrow_line_does_not_count(klayout_python, tmp_path):
    code, output = check(klayout_python, tmp_path, "metal2_narrow_close")
    assert code == 0, output
    assert "Metal2    space beside lines 0.39 um wide, run above 1 um: no such line" in output


def test_metal3_is_read_from_its_own_layer(klayout_python, tmp_path):
    code, output = check(klayout_python, tmp_path, "metal3_wide_close")
    assert code == 1, output
    assert figure(output, "Metal3    space beside lines 0.39") == pytest.approx((0.23, -0.01), abs=1e-4)
    assert "Metal2    space beside lines 0.39 um wide, run above 1 um: no such line" in output


@pytest.mark.parametrize("case, space, code", [("metal1_wide_close", 0.20, 1), ("metal1_wide_clear", 0.25, 0)])
def test_metal1_rule(klayout_python, tmp_path, case, space, code):
    result, output = check(klayout_python, tmp_path, case)
    assert result == code, output
    assert figure(output, "Metal1    space beside lines 0.3 ") == pytest.approx((space, space - 0.22), abs=1e-4)


def test_plate_needs_the_larger_space(klayout_python, tmp_path):
    code, output = check(klayout_python, tmp_path, "metal2_plate_close")
    assert code == 1, output
    assert figure(output, "Metal2    space beside lines 10") == pytest.approx((0.5, -0.1), abs=1e-4)
    assert figure(output, "Metal2    space beside lines 0.39") == pytest.approx((0.5, 0.26), abs=1e-4)


def test_topmetal2_rule(klayout_python, tmp_path):
    code, output = check(klayout_python, tmp_path, "topmetal2_wide_close")
    assert code == 1, output
    assert figure(output, "TopMetal2") == pytest.approx((4.0, -1.0), abs=1e-4)


# BAD INPUT
def test_missing_gds_fails(klayout_python, tmp_path):
    code, output = run(klayout_python, tmp_path / "absent.gds")
    assert code == 2
    assert "no GDS" in output


def test_garbled_gds_fails(klayout_python, tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 20)
    code, output = run(klayout_python, garbled)
    assert code == 2, output
    assert "cannot read" in output

