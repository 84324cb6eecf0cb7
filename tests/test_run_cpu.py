"""CPU table of the run logs"""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import run_cpu  # noqa: E402


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def test_times_add_up_per_bench_and_keep_faults_apart(tmp_path):
    print("checking the sums of two benches and a fault")
    write_log(tmp_path / "spec" / "pair_write" / "tt_sample_1", "Total analysis time (seconds) = 12.5\n")
    write_log(tmp_path / "spec" / "pair_write" / "tt_sample_2", "Total analysis time (seconds) = 7.5\n")
    write_log(tmp_path / "spec" / "standby" / "ff_hot", "x\nTotal analysis time (seconds) = 3\nTotal analysis time (seconds) = 1\n")
    write_log(tmp_path / "faults" / "fault_x" / "run" / "spec" / "half_select" / "tt", "Total analysis time (seconds) = 2\n")
    times = run_cpu.bench_times(tmp_path)
    assert sorted(value for _, value in times["pair_write"]) == [7.5, 12.5]
    assert times["standby"] == [("ff_hot", 4.0)]
    assert times["fault_x: half_select"] == [("tt", 2.0)]


def test_a_log_without_a_time_is_counted_as_untimed(tmp_path):
    print("checking that a run without a time is listed, not taken as zero")
    write_log(tmp_path / "spec" / "snm_read" / "tt", "doAnalyses: TRAN:  Timestep too small\n")
    assert run_cpu.bench_times(tmp_path)["snm_read"] == [("tt", None)]
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "run_cpu.py"), str(tmp_path)], capture_output=True, text=True)
    assert "| snm_read | 1 | 0 | 0 | 1 |" in done.stdout


def test_a_folder_without_runs_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "run_cpu.py"), str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1
