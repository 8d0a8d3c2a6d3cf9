"""Tests of the overload measurements on waveforms with known answers."""

import numpy as np
import pytest

from hopbridge import overload
from hopbridge.waveform import MeasureError

VDD = 3.0
STEP = 1e-9
OVER, BACK, STOP = 5e-6, 11e-6, 16e-6
EDGE = 0.785


def thresholds(time):
    top = np.where(time < OVER, 0.03, np.where(time < BACK, 0.09, -0.03))
    bottom = np.where(time < OVER, -0.03, np.where(time < BACK, 0.03, -0.09))
    return top, bottom


def run(edges, stop=STOP):
    """Vectors of a run whose switch node turns at each (time, side turning on, error in mA).

    The sense turns at every edge, by the error beyond the threshold of the side turning off.
    """
    time = np.arange(0, stop, STEP)
    top, bottom = thresholds(time)
    turns_t, turns_v = [0.0], [0.0]
    sw = np.zeros_like(time)
    for at, side, error in edges:
        threshold = np.interp(at, time, bottom if side == "high" else top)
        turns_t.append(at)
        turns_v.append(threshold + error * 1e-3)
        level = VDD if side == "high" else 0.0
        sw = np.where(time >= at, level, sw)
    sense = np.interp(time, turns_t, turns_v)

    # output 0.6 V above mid-rail, across the range edge at 8.7 us and back below it at 12.15 us
    out = VDD / 2 + np.interp(time, [0, OVER, BACK, STOP], [0.6, 0.6, 0.9, 0.4])
    return {
        "time": time, "v(sw)": sw, "v(vddh)": np.full_like(time, VDD), "v(pgnd)": np.zeros_like(time),
        "v(xdut.xcore.sns)": out + sense, "v(fb)": out, "v(thp_s)": out + top, "v(thv_s)": out + bottom,
        "v(out)": out, "v(range_edge)": np.full_like(time, EDGE),
    }


def alternate(start, stop, period, errors=(3.0, -3.0)):
    """Edges of a controlled run, high side first, errors of the ending peak and valley."""
    edges, side, at = [], "high", start
    while at < stop:
        ending = errors[1] if side == "high" else errors[0]
        edges.append((at, side, ending))
        side = "low" if side == "high" else "high"
        at += period / 2
    return edges


def figures_of(vectors):
    return overload.measure(overload.pick_vectors(vectors))


def test_controlled_run_with_uncontrolled_edges_in_overload():
    print("controlled inside, uncontrolled beyond the edge, controlled again from 12 us")
    edges = alternate(1e-6, OVER, 1e-6)
    edges += [(5.5e-6, "high", -3.0), (6.5e-6, "low", -3.0), (8.0e-6, "high", 20.0), (9.5e-6, "low", -40.0),
              (10.5e-6, "high", 20.0)]
    edges += [(11.5e-6, "low", -40.0)] + alternate(12e-6, 15.9e-6, 1e-6)
    figures = figures_of(run(edges))
    assert figures["inside_uncontrolled"] == 0
    assert figures["overload_uncontrolled"] == 3
    assert figures["longest_high_us"] == pytest.approx(1.5, abs=0.01)
    assert figures["longest_low_us"] == pytest.approx(1.5, abs=0.01)
    assert figures["beyond_us"] == pytest.approx(12.15 - 8.7, abs=0.05)
    assert figures["regained"] == 1
    assert figures["regained_us"] == pytest.approx(1.0, abs=0.01)
    assert figures["return_trip_error_ma"] == pytest.approx(3.0, abs=0.1)


@pytest.mark.parametrize("side, error", [("low", -20.0), ("high", 20.0)])
def test_uncontrolled_edge_inside_the_range_is_counted(side, error):
    print(f"one {side} side on after an edge 20 mA from its threshold inside the range")
    edges = alternate(1e-6, OVER, 1e-6)
    index = next(i for i, edge in enumerate(edges) if edge[1] == side and i > 1)
    edges[index] = (edges[index][0], side, error)
    edges += alternate(5.5e-6, 15.9e-6, 1e-6)
    figures = figures_of(run(edges))
    assert figures["inside_uncontrolled"] == 1


def test_interval_across_the_band_step_is_left_out_of_the_inside_case():
    print("a high-side interval from 4.5 to 6 us holds the band's step and ends 20 mA short")
    edges = alternate(1.5e-6, 4.6e-6, 1e-6) + [(6e-6, "low", -20.0)] + alternate(6.25e-6, 15.9e-6, 1e-6)
    figures = figures_of(run(edges))
    assert figures["inside_uncontrolled"] == 0
    assert figures["overload_uncontrolled"] == 1


def test_stuck_side_runs_to_the_end():
    print("the high side turns on at 6 us and never off")
    edges = alternate(1e-6, OVER, 1e-6) + [(6e-6, "high", -3.0)]
    figures = figures_of(run(edges))
    assert figures["longest_high_us"] == pytest.approx(10.0, abs=0.01)
    assert figures["regained"] == 0
    assert "regained_us" not in figures


def test_missing_vector_or_band_step_fails():
    print("dropping the sense, then holding the band")
    vectors = run(alternate(1e-6, 15.9e-6, 1e-6))
    del vectors["v(xdut.xcore.sns)"]
    with pytest.raises(MeasureError):
        figures_of(vectors)
    vectors = run(alternate(1e-6, 15.9e-6, 1e-6))
    vectors["v(thp_s)"] = vectors["v(out)"] + 0.03
    with pytest.raises(MeasureError):
        figures_of(vectors)


def test_run_that_never_leaves_the_range_fails():
    print("moving the range edge above the output")
    vectors = run(alternate(1e-6, 15.9e-6, 1e-6))
    vectors["v(range_edge)"] = np.full_like(vectors["time"], 1.0)
    with pytest.raises(MeasureError):
        figures_of(vectors)
