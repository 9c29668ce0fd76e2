# ------------------------------------------------------------------------------
# test_rules.py    layout rule script on small drawn cases
# ------------------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
TOPMETAL2 = (134, 0)


# ------------------------------------------------------------------------------
# Case builder
# ------------------------------------------------------------------------------
class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("core")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.top.shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def n_active(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)

    def tie(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, x1 - 0.07, y1 - 0.07, x2 + 0.07, y2 + 0.07)
        self.box(CONT, x1 + 0.07, y1 + 0.07, x1 + 0.23, y1 + 0.23)

    def write(self, path):
        self.layout.write(str(path))
        return path


def base_case():
    """N+ area next to a tie, with the Metal1 and Metal2 a core always has."""
    case = Case()
    case.n_active(0, 0, 2, 2)
    case.tie(0, 4, 2, 4.5)
    case.box(METAL[1], 0, 10, 0.3, 11)
    case.box(METAL[2], 0, 10, 0.2, 11)
    return case


def run_rules(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)],
                            capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def figure(output, rule):
    line = next(line for line in output.splitlines() if line.startswith(rule))
    return float(re.search(r"= ([0-9.]+) um", line).group(1))


def two_lines(layer, wide, space, run, length=5.0):
    """A wide line and a thin one beside it, with a parallel run of `run`."""
    case = base_case()
    case.box(layer, 20, 0, 20 + wide, length)
    offset = length - run
    case.box(layer, 20 + wide + space, offset, 20 + wide + space + 0.3, offset + length)
    return case


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------
def test_tie_near_passes(tmp_path):
    code, output = run_rules(base_case().write(tmp_path / "near.gds"))
    assert code == 0, output
    assert figure(output, "LU.b") == pytest.approx(4.0, abs=0.01)


def test_far_end_of_long_area_fails(tmp_path):
    # The tie touches one end of the area; its far end is 30 um away.
    case = base_case()
    case.n_active(0, 20, 30, 21)
    case.tie(-1, 20, -0.5, 21)
    code, output = run_rules(case.write(tmp_path / "long.gds"))
    assert code == 1, output
    assert figure(output, "LU.b") == pytest.approx(30.5, abs=0.05)


def test_area_inside_nwell_is_not_counted(tmp_path):
    case = base_case()
    case.n_active(100, 0, 102, 2)
    case.box(NWELL, 99, -1, 103, 3)
    code, output = run_rules(case.write(tmp_path / "well.gds"))
    assert code == 0, output


def test_tie_without_contact_fails(tmp_path):
    case = Case()
    case.n_active(0, 0, 2, 2)
    case.box(ACTIV, 0, 4, 2, 4.5)
    case.box(PSD, -0.1, 3.9, 2.1, 4.6)
    case.box(CONT, 50, 50, 50.16, 50.16)
    case.box(METAL[1], 0, 10, 0.3, 11)
    case.box(METAL[2], 0, 10, 0.2, 11)
    code, output = run_rules(case.write(tmp_path / "open_tie.gds"))
    assert code == 1, output


# ------------------------------------------------------------------------------
# Wide-line spacing
# ------------------------------------------------------------------------------
def test_metal1_wide_space_at_limit_passes(tmp_path):
    code, output = run_rules(two_lines(METAL[1], 0.5, 0.22, 5.0).write(tmp_path / "m1_ok.gds"))
    assert code == 0, output
    assert figure(output, "M1.e") == pytest.approx(0.22, abs=1e-6)


def test_metal1_wide_space_short_fails(tmp_path):
    code, output = run_rules(two_lines(METAL[1], 0.5, 0.2, 5.0).write(tmp_path / "m1_bad.gds"))
    assert code == 1, output
    assert "M1.e" in output and "VIOLATION" in output


def test_metal1_lines_of_exactly_limit_width_are_not_wide(tmp_path):
    code, output = run_rules(two_lines(METAL[1], 0.3, 0.18, 5.0).write(tmp_path / "m1_thin.gds"))
    assert code == 0, output


def test_short_parallel_run_is_not_checked(tmp_path):
    case = two_lines(METAL[2], 0.5, 0.21, 0.9)
    code, output = run_rules(case.write(tmp_path / "m2_run.gds"))
    assert code == 0, output


def test_metal3_wide_space_short_fails(tmp_path):
    code, output = run_rules(two_lines(METAL[3], 0.4, 0.22, 3.0).write(tmp_path / "m3_bad.gds"))
    assert code == 1, output
    assert figure(output, "M3.e") == pytest.approx(0.22, abs=1e-6)


def test_metal5_plate_needs_large_space(tmp_path):
    code, output = run_rules(two_lines(METAL[5], 11.0, 0.5, 11.0, 12.0).write(tmp_path / "m5_bad.gds"))
    assert code == 1, output
    assert "M5.f" in output
    code, output = run_rules(two_lines(METAL[5], 11.0, 0.6, 11.0, 12.0).write(tmp_path / "m5_ok.gds"))
    assert code == 0, output


def test_topmetal2_space(tmp_path):
    code, output = run_rules(two_lines(TOPMETAL2, 6.0, 4.5, 55.0, 60.0).write(tmp_path / "tm2_bad.gds"))
    assert code == 1, output
    assert figure(output, "TM2.bR") == pytest.approx(4.5, abs=1e-6)
    code, output = run_rules(two_lines(TOPMETAL2, 6.0, 5.0, 55.0, 60.0).write(tmp_path / "tm2_ok.gds"))
    assert code == 0, output


# ------------------------------------------------------------------------------
# Inputs that cannot be measured
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    code, output = run_rules(tmp_path / "absent.gds")
    assert code == 2, output


def test_missing_layer_fails(tmp_path):
    case = Case()
    case.n_active(0, 0, 2, 2)
    case.box(CONT, 0.5, 0.5, 0.66, 0.66)
    case.box(METAL[1], 0, 10, 0.3, 11)
    case.box(METAL[2], 0, 10, 0.2, 11)
    code, output = run_rules(case.write(tmp_path / "no_psd.gds"))
    assert code == 2, output
    assert "pSD" in output
