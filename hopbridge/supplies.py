"""Figures of the supply sequencing runs: enable order, overlap and switch-node excursion."""

import argparse
import os
import sys

import numpy as np

from hopbridge.bridge import GATE_ON_V, MeasureError, both_on_time, crossings
from hopbridge.rawfile import read_raw

VECTORS = {
    "time": "time",
    "sw": "v(sw)",
    "vddh": "v(vddh)",
    "pgnd": "v(pgnd)",
    "gp": "v(xdut.gp)",
    "gn": "v(xdut.gn)",
    "bias_en": "v(xdut.bias_en_h)",
    "comp_en": "v(xdut.comp_en_h)",
    "drv_en": "v(xdut.drv_en_h)",
}


def pick_vectors(raw):
    missing = [name for name in VECTORS.values() if name not in raw]
    if missing:
        raise MeasureError(f"vectors missing: {', '.join(missing)}")
    return {key: raw[name] for key, name in VECTORS.items()}


def enable_order_faults(v):
    """Count samples' worth of events where a later enable is high while an earlier one is low."""
    mid = 0.5 * (v["vddh"] + v["pgnd"])
    bias, comp, drive = (v[name] > mid for name in ("bias_en", "comp_en", "drv_en"))
    low_side_on = (v["gn"] - v["pgnd"]) > GATE_ON_V
    high_side_on = (v["vddh"] - v["gp"]) > GATE_ON_V
    faults = 0
    for bad in (comp & ~bias, drive & ~comp, (low_side_on | high_side_on) & ~comp):
        faults += len(crossings(v["time"], bad.astype(float) - 0.5, +1)) + int(bad[0])
    return faults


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
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", help="raw file (default: supplies.raw in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    path = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "supplies.raw")
    print(f"reading {path}", flush=True)
    try:
        figures = measure(pick_vectors(read_raw(path)))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
