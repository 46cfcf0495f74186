import numpy as np
import pytest
from scipy.optimize import brentq

from cowrie_meas.loop import phase_margin, return_ratio, unity_gain_frequency

FREQUENCY = np.logspace(1, 9, 801)


def two_pole(frequency, gain, first_pole, second_pole):
    return gain / ((1 + 1j * frequency / first_pole) * (1 + 1j * frequency / second_pole))


def exact_margin(gain, first_pole, second_pole):
    crossing = brentq(lambda f: abs(two_pole(f, gain, first_pole, second_pole)) - 1, 1e3, 1e10)
    return crossing, 180 - np.degrees(np.arctan(crossing / first_pole) + np.arctan(crossing / second_pole))


@pytest.mark.parametrize("second_pole", [60e6, 20e6])
def test_one_crossing(second_pole):
    gain, first_pole = 1e4, 3e3
    crossing, margin = phase_margin(FREQUENCY, two_pole(FREQUENCY, gain, first_pole, second_pole))
    expected_crossing, expected_margin = exact_margin(gain, first_pole, second_pole)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_crossing_below_limit_is_ignored():
    # band-pass loop like the integrator with its DC path: up through 0 dB near 10 Hz, down near 1 kHz, up again
    low = 1j * FREQUENCY / 30 / (1 + 1j * FREQUENCY / 30) * 0.5 / (1 + 1j * FREQUENCY / 1e3)
    loop_gain = low + two_pole(FREQUENCY, 1e4, 3e3, 60e6) * (1j * FREQUENCY / 1e5) / (1 + 1j * FREQUENCY / 1e5)
    crossing, margin = phase_margin(FREQUENCY, loop_gain)
    assert 5e6 < crossing < 100e6
    assert 0 < margin < 180


def test_phase_lead_before_crossing():
    # an all-pass pair of right-half-plane poles adds a whole turn of phase below the crossing
    all_pass = ((1 + 1j * FREQUENCY / 1e4) / (1 - 1j * FREQUENCY / 1e4)) ** 2
    crossing, margin = phase_margin(FREQUENCY, two_pole(FREQUENCY, 1e4, 3e3, 60e6) * all_pass)
    expected_crossing, expected_margin = exact_margin(1e4, 3e3, 60e6)
    assert crossing == pytest.approx(expected_crossing, rel=0.01)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def test_right_half_plane_pole_without_encirclement():
    # the phase climbs to +81 degrees and never passes 180, which leaves the closed loop unstable
    loop_gain = 100 / ((1 - 1j * FREQUENCY / 3e4) * (1 + 1j * FREQUENCY / 20e6))
    _, margin = phase_margin(FREQUENCY, loop_gain)
    assert margin == pytest.approx(-99.0, abs=0.5)


def test_positive_feedback_is_not_a_margin():
    loop_gain = -two_pole(FREQUENCY, 1e4, 3e3, 60e6)
    _, margin = phase_margin(FREQUENCY, loop_gain)
    _, expected = exact_margin(1e4, 3e3, 60e6)
    assert abs(margin - expected) == pytest.approx(180, abs=0.5)


def test_two_crossings_fail():
    # a notch near 20 MHz pulls the gain below 0 dB and lets it rise again
    notch = (1 + (1j * FREQUENCY / 20e6) / 50 + (1j * FREQUENCY / 20e6) ** 2) / (
        1 + (1j * FREQUENCY / 20e6) * 2 + (1j * FREQUENCY / 20e6) ** 2
    )
    loop_gain = two_pole(FREQUENCY, 1e5, 3e3, 300e6) * notch
    with pytest.raises(ValueError, match="exactly one"):
        phase_margin(FREQUENCY, loop_gain)


def test_no_crossing_fails():
    with pytest.raises(ValueError, match="exactly one"):
        phase_margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 3e3, 60e6))
    with pytest.raises(ValueError, match="exactly one"):
        phase_margin(FREQUENCY, two_pole(FREQUENCY, 1e9, 3e3, 60e6))


def test_crossing_only_below_limit_fails():
    with pytest.raises(ValueError, match="exactly one"):
        phase_margin(FREQUENCY, two_pole(FREQUENCY, 100, 3e3, 60e6))


@pytest.mark.parametrize(
    "frequency, loop_gain",
    [
        (FREQUENCY, np.where(FREQUENCY > 1e7, np.nan, 1e4 / (1 + 1j * FREQUENCY / 3e3))),
        (FREQUENCY[:-1], two_pole(FREQUENCY, 1e4, 3e3, 60e6)),
        (FREQUENCY[::-1], two_pole(FREQUENCY, 1e4, 3e3, 60e6)),
        (FREQUENCY[:2], two_pole(FREQUENCY[:2], 1e4, 3e3, 60e6)),
        (np.vstack([FREQUENCY, FREQUENCY]), np.vstack([FREQUENCY, FREQUENCY])),
    ],
)
def test_garbled_input_fails(frequency, loop_gain):
    with pytest.raises(ValueError):
        phase_margin(frequency, loop_gain)


def break_point(gain, forward, amplifier_admittance, load_admittance):
    """Both injection runs on an amplifier (Norton) driving a load, with the return path forward."""
    # voltage run: v_load = v_amplifier + 1, series current equal on both sides
    v_load = amplifier_admittance / (amplifier_admittance + load_admittance - gain * forward)
    v_amplifier = v_load - 1
    # current run: unit current into the joined node
    node = 1 / (amplifier_admittance + load_admittance - gain * forward)
    i_amplifier = (gain * forward - amplifier_admittance) * node
    i_load = load_admittance * node
    return v_amplifier, v_load, i_amplifier, i_load


def test_return_ratio_matches_model():
    omega = 2 * np.pi * FREQUENCY
    gain = -2e-4 / (1 + 1j * FREQUENCY / 1e4)
    forward = 0.8 / (1 + 1j * FREQUENCY / 50e6)
    amplifier_admittance = 1e-6 + 1j * omega * 0.2e-12
    load_admittance = 5e-6 + 1j * omega * 0.5e-12
    expected = -gain * forward / (amplifier_admittance + load_admittance)

    loop_gain = return_ratio(*break_point(gain, forward, amplifier_admittance, load_admittance))
    assert np.allclose(loop_gain, expected, rtol=1e-9)

    # the same data read with amplifier and load swapped must not pass for the loop gain
    v_amplifier, v_load, i_amplifier, i_load = break_point(gain, forward, amplifier_admittance, load_admittance)
    swapped = return_ratio(v_load, v_amplifier, i_load, i_amplifier)
    assert not np.allclose(swapped, expected, rtol=0.1)


def test_return_ratio_rejects_bad_input():
    with pytest.raises(ValueError):
        return_ratio(np.ones(3), np.ones(4), np.ones(3), np.ones(3))
    with pytest.raises(ValueError):
        return_ratio(np.ones(3), np.zeros(3), np.ones(3), np.ones(3))


def test_unity_gain_frequency():
    gain = two_pole(FREQUENCY, 1e4, 3e3, 1e9)
    expected = brentq(lambda f: abs(two_pole(f, 1e4, 3e3, 1e9)) - 1, 1e3, 1e10)
    assert unity_gain_frequency(FREQUENCY, gain) == pytest.approx(expected, rel=0.01)
    with pytest.raises(ValueError):
        unity_gain_frequency(FREQUENCY, two_pole(FREQUENCY, 0.5, 3e3, 1e9))
