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
from hopbridge.model import COUPLE, OUT, STATES, Loop, Parameters, Stimulus
from hopbridge.rawfile import read_raw
from hopbridge.runcost import read_cost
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
    "ontime": ("max_on_hs_s", "max_on_ls_s"),
    "range": ("cm_range_high_v", "cm_range_low_v"),
}
# decks kept outside the model's folder: the comp bench's own deck searches the input range
DECK_FILES = {"range": ROOT / "benches" / "comp.sp"}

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
LOOP_IDLE_CYCLES = 2
LOOP_CYCLES = 2
LOOP_RELEASE_S = 1.0e-6
LOOP_OUTPUT_F = 1e-6
# The transistor loop runs up to about 1 % of a period a cycle ahead of or behind the model that
# times it, so it ends this share of its length and of one period after the model's last edge.
LOOP_TIME_MARGIN = 0.03
LOOP_PERIOD_MARGIN = 0.25

# mismatch samples of the comparator's schematic core, seeds 1 to OFFSET_SAMPLES
# Fourteen samples hold the sigma's standard error near 20 % (1 / sqrt(2 (n - 1))). At typical
# their sigma is 0.831 mV against 0.841 mV from the offset bench's thirty, whose first fourteen
# samples these are.
OFFSET_SAMPLES = 14
MISMATCH_LIBRARY = re.compile(r"^(\.lib\s+\S*corner(MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+)\s*$",
                              re.IGNORECASE | re.MULTILINE)
SEED = re.compile(r"\bseed\s*=\s*\d+", re.IGNORECASE)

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


# accepted time points of every deck that this process has run
DECK_POINTS = []


def run_deck(directory, name, header, netlist, params=None, replace=None, stem=None):
    """Write and run one deck; return its log and the CPU seconds it took."""
    body = DECK_FILES.get(name, DECKS / f"{name}.sp").read_text()
    for old, new in (replace or {}).items():
        body = body.replace(old, new)
    stem = stem or name
    deck = Path(directory) / f"{stem}.sp"
    deck.write_text(compose_deck(body, header, netlist, params))
    print(f"running {stem}", flush=True)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = result.stdout + "\n" + result.stderr
    (Path(directory) / f"{stem}.log").write_text(text)
    check_log(stem, result.returncode, text)
    _, points = read_cost(text)
    DECK_POINTS.append(points)
    print(f"{stem} took {cpu:.1f} s for {points} points", flush=True)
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

    # offset sigma over mismatch samples
    offsets, cpu = offset_samples(directory, header, netlist)
    figures["comp_offset_sigma_v"] = offset_sigma(offsets)
    figures["offset_samples"] = len(offsets)
    total += cpu

    figures["vdd"] = header_vdd(header)
    figures["parameter_cpu_s"] = total
    return figures


def mismatch_header(text, seed):
    """A corner header with the kit's mismatch sections in place of its nominal ones, and a seed."""
    kinds = set()

    def to_mismatch(match):
        if match.group(3).lower().endswith("_mismatch"):
            raise CornerRunError(f"the header already draws mismatch: {match.group(0).strip()}")
        kinds.add(match.group(2).lower())
        return f"{match.group(1)}{match.group(3)}_mismatch"

    text = MISMATCH_LIBRARY.sub(to_mismatch, text)
    if "moshv" not in kinds:
        raise CornerRunError("the header has no hv MOS library to draw mismatch from")
    text, seeds = SEED.subn(f"seed={seed}", text)
    if seeds != 1:
        raise CornerRunError(f"the header sets the seed {seeds} times, not once")
    return text


def offset_samples(directory, header=None, netlist=None, samples=OFFSET_SAMPLES):
    """Offsets in V of the comparator's schematic core over mismatch samples, and their CPU seconds."""
    header, netlist = corner_files(header, netlist)
    nominal = Path(header).read_text()
    offsets = []
    total = 0.0
    for seed in range(1, samples + 1):
        sample_header = Path(directory) / f"mismatch_{seed}.spice"
        sample_header.write_text(mismatch_header(nominal, seed))
        text, cpu = run_deck(directory, "mismatch", sample_header, netlist, stem=f"mismatch_{seed}")
        offsets.append(parse_figures(text, ("mismatch_offset_v",))["mismatch_offset_v"])
        total += cpu
    return offsets, total


def offset_sigma(offsets):
    """Sample standard deviation of the offsets, as the sign-off takes it over its samples."""
    if len(offsets) < 2:
        raise CornerRunError(f"{len(offsets)} offset samples, at least two needed")
    return float(np.std(offsets, ddof=1))


def output_start(band_top, band_bottom, duration):
    """Output's start against VDDH/2: half the drift that the band's mean current gives a run.

    Until the 32 Ohm load takes it over, the coil's mean current charges the 1 uF output alone.
    Without this the output ends 0.44 V high at slow_cold, outside the comparators' common-mode
    range.
    """
    mean_current = 0.5 * (band_top + band_bottom) / bridge.SENSE_GAIN_MV_PER_MA    # mV/mA is V/A
    return -0.5 * mean_current * duration / LOOP_OUTPUT_F


def model_loop(parameters, idle, offcentre, step, duration, out_start):
    """The model on the loop's stimulus, from rest at release, without noise.

    Times are from release. The output starts out_start from VDDH/2, and the thresholds step from
    the idle band to the off-centre band at step.
    """
    state = np.zeros(STATES)
    state[OUT] = state[COUPLE] = parameters.vdd / 2 + out_start
    stimulus = Stimulus(duration=duration, band_top=idle[0], band_bottom=idle[1], step_time=step,
                        step_top=offcentre[0], step_bottom=offcentre[1], noise=False)
    return Loop(parameters, stimulus).run(state=state)


def loop_plan(parameters, idle, offcentre):
    """Step, end and output start of the transistor loop, from the model at the corner.

    The step falls halfway through the low-side interval after the idle cycles, where the coil
    current lies below the off-centre valley, so the valley trips at once and the first off-centre
    cycle starts. A transistor loop up to a quarter period ahead of or behind the model still meets
    the same cycles. The times are from release.
    """
    tau = parameters.sense_r_ohm * parameters.sense_c_f
    slope = 0.5 * parameters.vdd / tau
    period = 2 * max(idle[0] - idle[1], offcentre[0] - offcentre[1]) / slope
    duration = 3 * (LOOP_IDLE_CYCLES + LOOP_CYCLES + 2) * period
    out_start = 0.0

    # The output's start depends on the off-centre stretch's length and changes the slopes a little,
    # so the plan is made twice.
    for _ in range(2):
        run = model_loop(parameters, idle, offcentre, math.inf, duration, out_start)
        last = run.cycles(0, LOOP_IDLE_CYCLES).trips[-1]
        after = [trip for trip in run.trips if trip.time > last.time]
        if len(after) < 2:
            raise CornerRunError("the model has no low-side interval after the idle cycles")
        step = 0.5 * (after[0].time + after[1].time)

        run = model_loop(parameters, idle, offcentre, step, duration, out_start)
        cycles = run.cycles(0, LOOP_CYCLES, after=step).trips
        end = cycles[-1].time
        cycle = (end - cycles[0].time) / (LOOP_CYCLES - 0.5)
        stop = end * (1 + LOOP_TIME_MARGIN) + LOOP_PERIOD_MARGIN * cycle
        out_start = output_start(offcentre[0], offcentre[1], stop - step)
    return {"step_s": float(step), "stop_s": float(stop), "out_start_v": float(out_start)}


def loop_run(directory, parameters, idle=(0.03, -0.03), offcentre=(0.07, 0.01), header=None,
             netlist=None):
    """The short transistor loop at the corner and its figures, in SI units."""
    header, netlist = corner_files(header, netlist)
    plan = loop_plan(parameters, idle, offcentre)
    step, stop = LOOP_RELEASE_S + plan["step_s"], LOOP_RELEASE_S + plan["stop_s"]
    params = {"idle_top": f"{idle[0]:.6g}", "idle_bottom": f"{idle[1]:.6g}",
              "band_top": f"{offcentre[0]:.6g}", "band_bottom": f"{offcentre[1]:.6g}",
              "t_release": f"{LOOP_RELEASE_S:.6g}", "t_step": f"{step:.6g}", "t_stop": f"{stop:.6g}",
              "out_start": f"{plan['out_start_v']:.6g}"}
    raw_path = Path(directory) / "loop.raw"
    if raw_path.exists():
        raw_path.unlink()
    text, cpu = run_deck(directory, "loop", header, netlist, params=params)

    figures = loop_figures(raw_path, float(params["t_step"]))
    figures.update({"vdd": header_vdd(header), "idle_band": list(idle), "offcentre_band": list(offcentre),
                    "release_s": LOOP_RELEASE_S, "step_s": float(params["t_step"]),
                    "loop_stop_s": float(params["t_stop"]), "out_start_v": float(params["out_start"]),
                    "cpu_s": cpu, "points": read_cost(text)[1]})
    return figures


def loop_figures(path, step):
    """Figures of a loop raw file, the idle band before the step and the off-centre band after it."""
    return measure_loop(bridge.pick_vectors(read_raw(path), LOOP_VECTORS), step)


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
    """The gate edges that end each trip: the outgoing gate's turn-off on a soft edge, and on a hard
    edge the incoming gate's turn-on at the end of the dead time, where the switch node turns the
    sense ramp round. On a soft edge the node turns it a little later, once the switch is off, and
    the sense at the node's own edge is read beside it.
    """
    high_off, high_on, low_off, low_on = gate_edges(v)
    peak = [last_before(low_on if hard == "peak" else high_off, fall) for _, fall, _ in cycles]
    valley = [last_before(high_on if hard == "valley" else low_off, next_rise)
              for _, _, next_rise in cycles]
    return {"peak": peak, "valley": valley}


def measure_loop(v, step):
    """Ripple of the idle cycles before the step, and ripple, frequency and trip excess of the
    off-centre cycles after it."""
    time = v["time"]
    mid = 0.5 * (v["vddh"] + v["pgnd"])

    # cycles of each band, the off-centre ones from the first edge after the step
    rises, falls = switch_edges(time, v["sw"], mid)
    if len(rises) == 0:
        raise MeasureError("no switch-node edge")
    idle = cycles_in(rises, falls, rises[0], step)
    if len(idle) < LOOP_IDLE_CYCLES:
        raise MeasureError(f"{len(idle)} idle cycles before the step, {LOOP_IDLE_CYCLES} needed")
    later = rises[rises > step]
    if len(later) == 0:
        raise MeasureError("no switch-node edge after the step")
    offcentre = cycles_in(rises, falls, later[0], time[-1])
    if len(offcentre) < LOOP_CYCLES:
        raise MeasureError(f"{len(offcentre)} off-centre cycles, {LOOP_CYCLES} needed")
    idle, offcentre = idle[:LOOP_IDLE_CYCLES], offcentre[:LOOP_CYCLES]
    return {"idle": {"ripple_a": ripple(v, idle), "fsw_hz": frequency(idle), "cycles": len(idle)},
            "offcentre": measure_band(v, offcentre)}


def ripple(v, cycles):
    """Mean coil current ripple, each peak to the valley after it."""
    time = v["time"]
    ripples = []
    for rise, fall, next_rise in cycles:
        _, peak = extremum(time, v["i_coil"], rise, fall + 0.5 * (next_rise - fall), "max")
        _, valley = extremum(time, v["i_coil"], 0.5 * (rise + fall),
                                    next_rise + 0.5 * (next_rise - fall), "min")
        ripples.append(peak - valley)
    return float(np.mean(ripples))


def frequency(cycles):
    return float(len(cycles) / (cycles[-1][2] - cycles[0][0]))


def measure_band(v, cycles):
    """Ripple, frequency and trip excess of cycles with one hard and one soft trip each."""
    time = v["time"]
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

    # dead times of the same cycles: "fall" ends at the low side's turn-on, after a peak trip
    dead = bridge.dead_times(v, start, stop)
    dead_after = {"peak": [value for kind, value in dead if kind == "fall"],
                  "valley": [value for kind, value in dead if kind == "rise"]}
    if not dead_after["peak"] or not dead_after["valley"]:
        raise MeasureError("dead time missing on one edge")

    return {
        "ripple_a": ripple(v, cycles),
        "fsw_hz": frequency(cycles),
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
        "cycles": len(cycles),
    }


def main():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = parameter_runs(directory)
        loop = loop_run(directory, Parameters.from_dict(figures))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for band in ("idle", "offcentre"):
        figures.update({f"loop_{band}_{name}": value for name, value in loop.pop(band).items()})
    figures.update({f"loop_{name}": value for name, value in loop.items() if not isinstance(value, list)})
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
