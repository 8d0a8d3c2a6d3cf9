"""Kickback at the threshold pins while the sense input crosses."""

import sys

import numpy as np

from hopbridge.rawfile import measure_main
from hopbridge.waveform import MeasureError, crossings

# The sense input counts as moving once it leaves its starting level by this much.
SENSE_MOVE_V = 1e-3

INSTANCES = {
    "peak": {"pin": "v(vthp)", "source": "v(vthp_source)", "sense": "v(sns_peak)", "out": "v(out_peak)"},
    "valley": {"pin": "v(vthv)", "source": "v(vthv_source)", "sense": "v(sns_valley)", "out": "v(out_valley)"},
}


def pick_vectors(raw):
    """The vectors of both instances, keyed as in INSTANCES, with time and VDDH."""
    names = ["time", "v(vddh)"] + [name for vectors in INSTANCES.values() for name in vectors.values()]
    missing = [name for name in names if name not in raw]
    if missing:
        raise MeasureError(f"vectors missing: {', '.join(missing)}")
    time = raw["time"]
    if len(time) < 3 or np.any(np.diff(time) <= 0):
        raise MeasureError("time is not increasing")
    return {name: raw[name] for name in names}


def excursion(v, instance):
    """Largest excursion in V of one threshold pin from its rest level, once the sense moves."""
    names = INSTANCES[instance]
    time = v["time"]
    sense = v[names["sense"]]
    offset = v[names["pin"]] - v[names["source"]]

    # the sense must cross the pin both ways
    across = sense - v[names["pin"]]
    if len(crossings(time, across, +1)) == 0 or len(crossings(time, across, -1)) == 0:
        raise MeasureError(f"the {instance} sense input does not cross its threshold both ways")

    # the output must follow both crossings
    mid = 0.5 * v["v(vddh)"]
    output = v[names["out"]] - mid
    if len(crossings(time, output, +1)) == 0 or len(crossings(time, output, -1)) == 0:
        raise MeasureError(f"the {instance} output does not switch both ways")

    # rest level before the sense moves
    moving = np.nonzero(np.abs(sense - sense[0]) > SENSE_MOVE_V)[0]
    if len(moving) == 0 or moving[0] < 2:
        raise MeasureError(f"the {instance} sense input has no rest before it moves")
    start = moving[0]
    rest = float(np.median(offset[:start]))
    return float(np.max(np.abs(offset[start:] - rest)))


def measure(v):
    """Each pin's kickback and the worst of both, in mV."""
    figures = {f"kickback_{instance}_mv": excursion(v, instance) * 1e3 for instance in INSTANCES}
    figures["kickback_mv"] = max(figures.values())
    return figures


def main(argv=None):
    return measure_main(__doc__, "kickback.raw", lambda raw: measure(pick_vectors(raw)), argv)


if __name__ == "__main__":
    sys.exit(main())
