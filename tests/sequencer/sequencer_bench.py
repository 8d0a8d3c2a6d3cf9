# Sequencer cocotb bench

import json
import os
import random

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge, Timer

from tests.sequencer.reference import COMP_COUNT, DRIVE_COUNT, ENABLES, OUTPUTS, SYNC_STAGES, Sequencer

HALF_PERIOD_NS = 50
SETTLE_NS = 1
SEED = 1
LOGGED_FAILURES = 10
PIN_STATES = ((0, 0), (0, 1), (1, 0), (1, 1))


class Bench:
    def __init__(self, dut, name):
        self.dut = dut
        self.name = name
        self.model = Sequencer()
        self.pd = 1
        self.reset_n = 0
        self.checks = 0
        self.failures = 0
        self.own_edges = 0
        self.expected_edges = 0

    async def start(self):
        self.dut.clk.value = 0
        await self.drive(pd=1, reset_n=0)
        cocotb.start_soon(self.count_own_edges())

    async def count_own_edges(self):
        while True:
            await RisingEdge(self.dut.gated_clk)
            self.own_edges += 1

    def expect(self, passed, what):
        self.checks += 1
        if not passed:
            self.failures += 1
            if self.failures <= LOGGED_FAILURES:
                self.dut._log.error("%s at %d ns: %s", self.name, get_sim_time("ns"), what)

    def read(self, name):
        return str(getattr(self.dut, name).value)

    def compare(self, when):
        expected = self.model.outputs()
        wrong = [f"{name} is {self.read(name)}, not {expected[name]}"
                 for name in OUTPUTS if self.read(name) != str(expected[name])]
        if self.own_edges != self.expected_edges:
            wrong.append(f"{self.own_edges} own clock edges, not {self.expected_edges}")
        self.expect(not wrong, f"{when}: " + "; ".join(wrong))

    async def until(self, start_ps, time_ns):
        remaining = round(start_ps + time_ns * 1000 - get_sim_time("ps"))
        if remaining > 0:
            await Timer(remaining, unit="ps")

    async def drive(self, pd=None, reset_n=None):
        self.pd = self.pd if pd is None else pd
        self.reset_n = self.reset_n if reset_n is None else reset_n
        self.dut.pd.value = self.pd
        self.dut.reset_n.value = self.reset_n
        self.model.set_inputs(self.pd, self.reset_n)
        await Timer(SETTLE_NS, unit="ns")
        self.compare(f"after pd {self.pd}, reset_n {self.reset_n}")

    async def wait(self, time_ns):
        await Timer(time_ns, unit="ns")
        self.compare("with the clock stopped")

    async def half(self, changes=()):
        """Toggle the pad clock and hold it for half a period, setting pins at (offset_ns, pins) on the way.

        Offsets stay clear of both clock edges, so the model never has to order a pin change
        against an edge.
        """
        start = get_sim_time("ps")
        rising = self.read("clk") == "0"
        self.dut.clk.value = int(rising)
        if rising:
            if self.model.edge():
                self.expected_edges += 1
            await Timer(SETTLE_NS, unit="ns")
            self.compare("after a clock edge")
        for offset, pins in changes:
            assert SETTLE_NS < offset < HALF_PERIOD_NS - SETTLE_NS
            await self.until(start, offset)
            await self.drive(**pins)
        await self.until(start, HALF_PERIOD_NS)
        return rising

    async def clock(self, cycles):
        rises = 0
        while rises < cycles:
            rises += await self.half()
        if self.read("clk") == "1":
            await self.half()

    async def wake_timing(self):
        """Clock a released sequencer until awake and hold each enable's first edge to its count."""
        first = {}
        rises = 0
        while rises < SYNC_STAGES + DRIVE_COUNT + 10:
            if await self.half():
                rises += 1
                for name in ENABLES + ("ready",):
                    if name not in first and self.read(name) == "1":
                        first[name] = rises
        bias = SYNC_STAGES + 1
        self.expect(first.get("bias_en") == bias, f"bias_en rose at edge {first.get('bias_en')}, not {bias}")
        for name, count in (("comp_en", COMP_COUNT), ("drv_en", DRIVE_COUNT), ("pd_n", DRIVE_COUNT),
                            ("ready", DRIVE_COUNT)):
            self.expect(first.get(name) == bias + count,
                        f"{name} rose at edge {first.get(name)}, not {bias + count}")
        period_us = 2 * HALF_PERIOD_NS / 1000
        comp_us = round((first.get("comp_en", 0) - first.get("bias_en", 0)) * period_us, 3)
        drive_us = round((first.get("drv_en", 0) - first.get("bias_en", 0)) * period_us, 3)
        self.expect(comp_us == 3.0, f"comparators {comp_us} us after the bias, not 3.0 us")
        self.expect(drive_us == 5.0, f"drivers {drive_us} us after the bias, not 5.0 us")

    async def hold_awake(self, cycles):
        edges = self.own_edges
        await self.clock(cycles)
        self.expect(self.own_edges == edges, f"{self.own_edges - edges} own clock edges while awake")
        self.expect(self.read("clk_run") == "0", "clk_run high while awake")
        self.expect(self.read("ready") == "1", "ready low while awake")

    def finish(self):
        self.expect(self.checks > 0, "no checks ran")
        self.dut._log.info("%s: %d checks, %d failed", self.name, self.checks, self.failures)
        record = {"test": self.name, "checks": self.checks, "failures": self.failures}
        with open(os.environ["SEQ_BENCH_TALLY"], "a") as tally:
            tally.write(json.dumps(record) + "\n")


@cocotb.test()
async def wake_order(dut):
    bench = Bench(dut, "wake_order")
    await bench.start()
    await bench.clock(3)

    # release in the low phase, reset_n last
    await bench.half()
    await bench.half(((10, {"pd": 0}), (30, {"reset_n": 1})))
    await bench.wake_timing()
    await bench.hold_awake(40)

    # release in the high phase, pd last
    await bench.half(((10, {"reset_n": 0}), (30, {"pd": 1})))
    await bench.clock(2)
    await bench.half(((10, {"reset_n": 1}), (30, {"pd": 0})))
    await bench.wake_timing()
    await bench.hold_awake(40)
    bench.finish()


@cocotb.test()
async def clear_without_clock(dut):
    bench = Bench(dut, "clear_without_clock")
    await bench.start()
    for cleared in ({"pd": 1}, {"reset_n": 0}, {"pd": 1, "reset_n": 0}):
        for cycles in (1, 2, 3, 10, 33, 34, 52, 53, 70):
            for clock_high in (False, True):
                await bench.drive(pd=0, reset_n=1)
                await bench.clock(cycles)

                # stop the clock, then clear and release between edges
                if clock_high:
                    await bench.half()
                await bench.wait(130)
                await bench.drive(**cleared)
                await bench.wait(400)
                await bench.drive(pd=0, reset_n=1)
                await bench.wait(250)

                # wake from zero
                await bench.wake_timing()
                await bench.drive(pd=1, reset_n=0)
    bench.finish()


@cocotb.test()
async def pulse_mid_count(dut):
    bench = Bench(dut, "pulse_mid_count")
    await bench.start()
    for cleared, released in (({"pd": 1}, {"pd": 0}), ({"reset_n": 0}, {"reset_n": 1})):
        for cycles in (1, 2, 3, 5, 30, 31, 49, 50, 51, 60):
            for halves in (0, 1, 2, 7):
                await bench.drive(pd=0, reset_n=1)
                await bench.clock(cycles)

                # pulse with the pad clock running
                if halves == 0:
                    await bench.half(((12, cleared), (31, released)))
                else:
                    await bench.half(((23, cleared),))
                    for _ in range(halves - 1):
                        await bench.half()
                    await bench.half(((17, released),))

                # then wake from zero
                await bench.wake_timing()
                await bench.drive(pd=1, reset_n=0)
    bench.finish()


@cocotb.test()
async def random_pins(dut):
    bench = Bench(dut, "random_pins")
    rng = random.Random(SEED)
    await bench.start()
    wakes = 0
    for _ in range(20000):
        # pick new pins now and then, more often while cleared
        state = (bench.pd, bench.reset_n)
        chance = 0.02 if state == (0, 1) else 0.3
        pins = {}
        if rng.random() < chance:
            pd, reset_n = rng.choice([other for other in PIN_STATES if other != state])
            pins = {"pd": pd, "reset_n": reset_n}

        # stop the clock now and then, or change the pins between edges
        if pins and rng.random() < 0.1:
            await bench.wait(rng.randint(5, 900))
            await bench.drive(**pins)
            await bench.wait(rng.randint(5, 900))
        else:
            awake = bench.model.awake
            changes = ((rng.randint(3, HALF_PERIOD_NS - 8), pins),) if pins else ()
            await bench.half(changes)
            wakes += bench.model.awake and not awake
    bench.expect(wakes > 0, "no wake-up completed")
    dut._log.info("random_pins: %d completed wake-ups", wakes)
    bench.finish()
