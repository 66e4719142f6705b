import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("seq_run", ROOT / "verif" / "run.py")
seq_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_run)

CASES = "tests/cases/seq"


def test_figure_read():
    assert seq_run.final_figure("checks = 12\nfailures = 3\n", "failures") == 3
    assert seq_run.final_figure("looks 5\nunknown_outputs = 0\n", "unknown_outputs") == 0


def test_figure_missing():
    with pytest.raises(seq_run.BenchError, match="did not reach its end"):
        seq_run.final_figure("checks = 12\n", "failures")
    with pytest.raises(seq_run.BenchError):
        seq_run.final_figure("", "failures")


@pytest.mark.parametrize("value", ["x", "2.5", "-1", ""])
def test_figure_garbled(value):
    with pytest.raises(seq_run.BenchError, match="not a count"):
        seq_run.final_figure(f"failures = {value}\n", "failures")


def test_figure_twice():
    with pytest.raises(seq_run.BenchError, match="2 times"):
        seq_run.final_figure("failures = 0\nfailures = 4\n", "failures")


def test_other_name_not_taken():
    with pytest.raises(seq_run.BenchError):
        seq_run.final_figure("old_failures = 0\n", "failures")


def test_bench_count(tmp_path):
    output, figure = seq_run.run_bench([f"{CASES}/counts.sv"], "failures", tmp_path)
    assert figure == 7
    assert "checks = 40" in output


def test_bench_relative_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    _, figure = seq_run.run_bench([f"{CASES}/counts.sv"], "failures", "work")
    assert figure == 7


@pytest.mark.parametrize("case, message", [
    ("ends_early", "did not reach its end"),
    ("watchdog", "vvp failed"),
    ("broken", "iverilog failed"),
])
def test_bench_fails(tmp_path, case, message):
    with pytest.raises(seq_run.BenchError, match=message):
        seq_run.run_bench([f"{CASES}/{case}.sv"], "failures", tmp_path)


def test_reset_command(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "verif" / "run.py"), "reset", "--work", str(tmp_path)],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert "unknown_outputs = 0" in done.stdout
