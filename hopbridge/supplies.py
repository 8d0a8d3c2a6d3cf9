"""Figures of the supply sequencing runs: enable order, overlap and switch-node excursion."""

import argparse
import sys

import numpy as np

from hopbridge.rawfile import print_figures, run_path
from hopbridge.waveform import (CHANNEL_CURRENTS, GATE_ON_V, MeasureError, both_conducting_time, both_on_time,
                                crossings, pick)

# An hv gate needs about a volt before any logic level means anything.
LOGIC_RAIL_V = 1.0
# Enables that fall together when VDDL drops may part by a few gate delays.
ORDER_GLITCH_S = 10e-9
# A supply has dropped below, and returned above, this fraction of its final level.
RETURN_FRACTION = 0.9
# The drivers must be enabled again within this time of the supply's return.
REWAKE_LIMIT_S = 10e-6

VECTORS = {
    "time": "time",
    "sw": "v(sw)",
    "vddh": "v(vddh)",
    "pgnd": "v(pgnd)",
    "gp": "v(xdut.xcore.gp)",
    "gn": "v(xdut.xcore.gn)",
    "bias_en": "v(xdut.xcore.bias_en_h)",
    "comp_en": "v(xdut.xcore.comp_en_h)",
    "drv_en": "v(xdut.xcore.drv_en_h)",
    **CHANNEL_CURRENTS,
}
SUPPLY_VECTORS = {"vddh": "v(vddh_s)", "vddl": "v(vddl_s)"}


def pick_vectors(raw, returning=None):
    wanted = dict(VECTORS)
    if returning:
        wanted["supply"] = SUPPLY_VECTORS[returning]
    return pick(raw, wanted)


def enable_order_faults(v):
    """Count the intervals in which a later enable is high while an earlier one is low."""
    rail = v["vddh"] - v["pgnd"]
    mid = 0.5 * (v["vddh"] + v["pgnd"])
    bias, comp, drive = (v[name] > mid for name in ("bias_en", "comp_en", "drv_en"))
    low_side_on = (v["gn"] - v["pgnd"]) > GATE_ON_V
    high_side_on = (v["vddh"] - v["gp"]) > GATE_ON_V

    # judge logic levels only once VDDH can hold them
    valid = rail > LOGIC_RAIL_V
    faults = 0
    for bad in (comp & ~bias, drive & ~comp, (low_side_on | high_side_on) & ~comp):
        faults += len(lasting_intervals(v["time"], bad & valid, ORDER_GLITCH_S))
    return faults


def lasting_intervals(time, flag, shortest):
    """Intervals (start, stop) in which flag holds for at least shortest seconds."""
    change = np.diff(flag.astype(int))
    starts = list(time[1:][change > 0])
    stops = list(time[1:][change < 0])
    if flag[0]:
        starts.insert(0, time[0])
    if len(stops) < len(starts):
        stops.append(time[-1])
    return [(start, stop) for start, stop in zip(starts, stops) if stop - start >= shortest]


def rewake_time(time, supply, drive_on):
    """Time from the supply's return to the drivers' next enable, in seconds.

    The supply drops when it falls below RETURN_FRACTION of its final level and returns when it
    rises above it again. The drivers must turn on again after the drop.
    """
    level = RETURN_FRACTION * supply[-1]
    drops = crossings(time, supply - level, -1)
    if len(drops) == 0:
        raise MeasureError("the supply never drops")
    returns = crossings(time, supply - level, +1)
    returns = returns[returns > drops[-1]]
    if len(returns) == 0:
        raise MeasureError("the supply never returns")
    enables = crossings(time, drive_on, +1)
    enables = enables[enables > drops[-1]]
    if len(enables) == 0:
        return None
    return enables[0] - returns[0]


def measure(v):
    """Figures of one case."""
    time = v["time"]
    mid = 0.5 * (v["vddh"] + v["pgnd"])
    figures = {
        "order_faults": enable_order_faults(v),
        "overlap_ns": both_conducting_time(time, v["i_high"], v["i_low"]) * 1e9,
        "overlap_gates_ns": both_on_time(time, v["vddh"] - v["gp"], v["gn"] - v["pgnd"]) * 1e9,
    }

    # switch node away from its hold point while the drivers are off
    idle = v["drv_en"] < mid
    if not np.any(idle):
        raise MeasureError("the drivers are never off")
    figures["sw_excursion_v"] = float(np.max(np.abs(v["sw"][idle] - mid[idle])))
    # first wake-up, or the one after the supply's return
    if "supply" not in v:
        figures["woke"] = int(len(crossings(time, v["drv_en"] - mid, +1)) > 0)
        return figures
    rewake = rewake_time(time, v["supply"], v["drv_en"] - mid)
    if rewake is None:
        figures["woke"] = 0
        return figures
    figures["rewake_us"] = rewake * 1e6
    figures["woke"] = int(0 <= rewake <= REWAKE_LIMIT_S)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", help="raw file (default: supplies.raw in $SIGNOFF_DIR)")
    parser.add_argument("--return-of", choices=sorted(SUPPLY_VECTORS),
                        help="count the wake-up after this supply drops and returns")
    args = parser.parse_args(argv)
    return print_figures(run_path(args.raw, "supplies.raw"),
                         lambda raw: measure(pick_vectors(raw, args.return_of)))


if __name__ == "__main__":
    sys.exit(main())
