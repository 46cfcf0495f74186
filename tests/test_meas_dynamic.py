import numpy as np
import pytest

from cowrie_meas.dynamic import prime_cycles, sine_fit, sine_peak_power, sndr_db, spectrum


def white_noise(rms, size, seed):
    """Random signs of exactly the given rms in every sample."""
    # gaussian noise would scatter the windowed noise estimate by about 0.13 dB at 4096 points
    return rms * np.random.default_rng(seed).choice([-1.0, 1.0], size)


def test_sine_fit_uneven_samples():
    time = np.sort(np.random.default_rng(4).uniform(0.0, 0.05, 2000))
    duty = 0.5 + 0.4 * np.cos(2 * np.pi * 1e3 * time + 0.7) + white_noise(1e-3, time.size, 5)

    fit = sine_fit(time, duty, 1e3)
    assert fit.amplitude == pytest.approx(0.4, rel=1e-3)
    assert fit.phase == pytest.approx(0.7, abs=0.01)
    assert fit.offset == pytest.approx(0.5, abs=1e-4)
    assert fit.sinad_db == pytest.approx(20 * np.log10(0.4 / np.sqrt(2) / 1e-3), abs=0.2)


def test_sine_fit_residual_over_degrees_of_freedom():
    # 20 codes leave 17 degrees of freedom, so dividing by 20 would read the noise 0.7 dB low
    rng = np.random.default_rng(11)
    time = np.arange(20) * 125e-6
    powers = []
    for _ in range(4000):
        codes = 4096 + 3000 * np.cos(2 * np.pi * 1e3 * time + rng.uniform(0, 2 * np.pi)) + rng.normal(0, 2.0, 20)
        powers.append(sine_fit(time, codes, 1e3).residual_rms ** 2)
    assert np.mean(powers) == pytest.approx(4.0, rel=0.02)


def test_sine_fit_needs_seven_points():
    time = np.arange(7) / 8e3
    values = np.cos(2 * np.pi * 1e3 * time)
    assert sine_fit(time, values, 1e3).amplitude == pytest.approx(1.0)
    with pytest.raises(ValueError, match="need at least 7"):
        sine_fit(time[:6], values[:6], 1e3)


@pytest.mark.parametrize(
    "frequency, given, count, noise_rms, harmonic",
    [
        (1000.0, True, 4096, 3.0, 0.0),
        (1001.3, False, 4096, 3.0, 0.0),
        (1000.0, True, 4096, 0.0, 4.0),
        (1001.3, True, 4096, 0.0, 4.0),
        (1001.3, True, 16384, 3.0, 4.0),
    ],
)
def test_sndr(frequency, given, count, noise_rms, harmonic):
    # noise and harmonic together need a longer record, because their chance correlation scatters the result
    sample_rate, amplitude = 8e3, 3000.0
    angle = 2 * np.pi * frequency * np.arange(count) / sample_rate + 0.3
    codes = 4096 + amplitude * np.cos(angle) + harmonic * np.cos(3 * angle) + white_noise(noise_rms, count, 6)
    expected = 10 * np.log10((amplitude**2 / 2) / (noise_rms**2 + harmonic**2 / 2))
    measured = sndr_db(codes, sample_rate, frequency if given else None)
    assert measured == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize(
    "count, records, band",
    [
        (256, 400, (20.0, 4000.0)),
        (256, 400, (20.0, 2000.0)),
        (1024, 100, (20.0, 2000.0)),
    ],
)
def test_sndr_counts_the_excluded_bins(count, records, band):
    # one record of 256 codes scatters by 0.7 dB, so the noise power is averaged over fixed-seed records.
    # Leaving the lobes' bins out of the noise read 0.59, 1.28 and 0.25 dB high in these three cases.
    sample_rate, amplitude, sigma = 8e3, 3000.0, 2.0
    _, frequency = prime_cycles(1e3, count, sample_rate)
    angle = 2 * np.pi * frequency * np.arange(count) / sample_rate
    rng = np.random.default_rng(21)
    noise = []
    for _ in range(records):
        codes = 4096 + amplitude * np.cos(angle + rng.uniform(0, 2 * np.pi)) + rng.normal(0, sigma, count)
        noise.append(10 ** (-sndr_db(codes, sample_rate, frequency, band=band) / 10))
    measured = -10 * np.log10(np.mean(noise))
    in_band = sigma**2 * (band[1] - band[0]) / (sample_rate / 2)
    assert measured == pytest.approx(10 * np.log10((amplitude**2 / 2) / in_band), abs=0.2)


@pytest.mark.parametrize(
    "frequency, count, cycles",
    [
        (1000.0, 1024, 127),
        (1000.0, 256, 31),
        (500.0, 1024, 61),
        (100.0, 1040, 11),
        (50.0, 2048, 13),
        (3900.0, 1024, 499),
    ],
)
def test_prime_cycles(frequency, count, cycles):
    # 500 Hz lies midway between 61 and 67 cycles, and 13 cycles divide 1040 codes
    found, tone = prime_cycles(frequency, count, 8e3)
    assert found == cycles
    assert tone == pytest.approx(cycles * 8e3 / count, rel=1e-12)


@pytest.mark.parametrize(
    "frequency, count, sample_rate, message",
    [
        (0.0, 1024, 8e3, "positive"),
        (-1e3, 1024, 8e3, "positive"),
        (float("nan"), 1024, 8e3, "positive"),
        ("1 kHz", 1024, 8e3, "positive"),
        (1e3, 1024, 0.0, "positive"),
        (4e3, 1024, 8e3, "half the sample rate"),
        (1e3, 1024.5, 8e3, "whole number"),
        (1e3, "1024", 8e3, "whole number"),
        (1e3, 4, 8e3, "whole number"),
    ],
)
def test_prime_cycles_rejects_garbled_input(frequency, count, sample_rate, message):
    with pytest.raises(ValueError, match=message):
        prime_cycles(frequency, count, sample_rate)


def test_sndr_short_record():
    with pytest.raises(ValueError, match="at least"):
        sndr_db(np.cos(np.arange(40)), 8e3)


def test_spectrum_peak_of_coherent_sine():
    count, sample_rate = 256, 8e3
    codes = 4096 + 3000 * np.cos(2 * np.pi * 1e3 * np.arange(count) / sample_rate + 0.4)
    bins, power = spectrum(codes, sample_rate)
    assert bins.size == count // 2 + 1
    assert bins[32] == pytest.approx(1e3)
    assert int(np.argmax(power)) == 32
    assert power[32] == pytest.approx(sine_peak_power(count, 3000.0), rel=1e-9)
    assert power[0] < 1e-12 * power[32]


def test_spectrum_needs_a_long_record():
    with pytest.raises(ValueError, match="at least 80"):
        spectrum(np.ones(79), 8e3)
