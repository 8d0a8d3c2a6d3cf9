"""Tests of the comp bench's input range search on an ideal comparator with a known window."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "comp.sp"
CELLS = ROOT / "tests" / "cases" / "comp_range" / "ideal_cells.spice"
FIGURE = re.compile(r"^(cm_range_high_v|cm_range_low_v|range_probes) = (\S+)$", re.MULTILINE)
RESOLUTION = 0.010


def run(tmp_path, low, high, **params):
    """Run the comp bench on the ideal cells and return ngspice's status, its figures and its log."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    title, body = DECK.read_text().split("\n", 1)
    lines = [title, ".param vdd=3.3", f".param window_low={low}", f".param window_high={high}",
             f".include {CELLS}", body]
    for name, value in params.items():
        lines.append(f".param {name}={value}")
    deck = tmp_path / "comp.sp"
    deck.write_text("\n".join(lines))
    print(f"running the comp bench with the window {low} to {high} V {params or ''}")
    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    return result.returncode, {name: float(value) for name, value in FIGURE.findall(log)}, log


@pytest.mark.parametrize("low, high", [(-0.5, 0.7), (-0.7, 0.5)])
def test_known_window_both_orders(tmp_path, low, high):
    status, figures, log = run(tmp_path, low, high)
    assert status == 0, log[-2000:]
    assert high - RESOLUTION <= figures["cm_range_high_v"] <= high
    assert low <= figures["cm_range_low_v"] <= low + RESOLUTION
    assert figures["range_probes"] < 30


def test_window_beyond_the_rails_fails(tmp_path):
    status, figures, log = run(tmp_path, -5, 5)
    assert status != 0
    assert "no range edge was found" in log
    assert "cm_range_high_v" not in figures and "cm_range_low_v" not in figures


def test_start_outside_the_window_fails(tmp_path):
    status, figures, log = run(tmp_path, 0.2, 0.9)
    assert status != 0
    assert "fails at its own start" in log
    assert not figures


def test_common_mode_runs_skip_the_search(tmp_path):
    status, figures, log = run(tmp_path, -0.5, 0.7, cm_shift=0.3)
    assert status == 0, log[-2000:]
    assert not figures
    assert re.search(r"^delay_ns = ", log, re.MULTILINE)
