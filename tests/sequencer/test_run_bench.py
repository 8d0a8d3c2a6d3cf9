"""Tests of the sequencer bench's tally."""

import json

import pytest

from tests.sequencer.run_bench import BenchError, count_failures, read_tally


def tally(*records):
    return read_tally([json.dumps({"test": name, "checks": checks, "failures": failures})
                       for name, checks, failures in records])


def test_sums_failures_of_every_test():
    lines = tally(("wake_order", 200, 3), ("random_pins", 5000, 4))
    assert count_failures(2, 0, lines) == 7


def test_clean_run_counts_zero():
    assert count_failures(1, 0, tally(("wake_order", 200, 0))) == 0


def test_crashed_test_fails():
    with pytest.raises(BenchError):
        count_failures(2, 1, tally(("wake_order", 200, 0)))


def test_missing_tally_fails():
    with pytest.raises(BenchError):
        count_failures(2, 0, tally(("wake_order", 200, 0)))


def test_no_tests_fails():
    with pytest.raises(BenchError):
        count_failures(0, 0, [])


def test_test_without_checks_fails():
    with pytest.raises(BenchError):
        count_failures(1, 0, tally(("wake_order", 0, 0)))


def test_garbled_tally_fails():
    with pytest.raises(BenchError):
        read_tally(["wake_order 200 0"])


def test_tally_without_failures_fails():
    with pytest.raises(BenchError):
        read_tally(['{"test": "wake_order", "checks": 200}'])
