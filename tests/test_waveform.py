"""Tests of the waveform helpers on signals with known answers."""

import numpy as np
import pytest

from hopbridge import waveform


def test_overlap_is_measured():
    print("planting 3 ns with both switches on")
    time = np.arange(0, 100e-9, 0.1e-9)
    hs = np.where((time > 40e-9) & (time < 60e-9), 3.3, 0.0)
    ls = np.where((time > 57e-9) & (time < 80e-9), 3.3, 0.0)
    assert waveform.both_on_time(time, hs, ls) * 1e9 == pytest.approx(3.0, abs=0.2)
    assert waveform.both_on_time(time, ls, hs) * 1e9 == pytest.approx(3.0, abs=0.2)


def test_conducting_overlap_is_measured_either_way():
    print("planting 3 ns with both channels carrying 20 mA, one of them in reverse")
    time = np.arange(0, 100e-9, 0.1e-9)
    hs = np.where((time > 40e-9) & (time < 60e-9), -20e-3, -1e-6)
    ls = np.where((time > 57e-9) & (time < 80e-9), 20e-3, 1e-6)
    assert waveform.both_conducting_time(time, hs, ls) * 1e9 == pytest.approx(3.0, abs=0.2)
    assert waveform.both_conducting_time(time, ls, hs) * 1e9 == pytest.approx(3.0, abs=0.2)
    assert waveform.both_conducting_time(time, hs * 1e-3, ls) == 0


def test_crossings_in_each_direction():
    print("a 1 MHz sine crosses zero upward at 0 and 1 us and downward at 0.5 us")
    time = np.linspace(-0.1e-6, 1.2e-6, 13001)
    value = np.sin(2 * np.pi * 1e6 * time)
    assert waveform.crossings(time, value, +1) == pytest.approx([0.0, 1e-6], abs=1e-10)
    assert waveform.crossings(time, value, -1) == pytest.approx([0.5e-6], abs=1e-10)
    assert len(waveform.crossings(time, np.abs(value) + 0.1, +1)) == 0


def square(time, period, rail):
    return np.where((time % period) < period / 2, rail, 0.0)


def test_switch_edges_and_cycles():
    print("a 3.3 V square wave of 1 us with a 0.5 V glitch that must not count as an edge")
    time = np.arange(0, 5.25e-6, 1e-9)
    sw = square(time, 1e-6, 3.3)
    sw[(time > 0.2e-6) & (time < 0.21e-6)] = 1.0
    rises, falls = waveform.switch_edges(time, sw, np.full_like(time, 1.65))
    assert rises == pytest.approx([1e-6, 2e-6, 3e-6, 4e-6, 5e-6], abs=2e-9)
    assert falls == pytest.approx([0.5e-6, 1.5e-6, 2.5e-6, 3.5e-6, 4.5e-6], abs=2e-9)
    cycles = waveform.cycles_in(rises, falls, 1.5e-6, 5.1e-6)
    assert [cycle[0] for cycle in cycles] == pytest.approx([2e-6, 3e-6, 4e-6], abs=2e-9)
    assert [cycle[1] for cycle in cycles] == pytest.approx([2.5e-6, 3.5e-6, 4.5e-6], abs=2e-9)


def test_cycle_with_two_falls_fails():
    with pytest.raises(waveform.MeasureError):
        waveform.cycles_in(np.array([0.0, 1.0]), np.array([0.3, 0.6]), 0.0, 1.0)


def test_extremum_and_mean():
    print("a ramp and its reverse, maximum and minimum inside a window")
    time = np.linspace(0, 1, 1001)
    assert waveform.extremum(time, time, 0.2, 0.6, "max") == pytest.approx((0.6, 0.6))
    assert waveform.extremum(time, 1 - time, 0.2, 0.6, "max") == pytest.approx((0.2, 0.8))
    assert waveform.extremum(time, time, 0.2, 0.6, "min") == pytest.approx((0.2, 0.2))
    assert waveform.interval_mean(time, 2 * time, 0.0, 1.0) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(waveform.MeasureError):
        waveform.extremum(time, time, 2.0, 3.0, "max")


def test_signed_worst_and_last_before():
    assert waveform.signed_worst(np.array([1.0, -3.0, 2.0])) == -3.0
    assert waveform.signed_worst(np.array([-1.0, 3.0, -2.0])) == 3.0
    assert waveform.last_before(np.array([1.0, 2.0, 3.0]), 2.5) == 2.0
    with pytest.raises(waveform.MeasureError):
        waveform.last_before(np.array([1.0, 2.0]), 0.5)
