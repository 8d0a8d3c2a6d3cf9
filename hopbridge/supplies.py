"""Figures of the supply sequencing runs: enable order, overlap and switch-node excursion."""

import sys

import numpy as np

from hopbridge.rawfile import measure_main
from hopbridge.waveform import GATE_ON_V, MeasureError, both_on_time, crossings

# An hv gate needs about a volt before any logic level means anything.
LOGIC_RAIL_V = 1.0
# Enables that fall together when VDDL drops may part by a few gate delays.
ORDER_GLITCH_S = 10e-9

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
}


def pick_vectors(raw):
    missing = [name for name in VECTORS.values() if name not in raw]
    if missing:
        raise MeasureError(f"vectors missing: {', '.join(missing)}")
    return {key: raw[name] for key, name in VECTORS.items()}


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


def measure(v):
    """Figures of one case."""
    time = v["time"]
    mid = 0.5 * (v["vddh"] + v["pgnd"])
    figures = {
        "order_faults": enable_order_faults(v),
        "overlap_ns": both_on_time(time, v["vddh"] - v["gp"], v["gn"] - v["pgnd"]) * 1e9,
    }

    # switch node away from its hold point while the drivers are off
    idle = v["drv_en"] < mid
    if not np.any(idle):
        raise MeasureError("the drivers are never off")
    figures["sw_excursion_v"] = float(np.max(np.abs(v["sw"][idle] - mid[idle])))
    figures["woke"] = int(len(crossings(time, v["drv_en"] - mid, +1)) > 0)
    return figures


def main(argv=None):
    return measure_main(__doc__, "supplies.raw", lambda raw: measure(pick_vectors(raw)), argv)


if __name__ == "__main__":
    sys.exit(main())
