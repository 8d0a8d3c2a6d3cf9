"""Long model sweeps: THD+N against level and frequency, rejection against frequency."""

import argparse
import json
import math
import os
import sys
import time

from hopbridge.model import Parameters
from hopbridge.model_bench import largest_output_v, rejection, thd_n

LEVELS_VRMS = (0.01, 0.03, 0.1, 0.2, 0.5, 1.0)
TONES_HZ = (100.0, 300.0, 1e3, 3e3, 6e3)
SUPPLY_HZ = (100.0, 217.0, 1e3, 5e3, 20e3)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", help="model_inputs.json written by the model bench at one corner")
    parser.add_argument("output", help="JSON file of the sweep results")
    args = parser.parse_args(argv)
    with open(args.cases) as handle:
        recorded = json.load(handle)
    parameters = Parameters.from_dict(recorded["parameters"])
    results = {"corner": recorded.get("corner", ""), "cases": args.cases,
               "thd_vs_level": [], "thd_vs_frequency": [], "rejection_vs_frequency": []}
    started = time.process_time()

    # THD+N against level at 1 kHz, up to the largest output that the comparators follow
    largest = largest_output_v(parameters) / math.sqrt(2)
    results["largest_output_vrms"] = largest
    for level in LEVELS_VRMS:
        if level > largest:
            print(f"thd_n_db at {level} Vrms, 1 kHz: not run, above the largest output of {largest:.3f} Vrms",
                  flush=True)
            results["thd_above_range_vrms"] = results.get("thd_above_range_vrms", []) + [level]
            continue
        value, _ = thd_n(parameters, level_vrms=level)
        print(f"thd_n_db at {level} Vrms, 1 kHz = {value:.2f}", flush=True)
        results["thd_vs_level"].append([level, value])

    # THD+N against frequency at 0.2 Vrms; each record holds at least ten periods
    for tone in TONES_HZ:
        value, _ = thd_n(parameters, frequency=tone, record=max(10 / tone, 10e-3))
        print(f"thd_n_db at 0.2 Vrms, {tone:g} Hz = {value:.2f}", flush=True)
        results["thd_vs_frequency"].append([tone, value])

    # rejection of a 500 mVpp square wave on VDDH
    for frequency in SUPPLY_HZ:
        value, _ = rejection(parameters, frequency=frequency)
        print(f"psrr_db at {frequency:g} Hz = {value:.2f}", flush=True)
        results["rejection_vs_frequency"].append([frequency, value])

    results["cpu_s"] = time.process_time() - started
    os.makedirs(os.path.dirname(os.path.abspath(args.output)), exist_ok=True)
    with open(args.output, "w") as handle:
        json.dump(results, handle, indent=1)
    print(f"model sweeps: {results['cpu_s']:.0f} s of CPU, written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
