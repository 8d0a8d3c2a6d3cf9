# loop model tests

import json
import math
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from hopbridge import corner_runs, model_bench
from hopbridge.model import COUPLE, OUT, Board, Loop, Parameters, Result, Stimulus, Trip, ramp_delay

IDEAL_BOARD = Board(coil_loss=1e12, c_out=1.0, r_path=0.0)


def ideal(vdd=3.3, **changes):
    """A loop with no delay, resistance, diode or dead time, and the sense matched to L/DCR."""
    values = dict(
        vdd=vdd, sense_r_ohm=100e3, sense_c_f=100e-12, ron_hs_ohm=0.0, ron_ls_ohm=0.0,
        diode_hs_v=0.0, diode_ls_v=0.0, ramp_slow_v_per_s=0.1e6, ramp_fast_v_per_s=0.4e6,
        comp_delay_rise_slow_s=0.0, comp_delay_rise_fast_s=0.0, comp_delay_fall_slow_s=0.0,
        comp_delay_fall_fast_s=0.0, drv_off_hs_s=0.0, drv_off_ls_s=0.0, dead_hs_ls_soft_s=0.0,
        dead_hs_ls_hard_s=0.0, dead_ls_hs_soft_s=0.0, dead_ls_hs_hard_s=0.0, blanking_s=0.0,
        switch_node_c_f=0.0,
        comp_offset_v=0.0, threshold_lag_s=0.0, comp_noise_audio_v=0.0, comp_noise_wide_v=0.0,
        cm_range_high_v=10.0, cm_range_low_v=-10.0, max_on_hs_s=1.0, max_on_ls_s=1.0)
    values.update(changes)
    return Parameters.from_dict(values)


def run(parameters, top=0.03, bottom=-0.03, board=IDEAL_BOARD, duration=20e-6):
    stimulus = Stimulus(duration=duration, band_top=top, band_bottom=bottom, noise=False,
                        settle=4e-6)
    return Loop(parameters, stimulus, board=board).run()


@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_ideal_loop_ripple_and_frequency(vdd):
    # coil current rides the band exactly; each ramp is L/DCR times a log of its drive
    print(f"ideal loop at {vdd} V")
    result = run(ideal(vdd))
    tau, half, drive = 10e-6, 0.03, vdd / 2
    period = 2 * tau * math.log((drive + half) / (drive - half))
    assert result.ripple() == pytest.approx(0.06, rel=0.005)
    assert result.frequency() == pytest.approx(1 / period, rel=0.005)
    assert result.excess(hard=False) == pytest.approx(0.0, abs=2e-6)


def test_delay_sets_each_edge_excess():
    # unequal delays on the two ramps, both orders, land on their own edges
    for rise, fall in ((10e-9, 20e-9), (20e-9, 10e-9)):
        print(f"rise delay {rise * 1e9:.0f} ns, fall delay {fall * 1e9:.0f} ns")
        parameters = ideal(comp_delay_rise_slow_s=rise, comp_delay_rise_fast_s=rise,
                           comp_delay_fall_slow_s=fall, comp_delay_fall_fast_s=fall)
        result = run(parameters)
        slope = 1.65 / 10e-6
        peaks = [trip.excess for trip in result.trips if trip.edge == "peak"]
        valleys = [trip.excess for trip in result.trips if trip.edge == "valley"]
        assert sum(peaks) / len(peaks) == pytest.approx(slope * rise, rel=0.03)
        assert sum(valleys) / len(valleys) == pytest.approx(slope * fall, rel=0.03)


def test_hard_edge_adds_its_dead_time():
    # band above zero: the valley trip is hard and keeps ramping through the dead time
    print("band wholly above zero")
    parameters = ideal(comp_delay_rise_slow_s=10e-9, comp_delay_rise_fast_s=10e-9,
                       comp_delay_fall_slow_s=10e-9, comp_delay_fall_fast_s=10e-9,
                       dead_ls_hs_hard_s=8e-9, dead_ls_hs_soft_s=2e-9,
                       dead_hs_ls_hard_s=2e-9, dead_hs_ls_soft_s=3e-9)
    result = run(parameters, top=0.07, bottom=0.01)
    assert all(trip.hard == (trip.edge == "valley") for trip in result.trips)
    slope = 1.65 / 10e-6
    assert result.excess(hard=True) == pytest.approx(slope * 18e-9, rel=0.05)
    assert result.excess(hard=False) == pytest.approx(slope * 10e-9, rel=0.05)


def test_offset_moves_both_trips_outward():
    print("offset of 1 mV")
    result = run(ideal(comp_offset_v=1e-3))
    assert result.excess(hard=False) == pytest.approx(1e-3, rel=0.02)
    assert result.ripple() == pytest.approx(0.062, rel=0.005)


def test_band_step_moves_both_thresholds():
    # idle band, then 10 to 70 mA from 12 us: trips before the step keep the old thresholds
    print("thresholds stepped from +-30 mA to 10 and 70 mA at 12 us")
    stimulus = Stimulus(duration=30e-6, band_top=0.03, band_bottom=-0.03, step_time=12e-6,
                        step_top=0.07, step_bottom=0.01, noise=False)
    result = Loop(ideal(), stimulus, board=IDEAL_BOARD).run()
    before = [trip for trip in result.trips if trip.time < 12e-6]
    after = [trip for trip in result.trips if trip.time > 12e-6]
    assert {trip.threshold for trip in before} == {0.03, -0.03}
    assert {trip.threshold for trip in after} == {0.07, 0.01}
    idle = result.cycles(0, 3)
    offcentre = result.cycles(1, 3, after=12e-6)
    assert idle.ripple() == pytest.approx(0.06, rel=0.005)
    assert offcentre.ripple() == pytest.approx(0.06, rel=0.005)
    assert all(trip.time > 12e-6 for trip in offcentre.trips)
    assert sum(trip.coil for trip in offcentre.trips) / 6 == pytest.approx(0.04, abs=1e-3)
    assert sum(trip.coil for trip in idle.trips) / 6 == pytest.approx(0.0, abs=1e-3)
    with pytest.raises(ValueError):
        result.cycles(0, 3, after=30e-6)


def test_ramp_delay_fit():
    slow, fast = 0.1e6, 0.4e6
    assert ramp_delay(slow, slow, fast, 12e-9, 8e-9) == pytest.approx(12e-9)
    assert ramp_delay(fast, slow, fast, 12e-9, 8e-9) == pytest.approx(8e-9)
    assert ramp_delay(0.2e6, slow, fast, 12e-9, 8e-9) < 12e-9
    assert ramp_delay(0.2e6, slow, fast, 0.0, 0.0) == 0.0


def test_worst_trip_error_either_order():
    for order in (1, -1):
        trips = [Trip(0, "peak", False, 0.03, 0.035), Trip(1, "valley", True, -0.03, -0.038)][::order]
        assert Result(trips=trips).trip_error() == pytest.approx(0.008)


def test_missing_and_garbled_parameters_fail():
    values = ideal().__dict__.copy()
    del values["sense_c_f"]
    with pytest.raises(ValueError, match="sense_c_f"):
        Parameters.from_dict(values)
    for garbled in ("fast", float("nan"), None):
        values = ideal().__dict__.copy()
        values["ron_hs_ohm"] = garbled
        with pytest.raises(ValueError, match="ron_hs_ohm"):
            Parameters.from_dict(values)
    values = ideal().__dict__.copy()
    values["sense_r_ohm"] = -1
    with pytest.raises(ValueError):
        Parameters.from_dict(values)


def test_bench_refuses_a_garbled_case(tmp_path):
    case = tmp_path / "case.json"
    values = ideal().__dict__.copy()
    values["dead_hs_ls_soft_s"] = "2n"
    case.write_text(json.dumps({"parameters": values, "loop": {}}))
    with pytest.raises((SystemExit, ValueError)):
        model_bench.main(["--cases", str(case)])
    case.write_text("{not json")
    with pytest.raises(ValueError):
        model_bench.main(["--cases", str(case)])
    with pytest.raises(FileNotFoundError):
        model_bench.main(["--cases", str(tmp_path / "absent.json")])


def test_bench_refuses_a_case_without_its_offset_sigma(tmp_path):
    print("a recorded case whose parameters lack the offset sigma, or carry a garbled one")
    values = ideal().__dict__.copy()
    loop = own_loop(ideal())
    case = tmp_path / "case.json"
    for sigma in (None, "0.8m", float("nan"), 0.0):
        if sigma is not None:
            values["comp_offset_sigma_v"] = sigma
        case.write_text(json.dumps({"parameters": values, "loop": loop}))
        with pytest.raises(SystemExit, match="sigma"):
            model_bench.main(["--cases", str(case)])


def own_loop(parameters, ring=(1e-3, 0.5e-3)):
    """A transistor loop record filled with the model's own figures on the loop's stimulus."""
    plan = corner_runs.loop_plan(parameters, model_bench.IDLE_BAND, model_bench.OFFCENTRE_BAND)
    release = corner_runs.LOOP_RELEASE_S
    loop = {"idle_band": list(model_bench.IDLE_BAND), "offcentre_band": list(model_bench.OFFCENTRE_BAND),
            "release_s": release, "step_s": release + plan["step_s"],
            "loop_stop_s": release + plan["stop_s"], "out_start_v": plan["out_start_v"],
            "idle": {"cycles": corner_runs.LOOP_IDLE_CYCLES},
            "offcentre": {"cycles": corner_runs.LOOP_CYCLES}}
    idle, offcentre = model_bench.loop_cycles(parameters, loop)
    loop["idle"]["ripple_a"] = idle.ripple()
    loop["offcentre"]["ripple_a"] = offcentre.ripple()
    for kind, extra in zip(("hard", "soft"), ring):
        excess = offcentre.excess(hard=kind == "hard")
        loop["offcentre"][model_bench.LOOP_EXCESS[kind]] = excess
        loop["offcentre"][f"excess_{kind}_v"] = excess + extra
    return loop


def realistic():
    """Delays and a dead time as at typical, so that the off-centre band has a hard edge."""
    return ideal(comp_delay_rise_slow_s=12e-9, comp_delay_rise_fast_s=10e-9, comp_delay_fall_slow_s=12e-9,
                 comp_delay_fall_fast_s=10e-9, drv_off_hs_s=3e-9, drv_off_ls_s=3e-9,
                 dead_hs_ls_soft_s=3e-9, dead_hs_ls_hard_s=3.3e-9, dead_ls_hs_soft_s=3e-9,
                 dead_ls_hs_hard_s=3.4e-9, switch_node_c_f=4.5e-12, ron_hs_ohm=1.0, ron_ls_ohm=1.0,
                 diode_hs_v=0.7, diode_ls_v=0.7)


def test_ripple_error_is_the_worse_band():
    # each band's ripple put 20 % and 5 % off in turn, so either one sets the figure
    parameters = realistic()
    loop = own_loop(parameters)
    exact = model_bench.compare(parameters, loop)
    assert exact["ripple_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert exact["excess_error_hard_pct"] == pytest.approx(0.0, abs=1e-9)
    for worse, better in (("idle", "offcentre"), ("offcentre", "idle")):
        print(f"{worse} ripple 20 % off, {better} ripple 5 % off")
        changed = json.loads(json.dumps(loop))
        changed[worse]["ripple_a"] *= 1.2
        changed[better]["ripple_a"] *= 1.05
        figures = model_bench.compare(parameters, changed)
        assert figures[f"ripple_error_{worse}_pct"] == pytest.approx(100 / 6, rel=1e-6)
        assert figures[f"ripple_error_{better}_pct"] == pytest.approx(100 / 21, rel=1e-6)
        assert figures["ripple_error_pct"] == pytest.approx(100 / 6, rel=1e-6)


def test_loop_record_missing_or_garbled_fails():
    loop = own_loop(realistic())
    model_bench.check_loop(loop)
    broken = []
    for name in ("idle", "offcentre", "idle_band", "step_s"):
        changed = json.loads(json.dumps(loop))
        del changed[name]
        broken.append(changed)
    changed = json.loads(json.dumps(loop))
    changed["offcentre_band"] = [0.07]
    broken.append(changed)
    changed = json.loads(json.dumps(loop))
    changed["idle"]["ripple_a"] = "65m"
    broken.append(changed)
    changed = json.loads(json.dumps(loop))
    del changed["offcentre"]["excess_hard_at_reversal_v"]
    broken.append(changed)
    changed = json.loads(json.dumps(loop))
    changed["step_s"] = changed["loop_stop_s"] + 1e-6
    broken.append(changed)
    for changed in broken:
        with pytest.raises(SystemExit):
            model_bench.check_loop(changed)


def test_idle_cycles_past_the_step_fail():
    # a model twice as slow as the loop's plan would read off-centre trips as idle ones
    parameters = realistic()
    loop = own_loop(parameters)
    slow = replace(parameters, sense_c_f=2 * parameters.sense_c_f)
    with pytest.raises(ValueError, match="step"):
        model_bench.loop_cycles(slow, loop)


def test_three_sigma_adds_three_offsets():
    # a positive offset moves both trips outward by itself, so 3 sigma of 1 mV adds 3 mA
    parameters = realistic()
    ring = {"hard": 1e-3, "soft": 0.5e-3}
    none = model_bench.trip_errors(parameters, ring, 0.0)
    assert none["trip_error_3sigma_ma"] == pytest.approx(none["trip_error_ma"], abs=0.05)
    one = model_bench.trip_errors(parameters, ring, 1e-3)
    assert one["offset_sigma_mv"] == pytest.approx(1.0)
    assert one["trip_error_3sigma_ma"] - one["trip_error_ma"] == pytest.approx(3.0, abs=0.3)
    assert one["trip_error_ma"] == pytest.approx(none["trip_error_ma"])


def test_percent_error_refuses_zero():
    with pytest.raises(ValueError):
        model_bench.percent_error(1.0, 0.0)
    assert model_bench.percent_error(1.1, 1.0) == pytest.approx(10.0)
    assert model_bench.percent_error(0.9, 1.0) == pytest.approx(10.0)


# recorded corner runs: the model bench's own model_inputs.json, copied by make model-cases
CASES = Path(__file__).parent / "cases" / "model"


def recorded(corner):
    with open(CASES / f"{corner}.json") as handle:
        return json.load(handle)


@pytest.mark.parametrize("corner", ["fast_hot", "slow_cold"])
def test_wrong_delays_fail_the_excess_rows(corner):
    # a right model holds both rows; zeroed or doubled delays miss them
    case = recorded(corner)
    parameters = Parameters.from_dict(case["parameters"])
    print(f"{corner}: model against its recorded transistor loop")
    right = model_bench.compare(parameters, case["loop"])
    assert right["excess_error_hard_pct"] <= model_bench.EXCESS_BOUND_PCT
    assert right["excess_error_soft_pct"] <= model_bench.EXCESS_BOUND_PCT
    assert right["ripple_error_pct"] <= 10
    for factor in (0, 2):
        print(f"{corner}: delays scaled by {factor}")
        wrong = model_bench.compare(parameters.scaled_delays(factor), case["loop"])
        assert wrong["excess_error_hard_pct"] > model_bench.EXCESS_BOUND_PCT
        assert wrong["excess_error_soft_pct"] > model_bench.EXCESS_BOUND_PCT


def test_excess_rows_hold_the_derived_bound():
    with open(Path(__file__).parents[1] / "signoff" / "hopbridge.toml", "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    for name in ("model_excess_hard", "model_excess_soft"):
        assert rows[name]["max"] == model_bench.EXCESS_BOUND_PCT


def test_pad_ring_keeps_each_kind():
    for hard, soft in ((1.0e-3, 0.5e-3), (0.5e-3, 1.0e-3)):
        loop = {"excess_hard_v": 3e-3 + hard, "excess_hard_at_reversal_v": 3e-3,
                "excess_soft_v": 2e-3 + soft, "excess_soft_at_edge_v": 2e-3}
        ring = model_bench.pad_ring(loop)
        assert ring["hard"] == pytest.approx(hard)
        assert ring["soft"] == pytest.approx(soft)


def test_ring_adds_to_its_own_edge_kind():
    trips = [Trip(0, "peak", False, 0.03, 0.034), Trip(1, "valley", True, -0.03, -0.035)]
    assert Result(trips=trips).trip_error(ring_hard=1e-3) == pytest.approx(0.006)
    assert Result(trips=trips).trip_error(ring_soft=2e-3) == pytest.approx(0.006)
    assert Result(trips=trips[::-1]).trip_error(ring_hard=1e-3, ring_soft=3e-3) == pytest.approx(0.007)


@pytest.mark.parametrize("shift, forced", [(0.5, True), (-0.5, True), (0.2, False)])
def test_comparators_stop_outside_their_range(shift, forced):
    print(f"output {shift:+.1f} V from VDDH/2 with a range of -0.3 to +0.3 V")
    parameters = ideal(cm_range_high_v=0.3, cm_range_low_v=-0.3, max_on_hs_s=2e-6, max_on_ls_s=3e-6)
    loop = Loop(parameters, Stimulus(duration=30e-6, noise=False, settle=1e-6), board=IDEAL_BOARD)
    state = loop.initial_state()
    state[OUT] += shift
    state[COUPLE] += shift
    trips = loop.run(state).trips
    assert len(trips) >= 4
    assert all(trip.forced == forced for trip in trips)
    if forced:
        # each side stays on for exactly its timer, and the idle band's levels are never read
        times = [trip.time for trip in trips]
        intervals = {trip.edge: later - trip.time for trip, later in zip(trips, times[1:])}
        assert intervals["valley"] == pytest.approx(2e-6, rel=1e-3)
        assert intervals["peak"] == pytest.approx(3e-6, rel=1e-3)


def test_range_and_timers_are_checked():
    print("a range that does not hold VDDH/2, and a timer of zero")
    with pytest.raises(ValueError):
        ideal(cm_range_high_v=-0.1)
    with pytest.raises(ValueError):
        ideal(max_on_ls_s=0.0)
