"""Model bench: corner runs on transistors, then the loop model against them."""

import argparse
import json
import math
import os
import sys
import time

from dataclasses import replace

import numpy as np

from hopbridge import corner_runs
from hopbridge.corner_runs import model_loop, output_start
from hopbridge.model import (COUPLE, OUT, STATES, Loop, Parameters, Result, Stimulus, band_noise,
                             spectrum, thd_n_db, tone_amplitude)
from hopbridge.runcost import command_cpu_s, print_cost

# bound of the project's own excess rows
# Each trip's excess beyond its threshold is slope x (comparator delay + driver delay), plus the
# dead time on a hard edge. A model with its delays zeroed or doubled misses that excess by
# 60 to 100% (the dead time keeps part of it on the hard edge). A right model differs from the
# transistor loop by the ramp-delay fit (under 5%), the threshold pins' lag, which a separate
# deck measures (its 0.5 to 1 ns spread in 12 to 20 ns, under 10%), and where the loop's reversal
# is read (a few %). 30% lies between.
EXCESS_BOUND_PCT = 30.0

# loop figures the model is held to: the sense where the switch node turns it round, before the
# pads ring after the edge
# A soft edge turns the sense as the switch node swings past the output, which the model takes
# at the middle of its swing, so the loop is read at the node's mid-rail crossing. The outgoing
# gate's 50 % point comes 0.3 to 3 ns earlier once the rated-length gates edge more slowly, and
# the sense still climbs until the node moves (slow_cold, 0.47 mV there against 0.73 mV at the
# crossing). A hard edge turns it as the incoming gate turns on.
LOOP_EXCESS = {"hard": "excess_hard_at_reversal_v", "soft": "excess_soft_at_edge_v"}
LOOP_EXTREMUM = {"hard": "excess_hard_v", "soft": "excess_soft_v"}

# bands of the comparison and of the trip-error prediction, V on the sense node (1 mV/mA)
IDLE_BAND = (0.03, -0.03)
OFFCENTRE_BAND = (0.07, 0.01)
PREDICTION_BANDS = (IDLE_BAND, OFFCENTRE_BAND, (-0.01, -0.07))
# Each prediction band runs from rest and is read on seven cycles after the first. The output's
# drift then carries the outer cycles of an off-centre band about 0.13 V from VDDH/2 at typical,
# where the slopes and the pins' lag differ from those at VDDH/2.
PREDICTION_SKIPPED = 1
PREDICTION_CYCLES = 7

# audio records
SAMPLE_HZ = 256e3
SETTLE = 1e-3
THD_RECORD = 10e-3              # ten periods of 1 kHz, 100 Hz bins
PSRR_PERIODS = 4                # of the 217 Hz square wave
NOISE_RECORD = 20e-3            # 50 Hz bins on a flat floor
SUPPLY_STEP_V = 0.5
SUPPLY_HZ = 217.0


def percent_error(model, transistors):
    if transistors == 0:
        raise ValueError("transistor figure is zero, no relative error")
    return 100 * abs(model - transistors) / abs(transistors)


def compare(parameters, loop):
    """Model against the transistor loop: ripple on both bands, and each edge's excess on the
    off-centre band.

    The model runs the loop's own stimulus from its release, from rest with the output where the
    loop pre-charged it and the thresholds stepped at the same time, and is read on the same
    cycles of each band. The output drifts while the off-centre band's mean current charges it.
    """
    idle, offcentre = loop_cycles(parameters, loop)
    figures = {}
    for band, cycles in (("idle", idle), ("offcentre", offcentre)):
        figures[f"model_ripple_{band}_ma"] = cycles.ripple() * 1e3
        figures[f"ripple_error_{band}_pct"] = percent_error(cycles.ripple(), loop[band]["ripple_a"])
    figures["ripple_error_pct"] = max(figures["ripple_error_idle_pct"], figures["ripple_error_offcentre_pct"])
    figures["model_excess_hard_ma"] = offcentre.excess(hard=True) * 1e3
    figures["model_excess_soft_ma"] = offcentre.excess(hard=False) * 1e3
    for kind in ("hard", "soft"):
        figures[f"excess_error_{kind}_pct"] = percent_error(offcentre.excess(hard=kind == "hard"),
                                                            loop["offcentre"][LOOP_EXCESS[kind]])
    return figures


def loop_cycles(parameters, loop):
    """The model's idle and off-centre cycles on the transistor loop's stimulus.

    The run is half as long again as the loop's, so that a slower model still has the cycles.
    """
    release = loop["release_s"]
    step = loop["step_s"] - release
    run = model_loop(parameters, loop["idle_band"], loop["offcentre_band"], step,
                     1.5 * (loop["loop_stop_s"] - release), loop["out_start_v"])
    idle = run.cycles(0, int(loop["idle"]["cycles"]))
    if idle.trips[-1].time >= step:
        raise ValueError("the model's idle cycles run past the step")
    return idle, run.cycles(0, int(loop["offcentre"]["cycles"]), after=step)


def band_run(parameters, top, bottom, noise=True):
    """The model on one band from rest, read on the prediction's cycles.

    The output starts below or above VDDH/2 by half the drift that the band's mean current gives
    those cycles, which a first run without noise times, so that they straddle VDDH/2.
    """
    tau = parameters.sense_r_ohm * parameters.sense_c_f
    period = 2 * (top - bottom) / (0.5 * parameters.vdd / tau)
    duration = 3 * (PREDICTION_SKIPPED + PREDICTION_CYCLES + 1) * period
    state = np.zeros(STATES)
    state[OUT] = state[COUPLE] = parameters.vdd / 2
    run = Loop(parameters, Stimulus(duration=duration, band_top=top, band_bottom=bottom,
                                    noise=False)).run(state=state.copy())
    end = run.cycles(PREDICTION_SKIPPED, PREDICTION_CYCLES).trips[-1].time

    state[OUT] = state[COUPLE] = parameters.vdd / 2 + output_start(top, bottom, end)
    run = Loop(parameters, Stimulus(duration=1.5 * end, band_top=top, band_bottom=bottom,
                                    noise=noise)).run(state=state)
    return run.cycles(PREDICTION_SKIPPED, PREDICTION_CYCLES)


def pad_ring(offcentre):
    """The pads' ring after each edge, beyond the reversal, from the transistor loop's off-centre band."""
    return {kind: max(offcentre[LOOP_EXTREMUM[kind]] - offcentre[LOOP_EXCESS[kind]], 0.0)
            for kind in ("hard", "soft")}


def predicted_trip_error(parameters, offset, ring):
    """Worst trip error over the idle band and a band wholly above and below zero, and the worst
    of the hard edges alone.

    Each trip's extremum is the model's reversal plus the pads' ring that the transistor loop
    shows on an edge of its kind.
    """
    corner = replace(parameters, comp_offset_v=offset)
    worst = worst_hard = 0.0
    for top, bottom in PREDICTION_BANDS:
        cycles = band_run(corner, top, bottom)
        worst = max(worst, cycles.trip_error(ring_hard=ring["hard"], ring_soft=ring["soft"]))
        hard = Result(trips=[trip for trip in cycles.trips if trip.hard])
        if hard.trips:
            worst_hard = max(worst_hard, hard.trip_error(ring_hard=ring["hard"]))
    return worst, worst_hard


def thd_n(parameters, level_vrms=0.2, frequency=1e3, record=THD_RECORD):
    """THD+N of a tone at the load, 20 Hz to 20 kHz, and the load's samples."""
    run = Loop(parameters, Stimulus(duration=SETTLE + record, closed_loop=True,
                                    tone_v=level_vrms * math.sqrt(2), tone_hz=frequency,
                                    sample_hz=SAMPLE_HZ, settle=SETTLE)).run()
    return thd_n_db(run.samples, SAMPLE_HZ, frequency), run.samples


def rejection(parameters, frequency=SUPPLY_HZ, periods=PSRR_PERIODS):
    """Fundamental of a square wave on VDDH against the same frequency at the load, in dB."""
    record = max(periods / frequency, 2e-3)
    run = Loop(parameters, Stimulus(duration=SETTLE + record, closed_loop=True,
                                    supply_step_v=SUPPLY_STEP_V, supply_hz=frequency,
                                    sample_hz=SAMPLE_HZ, settle=SETTLE)).run()
    supply = 4 / math.pi * SUPPLY_STEP_V / 2
    load = tone_amplitude(run.samples, SAMPLE_HZ, frequency)
    return 20 * math.log10(supply / max(load, 1e-15)), run.samples


def audio_figures(parameters, spectra=None):
    """THD+N at 1 kHz, rejection of the 217 Hz supply square wave, and idle noise."""
    figures = {}
    figures["thd_n_db"], thd_samples = thd_n(parameters)
    figures["psrr_db"], psrr_samples = rejection(parameters)

    # idle noise at the load, 20 Hz to 20 kHz
    run = Loop(parameters, Stimulus(duration=SETTLE + NOISE_RECORD, closed_loop=True,
                                    sample_hz=SAMPLE_HZ, settle=SETTLE)).run()
    figures["idle_noise_uvrms"] = band_noise(run.samples, SAMPLE_HZ) * 1e6

    # spectra for the datasheet's plots
    if spectra:
        arrays = {}
        for name, samples in (("thd", thd_samples), ("psrr", psrr_samples), ("noise", run.samples)):
            arrays[f"{name}_frequency_hz"], arrays[f"{name}_amplitude_v"] = spectrum(samples, SAMPLE_HZ)
        np.savez_compressed(spectra, **arrays)
    return figures


def trip_errors(parameters, ring, offset_sigma):
    """Predicted trip error at the nominal offset, on hard edges alone, and at 3 sigma either way."""
    nominal, nominal_hard = predicted_trip_error(parameters, parameters.comp_offset_v, ring)
    sigma3 = max(predicted_trip_error(parameters, offset, ring)[0]
                 for offset in (parameters.comp_offset_v + 3 * offset_sigma,
                                parameters.comp_offset_v - 3 * offset_sigma))
    return {"trip_error_ma": nominal * 1e3, "trip_error_hard_ma": nominal_hard * 1e3,
            "offset_sigma_mv": offset_sigma * 1e3, "trip_error_3sigma_ma": sigma3 * 1e3}


def largest_output_v(parameters):
    """Largest output peak from VDDH/2 that both comparators still follow, either way."""
    return min(parameters.cm_range_high_v, -parameters.cm_range_low_v)


def model_figures(parameters, loop, offset_sigma, spectra=None):
    figures = compare(parameters, loop)
    figures["largest_output_vpk"] = largest_output_v(parameters)
    figures["largest_output_vrms"] = largest_output_v(parameters) / math.sqrt(2)
    ring = pad_ring(loop["offcentre"])
    figures["ring_hard_mv"], figures["ring_soft_mv"] = ring["hard"] * 1e3, ring["soft"] * 1e3
    figures.update(trip_errors(parameters, ring, offset_sigma))
    figures.update(audio_figures(parameters, spectra))
    return figures


def finite(values, name, what):
    try:
        value = float(values[name])
    except (KeyError, TypeError, ValueError):
        raise SystemExit(f"model bench: {what} {name} is missing or not a number") from None
    if not math.isfinite(value):
        raise SystemExit(f"model bench: {what} {name} is {value}")
    return value


def check_loop(loop):
    """Refuse a transistor loop record that lacks a figure that the comparison reads."""
    for name in ("release_s", "step_s", "loop_stop_s", "out_start_v"):
        finite(loop, name, "transistor loop figure")
    for name in ("idle_band", "offcentre_band"):
        band = loop.get(name)
        if (not isinstance(band, list) or len(band) != 2
                or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in band)):
            raise SystemExit(f"model bench: transistor loop figure {name} is not a pair of thresholds")
    if not loop["release_s"] < loop["step_s"] < loop["loop_stop_s"]:
        raise SystemExit("model bench: the loop's step does not lie between its release and its end")
    needed = {"idle": ("ripple_a", "cycles"),
              "offcentre": ("ripple_a", "cycles", "excess_hard_v", "excess_soft_v", *LOOP_EXCESS.values())}
    for band, names in needed.items():
        if not isinstance(loop.get(band), dict):
            raise SystemExit(f"model bench: transistor loop band {band} is missing")
        for name in names:
            finite(loop[band], name, f"transistor loop {band} figure")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", help="read parameters and loop figures from this JSON file "
                        "instead of running transistors")
    args = parser.parse_args(argv)
    started = time.process_time()

    # transistor runs at the corner
    if args.cases:
        with open(args.cases) as handle:
            recorded = json.load(handle)
        values, loop = recorded["parameters"], recorded["loop"]
    else:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            raise SystemExit("model bench: SIGNOFF_DIR is not set")
        print("model bench: parameter runs", flush=True)
        values = corner_runs.parameter_runs(directory)
        print("model bench: transistor loop", flush=True)
        loop = corner_runs.loop_run(directory, Parameters.from_dict(values), idle=IDLE_BAND,
                                    offcentre=OFFCENTRE_BAND)
        with open(os.path.join(directory, "model_inputs.json"), "w") as handle:
            json.dump({"generator": "python3 -m hopbridge.model_bench under signoff (model bench)",
                       "corner": os.environ.get("SIGNOFF_CORNER", ""), "parameters": values,
                       "loop": loop}, handle, indent=1, sort_keys=True)
        print(f"parameter_cpu_s = {values['parameter_cpu_s']:.1f}")
        print(f"loop_cpu_s = {loop['cpu_s']:.1f}")
        print(f"loop_points = {loop['points']}")
    parameters = Parameters.from_dict(values)
    check_loop(loop)
    offset_sigma = finite(values, "comp_offset_sigma_v", "offset sigma")
    if offset_sigma <= 0:
        raise SystemExit(f"model bench: offset sigma is {offset_sigma}")
    for band in ("idle", "offcentre"):
        print(f"loop_ripple_{band}_ma = {loop[band]['ripple_a'] * 1e3:.4g}")
    for kind in ("hard", "soft"):
        print(f"loop_excess_{kind}_ma = {loop['offcentre'][LOOP_EXCESS[kind]] * 1e3:.4g}")

    # model
    print("model bench: loop model", flush=True)
    spectra = os.path.join(os.environ["SIGNOFF_DIR"], "model_audio.npz") if not args.cases else None
    for name, value in model_figures(parameters, loop, offset_sigma, spectra).items():
        print(f"{name} = {value:.4g}")
    print(f"model_cpu_s = {time.process_time() - started:.1f}")

    # whole cost, ngspice runs included
    print_cost(command_cpu_s(), sum(corner_runs.DECK_POINTS))
    return 0


if __name__ == "__main__":
    sys.exit(main())
