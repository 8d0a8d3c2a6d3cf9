# Sequencer cocotb bench runner

import json
import os
import sys
from pathlib import Path

from hopbridge.runcost import command_cpu_s, print_cost

ROOT = Path(__file__).resolve().parents[2]


class BenchError(Exception):
    pass


def read_tally(lines):
    try:
        records = [json.loads(line) for line in lines if line.strip()]
        return [(record["test"], int(record["checks"]), int(record["failures"])) for record in records]
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"unreadable tally: {error}") from error


def count_failures(tests, crashed, records):
    """Sum the failed checks of every cocotb test, or raise BenchError if a test did not finish."""
    if tests == 0:
        raise BenchError("no cocotb test ran")
    if crashed:
        raise BenchError(f"{crashed} of {tests} cocotb tests stopped on an error")
    if len(records) != tests:
        raise BenchError(f"{len(records)} tallies for {tests} cocotb tests")
    for name, checks, failures in records:
        if checks <= 0 or failures < 0:
            raise BenchError(f"{name} tallied {checks} checks and {failures} failures")
    return sum(failures for _, _, failures in records)


def main():
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    build = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")).resolve() / "seq_bench"
    build.mkdir(parents=True, exist_ok=True)
    tally = build / "tally.jsonl"
    tally.unlink(missing_ok=True)

    # compile the sequencer
    print("seq_bench: compiling rtl/hb_sequencer.sv with iverilog", flush=True)
    runner = get_runner("icarus")
    runner.build(sources=[ROOT / "rtl" / "hb_sequencer.sv"], hdl_toplevel="hb_sequencer",
                 build_dir=build, always=True, timescale=("1ns", "1ps"), log_file=build / "build.log")

    # run the cocotb tests
    print(f"seq_bench: running the cocotb tests, log in {build / 'sim.log'}", flush=True)
    results = runner.test(test_module="tests.sequencer.sequencer_bench", hdl_toplevel="hb_sequencer",
                          build_dir=build, extra_env={"SEQ_BENCH_TALLY": str(tally)},
                          log_file=build / "sim.log", seed=1)
    tests, crashed = get_results(results)
    try:
        records = read_tally(tally.read_text().splitlines() if tally.exists() else [])
        for name, checks, failures in records:
            print(f"seq_bench: {name}, {checks} checks, {failures} failed")
        failures = count_failures(tests, crashed, records)
    except BenchError as error:
        print(f"seq_bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")

    # report the cost, in CPU time only because a logic simulation has no time points
    print_cost(command_cpu_s())
    return 0


if __name__ == "__main__":
    sys.exit(main())
