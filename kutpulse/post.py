import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kutpulse import measure
from kutpulse.measure import Lobes, MeasureError
from kutpulse.waveform import WaveformError, read

NS = 1e-9

# CORRECT PULSE
MIN_PULSE_VPP = 0.150  # V
MAX_IDLE_CURRENT = 20e-6  # A
MAX_IDLE_DEPARTURE = 0.030  # V

# WINDOWS FROM A RISING EDGE
PULSE_WINDOW = 5 * NS
IDLE_SPAN = 5 * NS  # idle level is the mean over this span before the edge
IDLE_START = 20 * NS
QUIET_WINDOWS = ((20 * NS, 24.5 * NS), (45 * NS, 49.5 * NS))
STEP_WINDOW = 5 * NS

# WAKE, SLEEP AND POWER
# bias_en rises at the second rising edge after the PD release, so with MASK = 0 the third edge sends the
# first pulse
MASK0_FIRST_EDGE = 3
IN_FLIGHT = 5 * NS  # a pulse in flight has ended this long after its edge
SLEEP_SPAN = 200 * NS
POWER_LEAD = 1 * NS

# PD RACE AND SETUP
WHOLE_TOLERANCE_PCT = 10.0  # each lobe against the pulse of the edge before PD
SETTLED = 5 * NS  # TAP_EN is read this long after a falling edge


class PostError(ValueError):
    pass


@dataclass(frozen=True)
class Pulse:
    commanded: int
    shape: Lobes
    vpp: float
    peak: float
    tail: float
    idle_current: float
    idle_departure: float

    @property
    def correct(self):
        return (self.shape.sign == self.commanded
                and self.vpp > MIN_PULSE_VPP
                and self.idle_current < MAX_IDLE_CURRENT
                and self.idle_departure < MAX_IDLE_DEPARTURE)


# INPUTS

def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply_voltage(wave):
    if "vdd" in wave:
        return float(np.median(wave["vdd"]))
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise PostError(f"{wave.path}: no vdd vector and SIGNOFF_VDD is not set")
    try:
        value = float(text)
    except ValueError:
        raise PostError(f"SIGNOFF_VDD is not a number: '{text}'") from None
    if not value > 0:
        raise PostError(f"SIGNOFF_VDD must be positive, not {text}")
    return value


# PULSE

def quiet_current(wave, edge):
    time, supply, output = wave.time, wave["itx"], np.abs(wave["iout"])

    # A negative mean of itx counts too, because a tap supply still recharging its decoupling is not idle.
    means = []
    for start, stop in QUIET_WINDOWS:
        means.append(abs(measure.mean_over(time, supply, edge + start, edge + stop)))
        means.append(measure.mean_over(time, output, edge + start, edge + stop))
    return max(means)


def measure_pulse(wave, edge, next_edge, commanded):
    time, ant = wave.time, wave["ant"]
    idle = measure.mean_over(time, ant, edge - IDLE_SPAN, edge)
    shape = measure.lobes(time, ant, edge, edge + PULSE_WINDOW, idle)
    start, stop = measure.pulse_extent(shape)
    idle_current = quiet_current(wave, edge)
    if next_edge < edge + QUIET_WINDOWS[-1][1]:
        raise MeasureError(
            f"next rising edge {(next_edge - edge) / NS:.4g} ns after the edge at {edge / NS:.4f} ns "
            f"falls inside the quiet windows")
    return Pulse(
        commanded=commanded,
        shape=shape,
        vpp=measure.peak_to_peak(time, ant, edge, edge + PULSE_WINDOW),
        peak=measure.spectral_peak(time, ant - idle, start, stop, measure.TAPER * shape.spacing),
        tail=measure.departure(time, ant, stop, next_edge, idle),
        idle_current=idle_current,
        idle_departure=measure.departure(time, ant, edge + IDLE_START, next_edge, idle),
    )


def commanded_sign(time, pol, falling, edge, vdd):
    """Polarity that POL commands for the pulse of a rising edge, sampled at the falling edge before it."""
    return 1 if measure.value_at(time, pol, measure.last_before(falling, edge)) > vdd / 2 else -1


def pulse_set_figures(wave, launches, clock, vdd):
    time, clk, pol = wave.time, wave["clk"], wave["pol"]
    falling = measure.crossings(time, clk, vdd / 2, "fall")
    ends = list(launches[1:]) + [min(launches[-1] + clock, wave.end)]

    pulses = []
    for edge, end in zip(launches, ends):
        pulses.append(measure_pulse(wave, edge, end, commanded_sign(time, pol, falling, edge, vdd)))

    positives = [pulse.shape for pulse in pulses if pulse.commanded > 0]
    negatives = [pulse.shape for pulse in pulses if pulse.commanded < 0]
    if not positives or not negatives:
        raise MeasureError(
            f"{wave.path}: lobe_error_pct needs pulses of both polarities, "
            f"got {len(positives)} positive and {len(negatives)} negative")
    lobe_error = max(measure.mirror_error_pct(positive, negative)
                     for positive in positives for negative in negatives)

    figures = []
    for pulse in pulses:
        figures += [
            ("vpp_mv", pulse.vpp * 1e3),
            ("peak_ghz", pulse.peak / 1e9),
            ("tail_mv", pulse.tail * 1e3),
            ("idle_current_ua", pulse.idle_current * 1e6),
            ("idle_departure_mv", pulse.idle_departure * 1e3),
        ]
    figures += [
        ("lobe_error_pct", lobe_error),
        ("pulses_correct", sum(pulse.correct for pulse in pulses)),
    ]
    return figures


def pulse_figures(wave, count, vdd):
    rising = measure.crossings(wave.time, wave["clk"], vdd / 2, "rise")
    if len(rising) < count:
        raise MeasureError(f"{wave.path}: {len(rising)} rising CLK edges, {count} asked")
    launches = rising[-count:]
    if count > 1:
        measure.check_regular(launches)
    return pulse_set_figures(wave, launches, measure.period(rising), vdd)


def mask0_figures(wave, vdd):
    time, ant = wave.time, wave["ant"]
    rising = measure.crossings(time, wave["clk"], vdd / 2, "rise")
    releases = measure.crossings(time, wave["pd"], vdd / 2, "fall")
    if len(releases) != 1:
        raise MeasureError(f"{wave.path}: {len(releases)} PD releases, needs exactly one")
    release = releases[0]

    after = rising[rising > release]
    first = MASK0_FIRST_EDGE - 1
    if len(after) < first + 2:
        raise MeasureError(f"{wave.path}: {len(after)} rising CLK edges after the PD release at "
                           f"{release / NS:.4f} ns, the first pair needs {first + 2}")
    launches = after[first:first + 2]

    idle = measure.mean_over(time, ant, release - IDLE_SPAN, release)
    figures = pulse_set_figures(wave, launches, measure.period(rising), vdd)
    figures.append(("wake_excursion_mv", measure.departure(time, ant, release, launches[0], idle) * 1e3))
    return figures


# WAKE

def release_figures(wave, rising, release, limit):
    time, ant = wave.time, wave["ant"]
    idle = measure.mean_over(time, ant, release - IDLE_SPAN, release)
    candidates = rising[(rising > release) & (rising < limit)]
    first = next((edge for edge in candidates
                  if measure.peak_to_peak(time, ant, edge, edge + PULSE_WINDOW) > MIN_PULSE_VPP), None)
    if first is None:
        raise MeasureError(f"{wave.path}: no pulse above {MIN_PULSE_VPP * 1e3:.0f} mV after the "
                           f"PD release at {release / NS:.4f} ns")
    steady_edges = candidates[(candidates > first) & (candidates + PULSE_WINDOW <= limit)]
    if len(steady_edges) == 0:
        raise MeasureError(f"{wave.path}: no steady pulse after the first pulse at {first / NS:.4f} ns")
    steady = steady_edges[-1]

    shape = measure.lobes(time, ant, first, first + PULSE_WINDOW, idle)
    vpp_first = measure.peak_to_peak(time, ant, first, first + PULSE_WINDOW)
    vpp_steady = measure.peak_to_peak(time, ant, steady, steady + PULSE_WINDOW)
    return [
        ("first_pulse_ns", (shape.first_time - release) / NS),
        ("first_pulse_error_pct", abs(vpp_first - vpp_steady) / vpp_steady * 100),
        ("wake_excursion_mv", measure.departure(time, ant, release, first, idle) * 1e3),
    ]


def entry_figures(wave, rising, entry, limit, clock):
    time, ant = wave.time, wave["ant"]
    last = measure.last_before(rising, entry)
    idle = measure.mean_over(time, ant, last - IDLE_SPAN, last)

    # PD is sampled at the falling edge, so the last pulse is that of the edge before PD while CLK is high, and
    # that of the edge after it while CLK is low.
    sent = last
    if entry - last >= clock / 2:
        later = rising[rising > entry]
        if len(later) == 0 or later[0] + IN_FLIGHT > min(limit, wave.end):
            raise MeasureError(f"{wave.path}: the record ends or PD is released before the rising edge after the "
                               f"PD rise at {entry / NS:.4f} ns has sent its pulse")
        sent = later[0]
    start = sent + IN_FLIGHT
    stop = min(entry + SLEEP_SPAN, limit, wave.end)
    return [("sleep_excursion_mv", measure.departure(time, ant, start, stop, idle) * 1e3)]


def wake_figures(wave, vdd):
    time = wave.time
    rising = measure.crossings(time, wave["clk"], vdd / 2, "rise")
    releases = measure.crossings(time, wave["pd"], vdd / 2, "fall")
    entries = measure.crossings(time, wave["pd"], vdd / 2, "rise")
    if len(releases) == 0 or len(entries) == 0:
        raise MeasureError(f"{wave.path}: {len(releases)} PD releases and {len(entries)} PD rises, "
                           f"needs at least one of each")
    clock = measure.period(rising)

    figures = []
    events = sorted([(instant, "release") for instant in releases] + [(instant, "entry") for instant in entries])
    for instant, kind in events:
        following = entries if kind == "release" else releases
        later = following[following > instant]
        limit = later[0] if len(later) else wave.end
        if kind == "release":
            figures += release_figures(wave, rising, instant, limit)
        else:
            figures += entry_figures(wave, rising, instant, limit, clock)
    return figures


# PD RACE

def lobe_change_pct(reference, pulse):
    """Worse lobe of a pulse against the same lobe of a reference pulse of the same sign."""
    pairs = ((reference.first_value, pulse.first_value), (reference.second_value, pulse.second_value))
    return max(abs(value - lobe) / abs(lobe) * 100 for lobe, value in pairs)


def edge_outcome(wave, edge, reference, idle):
    """'none', 'whole' or 'partial' for the pulse of one rising edge, against the reference pulse."""
    time, ant = wave.time, wave["ant"]
    if measure.departure(time, ant, edge, edge + PULSE_WINDOW, idle) < MAX_IDLE_DEPARTURE:
        return "none"
    try:
        shape = measure.lobes(time, ant, edge, edge + PULSE_WINDOW, idle)
    except MeasureError:
        return "partial"
    if shape.sign == reference.sign and lobe_change_pct(reference, shape) <= WHOLE_TOLERANCE_PCT:
        return "whole"
    return "partial"


def race_figures(wave, vdd):
    """Every rising edge from each PD rise to the next release sends a whole pulse or none. The reference is the
    pulse of the last rising edge before PD, with the same POL."""
    time, ant = wave.time, wave["ant"]
    rising = measure.crossings(time, wave["clk"], vdd / 2, "rise")
    entries = measure.crossings(time, wave["pd"], vdd / 2, "rise")
    releases = measure.crossings(time, wave["pd"], vdd / 2, "fall")
    if len(entries) == 0 or len(releases) == 0:
        raise MeasureError(f"{wave.path}: {len(releases)} PD releases and {len(entries)} PD rises, "
                           f"needs at least one of each")
    clock = measure.period(rising)

    partial, excursions = 0, []
    for entry in entries:
        later = releases[releases > entry]
        limit = later[0] if len(later) else wave.end
        last = measure.last_before(rising, entry)
        idle = measure.mean_over(time, ant, last - IDLE_SPAN, last)
        if measure.peak_to_peak(time, ant, last, last + PULSE_WINDOW) < MIN_PULSE_VPP:
            raise MeasureError(f"{wave.path}: no pulse at the edge at {last / NS:.4f} ns before the PD rise at "
                               f"{entry / NS:.4f} ns")
        reference = measure.lobes(time, ant, last, last + PULSE_WINDOW, idle)
        edges = rising[(rising > entry) & (rising + PULSE_WINDOW <= limit)]
        if len(edges) < 2:
            raise MeasureError(f"{wave.path}: {len(edges)} rising edges after the PD rise at {entry / NS:.4f} ns, "
                               f"needs two")
        outcomes = [edge_outcome(wave, edge, reference, idle) for edge in edges]
        partial += outcomes.count("partial")
        print(f"PD {(edges[0] - entry) / NS:.3f} ns before the edge at {edges[0] / NS:.2f} ns: "
              f"{', '.join(outcomes)}", file=sys.stderr)
        excursions += entry_figures(wave, rising, entry, limit, clock)

    return [("partial_pulses", partial)] + excursions


def pd_setup_figures(wave, vdd):
    """Smallest lead of PD over a falling edge from which every larger lead clears TAP_EN at that edge."""
    time, tap = wave.time, wave["tap"]
    falling = measure.crossings(time, wave["clk"], vdd / 2, "fall")
    entries = measure.crossings(time, wave["pd"], vdd / 2, "rise")
    if len(falling) < 2 or len(entries) == 0:
        raise MeasureError(f"{wave.path}: {len(falling)} falling CLK edges and {len(entries)} PD rises")
    clock = measure.period(falling)

    trials = []
    for entry in entries:
        edge = float(falling[np.argmin(np.abs(falling - entry))])
        if measure.value_at(time, tap, entry - SETTLED) < vdd / 2:
            raise MeasureError(f"{wave.path}: TAP_EN is low before the PD rise at {entry / NS:.4f} ns")
        if edge + clock + SETTLED > wave.end:
            raise MeasureError(f"{wave.path}: the record ends before the PD rise at {entry / NS:.4f} ns is seen")
        caught = measure.value_at(time, tap, edge + SETTLED) < vdd / 2
        if not caught and measure.value_at(time, tap, edge + clock + SETTLED) > vdd / 2:
            raise MeasureError(f"{wave.path}: TAP_EN is still high a period after the PD rise at "
                               f"{entry / NS:.4f} ns")
        trials.append((edge - entry, caught))

    trials.sort()
    for lead, caught in trials:
        print(f"PD {lead / NS:.3f} ns before a falling edge: {'cleared at it' if caught else 'cleared a period later'}",
              file=sys.stderr)
    if not trials[-1][1]:
        raise MeasureError(f"{wave.path}: PD {trials[-1][0] / NS:.4g} ns before a falling edge, the longest lead, "
                           f"does not clear TAP_EN at it")
    setup = trials[-1][0]
    for lead, caught in reversed(trials):
        if not caught:
            break
        setup = lead
    return [("setup_ns", setup / NS)]


# SUPPLY

def power_figures(wave, cycles, vdd):
    time = wave.time
    rising = measure.crossings(time, wave["clk"], vdd / 2, "rise")
    if len(rising) < cycles:
        raise MeasureError(f"{wave.path}: {len(rising)} rising CLK edges, {cycles} cycles asked")
    clock = measure.period(rising)
    measure.check_regular(rising[-cycles:])
    start = rising[-cycles] - POWER_LEAD
    draw = wave["vdd"] * wave["idd"] + wave["vtx"] * wave["itx"]
    return [("average_mw", measure.mean_over(time, draw, start, start + cycles * clock) * 1e3)]


def standby_figures(wave, running, stopped, vdd):
    time = wave.time
    rising = measure.crossings(time, wave["clk"], vdd / 2, "rise")
    supply = wave["idd"] + wave["itx"]
    figures = []
    for (start, stop), clocked in ((running, True), (stopped, False)):
        edges = np.count_nonzero((rising >= start) & (rising <= stop))
        if clocked and edges == 0:
            raise MeasureError(f"{wave.path}: CLK has no rising edge in the running window")
        if not clocked and edges:
            raise MeasureError(f"{wave.path}: CLK has {edges} rising edges in the stopped window")
        figures.append(("supply_ua", measure.mean_over(time, supply, start, stop) * 1e6))
    return figures


# CURRENT STEPS AND TIMING PATH

# Gate that each slot moves in a pulse of either sign, and the direction of its timed edge
MOVING_GATES = {
    1: {1: ("gp", "fall"), 2: ("gp", "fall"), 3: ("gp", "fall"), 4: ("gp", "rise"),
        5: ("gn", "rise"), 6: ("gn", "fall"), 7: ("gn", "fall"), 8: ("gn", "fall")},
    -1: {1: ("gn", "rise"), 2: ("gn", "rise"), 3: ("gn", "rise"), 4: ("gn", "fall"),
         5: ("gp", "fall"), 6: ("gp", "rise"), 7: ("gp", "rise"), 8: ("gp", "rise")},
}
SLOTS = range(1, 9)


def line_times(wave, edge):
    """Instants at which each stage output of the delay line crosses its complement."""
    return np.array([measure.first_after(wave.time, wave[f"d{slot}p"] - wave[f"d{slot}n"], 0.0, "rise", edge)
                     for slot in SLOTS])


def converter_figures(wave, edge, vdd):
    """Worst crossing skew of X against XB and worst 10-90 % edge of either, over the slots."""
    time, low, high = wave.time, 0.1 * vdd, 0.9 * vdd
    skew, edges = [], []
    for slot in SLOTS:
        rise = measure.first_after(time, wave[f"x{slot}"], vdd / 2, "rise", edge)
        fall = measure.first_after(time, wave[f"xb{slot}"], vdd / 2, "fall", edge)
        skew.append(abs(rise - fall))
        edges.append(measure.transition(time, wave[f"x{slot}"], low, high, "rise", edge))
        edges.append(measure.transition(time, wave[f"xb{slot}"], low, high, "fall", edge))
    return max(skew), max(edges)


def gate_edge(wave, edge, sign, vdd):
    return max(measure.transition(wave.time, wave[f"{gate}{slot}"], 0.1 * vdd, 0.9 * vdd, direction, edge)
               for slot, (gate, direction) in MOVING_GATES[sign].items())


def steps_figures(wave, vdd):
    """Skew between the P and N current steps of a slot, and the timing-path figures behind it."""
    time, current = wave.time, wave["iout"]
    rising = measure.crossings(time, wave["clk"], vdd / 2, "rise")
    if len(rising) < 2:
        raise MeasureError(f"{wave.path}: {len(rising)} rising CLK edges, needs two pulses")

    staircases, spacing, skews, x_edges, gate_edges, droops = {}, [], [], [], [], []
    for edge in rising[-2:]:
        idle = measure.mean_over(time, current, edge - IDLE_SPAN, edge)
        stop = edge + STEP_WINDOW
        sign = measure.lobes(time, current, edge, stop, idle).sign
        if sign in staircases:
            raise MeasureError(f"{wave.path}: both pulses start with the same sign")
        steps = measure.step_times(time, sign * (current - idle), edge, stop)
        staircases[sign] = steps - edge
        spacing.append(np.max(np.abs(np.diff(steps) - np.diff(line_times(wave, edge)))))
        skew, x_edge = converter_figures(wave, edge, vdd)
        skews.append(skew)
        x_edges.append(x_edge)
        gate_edges.append(gate_edge(wave, edge, sign, vdd))
        before = measure.mean_over(time, wave["vcore"], edge - IDLE_SPAN, edge)
        droops.append(before - measure.window(time, wave["vcore"], edge, stop)[1].min())

    skew = staircases[1] - staircases[-1]
    for slot, (positive, negative) in enumerate(zip(staircases[1], staircases[-1]), start=1):
        print(f"slot {slot}: positive {positive * 1e12:.2f} ps, negative {negative * 1e12:.2f} ps", file=sys.stderr)
    return [("step_skew_ps", float(np.max(np.abs(skew))) * 1e12),
            ("xskew_ps", max(skews) * 1e12),
            ("x_edge_ps", max(x_edges) * 1e12),
            ("gate_edge_ps", max(gate_edges) * 1e12),
            ("spacing_error_ps", float(max(spacing)) * 1e12),
            ("vdd_droop_mv", max(droops) * 1e3)]


# COMMAND LINE

def positive_count(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {text}")
    return value


def window_ns(text):
    try:
        start, stop = (float(part) * NS for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected START:END in ns, not '{text}'") from None
    if not stop > start:
        raise argparse.ArgumentTypeError(f"window '{text}' ends before it starts")
    return start, stop


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m kutpulse.post",
                                     description="Print bench figures from the waveform in $SIGNOFF_DIR.")
    benches = parser.add_subparsers(dest="bench", required=True)
    pulse = benches.add_parser("pulse")
    pulse.add_argument("--edges", type=positive_count, default=4)
    benches.add_parser("mask0")
    benches.add_parser("wake")
    benches.add_parser("sleep")
    benches.add_parser("race")
    benches.add_parser("pd_setup")
    benches.add_parser("steps")
    power = benches.add_parser("power")
    power.add_argument("--cycles", type=positive_count, default=16)
    standby = benches.add_parser("standby")
    standby.add_argument("--running", type=window_ns, required=True, metavar="START:END")
    standby.add_argument("--stopped", type=window_ns, required=True, metavar="START:END")
    return parser.parse_args(argv)


def figures_for(arguments):
    wave = read(run_folder() / f"{arguments.bench}.txt")
    vdd = supply_voltage(wave)
    if arguments.bench == "pulse":
        return pulse_figures(wave, arguments.edges, vdd)
    if arguments.bench == "mask0":
        return mask0_figures(wave, vdd)
    if arguments.bench in ("wake", "sleep"):
        return wake_figures(wave, vdd)
    if arguments.bench == "race":
        return race_figures(wave, vdd)
    if arguments.bench == "pd_setup":
        return pd_setup_figures(wave, vdd)
    if arguments.bench == "steps":
        return steps_figures(wave, vdd)
    if arguments.bench == "power":
        return power_figures(wave, arguments.cycles, vdd)
    return standby_figures(wave, arguments.running, arguments.stopped, vdd)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        figures = figures_for(arguments)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except (PostError, WaveformError, MeasureError) as error:
        print(f"kutpulse.post {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
