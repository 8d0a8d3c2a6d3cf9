"""Tests of the model bench's loop measure and run parsing on known inputs."""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from hopbridge import bridge, corner_runs, waveform
from hopbridge.corner_runs import CornerRunError
from hopbridge.model import Parameters
from hopbridge.rawfile import RawFileError, write_raw
from hopbridge.runcost import RunCostError
from tests import synthetic_bridge
from tests.synthetic_bridge import SLOPE, THRESHOLD

# an idle band around zero, then a band of 10 to 70 mA, wholly above zero
ABOVE = 0.040
IDLE_CYCLES = 4


def step_of(vectors):
    """Time at which the synthetic thresholds move, or the run's end where they never do."""
    jumps = np.nonzero(np.abs(np.diff(vectors["v(thp_s)"])) > 1e-3)[0]
    return vectors["time"][jumps[0] + 1] if len(jumps) else vectors["time"][-1]


def loop_of(vectors, step=None):
    picked = bridge.pick_vectors({name.lower(): value for name, value in vectors.items()},
                                 corner_runs.LOOP_VECTORS)
    return corner_runs.measure_loop(picked, step_of(vectors) if step is None else step)


def synthetic_loop(peak_delay=20e-9, valley_delay=10e-9, centre=ABOVE, hard="rise",
                   idle_cycles=IDLE_CYCLES, cycles=10):
    return synthetic_bridge.bridge(peak_delay=peak_delay, valley_delay=valley_delay, mode="tone",
                                   cycles=cycles, step=(idle_cycles, centre, hard))


def test_known_ripple_frequency_and_excess():
    print("idle band, then 10 to 70 mA with 20 ns on the soft peak trip and 10 ns on the hard valley trip")
    figures = loop_of(synthetic_loop())
    ripple = 2 * THRESHOLD + SLOPE * 30e-9
    idle = figures["idle"]
    assert idle["ripple_a"] == pytest.approx(ripple, abs=1e-4)
    assert idle["fsw_hz"] == pytest.approx(SLOPE / (2 * ripple), rel=0.01)
    assert idle["cycles"] == corner_runs.LOOP_IDLE_CYCLES

    band = figures["offcentre"]
    assert band["excess_soft_v"] == pytest.approx(SLOPE * 20e-9, abs=1e-5)
    assert band["excess_hard_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)
    assert band["excess_soft_max_v"] == pytest.approx(SLOPE * 20e-9, abs=1e-5)
    assert band["excess_hard_max_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)
    assert band["excess_soft_at_edge_v"] == pytest.approx(SLOPE * 20e-9, abs=1e-5)
    assert band["excess_hard_at_edge_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)
    assert band["ripple_a"] == pytest.approx(ripple, abs=1e-4)
    assert band["fsw_hz"] == pytest.approx(SLOPE / (2 * ripple), rel=0.01)
    assert band["sense_to_switch_soft_s"] == pytest.approx(20e-9, abs=0.3e-9)
    assert band["sense_to_switch_hard_s"] == pytest.approx(10e-9, abs=0.3e-9)
    assert band["dead_hard_s"] == pytest.approx(6e-9, abs=0.1e-9)
    assert band["dead_soft_s"] == pytest.approx(4e-9, abs=0.1e-9)
    assert band["coil_mean_a"] == pytest.approx(ABOVE + SLOPE * 5e-9, abs=2e-4)
    assert band["cycles"] == corner_runs.LOOP_CYCLES


def test_each_band_keeps_its_own_ripple():
    print("the idle band from a run with one delay, the off-centre band from a run with another, both orders")
    for wide, narrow in ((40e-9, 10e-9), (10e-9, 40e-9)):
        vectors = synthetic_loop(peak_delay=wide, valley_delay=wide)
        narrow_vectors = synthetic_loop(peak_delay=narrow, valley_delay=narrow)
        step = step_of(vectors)
        later = vectors["time"] >= step
        for name in vectors:
            if name != "time":
                vectors[name] = np.where(later, np.interp(vectors["time"], narrow_vectors["time"],
                                                          narrow_vectors[name]), vectors[name])
        figures = loop_of(vectors, step)
        assert figures["idle"]["ripple_a"] == pytest.approx(2 * THRESHOLD + SLOPE * 2 * wide, abs=1e-4)
        assert figures["offcentre"]["ripple_a"] == pytest.approx(2 * THRESHOLD + SLOPE * 2 * narrow, abs=1e-4)


def test_unequal_excess_in_both_orders():
    print("the slower comparator on the hard trip, then on the soft one")
    figures = loop_of(synthetic_loop(peak_delay=10e-9, valley_delay=20e-9))["offcentre"]
    assert figures["excess_hard_v"] == pytest.approx(SLOPE * 20e-9, abs=1e-5)
    assert figures["excess_soft_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)
    figures = loop_of(synthetic_loop(peak_delay=20e-9, valley_delay=10e-9))["offcentre"]
    assert figures["excess_hard_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)
    assert figures["excess_soft_v"] == pytest.approx(SLOPE * 20e-9, abs=1e-5)


def test_band_below_zero_makes_the_peak_trip_hard():
    print("band -70 to -10 mA, where the node stays up after the peak trip until the low side turns on")
    figures = loop_of(synthetic_loop(peak_delay=20e-9, valley_delay=10e-9, centre=-ABOVE, hard="fall"))
    assert figures["offcentre"]["excess_hard_v"] == pytest.approx(SLOPE * 20e-9, abs=1e-5)
    assert figures["offcentre"]["excess_soft_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)


def overshoot_once(vectors, kind, extra):
    """Carry one off-centre trip of the given kind a further extra volts past its threshold."""
    time = vectors["time"]
    rises, falls = waveform.switch_edges(time, vectors["v(sw)"], np.full_like(time, synthetic_bridge.MID))
    later = rises[rises > step_of(vectors)]
    edge = falls[falls > later[1]][0] if kind == "peak" else later[2]
    near = np.abs(time - edge) < 3e-9
    sign = 1 if kind == "peak" else -1
    bump = np.where(near, sign * extra * (1 - np.abs(time - edge) / 3e-9), 0.0)
    vectors["v(xdut.xcore.sns)"] = vectors["v(xdut.xcore.sns)"] + bump
    return vectors


def test_largest_excess_of_each_kind():
    print("one soft trip 1 mV further out, then one hard trip")
    figures = loop_of(overshoot_once(synthetic_loop(), "peak", 1e-3))["offcentre"]
    assert figures["excess_soft_max_v"] == pytest.approx(SLOPE * 20e-9 + 1e-3, abs=2e-5)
    assert figures["excess_hard_max_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)
    figures = loop_of(overshoot_once(synthetic_loop(), "valley", 1e-3))["offcentre"]
    assert figures["excess_hard_max_v"] == pytest.approx(SLOPE * 10e-9 + 1e-3, abs=2e-5)
    assert figures["excess_soft_max_v"] == pytest.approx(SLOPE * 20e-9, abs=1e-5)


def test_band_across_zero_has_no_hard_edge():
    print("a second band across zero, with two soft trips a cycle")
    with pytest.raises(waveform.MeasureError):
        loop_of(synthetic_loop(centre=0.0, hard=None))


def test_hard_edge_found_from_the_switch_node():
    print("the same band with the hard edge on the peak trip, then on the valley trip")
    figures = loop_of(synthetic_loop(hard="fall"))["offcentre"]
    assert figures["excess_hard_v"] == pytest.approx(SLOPE * 20e-9, abs=1e-5)
    assert figures["excess_soft_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)
    figures = loop_of(synthetic_loop(hard="rise"))["offcentre"]
    assert figures["excess_hard_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)
    assert figures["excess_soft_v"] == pytest.approx(SLOPE * 20e-9, abs=1e-5)


def test_too_few_cycles_on_either_band_fail():
    print("too few idle cycles before the step, too few off-centre cycles after it, no edge after it")
    with pytest.raises(waveform.MeasureError, match="idle"):
        loop_of(synthetic_loop(idle_cycles=corner_runs.LOOP_IDLE_CYCLES - 1))
    with pytest.raises(waveform.MeasureError, match="off-centre"):
        loop_of(synthetic_loop(cycles=IDLE_CYCLES + corner_runs.LOOP_CYCLES))
    vectors = synthetic_loop()
    with pytest.raises(waveform.MeasureError):
        loop_of(vectors, step=vectors["time"][-1])


def test_raw_file_missing_vector_garbled_and_absent(tmp_path):
    print("reading the loop from raw files, whole, short of the coil current, truncated and absent")
    vectors = synthetic_loop()
    step = step_of(vectors)
    path = tmp_path / "loop.raw"
    write_raw(path, vectors)
    figures = corner_runs.loop_figures(path, step)
    assert figures["offcentre"]["excess_hard_v"] == pytest.approx(SLOPE * 10e-9, abs=1e-5)

    del vectors["i(lcoil)"]
    write_raw(path, vectors)
    with pytest.raises(waveform.MeasureError):
        corner_runs.loop_figures(path, step)

    write_raw(path, synthetic_loop())
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(RawFileError):
        corner_runs.loop_figures(path, step)
    with pytest.raises(OSError):
        corner_runs.loop_figures(tmp_path / "none.raw", step)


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


def parameters(tau=10e-6, delay=10e-9):
    values = dict(
        vdd=3.3, sense_r_ohm=100e3, sense_c_f=tau / 100e3, ron_hs_ohm=1.0, ron_ls_ohm=1.0,
        diode_hs_v=0.7, diode_ls_v=0.7, ramp_slow_v_per_s=0.1e6, ramp_fast_v_per_s=0.4e6,
        comp_delay_rise_slow_s=delay, comp_delay_rise_fast_s=delay, comp_delay_fall_slow_s=delay,
        comp_delay_fall_fast_s=delay, drv_off_hs_s=3e-9, drv_off_ls_s=3e-9, dead_hs_ls_soft_s=3e-9,
        dead_hs_ls_hard_s=3e-9, dead_ls_hs_soft_s=3e-9, dead_ls_hs_hard_s=4e-9, blanking_s=35e-9,
        switch_node_c_f=4.5e-12, comp_offset_v=0.0, threshold_lag_s=6e-9, comp_noise_audio_v=0.0,
        comp_noise_wide_v=0.0, cm_range_high_v=1.0, cm_range_low_v=-1.2, max_on_hs_s=2e-6, max_on_ls_s=3e-6)
    return Parameters.from_dict(values)


def test_loop_plan_places_the_step_and_the_end():
    print("the step inside the low-side interval after the idle cycles, the end after the off-centre ones")
    idle, offcentre = (0.03, -0.03), (0.07, 0.01)
    corner = parameters()
    plan = corner_runs.loop_plan(corner, idle, offcentre)
    run = corner_runs.model_loop(corner, idle, offcentre, plan["step_s"], 2 * plan["stop_s"],
                                 plan["out_start_v"])
    last = run.cycles(0, corner_runs.LOOP_IDLE_CYCLES).trips[-1]
    peak, valley = [trip for trip in run.trips if trip.time > last.time][:2]
    assert (peak.edge, peak.threshold, valley.edge, valley.threshold) == ("peak", 0.03, "valley", 0.01)
    assert peak.time < plan["step_s"] < valley.time
    assert valley.time - plan["step_s"] < 0.1 * (valley.time - peak.time)

    cycles = run.cycles(0, corner_runs.LOOP_CYCLES, after=plan["step_s"]).trips
    assert all(trip.threshold in offcentre for trip in cycles)
    period = (cycles[-1].time - cycles[0].time) / (corner_runs.LOOP_CYCLES - 0.5)
    assert plan["stop_s"] - cycles[-1].time > corner_runs.LOOP_PERIOD_MARGIN * period
    assert plan["stop_s"] - cycles[-1].time < period
    assert plan["out_start_v"] == pytest.approx(-0.5 * 0.04 * (plan["stop_s"] - plan["step_s"]) / 1e-6)


def test_loop_plan_follows_the_sense_time_constant():
    print("a sense network twice as slow gives a plan about twice as long")
    fast = corner_runs.loop_plan(parameters(tau=8e-6), (0.03, -0.03), (0.07, 0.01))
    slow = corner_runs.loop_plan(parameters(tau=16e-6), (0.03, -0.03), (0.07, 0.01))
    for name in ("step_s", "stop_s", "out_start_v"):
        assert slow[name] / fast[name] == pytest.approx(2.0, rel=0.1)


def test_output_start_takes_half_the_drift():
    assert corner_runs.output_start(0.07, 0.01, 5e-6) == pytest.approx(-0.1)
    assert corner_runs.output_start(-0.01, -0.07, 5e-6) == pytest.approx(0.1)
    assert corner_runs.output_start(0.03, -0.03, 5e-6) == pytest.approx(0.0)


HEADER = """* typical
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.param vdd=3.3
"""


def test_mismatch_header_draws_every_kind_with_its_seed():
    text = corner_runs.mismatch_header(HEADER, 7)
    lines = text.splitlines()
    for library, section in (("MOSlv", "mos_tt"), ("MOShv", "mos_tt"), ("RES", "res_typ"),
                             ("CAP", "cap_typ"), ("HBT", "hbt_typ")):
        assert f".lib /kit/models/corner{library}.lib {section}_mismatch" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_tt" in lines
    assert ".option seed=7 method=gear reltol=1e-4" in lines
    slow = corner_runs.mismatch_header(HEADER.replace("mos_tt", "mos_ss"), 2)
    assert ".lib /kit/models/cornerMOShv.lib mos_ss_mismatch" in slow.splitlines()


@pytest.mark.parametrize("header", [
    HEADER.replace(".lib /kit/models/cornerMOShv.lib mos_tt\n", ""),
    HEADER.replace("seed=1 ", ""),
    HEADER + ".option seed=3\n",
    HEADER.replace("cornerMOShv.lib mos_tt", "cornerMOShv.lib mos_tt_mismatch"),
])
def test_mismatch_header_refuses_what_it_cannot_draw(header):
    with pytest.raises(CornerRunError):
        corner_runs.mismatch_header(header, 1)


def test_offset_sigma_is_the_sample_deviation():
    offsets = [1e-3, -1e-3, 2e-3, -2e-3]
    assert corner_runs.offset_sigma(offsets) == pytest.approx(math.sqrt(10 / 3) * 1e-3)
    assert corner_runs.offset_sigma(offsets[::-1]) == pytest.approx(math.sqrt(10 / 3) * 1e-3)
    with pytest.raises(CornerRunError):
        corner_runs.offset_sigma([1e-3])


def test_offset_samples_run_each_seed(tmp_path, monkeypatch):
    print("one offset deck for each seed, the figure read from its log")
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(HEADER)
    netlist.write_text("* cells\n")
    seeds = []

    def fake_deck(directory, name, sample_header, sample_netlist, stem=None, **_):
        seed = int(re.search(r"seed=(\d+)", Path(sample_header).read_text()).group(1))
        seeds.append(seed)
        return f"mismatch_offset_v = {seed * 1e-4}\n", 0.5

    monkeypatch.setattr(corner_runs, "run_deck", fake_deck)
    offsets, cpu = corner_runs.offset_samples(tmp_path, header, netlist, samples=3)
    assert seeds == [1, 2, 3]
    assert offsets == pytest.approx([1e-4, 2e-4, 3e-4])
    assert cpu == pytest.approx(1.5)

    monkeypatch.setattr(corner_runs, "run_deck", lambda *args, **kwargs: ("offset = 1e-4\n", 0.5))
    with pytest.raises(CornerRunError):
        corner_runs.offset_samples(tmp_path, header, netlist, samples=3)


def test_accepted_points_read_from_the_log():
    assert corner_runs.read_cost("Total analysis time (seconds) = 3.2\nAccepted timepoints = 1234\n")[1] == 1234
    with pytest.raises(RunCostError):
        corner_runs.read_cost("Total analysis time (seconds) = 3.2\n")
