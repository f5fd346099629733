from dataclasses import dataclass

import numpy as np


class WaveformError(Exception):
    pass


@dataclass
class Edges:
    rising: np.ndarray
    falling: np.ndarray

    @property
    def all(self):
        return np.sort(np.concatenate([self.rising, self.falling]))


@dataclass
class Problem:
    kind: str
    time: float
    detail: str

    def __str__(self):
        return f"{self.kind} at {self.time * 1e6:.4f} us: {self.detail}"


def _window(times, start, stop):
    keep = np.ones(len(times), dtype=bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times <= stop
    return times[keep]


def edges(time, values, threshold, start=None, stop=None):
    time = np.asarray(time, dtype=float)
    high = np.asarray(values, dtype=float) >= threshold
    change = np.flatnonzero(high[1:] != high[:-1])

    # linear interpolation between the samples either side
    v0 = np.asarray(values, dtype=float)[change]
    v1 = np.asarray(values, dtype=float)[change + 1]
    t0, t1 = time[change], time[change + 1]
    crossing = t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)

    rising = high[change + 1]
    return Edges(_window(crossing[rising], start, stop), _window(crossing[~rising], start, stop))


def rising_edges(time, values, threshold, start=None, stop=None):
    return edges(time, values, threshold, start, stop).rising


def half_periods(time, values, threshold, start=None, stop=None):
    """Starts and lengths, edge to edge of either sense."""
    crossings = edges(time, values, threshold, start, stop).all
    return crossings[:-1], np.diff(crossings)


def pair_periods(time, values, threshold, start=None, stop=None):
    """Starts and lengths of whole output periods, rising edge to rising edge."""
    rising = rising_edges(time, values, threshold, start, stop)
    return rising[:-1], np.diff(rising)


def pair_frequencies(time, values, threshold, start=None, stop=None):
    starts, periods = pair_periods(time, values, threshold, start, stop)
    return starts, 1.0 / periods


def average_frequency(time, values, threshold, start=None, stop=None, minimum_pairs=1):
    """Whole pairs between the first and the last rising edge inside the window."""
    rising = rising_edges(time, values, threshold, start, stop)
    pairs = len(rising) - 1
    if pairs < minimum_pairs:
        raise WaveformError(f"{max(pairs, 0)} whole pairs in the window, {minimum_pairs} needed")
    return pairs / (rising[-1] - rising[0])


def find_problems(time, values, threshold, start_level=None, start=None, stop=None, ratio=1.5):
    problems = []
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)

    if start_level is not None:
        if start_level not in ("low", "high"):
            raise ValueError(f"start_level must be 'low' or 'high', not {start_level!r}")
        first = 0 if start is None else int(np.searchsorted(time, start))
        level = "high" if values[min(first, len(values) - 1)] >= threshold else "low"
        if level != start_level:
            problems.append(Problem("inverted polarity", time[min(first, len(time) - 1)],
                                    f"starts {level}, expected {start_level}"))

    starts, periods = pair_periods(time, values, threshold, start, stop)
    if len(periods):
        median = np.median(periods)
        for begin, period in zip(starts, periods):
            if period > ratio * median:
                problems.append(Problem("doubled period", begin,
                                        f"pair of {period * 1e6:.4f} us, median {median * 1e6:.4f} us"))

    starts, halves = half_periods(time, values, threshold, start, stop)
    if len(halves):
        median = np.median(halves)
        for begin, half in zip(starts, halves):
            if half > ratio * median:
                problems.append(Problem("missing event", begin,
                                        f"half-period of {half * 1e6:.4f} us, median {median * 1e6:.4f} us"))

    return sorted(problems, key=lambda problem: problem.time)


def check_periods(time, values, threshold, start_level=None, start=None, stop=None, ratio=1.5):
    problems = find_problems(time, values, threshold, start_level, start, stop, ratio)
    if problems:
        raise WaveformError("; ".join(str(problem) for problem in problems))


def worst_index(values):
    """Index of the largest magnitude, the first one on a tie."""
    values = np.asarray(values)
    if values.size == 0:
        raise ValueError("no values to choose from")
    return int(np.argmax(np.abs(values)))


def worst(values):
    """Largest magnitude, sign kept."""
    values = np.asarray(values)
    return values.flat[worst_index(values.ravel())].item()
