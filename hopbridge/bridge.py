"""Figures of the whole-bridge transient: trips, delays, dead time, wake-up, current and stress."""

import argparse
import sys

import numpy as np

from hopbridge.rawfile import print_figures, run_path
from hopbridge.waveform import (CHANNEL_CURRENTS, GATE_ON_V, MeasureError, both_conducting_time, both_on_time,
                                crossings, cycles_in, extremum, interval_mean, last_before, signed_worst,
                                switch_edges)

SENSE_GAIN_MV_PER_MA = 1.0
PD_THRESHOLD_V = 0.6
# The first cycle after wake-up already lands within 0.02 mV and 0.2 ns of the later ones at every
# corner (the bridge runs of the sign-off of 9bc61b2), so one cycle is skipped for margin.
SETTLING_CYCLES = 1
# shortest blanking window the driver row allows
BLANKING_MIN_S = 20e-9
# no comparator and driver turn the outgoing gate off faster than this
LOOP_DELAY_MIN_S = 2e-9
# the switch node has reached its far rail within this time of the outgoing gate, or never will
ARRIVAL_WINDOW_S = 15e-9
IDLE_CYCLES = 12

VECTORS = {
    "time": ("time",),
    "sw": ("v(sw)",),
    "vddh": ("v(vddh)",),
    "pgnd": ("v(pgnd)",),
    "sns": ("v(xdut.xcore.sns)",),
    "fb": ("v(fb)",),
    "vthp": ("v(vthp)",),
    "vthv": ("v(vthv)",),
    "thp_s": ("v(thp_s)",),
    "thv_s": ("v(thv_s)",),
    "out": ("v(out)",),
    "gp": ("v(xdut.xcore.gp)",),
    "gn": ("v(xdut.xcore.gn)",),
    "pd": ("v(pd)",),
    "drv_en": ("v(xdut.xcore.drv_en_h)",),
    "i_vddh": ("i(vsuph)", "vsuph#branch"),
    "i_vddl": ("i(vsupl)", "vsupl#branch"),
    "i_coil": ("i(lcoil)", "lcoil#branch"),
    **{name: (vector,) for name, vector in CHANNEL_CURRENTS.items()},
}


def pick_vectors(raw, wanted=None):
    """Map the raw file's vectors onto the names used here, all of them or those wanted."""
    picked = {}
    for name in wanted or VECTORS:
        candidates = VECTORS[name]
        for candidate in candidates:
            if candidate in raw:
                picked[name] = raw[candidate]
                break
        else:
            raise MeasureError(f"vector {candidates[0]} is missing")
    time = picked["time"]
    if len(time) < 3 or np.any(np.diff(time) < 0):
        raise MeasureError("time is not increasing")
    return picked


def acted_crossing(times, previous_edge, turn_off):
    """The threshold crossing that turned the outgoing gate off at turn_off, or None.

    The pads ring for a few nanoseconds after a hard edge and can carry the sense across the other
    threshold, which the blanking window hides from the latch. On a hard edge the outgoing gate's own
    turn-off rings them too, a whole dead time before the switch node moves. The crossing acted on is
    therefore the last one after the shortest blanking window and early enough to have turned the
    outgoing gate off.
    """
    inside = times[(times > previous_edge + BLANKING_MIN_S) & (times <= turn_off - LOOP_DELAY_MIN_S)]
    return inside[-1] if len(inside) else None


def trip_figures(v, cycles):
    """Trip errors in mA and sense-to-switch delays in ns for each peak and valley of the cycles."""
    time = v["time"]
    sense = v["sns"] - v["fb"]
    gate_mid = 0.5 * (v["vddh"] + v["pgnd"])
    high_off = crossings(time, v["gp"] - gate_mid, +1)
    low_off = crossings(time, v["gn"] - gate_mid, -1)
    errors, delays = [], []
    for rise, fall, next_rise in cycles:
        # peak while the high side is on
        peak_time, peak = extremum(time, sense, rise, fall + 0.5 * (next_rise - fall), "max")
        programmed = np.interp(peak_time, time, v["thp_s"] - v["out"])
        errors.append((peak - programmed) * 1e3 / SENSE_GAIN_MV_PER_MA)
        over = acted_crossing(crossings(time, v["sns"] - v["vthp"], +1), rise, last_before(high_off, fall))
        if over is None:
            raise MeasureError(f"no peak threshold crossing before the edge at {fall:.3e} s")
        delays.append((fall - over) * 1e9)

        # valley while the low side is on
        valley_time, valley = extremum(time, sense, 0.5 * (rise + fall), next_rise + 0.5 * (next_rise - fall), "min")
        programmed = np.interp(valley_time, time, v["thv_s"] - v["out"])
        errors.append((valley - programmed) * 1e3 / SENSE_GAIN_MV_PER_MA)
        under = acted_crossing(crossings(time, v["sns"] - v["vthv"], -1), fall, last_before(low_off, next_rise))
        if under is None:
            raise MeasureError(f"no valley threshold crossing before the edge at {next_rise:.3e} s")
        delays.append((next_rise - under) * 1e9)
    return np.array(errors), np.array(delays)


def dead_times(v, start, stop):
    """Dead times in ns of both edges within [start, stop], gate 50 % to gate 50 %."""
    time = v["time"]
    mid = 0.5 * (v["vddh"] + v["pgnd"])
    gp_rise = crossings(time, v["gp"] - mid, +1)
    gp_fall = crossings(time, v["gp"] - mid, -1)
    gn_rise = crossings(time, v["gn"] - mid, +1)
    gn_fall = crossings(time, v["gn"] - mid, -1)
    times = []

    # high side off, then low side on
    for turn_on in gn_rise[(gn_rise > start) & (gn_rise < stop)]:
        earlier = gp_rise[gp_rise < turn_on]
        if len(earlier) == 0:
            raise MeasureError(f"low side on at {turn_on:.3e} s with no high-side turn-off before it")
        times.append(("fall", (turn_on - earlier[-1]) * 1e9))

    # low side off, then high side on
    for turn_on in gp_fall[(gp_fall > start) & (gp_fall < stop)]:
        earlier = gn_fall[gn_fall < turn_on]
        if len(earlier) == 0:
            raise MeasureError(f"high side on at {turn_on:.3e} s with no low-side turn-off before it")
        times.append(("rise", (turn_on - earlier[-1]) * 1e9))
    return times


def node_arrivals(v, start, stop):
    """Arrival and peak times in ns of the switch node beyond its far rail on soft edges.

    Both are counted from the outgoing gate's 50 % point. A hard edge never carries the node past the
    rail before the incoming switch turns on, so it is left out.
    """
    time = v["time"]
    mid = 0.5 * (v["vddh"] + v["pgnd"])
    arrivals, peaks = [], []
    cases = ((crossings(time, v["gp"] - mid, +1), v["pgnd"] - v["sw"]),
             (crossings(time, v["gn"] - mid, -1), v["sw"] - v["vddh"]))
    for turn_offs, beyond in cases:
        for turn_off in turn_offs[(turn_offs > start) & (turn_offs < stop)]:
            window = (time >= turn_off) & (time <= turn_off + ARRIVAL_WINDOW_S)
            if not np.any(beyond[window] > 0):
                continue
            arrived = crossings(time[window], beyond[window], +1)
            if len(arrived) == 0:
                continue
            peak_time, _ = extremum(time, beyond, turn_off, turn_off + ARRIVAL_WINDOW_S, "max")
            arrivals.append((arrived[0] - turn_off) * 1e9)
            peaks.append((peak_time - turn_off) * 1e9)
    return arrivals, peaks


def measure(v, mode):
    """Every figure of the bridge or tone run, as a dict of name to value."""
    time = v["time"]
    mid = 0.5 * (v["vddh"] + v["pgnd"])
    figures = {}

    # power-down release and entry
    pd_falls = crossings(time, v["pd"] - PD_THRESHOLD_V, -1)
    if len(pd_falls) == 0:
        raise MeasureError("PD never falls")
    release = pd_falls[0]
    pd_rises = crossings(time, v["pd"] - PD_THRESHOLD_V, +1)
    pd_rises = pd_rises[pd_rises > release]
    entry = pd_rises[0] if len(pd_rises) else None
    if mode == "idle" and entry is None:
        raise MeasureError("PD never rises again in the idle run")

    # switch-node edges after release
    rises, falls = switch_edges(time, v["sw"], mid)
    rises, falls = rises[rises > release], falls[falls > release]
    if len(rises) == 0:
        raise MeasureError("no switch-node edge after PD release")
    figures["wake_us"] = (rises[0] - release) * 1e6

    # settled cycles
    end = entry if entry is not None else time[-1]
    cycles = cycles_in(rises, falls, rises[0], end)[SETTLING_CYCLES:]
    if mode == "idle":
        if len(cycles) < IDLE_CYCLES:
            raise MeasureError(f"{len(cycles)} settled cycles, {IDLE_CYCLES} needed")
        cycles = cycles[-IDLE_CYCLES:]
    elif len(cycles) < 1:
        raise MeasureError("no settled cycle in the tone run")
    start, stop = cycles[0][0], cycles[-1][2]

    # trips
    errors, delays = trip_figures(v, cycles)
    figures["trip_error_ma"] = float(np.max(np.abs(errors)))
    figures["trip_error_peak_ma"] = signed_worst(errors[0::2])
    figures["trip_error_valley_ma"] = signed_worst(errors[1::2])
    figures["sense_to_switch_ns"] = float(np.max(delays))
    figures["trips"] = len(errors)

    # dead time over the same cycles
    dead = dead_times(v, start, stop)
    if not dead or {kind for kind, _ in dead} != {"rise", "fall"}:
        raise MeasureError("dead time missing on one edge")
    values = [value for _, value in dead]
    figures["dead_time_min_ns"] = float(min(values))
    figures["dead_time_max_ns"] = float(max(values))

    # switch-node arrival beside the dead time
    arrivals, peaks = node_arrivals(v, start, stop)
    figures["soft_edges"] = len(arrivals)
    if arrivals:
        figures["sw_arrival_max_ns"] = float(max(arrivals))
        figures["sw_peak_max_ns"] = float(max(peaks))

    # overlap over the whole run, on the switches' channel currents
    figures["overlap_ns"] = both_conducting_time(time, v["i_high"], v["i_low"]) * 1e9
    figures["overlap_gates_ns"] = both_on_time(time, v["vddh"] - v["gp"], v["gn"] - v["pgnd"]) * 1e9

    # current and frequency
    supply = -(v["i_vddh"] + v["i_vddl"])
    figures["iq_ma"] = interval_mean(time, supply, start, stop) * 1e3
    figures["fsw_mhz"] = len(cycles) / (stop - start) * 1e-6

    # pop before the drivers start
    drv_on = crossings(time, v["drv_en"] - mid, +1)
    drv_on = drv_on[drv_on > release]
    if len(drv_on) == 0:
        raise MeasureError("drv_en never rises")
    window = (time >= release) & (time <= drv_on[0])
    held = np.interp(release, time, v["out"])
    figures["pop_coil_ma"] = float(np.max(np.abs(v["i_coil"][window]))) * 1e3
    figures["pop_out_mv"] = float(np.max(np.abs(v["out"][window] - held))) * 1e3
    figures["out_offset_mv"] = (held - np.interp(release, time, mid)) * 1e3

    # switch stress over the whole run
    figures["stress_ls_vds_v"] = float(np.max(v["sw"] - v["pgnd"]))
    figures["stress_hs_vds_v"] = float(np.max(v["vddh"] - v["sw"]))
    figures["stress_hs_vgd_v"] = float(np.max(np.abs(v["gp"] - v["sw"])))
    figures["stress_ls_vgd_v"] = float(np.max(np.abs(v["gn"] - v["sw"])))

    # both switches off after power-down entry
    if entry is not None:
        on = ((v["vddh"] - v["gp"]) > GATE_ON_V) | ((v["gn"] - v["pgnd"]) > GATE_ON_V)
        last_on = time[np.nonzero(on)[0][-1]] if np.any(on) else entry
        if last_on >= time[-1]:
            raise MeasureError("a switch is still on at the end of the run")
        figures["pd_off_ns"] = max(0.0, (last_on - entry) * 1e9)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("idle", "tone"))
    parser.add_argument("raw", nargs="?", help="raw file (default: bridge.raw in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    return print_figures(run_path(args.raw, "bridge.raw"), lambda raw: measure(pick_vectors(raw), args.mode))


if __name__ == "__main__":
    sys.exit(main())
