# Datasheet scripts tests

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "datasheet.py"
RECORD = ROOT / "runs" / "2026-12-24-datasheet"
CURVES = ("read_access.png", "failure_probability.png", "yield_2kb.png", "vmin.png")

sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_runs  # noqa: E402


def draw(record, out):
    print(f"running datasheet.py on {record}")
    return subprocess.run([sys.executable, str(SCRIPT), "--record", str(record), "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def copy_record(destination):
    shutil.copytree(RECORD, destination)
    return destination


# curves from the recorded run

def test_draws_every_curve(tmp_path):
    result = draw(RECORD, tmp_path)
    assert result.returncode == 0, result.stderr
    for name in CURVES:
        path = tmp_path / name
        print(f"{name}: {path.stat().st_size} bytes")
        assert path.stat().st_size > 5000


# missing and garbled inputs

@pytest.mark.parametrize("name", ["read_access.csv", "model/corners.csv", "model/sf_cold/timing.csv",
                                  "model/tt/tt_slopes.json"])
def test_missing_input_is_named(tmp_path, name):
    record = copy_record(tmp_path / "record")
    (record / name).unlink()
    result = draw(record, tmp_path / "out")
    print(result.stderr.strip())
    assert result.returncode == 1
    assert name.split("/")[-1] in result.stderr


def test_garbled_number_is_named(tmp_path):
    record = copy_record(tmp_path / "record")
    path = record / "read_access.csv"
    path.write_text(path.read_text().replace("ss_cold,0.75,", "ss_cold,0.75,fast", 1))
    result = draw(record, tmp_path / "out")
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "read_access.csv" in result.stderr and "access_ns" in result.stderr


def test_missing_corner_is_named(tmp_path):
    record = copy_record(tmp_path / "record")
    path = record / "model" / "corners.csv"
    path.write_text("".join(line + "\n" for line in path.read_text().splitlines() if not line.startswith("fs_hot")))
    result = draw(record, tmp_path / "out")
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "corners.csv" in result.stderr and "fs_hot" in result.stderr


def test_empty_table_fails(tmp_path):
    record = copy_record(tmp_path / "record")
    (record / "read_access.csv").write_text("")
    result = draw(record, tmp_path / "out")
    print(result.stderr.strip())
    assert result.returncode == 1
    assert "read_access.csv: no rows" in result.stderr


# figures read from a run's log

def test_figures_from_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: read_access\nstart_errors = 0.0000000000e+00\naccess_ns = 7.7100000000e+00\n"
                   "read_energy_pj = 5.8932405000e-01\nTotal analysis time (seconds) = 141.2\n")
    found = datasheet_runs.figures(log)
    print(found)
    assert found == {"start_errors": 0.0, "access_ns": 7.71, "read_energy_pj": 0.58932405}
    assert datasheet_runs.need(found, ["read_energy_pj", "access_ns"], log) == [0.58932405, 7.71]


def test_missing_figure_or_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("access_ns = 7.71\n")
    with pytest.raises(datasheet_runs.RunError, match="no figure read_energy_pj"):
        datasheet_runs.need(datasheet_runs.figures(log), ["access_ns", "read_energy_pj"], log)
    with pytest.raises(datasheet_runs.RunError, match="missing"):
        datasheet_runs.figures(tmp_path / "absent.log")
