import numpy as np
import pytest

from cowrie_meas.edges import crossings, duty_frequency, period_duty, recovery_time

FREQUENCY = 2.3e6
PERIOD = 1 / FREQUENCY
RAMP = 20e-9
SUPPLY = 1.2


def square_wave(duties, start, stop, seed=1):
    """Trapezoid wave with one duty cycle per period, sampled at uneven steps of 0.5 ns to 3 ns."""
    knots_time, knots_value = [], []
    for index, duty in enumerate(duties):
        rise, fall = index * PERIOD, (index + duty) * PERIOD
        knots_time += [rise - RAMP / 2, rise + RAMP / 2, fall - RAMP / 2, fall + RAMP / 2]
        knots_value += [0.0, SUPPLY, SUPPLY, 0.0]

    rng = np.random.default_rng(seed)
    time = start + np.cumsum(rng.uniform(0.5e-9, 3e-9, size=int((stop - start) / 0.5e-9) + 1))
    time = time[time < stop]
    return time, np.interp(time, knots_time, knots_value)


def test_crossings_interpolate():
    rising, falling = crossings([0, 1, 2, 3, 4], [0, 1, 1, 0, 0], 0.25)
    assert rising == pytest.approx([0.25]) and falling == pytest.approx([2.75])

    # a sample exactly on the threshold gives one edge
    rising, falling = crossings([0, 1, 2], [0, 0.5, 1], 0.5)
    assert rising == pytest.approx([1.0]) and falling.size == 0


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_duty_and_frequency(duty):
    time, value = square_wave([duty] * 12, 0.1 * PERIOD, 11.2 * PERIOD)
    rising, falling = crossings(time, value, SUPPLY / 2)
    measured_duty, frequency = duty_frequency(rising, falling)
    assert measured_duty == pytest.approx(duty, abs=1e-9)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-9)


def test_partial_periods_ignored():
    time, value = square_wave([0.3] * 8, 0.5 * PERIOD, 6.25 * PERIOD, seed=2)
    rising, falling = crossings(time, value, SUPPLY / 2)
    assert value[0] < SUPPLY / 2 < value[-1]
    assert duty_frequency(rising, falling)[0] == pytest.approx(0.3, abs=1e-9)


def test_time_range_and_period_duty():
    time, value = square_wave([0.3] * 8 + [0.7] * 8, -0.5 * PERIOD, 16 * PERIOD, seed=3)
    rising, falling = crossings(time, value, SUPPLY / 2)
    early, _ = duty_frequency(rising, falling, stop=7.5 * PERIOD)
    late, _ = duty_frequency(rising, falling, start=7.5 * PERIOD)
    assert early == pytest.approx(0.3, abs=1e-9) and late == pytest.approx(0.7, abs=1e-9)

    middle, duty = period_duty(rising, falling)
    assert middle == pytest.approx((np.arange(15) + 0.5) * PERIOD, rel=1e-9)
    assert duty == pytest.approx([0.3] * 8 + [0.7] * 7, abs=1e-9)


def test_too_few_periods():
    time, value = square_wave([0.3] * 3, 0.5 * PERIOD, 2.6 * PERIOD)
    rising, falling = crossings(time, value, SUPPLY / 2)
    with pytest.raises(ValueError, match="1 whole periods"):
        duty_frequency(rising, falling)

    time, value = square_wave([0.3] * 5, 0.5 * PERIOD, 4.6 * PERIOD)
    rising, falling = crossings(time, value, SUPPLY / 2)
    with pytest.raises(ValueError, match="3 whole periods"):
        duty_frequency(rising, falling, min_periods=5)


def test_edges_must_alternate():
    with pytest.raises(ValueError, match="2 falling edges"):
        duty_frequency([0.0, 1.0, 2.0], [0.3, 0.5, 1.3])


def test_recovery_time_at_known_period():
    # held high across the release, then four periods off the settled duty
    duties = [0.5] * 3 + [0.9] * 3 + [0.6, 0.76, 0.7508, 0.7507] + [0.75] * 9
    time, value = square_wave(duties, 0.2 * PERIOD, 18.9 * PERIOD, seed=4)
    value[(time > 3.2 * PERIOD) & (time < 6.8 * PERIOD)] = SUPPLY
    rising, falling = crossings(time, value, SUPPLY / 2)
    release = 6.3 * PERIOD

    # 0.7507 is within 0.1% of 0.75, while 0.7508 is not, though within 1e-3 absolute
    assert recovery_time(rising, falling, release, 0.75) == pytest.approx(2.7 * PERIOD, rel=1e-6)
    assert recovery_time(rising, falling, release, 0.75, tolerance=2e-3) == pytest.approx(1.7 * PERIOD, rel=1e-6)
    assert recovery_time(rising, falling, release, 0.75, tolerance=0.02) == pytest.approx(0.7 * PERIOD, rel=1e-6)
    assert recovery_time(rising, falling, release, 0.75, tolerance=1e-4) == pytest.approx(3.7 * PERIOD, rel=1e-6)


def test_recovery_time_late_excursion_counts():
    duties = [0.75] * 4 + [0.7] + [0.75] * 8
    time, value = square_wave(duties, 0.1 * PERIOD, 12.9 * PERIOD, seed=5)
    rising, falling = crossings(time, value, SUPPLY / 2)
    assert recovery_time(rising, falling, 0.5 * PERIOD, 0.75) == pytest.approx(4.5 * PERIOD, rel=1e-6)


def test_recovery_time_swapped_edges_never_settle():
    time, value = square_wave([0.75] * 12, 0.1 * PERIOD, 11.9 * PERIOD, seed=6)
    rising, falling = crossings(time, value, SUPPLY / 2)
    assert recovery_time(rising, falling, 0.5 * PERIOD, 0.75) == pytest.approx(0.5 * PERIOD, rel=1e-6)
    with pytest.raises(ValueError, match="0 whole periods within"):
        recovery_time(falling, rising, 0.5 * PERIOD, 0.75)


def test_recovery_time_too_few_settled_periods():
    duties = [0.6] * 8 + [0.75] * 4
    time, value = square_wave(duties, 0.1 * PERIOD, 11.9 * PERIOD, seed=7)
    rising, falling = crossings(time, value, SUPPLY / 2)
    with pytest.raises(ValueError, match="3 whole periods within"):
        recovery_time(rising, falling, 0.5 * PERIOD, 0.75)
    assert recovery_time(rising, falling, 0.5 * PERIOD, 0.75, min_periods=3) == pytest.approx(7.5 * PERIOD, rel=1e-6)


def test_recovery_time_signal_never_comes_back():
    time, value = square_wave([0.75] * 4, 0.1 * PERIOD, 8 * PERIOD, seed=8)
    value[time > 3.5 * PERIOD] = SUPPLY
    rising, falling = crossings(time, value, SUPPLY / 2)
    with pytest.raises(ValueError, match="0 whole periods after.*does not come back"):
        recovery_time(rising, falling, 3.6 * PERIOD, 0.75)


@pytest.mark.parametrize(
    "rising, falling, release, duty, message",
    [
        ([], [], 0.0, 0.75, "1 whole periods|0 whole periods"),
        ([0.0, 2.0, 1.0], [0.5, 1.5], 0.0, 0.75, "strictly increasing"),
        ([0.0, np.nan, 2.0], [0.5, 1.5], 0.0, 0.75, "strictly increasing"),
        ([0.0, 1.0, 2.0], [0.5, 1.5], np.nan, 0.75, "not usable"),
        ([0.0, 1.0, 2.0], [0.5, 1.5], 0.0, 75.0, "not usable"),
        ([0.0, 1.0, 2.0], [0.5, 0.7, 1.5], 0.0, 0.75, "2 falling edges"),
    ],
)
def test_recovery_time_garbled_input(rising, falling, release, duty, message):
    with pytest.raises(ValueError, match=message):
        recovery_time(rising, falling, release, duty)
