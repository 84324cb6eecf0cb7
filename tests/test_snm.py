# Noise margin extractor tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

import printed

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "snm.py"
CASES = ROOT / "tests" / "cases"


def run(folder):
    """Run the extractor as signoff does, from the project root with SIGNOFF_DIR set."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    return result, printed.figures(result.stdout)


def copy_case(name, destination):
    for path in (CASES / name).iterdir():
        shutil.copy(path, destination / path.name)


# Two ideal inverters on a 1 V supply, each falling linearly between its
# thresholds. With I2 falling over [a, b] and I1 over [1 - b, 1 - a], the lobe
# where Q holds 0 fits a square of side a and the other one of side 1 - b.
@pytest.mark.parametrize("case, margin, lobe_q0, lobe_q1", [
    ("snm_symmetric", 400.0, 400.0, 400.0),
    ("snm_q0_smaller", 300.0, 300.0, 500.0),
    ("snm_q1_smaller", 300.0, 500.0, 300.0),
])
def test_known_answer(case, margin, lobe_q0, lobe_q1):
    result, figures = run(CASES / case)
    assert result.returncode == 0, result.stderr
    assert figures["snm_mv"] == pytest.approx(margin, abs=0.5)
    assert figures["lobe_q0_mv"] == pytest.approx(lobe_q0, abs=0.5)
    assert figures["lobe_q1_mv"] == pytest.approx(lobe_q1, abs=0.5)


def test_monostable_cell_measures_zero():
    result, figures = run(CASES / "snm_monostable")
    assert result.returncode == 0, result.stderr
    assert "monostable" in result.stdout
    assert figures["snm_mv"] == 0.0
    assert figures["lobe_q0_mv"] == 0.0
    assert figures["lobe_q1_mv"] == pytest.approx(330.8, abs=0.5)


def test_folder_argument_matches_environment():
    result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "snm_q0_smaller")], cwd=ROOT,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "snm_mv = 300.000" in result.stdout


def garble(path):
    lines = path.read_text().splitlines()
    lines[40] = " 4.0000000000e-01  overflow"
    path.write_text("\n".join(lines) + "\n")


def truncate(path):
    path.write_text("")


def remove(path):
    path.unlink()


def drop_column(path):
    lines = path.read_text().splitlines()
    lines[10] = lines[10].split()[0]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage", [remove, truncate, garble, drop_column])
@pytest.mark.parametrize("victim", ["snm_i1.dat", "snm_i2.dat"])
def test_bad_input_fails_without_figures(tmp_path, damage, victim):
    copy_case("snm_q0_smaller", tmp_path)
    damage(tmp_path / victim)
    result, figures = run(tmp_path)
    assert result.returncode != 0
    assert "error" in result.stderr and victim in result.stderr
    assert figures == {}


def test_missing_run_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
