"""Datasheet plots"""

import argparse
import csv
import io
import json
import re
import sys
from pathlib import Path

import numpy as np

from hopbridge.bridge import PD_THRESHOLD_V, pick_vectors
from hopbridge.rawfile import read_raw
from hopbridge.waveform import crossings, switch_edges

ROOT = Path(__file__).resolve().parent.parent

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
SIZE_IN = (8.0, 5.0)
DPI = 100
IDLE_CYCLES_SHOWN = 3
SPICE_SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PlotError(ValueError):
    pass


def pyplot():
    """matplotlib's pyplot on a file backend; imported here so the readers work without it."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def need(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return path


def save(figure, path):
    """Write a small palette PNG of the figure."""
    from PIL import Image

    plt = pyplot()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=32, method=Image.Quantize.FASTOCTREE)
    image.save(path, optimize=True)
    print(f"wrote {path} ({path.stat().st_size // 1024} KB)", flush=True)
    return path


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35")


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise PlotError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SPICE_SUFFIXES.get(match.group(2), 1.0)


def corner_values(values_csv, row):
    """Figures of one row at the five corners, from a run's values.csv."""
    found = {}
    with open(need(values_csv), newline="") as handle:
        for record in csv.DictReader(handle):
            if record.get("row") == row and record.get("where") in CORNERS:
                found[record["where"]] = float(record["value"])
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise PlotError(f"{values_csv}: {row} has no figure at {', '.join(missing)}")
    return [found[corner] for corner in CORNERS]


def bridge_run(run):
    raw = need(Path(run) / "spec" / "bridge" / "typical" / "bridge.raw")
    print(f"reading {raw}", flush=True)
    return pick_vectors(read_raw(raw))


def power_down_edges(v):
    """PD release and entry of the bridge run."""
    falls = crossings(v["time"], v["pd"] - PD_THRESHOLD_V, -1)
    rises = crossings(v["time"], v["pd"] - PD_THRESHOLD_V, +1)
    if len(falls) == 0:
        raise PlotError("PD never falls in the bridge run")
    rises = rises[rises > falls[0]]
    if len(rises) == 0:
        raise PlotError("PD never rises again in the bridge run")
    return falls[0], rises[0]


def plot_idle(args, v=None):
    """Switch node, coil current and sense voltage over the last idle cycles at typical."""
    v = v if v is not None else bridge_run(args.run)
    time = v["time"]
    mid = 0.5 * (v["vddh"] + v["pgnd"])
    release, entry = power_down_edges(v)
    rises, _ = switch_edges(time, v["sw"], mid)
    rises = rises[(rises > release) & (rises < entry)]
    if len(rises) < IDLE_CYCLES_SHOWN + 1:
        raise PlotError(f"{len(rises)} switch-node cycles before power-down entry")
    start, stop = rises[-IDLE_CYCLES_SHOWN - 1], rises[-1]
    margin = 0.1 * (stop - start)
    keep = (time >= start - margin) & (time <= stop + margin)
    micro = time[keep] * 1e6

    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE_IN, sharex=True, height_ratios=(1, 2))
    top.plot(micro, v["sw"][keep], color="tab:blue", linewidth=0.8)
    top.set_ylabel("SW (V)")
    fb = v["fb"][keep]
    bottom.plot(micro, (v["vthp"][keep] - fb) * 1e3, color="tab:red", linewidth=0.6, label="VTHP - FB (mV)")
    bottom.plot(micro, (v["vthv"][keep] - fb) * 1e3, color="tab:green", linewidth=0.6, label="VTHV - FB (mV)")
    bottom.plot(micro, v["i_coil"][keep] * 1e3, color="0.75", linewidth=3.0, label="coil current (mA)")
    bottom.plot(micro, (v["sns"][keep] - fb) * 1e3, color="tab:blue", linewidth=0.9, label="SNS - FB (mV)")
    bottom.set_ylabel("mA, mV")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=7, ncol=2)
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.suptitle("Idle switching at typical, transistors with the comparator extracted", fontsize=10)
    footer(figure, f"bridge bench, {args.name}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, args.out / "idle_switching.png")


def plot_wake(args, v=None):
    """PD, the drivers' enable and the switch node from power-down release to the first cycles."""
    v = v if v is not None else bridge_run(args.run)
    time = v["time"]
    mid = 0.5 * (v["vddh"] + v["pgnd"])
    release, entry = power_down_edges(v)
    rises, _ = switch_edges(time, v["sw"], mid)
    rises = rises[rises > release]
    if len(rises) == 0:
        raise PlotError("no switch-node edge after PD release")
    start, stop = release - 1e-6, rises[0] + 1.5e-6
    keep = (time >= start) & (time <= stop)
    micro = time[keep] * 1e6

    plt = pyplot()
    figure, axes = plt.subplots(3, 1, figsize=SIZE_IN, sharex=True)
    for axis, name, label in zip(axes, ("pd", "drv_en", "sw"), ("PD (V)", "drv_en_h (V)", "SW (V)")):
        axis.plot(micro, v[name][keep], color="tab:blue", linewidth=0.8)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.axvline(release * 1e6, color="0.5", linewidth=0.6, linestyle=":")
        axis.axvline(rises[0] * 1e6, color="tab:red", linewidth=0.6, linestyle=":")
    wake = (rises[0] - release) * 1e6
    axes[0].annotate(f"wake-up {wake:.2f} us", xy=(rises[0] * 1e6, 0.6), xytext=(-90, 0),
                     textcoords="offset points", fontsize=8, color="tab:red")
    axes[-1].set_xlabel("time (us)")
    figure.suptitle("Wake-up at typical, transistors with the comparator extracted", fontsize=10)
    footer(figure, f"bridge bench, {args.name}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, args.out / "wake_up.png")


def plot_corners(args):
    """Trip error and sense-to-switch delay at the five corners."""
    values_csv = Path(args.run) / "spec" / "values.csv"
    trip = corner_values(values_csv, "trip_accuracy")
    delay = corner_values(values_csv, "sense_to_switch_delay")

    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE_IN)
    places = np.arange(len(CORNERS))
    for axis, values, limit, label in ((left, trip, 8.0, "trip error (mA)"),
                                       (right, delay, 25.0, "sense to switch (ns)")):
        axis.bar(places, values, color="tab:blue", width=0.6)
        axis.axhline(limit, color="tab:red", linewidth=1.0, linestyle="--")
        axis.text(len(CORNERS) - 0.5, limit, "limit", color="tab:red", fontsize=8, ha="right", va="bottom")
        for place, value in zip(places, values):
            axis.text(place, value, f"{value:.2f}", ha="center", va="bottom", fontsize=8)
        axis.set_xticks(places, [corner.replace("_", "\n") for corner in CORNERS], fontsize=8)
        axis.set_ylabel(label)
        axis.set_ylim(0, 1.15 * limit)
        axis.grid(True, axis="y", linewidth=0.3)
    figure.suptitle("Worst of 24 idle trips at each corner, transistors with the comparator extracted",
                    fontsize=10)
    footer(figure, f"bridge bench, {args.name}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, args.out / "trip_corners.png")


def deck_parameter(deck, name):
    """Last value that a deck gives a parameter, or None."""
    values = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)", deck, flags=re.MULTILINE | re.IGNORECASE)
    return spice_number(values[-1]) if values else None


def overdrive_delays(folder):
    """Overdrive in V and step delays in ns (rising, falling) of each run of make overdrive."""
    points = []
    for run in sorted(Path(folder).glob("spec/comp/typical*overdrive_*")):
        deck = need(run / "run.sp").read_text()
        overdrive = deck_parameter(deck, "overdrive")
        if overdrive is None:
            raise PlotError(f"{run}: the deck sets no overdrive")

        # keep the runs at the centre of the common mode
        if deck_parameter(deck, "cm_shift") not in (None, 0.0):
            continue
        log = need(run / "run.log").read_text()
        delays = []
        for name in ("step_rise_s", "step_fall_s"):
            match = re.search(rf"^{name}\s*=\s*(\S+)", log, flags=re.MULTILINE)
            if not match:
                raise PlotError(f"{run}: no {name} in run.log")
            delays.append(float(match.group(1)) * 1e9)
        points.append((overdrive, *delays))
    if len(points) < 2:
        raise PlotError(f"{folder}: {len(points)} runs of the comparator bench at centred common mode")
    return sorted(points)


def plot_overdrive(args):
    """Comparator delay against the overdrive of its input step."""
    if not args.overdrive_name:
        raise PlotError("the overdrive runs have no name (OVERDRIVE_NAME)")
    points = np.array(overdrive_delays(args.overdrive))
    millivolts = points[:, 0] * 1e3

    plt = pyplot()
    figure, axis = plt.subplots(figsize=SIZE_IN)
    axis.semilogx(millivolts, points[:, 1], "o-", color="tab:blue", markersize=4, label="output rising")
    axis.semilogx(millivolts, points[:, 2], "s-", color="tab:green", markersize=4, label="output falling")
    axis.plot([10], [15], "v", color="tab:red", markersize=7, label="limit at 10 mV (15 ns)")
    axis.set_xticks(millivolts, [f"{value:g}" for value in millivolts])
    axis.set_xlabel("overdrive (mV)")
    axis.set_ylabel("delay (ns)")
    axis.set_ylim(bottom=0)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    figure.suptitle("Comparator delay against step overdrive at typical, extracted layout", fontsize=10)
    footer(figure, f"comp bench, {args.overdrive_name}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, args.out / "comparator_overdrive.png")


def model_audio(run):
    path = need(Path(run) / "spec" / "model" / "typical" / "model_audio.npz")
    print(f"reading {path}", flush=True)
    arrays = {}
    with np.load(path) as data:
        for kind in ("thd", "noise", "psrr"):
            for axis in ("frequency_hz", "amplitude_v"):
                name = f"{kind}_{axis}"
                if name not in data:
                    raise PlotError(f"{path}: no array {name}")
                arrays[name] = np.asarray(data[name], dtype=float)
            if arrays[f"{kind}_frequency_hz"].shape != arrays[f"{kind}_amplitude_v"].shape:
                raise PlotError(f"{path}: {kind} frequency and amplitude differ in length")
    return arrays


def decibels(amplitude):
    return 20 * np.log10(np.maximum(amplitude, 1e-12))


def audio_band(frequency, amplitude):
    keep = (frequency >= 20) & (frequency <= 20e3)
    if not np.any(keep):
        raise PlotError("a model spectrum has no bin from 20 Hz to 20 kHz")
    return frequency[keep], decibels(amplitude[keep])


def plot_model_spectra(args):
    """Model output spectra: 1 kHz tone with the idle noise, and the 217 Hz square wave on VDDH."""
    arrays = model_audio(args.run)
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE_IN, sharey=True)
    left.semilogx(*audio_band(arrays["noise_frequency_hz"], arrays["noise_amplitude_v"]),
                  color="0.6", linewidth=0.7, label="idle")
    left.semilogx(*audio_band(arrays["thd_frequency_hz"], arrays["thd_amplitude_v"]),
                  color="tab:blue", linewidth=0.8, label="1 kHz, 0.2 Vrms")
    left.set_title("THD+N record", fontsize=9)
    right.semilogx(*audio_band(arrays["psrr_frequency_hz"], arrays["psrr_amplitude_v"]),
                   color="tab:blue", linewidth=0.8, label="500 mVpp, 217 Hz on VDDH")
    right.set_title("Supply rejection record", fontsize=9)
    left.set_ylabel("output at the load (dBV)")
    for axis in (left, right):
        axis.set_xlabel("frequency (Hz)")
        axis.grid(True, which="both", linewidth=0.3)
        axis.legend(fontsize=7, loc="upper right")
    figure.suptitle("Output spectra of the loop model at typical", fontsize=10)
    footer(figure, f"model bench, parameters from transistor runs, {args.name}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, args.out / "model_spectra.png")


def sweep_curve(sweeps, name, path):
    if name not in sweeps:
        raise PlotError(f"{path}: no {name}")
    points = np.asarray(sweeps[name], dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or len(points) < 2:
        raise PlotError(f"{path}: {name} is not a list of at least two [x, dB] pairs")
    return points[np.argsort(points[:, 0])]


def plot_model_sweeps(args):
    """THD+N against level and frequency, and supply rejection against frequency, from the model."""
    path = need(args.sweeps)
    print(f"reading {path}", flush=True)
    try:
        sweeps = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: {error}") from None
    corner = sweeps.get("corner")
    if not corner:
        raise PlotError(f"{path}: no corner")
    level = sweep_curve(sweeps, "thd_vs_level", path)
    frequency = sweep_curve(sweeps, "thd_vs_frequency", path)
    rejection = sweep_curve(sweeps, "rejection_vs_frequency", path)

    plt = pyplot()
    figure, axes = plt.subplots(1, 3, figsize=SIZE_IN)
    curves = ((level, "output (Vrms)", "THD+N (dB)", "THD+N at 1 kHz"),
              (frequency, "frequency (Hz)", "THD+N (dB)", "THD+N at 0.2 Vrms"),
              (rejection, "frequency (Hz)", "rejection (dB)", "Rejection of VDDH"))
    for axis, (points, xlabel, ylabel, title) in zip(axes, curves):
        axis.semilogx(points[:, 0], points[:, 1], "o-", color="tab:blue", markersize=3, linewidth=0.8)
        axis.set_xlabel(xlabel, fontsize=8)
        axis.set_ylabel(ylabel, fontsize=8)
        axis.set_title(title, fontsize=9)
        axis.tick_params(labelsize=7)
        axis.grid(True, which="both", linewidth=0.3)
    figure.suptitle(f"Loop model sweeps at {corner}", fontsize=10)
    footer(figure, f"model, {args.sweeps_name}")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    return save(figure, args.out / "model_sweeps.png")


PLOTS = {
    "idle": plot_idle,
    "wake": plot_wake,
    "corners": plot_corners,
    "overdrive": plot_overdrive,
    "model-spectra": plot_model_spectra,
    "model-sweeps": plot_model_sweeps,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the raw files and figures of signoff runs.")
    parser.add_argument("plots", nargs="*", metavar="PLOT",
                        help=f"plots to draw: {', '.join(PLOTS)} (default: all)")
    parser.add_argument("--run", required=True, help="folder of a signoff run of signoff/hopbridge.toml")
    parser.add_argument("--name", required=True, help="the run, as the plots name it")
    parser.add_argument("--overdrive", default="build/signoff/overdrive", help="folder of make overdrive")
    parser.add_argument("--overdrive-name", default="", help="the overdrive runs, as the plot names them")
    parser.add_argument("--sweeps", default="build/model/sweeps.json", help="file of make model-sweeps")
    parser.add_argument("--sweeps-name", default="make model-sweeps", help="the sweeps, as the plot names them")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    args = parser.parse_args(argv)
    args.out = Path(args.out)
    if not args.name.strip():
        parser.error("--name is empty")
    unknown = [name for name in args.plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plots: {', '.join(unknown)}")

    # draw each plot, and keep going past a failed one
    failed = []
    bridge = None
    for name in args.plots or list(PLOTS):
        print(f"plot {name}", flush=True)
        try:
            if name in ("idle", "wake"):
                bridge = bridge if bridge is not None else bridge_run(args.run)
                PLOTS[name](args, bridge)
            else:
                PLOTS[name](args)
        except (OSError, ValueError, KeyError) as error:
            print(f"error: plot {name}: {error}", file=sys.stderr, flush=True)
            failed.append(name)
    if failed:
        print(f"failed plots: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
