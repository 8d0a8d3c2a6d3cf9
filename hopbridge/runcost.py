"""Simulation cost of a run"""

import argparse
import math
import os
import re
import resource
import sys
from pathlib import Path

# lines that `rusage time` and `rusage accept` print
TIME_LINE = re.compile(r"^Total analysis time \(seconds\) = (.*)$", re.MULTILINE)
POINTS_LINE = re.compile(r"^Accepted timepoints = (.*)$", re.MULTILINE)

# one bash `times` field, such as 1m2.345s
SHELL_TIME = re.compile(r"(\d+)m(\d+(?:\.\d+)?)s")


class RunCostError(ValueError):
    pass


def read_cost(text):
    """CPU seconds and accepted time points that ngspice printed in a run's log.

    ngspice counts both over every analysis of the run, so where a deck prints them more than once
    the last line holds the whole run.
    """
    cost = []
    for label, pattern in (("analysis time", TIME_LINE), ("accepted timepoints", POINTS_LINE)):
        found = pattern.findall(text)
        if not found:
            raise RunCostError(f"no {label} line (the deck needs `rusage time` and `rusage accept`)")
        cost.append(found[-1].strip())

    # check both numbers
    try:
        cpu_s = float(cost[0])
    except ValueError:
        raise RunCostError(f"analysis time {cost[0]!r} is not a number") from None
    if not math.isfinite(cpu_s) or cpu_s < 0:
        raise RunCostError(f"analysis time {cost[0]!r} is not a time")
    if not cost[1].isdigit():
        raise RunCostError(f"accepted timepoints {cost[1]!r} is not a count")
    return cpu_s, int(cost[1])


def log_cost(folder):
    """CPU seconds and points of the run whose run.log is in folder."""
    path = Path(folder) / "run.log"
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise RunCostError(f"{path}: {error.strerror}") from None
    try:
        return read_cost(text)
    except RunCostError as error:
        raise RunCostError(f"{path}: {error}") from None


def shell_cpu_s(text):
    """CPU seconds of a shell and its children, from the two lines that bash's `times` prints."""
    lines = [line.split() for line in text.strip().splitlines()]
    if len(lines) != 2 or any(len(fields) != 2 for fields in lines):
        raise RunCostError(f"not the output of bash's times: {text.strip()!r}")
    total = 0.0
    for field in (field for fields in lines for field in fields):
        match = SHELL_TIME.fullmatch(field)
        if not match:
            raise RunCostError(f"garbled time {field!r} in the output of bash's times")
        total += 60 * int(match.group(1)) + float(match.group(2))
    return total


def command_cpu_s():
    """CPU seconds of this process and of every child that it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def print_cost(cpu_s, points=None):
    print(f"cpu_s = {cpu_s:.6g}")
    if points is not None:
        print(f"points = {points}")


def print_log_cost(folder):
    """Print the cost of the run in folder; 1 if its log does not give it."""
    try:
        cpu_s, points = log_cost(folder)
    except RunCostError as error:
        print(f"runcost: error: {error}", file=sys.stderr)
        return 1
    print_cost(cpu_s, points)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the CPU time and accepted points of an ngspice run.")
    parser.add_argument("folder", nargs="?", help="run folder holding run.log (default: $SIGNOFF_DIR)")
    parser.add_argument("--times", metavar="FILE", help="print cpu_s from the output of bash's times instead")
    args = parser.parse_args(argv)

    # shell bench
    if args.times:
        try:
            print_cost(shell_cpu_s(Path(args.times).read_text()))
        except (OSError, RunCostError) as error:
            print(f"runcost: error: {error}", file=sys.stderr)
            return 1
        return 0

    # ngspice run
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("runcost: error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    return print_log_cost(folder)


if __name__ == "__main__":
    sys.exit(main())
