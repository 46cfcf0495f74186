import numpy as np


def crossings(time, value, threshold):
    """Rising and falling crossing times of a threshold, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise ValueError("time and value must be 1-D arrays of equal length")

    above = value >= threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = value[index], value[index + 1]
    fraction = (threshold - before) / (after - before)
    at = time[index] + fraction * (time[index + 1] - time[index])

    rising = above[index + 1]
    return at[rising], at[~rising]


def _high_times(rising, falling):
    """High time of every whole period between consecutive rising edges."""
    falling = np.asarray(falling, dtype=float)
    first = np.searchsorted(falling, rising[:-1], side="right")
    count = np.searchsorted(falling, rising[1:], side="left") - first
    if np.any(count != 1):
        period = int(np.flatnonzero(count != 1)[0])
        raise ValueError(f"period starting at {rising[period]:.6g} s has {count[period]} falling edges, expected 1")
    return falling[first] - rising[:-1]


def period_duty(rising, falling):
    """Duty cycle of each whole period, placed at the middle of the period."""
    rising = np.asarray(rising, dtype=float)
    if rising.size < 2:
        raise ValueError("need at least two rising edges")
    period = np.diff(rising)
    return rising[:-1] + period / 2, _high_times(rising, falling) / period


def duty_frequency(rising, falling, start=-np.inf, stop=np.inf, min_periods=2):
    """Duty cycle and frequency over the whole periods between start and stop."""
    rising = np.asarray(rising, dtype=float)
    rising = rising[(rising >= start) & (rising <= stop)]
    periods = rising.size - 1
    if periods < min_periods:
        raise ValueError(f"{max(periods, 0)} whole periods between {start:.6g} s and {stop:.6g} s, need {min_periods}")

    span = rising[-1] - rising[0]
    return _high_times(rising, falling).sum() / span, periods / span
