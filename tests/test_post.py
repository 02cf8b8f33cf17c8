import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kutpulse import post

PS = 1e-12
NS = 1e-9
VDD = 1.8
PERIOD = 50 * NS
HIGH = 25 * NS
EDGE = 100 * PS
LATENCY = 0.6 * NS
TAU = 80 * PS
LOBE = 0.25  # V, each lobe of a full pulse
IDLE = 0.003  # V
ROOT = Path(__file__).resolve().parents[1]


# SYNTHETIC RECORDS

def monocycle(time, first=1.0, second=1.0):
    shape = -(2 * time / TAU) * np.exp(0.5 - 2 * (time / TAU) ** 2)
    return np.where(time < 0, first * shape, second * shape)


def bump(time, centre, height):
    return height * np.exp(-((time - centre) / (30 * PS)) ** 2)


def ramps(changes, initial):
    # corner points of a level that moves to each new value over EDGE, centred on the given instant
    times, levels, level = [0.0], [initial], initial
    for instant, value in sorted(changes):
        times += [instant - EDGE / 2, instant + EDGE / 2]
        levels += [level, value]
        level = value
    return np.array(times), np.array(levels)


def clock_corners(rises):
    return ramps([(rise, VDD) for rise in rises] + [(rise + HIGH, 0.0) for rise in rises], 0.0)


def time_grid(stop, step, corners, details, seed):
    rng = np.random.default_rng(seed)
    coarse = np.cumsum(rng.uniform(0.3 * step, 1.7 * step, int(2 * stop / step)))
    fine = [np.arange(centre - 0.3 * NS, centre + 1.0 * NS, 0.5 * PS) for centre in details]
    time = np.unique(np.concatenate([[0.0, stop], coarse, *corners, *fine]))
    return time[(time >= 0) & (time <= stop)]


def write_record(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *columns]) + "\n")
        np.savetxt(handle, np.column_stack([time, *columns.values()]), fmt="%.7e")


def pulse_record(folder, signs=(1, -1, -1, 1), commanded=None, scales=None, glitches=(), rearm=(),
                 leaks=(), falling=(), after_last=49.9 * NS):
    # glitches are (pulse, height) 0.3 ns after the pulse centre, rearm (pulse, height) 0.6 ns after the
    # falling edge, leaks (pulse, vector, amps, start, stop)
    rises = [10 * NS + index * PERIOD for index in range(6)]
    launches = rises[2:]
    commanded = commanded or signs
    scales = scales or [(1.0, 1.0)] * 4
    stop = launches[-1] + after_last

    # POL is valid at the falling edge before each launch and wrong everywhere else around it
    pol_changes = []
    for edge, sign in zip(launches, commanded):
        level = VDD if sign > 0 else 0.0
        pol_changes += [(edge - PERIOD + 5 * NS, level), (edge - PERIOD + 30 * NS, VDD - level)]
    clock = clock_corners(rises)
    pol = ramps(pol_changes, 0.0)
    leak_corners = {"itx": ramps([], 0.0), "iout": ramps([], 0.0)}
    for index, vector, amps, start, end in leaks:
        leak_corners[vector] = ramps([(launches[index] + start, amps), (launches[index] + end, 0.0)], 0.0)

    centres = [edge + LATENCY for edge in launches]
    details = centres + [edge + HIGH + LATENCY for edge in launches] + [edge + 35 * NS for edge in launches]
    corners = [clock[0], pol[0], leak_corners["itx"][0], leak_corners["iout"][0]]
    time = time_grid(stop, 25 * PS, corners, details, seed=11)

    signal = np.zeros_like(time)
    for centre, sign, (first, second) in zip(centres, signs, scales):
        signal += sign * LOBE * monocycle(time - centre, first, second)
    for index in falling:
        signal += LOBE * monocycle(time - (launches[index] + HIGH + LATENCY))
    for index, height in glitches:
        signal += bump(time, centres[index] + 0.3 * NS, height)
    for index, height in rearm:
        signal += bump(time, launches[index] + HIGH + LATENCY, height)
    ripple = sum(bump(time, edge + 35 * NS, 0.004) for edge in launches)

    burst = sum(5e-3 * np.exp(-((time - centre) / (100 * PS)) ** 2) for centre in centres)
    write_record(folder / "pulse.txt", time, {
        "ant": IDLE + signal + ripple,
        "clk": np.interp(time, *clock),
        "pol": np.interp(time, *pol),
        "itx": 1e-6 + burst + np.interp(time, *leak_corners["itx"]),
        "iout": 0.5e-6 + signal / 50 + np.interp(time, *leak_corners["iout"]),
    })
    return launches


def wake_record(folder, late_pulse=False):
    # PD rises while CLK is high after the edge at 550 ns and while CLK is low before the edge at 1300 ns, which
    # still sends its pulse
    rises = [index * PERIOD for index in range(1, 31)]
    pd = ramps([(100.1 * NS, 0.0), (550.3 * NS, VDD), (850.1 * NS, 0.0), (1299 * NS, VDD)], VDD)
    amplitudes = {400: 0.95, 450: 1.04, 500: 1.0, 550: 1.0, 1150: 1.08, 1200: 0.97, 1250: 1.0, 1300: 1.0}
    if late_pulse:
        amplitudes[1350] = 1.0

    # 1280 ns is still awake, before the second PD rise, so only the bump at 1400 ns counts for sleep
    bumps = {250: 0.007, 1000: -0.009, 600: 0.005, 1280: 0.012, 1400: -0.006}
    clock = clock_corners(rises)
    centres = [edge * NS + LATENCY for edge in amplitudes]
    time = time_grid(1510 * NS, 100 * PS, [clock[0], pd[0]], centres + [at * NS for at in bumps], seed=12)

    signal = sum(scale * LOBE * monocycle(time - (edge * NS + LATENCY)) for edge, scale in amplitudes.items())
    signal = signal + sum(bump(time, at * NS, height) for at, height in bumps.items())
    write_record(folder / "wake.txt", time, {
        "ant": IDLE + signal,
        "clk": np.interp(time, *clock),
        "pol": np.full_like(time, VDD),
        "pd": np.interp(time, *pd),
    })


RACE_LEAD = 0.8 * NS


def race_record(folder, after=((1.0, 1.0), None), second_after=((1.0, 1.0), None), pd=True):
    # two wakes, POL = 1 then 0: pulses at the two edges before each PD rise, then the given (first, second) lobe
    # scales, or None for no pulse, at the two edges after it
    rises = [10 * NS + index * PERIOD for index in range(19)]
    events = [(1, 360 * NS, after), (-1, 710 * NS, second_after)]
    changes = [(110.1 * NS, 0.0), (360 * NS - RACE_LEAD, VDD), (460.1 * NS, 0.0), (710 * NS - RACE_LEAD, VDD)]
    clock = clock_corners(rises)
    pd_level = ramps(changes, VDD)
    pulses = []
    for sign, edge, outcomes in events:
        pulses += [(sign, edge - 2 * PERIOD, (1.0, 1.0)), (sign, edge - PERIOD, (1.0, 1.0))]
        pulses += [(sign, edge + index * PERIOD, scales) for index, scales in enumerate(outcomes) if scales]
    centres = [edge + LATENCY for _, edge, _ in pulses]
    time = time_grid(800 * NS, 100 * PS, [clock[0], pd_level[0]], centres, seed=16)
    signal = np.zeros_like(time)
    for sign, edge, (first, second) in pulses:
        signal += sign * LOBE * monocycle(time - (edge + LATENCY), first, second)
    columns = {"ant": IDLE + signal, "clk": np.interp(time, *clock), "pol": np.full_like(time, VDD)}
    if pd:
        columns["pd"] = np.interp(time, *pd_level)
    write_record(folder / "race.txt", time, columns)


SETUP_LEADS = [round(-0.2 + 0.1 * index, 1) for index in range(10)]  # ns before a falling edge


def pd_setup_record(folder, caught_from=0.3, missed=(), high_before=True):
    # one block of 300 ns a trial: TAP_EN high from 235 ns into the block, PD rising the given lead before the
    # falling edge at 285 ns, and TAP_EN falling just after that edge if the lead is caught, else a period later
    rises = [10 * NS + index * PERIOD for index in range(6 * len(SETUP_LEADS) + 2)]
    clock = clock_corners(rises)
    pd_changes, tap_changes = [], []
    for index, lead in enumerate(SETUP_LEADS):
        block = index * 300 * NS
        edge = block + 285 * NS
        caught = lead >= caught_from and lead not in missed
        pd_changes += [(block + 120 * NS, 0.0), (edge - lead * NS, VDD)]
        tap_changes += [(block + 235.5 * NS if high_before else edge - 0.1 * NS, VDD),
                        (edge + (0.5 * NS if caught else PERIOD + 0.5 * NS), 0.0)]
    pd_level, tap = ramps(pd_changes, VDD), ramps(tap_changes, 0.0)
    time = time_grid(len(SETUP_LEADS) * 300 * NS + 100 * NS, 200 * PS, [clock[0], pd_level[0], tap[0]], [], seed=17)
    write_record(folder / "pd_setup.txt", time, {
        "clk": np.interp(time, *clock),
        "pd": np.interp(time, *pd_level),
        "tap": np.interp(time, *tap),
    })


MASK0_RELEASE = 110.1 * NS
MASK0_PAIR = (260 * NS, 310 * NS)  # third and fourth rising edges after the release


def mask0_record(folder, signs=(1, -1), commanded=None, scales=None, extra=(), releases=(MASK0_RELEASE,),
                 after_last=49.9 * NS):
    # extra are (centre, height) bumps, or (centre, None) for a whole positive pulse at that instant
    rises = [10 * NS + index * PERIOD for index in range(7)]
    commanded = commanded or signs
    scales = scales or [(1.0, 1.0)] * 2
    stop = MASK0_PAIR[1] + after_last

    pd_changes = [(instant, 0.0 if index % 2 == 0 else VDD) for index, instant in enumerate(releases)]
    pol_changes = []
    for edge, sign in zip(MASK0_PAIR, commanded):
        level = VDD if sign > 0 else 0.0
        pol_changes += [(edge - PERIOD + 5 * NS, level), (edge - PERIOD + 30 * NS, VDD - level)]
    clock = clock_corners(rises)
    pd = ramps(pd_changes, VDD)
    pol = ramps(pol_changes, 0.0)

    centres = [edge + LATENCY for edge in MASK0_PAIR]
    details = centres + [at for at, _ in extra] + [edge + 35 * NS for edge in MASK0_PAIR]
    time = time_grid(stop, 25 * PS, [clock[0], pd[0], pol[0]], details, seed=15)

    signal = np.zeros_like(time)
    for centre, sign, (first, second) in zip(centres, signs, scales):
        signal += sign * LOBE * monocycle(time - centre, first, second)
    for at, height in extra:
        signal += LOBE * monocycle(time - at) if height is None else bump(time, at, height)
    ripple = sum(bump(time, edge + 35 * NS, 0.004) for edge in MASK0_PAIR)

    write_record(folder / "mask0.txt", time, {
        "ant": IDLE + signal + ripple,
        "clk": np.interp(time, *clock),
        "pol": np.interp(time, *pol),
        "pd": np.interp(time, *pd),
        "itx": np.full_like(time, 1e-6),
        "iout": 0.5e-6 + signal / 50,
    })


POWER_HEIGHTS = [(index % 3 + 1) * 1e-3 for index in range(20)]
POWER_BURSTS = [(index % 5) * 2e-3 for index in range(20)]


def power_record(folder, after_last=49.5 * NS):
    rises = [5 * NS + index * PERIOD for index in range(20)]
    clock = clock_corners(rises)
    core = ramps([change for rise, height in zip(rises, POWER_HEIGHTS)
                  for change in ((rise + 1 * NS, height), (rise + 4 * NS, 0.0))], 0.0)
    taps = ramps([change for rise, height in zip(rises, POWER_BURSTS)
                  for change in ((rise + 0.5 * NS, height), (rise + 1 * NS, 0.0))], 0.0)
    time = time_grid(rises[-1] + after_last, 50 * PS, [clock[0], core[0], taps[0]], [], seed=13)
    write_record(folder / "power.txt", time, {
        "vdd": np.full_like(time, VDD),
        "idd": 1e-3 + np.interp(time, *core),
        "vtx": np.full_like(time, VDD),
        "itx": 0.2e-3 + np.interp(time, *taps),
        "clk": np.interp(time, *clock),
    })


def standby_record(folder):
    rises = [index * PERIOD for index in range(1, 20)]
    clock = clock_corners(rises)
    core = ramps([(1000 * NS, 2e-6)], 3e-6)
    taps = ramps([(1000 * NS, 0.5e-6)], 1e-6)
    time = time_grid(2000 * NS, 200 * PS, [clock[0], core[0], taps[0]], [], seed=14)
    write_record(folder / "standby.txt", time, {
        "idd": np.interp(time, *core),
        "itx": np.interp(time, *taps),
        "clk": np.interp(time, *clock),
    })


# RUNNING THE POST SCRIPT

class Result:
    def __init__(self, code, out, err):
        self.code, self.err = code, err
        self.figures = {}
        for line in out.splitlines():
            match = re.fullmatch(r"(\w+) = (\S+)", line)
            assert match, f"not a figure line: {line!r}"
            self.figures.setdefault(match[1], []).append(float(match[2]))

    def __getitem__(self, name):
        return self.figures[name]


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    def run_post(*arguments, vdd="1.8"):
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
        if vdd is None:
            monkeypatch.delenv("SIGNOFF_VDD", raising=False)
        else:
            monkeypatch.setenv("SIGNOFF_VDD", vdd)
        code = post.main(list(arguments))
        out, err = capsys.readouterr()
        return Result(code, out, err)
    return run_post


def expect_failure(result, message):
    assert result.code != 0
    assert result.figures == {}
    assert re.search(message, result.err), result.err




# PULSE

def test_clean_pulse_train(tmp_path, run):
    pulse_record(tmp_path)
    result = run("pulse", "--edges", "4")
    assert result.code == 0, result.err
    assert result["vpp_mv"] == pytest.approx([500] * 4, rel=1e-3)
    assert result["peak_ghz"] == pytest.approx([1 / (np.pi * TAU) / 1e9] * 4, rel=0.01)
    assert result["tail_mv"] == pytest.approx([4.0] * 4, rel=2e-3)
    assert result["idle_current_ua"] == pytest.approx([1.0] * 4, rel=1e-3)
    assert result["idle_departure_mv"] == pytest.approx([4.0] * 4, rel=2e-3)
    assert result["lobe_error_pct"] == pytest.approx([0], abs=0.05)
    assert result["pulses_correct"] == [4]
    assert list(result.figures) == ["vpp_mv", "peak_ghz", "tail_mv", "idle_current_ua",
                                    "idle_departure_mv", "lobe_error_pct", "pulses_correct"]


def test_glitch_after_the_pulse_sets_the_tail(tmp_path, run):
    pulse_record(tmp_path, glitches=[(1, 0.040), (2, -0.025)])
    result = run("pulse")
    assert result["tail_mv"] == pytest.approx([4.0, 40.0, 25.0, 4.0], abs=0.1)
    assert result["pulses_correct"] == [4]


def test_re_arm_glitch_sets_the_tail(tmp_path, run):
    pulse_record(tmp_path, rearm=[(2, -0.035)])
    result = run("pulse")
    assert result["tail_mv"] == pytest.approx([4.0, 4.0, 35.0, 4.0], abs=0.1)
    assert result["idle_departure_mv"] == pytest.approx([4.0, 4.0, 35.0, 4.0], abs=0.1)
    assert result["pulses_correct"] == [3]


@pytest.mark.parametrize("scales", [
    [(1, 1), (0.9, 0.9), (0.95, 0.95), (1, 1)],
    [(1, 1), (0.95, 0.95), (0.9, 0.9), (1, 1)],
    [(1, 1), (0.9, 1.0), (1.0, 0.95), (1, 1)],
    [(1, 1), (1.0, 0.95), (1.0, 0.9), (1, 1)],
])
def test_worst_lobe_error_in_either_order(tmp_path, run, scales):
    pulse_record(tmp_path, scales=scales)
    result = run("pulse")
    assert result["lobe_error_pct"] == pytest.approx([10.0], abs=0.05)
    assert result["pulses_correct"] == [4]


def test_pulse_of_the_wrong_sign(tmp_path, run):
    pulse_record(tmp_path, signs=(1, -1, 1, 1), commanded=(1, -1, -1, 1))
    result = run("pulse")
    assert result["pulses_correct"] == [3]
    assert result["lobe_error_pct"] == pytest.approx([200.0], abs=0.1)


def test_polarity_is_sampled_at_the_falling_edge(tmp_path, run):
    pulse_record(tmp_path, signs=(-1, 1, 1, -1))
    result = run("pulse")
    assert result["pulses_correct"] == [4]
    assert result["lobe_error_pct"] == pytest.approx([0], abs=0.05)


def test_small_pulse_is_not_correct(tmp_path, run):
    pulse_record(tmp_path, scales=[(1, 1), (1, 1), (1, 1), (0.28, 0.28)])
    result = run("pulse")
    assert result["vpp_mv"][3] == pytest.approx(140, rel=1e-3)
    assert result["pulses_correct"] == [3]


FIRST_QUIET = (19 * NS, 26 * NS)
SECOND_QUIET = (44 * NS, 49.9 * NS)


@pytest.mark.parametrize("leaks, worst", [
    ([(1, "itx", 30e-6, *FIRST_QUIET), (1, "iout", -45.5e-6, *SECOND_QUIET)], 45.0),
    ([(1, "iout", -45.5e-6, *FIRST_QUIET), (1, "itx", 30e-6, *SECOND_QUIET)], 45.0),
    ([(1, "itx", 59e-6, *FIRST_QUIET), (1, "iout", -20.5e-6, *SECOND_QUIET)], 60.0),
    ([(1, "iout", -20.5e-6, *FIRST_QUIET), (1, "itx", 59e-6, *SECOND_QUIET)], 60.0),
])
def test_tap_left_conducting(tmp_path, run, leaks, worst):
    pulse_record(tmp_path, leaks=leaks)
    result = run("pulse")
    assert result["idle_current_ua"] == pytest.approx([1.0, worst, 1.0, 1.0], rel=1e-3)
    assert result["pulses_correct"] == [3]


def test_pulse_on_the_falling_edge(tmp_path, run):
    pulse_record(tmp_path, falling=[0])
    result = run("pulse")
    assert result["idle_departure_mv"] == pytest.approx([250.0, 4.0, 4.0, 4.0], rel=2e-3)
    assert result["pulses_correct"] == [3]


def test_one_polarity_only_fails(tmp_path, run):
    pulse_record(tmp_path, signs=(1, 1, 1, 1))
    expect_failure(run("pulse"), "both polarities")


@pytest.mark.parametrize("after_last, message", [
    (0.62 * NS, "covers"),  # ends between the lobes of the last pulse
    (30 * NS, "covers"),  # ends before the second quiet window
])
def test_truncated_pulse_train_fails(tmp_path, run, after_last, message):
    pulse_record(tmp_path, after_last=after_last)
    expect_failure(run("pulse"), message)


def test_too_few_edges_fails(tmp_path, run):
    pulse_record(tmp_path)
    expect_failure(run("pulse", "--edges", "7"), "6 rising CLK edges, 7 asked")


# WAKE

def test_wake_and_sleep(tmp_path, run):
    wake_record(tmp_path)
    result = run("wake")
    assert result.code == 0, result.err
    assert list(result.figures) == ["first_pulse_ns", "first_pulse_error_pct", "wake_excursion_mv",
                                    "sleep_excursion_mv"]
    assert result["first_pulse_ns"] == pytest.approx([300.46, 300.46], abs=1e-3)
    assert result["first_pulse_error_pct"] == pytest.approx([5.0, 8.0], abs=0.01)
    assert result["wake_excursion_mv"] == pytest.approx([7.0, 9.0], rel=2e-3)
    assert result["sleep_excursion_mv"] == pytest.approx([5.0, 6.0], rel=2e-3)


def test_pulse_after_the_last_one_with_clock_low(tmp_path, run):
    wake_record(tmp_path, late_pulse=True)
    result = run("wake")
    assert result["sleep_excursion_mv"] == pytest.approx([5.0, 250.0], rel=2e-3)


def test_sleep_bench_reads_its_own_record(tmp_path, run):
    wake_record(tmp_path)
    os.rename(tmp_path / "wake.txt", tmp_path / "sleep.txt")
    result = run("sleep")
    assert result["first_pulse_ns"] == pytest.approx([300.46, 300.46], abs=1e-3)
    assert result["sleep_excursion_mv"] == pytest.approx([5.0, 6.0], rel=2e-3)
    expect_failure(run("wake"), "cannot read")


def test_wake_without_a_pd_release_fails(tmp_path, run):
    pulse_record(tmp_path)
    os.rename(tmp_path / "pulse.txt", tmp_path / "wake.txt")
    expect_failure(run("wake"), "no vector 'pd'")


# PD RACE

def test_whole_pulse_then_none_after_pd(tmp_path, run):
    race_record(tmp_path)
    result = run("race")
    assert result.code == 0, result.err
    assert list(result.figures) == ["partial_pulses", "sleep_excursion_mv"]
    assert result["partial_pulses"] == [0]
    assert max(result["sleep_excursion_mv"]) < 1.0


def test_no_pulse_after_pd_is_not_partial(tmp_path, run):
    race_record(tmp_path, after=(None, None))
    assert run("race")["partial_pulses"] == [0]


@pytest.mark.parametrize("order", ["first", "second"])
def test_half_pulse_after_pd_counts_in_either_wake(tmp_path, run, order):
    half = ((1.0, 0.3), None)
    race_record(tmp_path, **({"after": half} if order == "first" else {"second_after": half}))
    result = run("race")
    assert result["partial_pulses"] == [1]
    assert max(result["sleep_excursion_mv"]) < 1.0


def test_lobe_within_ten_percent_is_whole(tmp_path, run):
    race_record(tmp_path, after=((0.95, 1.08), None), second_after=((1.12, 1.0), None))
    assert run("race")["partial_pulses"] == [1]


def test_pulse_of_the_wrong_sign_after_pd_is_partial(tmp_path, run):
    race_record(tmp_path, after=((-1.0, -1.0), None))
    assert run("race")["partial_pulses"] == [1]


def test_pulse_at_the_second_edge_after_pd_sets_the_excursion(tmp_path, run):
    race_record(tmp_path, second_after=((1.0, 1.0), (1.0, 1.0)))
    result = run("race")
    assert result["partial_pulses"] == [0]
    assert max(result["sleep_excursion_mv"]) == pytest.approx(LOBE * 1e3, rel=0.02)


def test_race_record_without_pd_fails(tmp_path, run):
    race_record(tmp_path, pd=False)
    expect_failure(run("race"), "no vector 'pd'")


@pytest.mark.parametrize("caught_from", [0.3, 0.6])
def test_pd_setup_is_the_shortest_lead_caught(tmp_path, run, caught_from):
    pd_setup_record(tmp_path, caught_from=caught_from)
    result = run("pd_setup")
    assert result.code == 0, result.err
    assert result["setup_ns"] == pytest.approx([caught_from], abs=0.01)


def test_pd_setup_counts_only_the_leads_above_the_last_miss(tmp_path, run):
    pd_setup_record(tmp_path, caught_from=0.1, missed=(0.4,))
    assert run("pd_setup")["setup_ns"] == pytest.approx([0.5], abs=0.01)


def test_pd_setup_with_the_longest_lead_missed_fails(tmp_path, run):
    pd_setup_record(tmp_path, missed=(SETUP_LEADS[-1],))
    expect_failure(run("pd_setup"), "longest lead")


def test_pd_setup_with_tap_en_low_before_pd_fails(tmp_path, run):
    pd_setup_record(tmp_path, high_before=False)
    expect_failure(run("pd_setup"), "TAP_EN is low before")


# WAKE AT MASK = 0

def test_first_pair_at_mask0(tmp_path, run):
    mask0_record(tmp_path)
    result = run("mask0")
    assert result.code == 0, result.err
    assert list(result.figures) == ["vpp_mv", "peak_ghz", "tail_mv", "idle_current_ua", "idle_departure_mv",
                                    "lobe_error_pct", "pulses_correct", "wake_excursion_mv"]
    assert result["vpp_mv"] == pytest.approx([500, 500], rel=1e-3)
    assert result["peak_ghz"] == pytest.approx([1 / (np.pi * TAU) / 1e9] * 2, rel=0.01)
    assert result["tail_mv"] == pytest.approx([4.0] * 2, rel=2e-3)
    assert result["idle_current_ua"] == pytest.approx([1.0] * 2, rel=1e-3)
    assert result["idle_departure_mv"] == pytest.approx([4.0] * 2, rel=2e-3)
    assert result["lobe_error_pct"] == pytest.approx([0], abs=0.05)
    assert result["pulses_correct"] == [2]
    assert result["wake_excursion_mv"] == pytest.approx([0], abs=0.01)


@pytest.mark.parametrize("scales, vpp, error", [
    ([(1, 1), (0.9, 0.95)], [500, 462.5], 10.0),
    ([(1, 1), (0.95, 0.9)], [500, 462.5], 10.0),
    ([(0.8, 0.8), (1, 1)], [400, 500], 25.0),
    ([(1, 1), (0.8, 0.8)], [500, 400], 20.0),
])
def test_unequal_pair_at_mask0(tmp_path, run, scales, vpp, error):
    mask0_record(tmp_path, scales=scales)
    result = run("mask0")
    assert result["vpp_mv"] == pytest.approx(vpp, rel=2e-3)
    assert result["lobe_error_pct"] == pytest.approx([error], abs=0.05)


def test_pair_is_counted_from_the_release(tmp_path, run):
    # a pulse on the edge that raises the bias, and a step on the port while the bias comes up
    mask0_record(tmp_path, extra=[(210 * NS + LATENCY, None), (240 * NS, -0.009)])
    result = run("mask0")
    assert result["vpp_mv"] == pytest.approx([500, 500], rel=1e-3)
    assert result["lobe_error_pct"] == pytest.approx([0], abs=0.05)
    assert result["wake_excursion_mv"] == pytest.approx([250], rel=2e-3)

    mask0_record(tmp_path, extra=[(240 * NS, -0.009)])
    assert run("mask0")["wake_excursion_mv"] == pytest.approx([9.0], rel=2e-3)


def test_pair_of_one_sign_at_mask0(tmp_path, run):
    mask0_record(tmp_path, signs=(1, 1), commanded=(1, -1))
    result = run("mask0")
    assert result["lobe_error_pct"] == pytest.approx([200.0], abs=0.1)
    assert result["pulses_correct"] == [1]


@pytest.mark.parametrize("options, message", [
    ({"releases": (160.1 * NS,)}, "3 rising CLK edges after the PD release"),
    ({"releases": (60.1 * NS, 100 * NS, 110.1 * NS)}, "2 PD releases"),
    ({"after_last": 30 * NS}, "covers"),
    ({"signs": (1, -1), "commanded": (1, 1)}, "both polarities"),
])
def test_bad_mask0_record_fails(tmp_path, run, options, message):
    mask0_record(tmp_path, **options)
    expect_failure(run("mask0"), message)


def test_mask0_record_without_pd_fails(tmp_path, run):
    mask0_record(tmp_path)
    text = (tmp_path / "mask0.txt").read_text().replace(" pd ", " pdx ", 1)
    (tmp_path / "mask0.txt").write_text(text)
    expect_failure(run("mask0"), "no vector 'pd'")


def test_garbled_mask0_record_fails(tmp_path, run):
    mask0_record(tmp_path)
    lines = (tmp_path / "mask0.txt").read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    (tmp_path / "mask0.txt").write_text("\n".join(lines) + "\n")
    expect_failure(run("mask0"), ":301: .* is not a number")


# SUPPLY

def test_average_power_over_the_last_cycles(tmp_path, run):
    power_record(tmp_path)
    result = run("power", "--cycles", "16")
    core = 1e-3 + sum(POWER_HEIGHTS[4:]) * 3 * NS / (16 * PERIOD)
    taps = 0.2e-3 + sum(POWER_BURSTS[4:]) * 0.5 * NS / (16 * PERIOD)
    assert result["average_mw"] == pytest.approx([VDD * (core + taps) * 1e3], rel=1e-6)


def test_power_record_too_short_fails(tmp_path, run):
    power_record(tmp_path, after_last=40 * NS)
    expect_failure(run("power"), "covers")


def test_standby_current(tmp_path, run):
    standby_record(tmp_path)
    result = run("standby", "--running", "200:900", "--stopped", "1200:1900")
    assert result["supply_ua"] == pytest.approx([4.0, 2.5], rel=1e-6)


def test_standby_windows_swapped_fail(tmp_path, run):
    standby_record(tmp_path)
    expect_failure(run("standby", "--running", "1200:1900", "--stopped", "200:900"), "no rising edge")


def test_standby_without_a_supply_value_fails(tmp_path, run):
    standby_record(tmp_path)
    expect_failure(run("standby", "--running", "200:900", "--stopped", "1200:1900", vdd=None),
                   "SIGNOFF_VDD is not set")


# MISSING AND GARBLED INPUT

def test_missing_run_folder_fails(run, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["wake"]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_file_fails(run):
    expect_failure(run("power"), "cannot read")


def test_missing_vector_fails(tmp_path, run):
    power_record(tmp_path)
    text = (tmp_path / "power.txt").read_text().replace(" itx ", " ixx ", 1)
    (tmp_path / "power.txt").write_text(text)
    expect_failure(run("power"), "no vector 'itx'")


def test_garbled_row_fails(tmp_path, run):
    pulse_record(tmp_path)
    lines = (tmp_path / "pulse.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "pulse.txt").write_text("\n".join(lines) + "\n")
    expect_failure(run("pulse"), ":501: .* is not a number")


def test_empty_file_fails(tmp_path, run):
    (tmp_path / "wake.txt").write_text("")
    expect_failure(run("wake"), "empty")


def test_bad_window_option_is_refused(tmp_path, run):
    standby_record(tmp_path)
    with pytest.raises(SystemExit) as exit_:
        run("standby", "--running", "900:200", "--stopped", "1200:1900")
    assert exit_.value.code != 0


# COMMAND LINE

def test_module_runs_from_the_project_root(tmp_path):
    standby_record(tmp_path)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, "-m", "kutpulse.post", "standby", "--running", "200:900",
                           "--stopped", "1200:1900"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["supply_ua = 4", "supply_ua = 2.5"]

    (tmp_path / "standby.txt").unlink()
    done = subprocess.run([sys.executable, "-m", "kutpulse.post", "standby", "--running", "200:900",
                           "--stopped", "1200:1900"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
