from dataclasses import dataclass

import numpy as np

RESAMPLE_STEP = 0.25e-12  # s
FFT_POINTS = 2**20  # 3.8 MHz bins at RESAMPLE_STEP
PULSE_MARGIN = 1.5  # lobe spacings either side of the lobes

# The spectral window tapers outside the pulse, not inside it, because a taper over the
# pulse itself moves the peak of a flat-topped spectrum by tens of MHz.
TAPER = 0.25  # lobe spacings


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Lobes:
    first_time: float
    first_value: float
    second_time: float
    second_value: float

    @property
    def spacing(self):
        return self.second_time - self.first_time

    @property
    def sign(self):
        return 1 if self.first_value > 0 else -1


# EDGES

def crossings(time, values, level, direction):
    above = values > level
    if direction == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    elif direction == "fall":
        index = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    start, stop = time[index], time[index + 1]
    low, high = values[index], values[index + 1]
    return start + (level - low) * (stop - start) / (high - low)


def first_after(time, values, level, direction, instant):
    found = crossings(time, values, level, direction)
    found = found[found > instant]
    if len(found) == 0:
        raise MeasureError(f"no {direction} through {level:.4g} after {instant * 1e9:.4f} ns")
    return float(found[0])


def transition(time, values, low, high, direction, instant):
    """10 to 90 % time of the first edge after instant, between the levels low and high."""
    if direction == "rise":
        start = first_after(time, values, low, "rise", instant)
        return first_after(time, values, high, "rise", start) - start
    start = first_after(time, values, high, "fall", instant)
    return first_after(time, values, low, "fall", start) - start


def period(edges):
    if len(edges) < 2:
        raise MeasureError("fewer than two edges, no clock period")
    return float(np.median(np.diff(edges)))


def check_regular(edges, tolerance=0.01):
    spacing = np.diff(edges)
    typical = np.median(spacing)
    if np.any(np.abs(spacing - typical) > tolerance * typical):
        raise MeasureError(
            f"irregular clock: edge spacing {spacing.min() * 1e9:.4g} to {spacing.max() * 1e9:.4g} ns")


def value_at(time, values, instant):
    check_covers(time, instant, instant)
    return float(np.interp(instant, time, values))


def last_before(edges, instant):
    earlier = edges[edges < instant]
    if len(earlier) == 0:
        raise MeasureError(f"no edge before {instant * 1e9:.4f} ns")
    return float(earlier[-1])


# WINDOWS

def check_covers(time, start, stop):
    slack = 1e-15
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"waveform covers {time[0] * 1e9:.4f} to {time[-1] * 1e9:.4f} ns, "
            f"window {start * 1e9:.4f} to {stop * 1e9:.4f} ns asked")


def window(time, values, start, stop):
    if stop <= start:
        raise MeasureError(f"empty window {start * 1e9:.4f} to {stop * 1e9:.4f} ns")
    check_covers(time, start, stop)
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, values)


def mean_over(time, values, start, stop):
    times, samples = window(time, values, start, stop)
    return float(np.trapezoid(samples, times) / (stop - start))


def peak_to_peak(time, values, start, stop):
    _, samples = window(time, values, start, stop)
    return float(samples.max() - samples.min())


def departure(time, values, start, stop, idle):
    _, samples = window(time, values, start, stop)
    return float(np.max(np.abs(samples - idle)))


# PULSE SHAPE

def lobes(time, values, start, stop, idle):
    times, samples = window(time, values, start, stop)
    samples = samples - idle
    high, low = int(np.argmax(samples)), int(np.argmin(samples))
    if samples[high] <= 0 or samples[low] >= 0:
        raise MeasureError(f"pulse in {start * 1e9:.4f} to {stop * 1e9:.4f} ns has no lobe of one sign")
    first, second = sorted((high, low))
    return Lobes(float(times[first]), float(samples[first]), float(times[second]), float(samples[second]))


def pulse_extent(pulse):
    margin = PULSE_MARGIN * pulse.spacing
    return pulse.first_time - margin, pulse.second_time + margin


def mirror_error_pct(positive, negative):
    """Worse lobe of an inverted negative pulse against the positive one."""
    pairs = ((positive.first_value, negative.first_value), (positive.second_value, negative.second_value))
    return max(abs(-lobe_negative - lobe_positive) / abs(lobe_positive) * 100
               for lobe_positive, lobe_negative in pairs)


# CURRENT STEPS

# Port current after each slot of a positive pulse, in 30ths of the widest step.
STAIRCASE = (0, 8, 24, 30, 0, -30, -24, -8, 0)


def step_times(time, values, start, stop):
    """50% points of the eight steps of a positive staircase over [start, stop].

    Levels above zero are scaled by the largest sample and levels below zero by the smallest, so the P and N
    sides are each measured against their own peak.
    """
    times, samples = window(time, values, start, stop)
    top, bottom = samples.max(), -samples.min()
    if top <= 0 or bottom <= 0:
        raise MeasureError(f"current in {start * 1e9:.4f} to {stop * 1e9:.4f} ns has no step of one sign")

    instants = []
    after = start
    for before, level in zip(STAIRCASE[:-1], STAIRCASE[1:]):
        middle = (before + level) / 2 / 30
        threshold = middle * (top if middle > 0 else bottom)
        found = crossings(times, samples, threshold, "rise" if level > before else "fall")
        found = found[found > after]
        if len(found) == 0:
            raise MeasureError(f"step {len(instants) + 1} never crosses {threshold:.4g} after "
                               f"{after * 1e9:.4f} ns")
        after = float(found[0])
        instants.append(after)
    return np.array(instants)


# SPECTRUM

def cosine_window(times, start, stop, taper):
    weight = np.ones_like(times)
    rising = times < start
    weight[rising] = 0.5 + 0.5 * np.cos(np.pi * (start - times[rising]) / taper)
    falling = times > stop
    weight[falling] = 0.5 + 0.5 * np.cos(np.pi * (times[falling] - stop) / taper)
    return weight


def spectral_peak(time, values, start, stop, taper, step=RESAMPLE_STEP):
    """Frequency of the largest spectral magnitude of values over [start, stop].

    values must already have the idle level removed. The window is flat over
    [start, stop] and falls to zero over taper outside it.
    """
    check_covers(time, start - taper, stop + taper)
    times = np.arange(start - taper, stop + taper, step)
    samples = np.interp(times, time, values) * cosine_window(times, start, stop, taper)
    points = max(FFT_POINTS, 4 * 2 ** int(np.ceil(np.log2(len(times)))))
    magnitude = np.abs(np.fft.rfft(samples, points))

    # Skip the DC bin, then refine the largest bin by a parabola through its neighbours. A pulse with a
    # large mean peaks at DC, where the largest other bin is no local maximum; the refinement is then kept
    # within half a bin, so such a pulse reads as a peak near 0 GHz and never below it.
    peak_bin = int(np.argmax(magnitude[1:])) + 1
    if peak_bin >= len(magnitude) - 1 or magnitude[peak_bin] == 0:
        raise MeasureError(f"no spectral peak in {start * 1e9:.4f} to {stop * 1e9:.4f} ns")
    left, centre, right = magnitude[peak_bin - 1:peak_bin + 2]
    curvature = left - 2 * centre + right
    offset = 0.5 * (left - right) / curvature if curvature < 0 else 0.0
    offset = min(max(offset, -0.5), 0.5)
    return (peak_bin + offset) / (points * step)
