import numbers
from typing import NamedTuple

import numpy as np
from scipy.signal import windows

# blackman-harris main lobe half width is 4 bins, plus one bin of guard
LOBE_BINS = 5
FIT_PARAMETERS = 3


class SineFit(NamedTuple):
    amplitude: float
    phase: float
    offset: float
    residual: np.ndarray

    @property
    def residual_rms(self):
        """Residual rms over its degrees of freedom, the points less the three fitted parameters."""
        return float(np.sqrt(np.sum(self.residual**2) / (self.residual.size - FIT_PARAMETERS)))

    @property
    def sinad_db(self):
        """Signal to noise and distortion from the fit residual."""
        return float(20 * np.log10(self.amplitude / np.sqrt(2) / self.residual_rms))


def sine_fit(time, values, frequency):
    """Least-squares fit of amplitude * cos(2 pi f t + phase) + offset at a known frequency."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise ValueError("time and values must be 1-D arrays of equal length")
    if time.size < 7:
        raise ValueError(f"{time.size} points, need at least 7 for a three-parameter fit")

    angle = 2 * np.pi * frequency * time
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(time)])
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ (cosine, sine, offset)
    return SineFit(float(np.hypot(cosine, sine)), float(np.arctan2(-sine, cosine)), float(offset), residual)


def spectrum(samples, sample_rate):
    """One-sided power spectrum of a record through a Blackman-Harris window, with its bin frequencies."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 16 * LOBE_BINS:
        raise ValueError(f"need a 1-D record of at least {16 * LOBE_BINS} samples")
    count = samples.size

    # remove the mean first so the large code offset does not leak through the sidelobes
    window = windows.blackmanharris(count, sym=False)
    power = np.abs(np.fft.rfft((samples - samples.mean()) * window)) ** 2
    power[1 : (count + 1) // 2] *= 2
    return np.fft.rfftfreq(count, 1 / sample_rate), power


def sine_peak_power(count, amplitude):
    """Power in the peak bin of spectrum() for a coherent sine of this amplitude."""
    window = windows.blackmanharris(count, sym=False)
    return 2 * (amplitude * window.sum() / 2) ** 2


def sndr_db(samples, sample_rate, frequency=None, band=(20.0, None)):
    """SNDR of a uniformly sampled tone from a Blackman-Harris windowed FFT.

    The signal is the power within LOBE_BINS of the peak. Noise and distortion are read from the in-band
    bins outside the signal lobe and the DC lobe (the first LOBE_BINS bins), and the in-band bins that
    those lobes cover are counted at the mean density of the bins that are kept, so the result stands
    for the whole band. The bins at DC and at half the sample rate are half as wide as the others and
    count as half a bin. Distortion in the kept bins enters that mean as well, so a record whose error is
    all harmonics reads low by up to the ratio of in-band to kept bins (0.14 dB at 1024 samples over
    the default band, 0.58 dB at 256)."""
    bins, power = spectrum(samples, sample_rate)
    count = np.asarray(samples).size

    # signal bin
    if frequency is None:
        peak = LOBE_BINS + 1 + int(np.argmax(power[LOBE_BINS + 1 :]))
    else:
        centre = int(round(frequency * count / sample_rate))
        low = max(centre - LOBE_BINS, 0)
        peak = low + int(np.argmax(power[low : centre + LOBE_BINS + 1]))
    if peak <= 2 * LOBE_BINS:
        raise ValueError(f"tone at bin {peak} is too close to DC")
    lobe = slice(peak - LOBE_BINS, peak + LOBE_BINS + 1)
    signal = power[lobe].sum()

    # noise and distortion in band
    low, high = band
    high = sample_rate / 2 if high is None else high
    in_band = (bins >= low) & (bins <= high)
    kept = in_band.copy()
    kept[: LOBE_BINS + 1] = False
    kept[lobe] = False
    if not kept.any():
        raise ValueError(f"no noise bins between {low:.6g} Hz and {high:.6g} Hz")

    # excluded bins at the mean density of the kept ones
    width = np.ones(bins.size)
    width[0] = 0.5
    if count % 2 == 0:
        width[-1] = 0.5
    noise = power[kept].sum() * width[in_band].sum() / width[kept].sum()
    return float(10 * np.log10(signal / noise))


def prime_cycles(frequency, count, sample_rate):
    """(cycles, tone frequency) of the tone nearest to frequency with a prime number of cycles in count samples.

    A prime that divides count is passed over, so that every sample of the record meets another phase of
    the tone. Of two primes equally near, the lower is taken. The wanted frequency must lie below half
    the sample rate, and the tone always does."""
    for name, value in (("frequency", frequency), ("sample rate", sample_rate)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} {value!r} is not a positive number")
    if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 8:
        raise ValueError(f"record length {count!r} is not a whole number of at least 8 samples")
    if frequency >= sample_rate / 2:
        raise ValueError(f"{frequency:g} Hz is not below half the sample rate of {sample_rate:g} Hz")

    # primes below half the record, by a sieve
    count = int(count)
    limit = (count + 1) // 2
    sieve = np.ones(limit, dtype=bool)
    sieve[:2] = False
    for factor in range(2, int(limit**0.5) + 1):
        if sieve[factor]:
            sieve[factor * factor :: factor] = False
    primes = [int(prime) for prime in np.flatnonzero(sieve) if count % prime]
    if not primes:
        raise ValueError(f"every prime below {limit} divides the record of {count} samples")

    wanted = frequency * count / sample_rate
    cycles = min(primes, key=lambda prime: (abs(prime - wanted), prime))
    return cycles, cycles * sample_rate / count
