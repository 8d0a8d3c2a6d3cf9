"""Reader for ngspice binary raw files."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from hopbridge.runcost import print_log_cost


class RawFileError(ValueError):
    pass


def read_raw(path):
    """Return a dict of vector name to array from a real, binary ngspice raw file."""
    with open(path, "rb") as handle:
        data = handle.read()

    # split the header from the values
    split = data.find(b"Binary:\n")
    if split < 0:
        raise RawFileError(f"{path}: no Binary: section")
    header = data[:split].decode("ascii", errors="replace").splitlines()
    body = data[split + len(b"Binary:\n"):]

    # read the variable table
    count_vars = count_points = None
    names = []
    flags = ""
    in_vars = False
    for line in header:
        if line.startswith("Flags:"):
            flags = line.split(":", 1)[1].strip()
        elif line.startswith("No. Variables:"):
            count_vars = int(line.split(":", 1)[1])
        elif line.startswith("No. Points:"):
            count_points = int(line.split(":", 1)[1])
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line[:1] in ("\t", " "):
            fields = line.split()
            if len(fields) < 3:
                raise RawFileError(f"{path}: garbled variable line {line!r}")
            names.append(fields[1].lower())
    if count_vars is None or count_points is None or len(names) != count_vars:
        raise RawFileError(f"{path}: no consistent variable table")
    if "complex" in flags:
        raise RawFileError(f"{path}: complex data")

    # read the values
    expected = count_vars * count_points * 8
    if len(body) != expected:
        raise RawFileError(f"{path}: {len(body)} bytes of values, {expected} expected")
    values = np.frombuffer(body, dtype="<f8").reshape(count_points, count_vars)
    if not np.all(np.isfinite(values)):
        raise RawFileError(f"{path}: values that are not finite")
    return {name: values[:, index].copy() for index, name in enumerate(names)}


def write_raw(path, vectors):
    """Write a dict of equal-length arrays as a binary raw file, time first (for test waveforms)."""
    names = list(vectors)
    count = len(vectors[names[0]])
    lines = ["Title: hopbridge", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if index == 0 else ("current" if name.startswith("i(") or "#branch" in name else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    table = np.column_stack([np.asarray(vectors[name], dtype="<f8") for name in names])
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode("ascii"))
        handle.write(table.astype("<f8").tobytes())


def run_path(argument, default_name):
    """The raw file named on the command line, or the default one in $SIGNOFF_DIR."""
    return argument or os.path.join(os.environ.get("SIGNOFF_DIR", "."), default_name)


def print_figures(path, compute):
    """Print every figure that compute makes of the raw file as "name = value"; 1 if it can't.

    The cost of the run follows, from the run.log beside the raw file.
    """
    print(f"reading {path}", flush=True)
    try:
        figures = compute(read_raw(path))
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return print_log_cost(Path(path).parent)


def measure_main(description, default_name, compute, argv=None):
    """Command line of a post script that takes one raw file and prints its figures."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("raw", nargs="?", help=f"raw file (default: {default_name} in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    return print_figures(run_path(args.raw, default_name), compute)
