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
    """SNDR of a uniformly sampled tone from a Blackman-Harris windowed FFT."""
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
    in_band[: LOBE_BINS + 1] = False
    in_band[lobe] = False
    if not in_band.any():
        raise ValueError(f"no noise bins between {low:.6g} Hz and {high:.6g} Hz")
    return float(10 * np.log10(signal / power[in_band].sum()))
