"""Tests of the run cost read from ngspice logs and from the shell."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hopbridge import runcost

CASES = Path(__file__).resolve().parent / "cases" / "runcost"
TIME_LINE = "Total analysis time (seconds) = 24.9396"
POINTS_LINE = "Accepted timepoints = 11526"


def run_folder(tmp_path, case="tran.log", text=None):
    """A run folder whose run.log is a recorded case or the given text."""
    log = tmp_path / "run.log"
    if text is None:
        shutil.copy(CASES / case, log)
    else:
        log.write_text(text)
    return tmp_path


def test_known_transient_log(tmp_path, capsys):
    print("reading a driver run of 11,526 points in 24.94 s")
    assert runcost.log_cost(run_folder(tmp_path)) == (pytest.approx(24.9396), 11526)
    assert runcost.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[-2:] == ["cpu_s = 24.9396", "points = 11526"]


def test_operating_point_log_has_no_points(tmp_path):
    print("reading a hold run, an operating point alone")
    assert runcost.log_cost(run_folder(tmp_path, "op.log")) == (pytest.approx(1.74986), 0)


def test_last_lines_hold_the_whole_run():
    print("ngspice counts over every analysis, so the second pair of lines is the total")
    text = f"Total analysis time (seconds) = 2.5\nAccepted timepoints = 100\n{TIME_LINE}\n{POINTS_LINE}\n"
    assert runcost.read_cost(text) == (pytest.approx(24.9396), 11526)


def test_folder_from_signoff_dir(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path)))
    assert runcost.main([]) == 0
    assert "points = 11526" in capsys.readouterr().out
    monkeypatch.delenv("SIGNOFF_DIR")
    assert runcost.main([]) == 1


@pytest.mark.parametrize("text", [
    f"{POINTS_LINE}\n",
    f"{TIME_LINE}\n",
    "",
    f"Total analysis time (seconds) = 2.4.9\n{POINTS_LINE}\n",
    f"Total analysis time (seconds) = nan\n{POINTS_LINE}\n",
    f"Total analysis time (seconds) = -1\n{POINTS_LINE}\n",
    f"{TIME_LINE}\nAccepted timepoints = 115x26\n",
    f"{TIME_LINE}\nAccepted timepoints = 1.5e4\n",
    f"{TIME_LINE}\nAccepted timepoints =\n",
])
def test_missing_or_garbled_line_fails(tmp_path, text, capsys):
    print(f"reading a log of {text!r}")
    with pytest.raises(runcost.RunCostError):
        runcost.read_cost(text)
    assert runcost.main([str(run_folder(tmp_path, text=text))]) == 1
    assert "runcost: error" in capsys.readouterr().err


def test_missing_log_fails(tmp_path):
    assert runcost.main([str(tmp_path)]) == 1


def test_shell_times(tmp_path, capsys):
    print("bash's times: the shell's own user and system time, then its children's")
    text = "0m0.003s 0m0.001s\n1m2.500s 0m0.496s\n"
    assert runcost.shell_cpu_s(text) == pytest.approx(63.0)
    path = tmp_path / "times.txt"
    path.write_text(text)
    assert runcost.main(["--times", str(path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "cpu_s = 63"


@pytest.mark.parametrize("text", ["0m0.003s 0m0.001s\n", "0m0.003s 0m0.001s\n1m2.5 0m0.4s\n",
                                  "0m0.003s\n0m1.000s 0m0.4s\n", ""])
def test_garbled_shell_times_fail(tmp_path, text):
    with pytest.raises(runcost.RunCostError):
        runcost.shell_cpu_s(text)
    path = tmp_path / "times.txt"
    path.write_text(text)
    assert runcost.main(["--times", str(path)]) == 1
    assert runcost.main(["--times", str(tmp_path / "absent.txt")]) == 1


def test_command_time_counts_children():
    print("a child that spends 0.3 s of CPU")
    before = runcost.command_cpu_s()
    subprocess.run([sys.executable, "-c", "import time\nwhile time.process_time() < 0.3: pass"], check=True)
    assert runcost.command_cpu_s() - before >= 0.25
