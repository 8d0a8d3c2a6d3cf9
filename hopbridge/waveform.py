"""Waveform helpers"""

import numpy as np

# a gate this far beyond its source counts as on
GATE_ON_V = 0.5
# A channel carrying this much conducts. An off switch leaks microamps even at fast_hot, and a
# gate near its threshold already passes milliamps through a switch this wide.
CHANNEL_ON_A = 1e-3
# channel currents of the two switches, under the names that ngspice writes for a saved [ids]
CHANNEL_CURRENTS = {"i_high": "i(@n.xdut.xcore.xsw.xhigh.nsg13_hv_pmos[ids])",
                    "i_low": "i(@n.xdut.xcore.xsw.xlow.nsg13_hv_nmos[ids])"}


class MeasureError(ValueError):
    pass


def pick(raw, wanted):
    """The raw file's vectors under the names used here, given as {name: vector}; all must be there."""
    missing = [vector for vector in wanted.values() if vector not in raw]
    if missing:
        raise MeasureError(f"vectors missing: {', '.join(missing)}")
    return {name: raw[vector] for name, vector in wanted.items()}


def crossings(time, value, direction):
    """Interpolated times where value crosses zero upward (+1) or downward (-1)."""
    before, after = value[:-1], value[1:]
    if direction > 0:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def switch_edges(time, sw, mid):
    """Rising and falling switch-node edges at mid-rail, with hysteresis of a quarter rail."""
    rises, falls = [], []
    state = None
    level = sw / (2 * mid)
    for index in range(1, len(time)):
        if level[index] < 0.25:
            if state == "high":
                falls.append(_last_crossing(time, sw - mid, index, -1))
            state = "low"
        elif level[index] > 0.75:
            if state == "low":
                rises.append(_last_crossing(time, sw - mid, index, +1))
            state = "high"
    return np.array(rises), np.array(falls)


def _last_crossing(time, value, stop, direction):
    """Time of the last crossing of zero in the given direction at or before index stop."""
    for index in range(stop, 0, -1):
        before, after = value[index - 1], value[index]
        if (direction > 0 and before < 0 <= after) or (direction < 0 and before > 0 >= after):
            return time[index - 1] + before / (before - after) * (time[index] - time[index - 1])
    raise MeasureError("edge without a mid-rail crossing")


def extremum(time, value, start, stop, kind):
    """Time and value of the maximum or minimum of value within [start, stop]."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) == 0:
        raise MeasureError(f"no samples between {start} and {stop}")
    pick = inside[np.argmax(value[inside])] if kind == "max" else inside[np.argmin(value[inside])]
    return time[pick], value[pick]


def interval_mean(time, value, start, stop):
    """Mean of value over [start, stop] by the trapezoid rule on a fine grid."""
    grid = np.linspace(start, stop, 20001)
    return np.trapezoid(np.interp(grid, time, value), grid) / (stop - start)


def both_conducting_time(time, hs_current, ls_current, step=10e-12):
    """Time during which both switch channels carry more than the conducting level, either way."""
    grid = np.arange(time[0], time[-1], step)
    hs_on = np.abs(np.interp(grid, time, hs_current)) > CHANNEL_ON_A
    ls_on = np.abs(np.interp(grid, time, ls_current)) > CHANNEL_ON_A
    return np.count_nonzero(hs_on & ls_on) * step


def both_on_time(time, hs_vgs, ls_vgs, step=10e-12):
    """Time during which both switches have abs(Vgs) above the on level."""
    grid = np.arange(time[0], time[-1], step)
    hs_on = np.interp(grid, time, hs_vgs) > GATE_ON_V
    ls_on = np.interp(grid, time, ls_vgs) > GATE_ON_V
    return np.count_nonzero(hs_on & ls_on) * step


def cycles_in(rises, falls, start, stop):
    """Complete cycles (rise, fall, next rise) with every edge inside [start, stop]."""
    found = []
    for rise, next_rise in zip(rises[:-1], rises[1:]):
        if rise < start or next_rise > stop:
            continue
        inner = falls[(falls > rise) & (falls < next_rise)]
        if len(inner) != 1:
            raise MeasureError(f"cycle at {rise:.3e} s has {len(inner)} falling edges")
        found.append((rise, inner[0], next_rise))
    return found


def last_before(times, edge):
    """The last of times at or before edge."""
    earlier = times[times <= edge]
    if len(earlier) == 0:
        raise MeasureError(f"no gate turn-off before the edge at {edge:.3e} s")
    return earlier[-1]


def signed_worst(values):
    """The value of largest magnitude, with its sign."""
    return float(values[np.argmax(np.abs(values))])
