import numpy as np


def _check_sweep(frequency, *vectors):
    frequency = np.asarray(frequency, dtype=float)
    vectors = [np.asarray(vector, dtype=complex) for vector in vectors]
    if frequency.ndim != 1 or any(vector.shape != frequency.shape for vector in vectors):
        raise ValueError("frequency and loop data must be 1-D arrays of equal length")
    if frequency.size < 3:
        raise ValueError(f"{frequency.size} points, need at least 3")
    if not np.all(np.isfinite(frequency)) or not all(np.all(np.isfinite(vector)) for vector in vectors):
        raise ValueError("non-finite value in the sweep")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and strictly increasing")
    return frequency, vectors


def return_ratio(v_amplifier, v_load, i_amplifier, i_load):
    """Loop gain from a double injection at one break.

    The combination is that of R. D. Middlebrook, "Measurement of loop gain in feedback systems",
    and M. Tian et al., "Striving for small-signal stability". The voltage run drives a series source between the amplifier side and the load side of
    the break and gives v_amplifier and v_load. The current run drives a shunt source into
    the break and gives i_amplifier, the current from the amplifier into the break, and
    i_load, the current from the break into the load. For negative feedback the result is
    positive at low frequency.
    """
    arrays = [np.asarray(value, dtype=complex) for value in (v_amplifier, v_load, i_amplifier, i_load)]
    if any(array.shape != arrays[0].shape for array in arrays):
        raise ValueError("injection results must have equal shapes")
    if any(np.any(array == 0) for array in (arrays[1], arrays[3])):
        raise ValueError("load-side voltage or current is zero, so the injection did not reach the load")
    voltage_ratio = -arrays[0] / arrays[1]
    current_ratio = -arrays[2] / arrays[3]
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop_gain, above=1e6):
    """Crossing frequency and phase margin in degrees at the one falling 0 dB crossing above a frequency.

    Raises ValueError unless exactly one falling crossing lies above the given frequency.
    """
    frequency, (loop_gain,) = _check_sweep(frequency, loop_gain)
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # interpolate each crossing in log frequency
    index = np.flatnonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))
    log_frequency = np.log10(frequency)
    fraction = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    at = 10 ** (log_frequency[index] + fraction * (log_frequency[index + 1] - log_frequency[index]))
    phase_at = phase[index] + fraction * (phase[index + 1] - phase[index])

    keep = at > above
    if np.count_nonzero(keep) != 1:
        found = ", ".join(f"{value:.4g} Hz" for value in at[keep]) or "none"
        raise ValueError(f"need exactly one falling 0 dB crossing above {above:.4g} Hz, found {found}")

    # a loop whose opened form has a right-half-plane pole gains phase before it crosses, so the
    # margin is taken to the nearest odd multiple of 180 degrees
    margin = (180 + phase_at[keep][0] + 180) % 360 - 180
    return float(at[keep][0]), float(margin)


def unity_gain_frequency(frequency, gain):
    """First frequency at which |gain| falls through 1, interpolated in log frequency."""
    frequency, (gain,) = _check_sweep(frequency, gain)
    magnitude_db = 20 * np.log10(np.abs(gain))
    index = np.flatnonzero((magnitude_db[:-1] > 0) & (magnitude_db[1:] <= 0))
    if index.size == 0:
        raise ValueError("gain never falls through 0 dB")
    first = index[0]
    fraction = magnitude_db[first] / (magnitude_db[first] - magnitude_db[first + 1])
    log_frequency = np.log10(frequency)
    return float(10 ** (log_frequency[first] + fraction * (log_frequency[first + 1] - log_frequency[first])))
