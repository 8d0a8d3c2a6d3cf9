"""Tests of the model bench's loop measure and run parsing on known inputs."""

import numpy as np
import pytest

from hopbridge import bridge, corner_runs, waveform
from hopbridge.corner_runs import CornerRunError
from hopbridge.rawfile import RawFileError, write_raw
from tests import synthetic_bridge
from tests.synthetic_bridge import SLOPE, THRESHOLD

# band of 10 to 70 mA, wholly above zero
ABOVE = 0.040


def loop_of(vectors):
    picked = bridge.pick_vectors({name.lower(): value for name, value in vectors.items()},
                                 corner_runs.LOOP_VECTORS)
    return corner_runs.measure_loop(picked)


def synthetic_loop(peak_delay=20e-9, valley_delay=10e-9, centre=ABOVE, hard="rise"):
    return synthetic_bridge.bridge(peak_delay=peak_delay, valley_delay=valley_delay, mode="tone",
                                   centre=centre, hard=hard)


def test_known_ripple_frequency_and_excess():
    print("band 10 to 70 mA, 20 ns on the soft peak trip and 10 ns on the hard valley trip")
    figures = loop_of(synthetic_loop())
    assert figures["excess_soft_v"] == pytest.approx(SLOPE * 20e-9, abs=1e-5)
    assert figures["excess_hard_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)
    assert figures["excess_soft_max_v"] == pytest.approx(SLOPE * 20e-9, abs=1e-5)
    assert figures["excess_hard_max_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)
    assert figures["excess_soft_at_edge_v"] == pytest.approx(SLOPE * 20e-9, abs=1e-5)
    assert figures["excess_hard_at_edge_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)
    ripple = 2 * THRESHOLD + SLOPE * 30e-9
    assert figures["ripple_a"] == pytest.approx(ripple, abs=1e-4)
    assert figures["fsw_hz"] == pytest.approx(SLOPE / (2 * ripple), rel=0.01)
    assert figures["sense_to_switch_soft_s"] == pytest.approx(20e-9, abs=0.3e-9)
    assert figures["sense_to_switch_hard_s"] == pytest.approx(10e-9, abs=0.3e-9)
    assert figures["dead_hard_s"] == pytest.approx(6e-9, abs=0.1e-9)
    assert figures["dead_soft_s"] == pytest.approx(4e-9, abs=0.1e-9)
    assert figures["coil_mean_a"] == pytest.approx(ABOVE + SLOPE * 5e-9, abs=2e-4)
    assert figures["settled_cycles"] >= corner_runs.LOOP_CYCLES


def test_unequal_excess_in_both_orders():
    print("the slower comparator on the hard trip, then on the soft one")
    figures = loop_of(synthetic_loop(peak_delay=10e-9, valley_delay=20e-9))
    assert figures["excess_hard_v"] == pytest.approx(SLOPE * 20e-9, abs=1e-5)
    assert figures["excess_soft_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)
    figures = loop_of(synthetic_loop(peak_delay=20e-9, valley_delay=10e-9))
    assert figures["excess_hard_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)
    assert figures["excess_soft_v"] == pytest.approx(SLOPE * 20e-9, abs=1e-5)


def test_band_below_zero_makes_the_peak_trip_hard():
    print("band -70 to -10 mA, where the node stays up after the peak trip until the low side turns on")
    figures = loop_of(synthetic_loop(peak_delay=20e-9, valley_delay=10e-9, centre=-ABOVE, hard="fall"))
    assert figures["excess_hard_v"] == pytest.approx(SLOPE * 20e-9, abs=1e-5)
    assert figures["excess_soft_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)


def overshoot_once(vectors, kind, extra):
    """Carry one settled trip of the given kind a further extra volts past its threshold."""
    time = vectors["time"]
    rises, falls = waveform.switch_edges(time, vectors["v(sw)"], np.full_like(time, synthetic_bridge.MID))
    edge = falls[5] if kind == "peak" else rises[6]
    near = np.abs(time - edge) < 3e-9
    sign = 1 if kind == "peak" else -1
    bump = np.where(near, sign * extra * (1 - np.abs(time - edge) / 3e-9), 0.0)
    vectors["v(xdut.xcore.sns)"] = vectors["v(xdut.xcore.sns)"] + bump
    return vectors


def test_largest_excess_of_each_kind():
    print("one soft trip 1 mV further out, then one hard trip")
    figures = loop_of(overshoot_once(synthetic_loop(), "peak", 1e-3))
    assert figures["excess_soft_max_v"] == pytest.approx(SLOPE * 20e-9 + 1e-3, abs=2e-5)
    assert figures["excess_hard_max_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)
    figures = loop_of(overshoot_once(synthetic_loop(), "valley", 1e-3))
    assert figures["excess_hard_max_v"] == pytest.approx(SLOPE * 10e-9 + 1e-3, abs=2e-5)
    assert figures["excess_soft_max_v"] == pytest.approx(SLOPE * 20e-9, abs=1e-5)


def test_band_across_zero_has_no_hard_edge():
    print("an idle band across zero, with two soft trips a cycle")
    with pytest.raises(waveform.MeasureError):
        loop_of(synthetic_loop(centre=0.0, hard=None))


def test_hard_edge_found_from_the_switch_node():
    print("the same band with the hard edge on the peak trip, then on the valley trip")
    figures = loop_of(synthetic_loop(hard="fall"))
    assert figures["excess_hard_v"] == pytest.approx(SLOPE * 20e-9, abs=1e-5)
    assert figures["excess_soft_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)
    figures = loop_of(synthetic_loop(hard="rise"))
    assert figures["excess_hard_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)
    assert figures["excess_soft_v"] == pytest.approx(SLOPE * 20e-9, abs=1e-5)


def test_too_few_cycles_fail():
    vectors = synthetic_bridge.bridge(mode="tone", centre=ABOVE, hard="rise", cycles=5)
    with pytest.raises(waveform.MeasureError):
        loop_of(vectors)


def test_raw_file_missing_vector_garbled_and_absent(tmp_path):
    print("reading the loop from raw files, whole, short of the coil current, truncated and absent")
    vectors = synthetic_loop()
    path = tmp_path / "loop.raw"
    write_raw(path, vectors)
    assert corner_runs.loop_figures(path)["excess_hard_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)

    del vectors["i(lcoil)"]
    write_raw(path, vectors)
    with pytest.raises(waveform.MeasureError):
        corner_runs.loop_figures(path)

    write_raw(path, synthetic_loop())
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(RawFileError):
        corner_runs.loop_figures(path)
    with pytest.raises(OSError):
        corner_runs.loop_figures(tmp_path / "none.raw")


def test_figures_parsed_from_a_log():
    text = "noise\nsense_r_ohm = 1.0048e+05\nr_ohm               =  1.004817e+05\nsense_c_f = 9.9987E-11\n"
    figures = corner_runs.parse_figures(text, ("sense_r_ohm", "sense_c_f"))
    assert figures == {"sense_r_ohm": 1.0048e5, "sense_c_f": 9.9987e-11}


@pytest.mark.parametrize("text", [
    "sense_c_f = 1e-10\n",
    "sense_r_ohm = \nsense_c_f = 1e-10\n",
    "sense_r_ohm = 1.0e5 ohm\nsense_c_f = 1e-10\n",
    "sense_r_ohm = nan\nsense_c_f = 1e-10\n",
    "sense_r_ohm = 1e5\nsense_r_ohm = 2e5\nsense_c_f = 1e-10\n",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(CornerRunError):
        corner_runs.parse_figures(text, ("sense_r_ohm", "sense_c_f"))


@pytest.mark.parametrize("returncode, text", [
    (1, "all fine\n"),
    (0, "Error: measure  rise_slow failed:\n"),
    (0, "doAnalyses: TRAN:  Timestep too small; time = 1e-06\n"),
    (0, " meas tran never when v(b)=5 rise=1 failed!\n"),
    (0, "Error: &x: no such variable.\n"),
])
def test_failed_simulation_is_caught(returncode, text):
    with pytest.raises(CornerRunError):
        corner_runs.check_log("deck", returncode, text)


def test_clean_log_passes():
    corner_runs.check_log("deck", 0, "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                                     "Note: Source stepping completed\nsense_r_ohm = 1e5\n")


def test_deck_gets_includes_and_parameters():
    body = "title line\n.param band_top=70m band_bottom=10m\n.include $ROOT/benches/hb_board.spice\n"
    deck = corner_runs.compose_deck(body, "/h.spice", "/n.spice", {"band_bottom": "0.02"})
    lines = deck.splitlines()
    assert lines[:3] == ["title line", ".include /h.spice", ".include /n.spice"]
    assert ".param band_top=70m band_bottom=0.02" in lines
    assert f".include {corner_runs.ROOT}/benches/hb_board.spice" in lines
    with pytest.raises(CornerRunError):
        corner_runs.compose_deck(body, "/h.spice", "/n.spice", {"t_stop": "1u"})
    with pytest.raises(CornerRunError):
        corner_runs.compose_deck("* no title\n" + body, "/h.spice", "/n.spice")


def test_loop_length_follows_the_sense_time_constant():
    print("a slower sense network gives a longer run, which holds every cycle that the measure needs")
    release = corner_runs.LOOP_RELEASE_S
    cycles = corner_runs.LOOP_SETTLING_CYCLES + corner_runs.LOOP_CYCLES
    for tau in (5e-6, 10e-6, 16e-6):
        period = 2 * 0.06 / (1.65 / tau)
        assert corner_runs.loop_stop_time(tau, 3.3, 0.07, 0.01) - release > (cycles + 0.5) * period
    assert corner_runs.loop_stop_time(16e-6, 3.3, 0.07, 0.01) > 1.5 * corner_runs.loop_stop_time(8e-6, 3.3, 0.07, 0.01)
