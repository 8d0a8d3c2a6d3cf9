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
from hopbridge.corner_runs import output_start
from hopbridge.model import (COUPLE, OUT, STATES, Loop, Parameters, Result, Stimulus, band_noise,
                             spectrum, thd_n_db, tone_amplitude)

# bound of the project's own excess rows
# Each trip's excess beyond its threshold is slope x (comparator delay + driver delay), plus the
# dead time on a hard edge. A model with its delays zeroed or doubled misses that excess by
# 60 to 100% (the dead time keeps part of it on the hard edge). A right model differs from the
# transistor loop by the ramp-delay fit (under 5%), the threshold pins' lag, which a separate
# deck measures (its 0.5 to 1 ns spread in 12 to 20 ns, under 10%), and the loop's reversal,
# read at the gate's 50% point rather than where the node turns (a few %). 30% lies between.
EXCESS_BOUND_PCT = 30.0

# offset sigma of the comparator, offset bench, 30 mismatch samples, schematic core
# (.ci/run on a clean clone of e070fd1)
OFFSET_SIGMA_V = 0.841e-3

# loop figures the model is held to: the sense where the switch node turns it round, before the
# pads ring after the edge
LOOP_EXCESS = {"hard": "excess_hard_at_reversal_v", "soft": "excess_soft_at_reversal_v"}
LOOP_EXTREMUM = {"hard": "excess_hard_v", "soft": "excess_soft_v"}

# bands of the comparison and of the trip-error prediction, V on the sense node (1 mV/mA)
LOOP_BAND = (0.07, 0.01)
IDLE_BAND = (0.03, -0.03)
PREDICTION_BANDS = (IDLE_BAND, LOOP_BAND, (-0.01, -0.07))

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
    """Model against the transistor loop on its band: ripple and each edge's excess.

    The model starts as the loop does at its release, from rest with the output where the loop
    pre-charged it, and is read on the same cycles, because the output drifts while the coil's
    mean current charges it.
    """
    cycles = band_run(parameters, loop, loop["band_top"], loop["band_bottom"], loop["out_start_v"],
                      noise=False)
    figures = {
        "model_ripple_ma": cycles.ripple() * 1e3,
        "model_excess_hard_ma": cycles.excess(hard=True) * 1e3,
        "model_excess_soft_ma": cycles.excess(hard=False) * 1e3,
    }
    figures["ripple_error_pct"] = percent_error(cycles.ripple(), loop["ripple_a"])
    for kind in ("hard", "soft"):
        figures[f"excess_error_{kind}_pct"] = percent_error(cycles.excess(hard=kind == "hard"),
                                                            loop[LOOP_EXCESS[kind]])
    return figures


def band_run(parameters, loop, top, bottom, out_start, noise=True):
    """The model on one band, from rest as the transistor loop starts, read on the loop's cycles.

    The run is half as long again as the loop's, so that a slower model still has the cycles.
    """
    duration = 1.5 * (loop["loop_stop_s"] - loop["release_s"])
    state = np.zeros(STATES)
    state[OUT] = state[COUPLE] = parameters.vdd / 2 + out_start
    run = Loop(parameters, Stimulus(duration=duration, band_top=top, band_bottom=bottom,
                                    noise=noise)).run(state=state)
    return run.cycles(int(loop["skipped_cycles"]), int(loop["settled_cycles"]))


def pad_ring(loop):
    """The pads' ring after each edge, beyond the reversal, from the transistor loop."""
    return {kind: max(loop[LOOP_EXTREMUM[kind]] - loop[LOOP_EXCESS[kind]], 0.0)
            for kind in ("hard", "soft")}


def predicted_trip_error(parameters, offset, ring, loop):
    """Worst trip error over the idle band and a band wholly above and below zero, and the worst
    of the hard edges alone.

    Each band runs as the transistor loop does, with the output started below or above VDDH/2
    by half its drift. Each trip's extremum is the model's reversal plus the pads' ring that the
    transistor loop shows on an edge of its kind.
    """
    corner = replace(parameters, comp_offset_v=offset)
    worst = worst_hard = 0.0
    for top, bottom in PREDICTION_BANDS:
        start = output_start(top, bottom, loop["loop_stop_s"])
        cycles = band_run(corner, loop, top, bottom, start)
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


def model_figures(parameters, loop, spectra=None):
    figures = compare(parameters, loop)
    ring = pad_ring(loop)
    figures["ring_hard_mv"], figures["ring_soft_mv"] = ring["hard"] * 1e3, ring["soft"] * 1e3
    nominal, nominal_hard = predicted_trip_error(parameters, parameters.comp_offset_v, ring, loop)
    sigma3 = max(predicted_trip_error(parameters, offset, ring, loop)[0]
                 for offset in (parameters.comp_offset_v + 3 * OFFSET_SIGMA_V,
                                parameters.comp_offset_v - 3 * OFFSET_SIGMA_V))
    figures["trip_error_ma"] = nominal * 1e3
    figures["trip_error_hard_ma"] = nominal_hard * 1e3
    figures["trip_error_3sigma_ma"] = sigma3 * 1e3
    figures.update(audio_figures(parameters, spectra))
    return figures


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
        loop = corner_runs.loop_run(directory, band_top=LOOP_BAND[0], band_bottom=LOOP_BAND[1])
        with open(os.path.join(directory, "model_inputs.json"), "w") as handle:
            json.dump({"generator": "python3 -m hopbridge.model_bench under signoff (model bench)",
                       "corner": os.environ.get("SIGNOFF_CORNER", ""), "parameters": values,
                       "loop": loop}, handle, indent=1, sort_keys=True)
    parameters = Parameters.from_dict(values)
    for name in ("ripple_a", "excess_hard_v", "excess_soft_v", "excess_hard_at_reversal_v",
                 "excess_soft_at_reversal_v", "band_top", "band_bottom", "loop_stop_s", "release_s",
                 "out_start_v", "skipped_cycles", "settled_cycles"):
        if name not in loop or not math.isfinite(float(loop[name])):
            raise SystemExit(f"model bench: transistor loop figure {name} is missing")
    print(f"loop_ripple_ma = {loop['ripple_a'] * 1e3:.4g}")
    for kind in ("hard", "soft"):
        print(f"loop_excess_{kind}_ma = {loop[LOOP_EXCESS[kind]] * 1e3:.4g}")

    # model
    print("model bench: loop model", flush=True)
    spectra = os.path.join(os.environ["SIGNOFF_DIR"], "model_audio.npz") if not args.cases else None
    for name, value in model_figures(parameters, loop, spectra).items():
        print(f"{name} = {value:.4g}")
    print(f"model_cpu_s = {time.process_time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
