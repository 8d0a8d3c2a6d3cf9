"""Tests of the supply sequencing measurements."""

import shutil

import numpy as np
import pytest

from hopbridge import supplies
from hopbridge.rawfile import write_raw
from hopbridge.waveform import MeasureError
from tests.test_runcost import CASES

VDD = 3.3


def step(time, at):
    return np.where(time >= at, VDD, 0.0)


def run(bias_at=1e-6, comp_at=4e-6, drive_at=6e-6, low_side_at=6.1e-6):
    """An ordered wake-up; each argument is when that signal rises."""
    time = np.arange(0, 10e-6, 1e-9)
    return {
        "time": time,
        "v(sw)": np.where(time >= low_side_at, 0.0, VDD / 2),
        "v(vddh)": np.full_like(time, VDD),
        "v(pgnd)": np.zeros_like(time),
        "v(xdut.xcore.gp)": np.full_like(time, VDD),
        "v(xdut.xcore.gn)": step(time, low_side_at),
        "v(xdut.xcore.bias_en_h)": step(time, bias_at),
        "v(xdut.xcore.comp_en_h)": step(time, comp_at),
        "v(xdut.xcore.drv_en_h)": step(time, drive_at),
        "i(@n.xdut.xcore.xsw.xhigh.nsg13_hv_pmos[ids])": np.zeros_like(time),
        "i(@n.xdut.xcore.xsw.xlow.nsg13_hv_nmos[ids])": 0.02 * step(time, low_side_at) / VDD,
    }


def test_ordered_wake_up_has_no_fault():
    print("an ordered wake-up")
    figures = supplies.measure(supplies.pick_vectors(run()))
    assert figures["order_faults"] == 0
    assert figures["overlap_ns"] == 0
    assert figures["woke"] == 1
    assert figures["sw_excursion_v"] == pytest.approx(0, abs=1e-9)


def test_overlap_is_taken_on_the_channels():
    print("both channels conducting for 2 us, then gates overlapping with no channel current")
    vectors = run()
    time = vectors["time"]
    vectors["i(@n.xdut.xcore.xsw.xhigh.nsg13_hv_pmos[ids])"] = np.where((time >= 7e-6) & (time < 9e-6), -0.02, 0.0)
    assert supplies.measure(supplies.pick_vectors(vectors))["overlap_ns"] == pytest.approx(2000, abs=1)
    vectors = run()
    vectors["v(xdut.xcore.gp)"] = np.zeros_like(time)
    figures = supplies.measure(supplies.pick_vectors(vectors))
    assert figures["overlap_ns"] == 0
    assert figures["overlap_gates_ns"] > 3000


def test_drivers_before_comparators_are_faults():
    print("drivers enabled 1 us before the comparators")
    figures = supplies.measure(supplies.pick_vectors(run(comp_at=7e-6)))
    assert figures["order_faults"] == 2


def test_comparators_before_bias_is_a_fault():
    figures = supplies.measure(supplies.pick_vectors(run(bias_at=5e-6)))
    assert figures["order_faults"] == 1


def test_simultaneous_turn_off_within_gate_delays_is_not_a_fault():
    print("enables falling 3 ns apart after VDDL drops")
    vectors = run()
    time = vectors["time"]
    vectors["v(xdut.xcore.comp_en_h)"] = np.where(time >= 8e-6, 0.0, vectors["v(xdut.xcore.comp_en_h)"])
    vectors["v(xdut.xcore.drv_en_h)"] = np.where(time >= 8.003e-6, 0.0, vectors["v(xdut.xcore.drv_en_h)"])
    vectors["v(xdut.xcore.gn)"] = np.where(time >= 8.003e-6, 0.0, vectors["v(xdut.xcore.gn)"])
    assert supplies.measure(supplies.pick_vectors(vectors))["order_faults"] == 0
    vectors["v(xdut.xcore.drv_en_h)"] = np.where(time >= 8.5e-6, 0.0, run()["v(xdut.xcore.drv_en_h)"])
    assert supplies.measure(supplies.pick_vectors(vectors))["order_faults"] == 1


def test_levels_ignored_while_vddh_is_low():
    vectors = run()
    vectors["v(vddh)"] = np.where(vectors["time"] < 0.5e-6, 0.03, VDD)
    vectors["v(xdut.xcore.comp_en_h)"] = np.where(vectors["time"] < 0.5e-6, 0.028, vectors["v(xdut.xcore.comp_en_h)"])
    assert supplies.measure(supplies.pick_vectors(vectors))["order_faults"] == 0


def test_switch_excursion_while_drivers_off():
    vectors = run()
    vectors["v(sw)"] = np.where((vectors["time"] > 2e-6) & (vectors["time"] < 3e-6), 2.45, VDD / 2)
    figures = supplies.measure(supplies.pick_vectors(vectors))
    assert figures["sw_excursion_v"] == pytest.approx(0.8, abs=1e-6)


def test_missing_vector_and_missing_file_fail(tmp_path):
    vectors = run()
    del vectors["v(xdut.xcore.comp_en_h)"]
    with pytest.raises(MeasureError):
        supplies.pick_vectors(vectors)
    assert supplies.main([str(tmp_path / "supplies.raw")]) == 1
    write_raw(tmp_path / "supplies.raw", run())
    shutil.copy(CASES / "tran.log", tmp_path / "run.log")
    assert supplies.main([str(tmp_path / "supplies.raw")]) == 0
    write_raw(tmp_path / "truncated.raw", vectors)
    (tmp_path / "truncated.raw").write_bytes((tmp_path / "truncated.raw").read_bytes()[:-8])
    assert supplies.main([str(tmp_path / "truncated.raw")]) == 1


def dropped_run(drop_at=3e-6, back_at=5e-6, off_at=3.2e-6, again_at=11e-6, supply=1.2):
    """A wake-up, a supply drop with the drivers off, the supply back and a second wake-up."""
    vectors = run(bias_at=0.2e-6, comp_at=0.5e-6, drive_at=1e-6, low_side_at=1.1e-6)
    time = np.arange(0, 20e-6, 1e-9)
    for name, value in list(vectors.items()):
        if name != "time":
            vectors[name] = np.interp(time, vectors["time"], value)
    vectors["time"] = time
    drive = (time >= 1e-6) & ((time < off_at) | (time >= again_at))
    vectors["v(xdut.xcore.drv_en_h)"] = np.where(drive, VDD, 0.0)
    vectors["v(xdut.xcore.gn)"] = np.where(drive & (time >= 1.1e-6), VDD, 0.0)

    # supply falls over 0.5 us and comes back over 0.5 us
    vectors["v(vddl_s)"] = supply * np.interp(time, [0, drop_at, drop_at + 0.5e-6, back_at, back_at + 0.5e-6],
                                              [1, 1, 0, 0, 1])
    vectors["v(vddh_s)"] = np.full_like(time, VDD)
    return vectors


def test_rewake_counts_from_the_return():
    print("VDDL back at 5.45 us, drivers again at 11 us")
    figures = supplies.measure(supplies.pick_vectors(dropped_run(), "vddl"))
    assert figures["rewake_us"] == pytest.approx(11 - 5.45, abs=2e-3)
    assert figures["woke"] == 1
    assert figures["order_faults"] == 0


def test_late_rewake_fails():
    print("drivers again 10.55 us after VDDL is back")
    figures = supplies.measure(supplies.pick_vectors(dropped_run(again_at=16e-6), "vddl"))
    assert figures["rewake_us"] == pytest.approx(10.55, abs=2e-3)
    assert figures["woke"] == 0


def test_first_wake_alone_is_not_a_rewake():
    print("drivers never off through the drop")
    figures = supplies.measure(supplies.pick_vectors(dropped_run(off_at=30e-6), "vddl"))
    assert "rewake_us" not in figures
    assert figures["woke"] == 0
    print("the same run judged on its first wake-up")
    assert supplies.measure(supplies.pick_vectors(dropped_run(off_at=30e-6)))["woke"] == 1


def test_swapped_supply_edges_fail():
    print("supply that rises from 0 V and never drops, then one that drops and never returns")
    vectors = dropped_run()
    time = vectors["time"]
    vectors["v(vddl_s)"] = 1.2 * np.clip(time / 1e-6, 0, 1)
    with pytest.raises(MeasureError):
        supplies.measure(supplies.pick_vectors(vectors, "vddl"))
    vectors["v(vddl_s)"] = 1.2 * np.where(time < 3e-6, 1.0, 0.0) + 0.01
    with pytest.raises(MeasureError):
        supplies.measure(supplies.pick_vectors(vectors, "vddl"))


def test_return_of_the_other_supply_is_read():
    vectors = dropped_run()
    vectors["v(vddh_s)"], vectors["v(vddl_s)"] = vectors["v(vddl_s)"] * VDD / 1.2, np.full_like(vectors["time"], 1.2)
    figures = supplies.measure(supplies.pick_vectors(vectors, "vddh"))
    assert figures["rewake_us"] == pytest.approx(11 - 5.45, abs=2e-3)
    with pytest.raises(MeasureError):
        supplies.measure(supplies.pick_vectors(vectors, "vddl"))


def test_missing_supply_vector_fails(tmp_path):
    vectors = dropped_run()
    del vectors["v(vddl_s)"]
    with pytest.raises(MeasureError):
        supplies.pick_vectors(vectors, "vddl")
    write_raw(tmp_path / "supplies.raw", vectors)
    shutil.copy(CASES / "tran.log", tmp_path / "run.log")
    assert supplies.main([str(tmp_path / "supplies.raw"), "--return-of", "vddl"]) == 1
    print("VDDH never drops in this run")
    assert supplies.main([str(tmp_path / "supplies.raw"), "--return-of", "vddh"]) == 1
    assert supplies.main([str(tmp_path / "supplies.raw")]) == 0
