"""Tests of the bridge measurements on waveforms with known answers."""

import shutil

import numpy as np
import pytest

from hopbridge import bridge, waveform
from hopbridge.rawfile import RawFileError, read_raw, write_raw
from tests.synthetic_bridge import DRIVE_START, RELEASE, SLOPE
from tests import synthetic_bridge
from tests.test_runcost import CASES


def figures_of(vectors, mode="idle"):
    return bridge.measure(bridge.pick_vectors({name.lower(): value for name, value in vectors.items()}), mode)


def test_known_trips_delays_and_dead_times():
    print("measuring a run with 20 ns peak and 10 ns valley delay")
    figures = figures_of(synthetic_bridge.bridge())
    assert figures["trip_error_peak_ma"] == pytest.approx(SLOPE * 20e-9 * 1e3, abs=0.05)
    assert figures["trip_error_valley_ma"] == pytest.approx(-SLOPE * 10e-9 * 1e3, abs=0.05)
    assert figures["trip_error_ma"] == pytest.approx(4.0, abs=0.05)
    assert figures["sense_to_switch_ns"] == pytest.approx(20.0, abs=0.3)
    assert figures["dead_time_min_ns"] == pytest.approx(4.0, abs=0.1)
    assert figures["dead_time_max_ns"] == pytest.approx(6.0, abs=0.1)
    assert figures["trips"] == 24
    assert figures["overlap_ns"] == 0
    assert figures["iq_ma"] == pytest.approx(2.5, rel=1e-3)
    assert figures["fsw_mhz"] == pytest.approx(1 / (2 * (0.060 + SLOPE * 30e-9) / SLOPE) * 1e-6, rel=0.01)


@pytest.mark.parametrize("edge, count", [("fall", 16), ("rise", 17)])
def test_overlap_counts_both_channels_conducting(edge, count):
    print(f"planting a 3 ns overlap on each of {count} {edge} edges")
    figures = figures_of(synthetic_bridge.bridge(**{f"dead_{edge}": -3e-9}))

    # each 1 ns gate ramp conducts from 2 % of its swing, which adds 0.96 ns to each overlap
    assert figures["overlap_ns"] == pytest.approx(count * 3.96, rel=0.01)


def test_overlap_ignores_gates_without_channel_current():
    print("gates overlapping while the channels carry nothing")
    vectors = synthetic_bridge.bridge(dead_fall=-3e-9)
    for name in ("i(@n.xdut.xcore.xsw.xhigh.nsg13_hv_pmos[ids])", "i(@n.xdut.xcore.xsw.xlow.nsg13_hv_nmos[ids])"):
        vectors[name] = np.full_like(vectors["time"], 1e-6)
    figures = figures_of(vectors)
    assert figures["overlap_ns"] == 0
    assert figures["overlap_gates_ns"] > 40


def test_missing_channel_current_fails():
    print("dropping the low side's channel current")
    vectors = synthetic_bridge.bridge()
    del vectors["i(@n.xdut.xcore.xsw.xlow.nsg13_hv_nmos[ids])"]
    with pytest.raises(waveform.MeasureError):
        figures_of(vectors)


def test_worst_trip_picked_in_both_orders():
    print("swapping which comparator is slower")
    figures = figures_of(synthetic_bridge.bridge(peak_delay=10e-9, valley_delay=20e-9))
    assert figures["trip_error_ma"] == pytest.approx(4.0, abs=0.05)
    assert figures["trip_error_valley_ma"] == pytest.approx(-4.0, abs=0.05)
    assert figures["trip_error_peak_ma"] == pytest.approx(2.0, abs=0.05)
    assert figures["sense_to_switch_ns"] == pytest.approx(20.0, abs=0.3)


def test_dead_times_in_both_orders():
    print("swapping which edge has the longer dead time")
    figures = figures_of(synthetic_bridge.bridge(dead_fall=7e-9, dead_rise=3e-9))
    assert figures["dead_time_min_ns"] == pytest.approx(3.0, abs=0.1)
    assert figures["dead_time_max_ns"] == pytest.approx(7.0, abs=0.1)


def test_wake_up_counts_the_first_comparator_edge():
    print("checking wake-up against the first valley trip")
    figures = figures_of(synthetic_bridge.bridge())
    first_rise = DRIVE_START + 0.030 / SLOPE + 10e-9
    assert figures["wake_us"] == pytest.approx((first_rise - RELEASE) * 1e6, abs=0.01)


def test_sense_crossing_glitch_at_the_edge_is_not_the_trip():
    print("a sense glitch across the threshold just before each switch edge")
    vectors = synthetic_bridge.bridge()
    time = vectors["time"]
    glitch = np.zeros_like(time)
    mid = synthetic_bridge.MID
    falls = time[1:][(vectors["v(sw)"][:-1] > mid) & (vectors["v(sw)"][1:] <= mid)]
    for fall in falls:
        glitch[(time > fall - 0.6e-9) & (time < fall - 0.2e-9)] = -0.010
    vectors["v(xdut.xcore.sns)"] = vectors["v(xdut.xcore.sns)"] + glitch
    figures = figures_of(vectors)
    assert figures["sense_to_switch_ns"] == pytest.approx(20.0, abs=0.3)


def test_pad_ringing_after_the_opposite_edge_is_not_the_trip():
    print("FB rings by 140 mV for 2 ns after every switch edge, as after a hard edge")
    vectors = synthetic_bridge.bridge()
    time = vectors["time"]
    sw = vectors["v(sw)"]
    mid = synthetic_bridge.MID
    edges = time[1:][((sw[:-1] < mid) & (sw[1:] >= mid)) | ((sw[:-1] > mid) & (sw[1:] <= mid))]
    ring = np.zeros_like(time)
    for edge in edges:
        after = (time > edge) & (time < edge + 2e-9)
        ring[after] = 0.140 * np.sin(2 * np.pi * (time[after] - edge) / 1e-9)
    vectors["v(xdut.xcore.sns)"] = vectors["v(xdut.xcore.sns)"] + ring
    vectors["v(fb)"] = vectors["v(fb)"] + ring
    figures = figures_of(vectors)
    assert figures["sense_to_switch_ns"] == pytest.approx(20.0, abs=0.3)
    assert figures["trip_error_peak_ma"] == pytest.approx(SLOPE * 20e-9 * 1e3, abs=0.05)
    assert figures["trip_error_valley_ma"] == pytest.approx(-SLOPE * 10e-9 * 1e3, abs=0.05)


def test_ringing_in_a_hard_dead_time_is_not_the_trip():
    print("gates turn off 4 ns before each switch edge, and the sense rings back across the valley threshold")
    vectors = synthetic_bridge.bridge()
    time = vectors["time"]
    for gate in ("v(xdut.xcore.gp)", "v(xdut.xcore.gn)"):
        vectors[gate] = np.interp(time + 2e-9, time, vectors[gate])
    sw = vectors["v(sw)"]
    mid = synthetic_bridge.MID
    rises = time[1:][(sw[:-1] < mid) & (sw[1:] >= mid)]
    ring = np.zeros_like(time)
    for rise in rises:
        inside = (time > rise - 3.5e-9) & (time < rise - 2.5e-9)
        ring[inside] = 0.003 * np.sin(np.pi * (time[inside] - (rise - 3.5e-9)) / 1e-9)
    vectors["v(xdut.xcore.sns)"] = vectors["v(xdut.xcore.sns)"] + ring
    v = bridge.pick_vectors(vectors)
    rises, falls = waveform.switch_edges(time, v["sw"], np.full_like(time, mid))
    cycles = waveform.cycles_in(rises, falls, rises[0], time[-1])[bridge.SETTLING_CYCLES:]
    _, delays = bridge.trip_figures(v, cycles)
    assert delays[1::2] == pytest.approx(np.full(len(cycles), 10.0), abs=0.3)
    assert delays[0::2] == pytest.approx(np.full(len(cycles), 20.0), abs=0.3)


def test_reversed_gate_order_fails():
    print("a low side that turns on before the high side ever turns off")
    vectors = synthetic_bridge.bridge()
    vectors["v(xdut.xcore.gp)"] = np.full_like(vectors["time"], 0.0)
    with pytest.raises(waveform.MeasureError):
        figures_of(vectors)


def test_too_few_cycles_fail():
    print("an idle run with only 8 cycles")
    with pytest.raises(waveform.MeasureError):
        figures_of(synthetic_bridge.bridge(cycles=8))


def test_missing_vector_fails():
    vectors = synthetic_bridge.bridge()
    del vectors["v(xdut.xcore.sns)"]
    with pytest.raises(waveform.MeasureError):
        figures_of(vectors)


def test_raw_round_trip_and_garbled_file(tmp_path, capsys):
    print("writing, reading and truncating a raw file, with and without the run's log")
    vectors = synthetic_bridge.bridge()
    path = tmp_path / "bridge.raw"
    write_raw(path, vectors)
    assert bridge.main(["idle", str(path)]) == 1
    shutil.copy(CASES / "tran.log", tmp_path / "run.log")
    assert bridge.main(["idle", str(path)]) == 0
    assert capsys.readouterr().out.splitlines()[-2:] == ["cpu_s = 24.9396", "points = 11526"]
    raw = read_raw(path)
    assert np.array_equal(raw["v(sw)"], vectors["v(sw)"])
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(RawFileError):
        read_raw(path)
    assert bridge.main(["idle", str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert bridge.main(["idle", str(tmp_path / "none.raw")]) == 1


def test_tone_run_without_power_down_entry():
    figures = figures_of(synthetic_bridge.bridge(mode="tone"), mode="tone")
    assert figures["trip_error_ma"] == pytest.approx(4.0, abs=0.05)
    assert "pd_off_ns" not in figures


def soft_edges(fall_arrival, rise_arrival):
    """Gates and a switch node that passes each rail on soft edges, arrival after the outgoing gate."""
    time = np.arange(0, 100e-9, 0.01e-9)
    vdd = synthetic_bridge.VDD
    gp = np.where(time < 10e-9, 0.0, vdd)
    gn = np.where((time > 15e-9) & (time < 50e-9), vdd, 0.0)
    sw = np.full_like(time, vdd)
    fall_cross = 10e-9 + fall_arrival
    rise_cross = 50e-9 + rise_arrival
    sw = np.where(time > 10e-9, np.interp(time, [10e-9, fall_cross, fall_cross + 0.2e-9, 15e-9], [vdd, 0, -0.8, 0]), sw)
    sw = np.where(time > 15e-9, 0.0, sw)
    sw = np.where(time > 50e-9, np.interp(time, [50e-9, rise_cross, rise_cross + 0.2e-9, 56e-9], [0, vdd, vdd + 0.9, vdd]), sw)
    return {"time": time, "sw": sw, "gp": gp, "gn": gn,
            "vddh": np.full_like(time, vdd), "pgnd": np.zeros_like(time)}


def test_switch_node_arrival_and_peak():
    print("node arrives 1.0 ns after the high side turns off and 0.5 ns after the low side")
    arrivals, peaks = bridge.node_arrivals(soft_edges(1.0e-9, 0.5e-9), 0, 100e-9)
    assert sorted(arrivals) == pytest.approx([0.5, 1.0], abs=0.02)
    assert sorted(peaks) == pytest.approx([0.7, 1.2], abs=0.02)
    arrivals, peaks = bridge.node_arrivals(soft_edges(0.4e-9, 1.1e-9), 0, 100e-9)
    assert max(arrivals) == pytest.approx(1.1, abs=0.02)
    assert max(peaks) == pytest.approx(1.3, abs=0.02)


def test_hard_edge_has_no_arrival():
    print("a node held at the far diode until the incoming switch turns on")
    vectors = soft_edges(1.0e-9, 0.5e-9)
    vectors["sw"] = np.clip(vectors["sw"], -1.0, synthetic_bridge.VDD)
    arrivals, _ = bridge.node_arrivals(vectors, 0, 100e-9)
    assert arrivals == pytest.approx([1.0], abs=0.02)
