"""Tests of the kickback measurement on waveforms with known answers."""

import shutil

import numpy as np
import pytest

from hopbridge import kickback
from hopbridge.rawfile import RawFileError, read_raw, write_raw
from hopbridge.waveform import MeasureError
from tests.test_runcost import CASES

VDD = 3.3
THRESHOLD = VDD / 2
STEP = 0.05e-9


def bump(time, at, height, width=5e-9):
    """A pin excursion of the given height decaying after at."""
    return np.where(time >= at, height * np.exp(-(time - at) / width), 0.0)


def run(peak_mv=1.0, valley_mv=0.5, downward_first=False, rest_mv=0.3):
    """Both instances: the sense ramps 10 mV past the threshold and back, each pin kicks at each crossing."""
    time = np.arange(0, 420e-9, STEP)
    span = 20e-3
    start = THRESHOLD + (10e-3 if downward_first else -10e-3)
    sign = -1 if downward_first else 1
    profile = np.interp(time, [0, 100e-9, 159e-9, 259e-9, 318e-9, 420e-9], [0, 0, 1, 1, 0, 0])
    sense = start + sign * span * profile
    cross_first = 100e-9 + 59e-9 * 0.5
    cross_second = 259e-9 + 59e-9 * 0.5
    vectors = {"time": time, "v(vddh)": np.full_like(time, VDD)}
    for instance, height in (("peak", peak_mv), ("valley", valley_mv)):
        names = kickback.INSTANCES[instance]
        kick = bump(time, cross_first, height * 1e-3) - bump(time, cross_second, 0.6 * height * 1e-3)
        source = np.full_like(time, THRESHOLD)
        vectors[names["source"]] = source
        vectors[names["pin"]] = source + rest_mv * 1e-3 + kick
        vectors[names["sense"]] = sense
        above = (sense > THRESHOLD) if instance == "peak" else (sense < THRESHOLD)
        vectors[names["out"]] = np.where(above, VDD, 0.0)
    return vectors


def figures_of(vectors):
    return kickback.measure(kickback.pick_vectors(vectors))


def test_known_excursion_on_each_pin():
    print("a 1.0 mV kick on the peak pin and 0.5 mV on the valley pin, over a 0.3 mV rest")
    figures = figures_of(run())
    assert figures["kickback_peak_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["kickback_valley_mv"] == pytest.approx(0.5, abs=0.02)
    assert figures["kickback_mv"] == pytest.approx(1.0, abs=0.02)


def test_sense_crossing_downward_first():
    print("the sense starts above the threshold and falls through it first")
    figures = figures_of(run(peak_mv=1.5, valley_mv=0.7, downward_first=True))
    assert figures["kickback_peak_mv"] == pytest.approx(1.5, abs=0.02)
    assert figures["kickback_valley_mv"] == pytest.approx(0.7, abs=0.02)


def test_worst_pin_picked_in_both_orders():
    print("unequal excursions, peak larger and then valley larger")
    assert figures_of(run(peak_mv=1.8, valley_mv=0.4))["kickback_mv"] == pytest.approx(1.8, abs=0.02)
    assert figures_of(run(peak_mv=0.4, valley_mv=1.8))["kickback_mv"] == pytest.approx(1.8, abs=0.02)


def test_negative_kick_counts():
    print("a kick that pulls the pin down")
    figures = figures_of(run(peak_mv=-1.2, valley_mv=0.3))
    assert figures["kickback_peak_mv"] == pytest.approx(1.2, abs=0.02)


def test_rest_level_is_not_kickback():
    print("a large static pin offset with no kick")
    figures = figures_of(run(peak_mv=0.0, valley_mv=0.0, rest_mv=5.0))
    assert figures["kickback_mv"] == pytest.approx(0.0, abs=1e-6)


def test_sense_that_never_crosses_fails():
    vectors = run()
    vectors["v(sns_peak)"] = np.full_like(vectors["time"], THRESHOLD - 10e-3)
    with pytest.raises(MeasureError):
        figures_of(vectors)


def test_output_that_never_switches_fails():
    vectors = run()
    vectors["v(out_valley)"] = np.zeros_like(vectors["time"])
    with pytest.raises(MeasureError):
        figures_of(vectors)


def test_missing_vector_fails():
    vectors = run()
    del vectors["v(vthv_source)"]
    with pytest.raises(MeasureError):
        figures_of(vectors)


def test_raw_round_trip_and_garbled_file(tmp_path):
    print("writing, reading and truncating a raw file")
    path = tmp_path / "kickback.raw"
    write_raw(path, run())
    shutil.copy(CASES / "tran.log", tmp_path / "run.log")
    assert kickback.main([str(path)]) == 0
    path.write_bytes(path.read_bytes()[:-64])
    with pytest.raises(RawFileError):
        read_raw(path)
    assert kickback.main([str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert kickback.main([str(tmp_path / "none.raw")]) == 1
