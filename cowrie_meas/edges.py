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


def recovery_time(rising, falling, release, settled_duty, tolerance=1e-3, min_periods=5):
    """Time from release to the start of the first whole period from which on every whole period's
    duty cycle is within tolerance of settled_duty, relative to it. At least min_periods periods
    must stay within it, or the signal is taken as never settling."""
    rising = np.asarray(rising, dtype=float)
    if rising.ndim != 1 or not np.all(np.isfinite(rising)) or np.any(np.diff(rising) <= 0):
        raise ValueError("rising edges must be finite and strictly increasing")
    if not (np.isfinite(release) and 0 < settled_duty < 1):
        raise ValueError(f"release {release} s or settled duty {settled_duty} is not usable")

    rising = rising[rising >= release]
    if rising.size < 2:
        raise ValueError(f"{max(rising.size - 1, 0)} whole periods after {release:.6g} s, the signal does not come back")
    _, duty = period_duty(rising, falling)

    outside = np.flatnonzero(np.abs(duty - settled_duty) > tolerance * settled_duty)
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if duty.size - first < min_periods:
        raise ValueError(
            f"{duty.size - first} whole periods within {tolerance:g} of duty {settled_duty:.6g} at the end,"
            f" need {min_periods}"
        )
    return rising[first] - release
