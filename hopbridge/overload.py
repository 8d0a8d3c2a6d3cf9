"""Figures of the overload run: switch intervals, intervals not ended by a comparator, return to control and stress."""

import sys

import numpy as np

from hopbridge.rawfile import measure_main
from hopbridge.waveform import MeasureError, crossings, extremum, pick, switch_edges

SENSE_GAIN_MV_PER_MA = 1.0
# An interval whose sense turned more than the trip row's 8 mA from its threshold, short of it where
# the timer cut it or beyond it where the comparator missed, was not ended by its comparator.
TRIP_LIMIT_MA = 8.0
# edges of comparator control that must close the run for control to count as regained
REGAINED_EDGES = 4
# the overload band's peak threshold, and the return band's
OVER_TOP_V = 0.06
BACK_TOP_V = 0.0
# An interval that ends this far inside the range edge must end on its comparator.
INSIDE_MARGIN_V = 0.05
# intervals of the inside case, one high-side interval at least among them
INSIDE_INTERVALS = 3

VECTORS = {
    "time": "time",
    "sw": "v(sw)",
    "vddh": "v(vddh)",
    "pgnd": "v(pgnd)",
    "sns": "v(xdut.xcore.sns)",
    "fb": "v(fb)",
    "thp_s": "v(thp_s)",
    "thv_s": "v(thv_s)",
    "out": "v(out)",
    "edge": "v(range_edge)",
}


def pick_vectors(raw):
    return pick(raw, VECTORS)


def phase_times(v):
    """Times at which the band steps beyond the range and back, from the thresholds themselves."""
    top = v["thp_s"] - v["out"]
    over = crossings(v["time"], top - OVER_TOP_V, +1)
    if len(over) == 0:
        raise MeasureError("the band never steps to overload")
    back = crossings(v["time"], top - BACK_TOP_V, -1)
    back = back[back > over[0]]
    if len(back) == 0:
        raise MeasureError("the band never steps back")
    return over[0], back[0]


def intervals(v):
    """Switch intervals as (side, start, stop), the last one closed by the end of the run."""
    time = v["time"]
    mid = 0.5 * (v["vddh"] + v["pgnd"])
    rises, falls = switch_edges(time, v["sw"], mid)
    edges = sorted([(at, "high") for at in rises] + [(at, "low") for at in falls])
    if len(edges) < 2:
        raise MeasureError("the bridge switches fewer than twice")
    found = []
    for (start, side), (stop, _) in zip(edges, edges[1:] + [(time[-1], None)]):
        found.append((side, start, stop))
    return found


def trip_error_ma(v, side, start, stop):
    """Extremum of the sense over the interval against its threshold there, in mA."""
    sense = v["sns"] - v["fb"]
    if side == "high":
        at, value = extremum(v["time"], sense, start, stop, "max")
        threshold = np.interp(at, v["time"], v["thp_s"] - v["out"])
    else:
        at, value = extremum(v["time"], sense, start, stop, "min")
        threshold = np.interp(at, v["time"], v["thv_s"] - v["out"])
    return (value - threshold) * 1e3 / SENSE_GAIN_MV_PER_MA


def uncontrolled(error):
    """True where the interval's trip lies outside the trip row, so its comparator did not end it."""
    return abs(error) > TRIP_LIMIT_MA


def measure(v):
    over, back = phase_times(v)
    spans = intervals(v)
    figures = {}

    # longest interval of each side, the one cut by the end of the run included
    for side in ("high", "low"):
        lengths = [stop - start for kind, start, stop in spans if kind == side]
        if not lengths:
            raise MeasureError(f"the {side} side never turns on")
        figures[f"longest_{side}_us"] = max(lengths) * 1e6

    # intervals ended by an edge, each with its trip
    closed = [(side, start, stop, trip_error_ma(v, side, start, stop)) for side, start, stop in spans[:-1]]

    # inside the range until the band steps back, and beyond it
    mid = 0.5 * (v["vddh"] + v["pgnd"])
    offset = v["out"] - mid
    beyond = offset > v["edge"]
    if not np.any(beyond):
        raise MeasureError("the output never leaves the comparators' range")
    figures["beyond_us"] = float(np.sum(np.diff(v["time"])[beyond[1:]])) * 1e6
    # An interval across the band's step holds both bands' ramps, so it is left out.
    inside = [(side, start, stop, error) for side, start, stop, error in closed
              if stop < back and not start < over < stop
              and np.interp(stop, v["time"], offset - v["edge"]) < -INSIDE_MARGIN_V]
    if len(inside) < INSIDE_INTERVALS:
        raise MeasureError(f"{len(inside)} intervals inside the range, {INSIDE_INTERVALS} needed")
    figures["inside_uncontrolled"] = sum(uncontrolled(error) for *_, error in inside)
    figures["inside_high_us"] = max(stop - start for side, start, stop, _ in inside if side == "high") * 1e6
    figures["overload_uncontrolled"] = sum(uncontrolled(error) for _, _, stop, error in closed if over < stop < back)

    # back in range: the closing run of edges within the trip row
    after = [entry for entry in closed if entry[2] > back]
    controlled = 0
    for *_, error in reversed(after):
        if uncontrolled(error):
            break
        controlled += 1
    figures["regained"] = int(controlled >= REGAINED_EDGES)
    if figures["regained"]:
        first = after[len(after) - controlled]
        figures["regained_us"] = (first[2] - back) * 1e6
        figures["return_trip_error_ma"] = max(abs(error) for *_, error in after[len(after) - controlled:])

    # switch stress over the whole run
    figures["stress_ls_vds_v"] = float(np.max(v["sw"] - v["pgnd"]))
    figures["stress_hs_vds_v"] = float(np.max(v["vddh"] - v["sw"]))
    return figures


def main(argv=None):
    return measure_main(__doc__, "overload.raw", lambda raw: measure(pick_vectors(raw)), argv)


if __name__ == "__main__":
    sys.exit(main())
