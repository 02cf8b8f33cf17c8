"""Self-checking cocotb bench of the sequencer, against kutpulse.sequencer_model, on Icarus.

Every change of an input is applied to the RTL and to the model, and 1 ps later every output of the RTL is
compared with the model's. Beside that comparison, three rules are checked on the RTL alone: bias_en rises only
at a rising CLK edge and falls only at a falling one, tap_en moves only at a falling edge, and bias_en never falls
while tap_en is high or within one period of tap_en falling.

test_sequences runs the named cases and then fixed-seed random sequences; test_reset starts from power-up with
PD high for three CLK cycles and counts unknown outputs; test_powerup starts from every power-up state of the
registers as 0 or 1 values and counts the wakes with MASK = 4 that do not mask exactly four rising edges before
the first pulse. Each writes its counts as JSON to $SEQUENCER_RESULT.
"""
import json
import os
import random

import cocotb
from cocotb.handle import Immediate
from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from kutpulse.sequencer_model import Sequencer

PERIOD = 50_000      # ps, 20 MHz
FIRST_EDGE = 10_000  # ps, first rising CLK edge, as in the transistor benches
SEED = 20261224
RANDOM_EPISODES = 400
OUTPUTS = ("bias_en", "tap_en", "pol_q")

# POWER-UP STATES
# Every register that PD must reset, with its width; pd_chain[0] is set by PD itself.
POWERUP_REGISTERS = (("second", 1), ("bias_q", 1), ("awake", 1), ("tap_q", 1), ("count", 3), ("pol_q", 1),
                     ("gate", 1))
POWERUP_MASK = 4
POWERUP_RELEASE = 1_000   # ps after the third rising edge
POWERUP_EDGES = 16        # rising edges watched from power-up


def rising(k):
    return FIRST_EDGE + k * PERIOD


def falling(k):
    return rising(k) + PERIOD // 2


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.model = Sequencer()
        self.failures = 0
        self.unknown = 0
        self.checks = 0
        self.notes = []
        self.events = []            # (time ps, signal, value)
        self.last_tap_fall = None   # ps
        self.previous = None

    # STIMULUS

    def add(self, time, **changes):
        for name, value in changes.items():
            self.events.append((int(time), name, int(value)))

    def clock(self, cycles):
        for k in range(cycles):
            self.add(rising(k), clk=1)
            self.add(falling(k), clk=0)

    # RUN

    def fail(self, text):
        self.failures += 1
        if len(self.notes) < 40:
            self.notes.append(text)

    def instants(self):
        """The events grouped by instant, level inputs before a CLK edge of the same instant."""
        self.events.sort(key=lambda event: (event[0], event[1] == "clk"))
        groups = []
        for time, name, value in self.events:
            if groups and groups[-1][0] == time:
                groups[-1][1].append((name, value))
            else:
                groups.append((time, [(name, value)]))
        return groups

    async def apply(self, time, changes):
        now = get_sim_time("ps")
        if time < now:
            raise RuntimeError(f"event at {time} ps comes before the present time {now} ps")
        if time > now:
            await Timer(time - now, "ps")
        for name, value in changes:
            getattr(self.dut, name).value = value
            self.model.set_inputs(**{name: value})
        await Timer(1, "ps")

    async def run(self, compare_from=0):
        for time, changes in self.instants():
            await self.apply(time, changes)
            if time >= compare_from:
                name, value = changes[-1]
                self.compare(time, name, value)

    def read(self):
        values = {}
        for name in OUTPUTS:
            signal = getattr(self.dut, name).value
            values[name] = int(signal) if signal.is_resolvable else None
        return values

    def compare(self, time, name, value):
        got, want = self.read(), self.model.outputs()
        self.checks += 1
        for output in OUTPUTS:
            if got[output] is None:
                self.unknown += 1
                self.fail(f"{time} ps after {name}={value}: {output} unknown")
            elif got[output] != want[output]:
                self.fail(f"{time} ps after {name}={value}: {output} = {got[output]}, model {want[output]}")
        if self.previous is not None and None not in got.values():
            self.rules(time, name, value, self.previous, got)
        self.previous = got

    def rules(self, time, name, value, before, after):
        clock_rise = name == "clk" and value == 1
        clock_fall = name == "clk" and value == 0
        if after["bias_en"] > before["bias_en"] and not clock_rise:
            self.fail(f"{time} ps: bias_en rose at {name}={value}, not at a rising CLK edge")
        if after["bias_en"] < before["bias_en"]:
            if not clock_fall:
                self.fail(f"{time} ps: bias_en fell at {name}={value}, not at a falling CLK edge")
            if before["tap_en"] or (self.last_tap_fall is not None and time - self.last_tap_fall < PERIOD - 1):
                self.fail(f"{time} ps: bias_en fell less than one period after tap_en")
        if after["tap_en"] != before["tap_en"] and not clock_fall:
            self.fail(f"{time} ps: tap_en moved at {name}={value}, not at a falling CLK edge")
        if after["tap_en"] < before["tap_en"]:
            self.last_tap_fall = time

    def write(self, **extra):
        result = {"failures": self.failures, "unknown_outputs": self.unknown, "checks": self.checks,
                  "notes": self.notes, **extra}
        path = os.environ.get("SEQUENCER_RESULT")
        if path:
            with open(path, "w") as handle:
                json.dump(result, handle, indent=1)
        for note in self.notes:
            self.dut._log.info(note)
        self.dut._log.info(f"{self.checks} checks, {self.failures} failures, {self.unknown} unknown outputs")


# SEQUENCES
# Cycle k runs from rising(k). A sequence releases PD, stays awake for some cycles and raises PD again.

def reset(bench):
    """PD high from power-up through three CLK cycles."""
    bench.add(0, pd=1, pol=0, mask=0, clk=0)
    return 3


def named_cases(bench, k):
    """PD raised 1 ns before a rising edge and 0.3 ns after one, PD released 0.1 ns after an edge, MASK = 0 to 7,
    POL changing at every edge, PD raised again within half a cycle of a wake, and PD raised from 0.2 to 2.4 ns
    before a rising edge."""
    for mask in range(8):
        bench.add(rising(k) - 5_000, mask=mask)
        bench.add(rising(k) + 100, pd=0)                       # released 0.1 ns after an edge
        awake = mask + 4
        for j in range(k, k + awake + 3):                       # POL moves 0.2 ns after every edge
            bench.add(rising(j) + 200, pol=(j + mask) % 2)
            bench.add(falling(j) + 200, pol=(j + mask + 1) % 2)
        end = k + awake
        if mask % 2:
            bench.add(rising(end) - 1_000, pd=1)               # 1 ns before a rising edge, CLK low
        else:
            bench.add(rising(end) + 300, pd=1)                 # 0.3 ns after a rising edge, CLK high
        k = end + 4
    # PD released, and raised again within half a cycle of bias_en rising (two edges after the release)
    for offset in (100, 5_000, 24_000, 26_000, 49_000):
        bench.add(rising(k) + 100, pd=0, mask=offset % 3)
        bench.add(rising(k + 2) + offset, pd=1)
        k += 7
    # PD released and raised again within half a cycle of the release
    for offset in (2_000, 20_000, 30_000):
        bench.add(rising(k) + 100, pd=0)
        bench.add(rising(k) + 100 + offset, pd=1)
        k += 5
    # PD raised shortly before a rising edge, with the taps enabled (MASK = 0)
    for lead in range(200, 2_600, 200):
        bench.add(rising(k) - 5_000, mask=0)
        bench.add(rising(k) + 100, pd=0)
        bench.add(rising(k + 5) - lead, pd=1)
        k += 8
    return k


def random_cases(bench, k, rng):
    """Fixed-seed random sequences: PD released and raised at any phase, MASK and POL at random times."""
    for _ in range(RANDOM_EPISODES):
        phase = rng.randrange(50, PERIOD - 50)
        if rng.random() < 0.3:
            phase = rng.choice((100, 300, 1_000, PERIOD // 2 + 100, PERIOD - 1_000, PERIOD - 300))
        if abs(phase - PERIOD // 2) < 50:
            phase += 100
        bench.add(rising(k) - 7_000, mask=rng.randrange(8))
        start = rising(k) + phase
        bench.add(start, pd=0)
        awake = rng.choice((0, 0, 1, 2, 3)) if rng.random() < 0.3 else rng.randrange(3, 14)
        stop = rising(k + awake) + rng.randrange(50, PERIOD - 50)
        if abs((stop - FIRST_EDGE) % PERIOD - PERIOD // 2) < 50:
            stop += 100
        stop = max(stop, start + rng.randrange(100, 2 * PERIOD))
        for time in range(start + rng.randrange(200, 9_000), stop, rng.randrange(9_000, 60_000)):
            if min(abs((time - FIRST_EDGE) % (PERIOD // 2)), PERIOD // 2 - (time - FIRST_EDGE) % (PERIOD // 2)) > 50:
                bench.add(time, pol=rng.randrange(2))
        if rng.random() < 0.2:
            bench.add(start + rng.randrange(100, 3 * PERIOD), mask=rng.randrange(8))
        bench.add(stop, pd=1)
        k = (stop - FIRST_EDGE) // PERIOD + 1 + rng.randrange(3, 6)
    return k


@cocotb.test()
async def test_sequences(dut):
    bench = Bench(dut)
    k = reset(bench)
    k = named_cases(bench, k + 1)
    k = random_cases(bench, k, random.Random(SEED))
    bench.clock(k + 4)
    # the registers are unknown at power-up: the comparison starts after the three reset cycles
    await bench.run(compare_from=rising(3))
    bench.write(cycles=k + 4, seed=SEED)
    assert bench.failures == 0, f"{bench.failures} failed checks"


@cocotb.test()
async def test_reset(dut):
    """From power-up, PD high and CLK running for three cycles: every output must be known after them. The
    first instant at which each output is known is written too, for the datasheet."""
    bench = Bench(dut)
    reset(bench)
    bench.clock(3)
    known_at = {}
    for time, changes in bench.instants():
        await bench.apply(time, changes)
        for output, got in bench.read().items():
            if got is None:
                known_at.pop(output, None)
            else:
                known_at.setdefault(output, time)
    await Timer(rising(3) - 1_000 - get_sim_time("ps"), "ps")
    got = bench.read()
    bench.unknown = sum(value is None for value in got.values())
    bench.failures = bench.unknown
    bench.notes = [f"{output} unknown after three cycles" for output, value in got.items() if value is None]
    bench.write(known_at_ps=known_at, values_after_reset=got)
    assert bench.unknown == 0, f"{bench.unknown} unknown outputs after three cycles"


# POWER-UP

def powerup_states():
    """Every combination of the registers' power-up values, as dictionaries of register name to value."""
    total = sum(width for _, width in POWERUP_REGISTERS)
    for code in range(2 ** total):
        state, shift = {}, 0
        for name, width in POWERUP_REGISTERS:
            state[name] = (code >> shift) & (2 ** width - 1)
            shift += width
        yield state


def deposit(dut, state):
    """Powers the registers up in the given state, CLK low and PD high."""
    dut.pd_chain.set(Immediate((state["second"] << 1) | 1))
    dut.bias_q.set(Immediate(state["bias_q"]))
    dut.awake.set(Immediate(state["awake"]))
    dut.tap_q.set(Immediate(state["tap_q"]))
    dut.count.set(Immediate(state["count"]))
    dut.pol_q.set(Immediate(state["pol_q"]))
    dut.fall_gate.enable_latched.set(Immediate(state["gate"]))


def level(signal):
    value = signal.value
    return int(value) if value.is_resolvable else None


async def powerup_wake(dut, start, state):
    """One power-up from `state` at `start` (ps, CLK low): PD high through three rising edges, released
    POWERUP_RELEASE after the third with MASK = 4 and POL = 1. Returns the problems of the wake, an empty list
    for a right one, and the number of rising edges that sent a pulse while PD was high."""
    dut.clk.value = 0
    dut.pd.value = 1
    dut.pol.value = 1
    dut.mask.value = POWERUP_MASK
    await Timer(1, "ps")
    deposit(dut, state)
    await Timer(1, "ps")

    edges = []    # (PD, bias_en before, tap_en before, bias_en after) at each rising edge
    release = start + FIRST_EDGE + 2 * PERIOD + POWERUP_RELEASE
    bias_at_release = None
    for k in range(POWERUP_EDGES):
        edge = start + FIRST_EDGE + k * PERIOD
        await Timer(edge - 1 - get_sim_time("ps"), "ps")
        before = (level(dut.bias_en), level(dut.tap_en))
        await Timer(1, "ps")
        dut.clk.value = 1
        await Timer(1, "ps")
        edges.append((k < 3, *before, level(dut.bias_en)))
        if k == 2:
            await Timer(release - get_sim_time("ps"), "ps")
            bias_at_release = level(dut.bias_en)
            dut.pd.value = 0
        await Timer(edge + PERIOD // 2 - get_sim_time("ps"), "ps")
        dut.clk.value = 0
        await Timer(1, "ps")

    problems = []
    reset_pulses = sum(1 for pd, bias, tap, _ in edges if pd and bias == 1 and tap == 1)
    awake = edges[3:]
    if any(None in edge for edge in awake):
        problems.append("an output is unknown after the release")
        return problems, reset_pulses
    if bias_at_release != 0:
        problems.append("bias_en is not low at the release")
    risen = [index for index, (_, before, _, after) in enumerate(awake) if before == 0 and after == 1]
    pulses = [index for index, (_, bias, tap, _) in enumerate(awake) if bias and tap]
    if not risen:
        problems.append("bias_en never rises")
    if not pulses:
        problems.append("no pulse")
    if risen and pulses:
        if pulses[0] <= risen[0]:
            problems.append(f"a pulse at the {pulses[0] + 4}th rising edge, before bias_en rises")
        elif pulses[0] - risen[0] - 1 != POWERUP_MASK:
            problems.append(f"{pulses[0] - risen[0] - 1} masked rising edges")
    return problems, reset_pulses


@cocotb.test()
async def test_powerup(dut):
    """From every power-up state of the registers as 0 or 1 values, PD high with CLK running for three rising
    edges, then a wake with MASK = 4: each wake must mask exactly four rising edges after bias_en rises and then
    send a pulse."""
    bench = Bench(dut)
    wrong, reset_pulses, states = 0, 0, 0
    start = get_sim_time("ps")
    for state in powerup_states():
        problems, pulses = await powerup_wake(dut, start, state)
        states += 1
        reset_pulses += pulses
        if problems:
            wrong += 1
            if len(bench.notes) < 20:
                bench.notes.append(f"power-up state {state}: {'; '.join(problems)}")
        start = get_sim_time("ps") + PERIOD // 2 - FIRST_EDGE + 5_000
    bench.failures = wrong
    bench.write(states=states, wrong_wakes=wrong, reset_pulses=reset_pulses)
    assert wrong == 0, f"{wrong} of {states} power-up states wake wrongly"
