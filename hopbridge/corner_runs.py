"""Corner runs of the model bench."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from hopbridge import bridge
from hopbridge.rawfile import read_raw
from hopbridge.waveform import (MeasureError, crossings, cycles_in, extremum, interval_mean, last_before,
                                switch_edges)

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"

# figures that each parameter deck must print
PARAMETER_DECKS = {
    "sense": ("sense_r_ohm", "sense_c_f", "sense_tau_s"),
    "comp": ("ramp_slow_v_per_s", "ramp_fast_v_per_s",
             "comp_delay_rise_slow_s", "comp_delay_rise_fast_s",
             "comp_delay_fall_slow_s", "comp_delay_fall_fast_s"),
    "offset": ("comp_offset_v", "comp_flip_up_v", "comp_flip_down_v"),
    "pin": ("threshold_lag_s",),
    "noise": ("comp_noise_audio_v", "comp_noise_density_v_per_rthz", "comp_noise_wide_v",
              "comp_noise_third_wide_v"),
    "stage": ("drv_off_hs_s", "drv_off_ls_s", "drv_off_hs_negative_s", "drv_off_ls_negative_s",
              "dead_hs_ls_soft_s", "dead_hs_ls_hard_s", "dead_ls_hs_soft_s", "dead_ls_hs_hard_s",
              "ron_hs_ohm", "ron_ls_ohm", "diode_hs_v", "diode_ls_v", "blanking_s",
              "switch_node_c_f"),
}

# Delays outside these bounds mean that a measure took the wrong edge.
DELAY_RANGE_S = (0.1e-9, 200e-9)
DELAY_KEYS = ("comp_delay_rise_slow_s", "comp_delay_rise_fast_s", "comp_delay_fall_slow_s",
              "comp_delay_fall_fast_s", "drv_off_hs_s", "drv_off_ls_s", "drv_off_hs_negative_s",
              "drv_off_ls_negative_s", "dead_hs_ls_soft_s", "dead_hs_ls_hard_s", "dead_ls_hs_soft_s",
              "dead_ls_hs_hard_s", "blanking_s", "threshold_lag_s")

# the comparator's third stage, probed by the noise servo
PROBE_SCHEMATIC = "xpeak.xcore.third"
PROBE_FLAT = "xpeak.xcore_third"

LOOP_VECTORS = ("time", "sw", "vddh", "pgnd", "sns", "fb", "vthp", "vthv", "thp_s", "thv_s", "out",
                "gp", "gn", "i_coil")
LOOP_CYCLES = 6
# The first cycle starts from zero coil current, and the trips of the next one already lie on the
# slow drift that the output's charging gives every cycle.
LOOP_SETTLING_CYCLES = 1
# Each trip overshoots its threshold by the sense slope times about this long (comparator, driver
# and, on a hard edge, the dead time).
LOOP_TRIP_DELAY_S = 18e-9
# The run covers the settling and measured cycles and this many more, each this much longer than
# predicted, for the output's drift.
LOOP_SPARE_CYCLES = 0.25
LOOP_PERIOD_MARGIN = 1.1
LOOP_RELEASE_S = 1.0e-6
LOOP_OUTPUT_F = 1e-6

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
FAILURE_LINE = re.compile(
    r"^[ \t]*error\b|simulation\(s\) aborted|timestep too small|\bmeas\b.*\bfailed\b|no such (variable|vector)",
    re.IGNORECASE | re.MULTILINE)


class CornerRunError(RuntimeError):
    pass


def parse_figures(text, names):
    """The named figures of a log as floats; each must appear exactly once as a finite number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) in names:
            found.setdefault(match.group(1), []).append(match.group(2))
    figures = {}
    for name in names:
        values = found.get(name)
        if not values:
            raise CornerRunError(f"figure {name} is missing")
        if len(values) > 1:
            raise CornerRunError(f"figure {name} printed {len(values)} times")
        try:
            value = float(values[0])
        except ValueError:
            raise CornerRunError(f"figure {name} has no number: {values[0]!r}") from None
        if not math.isfinite(value):
            raise CornerRunError(f"figure {name} is {value}")
        figures[name] = value
    return figures


def check_log(name, returncode, text):
    """Raise if ngspice failed or reported an error."""
    if returncode != 0:
        raise CornerRunError(f"{name}: ngspice exited with {returncode}")
    failure = FAILURE_LINE.search(text)
    if failure:
        line = text[text.rfind("\n", 0, failure.start()) + 1:].split("\n", 1)[0]
        raise CornerRunError(f"{name}: {line.strip()}")


def compose_deck(body, header, netlist, params=None):
    """A runnable deck: the body's title line, the corner's header and cells, then the body."""
    title, _, rest = body.partition("\n")
    if not title.strip() or title.lstrip().startswith((".", "*")):
        raise CornerRunError("deck body has no title line")
    for name, value in (params or {}).items():
        pattern = re.compile(rf"^(\.param\b.*\b{re.escape(name)}=)(\S+)", re.MULTILINE)
        rest, count = pattern.subn(lambda match: match.group(1) + value, rest)
        if count != 1:
            raise CornerRunError(f"parameter {name} is set on {count} .param lines, not one")
    rest = rest.replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n{rest}"


def corner_files(header=None, netlist=None):
    """The corner's header and cell netlist, from the arguments or from signoff's environment."""
    header = header or os.environ.get("SIGNOFF_HEADER")
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise CornerRunError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run under signoff)")
    for path in (header, netlist):
        if not Path(path).is_file():
            raise CornerRunError(f"{path} does not exist")
    return Path(header), Path(netlist)


def header_vdd(header):
    """VDDH of the corner, from the header's .param line."""
    match = re.search(r"^\.param\s+vdd\s*=\s*(\S+)", Path(header).read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CornerRunError(f"{header} sets no vdd")
    return float(match.group(1))


def comparator_probe(netlist):
    """Name of the third-stage node in this netlist's comparator: hierarchical or extracted flat."""
    text = Path(netlist).read_text().lower()
    body = re.search(r"^\.subckt\s+hb_comparator\s.*?^\.ends", text, re.MULTILINE | re.DOTALL)
    if not body:
        raise CornerRunError(f"{netlist} has no hb_comparator")
    if re.search(r"\bhb_comparator_core\b", body.group(0)):
        return PROBE_SCHEMATIC
    if re.search(r"\bxcore_third\b", body.group(0)):
        return PROBE_FLAT
    raise CornerRunError("the comparator has no third-stage node to probe")


def run_deck(directory, name, header, netlist, params=None, replace=None):
    """Write and run one deck; return its log and the CPU seconds it took."""
    body = (DECKS / f"{name}.sp").read_text()
    for old, new in (replace or {}).items():
        body = body.replace(old, new)
    deck = Path(directory) / f"{name}.sp"
    deck.write_text(compose_deck(body, header, netlist, params))
    print(f"running {name}", flush=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = result.stdout + "\n" + result.stderr
    (Path(directory) / f"{name}.log").write_text(text)
    check_log(name, result.returncode, text)
    print(f"{name} took {cpu:.1f} s", flush=True)
    return text, cpu


def parameter_runs(directory, header=None, netlist=None):
    """Block parameters at the corner, in SI units."""
    header, netlist = corner_files(header, netlist)
    probe = comparator_probe(netlist)
    figures = {}
    total = 0.0
    for name, names in PARAMETER_DECKS.items():
        replace = {PROBE_SCHEMATIC: probe} if name == "noise" else None
        text, cpu = run_deck(directory, name, header, netlist, replace=replace)
        figures.update(parse_figures(text, names))
        total += cpu

    # each delay must be one edge's
    low, high = DELAY_RANGE_S
    for key in DELAY_KEYS:
        if not low < figures[key] < high:
            raise CornerRunError(f"{key} = {figures[key]:.4g} s lies outside {low:g} to {high:g} s")
    figures["vdd"] = header_vdd(header)
    figures["parameter_cpu_s"] = total
    return figures


def loop_stop_time(tau, vdd, band_top, band_bottom):
    """End of the loop run, from the sense slope at the corner.

    After release the sense rises from zero to the peak and falls to the valley, whose edge may be
    the first that the measure counts. The settling and measured cycles follow.
    """
    slope = 0.5 * vdd / tau
    swing = band_top - band_bottom + 2 * slope * LOOP_TRIP_DELAY_S
    wake = (max(band_top, 0.0) + swing) / slope
    cycles = LOOP_SETTLING_CYCLES + LOOP_CYCLES + LOOP_SPARE_CYCLES
    return LOOP_RELEASE_S + wake + cycles * 2 * swing / slope * LOOP_PERIOD_MARGIN


def output_start(band_top, band_bottom, stop):
    """Output's start against VDDH/2: half the drift that the band's mean current gives the run.

    Until the 32 Ohm load takes it over, the coil's mean current charges the 1 uF output alone.
    Without this the output ends 0.44 V high at slow_cold, outside the comparators' common-mode
    range.
    """
    mean_current = 0.5 * (band_top + band_bottom) / bridge.SENSE_GAIN_MV_PER_MA    # mV/mA is V/A
    return -0.5 * mean_current * (stop - LOOP_RELEASE_S) / LOOP_OUTPUT_F


def loop_run(directory, band_top=0.07, band_bottom=0.01, header=None, netlist=None):
    """The short transistor loop at the corner and its figures, in SI units."""
    header, netlist = corner_files(header, netlist)
    vdd = header_vdd(header)

    # run length from the corner's own sense time constant
    text, sense_cpu = run_deck(directory, "sense", header, netlist)
    tau = parse_figures(text, ("sense_tau_s",))["sense_tau_s"]
    stop = loop_stop_time(tau, vdd, band_top, band_bottom)
    start = output_start(band_top, band_bottom, stop)
    params = {"band_top": f"{band_top:.6g}", "band_bottom": f"{band_bottom:.6g}",
              "t_release": f"{LOOP_RELEASE_S:.6g}", "t_stop": f"{stop:.6g}",
              "out_start": f"{start:.6g}"}
    raw_path = Path(directory) / "loop.raw"
    if raw_path.exists():
        raw_path.unlink()
    _, cpu = run_deck(directory, "loop", header, netlist, params=params)

    figures = loop_figures(raw_path)
    figures.update({"vdd": vdd, "band_top": band_top, "band_bottom": band_bottom,
                    "loop_stop_s": stop, "release_s": LOOP_RELEASE_S, "out_start_v": start,
                    "skipped_cycles": LOOP_SETTLING_CYCLES, "cpu_s": cpu + sense_cpu})
    return figures


def loop_figures(path):
    """Figures of a loop raw file."""
    return measure_loop(bridge.pick_vectors(read_raw(path), LOOP_VECTORS))


def hard_edge(turn_offs, turn_ons, edge):
    """Whether the incoming gate turned on before the switch node crossed mid-rail at edge.

    On a soft edge the coil current carries the node across within the dead time. On a hard edge it
    holds the node at its rail, or lets it drift too slowly, until the incoming switch pulls it over.
    """
    turn_off = last_before(turn_offs, edge)
    return bool(np.any((turn_ons > turn_off) & (turn_ons <= edge)))


def gate_edges(v):
    """Gate 50 % crossings: high side off and on, low side off and on."""
    time = v["time"]
    gate_mid = 0.5 * (v["vddh"] + v["pgnd"])
    return (crossings(time, v["gp"] - gate_mid, +1), crossings(time, v["gp"] - gate_mid, -1),
            crossings(time, v["gn"] - gate_mid, -1), crossings(time, v["gn"] - gate_mid, +1))


def trip_kinds(v, cycles):
    """Which trip of the cycles ends in the hard edge: "valley" or "peak"."""
    high_off, high_on, low_off, low_on = gate_edges(v)
    peak_hard = [hard_edge(high_off, low_on, fall) for _, fall, _ in cycles]
    valley_hard = [hard_edge(low_off, high_on, next_rise) for _, _, next_rise in cycles]
    if all(valley_hard) and not any(peak_hard):
        return "valley"
    if all(peak_hard) and not any(valley_hard):
        return "peak"
    raise MeasureError("the settled cycles do not have one hard and one soft trip each")


def reversal_times(v, cycles, hard):
    """Where the switch node turns the sense ramp round, before the pads ring.

    A soft edge reverses it as the outgoing gate turns off, a hard edge only as the incoming gate
    turns on at the end of the dead time.
    """
    high_off, high_on, low_off, low_on = gate_edges(v)
    peak = [last_before(low_on if hard == "peak" else high_off, fall) for _, fall, _ in cycles]
    valley = [last_before(high_on if hard == "valley" else low_off, next_rise)
              for _, _, next_rise in cycles]
    return {"peak": peak, "valley": valley}


def measure_loop(v):
    """Ripple, frequency and trip excess of the settled cycles of a loop run."""
    time = v["time"]
    mid = 0.5 * (v["vddh"] + v["pgnd"])

    # settled cycles
    rises, falls = switch_edges(time, v["sw"], mid)
    if len(rises) == 0:
        raise MeasureError("no switch-node edge")
    cycles = cycles_in(rises, falls, rises[0], time[-1])[LOOP_SETTLING_CYCLES:]
    if len(cycles) < LOOP_CYCLES:
        raise MeasureError(f"{len(cycles)} settled cycles, {LOOP_CYCLES} needed")
    start, stop = cycles[0][0], cycles[-1][2]

    # trip excess beyond each threshold, positive past it
    errors, delays = bridge.trip_figures(v, cycles)
    volts_per_ma = bridge.SENSE_GAIN_MV_PER_MA * 1e-3
    excess = {"peak": errors[0::2] * volts_per_ma, "valley": -errors[1::2] * volts_per_ma}
    delay = {"peak": delays[0::2] * 1e-9, "valley": delays[1::2] * 1e-9}
    hard = trip_kinds(v, cycles)
    soft = "peak" if hard == "valley" else "valley"

    # The extremum comes a fraction of a nanosecond after the switch-node edge, when the edge
    # rings the sense pads. The sense at the edge itself is given beside it.
    sense = v["sns"] - v["fb"]
    at_edge = {"peak": [], "valley": []}
    for _, fall, next_rise in cycles:
        at_edge["peak"].append(np.interp(fall, time, sense - (v["thp_s"] - v["out"])))
        at_edge["valley"].append(-np.interp(next_rise, time, sense - (v["thv_s"] - v["out"])))

    # the sense where the switch node reverses it
    reversal = reversal_times(v, cycles, hard)
    at_reversal = {
        "peak": [np.interp(t, time, sense - (v["thp_s"] - v["out"])) for t in reversal["peak"]],
        "valley": [-np.interp(t, time, sense - (v["thv_s"] - v["out"])) for t in reversal["valley"]],
    }

    # coil current ripple, each peak to the valley after it
    ripples = []
    for rise, fall, next_rise in cycles:
        _, peak = extremum(time, v["i_coil"], rise, fall + 0.5 * (next_rise - fall), "max")
        _, valley = extremum(time, v["i_coil"], 0.5 * (rise + fall),
                             next_rise + 0.5 * (next_rise - fall), "min")
        ripples.append(peak - valley)

    # dead times of the same cycles: "fall" ends at the low side's turn-on, after a peak trip
    dead = bridge.dead_times(v, start, stop)
    dead_after = {"peak": [value for kind, value in dead if kind == "fall"],
                  "valley": [value for kind, value in dead if kind == "rise"]}
    if not dead_after["peak"] or not dead_after["valley"]:
        raise MeasureError("dead time missing on one edge")

    return {
        "ripple_a": float(np.mean(ripples)),
        "fsw_hz": float(len(cycles) / (stop - start)),
        "excess_hard_v": float(np.mean(excess[hard])),
        "excess_soft_v": float(np.mean(excess[soft])),
        "excess_hard_max_v": float(np.max(excess[hard])),
        "excess_soft_max_v": float(np.max(excess[soft])),
        "excess_hard_at_edge_v": float(np.mean(at_edge[hard])),
        "excess_soft_at_edge_v": float(np.mean(at_edge[soft])),
        "excess_hard_at_reversal_v": float(np.mean(at_reversal[hard])),
        "excess_soft_at_reversal_v": float(np.mean(at_reversal[soft])),
        "sense_to_switch_hard_s": float(np.mean(delay[hard])),
        "sense_to_switch_soft_s": float(np.mean(delay[soft])),
        "dead_hard_s": float(np.mean(dead_after[hard])) * 1e-9,
        "dead_soft_s": float(np.mean(dead_after[soft])) * 1e-9,
        "coil_mean_a": float(interval_mean(time, v["i_coil"], start, stop)),
        "out_drift_v": float(np.interp(stop, time, v["out"]) - np.interp(start, time, v["out"])),
        "settled_cycles": len(cycles),
    }


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = parameter_runs(directory)
        figures.update(loop_run(directory))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
